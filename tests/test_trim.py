import inspect
import json
import math
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

import trim.__main__ as cli
from trim import TrimInputError, choose_band, choose_code, trim
from trim.procedure import NOMINAL_BUFFER_GAIN, TARGET_SWING_MVPP, frequency_name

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


def with_margin(margin_mhz):
    low, high = 20.0, 100.0
    for _ in range(100):
        varactor = 0.5 * (low + high)
        if Part(varactor_high_ff=varactor).centred_at(3.0).margin_mhz(3) < margin_mhz:
            low = varactor
        else:
            high = varactor
    return Part(varactor_high_ff=varactor).centred_at(3.0)


def with_swings(**swings_mvpp):
    readings = Part().readings()
    for code, swing in swings_mvpp.items():
        readings[f"amp_{code}_mvpp"] = NOMINAL_BUFFER_GAIN * swing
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


@pytest.mark.parametrize(
    "position, band", [(-0.499, 0), (-0.501, None), (7.499, 7), (7.501, None)]
)
def test_band_position_edge(position, band):
    part = Part(fixed_ff=560.0).centred_at(position)

    result = trim(part.readings())

    assert result.band_position == pytest.approx(position, abs=1e-6)
    assert result.band == band
    assert result.trimmed == (band is not None)
    if band is None:
        assert result.misses == (f"band position {position:.3f} outside -0.5 to 7.5",)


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


@pytest.mark.parametrize("margin, trimmed", [(205.01, True), (204.99, False)])
def test_default_acceptance_margin_edge(margin, trimmed):
    part = with_margin(margin)
    assert part.margin_mhz(3) == pytest.approx(margin, abs=1e-6)

    result = trim(part.readings())

    assert result.band == 3
    assert result.margin_mhz == pytest.approx(margin, abs=1e-6)
    assert result.trimmed == trimmed
    assert result.misses == (() if trimmed else ("margin 204 MHz under 205 MHz",))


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


@pytest.mark.parametrize("position, code", [(-0.499, 0), (-0.501, None), (15.499, 15), (15.501, None)])
def test_code_position_edge(position, code):
    part = Part(swing_offset_mvpp=TARGET_SWING_MVPP - 40.0 * position)

    result = trim(part.readings())

    assert result.code_position == pytest.approx(position)
    assert result.code == code
    assert result.trimmed == (code is not None)
    if code is None:
        assert result.misses == (f"code position {position:.3f} outside -0.5 to 15.5",)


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


@pytest.mark.parametrize("end", ["low", "high"])
def test_bands_swapped_at_one_end(end):
    readings = swapped(Part().readings(), f"f_band0_vtune_{end}_ghz", f"f_band7_vtune_{end}_ghz")

    with pytest.raises(TrimInputError, match=f": bands swapped at the vtune {end} end\\?$") as error:
        trim(readings)
    assert error.value.reading == f"f_band7_vtune_{end}_ghz"


@pytest.mark.parametrize("band", [0, 7])
def test_vtune_ends_swapped_names_band(band):
    readings = swapped(
        Part().readings(), f"f_band{band}_vtune_low_ghz", f"f_band{band}_vtune_high_ghz"
    )

    with pytest.raises(TrimInputError, match=f": band {band} vtune ends swapped\\?$"):
        trim(readings)


def test_vtune_ends_swapped_in_both_bands():
    readings = Part().readings()
    for band in (0, 7):
        readings = swapped(readings, f"f_band{band}_vtune_low_ghz", f"f_band{band}_vtune_high_ghz")

    with pytest.raises(TrimInputError, match=": vtune ends swapped in both bands\\?$") as error:
        trim(readings)
    assert error.value.reading == "f_band0_vtune_low_ghz"


def test_bands_swapped_names_both_ends():
    readings = Part().readings()
    for end in ("low", "high"):
        readings = swapped(readings, f"f_band0_vtune_{end}_ghz", f"f_band7_vtune_{end}_ghz")

    with pytest.raises(TrimInputError, match=": bands swapped at both vtune ends\\?$"):
        trim(readings)


