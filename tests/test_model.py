import json
import math
from dataclasses import replace

import pytest

from benches.model_bench import figure, noise_figures
from benches.transient import BenchError
from model import ModelError, Parameters, Swing, Tank, load, save
from model.amplitude import buffer_mvpp, swing_law, swing_mvpp
from model.frequency import (
    correction_ff, frequency_ghz, largest_error_pct, resonance_hz, tuning_ghz_per_v, vtune_for,
)
from model.phase_noise import (
    BOLTZMANN, NoiseFigures, carrier_power_w, dbc, estimate, figure_of_merit, fm, leeson, noise_factor,
)

VTUNE = tuple(round(0.2 + step * 0.1, 3) for step in range(-2, 11))


TAIL = tuple(0.7 + 0.02 * code for code in range(16))


def flat_part(**changes):
    """An ideal LC: 1 nH with no loss across 1 pF at every band and vtune, no large-signal correction."""
    fields = dict(
        process="tt", vdd=1.2, temp=27.0, coil_nh=1.0, coil_ohm=0.0, vtune_v=VTUNE, tank_ff=(1000.0,) * len(VTUNE),
        band_ff=(1000.0,) * 8, gate_ratio=0.8, fit_swing_mvpp=700.0, correction_ff=0.0,
    )
    return Tank(**(fields | changes))


def law(**changes):
    return Swing(**({"band": 3, "tail_ma": TAIL, "mv_per_ma": 2000.0, "zero_ma": 0.5, "buffer_gain": 0.6} | changes))


def sloped_part():
    """Capacitance falling 100 fF per volt of vtune less 10 fF a band, from 560 fF at band 3 and 0.6 V."""
    return flat_part(
        coil_nh=0.45, coil_ohm=1.9, tank_ff=tuple(560.0 + 100.0 * (vtune - 0.6) for vtune in VTUNE),
        band_ff=tuple(560.0 + 10.0 * (band - 3) for band in range(8)),
    )


def test_ideal_lc_frequency():
    # 1 / (2 pi sqrt(1e-9 * 1e-12))
    assert frequency_ghz(flat_part(), 3, 0.6, 700.0) == pytest.approx(5.03292, abs=1e-5)
    assert resonance_hz(1e-9, 0.0, 1e-12) == pytest.approx(5.03292e9, rel=1e-6)


def test_series_resistance_lowers_resonance():
    # w^2 = 1/(L C) - (R/L)^2 with R = 10 Ohm: 1e21 - 1e20
    assert resonance_hz(1e-9, 10.0, 1e-12) == pytest.approx(math.sqrt(9e20) / (2 * math.pi), rel=1e-9)


def test_flat_curve_ignores_swing():
    assert frequency_ghz(flat_part(), 0, 0.3, 0.0) == pytest.approx(frequency_ghz(flat_part(), 0, 0.3, 1500.0), rel=1e-12)


def test_band_steps_and_vtune_move_frequency():
    part = sloped_part()
    assert frequency_ghz(part, 7, 0.6, 0.0) < frequency_ghz(part, 0, 0.6, 0.0)
    assert frequency_ghz(part, 3, 1.0, 0.0) < frequency_ghz(part, 3, 0.2, 0.0)


def test_correction_fits_the_transient():
    part = sloped_part()
    correction = correction_ff(part, 3, 0.6, 700.0, 10.0)
    assert frequency_ghz(replace(part, correction_ff=correction), 3, 0.6, 700.0) == pytest.approx(10.0, abs=1e-9)


def test_swing_averages_a_curved_varactor():
    # a step in capacitance at 0.6 V: a swing across it reads the middle of the step at 0.6 V
    part = flat_part(tank_ff=tuple(1000.0 if vtune < 0.6 else 1100.0 for vtune in VTUNE))
    assert frequency_ghz(part, 3, 0.2, 800.0) == pytest.approx(5.03292, abs=1e-5)
    assert frequency_ghz(part, 3, 0.6, 800.0) < frequency_ghz(part, 3, 0.6 - 0.1, 0.0)


