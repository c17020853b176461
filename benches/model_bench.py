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

from benches.transient import TRIM_TIMING, BenchError, Reading, ngspice, simulate  # noqa: E402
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
BAND_UNITS_FROM = 6
EXTRA_FRACTION = 0.02
NBIAS_STEP_V = 0.02
NOISE_RUNS = ("noise", "base", "tail", "nbias")

# The readings take the trim bench's timing, whose accuracy benches/transient.py gives; the swing readings stop
# as the trim's output swing readings do.
READINGS = replace(TRIM_TIMING, stop_ns={"frequency": TRIM_TIMING.stop_ns["frequency"], "tank": TRIM_TIMING.stop_ns["out"]})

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


def blocks_part(vdd, temp, name, part, source_v=0.0):
    """One part of the blocks deck: the tank after the macro, or the tail copy alone with its sources at source_v."""
    deck = (ROOT / "benches" / "model_blocks.spice").read_text().splitlines()
    sections = {}
    for kind, first, last in (("tank", "* Tank part.", "* end of tank part"),
                              ("tail", "* Tail part:", "* end of tail part")):
        found = [index for index, line in enumerate(deck) if line.startswith((first, last))]
        if len(found) != 2:
            raise BenchError(f"benches/model_blocks.spice has no single {kind} part")
        sections[kind] = found
    other = sections["tail" if part == "tank" else "tank"]
    del deck[other[0]:other[1] + 1]
    surroundings = "macro.spice" if part == "tank" else "surroundings.spice"
    body = "\n".join([
        f".include {ROOT / 'benches' / surroundings}",
        *deck,
        f".param tank_part={int(part == 'tank')} tail_part={int(part == 'tail')} tail_source={source_v:.6f}",
    ])
    text, log = run_deck(f"{name}_{part}", body, vdd, temp)
    if abs(figure(text, "supply_v", log) - vdd) > 1e-3 or figure(text, f"{part}_part", log) != 1:
        raise BenchError(f"{name}_{part} ran at another supply than {vdd:g} V or another part; see {log}")
    if part == "tail" and abs(figure(text, "tail_source", log) - source_v) > 1e-5:
        raise BenchError(f"{name}_tail held the tail's sources at another level than {source_v:.4f} V; see {log}")
    return text, log


def blocks(vdd, temp, name, tank_run, runner):
    """The tank (inductor, capacitance over band and vtune, gate ratio) and the tails' current at each code, the
    tail part once the tank part gives the macro's source level."""
    text, log = tank_run.result()
    source_v = figure(text, "source_v", log)
    tail_text, tail_log = runner.submit(runner.URGENT, blocks_part, vdd, temp, name, "tail", source_v).result()
    curve = [(float(level), float(value)) for level, value in
             re.findall(r"^band 3 vtune (\S+): tank_ff = (\S+)\s*$", text, re.M)]
    bands = {int(band): float(value) for band, value in
             re.findall(r"^band (\d) vtune middle: tank_ff = (\S+)", text, re.M)}
    middle = [value for level, value in curve if abs(level - vdd / 2) < 1e-6]
    codes = {int(code): float(value) for code, value in
             re.findall(r"^tail code (\d+): tail_ma = (\S+)\s*$", tail_text, re.M)}
    other_bands = [band for band in range(8) if band != REFERENCE_BAND]
    if len(curve) != 13 or len(middle) != 1 or sorted(bands) != other_bands or sorted(codes) != list(range(16)):
        raise BenchError(f"{log} or {tail_log} lacks tank or tail figures: {len(curve)} vtune points, bands "
                         f"{sorted(bands)}, codes {sorted(codes)}")
    bands[REFERENCE_BAND] = middle[0]
    tank = {
        "coil_nh": figure(text, "coil_nh", log),
        "coil_ohm": figure(text, "coil_ohm", log),
        "gate_ratio": figure(text, "gate_ratio", log),
        "vtune_v": tuple(level for level, _ in curve),
        "tank_ff": tuple(value for _, value in curve),
        "band_ff": tuple(bands[band] for band in range(8)),
    }
    return tank, tuple(codes[code] for code in range(16))


