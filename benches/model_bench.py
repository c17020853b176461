#!/usr/bin/env python3
"""Model bench: block runs at the corner and at the tester's 27 C and 1.20 V, the model, the trim from the model's
own readings, then the phase-noise estimate at 10.0 GHz and the model's frequency against whole-macro transients."""

import itertools
import math
import os
import queue
import re
import sys
import threading
from concurrent.futures import Future
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.transient import BenchError, Reading, ngspice, simulate  # noqa: E402
from model import ModelError, Parameters, Swing, Tank, load, save  # noqa: E402
from model.amplitude import buffer_mvpp, swing_law, swing_mvpp  # noqa: E402
from model.frequency import (  # noqa: E402
    REFERENCE_BAND, correction_ff, frequency_ghz, largest_error_pct, tuning_ghz_per_v, vtune_for, window_v,
)
from model.phase_noise import NoiseFigures, estimate, figure_of_merit  # noqa: E402
from trim import TrimInputError, choose_band, trim  # noqa: E402
from trim.procedure import amplitude_name, frequency_name  # noqa: E402

TESTER_VDD = 1.20
TESTER_TEMP = 27
TESTER_VTUNE_HIGH = 0.88
FREQUENCY_CODE = 8
AMP_CODES = (4, 12)
COMPARED_BANDS = (0, 3, 7)
TARGET_GHZ = 10.0
EXTRA_FRACTION = 0.02

WORKERS = os.environ.get("MODEL_WORKERS", "4")


class Runner:
    """A fixed number of threads that take the most urgent job first: the model's own runs before the compared
    transients, which only the last step needs."""

    URGENT, LATER = 0, 1

    def __init__(self, workers):
        self.jobs = queue.PriorityQueue()
        self.order = itertools.count()
        self.threads = [threading.Thread(target=self.work, daemon=True) for _ in range(workers)]
        for thread in self.threads:
            thread.start()

    def submit(self, urgency, function, *arguments):
        future = Future()
        self.jobs.put((urgency, next(self.order), future, function, arguments))
        return future

    def work(self):
        while (job := self.jobs.get())[2] is not None:
            future, function, arguments = job[2:]
            if future.set_running_or_notify_cancel():
                try:
                    future.set_result(function(*arguments))
                except BaseException as error:
                    future.set_exception(error)

    def stop(self):
        """Cancels what has not started and waits for what has."""
        while not self.jobs.empty():
            self.jobs.get_nowait()[2].cancel()
        for _ in self.threads:
            self.jobs.put((self.LATER + 1, next(self.order), None, None, None))
        for thread in self.threads:
            thread.join()


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def run_deck(name, body, vdd, temp):
    """One ngspice run of a deck fragment after the corner's header and netlist, at vdd and temp."""
    place = folder() / name
    place.mkdir(parents=True, exist_ok=True)
    path = place / "run.sp"
    path.write_text("\n".join([
        f"model {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        body,
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        ".end",
        "",
    ]))
    text, log, _ = ngspice(path, name, temp)
    return text, log


def figure(text, name, log, count=1):
    found = [float(value) for value in re.findall(rf"{name} = (\S+)\s*$", text, re.M)]
    if len(found) != count or not all(math.isfinite(value) for value in found):
        raise BenchError(f"{log} holds {len(found)} finite figures {name}, not {count}")
    return found if count > 1 else found[0]


