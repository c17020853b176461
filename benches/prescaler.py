#!/usr/bin/env python3
"""Prescaler bench: div2 from en_div low, judged after the tester's wait, at one corner."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

ENABLE_NS = 1.5
# The tester waits this long after en_div rises before it counts on the outputs.
WAIT_NS = 10.0
WINDOW_CYCLES = 16
STEP_PS = 1.0
IDLE_FROM_NS = 0.5

NOMINAL_GHZ = 10.0
NOMINAL_MVPP = 459
SENSITIVITY_GHZ = (8.5, 11.5)
SENSITIVITY_TOP_MVPP = 400
SENSITIVITY_STEPS = 6

# the curve of `make prescaler-curve`, outside CI
CURVE_GHZ = tuple(range(4, 17))
CURVE_TOP_MVPP = 800

# Divides correctly: over the window, each output pair has exactly one rising crossing for every two input
# cycles, each crossing two input periods after the one before within 5 % of a period, and at least half
# of the 400 mVpp floor of swing.
LOCK_TOLERANCE = 0.05
REAL_SWING_MVPP = 200

# A 1 uA pull on ip for 2 ns after en_div rises stands in for the mismatch that starts a real divider; a
# simulated one is exactly balanced and would never leave its balanced state.
KICK_UA = 1.0
KICK_NS = 2.0

WORKERS = int(os.environ.get("PRESCALER_WORKERS", "3"))


class BenchError(Exception):
    pass


def deck(name, ghz, mvpp, stop_ns):
    """The divider between the macro's buffer, as a clock source, and two next stages."""
    amplitude = mvpp / 4000
    return f"""prescaler {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT / 'benches' / 'surroundings.spice'}

* host, clock source and loads on a supply of their own, so i(vdd) is the divider's alone
vdd vdd 0 {{vdd}}
vhost host 0 {{vdd}}
xreference reference host 0 reference
vreference reference iref_div 0
ven en_div 0 pulse(0 {{vdd}} {ENABLE_NS}n 20p 20p 1 2)

* the macro's buffer: its 2 um / 48 um rsil loads carrying 1.5 mA a side, with an open-circuit sinusoid
vclockp host clock_p sin(0 {amplitude:g} {ghz:g}g 0 0 0)
vclockn host clock_n sin(0 {amplitude:g} {ghz:g}g 0 0 180)
xloadp clock_p clkp 0 rsil w=2u l=48u b=0
xloadn clock_n clkn 0 rsil w=2u l=48u b=0
ibufferp clkp 0 1.5m
ibuffern clkn 0 1.5m
xwirep clkp 0 cparasitic c=10f
xwiren clkn 0 cparasitic c=10f

xdut vdd 0 clkp clkn en_div iref_div ip in qp qn div2
xnexti ip in host 0 next_stage
xnextq qp qn host 0 next_stage
ikick ip 0 pulse(0 {KICK_UA:g}u {ENABLE_NS}n 10p 10p {KICK_NS}n 1)

.control
set num_threads=1
save clkp clkn ip in qp qn vdd#branch vreference#branch
tran {STEP_PS:g}p {stop_ns:g}n 0 {STEP_PS:g}p
let supply = -i(vdd)
let reference = i(vreference)
let idle_supply = -1
let idle_reference = -1
meas tran idle_supply avg supply from={IDLE_FROM_NS:g}n to={ENABLE_NS:g}n
meas tran idle_reference avg reference from={IDLE_FROM_NS:g}n to={ENABLE_NS:g}n
echo "value idle_supply = $&idle_supply"
echo "value idle_reference = $&idle_reference"
wrdata {name}.txt v(clkp)-v(clkn) v(ip)-v(in) v(qp)-v(qn) supply
.endc
.end
"""


