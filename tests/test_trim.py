import inspect
import json
import math
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from trim import TrimInputError, choose_band, choose_code, trim
from trim.procedure import NOMINAL_BUFFER_GAIN, TARGET_SWING_MVPP

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@dataclass(frozen=True)
class Part:
    inductance_nh: float = 0.45
    fixed_ff: float = 436.0
    band_step_ff: float = 24.0
    varactor_low_ff: float = 0.0
    varactor_high_ff: float = 100.0
    swing_offset_mvpp: float = 285.0
    swing_slope_mvpp: float = 40.0
    buffer_gain: float = NOMINAL_BUFFER_GAIN

    def frequency_ghz(self, band, end):
        varactor = self.varactor_low_ff if end == "low" else self.varactor_high_ff
        capacitance = (self.fixed_ff + band * self.band_step_ff + varactor) * 1e-15
        return 1e-9 / (2 * math.pi * math.sqrt(self.inductance_nh * 1e-9 * capacitance))

    def margin_mhz(self, band, target_ghz=10.0):
        return 1e3 * min(
            self.frequency_ghz(band, "low") - target_ghz,
            target_ghz - self.frequency_ghz(band, "high"),
        )

    def swing_mvpp(self, code):
        return self.swing_offset_mvpp + self.swing_slope_mvpp * code

    def centred_at(self, position, target_ghz=10.0):
        centre = 0.5 * (self.frequency_ghz(position, "low") + self.frequency_ghz(position, "high"))
        return replace(self, inductance_nh=self.inductance_nh * (centre / target_ghz) ** 2)

    def readings(self, amp_codes=(4, 12)):
        readings = {"vtune_low_v": 0.2, "vtune_high_v": 0.88}
        for band in (0, 7):
            for end in ("low", "high"):
                readings[f"f_band{band}_vtune_{end}_ghz"] = self.frequency_ghz(band, end)
        for code in amp_codes:
            readings[f"amp_code{code}_mvpp"] = self.buffer_gain * self.swing_mvpp(code)
        return readings


def frequency_readings(band0, band7):
    return {
        "vtune_low_v": 0.2,
        "vtune_high_v": 0.88,
        "f_band0_vtune_low_ghz": band0[0],
        "f_band0_vtune_high_ghz": band0[1],
        "f_band7_vtune_low_ghz": band7[0],
        "f_band7_vtune_high_ghz": band7[1],
    }


def with_span(low_end, high_end):
    band0 = (11.0, 10.5)
    band7 = tuple(f * (2 - span) / (2 + span) for f, span in zip(band0, (low_end, high_end)))
    return frequency_readings(band0, band7)


def swapped(readings, first, second):
    readings = dict(readings)
    readings[first], readings[second] = readings[second], readings[first]
    return readings


# Known answers

def test_known_part():
    result = trim(Part().readings())

    assert result.trimmed
    assert result.misses == ()
    assert result.band == 3
    assert 3.3 < result.band_position < 3.4
    assert result.margin_mhz == pytest.approx(378.1, abs=0.1)
    assert result.window_ghz == pytest.approx((9.6219, 10.5265), abs=1e-4)
    assert result.code == 11
    assert result.code_position == pytest.approx(11.25)
    assert result.swing_mvpp == pytest.approx(725.0)


def test_offset_defeats_proportional_fit():
    part = Part(swing_offset_mvpp=415.0, swing_slope_mvpp=26.0)
    readings = part.readings()
    swing = {code: readings[f"amp_code{code}_mvpp"] / 0.6 for code in (4, 12)}
    proportional = (4 * swing[4] + 12 * swing[12]) / (4**2 + 12**2)
    assert round(TARGET_SWING_MVPP / proportional) == 11

    result = trim(readings)

    assert result.code == 12
    assert result.swing_mvpp == pytest.approx(727.0)


def test_band_then_code_steps_match_trim():
    readings = Part().readings()
    frequencies = {name: value for name, value in readings.items() if not name.startswith("amp")}
    amplitudes = {name: value for name, value in readings.items() if name.startswith("amp")}

    band = choose_band(frequencies)
    result = choose_code(band, amplitudes)

    assert band.band == 3
    assert result == trim(readings)


def test_buffer_gain_divides_amplitude():
    part = Part(buffer_gain=0.8)

    assert trim(part.readings(), buffer_gain=0.8).code == 11
    assert trim(part.readings()).code == 7


