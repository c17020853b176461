import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from noise_budget import NEEDED, REPEATED, budget, dbc, fm, read_figures, white  # noqa: E402

FIGURES = {
    "rp_ohm": 300.0, "q_loaded": 10.0, "tank_noise_pa": 10.0, "tail_noise_pa": 20.0,
    "frequency_ghz": 10.0, "tank_mvpp": 700.0, "current_slope_ghz_per_ma": 0.01,
    "gate_noise_nv": [10.0, 7.0], "level_noise_nv": [1.0, 2.0],
    "tuning_ghz_per_v": [0.1, 0.5, 1.0, 0.9, -0.2, 0.3, 0.4, 0.1],
}


def log_of(figures):
    lines = []
    for name, value in figures.items():
        lines += [f"{name} = {number}\n" for number in (value if isinstance(value, list) else [value])]
    return "".join(lines)


def test_white_known_answer():
    # (1e-22 * 300^2 / 0.35^2) * (1e10 / (2 * 10 * 1e6))^2 = 1.837e-11
    assert dbc(white(1e-22, 300.0, 10.0, 0.7, 1e10)) == pytest.approx(-107.36, abs=0.01)


def test_white_halves_with_double_q():
    assert dbc(white(1e-22, 300.0, 20.0, 0.7, 1e10)) == pytest.approx(-107.36 - 6.02, abs=0.01)


def test_fm_known_answer():
    # 1e18 * 1e-16 / 2e12
    assert dbc(fm(1e9, 1e-16)) == pytest.approx(-103.01, abs=0.01)


def test_budget_terms():
    terms = budget(FIGURES, 27.0)

    assert terms["white"] == pytest.approx(-107.36, abs=0.01)
    assert terms["gates"] == pytest.approx(dbc(fm(0.5e9, 2e-16)), abs=1e-9)
    assert terms["levels"] == pytest.approx(dbc(fm(1e9, 4e-18)), abs=1e-9)
    assert terms["tail"] == pytest.approx(dbc(fm(1e10, 1e-22)), abs=1e-9)
    total = sum(10 ** (terms[name] / 10) for name in ("white", "gates", "levels", "vtune", "tail"))
    assert terms["total"] == pytest.approx(dbc(total), abs=1e-9)


@pytest.mark.parametrize("slopes", [[1.0, 0.5] + [0.1] * 6, [0.1] * 6 + [0.5, -1.0]])
def test_budget_takes_steepest_tuning(slopes):
    figures = dict(FIGURES, tuning_ghz_per_v=slopes)

    assert budget(figures, 27.0)["vtune"] == pytest.approx(budget(FIGURES, 27.0)["vtune"], abs=1e-9)


@pytest.mark.parametrize("noises", [[10.0, 7.0], [7.0, 10.0]])
def test_budget_takes_noisier_gate(noises):
    figures = dict(FIGURES, gate_noise_nv=noises)

    assert budget(figures, 27.0)["gates"] == pytest.approx(budget(FIGURES, 27.0)["gates"], abs=1e-9)


@pytest.mark.parametrize("name", sorted(REPEATED))
def test_short_repeated_figure_fails(name):
    figures = dict(FIGURES, **{name: FIGURES[name][1:]})

    with pytest.raises(ValueError, match=name):
        read_figures(log_of(figures))


def test_read_figures():
    assert read_figures(log_of(FIGURES)) == FIGURES


@pytest.mark.parametrize("name", NEEDED + tuple(REPEATED))
def test_missing_figure_fails(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}

    with pytest.raises(ValueError, match=name):
        read_figures(log_of(figures))


@pytest.mark.parametrize("value", ["nan", "-300", "0"])
def test_garbled_figure_fails(value):
    text = log_of(FIGURES).replace("rp_ohm = 300.0", f"rp_ohm = {value}")

    with pytest.raises(ValueError, match="rp_ohm"):
        read_figures(text)
