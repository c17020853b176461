#!/usr/bin/env python3
"""The prescaler's sensitivity curve, from the run folders of `make prescaler-curve`."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:red"}


def curve(run, corner):
    path = Path(run) / "spec" / "prescaler_curve" / corner / "command.log"
    if not path.is_file():
        sys.exit(f"prescaler_curve: no {path}; run make prescaler-curve first")
    text = path.read_text()
    points = {int(ghz): float(mvpp) for ghz, mvpp in re.findall(r"^sensitivity_(\d+)_mvpp = (\S+)$", text, re.M)}
    missed = [int(ghz) for ghz in re.findall(r"^no division at (\d+) GHz", text, re.M)]
    oscillation = re.findall(r"^self_oscillation_ghz = (\S+)$", text, re.M)
    if len(oscillation) != 1 or not points and not missed:
        sys.exit(f"prescaler_curve: {path} holds no curve")
    return points, missed, float(oscillation[0])


def main(run):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        points, missed, oscillation = curve(run, corner)
        ghz = sorted(points)
        axes.plot(ghz, [points[value] for value in ghz], "o-", color=COLOURS[corner], label=corner)
        axes.plot(missed, [800] * len(missed), "x", color=COLOURS[corner])
        axes.axvline(oscillation, color=COLOURS[corner], linestyle="--", linewidth=0.8)
    axes.axhline(200, color="grey", linewidth=0.8)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("smallest input swing (mVpp)")
    axes.set_ylim(0, 1000)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper center", title="x: no division at 800 mVpp; dashed: self-oscillation", fontsize=8, title_fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "prescaler_sensitivity.png", dpi=90)
    print("wrote doc/prescaler_sensitivity.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: prescaler_curve.py RUN_FOLDER")
    main(sys.argv[1])