def test_target_frequency_parameter():
    result = trim(Part().readings(), target_ghz=10.3)

    assert result.band == 2
    assert result.margin_mhz == pytest.approx(Part().margin_mhz(2, target_ghz=10.3), abs=0.01)


def test_target_swing_parameter():
    result = trim(Part().readings(), target_swing_mvpp=500.0)

    assert result.code == 5
    assert result.swing_mvpp == pytest.approx(485.0)


@pytest.mark.parametrize("amp_codes", [(2, 10), (10, 2)])
def test_other_amplitude_codes(amp_codes):
    result = trim(Part().readings(amp_codes), amp_codes=amp_codes)

    assert result.code == 11
    assert result.swing_mvpp == pytest.approx(725.0)


@pytest.mark.parametrize("amp_codes", [(4, 4), (4, 16), (-1, 12)])
def test_bad_amplitude_codes(amp_codes):
    with pytest.raises(ValueError, match="amplitude codes"):
        trim(Part().readings(), amp_codes=amp_codes)


# Worst-case picks

@pytest.mark.parametrize(
    "position, band, limiting_end",
    [(3.3, 3, "high"), (3.7, 4, "low")],
)
def test_margin_is_smaller_distance(position, band, limiting_end):
    part = Part().centred_at(position)
    low_distance = 1e3 * (part.frequency_ghz(band, "low") - 10.0)
    high_distance = 1e3 * (10.0 - part.frequency_ghz(band, "high"))
    smaller, larger = sorted((low_distance, high_distance))
    assert larger - smaller > 50
    assert smaller == (high_distance if limiting_end == "high" else low_distance)

    result = trim(part.readings())

    assert result.band == band
    assert result.band_position == pytest.approx(position, abs=1e-6)
    assert result.margin_mhz == pytest.approx(smaller, abs=0.01)
    assert result.margin_mhz == pytest.approx(part.margin_mhz(band), abs=0.01)


@pytest.mark.parametrize("position, code", [(11.3, 11), (11.7, 12)])
def test_nearest_code(position, code):
    part = Part(swing_offset_mvpp=TARGET_SWING_MVPP - 40.0 * position)

    result = trim(part.readings())

    assert result.code_position == pytest.approx(position)
    assert result.code == code
    assert result.swing_mvpp == pytest.approx(part.swing_mvpp(code))


# Misses

@pytest.mark.parametrize("position, band", [(-0.4, 0), (7.4, 7)])
def test_band_position_inside_half_step(position, band):
    part = Part(fixed_ff=560.0).centred_at(position)

    result = trim(part.readings())

    assert result.trimmed
    assert result.band == band
    assert result.margin_mhz == pytest.approx(part.margin_mhz(band), abs=0.01)


@pytest.mark.parametrize("position", [-0.6, 7.6])
def test_band_position_outside_half_step(position):
    part = Part(fixed_ff=560.0).centred_at(position)

    result = trim(part.readings())

    assert not result.trimmed
    assert result.band is None
    assert result.margin_mhz is None
    assert result.band_position == pytest.approx(position, abs=1e-6)
    assert any("band position" in miss for miss in result.misses)
    assert result.code == 11


def test_acceptance_margin_edge():
    readings = Part().readings()
    margin = Part().margin_mhz(3)

    assert trim(readings, acceptance_mhz=margin - 1).trimmed
    result = trim(readings, acceptance_mhz=margin + 1)
    assert not result.trimmed
    assert result.band == 3
    assert result.margin_mhz == pytest.approx(margin, abs=0.01)
    assert result.code == 11
    assert result.misses == (f"margin {margin:.0f} MHz under {margin + 1:g} MHz",)


@pytest.mark.parametrize("procedure", [trim, choose_band])
def test_acceptance_margin_default(procedure):
    assert inspect.signature(procedure).parameters["acceptance_mhz"].default == 205.0


def test_narrow_varactor_misses_margin():
    part = Part(varactor_high_ff=60.0).centred_at(3.5)
    assert 0 < part.margin_mhz(3) < 205

    result = trim(part.readings())

    assert not result.trimmed
    assert result.margin_mhz == pytest.approx(part.margin_mhz(3), abs=0.01)
    assert "under 205 MHz" in result.misses[0]


