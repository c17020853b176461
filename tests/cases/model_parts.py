#!/usr/bin/env python3
"""Writes model_parts.json: tester readings and known answers for parts across the band and code range."""

import json
import sys
from dataclasses import replace
from pathlib import Path

from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import Swing, Tank  # noqa: E402
from model.amplitude import buffer_mvpp, swing_mvpp  # noqa: E402
from model.frequency import frequency_ghz  # noqa: E402
from trim.procedure import BANDS, CODES, NOMINAL_BUFFER_GAIN, TARGET_SWING_MVPP, amplitude_name, frequency_name  # noqa: E402

# The model bench's parameters at tt, 27 C and 1.20 V, on the extracted core of revision 5a59190
# (signoff sim signoff/portlotrim.toml model --corner tt).
TANK = Tank(
    process="tt", vdd=1.2, temp=27.0, coil_nh=0.435, coil_ohm=1.82212,
    vtune_v=(0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2),
    tank_ff=(543.84, 542.623, 541.744, 541.913, 551.679, 566.515, 573.094, 586.833, 602.117, 607.85, 610.21,
             611.334, 611.88),
    band_ff=(528.532, 543.386, 558.241, 573.094, 587.783, 602.485, 617.187, 631.888),
    gate_ratio=0.864817, fit_swing_mvpp=733.828, correction_ff=2.42661,
)
SWING = Swing(
    band=3,
    tail_ma=(0.707538, 0.726433, 0.745118, 0.764017, 0.782497, 0.801401, 0.820098, 0.839006, 0.857297, 0.87621,
             0.894922, 0.913838, 0.932355, 0.951277, 0.970002, 0.988927),
    mv_per_ma=1074.110, zero_ma=0.177766, buffer_gain=0.597738,
)

VTUNE_LOW = 0.2
VTUNE_HIGH = 0.88
AMP_CODES = (4, 12)
TARGET_GHZ = 10.0


def window(tank, band):
    return (frequency_ghz(tank, band, VTUNE_HIGH, tank.fit_swing_mvpp),
            frequency_ghz(tank, band, VTUNE_LOW, tank.fit_swing_mvpp))


def margin_mhz(tank, band):
    high_end, low_end = window(tank, band)
    return 1e3 * min(low_end - TARGET_GHZ, TARGET_GHZ - high_end)


def centred(tank, band):
    """The tank with its coil scaled so that 10.0 GHz sits at the middle of the band's window."""
    def offset(scale):
        return sum(window(replace(tank, coil_nh=tank.coil_nh * scale), band)) / 2 - TARGET_GHZ
    return replace(tank, coil_nh=tank.coil_nh * brentq(offset, 0.7, 1.4, xtol=1e-12))


def aimed(swing, code):
    """The swing law scaled so that the tester's swing estimate at the code hits the target."""
    estimate = swing_mvpp(swing, code) * swing.buffer_gain / NOMINAL_BUFFER_GAIN
    return replace(swing, mv_per_ma=swing.mv_per_ma * TARGET_SWING_MVPP / estimate)


def readings(tank, swing):
    values = {"vtune_low_v": VTUNE_LOW, "vtune_high_v": VTUNE_HIGH}
    for band in (0, BANDS - 1):
        for end, vtune in (("low", VTUNE_LOW), ("high", VTUNE_HIGH)):
            values[frequency_name(band, end)] = round(frequency_ghz(tank, band, vtune, tank.fit_swing_mvpp), 6)
    for code in AMP_CODES:
        values[amplitude_name(code)] = round(buffer_mvpp(swing, code), 3)
    return values


def parts():
    cases = []
    for band in range(BANDS):
        for code in sorted({(2 * band) % CODES, (2 * band + 9) % CODES}):
            tank, swing = centred(TANK, band), aimed(SWING, code)
            best = max(range(BANDS), key=lambda other: margin_mhz(tank, other))
            cases.append({
                "name": f"band{band}_code{code}",
                "readings": readings(tank, swing),
                "band": best,
                "code": code,
                "margin_mhz": round(margin_mhz(tank, best), 2),
            })
    return cases


def document():
    return {
        "generated_by": "tests/cases/model_parts.py from the model bench's parameters at tt",
        "parts": parts(),
    }


if __name__ == "__main__":
    path = Path(__file__).with_name("model_parts.json")
    path.write_text(json.dumps(document(), indent=1) + "\n")
    print(f"wrote {path}")
