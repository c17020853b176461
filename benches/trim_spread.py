#!/usr/bin/env python3
"""Spread of the trim bench over mismatch samples, one table per corner, from signoff sim output folders."""

import argparse
import re
import statistics
import sys
from pathlib import Path

from trim_bench import CHECK_SUPPLIES, CHECK_TEMPS

POINT = re.compile(r"^point (\S+) V, (\S+) C: .*margin (\S+) MHz, .*swing (\S+) mVpp$", re.M)


def read_sample(log):
    text = log.read_text(errors="replace")
    figures = {name: int(match[1]) for name in ("band_code", "amp_code", "misses")
               if (match := re.search(rf"^{name} = (\d+)$", text, re.M))}
    sample = figures | {
        "miss_lines": re.findall(r"^miss: (.*)$", text, re.M),
        "points": [tuple(map(float, match.groups())) for match in POINT.finditer(text)],
    }

    # the bench prints misses last; without it the run stopped
    if "misses" not in figures:
        lines = [line for line in text.splitlines() if line.strip()]
        sample["failure"] = lines[-1] if lines else "empty log"
    elif "amp_code" in figures and len(sample["points"]) != len(CHECK_SUPPLIES) * len(CHECK_TEMPS):
        sample["failure"] = f"{len(sample['points'])} grid points in the log"
    return sample


def spread(values, form):
    if not values:
        return "-", "-", "-"
    return tuple(format(value, form) for value in (min(values), statistics.median(values), max(values)))


def table(corner, samples):
    count = len(samples)
    print(f"Corner {corner}, {count} sample{'s' * (count != 1)}")
    print()
    trimmed = [sample for sample in samples.values() if sample["points"]]
    rows = [
        ("band code", "g", [sample["band_code"] for sample in samples.values() if "band_code" in sample]),
        ("amplitude code", "g", [sample["amp_code"] for sample in samples.values() if "amp_code" in sample]),
        ("least margin over the grid (MHz)", ".1f", [min(point[2] for point in sample["points"]) for sample in trimmed]),
        ("lowest swing over the grid (mVpp)", ".1f", [min(point[3] for point in sample["points"]) for sample in trimmed]),
        ("highest swing over the grid (mVpp)", ".1f", [max(point[3] for point in sample["points"]) for sample in trimmed]),
    ]
    width = max(len(name) for name, _, _ in rows)
    print(f"| {'Figure':<{width}} | {'Min':>8} | {'Median':>8} | {'Max':>8} | Samples |")
    print(f"|{'-' * (width + 2)}|{'-' * 10}|{'-' * 10}|{'-' * 10}|---------|")
    for name, form, values in rows:
        low, middle, high = spread(values, form)
        print(f"| {name:<{width}} | {low:>8} | {middle:>8} | {high:>8} | {len(values):>7} |")
    print()

    located = [(number, point) for number, sample in samples.items() for point in sample["points"]]
    if located:
        for what, key, pick in (("least margin", 2, min), ("lowest swing", 3, min), ("highest swing", 3, max)):
            number, (vdd, temp, margin, swing) = pick(located, key=lambda item: item[1][key])
            value = f"{margin:.1f} MHz" if key == 2 else f"{swing:.1f} mVpp"
            print(f"{what}: {value} at sample {number}, {vdd:g} V, {temp:g} C")
    missed = sum(sample.get("misses", 0) > 0 for sample in samples.values())
    print(f"samples missed by the trim: {missed} of {count}")
    for number, sample in samples.items():
        for miss in sample["miss_lines"]:
            print(f"miss at sample {number}: {miss}")
        if "failure" in sample:
            print(f"FAILED sample {number}: {sample['failure']}")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="--out folders of signoff sim runs of the trim bench")
    args = parser.parse_args(argv)

    corners = {}
    for folder in args.folders:
        runs = sorted((folder / "spec" / "trim").glob("*_sample_*"))
        if not runs:
            print(f"FAILED: no trim sample runs under {folder}")
            return 1
        for run in runs:
            corner, number = re.fullmatch(r"(.+)_sample_(\d+)", run.name).groups()
            log = run / "command.log"
            sample = read_sample(log) if log.is_file() else {"miss_lines": [], "points": [], "failure": "no command.log"}
            corners.setdefault(corner, {})[int(number)] = sample

    for corner, samples in corners.items():
        table(corner, dict(sorted(samples.items())))
    failed = sum("failure" in sample for samples in corners.values() for sample in samples.values())
    if failed:
        print(f"FAILED: {failed} sample runs have no complete result")
    return int(bool(failed))


if __name__ == "__main__":
    sys.exit(main())
