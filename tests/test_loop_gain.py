import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop_gain import LoopError, broken_tail, margins, read_raw, tian  # noqa: E402

FREQUENCY = np.logspace(1, 11, 401)


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_answer(gain, first, second):
    # |T| = 1: (1 + u / first^2)(1 + u / second^2) = gain^2 with u = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    u = (-b + math.sqrt(b * b + 4 * a * (gain ** 2 - 1))) / (2 * a)
    unity = math.sqrt(u)
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return margin, unity


def test_two_pole_loop():
    margin, unity, low_gain = margins(FREQUENCY, two_pole(FREQUENCY, 100, 1e6, 100e6))
    known_margin, known_unity = two_pole_answer(100, 1e6, 100e6)
    assert known_margin == pytest.approx(52.56, abs=0.01)
    assert margin == pytest.approx(known_margin, abs=0.3)
    assert unity == pytest.approx(known_unity, rel=0.01)
    assert low_gain == pytest.approx(40, abs=0.01)


def test_margin_falls_as_the_second_pole_comes_closer():
    wide, _, _ = margins(FREQUENCY, two_pole(FREQUENCY, 100, 1e6, 300e6))
    close, _, _ = margins(FREQUENCY, two_pole(FREQUENCY, 100, 1e6, 30e6))
    assert wide == pytest.approx(two_pole_answer(100, 1e6, 300e6)[0], abs=0.3)
    assert close == pytest.approx(two_pole_answer(100, 1e6, 30e6)[0], abs=0.3)
    assert close < 40 < wide


def crossing_three_times(first_phase, last_phase):
    """|T| falls through unity near 1 MHz, rises through it near 10 MHz and falls through it near 1 GHz,
    with a phase that runs linearly in log f from first_phase at 1 MHz to last_phase at 1 GHz."""
    decades = np.log10(FREQUENCY)
    level_db = np.interp(decades, [1, 5.9, 6.1, 6.9, 7.1, 8.9, 9.1, 11], [20, 1, -1, -1, 1, 1, -1, -20])
    phase = np.interp(decades, [1, 6, 9, 11], [0, first_phase, last_phase, last_phase - 20])
    return 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, last_phase, worst, unity", [
    (-60, -150, 30, 1e9),
    (-150, -60, 30, 1e6),
])
def test_least_margin_of_several_crossings(first_phase, last_phase, worst, unity):
    margin, frequency, _ = margins(FREQUENCY, crossing_three_times(first_phase, last_phase))
    assert margin == pytest.approx(worst, abs=0.5)
    assert frequency == pytest.approx(unity, rel=0.02)


@pytest.mark.parametrize("change, message", [
    (lambda f, g: (f[:2], g[:2]), "three points"),
    (lambda f, g: (f, np.where(np.arange(len(g)) == 50, np.nan, g)), "not finite"),
    (lambda f, g: (f[::-1], g[::-1]), "do not rise"),
    (lambda f, g: (f, g / 1000), "lowest frequency, not above"),
    (lambda f, g: (f, g * 1e8), "still above unity"),
    (lambda f, g: (f, -g), "positive"),
    (lambda f, g: (f, g[:-1]), "three points"),
])
def test_garbled_loop_gain_fails(change, message):
    frequency, gain = change(FREQUENCY, two_pole(FREQUENCY, 100, 1e6, 100e6))
    with pytest.raises(LoopError, match=message):
        margins(frequency, gain)


def injections(forward, input_admittance, output_admittance):
    """What the two runs read on a one-way loop: the output side drives forward * v(input) into the break,
    against output_admittance, and the input side draws input_admittance * v(input)."""
    voltage_input = output_admittance / (output_admittance + input_admittance - forward)
    voltage_output = voltage_input - 1
    joined = 1 / (input_admittance + output_admittance - forward)
    probe_current = -(forward - output_admittance) * joined
    return voltage_output, voltage_input, probe_current


def test_tian_gives_the_loop_gain_of_the_joined_loop():
    s = 2j * math.pi * FREQUENCY
    forward = -20e-3 / (1 + s / (2 * math.pi * 50e6))
    input_admittance = 0.2e-3 + s * 400e-15
    output_admittance = 10e-6 + s * 100e-15
    gain = tian(*injections(forward, input_admittance, output_admittance))
    assert np.allclose(gain, -forward / (input_admittance + output_admittance), rtol=1e-9)


def test_tian_depends_on_the_loading_at_the_break():
    s = 2j * math.pi * FREQUENCY
    forward = -20e-3 + 0 * s
    light = tian(*injections(forward, 0.2e-3 + 0 * s, 10e-6 + 0 * s))
    heavy = tian(*injections(forward, 0.2e-3 + 0 * s, 0.2e-3 + 0 * s))
    assert light[0].real == pytest.approx(20 / 0.21, rel=1e-9)
    assert heavy[0].real == pytest.approx(50, rel=1e-9)


def test_tian_rejects_runs_of_different_lengths():
    with pytest.raises(LoopError, match="different lengths"):
        tian(np.ones(3), np.ones(3), np.ones(4))


