import argparse
import json
import sys

from trim.procedure import NOMINAL_BUFFER_GAIN, TARGET_SWING_MVPP, TrimInputError, choose_band, reading_names, trim


def unique(pairs):
    readings = {}
    for name, value in pairs:
        if name in readings:
            raise TrimInputError(name, "given twice")
        readings[name] = value
    return readings


def read_readings(path):
    try:
        with open(path, encoding="utf-8") as file:
            return json.load(file, object_pairs_hook=unique)
    except OSError as error:
        raise TrimInputError(path, error.strerror or "cannot be read") from None
    except UnicodeDecodeError:
        raise TrimInputError(path, "not JSON: not UTF-8 text") from None
    except json.JSONDecodeError as error:
        raise TrimInputError(
            path, f"not JSON: {error.msg} at line {error.lineno} column {error.colno}"
        ) from None
    except RecursionError:
        raise TrimInputError(path, "not JSON readings: nested too deep") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m trim",
        description="Band and amplitude trim decision from tester readings at 27 C and 1.20 V.",
        epilog="Take the first reading at least 600 us after en last rose, 50 us after each band "
               "or amplitude code change and 300 us after each vtune change; sooner, the tails or the varactor's "
               "gate levels have not settled.",
    )
    parser.add_argument("readings", help="JSON file of readings")
    parser.add_argument("--target-ghz", type=float, default=10.0)
    parser.add_argument("--vtune-low", type=float, default=0.2)
    parser.add_argument("--vtune-high", type=float, default=0.88)
    parser.add_argument("--acceptance-mhz", type=float, default=205.0)
    parser.add_argument("--amp-codes", type=int, nargs=2, default=(4, 12))
    parser.add_argument("--buffer-gain", type=float, default=NOMINAL_BUFFER_GAIN)
    parser.add_argument("--target-swing-mvpp", type=float, default=TARGET_SWING_MVPP)
    parser.add_argument("--band-only", action="store_true",
                        help="decide the band from the frequency readings alone, before the amplitude readings")
    args = parser.parse_args(argv)

    if args.band_only:
        return decided(lambda: choose_band(read_known(args), target_ghz=args.target_ghz, vtune_low=args.vtune_low,
                                           vtune_high=args.vtune_high, acceptance_mhz=args.acceptance_mhz),
                       show_band)
    return decided(lambda: trim(
        read_readings(args.readings),
        target_ghz=args.target_ghz,
        vtune_low=args.vtune_low,
        vtune_high=args.vtune_high,
        acceptance_mhz=args.acceptance_mhz,
        amp_codes=tuple(args.amp_codes),
        buffer_gain=args.buffer_gain,
        target_swing_mvpp=args.target_swing_mvpp,
    ), show_trim)


def decided(decide, show):
    """Exit 2 with one error line for garbled input, 1 for a miss with its reasons, 0 with the decision."""
    try:
        result = decide()

    # garbled readings and bad options
    except ValueError as error:
        print(f"error = {error}", file=sys.stderr)
        return 2

    # Python exits 1 on an uncaught error, which the tester reads as a miss, so anything unforeseen is an
    # error line too.
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"error = internal: {type(error).__name__}: {message}", file=sys.stderr)
        return 2

    if result.misses or getattr(result, "band", None) is None:
        print("decision = miss")
        for miss in result.misses:
            print(f"miss = {miss}")
        return 1
    show(result)
    return 0


def show_trim(result):
    print("decision = trimmed")
    print(f"band = {result.band}")
    print(f"code = {result.code}")
    print(f"margin_mhz = {result.margin_mhz:.1f}")
    print(f"swing_mvpp = {result.swing_mvpp:.1f}")


def show_band(band):
    print("decision = band")
    print(f"band = {band.band}")
    print(f"margin_mhz = {band.margin_mhz:.1f}")


def read_known(args):
    """The readings, each of a name that the whole trim knows, for the band pass."""
    readings = read_readings(args.readings)
    known = reading_names(tuple(args.amp_codes))
    if isinstance(readings, dict):
        for name in readings:
            if name not in known:
                raise TrimInputError(name, f"unknown reading, expected {', '.join(known)}")
    return readings


if __name__ == "__main__":
    sys.exit(main())