def test_vtune_for_target_and_tuning_sign():
    part = replace(sloped_part(), correction_ff=correction_ff(sloped_part(), 3, 0.6, 700.0, 10.0))
    vtune = vtune_for(part, 3, 10.0, 700.0)
    assert vtune == pytest.approx(0.6, abs=1e-5)
    assert tuning_ghz_per_v(part, 3, vtune, 700.0) < 0


def test_target_outside_window():
    with pytest.raises(ModelError, match="outside band 3's window"):
        vtune_for(sloped_part(), 3, 20.0, 700.0)


@pytest.mark.parametrize("band, vtune", [(8, 0.6), (-1, 0.6), (3, 1.5)])
def test_outside_the_model(band, vtune):
    with pytest.raises(ModelError):
        frequency_ghz(sloped_part(), band, vtune, 700.0)


def test_affine_swing_law():
    slope, zero = swing_law(TAIL, {4: 500.0, 12: 820.0})
    assert slope == pytest.approx(2000.0)
    assert zero == pytest.approx(0.53)
    part = law(mv_per_ma=slope, zero_ma=zero)
    assert swing_mvpp(part, 8) == pytest.approx(660.0)
    assert buffer_mvpp(part, 8) == pytest.approx(0.6 * 660.0)


@pytest.mark.parametrize("code", [-1, 16])
def test_code_outside_the_law(code):
    with pytest.raises(ModelError):
        swing_mvpp(law(), code)


@pytest.mark.parametrize("swings", [{4: 500.0, 12: 820.0}, {12: 820.0, 4: 500.0}])
def test_swing_law_takes_codes_in_either_order(swings):
    assert swing_law(TAIL, swings) == pytest.approx((2000.0, 0.53))


def test_swing_law_refuses_falling_swing():
    with pytest.raises(ModelError, match="not above"):
        swing_law(TAIL, {4: 820.0, 12: 500.0})


def test_leeson_by_hand():
    # F 2, 300 K, 1 mW, 10 GHz, Q 10, 1 MHz: 2 * 2 * 1.380649e-23 * 300 / 1e-3 * (1 + 500^2) = 4.14197e-12
    assert dbc(leeson(2.0, 300.0, 1e-3, 10e9, 10.0, 1e6)) == pytest.approx(-113.828, abs=0.01)


@pytest.mark.parametrize("changed, shift_db", [
    ({"carrier_w": 2e-3}, -3.01), ({"q_loaded": 20.0}, -6.02), ({"noise_factor": 4.0}, 3.01),
])
def test_leeson_scales(changed, shift_db):
    arguments = {"noise_factor": 2.0, "temperature_k": 300.0, "carrier_w": 1e-3, "frequency_hz": 10e9,
                 "q_loaded": 10.0, "offset_hz": 1e6}
    assert dbc(leeson(**(arguments | changed))) == pytest.approx(-113.828 + shift_db, abs=0.01)


def test_noise_factor_and_carrier():
    assert noise_factor(4 * BOLTZMANN * 300.0 / 250.0 * 3, 250.0, 300.0) == pytest.approx(3.0)
    # 0.35 V peak into 250 Ohm
    assert carrier_power_w(0.7, 250.0) == pytest.approx(0.35 ** 2 / 500.0)


def test_fm_by_hand():
    # 1e18 * 1e-16 / 2e12
    assert dbc(fm(1e9, 1e-16)) == pytest.approx(-103.01, abs=0.01)
    assert fm(-1e9, 1e-16) == fm(1e9, 1e-16)


FIGURES = NoiseFigures(
    rp_ohm=250.0, q_loaded=10.0, tank_noise_pa=math.sqrt(4 * BOLTZMANN * 300.15 / 250.0 * 2) * 1e12,
    gate_noise_nv=(5.0, 3.0), level_noise_nv=(1.0, 2.0), tail_noise_pa=20.0, current_slope_ghz_per_ma=0.05,
    nbias_noise_nv=35.0, nbias_slope_ghz_per_v=0.15,
)
TERMS = ("white", "gates", "levels", "vtune", "tail", "nbias")