LOOP_DECK = """two-pole loop
* b: the loop's input; o: the output; the break joins them
rb b 0 5k
cb b 0 400f
g1 x 0 b 0 10m
rx x 0 10k
cx x 0 {cx}
g2 o 0 x 0 {gm2}
ro o 0 1meg
co o 0 100f
vprobe b o dc 0 ac 1
iprobe 0 b dc 0 ac 0
.control
set filetype=ascii
ac dec 40 10 100g
write voltage.raw v(o) v(b)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 100g
write current.raw i(vprobe)
.endc
.end
"""


def test_two_pole_circuit_through_ngspice(tmp_path):
    # Joined, the loop gain is g1 rx g2 (rb || ro) over the poles of rx cx and (rb || ro)(cb + co); g2 is
    # negative so that the feedback is negative.
    resistance = 1 / (1 / 5e3 + 1 / 1e6)
    gm2, cx = -0.2e-3, 1.6e-12
    (tmp_path / "loop.sp").write_text(LOOP_DECK.format(gm2=gm2, cx=cx))
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, voltages = read_raw(tmp_path / "voltage.raw", ["v(o)", "v(b)"])
    _, currents = read_raw(tmp_path / "current.raw", ["i(vprobe)"])
    gain = tian(voltages["v(o)"], voltages["v(b)"], currents["i(vprobe)"])
    margin, unity, low_gain = margins(frequency, gain)

    dc = 10e-3 * 10e3 * -gm2 * resistance
    first = 1 / (2 * math.pi * 10e3 * cx)
    second = 1 / (2 * math.pi * resistance * 500e-15)
    known_margin, known_unity = two_pole_answer(dc, min(first, second), max(first, second))
    assert low_gain == pytest.approx(20 * math.log10(dc), abs=0.01)
    assert margin == pytest.approx(known_margin, abs=0.3)
    assert unity == pytest.approx(known_unity, rel=0.01)


def test_garbled_raw_files_fail(tmp_path):
    (tmp_path / "loop.sp").write_text(LOOP_DECK.format(gm2=-0.2e-3, cx=1.6e-12))
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    text = (tmp_path / "voltage.raw").read_text()
    with pytest.raises(LoopError, match="no v\\(x\\)"):
        read_raw(tmp_path / "voltage.raw", ["v(x)"])
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(LoopError, match="values for"):
        read_raw(tmp_path / "cut.raw", ["v(o)"])
    (tmp_path / "real.raw").write_text(text.replace("Flags: complex", "Flags: real"))
    with pytest.raises(LoopError, match="not a complex"):
        read_raw(tmp_path / "real.raw", ["v(o)"])
    (tmp_path / "garbled.raw").write_text(text.replace("e+01,", "e+0x,", 1))
    with pytest.raises(LoopError, match="garbled"):
        read_raw(tmp_path / "garbled.raw", ["v(o)"])
    with pytest.raises(LoopError, match="cannot be read|No such file"):
        read_raw(tmp_path / "missing.raw", ["v(o)"])


TAIL = """* netlist
.subckt other a b
r1 a b 1k
.ends
.subckt vco_tail iref en amp3 amp2 amp1 amp0 srcp srcn nbias bias vdd vss
XMAI amplifier_drain drain amplifier_source vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMAB bias bias amplifier_source vss sg13_lv_nmos w=4u l=0.5u ng=4 m=1
XMAO bias amplifier_drain vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XMD drain bias degenerated vss sg13_lv_nmos w=2u l=0.2u ng=2 m=1
.ends
"""


def test_broken_tail_moves_the_output_drains(tmp_path):
    (tmp_path / "netlist.spice").write_text(TAIL)
    copy = broken_tail(tmp_path / "netlist.spice").splitlines()
    assert copy[0] == ".subckt vco_tail_broken iref en amp3 amp2 amp1 amp0 srcp srcn nbias bias vdd vss amplifier_output"
    assert "XMAB amplifier_output bias amplifier_source vss sg13_lv_nmos w=4u l=0.5u ng=4 m=1" in copy
    assert "XMAO amplifier_output amplifier_drain vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=1" in copy
    assert "XMD drain bias degenerated vss sg13_lv_nmos w=2u l=0.2u ng=2 m=1" in copy
    assert "vwindow slow vss 0" in copy
    assert copy[-1] == ".ends vco_tail_broken"
    assert "r1 a b 1k" not in copy


@pytest.mark.parametrize("text, message", [
    (TAIL.replace("XMAO bias", "XMAO other"), "XMAO has its drain on other"),
    (TAIL.replace("XMAB bias bias", "XMAX bias bias"), "lacks xmab"),
    (TAIL.replace("vco_tail", "vco_tails"), "no vco_tail"),
])
def test_broken_tail_of_another_tail_fails(tmp_path, text, message):
    (tmp_path / "netlist.spice").write_text(text)
    with pytest.raises(LoopError, match=message):
        broken_tail(tmp_path / "netlist.spice")
