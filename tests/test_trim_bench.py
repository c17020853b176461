import math
import sys
from pathlib import Path

import pytest

from benches.transient import TRIM_TIMING, Reading, unsettled
from benches.trim_bench import CheckError, tuned

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim_spread  # noqa: E402


def test_tuned_at_the_middle():
    vtune, swing, inside = tuned(0.2, 10.3, 760.0, 1.0, 9.7, 720.0)
    assert inside
    assert vtune == pytest.approx(0.6)
    assert swing == pytest.approx(740.0)


def test_tuned_near_the_low_end():
    # 10.0 GHz a sixth of the way from the low end: a swapped end would give five sixths
    vtune, swing, inside = tuned(0.2, 10.1, 600.0, 0.88, 9.5, 720.0)
    assert inside
    assert vtune == pytest.approx(0.2 + 0.68 / 6)
    assert swing == pytest.approx(620.0)


def test_tuned_near_the_high_end():
    vtune, swing, inside = tuned(0.2, 10.5, 720.0, 0.88, 9.9, 600.0)
    assert inside
    assert vtune == pytest.approx(0.2 + 0.68 * 5 / 6)
    assert swing == pytest.approx(620.0)


def test_tuned_at_another_target():
    vtune, swing, inside = tuned(0.2, 10.3, 760.0, 1.0, 9.7, 720.0, target_ghz=10.15)
    assert inside
    assert vtune == pytest.approx(0.4)
    assert swing == pytest.approx(750.0)


def test_tuned_above_the_window_takes_the_low_end():
    assert tuned(0.2, 9.95, 700.0, 0.88, 9.4, 650.0) == (0.2, 700.0, False)


def test_tuned_below_the_window_takes_the_high_end():
    assert tuned(0.2, 10.6, 700.0, 0.88, 10.05, 650.0) == (0.88, 650.0, False)


def test_tuned_at_a_window_end_is_inside():
    assert tuned(0.2, 10.0, 700.0, 0.88, 9.5, 650.0) == (0.2, 700.0, True)
    assert tuned(0.2, 10.5, 700.0, 0.88, 10.0, 650.0) == (pytest.approx(0.88), pytest.approx(650.0), True)


@pytest.mark.parametrize("readings", [
    (0.2, math.nan, 700.0, 0.88, 9.5, 650.0),
    (0.2, 10.3, None, 0.88, 9.5, 650.0),
    (0.2, 10.3, 700.0, "0.88", 9.5, 650.0),
    (0.2, 10.3, 700.0, 0.88, math.inf, 650.0),
    (0.2, 10.3, True, 0.88, 9.5, 650.0),
])
def test_tuned_rejects_garbled_readings(readings):
    with pytest.raises(CheckError, match="finite"):
        tuned(*readings)


def test_tuned_rejects_swapped_ends():
    with pytest.raises(CheckError, match="does not fall"):
        tuned(0.2, 9.7, 700.0, 0.88, 10.3, 650.0)
    with pytest.raises(CheckError, match="do not rise"):
        tuned(0.88, 10.3, 700.0, 0.2, 9.7, 650.0)


def test_tuned_rejects_a_missing_swing():
    with pytest.raises(CheckError, match="positive"):
        tuned(0.2, 10.3, -1.0, 0.88, 9.7, 650.0)


def settled_values(**changes):
    values = {"early_ghz": 10.0, "late_ghz": 10.0005}
    values |= {f"tank_slice{index}_mv": 700.0 for index in range(3)}
    values |= {f"out_slice{index}_mv": 420.0 for index in range(3)}
    return values | changes


def test_window_end_reading_settles_on_both_quantities():
    reading = Reading("end", "frequency+tank", 1.2, 27, 3, 8, 0.2)
    assert unsettled(reading, settled_values()) is None
    assert "frequency moves 1.50 MHz" in unsettled(reading, settled_values(late_ghz=10.0015))
    assert "tank swing moves 0.43 %" in unsettled(reading, settled_values(tank_slice1_mv=703.0))
    assert "tank swing" in unsettled(reading, settled_values(tank_slice0_mv=703.0, tank_slice2_mv=700.0))
    assert unsettled(reading, settled_values(out_slice1_mv=440.0)) is None


def test_trim_readings_have_stops_for_each_quantity():
    for quantity in ("frequency", "out", "frequency+tank"):
        stops = TRIM_TIMING.stop_ns[quantity]
        assert list(stops) == sorted(stops)
        assert stops[0] > TRIM_TIMING.frequency_window_ns


POINT_LINES = [
    "point 1.08 V, -40 C: window 9.7217 to 10.2994 GHz, margin 278.3 MHz, 10.0 GHz at vtune 0.612 V, "
    "swing 702.2 mVpp",
    "point 1.08 V, 85 C: window 9.7752 to 10.3009 GHz, margin 224.8 MHz, 10.0 GHz at vtune 0.581 V, "
    "swing 687.5 mVpp",
    "point 1.32 V, 27 C: window 10.0200 to 10.4000 GHz, margin -20.0 MHz, 10.0 GHz outside the window, "
    "swing at its end at vtune 1.120 V, swing 770.9 mVpp",
]