def test_estimate_by_hand():
    terms, factor = estimate(FIGURES, 700.0, -1.0, 27.0)
    assert factor == pytest.approx(2.0)
    assert terms["white"] == pytest.approx(dbc(leeson(2.0, 300.15, 0.35 ** 2 / 500.0, 10e9, 10.0)), abs=1e-9)
    assert terms["gates"] == pytest.approx(dbc(0.5e9 ** 2 * 2 * 25e-18 / 2e12), abs=1e-9)
    assert terms["levels"] == pytest.approx(dbc(1e9 ** 2 * 4e-18 / 2e12), abs=1e-9)
    assert terms["vtune"] == pytest.approx(dbc(1e9 ** 2 * 4 * BOLTZMANN * 300.15 * 1e3 / 2e12), abs=1e-9)
    assert terms["tail"] == pytest.approx(dbc(5e10 ** 2 * 1e-22 / 2e12), abs=1e-9)
    # 0.15 GHz/V and 35 nV/rtHz: 2.25e16 * 1.225e-15 / 2e12
    assert terms["nbias"] == pytest.approx(-108.61, abs=0.01)


@pytest.mark.parametrize("changed, shift_db", [
    ({"nbias_slope_ghz_per_v": 0.3}, 6.02), ({"nbias_slope_ghz_per_v": -0.15}, 0.0), ({"nbias_noise_nv": 17.5}, -6.02),
])
def test_nbias_term_scales(changed, shift_db):
    terms, _ = estimate(replace(FIGURES, **changed), 700.0, -1.0, 27.0)
    assert terms["nbias"] == pytest.approx(-108.61 + shift_db, abs=0.01)


def test_nbias_term_moves_only_itself():
    quiet, _ = estimate(replace(FIGURES, nbias_noise_nv=0.35), 700.0, -1.0, 27.0)
    loud, _ = estimate(FIGURES, 700.0, -1.0, 27.0)
    assert all(quiet[name] == loud[name] for name in TERMS if name != "nbias")
    assert loud["nbias"] - quiet["nbias"] == pytest.approx(40.0, abs=1e-9)
    assert loud["total"] > quiet["total"]