def blocks(vdd, temp, name):
    """The tank (inductor, capacitance over band and vtune, gate ratio) and the tails' current at each code."""
    body = "\n".join([
        f".include {ROOT / 'benches' / 'macro.spice'}",
        f".include {ROOT / 'benches' / 'model_blocks.spice'}",
    ])
    text, log = run_deck(name, body, vdd, temp)
    if abs(figure(text, "supply_v", log) - vdd) > 1e-3:
        raise BenchError(f"{name} ran at another supply than {vdd:g} V; see {log}")
    curve = [(float(level), float(value)) for level, value in
             re.findall(r"^band 3 vtune (\S+): tank_ff = (\S+)\s*$", text, re.M)]
    bands = {int(band): float(value) for band, value in
             re.findall(r"^band (\d) vtune middle: tank_ff = (\S+)", text, re.M)}
    codes = {int(code): float(value) for code, value in re.findall(r"^tail code (\d+): tail_ma = (\S+)\s*$", text, re.M)}
    if len(curve) != 13 or sorted(bands) != list(range(8)) or sorted(codes) != list(range(16)):
        raise BenchError(f"{log} lacks tank or tail figures: {len(curve)} vtune points, bands {sorted(bands)}, "
                         f"codes {sorted(codes)}")
    tank = {
        "coil_nh": figure(text, "coil_nh", log),
        "coil_ohm": figure(text, "coil_ohm", log),
        "gate_ratio": figure(text, "gate_ratio", log),
        "vtune_v": tuple(level for level, _ in curve),
        "tank_ff": tuple(value for _, value in curve),
        "band_ff": tuple(bands[band] for band in range(8)),
    }
    return tank, tuple(codes[code] for code in range(16))


def noise_deck(vdd, temp, band, code, vtune, fraction):
    """The noise deck that sized the core, at the part's band, code and vtune, with extra tail current."""
    deck = (ROOT / "benches" / "noise.sp").read_text().splitlines()[1:]
    include = ".include macro.spice"
    if include not in deck:
        raise BenchError(f"benches/noise.sp has no line '{include}'")
    deck[deck.index(include)] = f".include {ROOT / 'benches' / 'macro.spice'}"
    deck.insert(deck.index(".control"), f".param band={band} amp={code} vtune_level={vtune:.4f} extra_fraction={fraction:g}")
    run_name = f"noise_extra{round(100 * fraction)}"
    text, log = run_deck(run_name, "\n".join(line for line in deck if line.strip().lower() != ".end"), vdd, temp)
    if abs(figure(text, "extra_fraction", log) - fraction) > 1e-9:
        raise BenchError(f"{run_name} ran with another extra tail current; see {log}")
    figures = {name: figure(text, name, log) for name in (
        "rp_ohm", "q_loaded", "tank_noise_pa", "tail_noise_pa", "tail_ma", "frequency_ghz", "tank_mvpp")}
    figures |= {name: tuple(figure(text, name, log, 2)) for name in ("gate_noise_nv", "level_noise_nv")}
    for name in ("rp_ohm", "q_loaded", "tank_noise_pa", "tail_ma"):
        if figures[name] <= 0:
            raise BenchError(f"{name} = {figures[name]:g} is not positive; see {log}")
    return figures


def noise_figures(base, extra):
    """The noise deck's figures at the part, with the frequency's slope against one tail's current."""
    slope = (extra["frequency_ghz"] - base["frequency_ghz"]) / (EXTRA_FRACTION * base["tail_ma"])
    return NoiseFigures(
        rp_ohm=base["rp_ohm"], q_loaded=base["q_loaded"], tank_noise_pa=base["tank_noise_pa"],
        gate_noise_nv=base["gate_noise_nv"], level_noise_nv=base["level_noise_nv"],
        tail_noise_pa=base["tail_noise_pa"], current_slope_ghz_per_ma=slope,
    ), base["tank_mvpp"]


def fit_run(label, vdd, temp):
    return Reading(f"{label}_fit", "frequency", vdd, temp, REFERENCE_BAND, FREQUENCY_CODE, vdd / 2)


def swing_runs(label, vdd, temp, band):
    """The tester's amplitude readings, in the chosen band at the middle of the tester's window."""
    vtune = (0.2 + TESTER_VTUNE_HIGH) / 2
    return [Reading(f"{label}_code{code}", "tank", vdd, temp, band, code, vtune) for code in AMP_CODES]


def comparisons(vdd, temp):
    """Bands 0, 3 and 7 at both window ends and the middle, less band 3 at the middle, which is the fitted run."""
    points = (("low", 0.2), ("middle", vdd / 2), ("high", vdd - 0.2))
    return [
        Reading(f"corner_band{band}_{end}", "frequency", vdd, temp, band, FREQUENCY_CODE, vtune)
        for band in COMPARED_BANDS for end, vtune in points if (band, end) != (REFERENCE_BAND, "middle")
    ]


