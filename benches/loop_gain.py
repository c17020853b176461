#!/usr/bin/env python3
"""Loop gain of the tail's settling amplifier with the start window held open, broken at the amplifier's output."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

CODES = (0, 15)
SWEEP = "dec 40 10 100g"
OUTPUT = "amplifier_output"
BROKEN_DEVICES = ("xmao", "xmab")


class LoopError(Exception):
    pass


def read_raw(path, names):
    """Complex vectors of an ngspice ASCII raw file of one AC run, by name, with the frequency first."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror or 'cannot be read'}") from None
    header = {}
    variables = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for entry in lines[number + 1:number + 1 + count]:
                fields = entry.split()
                if len(fields) < 2:
                    raise LoopError(f"{path}: garbled variable line {entry!r}")
                variables.append(fields[1].lower())
            values_at = number + 1 + count
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise LoopError(f"{path}: no variables")
    if "complex" not in header.get("Flags", "") or lines[values_at].strip() != "Values:":
        raise LoopError(f"{path}: not a complex ASCII raw file")
    points = int(header.get("No. Points", "0"))
    count = len(variables)
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != points * count:
        raise LoopError(f"{path}: {len(numbers)} values for {points} points of {count} vectors")
    try:
        table = np.array([complex(*map(float, text.split(","))) for text in numbers]).reshape(points, count)
    except ValueError:
        raise LoopError(f"{path}: garbled values") from None
    if variables[0] != "frequency":
        raise LoopError(f"{path}: the first vector is {variables[0]}, not frequency")
    missing = [name for name in names if name.lower() not in variables]
    if missing:
        raise LoopError(f"{path}: no {', '.join(missing)}")
    return table[:, 0].real, {name: table[:, variables.index(name.lower())] for name in names}


