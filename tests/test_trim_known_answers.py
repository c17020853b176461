import json
import sys
from pathlib import Path

import pytest

from trim import trim

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import model_parts  # noqa: E402

PARTS = json.loads((CASES / "model_parts.json").read_text())["parts"]


def test_cases_are_current():
    assert json.loads((CASES / "model_parts.json").read_text()) == json.loads(json.dumps(model_parts.document()))


def test_cases_span_bands_and_codes():
    assert {part["band"] for part in PARTS} == set(range(8))
    assert {part["code"] for part in PARTS} == set(range(16))


@pytest.mark.parametrize("part", PARTS, ids=[part["name"] for part in PARTS])
def test_known_answer_from_the_model(part):
    result = trim(part["readings"])
    assert result.trimmed, result.misses
    assert (result.band, result.code) == (part["band"], part["code"])
    assert result.margin_mhz == pytest.approx(part["margin_mhz"], abs=2.0)