def test_frequencies_out_of_order_without_a_swap():
    readings = frequency_readings((10.8, 10.8), (9.9, 9.4))

    with pytest.raises(TrimInputError, match="frequency must fall with vtune and with band") as error:
        choose_band(readings)
    assert error.value.reading == "f_band0_vtune_low_ghz"


def test_vtune_readings_swapped():
    readings = swapped(Part().readings(), "vtune_low_v", "vtune_high_v")

    with pytest.raises(TrimInputError, match="vtune readings swapped") as error:
        trim(readings)
    assert error.value.reading == "vtune_low_v, vtune_high_v"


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


@pytest.mark.parametrize("amp_codes", [(4, 12), (12, 4), (2, 10), (10, 2)])
def test_amplitudes_swapped_either_order(amp_codes):
    first, second = amp_codes
    readings = swapped(Part().readings(amp_codes), f"amp_code{first}_mvpp", f"amp_code{second}_mvpp")

    with pytest.raises(TrimInputError, match="amplitude readings swapped") as error:
        trim(readings, amp_codes=amp_codes)
    assert error.value.reading == f"amp_code{max(amp_codes)}_mvpp"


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


@pytest.mark.parametrize("scale", [0.0, -1.0])
@pytest.mark.parametrize("name", list(Part().readings()))
def test_not_positive(name, scale):
    readings = Part().readings()
    readings[name] *= scale

    with pytest.raises(TrimInputError, match="not positive") as error:
        trim(readings)
    assert error.value.reading == name


def test_too_large_for_a_float():
    readings = Part().readings()
    readings["f_band0_vtune_low_ghz"] = 10**400

    with pytest.raises(TrimInputError, match="not finite") as error:
        trim(readings)
    assert error.value.reading == "f_band0_vtune_low_ghz"


def code_after_band(readings):
    return choose_code(choose_band(frequency_readings((10.8, 10.2), (9.9, 9.4))), readings)


@pytest.mark.parametrize(
    "readings, kind",
    [
        ([1.0, 2.0], "an array"),
        (10.2, "a number"),
        ("10.2", "a string"),
        (None, "null"),
        (True, "true or false"),
    ],
)
@pytest.mark.parametrize("procedure", [trim, choose_band, code_after_band])
def test_not_an_object(procedure, readings, kind):
    with pytest.raises(TrimInputError, match=f"^readings: {kind}, expected an object of readings$"):
        procedure(readings)


def test_unknown_reading():
    readings = Part().readings()
    readings["f_band0_vtune_low_mhz"] = readings.pop("f_band0_vtune_low_ghz")

    with pytest.raises(TrimInputError, match="unknown reading") as error:
        trim(readings)
    assert error.value.reading == "f_band0_vtune_low_mhz"


@pytest.mark.parametrize(
    "name, other",
    [
        ("amp_code4_mvpp", "amp_code5_mvpp"),
        ("amp_code12_mvpp", "amp_code11_mvpp"),
        ("f_band0_vtune_low_ghz", "f_band1_vtune_low_ghz"),
        ("f_band7_vtune_high_ghz", "f_band6_vtune_high_ghz"),
        ("f_band0_vtune_high_ghz", "f_band0_vtune_middle_ghz"),
    ],
)
def test_reading_for_another_code(name, other):
    readings = Part().readings()
    readings[other] = readings.pop(name)

    with pytest.raises(TrimInputError, match="unknown reading") as error:
        trim(readings)
    assert error.value.reading == other


def test_unknown_name_stays_on_one_line():
    readings = Part().readings()
    readings["amp_code4\nmvpp"] = readings.pop("amp_code4_mvpp")

    with pytest.raises(TrimInputError, match="unknown reading") as error:
        trim(readings)
    assert "\n" not in str(error.value)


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


@pytest.mark.parametrize("value", [7.999, 12.001])
@pytest.mark.parametrize("name", [frequency_name(band, end) for band in (0, 7) for end in ("low", "high")])
def test_frequency_just_outside_window(name, value):
    readings = frequency_readings((11.999, 9.2), (10.9, 8.001))
    readings[name] = value

    with pytest.raises(TrimInputError, match=f"{value:g} GHz outside 8 to 12 GHz") as error:
        choose_band(readings)
    assert error.value.reading == name