def sample_log(tmp_path, lines, name="command.log"):
    log = tmp_path / name
    log.write_text("\n".join(["band_code = 3", "amp_code = 5", *lines, "misses = 0", ""]))
    return log


def test_spread_reads_each_point(tmp_path):
    sample = trim_spread.read_sample(sample_log(tmp_path, POINT_LINES))
    assert sample["points"] == [(1.08, -40.0, 278.3, 702.2), (1.08, 85.0, 224.8, 687.5), (1.32, 27.0, -20.0, 770.9)]
    assert sample["failure"] == "3 grid points in the log"


def test_spread_fails_a_run_that_stopped(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("band_code = 3\n" + POINT_LINES[0] + "\ntrim bench: ngspice failed\n")
    assert trim_spread.read_sample(log)["failure"] == "trim bench: ngspice failed"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_spread_picks_the_worst_points_in_either_order(tmp_path, capsys, order):
    lines = [POINT_LINES[index] for index in order]
    samples = {1: trim_spread.read_sample(sample_log(tmp_path, lines))}
    trim_spread.table("tt", samples)
    shown = capsys.readouterr().out
    assert "least margin: -20.0 MHz at sample 1, 1.32 V, 27 C" in shown
    assert "lowest swing: 687.5 mVpp at sample 1, 1.08 V, 85 C" in shown
    assert "highest swing: 770.9 mVpp at sample 1, 1.32 V, 27 C" in shown


def test_reading_without_an_operating_point_runs_again_with_the_larger_kick(monkeypatch):
    import benches.transient as transient

    runs = []

    def simulate_once(reading, stop_ns, timing):
        runs.append((stop_ns, timing.kick_mv))
        if timing.kick_mv == TRIM_TIMING.kick_mv:
            raise transient.OperatingPointError("no operating point")
        return settled_values(kick_mv=timing.kick_mv)

    monkeypatch.setattr(transient, "simulate_once", simulate_once)
    reading = Reading("end", "frequency+tank", 1.32, -40, 5, 5, 0.2)
    _, stop_ns, values = transient.simulate(reading, TRIM_TIMING)
    assert runs == [(2.8, 10), (3.5, 60)]
    assert (stop_ns, values["kick_mv"]) == (3.5, 60)


def test_reading_without_an_operating_point_twice_fails(monkeypatch):
    import benches.transient as transient

    def simulate_once(reading, stop_ns, timing):
        raise transient.OperatingPointError("no operating point")

    monkeypatch.setattr(transient, "simulate_once", simulate_once)
    with pytest.raises(transient.OperatingPointError):
        transient.simulate(Reading("end", "frequency+tank", 1.32, -40, 5, 5, 0.2), TRIM_TIMING)


RAMPED = """Warning: Dynamic gmin stepping failed
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
"""


@pytest.mark.parametrize("tail, ramp_fails, error", [
    ("Error: measure  last  when(WHEN) : out of interval\n", False, "OperatingPointError"),
    ("", False, None),
    ("", True, "OperatingPointError"),
])
def test_measure_after_a_ramped_operating_point_is_an_operating_point_failure(monkeypatch, tmp_path, tail, ramp_fails,
                                                                               error):
    import subprocess

    import benches.transient as transient

    def run(command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, 0, RAMPED + tail, "")

    monkeypatch.setattr(transient.subprocess, "run", run)
    deck = tmp_path / "run.sp"
    deck.write_text("")
    if error is None:
        transient.ngspice(deck, "reading end", -40, ramp_fails)
    else:
        with pytest.raises(getattr(transient, error), match="no operating point"):
            transient.ngspice(deck, "reading end", -40, ramp_fails)


def test_retry_kicks_with_a_pulse_from_the_symmetric_dc_point(monkeypatch):
    import benches.transient as transient

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    reading = Reading("end", "frequency+tank", 1.08, -40, 3, 5, 0.88)

    first = transient.deck(reading, 2.8, TRIM_TIMING).splitlines()
    assert ".ic v(xdut.tankp)={vdd+0.005} v(xdut.tankn)={vdd-0.005}" in first
    assert "optran 1 1 1 1p 2p 0" in first

    again = transient.deck(reading, 3.5, TRIM_TIMING.retry).splitlines()
    assert not any(line.startswith(".ic") or line.startswith("optran") for line in again)
    pulse = [line for line in again if line.startswith("ikick ")]
    assert pulse == ["ikick xdut.tankn xdut.tankp pulse(0 23.2m 0 0.5p 0.5p 1p 1)"]
