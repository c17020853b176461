#!/usr/bin/env python3
"""Trim bench: tester readings on transistors at 27 C and 1.20 V, the trim procedure, then checks without retrim."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import TrimInputError, choose_band, choose_code  # noqa: E402
from trim.procedure import NOMINAL_BUFFER_GAIN, amplitude_name, frequency_name  # noqa: E402

TESTER_TEMP = 27
TESTER_VDD = 1.20
LOWEST_VDD = 1.08
VTUNE_LOW = 0.2
VTUNE_HIGH = LOWEST_VDD - 0.2
AMP_CODES = (4, 12)
FREQUENCY_CODE = 8
CHECK_TEMPS = (-40, 27, 85)
TARGET_GHZ = 10.0

def deck(name, vdd, temp, readings, stop_ns):
    """One ngspice run at one supply and temperature; each reading is a transient from the DC point."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [
        f"trim reading {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'macro.spice'}",
        f".param vdd={vdd}",
        f".temp {temp}",
        f".param band={readings[0]['band']} amp={readings[0]['amp']} vtune_level={readings[0]['vtune']}",
        f".ic v(xdut.tankp)={{vdd+0.01}} v(xdut.tankn)={{vdd-0.01}}",
        ".control",
        "set num_threads=1",
        f"echo \"temperature = {temp}\"",
        f"echo \"supply = {vdd}\"",
        "save outp outn xdut.tankp xdut.tankn",
    ]
    stop = stop_ns * 1e-9
    window = 3e-9
    for index, reading in enumerate(readings):
        if index:
            lines += [
                f"alterparam band = {reading['band']}",
                f"alterparam amp = {reading['amp']}",
                f"alterparam vtune_level = {reading['vtune']}",
                "reset",
            ]
        lines += [
            f"tran 1p {stop:g} 0 1p",
            "let out = v(outp) - v(outn)",
            "let tank = v(xdut.tankp) - v(xdut.tankn)",
            "let first = -1",
            "let last = -1",
            "let out_pp = -1",
            "let tank_pp = -1",
            f"meas tran first when out=0 rise=1 from={stop - window:g}",
            f"meas tran last when out=0 rise=21 from={stop - window:g}",
            f"meas tran out_pp pp out from={stop - window:g} to={stop:g}",
            f"meas tran tank_pp pp tank from={stop - window:g} to={stop:g}",
            "if first gt 0 and last gt first and out_pp gt 0 and tank_pp gt 0",
            "  let frequency_ghz = 20 / (last - first) / 1e9",
            "  let out_mvpp = out_pp * 1000",
            "  let tank_mvpp = tank_pp * 1000",
            f"  echo \"reading {reading['name']} frequency_ghz = $&frequency_ghz\"",
            f"  echo \"reading {reading['name']} out_mvpp = $&out_mvpp\"",
            f"  echo \"reading {reading['name']} tank_mvpp = $&tank_mvpp\"",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, vdd, temp, readings, stop_ns):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck(name, vdd, temp, readings, stop_ns))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if done.returncode or errors:
        sys.exit(f"trim bench: ngspice failed in {folder}: {errors[:1] or done.returncode}")
    values = {}
    for match in re.finditer(r"^reading (\S+) (\w+) = (\S+)$", done.stdout, re.M):
        values[match[1], match[2]] = float(match[3])
    missing = [reading["name"] for reading in readings if (reading["name"], "frequency_ghz") not in values]
    if missing:
        sys.exit(f"trim bench: no oscillation measured for {', '.join(missing)} in {folder}")
    print(f"run {name}: {temp} C, {vdd} V")
    return values


def main():
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])

    # tester: band 0 and 7 at both window ends
    frequency_readings = [
        {"name": f"band{band}_{end}", "band": band, "amp": FREQUENCY_CODE, "vtune": vtune}
        for band in (0, 7) for end, vtune in (("low", VTUNE_LOW), ("high", VTUNE_HIGH))
    ]
    values = simulate("tester_frequency", TESTER_VDD, TESTER_TEMP, frequency_readings, 7)
    readings = {"vtune_low_v": VTUNE_LOW, "vtune_high_v": VTUNE_HIGH}
    for reading in frequency_readings:
        end = reading["name"].split("_")[1]
        readings[frequency_name(reading["band"], end)] = values[reading["name"], "frequency_ghz"]
    band = choose_band(readings, target_ghz=TARGET_GHZ, vtune_low=VTUNE_LOW, vtune_high=VTUNE_HIGH)
    print(f"band position = {band.position:.3f}")
    if band.band is None:
        print(f"miss: {'; '.join(band.misses)}")
        print("misses = 1")
        return

    # tester: amplitude at two codes in the chosen band, mid window
    middle = (VTUNE_LOW + VTUNE_HIGH) / 2
    amplitude_readings = [
        {"name": f"code{code}", "band": band.band, "amp": code, "vtune": middle} for code in AMP_CODES
    ]
    values = simulate("tester_amplitude", TESTER_VDD, TESTER_TEMP, amplitude_readings, 10)
    for reading in amplitude_readings:
        readings[amplitude_name(reading["amp"])] = values[reading["name"], "out_mvpp"]
    result = choose_code(band, readings, amp_codes=AMP_CODES, buffer_gain=NOMINAL_BUFFER_GAIN)
    for miss in result.misses:
        print(f"miss: {miss}")
    print(f"band_code = {result.band}")
    print(f"predicted_margin_mhz = {result.margin_mhz:.1f}")
    if result.code is None:
        print("misses = 1")
        return
    print(f"amp_code = {result.code}")

    # part as trimmed: swing at the corner, band window over temperature at the corner's supply and the lowest
    swing = simulate("check_swing", corner_vdd, corner_temp,
                     [{"name": "trimmed", "band": result.band, "amp": result.code, "vtune": middle}], 10)
    print(f"swing_mvpp = {swing['trimmed', 'tank_mvpp']:.1f}")

    margins = []
    for vdd in sorted({corner_vdd, LOWEST_VDD}):
        for temp in CHECK_TEMPS:
            window = [
                {"name": f"{end}", "band": result.band, "amp": result.code, "vtune": vtune}
                for end, vtune in (("low", VTUNE_LOW), ("high", vdd - 0.2))
            ]
            values = simulate(f"check_window_{vdd:g}V_{temp}C", vdd, temp, window, 7)
            low_end, high_end = values["low", "frequency_ghz"], values["high", "frequency_ghz"]
            margin = 1e3 * min(low_end - TARGET_GHZ, TARGET_GHZ - high_end)
            print(f"window at {vdd:g} V and {temp} C: {high_end:.4f} to {low_end:.4f} GHz, margin {margin:.1f} MHz")
            margins.append(margin)
    print(f"margin_mhz = {min(margins):.1f}")
    print(f"misses = {int(not result.trimmed)}")


if __name__ == "__main__":
    try:
        main()
    except TrimInputError as error:
        print(f"miss: readings rejected: {error}")
        print("misses = 1")
