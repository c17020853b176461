#!/usr/bin/env python3
"""Phase-noise estimate at 1 MHz from the noise bench's figures: Leeson's white term and four FM terms."""

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
VTUNE_SOURCE_OHM = 1e3
NEEDED = (
    "rp_ohm", "q_loaded", "tank_noise_pa", "tail_noise_pa", "frequency_ghz", "tank_mvpp", "current_slope_ghz_per_ma",
)
# one gate of each varactor group, the two gate levels, and the tuning slope over eight steps of the window
REPEATED = {"gate_noise_nv": 2, "level_noise_nv": 2, "tuning_ghz_per_v": 8}


def dbc(value):
    return 10 * math.log10(value)


def white(noise_a2_per_hz, rp_ohm, q_loaded, swing_vpp, frequency_hz, offset_hz=OFFSET_HZ):
    """Leeson's far-out term: S_i Rp^2 / A^2 (f0 / 2 Q fm)^2, with A the differential peak amplitude."""
    amplitude = swing_vpp / 2
    return noise_a2_per_hz * rp_ohm ** 2 / amplitude ** 2 * (frequency_hz / (2 * q_loaded * offset_hz)) ** 2


def fm(slope_hz_per_unit, noise_per_hz, offset_hz=OFFSET_HZ):
    """A noise density that moves the frequency: S_f / (2 fm^2)."""
    return slope_hz_per_unit ** 2 * noise_per_hz / (2 * offset_hz ** 2)


def budget(figures, temperature_c):
    kelvin = temperature_c + 273.15
    frequency = figures["frequency_ghz"] * 1e9
    tuning = 1e9 * max(abs(slope) for slope in figures["tuning_ghz_per_v"])
    gate_noise = max(figures["gate_noise_nv"]) * 1e-9
    level_noise = max(figures["level_noise_nv"]) * 1e-9
    terms = {
        "white": white((figures["tank_noise_pa"] * 1e-12) ** 2, figures["rp_ohm"], figures["q_loaded"],
                       figures["tank_mvpp"] * 1e-3, frequency),
        # Each side's groups move half the varactor between them, from uncorrelated resistors; taking the
        # steepest total slope for each side bounds the sum of the groups' squares.
        "gates": fm(tuning / 2, 2 * gate_noise ** 2),
        # a level is common to both sides, and its group moves at most the whole slope
        "levels": fm(tuning, level_noise ** 2),
        "vtune": fm(tuning, 4 * BOLTZMANN * kelvin * VTUNE_SOURCE_OHM),
        # both tails move together: half their summed noise current against the slope of one tail
        "tail": fm(figures["current_slope_ghz_per_ma"] * 1e12, (figures["tail_noise_pa"] * 1e-12 / 2) ** 2),
    }
    terms["total"] = sum(terms.values())
    return {name: dbc(value) for name, value in terms.items()}


def read_figures(text):
    figures = {}
    for name in NEEDED:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if not found:
            raise ValueError(f"noise budget: no figure {name} in the run's log")
        figures[name] = float(found[-1])
    for name, count in REPEATED.items():
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != count:
            raise ValueError(f"noise budget: {len(found)} figures {name} in the run's log, not {count}")
        figures[name] = [float(value) for value in found]
    for name, value in figures.items():
        if not all(math.isfinite(number) for number in (value if isinstance(value, list) else [value])):
            raise ValueError(f"noise budget: {name} is not finite")
    for name in ("rp_ohm", "q_loaded", "tank_noise_pa", "frequency_ghz", "tank_mvpp"):
        if figures[name] <= 0:
            raise ValueError(f"noise budget: {name} = {figures[name]} is not positive")
    return figures


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        terms = budget(read_figures(log.read_text()), float(os.environ["SIGNOFF_TEMP"]))
    except (OSError, ValueError) as error:
        sys.exit(str(error))
    for name, value in terms.items():
        print(f"pn_{name}_estimate_dbc = {value:.2f}")


if __name__ == "__main__":
    main()