def test_frequency_just_inside_window():
    choose_band(frequency_readings((11.999, 9.2), (10.9, 8.001)))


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
    "low_end, high_end, bad_end",
    [
        (0.0399, 0.0401, "low"),
        (0.0401, 0.0399, "high"),
        (0.2001, 0.1999, "low"),
        (0.1999, 0.2001, "high"),
    ],
)
def test_span_just_outside_window(low_end, high_end, bad_end):
    with pytest.raises(TrimInputError, match="span (3.99|20.01) % outside 4 to 20 %") as error:
        choose_band(with_span(low_end, high_end))
    assert error.value.reading == f"f_band0_vtune_{bad_end}_ghz, f_band7_vtune_{bad_end}_ghz"


@pytest.mark.parametrize("span", [0.0401, 0.1999])
def test_span_just_inside_window(span):
    choose_band(with_span(span, span))


# amplitudes whose swing estimates through the nominal gain fall just outside 200 to 1500 mVpp
@pytest.mark.parametrize(
    "name, swing", [("amp_code4_mvpp", 196.0), ("amp_code12_mvpp", 1503.3)]
)
def test_swing_outside_window(name, swing):
    readings = Part().readings()
    readings[name] = NOMINAL_BUFFER_GAIN * swing

    with pytest.raises(TrimInputError, match="outside 200 to 1500 mVpp") as error:
        trim(readings)
    assert error.value.reading == name


def test_swing_window_after_buffer_gain():
    readings = Part().readings()
    readings["amp_code4_mvpp"] = NOMINAL_BUFFER_GAIN * 202.7
    readings["amp_code12_mvpp"] = NOMINAL_BUFFER_GAIN * 1486.7
    trim(readings)

    readings["amp_code4_mvpp"] = 118.0
    readings["amp_code12_mvpp"] = 300.0
    trim(readings, buffer_gain=0.3)


@pytest.mark.parametrize("swing", [199.9, 1500.1])
@pytest.mark.parametrize("code", ["code4", "code12"])
def test_swing_just_outside_window(code, swing):
    readings = with_swings(**{code: swing})

    with pytest.raises(TrimInputError, match=f"estimate {swing:.1f} mVpp outside 200 to 1500 mVpp") as error:
        trim(readings)
    assert error.value.reading == f"amp_{code}_mvpp"


def test_swing_just_inside_window():
    result = trim(with_swings(code4=200.1, code12=1499.9))

    assert result.code_position == pytest.approx(4 + 8 * (TARGET_SWING_MVPP - 200.1) / 1299.8)


# Parameters

@pytest.mark.parametrize(
    "parameters, message",
    [
        ({"target_ghz": 7.9}, "target 7.9 GHz"),
        ({"target_ghz": math.nan}, "target nan GHz"),
        ({"vtune_low": 0.88, "vtune_high": 0.2}, "vtune window"),
        ({"vtune_low": 0.0}, "vtune window"),
        ({"vtune_high": math.inf}, "vtune window"),
        ({"acceptance_mhz": -1.0}, "acceptance margin"),
        ({"acceptance_mhz": math.nan}, "acceptance margin"),
        ({"buffer_gain": 0.0}, "buffer gain"),
        ({"buffer_gain": math.nan}, "buffer gain"),
        ({"target_swing_mvpp": math.inf}, "target swing"),
    ],
)
def test_bad_parameters(parameters, message):
    with pytest.raises(ValueError, match=message) as error:
        trim(Part().readings(), **parameters)
    assert not isinstance(error.value, TrimInputError)


# Command line

def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "trim", *args],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_cli_trimmed():
    run = run_cli(str(CASES / "nominal.json"))

    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [
        "decision = trimmed", "band = 3", "code = 11", "margin_mhz = 378.1", "swing_mvpp = 725.0"
    ]
    assert run.stderr == ""


