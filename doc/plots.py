#!/usr/bin/env python3
"""The datasheet's plots, from the run folders of one `signoff run signoff/portlotrim.toml`."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import load  # noqa: E402
from model.amplitude import swing_mvpp  # noqa: E402
from model.frequency import frequency_ghz, window_v  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:red"}
TERMS = ("white", "gates", "levels", "vtune", "tail", "nbias")
SIZE = (6.4, 4.0)


def read(path):
    if not path.is_file():
        sys.exit(f"plots: no {path}; run signoff run signoff/portlotrim.toml first")
    return path.read_text()


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=90)
    plt.close(figure)
    print(f"wrote doc/{name}")


def frequency_against_vtune(spec):
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 4.0), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        folder = spec / "model" / corner
        tank = load(folder / "parameters_corner.json").tank
        low, high = window_v(tank)
        points = np.linspace(low, high, 41)
        for band in range(8):
            axis.plot(points, [frequency_ghz(tank, band, vtune, tank.fit_swing_mvpp) for vtune in points],
                      color=plt.cm.viridis(band / 7), linewidth=1, label=f"band {band}")
        measured = re.findall(r"^band \d, vtune (\S+) V: model \S+ GHz, transistors (\S+) GHz", read(folder / "command.log"), re.M)
        if len(measured) != 9:
            sys.exit(f"plots: {folder / 'command.log'} holds {len(measured)} compared points, not 9")
        axis.plot([float(v) for v, _ in measured], [float(f) for _, f in measured], "ko", markersize=4,
                  label="transistors" if corner == "tt" else None)
        axis.axhline(10.0, color="grey", linewidth=0.6)
        axis.set_title(f"{corner}, {tank.vdd:g} V, {tank.temp:g} C")
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=6, ncol=2)
    save(figure, "frequency_vtune.png")


def swing_against_code(spec):
    figure, axis = plt.subplots(figsize=SIZE)
    codes = np.arange(16)
    for corner in CORNERS:
        swing = load(spec / "model" / corner / "parameters_corner.json").swing
        axis.plot(codes, [swing_mvpp(swing, code) for code in codes], color=COLOURS[corner],
                  label=f"{corner}, before trim (model, band {swing.band})")
        for sample in sorted((spec / "trim").glob(f"{corner}_sample_*")):
            text = read(sample / "command.log")
            code = re.search(r"^amp_code = (\d+)", text, re.M)
            swings = [float(value) for value in re.findall(r"^swing_mvpp = (\S+)", text, re.M)]
            if code and swings:
                axis.plot([int(code[1])] * len(swings), swings, "o", color=COLOURS[corner], markersize=4,
                          markerfacecolor="none")
    axis.plot([], [], "ko", markerfacecolor="none", label="after trim, 1.08 to 1.32 V, -40 to 85 C (transistors)")
    axis.axhspan(560, 840, color="grey", alpha=0.15)
    axis.set_xlabel("amplitude code")
    axis.set_ylabel("tank swing (mVpp)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "swing_code.png")


def phase_noise_budget(spec):
    figure, axis = plt.subplots(figsize=SIZE)
    width = 0.25
    for index, corner in enumerate(CORNERS):
        text = read(spec / "model" / corner / "command.log")
        values = [float(re.search(rf"^pn_{term}_estimate_dbc = (\S+)", text, re.M)[1]) for term in TERMS]
        total = float(re.search(r"^pn_1mhz_dbc = (\S+)", text, re.M)[1])
        positions = np.arange(len(TERMS) + 1) + (index - 1) * width
        axis.bar(positions, [value + 140 for value in values + [total]], width, bottom=-140, color=COLOURS[corner],
                 label=corner)
    axis.axhline(-100, color="black", linewidth=0.8)
    axis.set_xticks(np.arange(len(TERMS) + 1), [*TERMS, "total"])
    axis.set_ylabel("dBc/Hz at 1 MHz (estimate)")
    axis.set_ylim(-140, -95)
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "phase_noise.png")


def startup(spec):
    folder = spec / "startup" / "ss_band_7_temp_85"
    data = np.loadtxt(read(folder / "startup_tank.txt").splitlines())
    kept = float(re.search(r"^kept_mvpp = (\S+)", read(folder / "run.log"), re.M)[1])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data[:, 0] * 1e9, data[:, 1] * 1e3, linewidth=0.4)
    for level in (0.45 * kept, -0.45 * kept):
        axis.axhline(level, color="black", linewidth=0.6, linestyle="--")
    axis.text(1, 0.47 * kept, "90 % of the swing kept after the start window", fontsize=7)
    axis.set_xlabel("time (ns), enable at 1 ns")
    axis.set_ylabel("tank, differential (mV)")
    axis.set_title("start-up at ss, 1.08 V, 85 C, band 7, code 0")
    axis.grid(alpha=0.3)
    save(figure, "startup_ss.png")


def main():
    spec = Path(sys.argv[1]) / "spec" if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "portlotrim" / "spec"
    frequency_against_vtune(spec)
    swing_against_code(spec)
    phase_noise_budget(spec)
    startup(spec)


if __name__ == "__main__":
    main()