def test_every_term_adds_to_the_total():
    terms, _ = estimate(FIGURES, 700.0, 1.0, 27.0)
    power = sum(10 ** (terms[name] / 10) for name in TERMS)
    assert terms["total"] == pytest.approx(dbc(power), abs=1e-9)
    assert all(terms["total"] > terms[name] for name in TERMS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gate_and_level_in_either_order(order):
    turned = replace(FIGURES, gate_noise_nv=FIGURES.gate_noise_nv[::order], level_noise_nv=FIGURES.level_noise_nv[::order])
    assert estimate(turned, 700.0, 1.0, 27.0) == estimate(FIGURES, 700.0, 1.0, 27.0)


def test_tuning_sign_does_not_matter():
    assert estimate(FIGURES, 700.0, -1.0, 27.0) == estimate(FIGURES, 700.0, 1.0, 27.0)


@pytest.mark.parametrize("pairs, worst", [
    ([(10.02, 10.0), (9.97, 10.0)], -0.3), ([(9.97, 10.0), (10.02, 10.0)], -0.3),
    ([(10.04, 10.0), (9.99, 10.0)], 0.4), ([(9.99, 10.0), (10.04, 10.0)], 0.4),
])
def test_largest_error_in_either_order(pairs, worst):
    assert largest_error_pct(pairs) == pytest.approx(worst)


def test_no_transient_to_compare():
    with pytest.raises(ModelError):
        largest_error_pct([])


PARTS = Parameters(sloped_part(), law())


def document():
    return {
        section: {name: list(value) if isinstance(value, tuple) else value for name, value in part.__dict__.items()}
        for section, part in (("tank", PARTS.tank), ("swing", PARTS.swing))
    }


def written(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    return path


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    save(PARTS, path)
    assert load(path) == PARTS


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        load(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{", "not json", "[1, 2]", '"tt"', "{}", '{"tank": {}}'])
def test_garbled_parameter_file(tmp_path, text):
    with pytest.raises(ModelError):
        load(written(tmp_path, text))


def test_parameter_file_not_text(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(ModelError, match="not JSON"):
        load(path)


@pytest.mark.parametrize("section, name", [
    *(("tank", name) for name in Tank.__dataclass_fields__), *(("swing", name) for name in Swing.__dataclass_fields__),
])
def test_missing_parameter(tmp_path, section, name):
    fields = document()
    del fields[section][name]
    with pytest.raises(ModelError, match=f"{section} misses {name}"):
        load(written(tmp_path, json.dumps(fields)))


@pytest.mark.parametrize("section, name, value", [
    ("tank", "coil_nh", "0.45"), ("tank", "coil_nh", None), ("tank", "coil_nh", -0.45), ("tank", "coil_ohm", True),
    ("tank", "gate_ratio", 0), ("tank", "tank_ff", [560.0] * 3), ("tank", "band_ff", [560.0] * 7),
    ("tank", "vtune_v", list(VTUNE[::-1])), ("tank", "process", 3), ("tank", "extra", 1.0), ("tank", "tank_ff", 560.0),
    ("swing", "tail_ma", [0.7] * 15), ("swing", "band", 8), ("swing", "band", True), ("swing", "mv_per_ma", 0.0),
    ("swing", "tail_ma", ["0.7"] * 16),
])
def test_garbled_parameter(tmp_path, section, name, value):
    fields = document()
    fields[section][name] = value
    with pytest.raises(ModelError):
        load(written(tmp_path, json.dumps(fields)))


def test_non_finite_parameter(tmp_path):
    text = json.dumps(document()).replace('"correction_ff": 0.0', '"correction_ff": NaN')
    with pytest.raises(ModelError, match="correction_ff"):
        load(written(tmp_path, text))


def test_figure_of_merit_by_hand():
    # 104 + 20 log(1e4) - 10 log(2)
    assert figure_of_merit(-104.0, 10.0, 2.0) == pytest.approx(180.99, abs=0.01)


NOISE = {"rp_ohm": 250.0, "q_loaded": 10.0, "tank_noise_pa": 20.0, "tail_noise_pa": 20.0, "nbias_noise_nv": 35.0,
         "gate_noise_nv": (5.0, 3.0), "level_noise_nv": (1.0, 2.0)}


def slopes(base_ghz, tail_ghz, nbias_ghz, moved_v=0.02, extra_ma=0.016):
    runs = ({"frequency_ghz": base_ghz, "tank_mvpp": 700.0, "extra_ma": 0.0},
            {"frequency_ghz": tail_ghz, "tank_mvpp": 701.0, "extra_ma": extra_ma},
            {"frequency_ghz": nbias_ghz, "tank_mvpp": 702.0, "extra_ma": 0.0, "nbias_moved_v": moved_v})
    figures, swing = noise_figures(NOISE, *runs)
    assert swing == 700.0
    return figures


def test_bench_slopes_by_hand():
    # 0.8 MHz over 16 uA of one tail, 3 MHz over 20 mV of nbias
    figures = slopes(10.0, 10.0008, 10.003)
    assert figures.current_slope_ghz_per_ma == pytest.approx(0.05)
    assert figures.nbias_slope_ghz_per_v == pytest.approx(0.15)
    assert figures.nbias_noise_nv == 35.0 and figures.tail_noise_pa == 20.0


def test_bench_slopes_keep_their_sign():
    figures = slopes(10.003, 10.0022, 10.0)
    assert figures.current_slope_ghz_per_ma == pytest.approx(-0.05)
    assert figures.nbias_slope_ghz_per_v == pytest.approx(-0.15)


@pytest.mark.parametrize("moved_v", [0.0, 0.005, 0.05, -0.02])
def test_bench_refuses_an_nbias_step_far_from_its_aim(moved_v):
    with pytest.raises(BenchError, match="moved it"):
        slopes(10.0, 10.0008, 10.003, moved_v=moved_v)


def test_bench_figure_must_be_printed_once():
    assert figure("nbias_noise_nv = 3.5\n", "nbias_noise_nv", "log") == 3.5
    for text in ("", "nbias_noise_nv = 3.5\nnbias_noise_nv = 3.6\n", "nbias_noise_nv = nan\n", "nbias_noise_nv = x\n"):
        with pytest.raises((BenchError, ValueError)):
            figure(text, "nbias_noise_nv", "log")