def test_cli_parameters():
    run = run_cli(str(CASES / "nominal.json"), "--buffer-gain", "0.5")

    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[:3] == ["decision = trimmed", "band = 3", "code = 8"]

    run = run_cli(str(CASES / "nominal.json"), "--acceptance-mhz", "400", "--buffer-gain", "0.5")

    assert run.returncode == 1
    assert run.stdout.splitlines() == ["decision = miss", "miss = margin 378 MHz under 400 MHz"]
    assert run.stderr == ""


def test_cli_miss():
    run = run_cli(str(CASES / "narrow_varactor.json"))

    assert run.returncode == 1
    assert run.stdout.splitlines() == ["decision = miss", "miss = margin 170 MHz under 205 MHz"]
    assert run.stderr == ""


@pytest.mark.parametrize(
    "part, misses",
    [
        (Part(fixed_ff=560.0).centred_at(-0.6), ["band position -0.600 outside -0.5 to 7.5"]),
        (
            Part(swing_offset_mvpp=TARGET_SWING_MVPP - 40.0 * 15.6),
            ["code position 15.600 outside -0.5 to 15.5"],
        ),
        (
            Part(fixed_ff=560.0, swing_offset_mvpp=TARGET_SWING_MVPP + 40.0 * 0.6).centred_at(7.6),
            ["band position 7.600 outside -0.5 to 7.5", "code position -0.600 outside -0.5 to 15.5"],
        ),
    ],
)
def test_cli_miss_gives_no_codes(tmp_path, part, misses):
    path = tmp_path / "readings.json"
    path.write_text(json.dumps(part.readings()))

    run = run_cli(str(path))

    assert run.returncode == 1
    assert run.stdout.splitlines() == ["decision = miss"] + [f"miss = {miss}" for miss in misses]
    assert run.stderr == ""


def without_amplitudes(path, tmp_path):
    readings = {name: value for name, value in json.loads(path.read_text()).items() if not name.startswith("amp_")}
    written = tmp_path / "frequencies.json"
    written.write_text(json.dumps(readings))
    return written


def test_cli_band_only(tmp_path):
    run = run_cli("--band-only", str(without_amplitudes(CASES / "nominal.json", tmp_path)))

    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["decision = band", "band = 3", "margin_mhz = 378.1"]
    assert run.stderr == ""


def test_cli_band_only_agrees_with_the_whole_trim():
    assert run_cli("--band-only", str(CASES / "nominal.json")).stdout.splitlines()[1] == "band = 3"
    assert run_cli(str(CASES / "nominal.json")).stdout.splitlines()[1] == "band = 3"


def test_cli_band_only_miss(tmp_path):
    run = run_cli("--band-only", str(without_amplitudes(CASES / "narrow_varactor.json", tmp_path)))

    assert run.returncode == 1
    assert run.stdout.splitlines() == ["decision = miss", "miss = margin 170 MHz under 205 MHz"]


@pytest.mark.parametrize("name", ["vtune_ends_swapped.json", "absent.json"])
def test_cli_band_only_error(name):
    run = run_cli("--band-only", str(CASES / name))

    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.startswith("error = ") and len(run.stderr.splitlines()) == 1


def test_cli_band_only_unknown_reading(tmp_path):
    path = tmp_path / "readings.json"
    path.write_text(json.dumps(json.loads((CASES / "nominal.json").read_text()) | {"amp_code5_mvpp": 300.0}))
    run = run_cli("--band-only", str(path))

    assert run.returncode == 2
    assert "amp_code5_mvpp: unknown reading" in run.stderr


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


GARBLED_FILES = {
    "empty": ("", "not JSON: Expecting value at line 1 column 1"),
    "text": ("band 3 code 11\n", "not JSON: Expecting value at line 1 column 1"),
    "cut short": ('{"vtune_low_v": 0.2,', "not JSON"),
    "latin-1": (b'{"vtune_low_v": 0.2 \xb5}', "not JSON: not UTF-8 text"),
    "array": ("[0.2, 0.88]", "readings: an array, expected an object of readings"),
    "number": ("10.2", "readings: a number, expected an object of readings"),
    "null": ("null", "readings: null, expected an object of readings"),
    "nested": ('{"readings": {"vtune_low_v": 0.2}}', "readings: unknown reading"),
    "twice": ('{"vtune_low_v": 0.2, "vtune_low_v": 0.2}', "vtune_low_v: given twice"),
    "deep": ("[" * 100000 + "]" * 100000, "not JSON readings: nested too deep"),
}