def noise_deck(vdd, temp, band, code, vtune, kind, extra_ma=0.0):
    """The noise deck that sized the core, at the part's band, code and vtune: its noise analyses ("noise"), or a
    transient without the copies, plain ("base"), with extra_ma beside each tail ("tail") or with nbias a small
    step higher ("nbias")."""
    deck = (ROOT / "benches" / "noise.sp").read_text().splitlines()[1:]
    include = ".include macro.spice"
    markers = [index for index, line in enumerate(deck) if line.startswith(("* Copies for the AC", "* end of copies"))]
    if include not in deck or len(markers) != 2:
        raise BenchError(f"benches/noise.sp has no line '{include}' or no single copies section")
    deck[deck.index(include)] = f".include {ROOT / 'benches' / 'macro.spice'}"
    if kind != "noise":
        del deck[markers[0]:markers[1] + 1]
    extra = extra_ma * 1e-3 if kind == "tail" else 0.0
    step = NBIAS_STEP_V if kind == "nbias" else 0.0
    settings = {"noise_runs": int(kind == "noise"), "extra_current": float(f"{extra:.5g}"), "nbias_step": step}
    deck.insert(deck.index(".control"), f".param band={band} amp={code} vtune_level={vtune:.4f} "
                + " ".join(f"{name}={value:g}" for name, value in settings.items()))
    run_name = f"noise_{kind}"
    text, log = run_deck(run_name, "\n".join(line for line in deck if line.strip().lower() != ".end"), vdd, temp)
    if any(abs(figure(text, name, log) - value) > 1e-5 * abs(value) for name, value in settings.items()):
        raise BenchError(f"{run_name} ran with other settings than {settings}; see {log}")
    if kind == "noise":
        figures = {name: figure(text, name, log) for name in (
            "rp_ohm", "q_loaded", "tank_noise_pa", "tail_noise_pa", "nbias_noise_nv")}
        figures |= {name: tuple(figure(text, name, log, 2)) for name in ("gate_noise_nv", "level_noise_nv")}
        for name in ("rp_ohm", "q_loaded", "tank_noise_pa", "nbias_noise_nv"):
            if figures[name] <= 0:
                raise BenchError(f"{name} = {figures[name]:g} is not positive; see {log}")
        return figures
    figures = {name: figure(text, name, log) for name in ("frequency_ghz", "tank_mvpp")}
    figures["extra_ma"] = 1e3 * settings["extra_current"]
    if kind == "nbias":
        figures["nbias_moved_v"] = figure(text, "nbias_moved_v", log)
    return figures


def noise_figures(noise, base, extra, nbias):
    """The noise deck's figures at the part, with the frequency's slopes against one tail's current and nbias."""
    current_slope = (extra["frequency_ghz"] - base["frequency_ghz"]) / extra["extra_ma"]
    if not 0.5 * NBIAS_STEP_V < nbias["nbias_moved_v"] < 2 * NBIAS_STEP_V:
        raise BenchError(f"the current injected at nbias moved it {1e3 * nbias['nbias_moved_v']:g} mV, not about "
                         f"{1e3 * NBIAS_STEP_V:g} mV")
    nbias_slope = (nbias["frequency_ghz"] - base["frequency_ghz"]) / nbias["nbias_moved_v"]
    return NoiseFigures(
        rp_ohm=noise["rp_ohm"], q_loaded=noise["q_loaded"], tank_noise_pa=noise["tank_noise_pa"],
        gate_noise_nv=noise["gate_noise_nv"], level_noise_nv=noise["level_noise_nv"],
        tail_noise_pa=noise["tail_noise_pa"], current_slope_ghz_per_ma=current_slope,
        nbias_noise_nv=noise["nbias_noise_nv"], nbias_slope_ghz_per_v=nbias_slope,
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
        tank_runs = {label: runner.submit(runner.URGENT, blocks_part, *at, f"blocks_{label}", "tank")
                     for label, at in conditions.items()}
        fit_runs = [runner.submit(runner.URGENT, simulate, fit_run(label, *at), READINGS)
                    for label, at in conditions.items()]
        compared_runs = [runner.submit(runner.LATER, simulate, reading, READINGS) for reading in comparisons(vdd, temp)]
        block = {label: blocks(*at, f"blocks_{label}", tank_runs[label], runner)
                 for label, at in conditions.items()}
        values = collect(fit_runs)
        tanks = {label: tank_at(process, *at, block[label][0], values[f"{label}_fit"]) for label, at in conditions.items()}
        readings = frequency_readings(tanks.get("tester", tanks["corner"]))
        band = choose_band(readings, vtune_high=TESTER_VTUNE_HIGH)
        if band.band is None:
            raise BenchError(f"the trim finds no band for the model's part: {'; '.join(band.misses)}")
        if band.band >= BAND_UNITS_FROM:
            raise BenchError(f"the trim puts the model's part in band {band.band}, where the tail's band units join, "
                             f"which the blocks deck's tail copy leaves cut")

        swing_runs_at = [runner.submit(runner.URGENT, simulate, reading, READINGS) for label, at in conditions.items()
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
        extra_ma = EXTRA_FRACTION * corner.swing.tail_ma[code]
        noise_runs = [runner.submit(runner.URGENT, noise_deck, vdd, temp, result.band, code, vtune, kind, extra_ma)
                      for kind in NOISE_RUNS]
        values |= collect(compared_runs)
        figures, deck_swing = noise_figures(*(run.result() for run in noise_runs))
    finally:
        runner.stop()

    terms, factor = estimate(figures, swing, tuning, temp, TARGET_GHZ)
    print(f"model: the part runs at {TARGET_GHZ:g} GHz at vtune {vtune:.3f} V, tuning {tuning:.3f} GHz/V, swing "
          f"{swing:.1f} mVpp (noise deck's transient: {deck_swing:.1f} mVpp)")
    print(f"model: Rp {figures.rp_ohm:.1f} Ohm, loaded Q {figures.q_loaded:.2f}, noise factor {factor:.2f}, "
          f"tail slope {figures.current_slope_ghz_per_ma:.4f} GHz/mA")
    print(f"model: nbias {figures.nbias_noise_nv:.2f} nV/rtHz at 1 MHz, "
          f"slope {1e3 * figures.nbias_slope_ghz_per_v:.1f} MHz/V")
    print("Phase noise at 1 MHz from 10.0 GHz, an estimate from the model (Leeson's white term and five FM terms):")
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