def collect(runs):
    values = {}
    for run in runs:
        reading, stop_ns, result = run.result()
        values[reading.name] = result
        print(f"run {reading.name}: {result['temp_c']:g} C, {result['supply_v']:g} V, {stop_ns} ns")
    return values


def tank_at(process, vdd, temp, block, fit):
    uncorrected = Tank(process=process, vdd=vdd, temp=temp, correction_ff=0.0, fit_swing_mvpp=fit["tank_pp_mv"], **block)
    correction = correction_ff(uncorrected, REFERENCE_BAND, vdd / 2, fit["tank_pp_mv"], fit["frequency_ghz"])
    return replace(uncorrected, correction_ff=correction)


def swing_at(band, tail_ma, values, label):
    swings = {code: values[f"{label}_code{code}"]["tank_pp_mv"] for code in AMP_CODES}
    slope, zero = swing_law(tail_ma, swings)
    gains = [values[f"{label}_code{code}"]["out_pp_mv"] / swings[code] for code in AMP_CODES]
    return Swing(band=band, tail_ma=tuple(tail_ma), mv_per_ma=slope, zero_ma=zero, buffer_gain=sum(gains) / len(gains))


def frequency_readings(tank):
    readings = {"vtune_low_v": 0.2, "vtune_high_v": TESTER_VTUNE_HIGH}
    for band in (0, 7):
        for end, vtune in (("low", 0.2), ("high", TESTER_VTUNE_HIGH)):
            readings[frequency_name(band, end)] = round(frequency_ghz(tank, band, vtune, tank.fit_swing_mvpp), 5)
    return readings