def simulate(name, ghz, mvpp, stop_ns):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(deck(name, ghz, mvpp, stop_ns))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = path.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"timestep too small|aborted", line, re.I)]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed on {name}: {errors[0] if errors else f'exit {done.returncode}'}; see {log}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", done.stdout)}
    if temperatures != {float(os.environ["SIGNOFF_TEMP"])}:
        raise BenchError(f"{name} ran at {sorted(temperatures)} C, not {os.environ['SIGNOFF_TEMP']} C; see {log}")
    values = {match[1]: float(match[2]) for match in re.finditer(r"^value (\w+) = (\S+)$", done.stdout, re.M)}
    if len(values) != 2 or min(values.values()) == -1:
        raise BenchError(f"{name} measured no idle currents; see {log}")
    data = np.loadtxt(folder / f"{name}.txt")
    time = data[:, 0]
    if time[-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {time[-1] * 1e9:g} ns; see {log}")
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7], values


def crossings(time, signal, rising=True):
    """Times where the signal crosses zero, upwards or downwards, by straight lines between points."""
    sign = signal >= 0
    index = np.nonzero(sign[1:] & ~sign[:-1] if rising else ~sign[1:] & sign[:-1])[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def window(ghz, start_ns):
    return start_ns * 1e-9, start_ns * 1e-9 + WINDOW_CYCLES / (ghz * 1e9)


def divides(time, clock, outputs, ghz, start_ns):
    """Whether each output pair divides the clock over the window, and the pairs' swings in mVpp."""
    low, high = window(ghz, start_ns)
    inside = (time >= low) & (time <= high)
    period = 1 / (ghz * 1e9)
    input_cycles = len(crossings(time[inside], clock[inside]))
    swings = [1000 * float(np.ptp(output[inside])) for output in outputs]
    correct = input_cycles == WINDOW_CYCLES
    for output in outputs:
        rises = crossings(time[inside], output[inside])
        correct &= 2 * len(rises) == input_cycles
        correct &= bool(np.all(np.abs(np.diff(rises) - 2 * period) < LOCK_TOLERANCE * period))
    correct &= min(swings) >= REAL_SWING_MVPP
    return bool(correct), swings


def stop_ns(ghz):
    # on a 10 ps grid, so that the deck's stop time is written whole
    return round(ENABLE_NS + WAIT_NS + WINDOW_CYCLES / ghz + 0.05, 2)


def sensitivity(ghz, top_mvpp=SENSITIVITY_TOP_MVPP):
    """Bisection on the open-circuit swing from a top that must divide, a fixed number of steps.

    It takes division, once it holds, to hold at every larger swing.
    """
    tag = f"{ghz:g}".replace(".", "g")
    passing, failing = top_mvpp, 0.0
    for step in range(SENSITIVITY_STEPS + 1):
        mvpp = passing if step == 0 else (passing + failing) / 2
        time, clock, i, q, _, _ = simulate(f"sensitivity_{tag}_{step}", ghz, mvpp, stop_ns(ghz))
        correct, swings = divides(time, clock, (i, q), ghz, ENABLE_NS + WAIT_NS)
        print(f"run {ghz:g} GHz, {mvpp:.2f} mVpp: {'divides' if correct else 'does not divide'}, "
              f"outputs {swings[0]:.0f} and {swings[1]:.0f} mVpp")
        if step == 0 and not correct:
            return None
        if correct:
            passing = mvpp
        else:
            failing = mvpp
    return passing


def start_time(time, clock, outputs, ghz, final_swings):
    """Time after en_div from which every output cycle spans two input cycles at 90 % of the final swing."""
    period = 1 / (ghz * 1e9)
    enable = ENABLE_NS * 1e-9
    start = enable
    for output, final in zip(outputs, final_swings):
        rises = crossings(time, output)
        rises = rises[rises > enable]
        settled = len(rises)
        while settled > 1 and abs(rises[settled - 1] - rises[settled - 2] - 2 * period) < LOCK_TOLERANCE * period:
            low, high = rises[settled - 2], rises[settled - 1]
            inside = (time >= low) & (time <= high)
            if 1000 * np.ptp(output[inside]) < 0.9 * final:
                break
            settled -= 1
        if settled == len(rises):
            return None
        start = max(start, rises[settled - 1])
    return (start - enable) * 1e9


def quadrature_error(time, i, q, ghz, start_ns):
    """Largest distance from 90 degrees between each I crossing and the Q crossing that follows it."""
    low, high = window(ghz, start_ns)
    out_period = 2 / (ghz * 1e9)
    q_times = np.sort(np.concatenate([crossings(time, q), crossings(time, q, rising=False)]))
    errors = []
    for rising in (True, False):
        for moment in crossings(time, i, rising):
            if not low <= moment <= high - out_period / 2:
                continue
            later = q_times[q_times > moment]
            if not len(later):
                raise BenchError("no Q crossing after an I crossing in the window")
            errors.append(abs((later[0] - moment) / out_period * 360 - 90))
    if not errors:
        raise BenchError("no I crossings in the window")
    return max(errors)


def nominal():
    ghz = NOMINAL_GHZ
    time, clock, i, q, supply, idle = simulate("nominal", ghz, NOMINAL_MVPP, stop_ns(ghz))
    correct, swings = divides(time, clock, (i, q), ghz, ENABLE_NS + WAIT_NS)
    low, high = window(ghz, ENABLE_NS + WAIT_NS)
    inside = (time >= low) & (time <= high)
    figures = {
        "idle_ua": 1e6 * (idle["idle_supply"] + idle["idle_reference"]),
        "clock_mvpp": 1000 * float(np.ptp(clock[inside])),
    }
    print(f"run {ghz:g} GHz, {NOMINAL_MVPP} mVpp: {'divides' if correct else 'does not divide'}, "
          f"outputs {swings[0]:.0f} and {swings[1]:.0f} mVpp")
    if correct:
        figures["out_mvpp"] = min(swings)
        figures["quadrature_deg"] = quadrature_error(time, i, q, ghz, ENABLE_NS + WAIT_NS)
        figures["idd_ma"] = 1000 * float(np.trapezoid(supply[inside], time[inside]) / (high - low))
        if (started := start_time(time, clock, (i, q), ghz, swings)) is not None:
            figures["start_ns"] = started
    return figures


def self_oscillation():
    """The outputs' frequency with no clock swing, in input GHz, over the last eight output cycles."""
    stop = ENABLE_NS + WAIT_NS + 4
    time, _, i, _, _, _ = simulate("self_oscillation", NOMINAL_GHZ, 0, stop)
    rises = crossings(time, i)
    rises = rises[rises > (ENABLE_NS + WAIT_NS) * 1e-9]
    if len(rises) < 9:
        raise BenchError(f"the divider does not oscillate on its own: {len(rises)} rising crossings of ip/in "
                         f"after {ENABLE_NS + WAIT_NS:g} ns")
    return 2 * 8 / (rises[-1] - rises[-9]) / 1e9


def curve():
    with ThreadPoolExecutor(WORKERS) as pool:
        found = {ghz: pool.submit(sensitivity, ghz, CURVE_TOP_MVPP) for ghz in CURVE_GHZ}
        oscillation = pool.submit(self_oscillation).result()
        found = {ghz: future.result() for ghz, future in found.items()}
    print(f"self_oscillation_ghz = {oscillation:.4g}")
    for ghz, mvpp in found.items():
        if mvpp is None:
            print(f"no division at {ghz:g} GHz with {CURVE_TOP_MVPP} mVpp")
        else:
            print(f"sensitivity_{ghz:g}_mvpp = {mvpp:.6g}")


def main():
    with ThreadPoolExecutor(WORKERS) as pool:
        found = {ghz: pool.submit(sensitivity, ghz) for ghz in SENSITIVITY_GHZ}
        figures = pool.submit(nominal).result()
        found = {ghz: future.result() for ghz, future in found.items()}
    for ghz, mvpp in found.items():
        if mvpp is None:
            print(f"no division at {ghz:g} GHz with {SENSITIVITY_TOP_MVPP} mVpp", file=sys.stderr)
        else:
            figures[f"sensitivity_{ghz:g}".replace(".", "g") + "_mvpp"] = mvpp
    if all(mvpp is not None for mvpp in found.values()):
        figures["sensitivity_mvpp"] = max(found.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        curve() if sys.argv[1:] == ["--curve"] else main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
