#!/usr/bin/env python3
"""Fold the parallel transistor fingers of an extracted netlist into one device each, with m the finger count."""

import argparse
import re
import sys
from pathlib import Path

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)", text, re.I)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * SCALE[match[2].lower()]


def transistor(line):
    """name, drain, gate, source, bulk, model and parameters of a transistor line, or None for another device."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in TRANSISTORS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not value or key in parameters:
            raise NetlistError(f"transistor parameter '{field}' in: {line}")
        parameters[key] = value
    if missing := [key for key in (*AREAS, "w", "l") if key not in parameters]:
        raise NetlistError(f"transistor without {', '.join(missing)}: {line}")
    if "m" in parameters or "ng" in parameters:
        raise NetlistError(f"transistor already folded: {line}")
    return fields[0], *fields[1:6], parameters


def sides(drain, source, parameters):
    """The finger's two diffusions in name order, each with its net, area and perimeter."""
    pair = [(drain, number(parameters["ad"]), number(parameters["pd"])),
            (source, number(parameters["as"]), number(parameters["ps"]))]
    return sorted(pair, key=lambda side: side[0])


def fold(lines):
    """Each group of fingers that shares its four nets, model, size and other parameters becomes one device.

    A diffusion's area and perimeter is the mean over the group's fingers of those on its net. The kit's model
    computes both areas of a finger whose source area is zero, so such fingers form groups of their own, which
    keep the zero.
    """
    groups = {}
    output = []
    for line in lines:
        found = transistor(line)
        if found is None:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        finger = sides(drain, source, parameters)
        computed = number(parameters["as"]) == 0
        others = tuple((key, value) for key, value in parameters.items() if key not in AREAS)
        key = (finger[0][0], gate, finger[1][0], bulk, model, others, computed)
        if key not in groups:
            groups[key] = (name, [])
            output.append(key)
        groups[key][1].append(finger)

    folded = []
    for entry in output:
        if not isinstance(entry, tuple):
            folded.append(entry)
            continue
        name, fingers = groups[entry]
        first, gate, second, bulk, model, others, computed = entry
        count = len(fingers)
        nets = [first, second]
        means = [[0.0, 0.0], [0.0, 0.0]] if computed else [
            [sum(finger[side][index] for finger in fingers) / count for index in (1, 2)] for side in (0, 1)]
        # a zero source area would make the model compute both
        if not computed and means[1][0] == 0:
            nets.reverse()
            means.reverse()
        fields = [name, nets[0], gate, nets[1], bulk, model,
                  f"ad={means[0][0]:.6g}", f"pd={means[0][1]:.6g}", f"as={means[1][0]:.6g}", f"ps={means[1][1]:.6g}",
                  *(f"{key}={value}" for key, value in others)]
        if count > 1:
            fields.append(f"m={count}")
        folded.append(" ".join(fields))
    return folded, sum(len(fingers) for _, fingers in groups.values()), len(groups)


def read(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    subcircuits = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subcircuits) != 1 or not lines[-1].lower().startswith(".ends"):
        raise NetlistError(f"{path} does not hold one subcircuit")
    for line in lines:
        if not re.match(r"[*XCR.]", line, re.I) or (line.startswith(".") and not re.match(r"\.(subckt|ends)\b", line, re.I)):
            raise NetlistError(f"{path}: unread line: {line}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("folded")
    arguments = parser.parse_args()
    try:
        folded, fingers, devices = fold(read(arguments.extracted))
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
    header = [f"* generated by layout/merge_fingers.py from {arguments.extracted}: {fingers} fingers in {devices} devices"]
    Path(arguments.folded).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.folded).write_text("\n".join(header + folded) + "\n")


if __name__ == "__main__":
    main()
