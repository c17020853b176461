import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Gear integration reads the tank 12 MHz low at 1 ps steps and 5 MHz low at 0.7 ps; every reading shares that
# error, so it moves a difference between readings by far less.
MAX_STEP_PS = 0.7

# A reading whose quantity still moves across the window runs again, longer; swings settle slower than
# frequency.
STOP_NS = {"frequency": (3, 5, 9), "tank": (4, 7, 12), "out": (4, 7, 12)}
WINDOW_NS = 2
PERIODS = 14
SLICES = 3
SETTLED_MHZ = 1.0
SETTLED_SWING = 0.003


@dataclass(frozen=True)
class Timing:
    step_ps: float
    stop_ns: dict
    frequency_window_ns: float
    swing_window_ns: float
    periods: int
    method: str | None = None
    kick_mv: float = 20
    retry: "Timing | None" = None
    pulse: bool = False


MODEL_TIMING = Timing(MAX_STEP_PS, STOP_NS, WINDOW_NS, WINDOW_NS, PERIODS)

# Trapezoidal integration at 0.65 ps reads the tank 1.2 MHz low, where gear at 0.7 ps reads it 6 MHz low. A 20 mV
# kick overshoots the swing, which then sits 0.4 % high from 2 to 3 ns at -40 C while its window looks settled;
# after a 10 mV kick the swing is within 0.2 % by 2.6 ns.
TRIM_TIMING = Timing(
    0.65,
    {"frequency": (2.4, 3.5, 6), "out": (2.6, 3.5, 6), "frequency+tank": (2.8, 3.5, 6)},
    0.8,
    0.5,
    6,
    "trap",
    10,
    # Under the 10 mV kick the operating point failed at 1.32 V, -40 C and vtune 0.2 V in two of four samples at
    # tt and ff, and with the buffer drawn at 1.08 V, -40 C and vtune 0.88 V at tt, where a 20 mV kick's failed
    # too. Such a reading runs again from the DC point without a kick, which ngspice finds there, with a
    # current pulse that puts 60 mV across the tank; after a 20 mV pulse one such reading at ss moved 0.35 %
    # from 5.5 to 6 ns.
    Timing(0.65, dict.fromkeys(("frequency", "tank", "out", "frequency+tank"), (3.5, 6, 9)), 0.8, 0.5, 6, "trap",
           60, pulse=True),
)

# differential tank capacitance that a kick's pulse charges, and the pulse's 0.5 ps edges and 1 ps top
TANK_FF = 580
PULSE_PS = 1.5


class BenchError(Exception):
    pass


class OperatingPointError(BenchError):
    pass


@dataclass(frozen=True)
class Reading:
    name: str
    quantity: str
    vdd: float
    temp: float
    band: int
    amp: int
    vtune: float


def kick(timing):
    """The tank's differential kick: held apart at the DC point, or a current pulse from the symmetric one."""
    if timing.pulse:
        milliamps = TANK_FF * timing.kick_mv / PULSE_PS * 1e-3
        return f"ikick xdut.tankn xdut.tankp pulse(0 {milliamps:g}m 0 0.5p 0.5p 1p 1)"
    return f".ic v(xdut.tankp)={{vdd+{timing.kick_mv / 2000:g}}} v(xdut.tankn)={{vdd-{timing.kick_mv / 2000:g}}}"


