#!/usr/bin/env python3
"""Trim bench: tester readings on transistors at 27 C and 1.20 V, the trim procedure, then checks without retrim."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.transient import TRIM_TIMING, BenchError, Reading, simulate_all  # noqa: E402
from trim import TrimInputError, choose_band, choose_code  # noqa: E402
from trim.procedure import NOMINAL_BUFFER_GAIN, amplitude_name, frequency_name  # noqa: E402

TESTER_TEMP = 27
TESTER_VDD = 1.20
CHECK_SUPPLIES = (1.08, 1.20, 1.32)
CHECK_TEMPS = (-40, 27, 85)
VTUNE_LOW = 0.2
VTUNE_HEADROOM = 0.2
VTUNE_HIGH = min(CHECK_SUPPLIES) - VTUNE_HEADROOM
AMP_CODES = (4, 12)
FREQUENCY_CODE = 8
TARGET_GHZ = 10.0

WORKERS = os.environ.get("TRIM_WORKERS", "2")


class CheckError(ValueError):
    pass


def tuned(vtune_low, frequency_low, swing_low, vtune_high, frequency_high, swing_high, target_ghz=TARGET_GHZ):
    """vtune and swing where the part runs at the target, both straight between the window ends.

    Outside the window the vtune and swing are those of the end nearer the target, and the third value is False.
    """
    readings = (vtune_low, frequency_low, swing_low, vtune_high, frequency_high, swing_high, target_ghz)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in readings):
        raise CheckError(f"window readings {readings} are not all finite numbers")
    if not vtune_low < vtune_high:
        raise CheckError(f"window ends {vtune_low:g} and {vtune_high:g} V do not rise")
    if not frequency_low > frequency_high:
        raise CheckError(f"frequency {frequency_low:g} GHz at {vtune_low:g} V does not fall to "
                         f"{frequency_high:g} GHz at {vtune_high:g} V")
    if min(swing_low, swing_high) <= 0:
        raise CheckError(f"swings {swing_low:g} and {swing_high:g} mVpp are not both positive")

    if target_ghz > frequency_low:
        return vtune_low, swing_low, False
    if target_ghz < frequency_high:
        return vtune_high, swing_high, False
    position = (frequency_low - target_ghz) / (frequency_low - frequency_high)
    vtune = vtune_low + position * (vtune_high - vtune_low)
    swing = swing_low + position * (swing_high - swing_low)
    return vtune, swing, True


def main(workers):
    # tester: band 0 and 7 at both window ends
    frequency_readings = [
        Reading(f"tester_band{band}_{end}", "frequency", TESTER_VDD, TESTER_TEMP, band, FREQUENCY_CODE, vtune)
        for band in (0, 7) for end, vtune in (("low", VTUNE_LOW), ("high", VTUNE_HIGH))
    ]
    values = simulate_all(frequency_readings, workers, TRIM_TIMING)
    readings = {"vtune_low_v": VTUNE_LOW, "vtune_high_v": VTUNE_HIGH}
    for reading in frequency_readings:
        end = reading.name.rsplit("_", 1)[1]
        readings[frequency_name(reading.band, end)] = values[reading.name]["frequency_ghz"]
    band = choose_band(readings, target_ghz=TARGET_GHZ, vtune_low=VTUNE_LOW, vtune_high=VTUNE_HIGH)
    print(f"band position = {band.position:.3f}")
    if band.band is None:
        print(f"miss: {'; '.join(band.misses)}")
        print("misses = 1")
        return

    # tester: amplitude at two codes in the chosen band, mid window
    middle = (VTUNE_LOW + VTUNE_HIGH) / 2
    amplitude_readings = [
        Reading(f"tester_code{code}", "out", TESTER_VDD, TESTER_TEMP, band.band, code, middle) for code in AMP_CODES
    ]
    values = simulate_all(amplitude_readings, workers, TRIM_TIMING)
    for reading in amplitude_readings:
        readings[amplitude_name(reading.amp)] = values[reading.name]["out_pp_mv"]
    result = choose_code(band, readings, amp_codes=AMP_CODES, buffer_gain=NOMINAL_BUFFER_GAIN)
    for miss in result.misses:
        print(f"miss: {miss}")
    print(f"band_code = {result.band}")
    print(f"predicted_margin_mhz = {result.margin_mhz:.1f}")
    if result.code is None:
        print("misses = 1")
        return
    print(f"amp_code = {result.code}")

    # part as trimmed, at every supply and temperature; the swing where it runs at 10.0 GHz
    grid = [(vdd, temp) for vdd in CHECK_SUPPLIES for temp in CHECK_TEMPS]
    checks = []
    for vdd, temp in grid:
        point = f"check_{vdd:g}V_{temp}C"
        checks += [
            Reading(f"{point}_low", "frequency+tank", vdd, temp, result.band, result.code, VTUNE_LOW),
            Reading(f"{point}_high", "frequency+tank", vdd, temp, result.band, result.code, vdd - VTUNE_HEADROOM),
        ]
    values = simulate_all(checks, workers, TRIM_TIMING)
    for vdd, temp in grid:
        point = f"check_{vdd:g}V_{temp}C"
        low, high = values[f"{point}_low"], values[f"{point}_high"]
        low_end, high_end = low["frequency_ghz"], high["frequency_ghz"]
        margin = 1e3 * min(low_end - TARGET_GHZ, TARGET_GHZ - high_end)
        try:
            vtune, swing, inside = tuned(VTUNE_LOW, low_end, low["tank_pp_mv"],
                                         vdd - VTUNE_HEADROOM, high_end, high["tank_pp_mv"])
        except CheckError as error:
            raise BenchError(f"point {vdd:g} V, {temp} C: {error}") from None
        where = (f"{TARGET_GHZ:.1f} GHz at vtune {vtune:.3f} V" if inside else
                 f"{TARGET_GHZ:.1f} GHz outside the window, swing at its end at vtune {vtune:.3f} V")
        print(f"point {vdd:g} V, {temp} C: window {high_end:.4f} to {low_end:.4f} GHz, "
              f"margin {margin:.1f} MHz, {where}, swing {swing:.1f} mVpp")
        print(f"margin_mhz = {margin:.1f}")
        print(f"swing_mvpp = {swing:.1f}")
    print(f"misses = {int(not result.trimmed)}")


def worker_count():
    if not WORKERS.isdigit() or int(WORKERS) < 1:
        sys.exit(f"trim bench: TRIM_WORKERS must be a whole number of 1 or more, not {WORKERS!r}")
    return int(WORKERS)


if __name__ == "__main__":
    workers = worker_count()
    try:
        main(workers)
    except TrimInputError as error:
        print(f"miss: readings rejected: {error}")
        print("misses = 1")
    except BenchError as error:
        sys.exit(f"trim bench: {error}")
