import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from noise_budget import NEEDED, budget, dbc, fm, read_figures, white  # noqa: E402

FIGURES = {
    "rp_ohm": 300.0, "q_loaded": 10.0, "tank_noise_pa": 10.0, "gate_noise_nv": 10.0, "tail_noise_pa": 20.0,
    "frequency_ghz": 10.0, "tank_mvpp": 700.0, "current_slope_ghz_per_ma": 0.01,
    "tuning_low_ghz_per_v": 0.5, "tuning_middle_ghz_per_v": 1.0, "tuning_high_ghz_per_v": 0.1,
}


def log_of(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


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
    assert terms["tail"] == pytest.approx(dbc(fm(1e10, 1e-22)), abs=1e-9)
    total = sum(10 ** (terms[name] / 10) for name in ("white", "gates", "vtune", "tail"))
    assert terms["total"] == pytest.approx(dbc(total), abs=1e-9)


@pytest.mark.parametrize("low, middle", [(1.0, 0.5), (0.5, 1.0)])
def test_budget_takes_steepest_tuning(low, middle):
    figures = dict(FIGURES, tuning_low_ghz_per_v=low, tuning_middle_ghz_per_v=middle)

    assert budget(figures, 27.0)["vtune"] == pytest.approx(budget(FIGURES, 27.0)["vtune"], abs=1e-9)


def test_read_figures():
    assert read_figures(log_of(FIGURES)) == FIGURES


@pytest.mark.parametrize("name", NEEDED)
def test_missing_figure_fails(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}

    with pytest.raises(ValueError, match=name):
        read_figures(log_of(figures))


@pytest.mark.parametrize("value", ["nan", "-300", "0"])
def test_garbled_figure_fails(value):
    text = log_of(FIGURES).replace("rp_ohm = 300.0", f"rp_ohm = {value}")

    with pytest.raises(ValueError, match="rp_ohm"):
        read_figures(text)
