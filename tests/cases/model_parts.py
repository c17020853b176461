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

# The model bench's parameters at tt, 27 C and 1.20 V, on the extracted core
# (signoff sim signoff/portlotrim.toml model --corner tt).
TANK = Tank(
    process="tt", vdd=1.2, temp=27.0, coil_nh=0.435, coil_ohm=1.82212,
    vtune_v=(0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2),
    tank_ff=(543.837, 542.62, 541.741, 541.908, 551.668, 566.507, 573.081, 586.789, 602.095, 607.839, 610.202,
             611.328, 611.875),
    band_ff=(528.52, 543.374, 558.228, 573.081, 587.77, 602.472, 617.174, 631.875),
    gate_ratio=0.86483, fit_swing_mvpp=725.8, correction_ff=2.4704,
)
SWING = Swing(
    band=3,
    tail_ma=(0.715264, 0.734367, 0.753255, 0.772361, 0.791042, 0.810152, 0.829054, 0.848168, 0.866657, 0.885777,
             0.904693, 0.923817, 0.942534, 0.961663, 0.980592, 0.999724),
    mv_per_ma=1051.29, zero_ma=0.17734, buffer_gain=0.59889,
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