def test_target_between_band_windows():
    part = Part(varactor_high_ff=15.0).centred_at(3.5)
    assert max(part.margin_mhz(band) for band in range(8)) < 0

    result = trim(part.readings())

    assert not result.trimmed
    assert result.margin_mhz < 0
    assert "outside band" in result.misses[0]


@pytest.mark.parametrize("position, code", [(-0.4, 0), (15.4, 15)])
def test_code_position_inside_half_step(position, code):
    part = Part(swing_offset_mvpp=TARGET_SWING_MVPP - 40.0 * position)

    result = trim(part.readings())

    assert result.trimmed
    assert result.code == code


@pytest.mark.parametrize("position", [-0.6, 15.6])
def test_code_position_outside_half_step(position):
    part = Part(swing_offset_mvpp=TARGET_SWING_MVPP - 40.0 * position)

    result = trim(part.readings())

    assert not result.trimmed
    assert result.code is None
    assert result.swing_mvpp is None
    assert result.code_position == pytest.approx(position)
    assert result.band == 3
    assert any("code position" in miss for miss in result.misses)


# Swapped inputs

@pytest.mark.parametrize("band", [0, 7])
def test_vtune_ends_swapped(band):
    readings = swapped(
        Part().readings(), f"f_band{band}_vtune_low_ghz", f"f_band{band}_vtune_high_ghz"
    )

    with pytest.raises(TrimInputError, match="vtune ends swapped") as error:
        trim(readings)
    assert error.value.reading == f"f_band{band}_vtune_low_ghz"


def test_bands_swapped():
    readings = Part().readings()
    for end in ("low", "high"):
        readings = swapped(readings, f"f_band0_vtune_{end}_ghz", f"f_band7_vtune_{end}_ghz")

    with pytest.raises(TrimInputError, match="bands swapped") as error:
        trim(readings)
    assert error.value.reading == "f_band7_vtune_low_ghz"


@pytest.mark.parametrize(
    "band0, band7, end",
    [((9.8, 9.0), (10.2, 8.7), "low"), ((10.8, 9.0), (9.6, 9.3), "high")],
)
def test_band_swapped_at_one_end(band0, band7, end):
    readings = frequency_readings(band0, band7)

    with pytest.raises(TrimInputError, match="bands swapped") as error:
        choose_band(readings)
    assert error.value.reading == f"f_band7_vtune_{end}_ghz"


def test_amplitudes_swapped():
    readings = swapped(Part().readings(), "amp_code4_mvpp", "amp_code12_mvpp")

    with pytest.raises(TrimInputError, match="readings swapped") as error:
        trim(readings)
    assert error.value.reading == "amp_code12_mvpp"


# Garbled inputs

@pytest.mark.parametrize("name", list(Part().readings()))
def test_missing_reading(name):
    readings = Part().readings()
    del readings[name]

    with pytest.raises(TrimInputError, match="missing") as error:
        trim(readings)
    assert error.value.reading == name


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "10.2", True])
@pytest.mark.parametrize("name", ["f_band0_vtune_low_ghz", "amp_code12_mvpp", "vtune_high_v"])
def test_not_a_finite_number(name, value):
    readings = Part().readings()
    readings[name] = value

    with pytest.raises(TrimInputError, match="not a number|not finite") as error:
        trim(readings)
    assert error.value.reading == name


def test_unknown_reading():
    readings = Part().readings()
    readings["f_band0_vtune_low_mhz"] = readings.pop("f_band0_vtune_low_ghz")

    with pytest.raises(TrimInputError, match="unknown reading") as error:
        trim(readings)
    assert error.value.reading == "f_band0_vtune_low_mhz"


@pytest.mark.parametrize(
    "name, vtune",
    [("vtune_low_v", 0.25), ("vtune_low_v", 0.15), ("vtune_high_v", 1.0), ("vtune_high_v", 0.8)],
)
def test_readings_at_other_vtune(name, vtune):
    readings = Part().readings()
    readings[name] = vtune

    with pytest.raises(TrimInputError, match="trim window end") as error:
        trim(readings)
    assert error.value.reading == name


def test_vtune_window_parameters():
    readings = Part().readings()
    readings["vtune_low_v"] = 0.3
    readings["vtune_high_v"] = 1.0

    assert trim(readings, vtune_low=0.3, vtune_high=1.0).band == 3


