#!/usr/bin/env python3
"""Trim bench: tester readings on transistors at 27 C and 1.20 V, the trim procedure, then checks without retrim."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.transient import BenchError, Reading, simulate_all  # noqa: E402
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


def main(workers):
    # tester: band 0 and 7 at both window ends
    frequency_readings = [
        Reading(f"tester_band{band}_{end}", "frequency", TESTER_VDD, TESTER_TEMP, band, FREQUENCY_CODE, vtune)
        for band in (0, 7) for end, vtune in (("low", VTUNE_LOW), ("high", VTUNE_HIGH))
    ]
    values = simulate_all(frequency_readings, workers)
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
    values = simulate_all(amplitude_readings, workers)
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

    # part as trimmed, at every supply and temperature
    grid = [(vdd, temp) for vdd in CHECK_SUPPLIES for temp in CHECK_TEMPS]
    checks = []
    for vdd, temp in grid:
        point = f"check_{vdd:g}V_{temp}C"
        checks += [
            Reading(f"{point}_low", "frequency", vdd, temp, result.band, result.code, VTUNE_LOW),
            Reading(f"{point}_high", "frequency", vdd, temp, result.band, result.code, vdd - VTUNE_HEADROOM),
            Reading(f"{point}_middle", "tank", vdd, temp, result.band, result.code, vdd / 2),
        ]
    values = simulate_all(checks, workers)
    for vdd, temp in grid:
        point = f"check_{vdd:g}V_{temp}C"
        low_end = values[f"{point}_low"]["frequency_ghz"]
        high_end = values[f"{point}_high"]["frequency_ghz"]
        swing = values[f"{point}_middle"]["tank_pp_mv"]
        margin = 1e3 * min(low_end - TARGET_GHZ, TARGET_GHZ - high_end)
        print(f"point {vdd:g} V, {temp} C: window {high_end:.4f} to {low_end:.4f} GHz, "
              f"margin {margin:.1f} MHz, swing {swing:.1f} mVpp")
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
