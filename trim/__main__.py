import argparse
import json
import sys

from trim.procedure import NOMINAL_BUFFER_GAIN, TARGET_SWING_MVPP, TrimInputError, trim


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m trim",
        description="Band and amplitude trim decision from tester readings at 27 C and 1.20 V.",
    )
    parser.add_argument("readings", help="JSON file of readings")
    parser.add_argument("--target-ghz", type=float, default=10.0)
    parser.add_argument("--vtune-low", type=float, default=0.2)
    parser.add_argument("--vtune-high", type=float, default=0.88)
    parser.add_argument("--acceptance-mhz", type=float, default=205.0)
    parser.add_argument("--amp-codes", type=int, nargs=2, default=(4, 12))
    parser.add_argument("--buffer-gain", type=float, default=NOMINAL_BUFFER_GAIN)
    parser.add_argument("--target-swing-mvpp", type=float, default=TARGET_SWING_MVPP)
    args = parser.parse_args(argv)

    with open(args.readings) as file:
        readings = json.load(file)
    try:
        result = trim(
            readings,
            target_ghz=args.target_ghz,
            vtune_low=args.vtune_low,
            vtune_high=args.vtune_high,
            acceptance_mhz=args.acceptance_mhz,
            amp_codes=tuple(args.amp_codes),
            buffer_gain=args.buffer_gain,
            target_swing_mvpp=args.target_swing_mvpp,
        )
    except TrimInputError as error:
        print(f"error = {error}", file=sys.stderr)
        return 2

    def show(value, form):
        return "none" if value is None else format(value, form)

    print(f"decision = {'trimmed' if result.trimmed else 'miss'}")
    print(f"band = {show(result.band, 'd')}")
    print(f"code = {show(result.code, 'd')}")
    print(f"margin_mhz = {show(result.margin_mhz, '.1f')}")
    print(f"swing_mvpp = {show(result.swing_mvpp, '.1f')}")
    for miss in result.misses:
        print(f"miss = {miss}")
    return 0 if result.trimmed else 1


if __name__ == "__main__":
    sys.exit(main())