def tian(output_voltage, input_voltage, probe_current):
    """Loop gain from Tian's two injections at a break with a 0 V source from the loop's output to its input
    and a 1 A current source into the input: the voltage run gives output_voltage and input_voltage, the current
    run gives probe_current, the source's current from the input to the output node."""
    output_voltage, input_voltage, probe_current = (np.asarray(vector, dtype=complex) for vector in
                                                    (output_voltage, input_voltage, probe_current))
    if not output_voltage.shape == input_voltage.shape == probe_current.shape:
        raise LoopError("the two injections hold vectors of different lengths")
    voltage_ratio = -output_voltage / input_voltage
    returned = -probe_current
    current_ratio = -returned / (returned + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    """Phase margin, unity-gain frequency and low-frequency gain of a loop gain that falls through unity.
    Where it crosses unity more than once, the crossing with the least margin counts."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise LoopError("the loop gain needs at least three points, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies do not rise")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, not above unity")
    if magnitude[-1] >= 1:
        raise LoopError(f"the loop gain is {magnitude[-1]:.3g} at the highest frequency, still above unity")
    if gain[0].real <= 0:
        raise LoopError("the loop's feedback is positive at the lowest frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude)
    crossings = []
    for index in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        share = level[index] / (level[index] - level[index + 1])
        log_frequency = math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((180 + crossing_phase, math.exp(log_frequency)))
    margin, unity = min(crossings)
    return margin, unity, 20 * math.log10(magnitude[0])


def broken_tail(netlist):
    """The vco_tail subcircuit of a netlist as vco_tail_broken: the amplifier's output drains on a port of their
    own and the timer node held low, so the window stays open."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+vco_tail\s+(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise LoopError(f"{netlist} holds no vco_tail subcircuit")
    ports = found[1].split()
    body = []
    moved = set()
    for line in found[2].splitlines():
        fields = line.split()
        if fields and fields[0].lower() in BROKEN_DEVICES:
            if fields[1].lower() != "bias":
                raise LoopError(f"{fields[0]} has its drain on {fields[1]}, not on bias")
            fields[1] = OUTPUT
            moved.add(fields[0].lower())
            line = " ".join(fields)
        body.append(line)
    if moved != set(BROKEN_DEVICES):
        raise LoopError(f"the tail lacks {', '.join(sorted(set(BROKEN_DEVICES) - moved))}")
    if not {"bias", "vss"} <= {port.lower() for port in ports}:
        raise LoopError("the tail has no bias or vss port")
    return "\n".join([f".subckt vco_tail_broken {' '.join(ports)} {OUTPUT}", *body,
                      "vwindow slow vss 0", ".ends vco_tail_broken"])


def deck(code, tail):
    bits = [f"vamp{bit} amp{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(4)]
    return "\n".join([
        f"loop gain at code {code}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'benches' / 'surroundings.spice'}",
        tail,
        "vdd vdd 0 {vdd}",
        "vhost host 0 {vdd}",
        "xreference iref host 0 reference",
        "vtankp tankp 0 {vdd}",
        "vtankn tankn 0 {vdd}",
        "ven en 0 {vdd}",
        "vtune vtune 0 {vdd/2}",
        "vband band 0 0",
        *bits,
        "xcore tankp tankn srcp srcn vtune band band band vbank gate_low gate_high vdd 0 vco_core",
        "xgatebias bias gate_low gate_high 0 vco_gatebias",
        f"xtail iref en amp3 amp2 amp1 amp0 0 0 srcp srcn nbias bias vdd 0 {OUTPUT} vco_tail_broken",
        "xbuffer tankp tankn outp outn nbias vdd 0 en vbank vco_buffer",
        "xnext outp outn host 0 next_stage",
        "* the break: the source from the amplifier's output to bias and a current into bias",
        f"vprobe bias {OUTPUT} dc 0 ac 1",
        "iprobe 0 bias dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "echo \"value window_v = $&v(xtail.window)\"",
        "echo \"value bias_v = $&v(bias)\"",
        "echo \"value drain_v = $&v(xtail.drain)\"",
        "echo \"value supply_v = $&v(vdd)\"",
        f"ac {SWEEP}",
        f"write voltage.raw v({OUTPUT}) v(bias)",
        "alter vprobe acmag = 0",
        "alter iprobe acmag = 1",
        f"ac {SWEEP}",
        "write current.raw i(vprobe)",
        "echo \"value voltage_injection = $&@vprobe[acmag]\"",
        "echo \"value current_injection = $&@iprobe[acmag]\"",
        ".endc",
        ".end",
        "",
    ])


def run(code, tail, vdd, temp):
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck(code, tail))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"aborted|failed", line, re.I)]
    if done.returncode or errors:
        raise LoopError(f"ngspice failed at code {code}: {errors[0] if errors else f'exit {done.returncode}'}; "
                        f"see {folder / 'run.log'}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", done.stdout)}
    if temperatures != {temp}:
        raise LoopError(f"code {code} ran at {sorted(temperatures) or 'no'} C, not {temp:g} C")
    values = {name: float(value) for name, value in re.findall(r"^value (\w+) = (\S+)$", done.stdout, re.M)}
    if sorted(values) != ["bias_v", "current_injection", "drain_v", "supply_v", "voltage_injection", "window_v"]:
        raise LoopError(f"code {code}: no operating point or injection; see {folder / 'run.log'}")
    if (values["voltage_injection"], values["current_injection"]) != (0, 1):
        raise LoopError(f"code {code}: the second run did not swap the voltage injection for the current one")
    if abs(values["supply_v"] - vdd) > 1e-3:
        raise LoopError(f"code {code} ran at {values['supply_v']:g} V, not {vdd:g} V")
    if values["window_v"] < vdd / 2:
        raise LoopError(f"code {code}: the window is closed at the operating point ({values['window_v']:g} V)")

    frequency, voltages = read_raw(folder / "voltage.raw", [f"v({OUTPUT})", "v(bias)"])
    current_frequency, currents = read_raw(folder / "current.raw", ["i(vprobe)"])
    if not np.array_equal(frequency, current_frequency):
        raise LoopError(f"code {code}: the two injections ran at different frequencies")
    gain = tian(voltages[f"v({OUTPUT})"], voltages["v(bias)"], currents["i(vprobe)"])
    return values, margins(frequency, gain)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    tail = broken_tail(os.environ["SIGNOFF_NETLIST"])
    for code in CODES:
        values, (margin, unity, low_gain) = run(code, tail, vdd, temp)
        offset_mv = (values["drain_v"] - values["bias_v"]) * 1000
        print(f"code {code} at {temp:g} C and {vdd:g} V: bias {values['bias_v']:.4f} V, drain over bias "
              f"{offset_mv:.2f} mV")
        print(f"phase_margin_deg = {margin:.2f}")
        print(f"unity_mhz = {unity / 1e6:.2f}")
        print(f"low_gain_db = {low_gain:.2f}")


if __name__ == "__main__":
    try:
        main()
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