def deck(reading, stop_ns, timing=MODEL_TIMING):
    """One transient from the DC point with a differential kick on the tank."""
    stop = stop_ns * 1e-9
    start = stop - timing.frequency_window_ns * 1e-9
    swing_start = stop - timing.swing_window_ns * 1e-9
    lines = [
        f"trim reading {reading.name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'benches' / 'macro.spice'}",
        f".param vdd={reading.vdd:g}",
        f".temp {reading.temp:g}",
        *([f".options method={timing.method}"] if timing.method else []),
        f".param band={reading.band} amp={reading.amp} vtune_level={reading.vtune:g}",
        kick(timing),
        ".control",
        "set num_threads=1",
        "save vdd outp outn xdut.tankp xdut.tankn",
        # A reading that can run again skips ngspice's 10 us ramp to an operating point, which ran for more than
        # 15 minutes in one reading; such a reading then runs again.
        *(["optran 1 1 1 1p 2p 0"] if timing.retry else []),
        f"tran 1p {stop:g} 0 {timing.step_ps:g}p",
        "let out = v(outp) - v(outn)",
        "let tank = v(xdut.tankp) - v(xdut.tankn)",
    ]

    periods = timing.periods
    half = periods // 2
    crossings = {"first": 1, "centre": half + 1, "last": periods + 1}
    swings = {f"{signal}_pp": (signal, swing_start, stop) for signal in ("out", "tank")}
    slice_length = (stop - swing_start) / SLICES
    for signal in ("out", "tank"):
        for index in range(SLICES):
            low = swing_start + index * slice_length
            swings[f"{signal}_slice{index}"] = (signal, low, low + slice_length)

    # a failed meas keeps the -1
    lines += [f"let {name} = -1" for name in ("supply", *crossings, *swings)]
    lines.append(f"meas tran supply avg v(vdd) from=0 to={stop:g}")
    lines += [f"meas tran {name} when out=0 rise={rise} from={start:g}" for name, rise in crossings.items()]
    lines += [f"meas tran {name} pp {signal} from={low:g} to={high:g}" for name, (signal, low, high) in swings.items()]

    lines += [
        "echo \"value supply_v = $&supply\"",
        "if first gt 0 and centre gt first and last gt centre",
        f"  let frequency_ghz = {periods} / (last - first) / 1e9",
        f"  let early_ghz = {half} / (centre - first) / 1e9",
        f"  let late_ghz = {periods - half} / (last - centre) / 1e9",
        "  echo \"value frequency_ghz = $&frequency_ghz\"",
        "  echo \"value early_ghz = $&early_ghz\"",
        "  echo \"value late_ghz = $&late_ghz\"",
        "end",
    ]
    for name in swings:
        lines += [
            f"if {name} gt 0",
            f"  let {name}_mv = {name} * 1000",
            f"  echo \"value {name}_mv = $&{name}_mv\"",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ngspice(path, name, temp, ramp_fails=False):
    """One batch run of a deck in its own folder: its log, and a failure for any error or another temperature."""
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = path.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"timestep too small|aborted", line, re.I)]
    # Where gmin and source stepping both fail, ngspice starts from a ramped transient op, from which the tank
    # may not have started by the run's end; a measure that then fails is the operating point's failure, and
    # so is any run whose ramp was cut short (ramp_fails).
    ramped = re.search(r"source stepping failed", done.stdout + done.stderr, re.I)
    if any(re.search(r"transient op failed|operating point could not", line, re.I) for line in errors) or (
            ramped and (errors or ramp_fails)):
        raise OperatingPointError(f"ngspice found no operating point for {name}; see {log}")
    if done.returncode or errors:
        raise BenchError(f"ngspice failed on {name}: {errors[0] if errors else f'exit {done.returncode}'}; see {log}")
    temperatures = sorted({float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", done.stdout)})
    if len(temperatures) != 1 or abs(temperatures[0] - temp) > 0.01:
        raise BenchError(f"{name} ran at {temperatures or 'no'} C, not {temp:g} C; see {log}")
    return done.stdout, log, temperatures[0]


def simulate_once(reading, stop_ns, timing=MODEL_TIMING):
    folder = Path(os.environ["SIGNOFF_DIR"]) / reading.name
    folder.mkdir(parents=True, exist_ok=True)
    kick_name = ('' if timing.kick_mv == 20 else f'_{timing.kick_mv:g}mV') + ('_pulse' if timing.pulse else '')
    path = folder / f"run_{stop_ns}ns{kick_name}.sp"
    path.write_text(deck(reading, stop_ns, timing))
    text, log, temp_c = ngspice(path, f"reading {reading.name}", reading.temp, ramp_fails=timing.retry is not None)

    values = {match[1]: float(match[2]) for match in re.finditer(r"^value (\w+) = (\S+)$", text, re.M)}
    wanted = ["supply_v", "frequency_ghz", "early_ghz", "late_ghz", "out_pp_mv", "tank_pp_mv"]
    wanted += [f"{signal}_slice{index}_mv" for signal in ("out", "tank") for index in range(SLICES)]
    if missing := [name for name in wanted if name not in values]:
        raise BenchError(f"reading {reading.name} measured no {', '.join(missing)} (no oscillation in the window?); see {log}")
    if abs(values["supply_v"] - reading.vdd) > 1e-3:
        raise BenchError(f"reading {reading.name} ran at {values['supply_v']:g} V, not {reading.vdd:g} V; see {log}")
    values["temp_c"] = temp_c
    values["kick_mv"] = timing.kick_mv
    values["kick"] = f"{timing.kick_mv:g} mV {'pulse' if timing.pulse else 'kick'}"
    return values


def unsettled(reading, values):
    """What still moves across the reading's window, for each quantity that the reading names ("frequency+tank")."""
    for quantity in reading.quantity.split("+"):
        if quantity == "frequency":
            drift = 1e3 * abs(values["late_ghz"] - values["early_ghz"])
            if drift > SETTLED_MHZ:
                return f"its frequency moves {drift:.2f} MHz"
            continue
        slices = [values[f"{quantity}_slice{index}_mv"] for index in range(SLICES)]
        spread = (max(slices) - min(slices)) / min(slices)
        if spread > SETTLED_SWING:
            return f"its {quantity} swing moves {100 * spread:.2f} %"
    return None


def simulate(reading, timing=MODEL_TIMING):
    try:
        return settle(reading, timing)
    except OperatingPointError:
        if timing.retry is None:
            raise
        return settle(reading, timing.retry)


def settle(reading, timing):
    for stop_ns in timing.stop_ns[reading.quantity]:
        values = simulate_once(reading, stop_ns, timing)
        if not (movement := unsettled(reading, values)):
            return reading, stop_ns, values
    raise BenchError(f"reading {reading.name} is not settled after {stop_ns} ns: {movement} across its window; "
                     f"see {Path(os.environ['SIGNOFF_DIR']) / reading.name}")


def simulate_all(readings, workers, timing=MODEL_TIMING):
    """Each reading is its own ngspice run; the sample's seed draws the same mismatch in every run."""
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(simulate, reading, timing) for reading in readings]
        try:
            results = [future.result() for future in futures]
        except BenchError:
            for future in futures:
                future.cancel()
            raise
    for reading, stop_ns, values in results:
        print(f"run {reading.name}: {values['temp_c']:g} C, {values['supply_v']:g} V, {stop_ns} ns, {values['kick']}")
    return {reading.name: values for reading, _, values in results}