def main(workers):
    process = os.environ["SIGNOFF_PROCESS"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    apart = abs(vdd - TESTER_VDD) > 1e-6 or abs(temp - TESTER_TEMP) > 1e-6
    conditions = {"corner": (vdd, temp)} | ({"tester": (TESTER_VDD, TESTER_TEMP)} if apart else {})

    # The tank comes first, from the block runs and the band 3 transient; the swing law follows in the band that
    # the trim picks, and the noise deck, on a thread of its own, once the code is known, beside the comparisons.
    runner = Runner(workers)
    try:
        block_runs = {label: runner.submit(runner.URGENT, blocks, *at, f"blocks_{label}") for label, at in conditions.items()}
        fit_runs = [runner.submit(runner.URGENT, simulate, fit_run(label, *at)) for label, at in conditions.items()]
        compared_runs = [runner.submit(runner.LATER, simulate, reading) for reading in comparisons(vdd, temp)]
        block = {label: run.result() for label, run in block_runs.items()}
        values = collect(fit_runs)
        tanks = {label: tank_at(process, *at, block[label][0], values[f"{label}_fit"]) for label, at in conditions.items()}
        readings = frequency_readings(tanks.get("tester", tanks["corner"]))
        band = choose_band(readings, vtune_high=TESTER_VTUNE_HIGH)
        if band.band is None:
            raise BenchError(f"the trim finds no band for the model's part: {'; '.join(band.misses)}")

        swing_runs_at = [runner.submit(runner.URGENT, simulate, reading) for label, at in conditions.items()
                         for reading in swing_runs(label, *at, band.band)]
        values |= collect(swing_runs_at)
        models = {label: Parameters(tanks[label], swing_at(band.band, block[label][1], values, label))
                  for label in conditions}
        for label, model in models.items():
            path = folder() / f"parameters_{label}.json"
            save(model, path)
            models[label] = load(path)
            tank, swing = models[label].tank, models[label].swing
            print(f"model at {label} ({tank.vdd:g} V, {tank.temp:g} C): L {tank.coil_nh:.4f} nH, R {tank.coil_ohm:.3f} Ohm, "
                  f"large-signal correction {tank.correction_ff:.2f} fF, gate ratio {tank.gate_ratio:.3f}; swing in band "
                  f"{swing.band} {swing.mv_per_ma:.1f} mVpp/mA above {swing.zero_ma:.3f} mA, buffer gain {swing.buffer_gain:.3f}")

        # the trim from the model's own readings at the tester's conditions
        tester = models.get("tester", models["corner"])
        readings |= {amplitude_name(code): round(buffer_mvpp(tester.swing, code), 2) for code in AMP_CODES}
        print("model readings at 27 C and 1.20 V: " + ", ".join(f"{name} {value:g}" for name, value in readings.items()))
        result = trim(readings, vtune_high=TESTER_VTUNE_HIGH)
        if not result.trimmed:
            raise BenchError(f"the trim leaves the model's part untrimmed: {'; '.join(result.misses)}")
        code = result.code
        print(f"trim from the model: band {result.band}, code {code}, predicted margin {result.margin_mhz:.1f} MHz")

        # the part at 10.0 GHz at the corner's supply and temperature
        corner = models["corner"]
        swing = swing_mvpp(corner.swing, code)
        vtune = vtune_for(corner.tank, result.band, TARGET_GHZ, swing)
        tuning = tuning_ghz_per_v(corner.tank, result.band, vtune, swing)
        noise_runs = [runner.submit(runner.URGENT, noise_deck, vdd, temp, result.band, code, vtune, fraction)
                      for fraction in (0, EXTRA_FRACTION)]
        values |= collect(compared_runs)
        figures, deck_swing = noise_figures(*(run.result() for run in noise_runs))
    finally:
        runner.stop()

    terms, factor = estimate(figures, swing, tuning, temp, TARGET_GHZ)
    print(f"model: the part runs at {TARGET_GHZ:g} GHz at vtune {vtune:.3f} V, tuning {tuning:.3f} GHz/V, swing "
          f"{swing:.1f} mVpp (noise deck's transient: {deck_swing:.1f} mVpp)")
    print(f"model: Rp {figures.rp_ohm:.1f} Ohm, loaded Q {figures.q_loaded:.2f}, noise factor {factor:.2f}, "
          f"tail slope {figures.current_slope_ghz_per_ma:.4f} GHz/mA")
    print("Phase noise at 1 MHz from 10.0 GHz, an estimate from the model (Leeson's white term and four FM terms):")
    for name, value in terms.items():
        if name != "total":
            print(f"pn_{name}_estimate_dbc = {value:.2f}")
    print(f"pn_1mhz_dbc = {terms['total']:.2f}")
    core_mw = vdd * 2 * corner.swing.tail_ma[code]
    print(f"Figure of merit from the core's power, the two tails' current at code {code} from vdd (model):")
    print(f"core_mw = {core_mw:.3f}")
    print(f"fom_dbc = {figure_of_merit(terms['total'], TARGET_GHZ, core_mw):.1f}")

    # model against the whole macro's transients at the corner
    pairs = []
    low, high = window_v(corner.tank)
    compared_swing = corner.tank.fit_swing_mvpp
    print(f"Frequency at code 8, the model against whole-macro transients (band 3 at the middle is the fitted run; "
          f"the model takes its swing, {compared_swing:.1f} mVpp, at every point):")
    for band_compared in COMPARED_BANDS:
        for end, point in (("low", low), ("middle", vdd / 2), ("high", high)):
            name = "corner_fit" if (band_compared, end) == (REFERENCE_BAND, "middle") else f"corner_band{band_compared}_{end}"
            measured = values[name]["frequency_ghz"]
            predicted = frequency_ghz(corner.tank, band_compared, point, compared_swing)
            pairs.append((predicted, measured))
            print(f"band {band_compared}, vtune {point:.3f} V: model {predicted:.4f} GHz, transistors {measured:.4f} GHz, "
                  f"{100 * (predicted - measured) / measured:+.3f} %")
    print(f"freq_error_pct = {abs(largest_error_pct(pairs)):.3f}")


def worker_count():
    if not WORKERS.isdigit() or int(WORKERS) < 1:
        sys.exit(f"model bench: MODEL_WORKERS must be a whole number of 1 or more, not {WORKERS!r}")
    return int(WORKERS)


if __name__ == "__main__":
    workers = worker_count()
    try:
        main(workers)
    except (BenchError, ModelError, TrimInputError) as error:
        sys.exit(f"model bench: {error}")