@pytest.mark.parametrize("value", [7.95, 12.05, 4.0, 24.0])
def test_frequency_outside_window(value):
    readings = frequency_readings((10.8, 10.2), (9.4, 8.8))
    readings["f_band0_vtune_high_ghz"] = value

    with pytest.raises(TrimInputError, match="outside 8 to 12 GHz") as error:
        choose_band(readings)
    assert error.value.reading == "f_band0_vtune_high_ghz"


@pytest.mark.parametrize(
    "band0, band7", [((11.95, 11.0), (10.3, 9.5)), ((9.6, 8.9), (8.5, 8.05))]
)
def test_frequency_inside_window(band0, band7):
    choose_band(frequency_readings(band0, band7))


@pytest.mark.parametrize(
    "name, scale, unit",
    [
        ("f_band0_vtune_low_ghz", 1e9, "Hz,"),
        ("f_band7_vtune_high_ghz", 1e9, "Hz,"),
        ("f_band0_vtune_low_ghz", 1e3, "MHz,"),
        ("f_band7_vtune_high_ghz", 1e3, "MHz,"),
    ],
)
def test_frequency_unit_slip(name, scale, unit):
    readings = Part().readings()
    readings[name] *= scale

    with pytest.raises(TrimInputError, match=f"looks like {unit} expected GHz") as error:
        trim(readings)
    assert error.value.reading == name


@pytest.mark.parametrize("name", ["amp_code4_mvpp", "amp_code12_mvpp"])
def test_amplitude_unit_slip(name):
    readings = Part().readings()
    readings[name] /= 1e3

    with pytest.raises(TrimInputError, match="looks like V, expected mVpp") as error:
        trim(readings)
    assert error.value.reading == name


@pytest.mark.parametrize(
    "low_end, high_end, bad_end",
    [(0.039, 0.041, "low"), (0.041, 0.039, "high"), (0.205, 0.195, "low"), (0.195, 0.205, "high")],
)
def test_span_outside_window(low_end, high_end, bad_end):
    with pytest.raises(TrimInputError, match="span") as error:
        choose_band(with_span(low_end, high_end))
    assert error.value.reading == f"f_band0_vtune_{bad_end}_ghz, f_band7_vtune_{bad_end}_ghz"


@pytest.mark.parametrize("span", [0.041, 0.195])
def test_span_inside_window(span):
    choose_band(with_span(span, span))


@pytest.mark.parametrize(
    "name, amplitude", [("amp_code4_mvpp", 118.0), ("amp_code12_mvpp", 905.0)]
)
def test_swing_outside_window(name, amplitude):
    readings = Part().readings()
    readings[name] = amplitude

    with pytest.raises(TrimInputError, match="outside 200 to 1500 mVpp") as error:
        trim(readings)
    assert error.value.reading == name


def test_swing_window_after_buffer_gain():
    readings = Part().readings()
    readings["amp_code4_mvpp"] = 122.0
    readings["amp_code12_mvpp"] = 895.0
    trim(readings)

    readings["amp_code4_mvpp"] = 118.0
    readings["amp_code12_mvpp"] = 300.0
    trim(readings, buffer_gain=0.3)


# Command line

def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "trim", *args],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_cli_trimmed():
    run = run_cli(str(CASES / "nominal.json"))

    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[:3] == ["decision = trimmed", "band = 3", "code = 11"]
    assert "margin_mhz = 378.1" in lines
    assert "swing_mvpp = 725.0" in lines


def test_cli_parameters():
    run = run_cli(str(CASES / "nominal.json"), "--acceptance-mhz", "400", "--buffer-gain", "0.5")

    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert lines[:3] == ["decision = miss", "band = 3", "code = 8"]
    assert "miss = margin 378 MHz under 400 MHz" in lines


def test_cli_miss():
    run = run_cli(str(CASES / "narrow_varactor.json"))

    assert run.returncode == 1
    assert run.stdout.splitlines()[0] == "decision = miss"
    assert "under 205 MHz" in run.stdout


def test_cli_error():
    run = run_cli(str(CASES / "vtune_ends_swapped.json"))

    assert run.returncode == 2
    assert run.stdout == ""
    assert "f_band0_vtune_low_ghz" in run.stderr
    assert "vtune ends swapped" in run.stderr


def test_case_files_match_parts():
    nominal = json.loads((CASES / "nominal.json").read_text())
    for name, value in Part().readings().items():
        assert nominal[name] == pytest.approx(value, abs=1e-3)