@pytest.mark.parametrize("content, message", GARBLED_FILES.values(), ids=GARBLED_FILES)
def test_cli_garbled_file(tmp_path, content, message):
    path = tmp_path / "readings.json"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)

    run = run_cli(str(path))

    assert run.returncode == 2
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1
    assert run.stderr.startswith("error = ")
    assert message in run.stderr


@pytest.mark.parametrize(
    "name, message", [("missing.json", "No such file or directory"), ("", "Is a directory")]
)
def test_cli_no_file(tmp_path, name, message):
    run = run_cli(str(tmp_path / name))

    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr == f"error = {tmp_path / name}: {message}\n"


GARBLED_READINGS = {
    "missing": (lambda readings: readings.pop("amp_code12_mvpp"), "amp_code12_mvpp: missing"),
    "string": (lambda readings: readings.update(vtune_low_v="0.2"), "vtune_low_v: not a number: '0.2'"),
    "nan": (lambda readings: readings.update(f_band7_vtune_low_ghz=math.nan), "not finite: nan"),
    "infinite": (lambda readings: readings.update(f_band7_vtune_low_ghz=math.inf), "not finite: inf"),
    "negative": (lambda readings: readings.update(amp_code4_mvpp=-267.89), "not positive: -267.89"),
    "zero": (lambda readings: readings.update(f_band0_vtune_high_ghz=0), "not positive: 0"),
    "MHz": (lambda readings: readings.update(f_band0_vtune_high_ghz=10247.8), "looks like MHz, expected GHz"),
    "Hz": (lambda readings: readings.update(f_band7_vtune_high_ghz=8.9419e9), "looks like Hz, expected GHz"),
    "V": (lambda readings: readings.update(amp_code12_mvpp=0.46053), "looks like V, expected mVpp"),
    "other vtune": (lambda readings: readings.update(vtune_high_v=1.0), "trim window end is 0.88 V"),
    "other code": (
        lambda readings: readings.update(amp_code5_mvpp=readings.pop("amp_code4_mvpp")),
        "amp_code5_mvpp: unknown reading",
    ),
    "bands swapped": (
        lambda readings: readings.update(f_band0_vtune_high_ghz=8.9419, f_band7_vtune_high_ghz=10.2478),
        "bands swapped at the vtune high end?",
    ),
}


@pytest.mark.parametrize("garble, message", GARBLED_READINGS.values(), ids=GARBLED_READINGS)
def test_cli_garbled_reading(tmp_path, garble, message):
    readings = json.loads((CASES / "nominal.json").read_text())
    garble(readings)
    path = tmp_path / "readings.json"
    path.write_text(json.dumps(readings))

    run = run_cli(str(path))

    assert run.returncode == 2
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1
    assert message in run.stderr


@pytest.mark.parametrize(
    "options, message",
    [
        (["--amp-codes", "4", "4"], "amplitude codes (4, 4)"),
        (["--buffer-gain", "0"], "buffer gain 0"),
        (["--acceptance-mhz", "nan"], "acceptance margin nan MHz"),
        (["--target-ghz", "20"], "target 20 GHz"),
        (["--vtune-low", "0.9"], "vtune window 0.9 to 0.88 V"),
    ],
)
def test_cli_bad_option(options, message):
    run = run_cli(str(CASES / "nominal.json"), *options)

    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.startswith(f"error = {message}")
    assert len(run.stderr.splitlines()) == 1


def test_cli_unforeseen_failure(monkeypatch, capsys):
    def fails(readings, **parameters):
        raise ZeroDivisionError("float division\nby zero")

    monkeypatch.setattr(cli, "trim", fails)

    assert cli.main([str(CASES / "nominal.json")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "error = internal: ZeroDivisionError: float division by zero\n"
