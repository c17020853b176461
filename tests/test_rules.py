import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "rules_layouts.py"

RULES = ["LU.b"] + [f"M{n}.e" for n in range(1, 6)] + [f"M{n}.f" for n in range(1, 6)] + ["TM2.bR"]
LINE = re.compile(r"(\S+): (\d+) violations?(?:, worst (?:space )?([\d.]+) um .* at \((-?[\d.]+), (-?[\d.]+)\) um)?$")


@pytest.fixture(scope="session")
def python():
    # python3 may lack klayout, so the layouts are written and checked by the one that has it
    command = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    found = shutil.which(command)
    if found is None or subprocess.run([found, "-c", "import klayout.db"]).returncode != 0:
        pytest.fail(f"no Python with klayout.db at {command}; set PYTHON_EXE")
    return found


def check(python, path):
    run = subprocess.run([python, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def measure(python, tmp_path, case):
    path = tmp_path / f"{case}.gds"
    subprocess.run([python, str(CASES), case, str(path)], check=True, timeout=60)
    code, output = check(python, path)
    lines = output.splitlines()
    results = {}
    for line in lines[:-1]:
        match = LINE.match(line)
        assert match, f"unparsed line: {line}"
        rule, count, worst, x, y = match.groups()
        results[rule] = (int(count), worst and (float(worst), float(x), float(y)))
    assert list(results) == RULES
    assert lines[-1] == ("layout rules: PASS" if code == 0 else "layout rules: FAIL")
    return code, results


def violations(results):
    return {rule: count for rule, (count, worst) in results.items() if count}


CLEAN = [
    "clean",
    "latchup_part_near",
    "latchup_gate_beyond",
    "m1_narrow_close",
    "m1_wide_apart",
    "m1_wide_short_run",
    "m1_huge_apart",
    "m1_huge_narrow_close",
    "m1_huge_short_run",
    "tm2_wide_apart",
    "tm2_narrow_close",
    "tm2_wide_short_run",
] + [f"m{n}_{kind}" for n in range(2, 6) for kind in ("narrow_close", "wide_apart")]


@pytest.mark.parametrize("case", CLEAN)
def test_clean(python, tmp_path, case):
    code, results = measure(python, tmp_path, case)
    assert violations(results) == {}
    assert code == 0


VIOLATING = {
    "latchup_part_far": ("LU.b", 29.0, 30.0, 0.5),
    "latchup_pmos_not_tie": ("LU.b", 52.0, 53.0, 0.5),
    "latchup_tie_without_contact": ("LU.b", 40.311, 6.0, 41.0),
    "m1_wide_close": ("M1.e", 0.2, 100.5, 2.5),
    "m1_wide_both_close": ("M1.e", 0.2, 100.5, 2.5),
    "m1_huge_close": ("M1.f", 0.5, 110.75, 6.0),
    "m5_huge_close": ("M5.f", 0.5, 110.75, 6.0),
    "tm2_wide_close": ("TM2.bR", 4.0, 108.0, 30.0),
    "tm2_wide_both_close": ("TM2.bR", 4.0, 108.0, 30.0),
}
for number in range(2, 6):
    VIOLATING[f"m{number}_wide_close"] = (f"M{number}.e", 0.22, 100.51, 2.5)
    VIOLATING[f"m{number}_wide_both_close"] = (f"M{number}.e", 0.22, 100.51, 2.5)


@pytest.mark.parametrize("case", VIOLATING)
def test_violating(python, tmp_path, case):
    rule, worst, x, y = VIOLATING[case]
    code, results = measure(python, tmp_path, case)
    assert violations(results) == {rule: 1}
    assert results[rule][1] == pytest.approx((worst, x, y), abs=0.01)
    assert code == 1


@pytest.mark.parametrize("case, rule, worst, x, y", [
    ("latchup_worst_first", "LU.b", 31.0, -31.0, 0.5),
    ("latchup_worst_last", "LU.b", 31.0, -31.0, 0.5),
    ("spacing_worst_first", "M2.e", 0.21, 100.505, 1.5),
    ("spacing_worst_last", "M2.e", 0.21, 100.505, 1.5),
])
def test_worst_whatever_the_order(python, tmp_path, case, rule, worst, x, y):
    code, results = measure(python, tmp_path, case)
    assert violations(results) == {rule: 2}
    assert results[rule][1] == pytest.approx((worst, x, y), abs=0.01)
    assert code == 1


def test_missing_file(python, tmp_path):
    code, output = check(python, tmp_path / "absent.gds")
    assert code != 0
    assert "no GDS file" in output


def test_garbled_file(python, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + b"not a stream of records" * 10)
    code, output = check(python, path)
    assert code != 0
    assert "cannot read" in output
    path.write_text("magic 8.3\n")
    code, output = check(python, path)
    assert code != 0
    assert "not a GDS file" in output


def test_two_top_cells(python, tmp_path):
    path = tmp_path / "two_tops.gds"
    subprocess.run([python, str(CASES), "two_tops", str(path)], check=True, timeout=60)
    code, output = check(python, path)
    assert code != 0
    assert "2 top cells" in output


@pytest.mark.parametrize("layer, rules", [
    ("NWell", ["LU.b"]),
    ("Activ", ["LU.b"]),
    ("pSD", ["LU.b"]),
    ("Cont", ["LU.b"]),
    ("Metal3", ["M3.e", "M3.f"]),
    ("TopMetal2", ["TM2.bR"]),
])
def test_missing_layer(python, tmp_path, layer, rules):
    path = tmp_path / "missing.gds"
    subprocess.run([python, str(CASES), f"without_{layer}", str(path)], check=True, timeout=60)
    code, output = check(python, path)
    assert code != 0
    unmeasured = [line.split(":")[0] for line in output.splitlines() if f"the layout has no {layer}" in line]
    assert unmeasured == rules
    assert output.splitlines()[-1] == "layout rules: FAIL"


def test_no_well(python, tmp_path):
    path = tmp_path / "no_well.gds"
    subprocess.run([python, str(CASES), "no_well", str(path)], check=True, timeout=60)
    run = subprocess.run([python, str(SCRIPT), str(path), "--no-well"], capture_output=True, text=True, timeout=120)
    lines = run.stdout.splitlines()
    assert [LINE.match(line).group(1) for line in lines[:-1]] == RULES
    assert all(LINE.match(line).group(2) == "0" for line in lines[:-1])
    assert lines[-1] == "layout rules: PASS"
    assert run.returncode == 0

    code, output = check(python, path)
    assert code != 0
    assert "LU.b: not measured, the layout has no NWell" in output


@pytest.mark.parametrize("case, message", [
    ("no_well_pmos", "a gate crosses P+ Activ at (43.500, 3.000) um"),
    ("clean", "the layout has NWell"),
])
def test_no_well_refused(python, tmp_path, case, message):
    path = tmp_path / f"{case}.gds"
    subprocess.run([python, str(CASES), case, str(path)], check=True, timeout=60)
    run = subprocess.run([python, str(SCRIPT), str(path), "--no-well"], capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout.splitlines()[-1] == "layout rules: FAIL"


def test_no_top_metal(python, tmp_path):
    path = tmp_path / "no_top_metal.gds"
    subprocess.run([python, str(CASES), "without_TopMetal2", str(path)], check=True, timeout=60)
    run = subprocess.run([python, str(SCRIPT), str(path), "--no-top-metal"], capture_output=True, text=True,
                         timeout=120)
    lines = run.stdout.splitlines()
    assert [LINE.match(line).group(1) for line in lines[:-1]] == RULES
    assert all(LINE.match(line).group(2) == "0" for line in lines[:-1])
    assert lines[-1] == "layout rules: PASS"
    assert run.returncode == 0


def test_no_top_metal_refused(python, tmp_path):
    path = tmp_path / "clean.gds"
    subprocess.run([python, str(CASES), "clean", str(path)], check=True, timeout=60)
    run = subprocess.run([python, str(SCRIPT), str(path), "--no-top-metal"], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode != 0
    assert "the layout has TopMetal2" in run.stderr
    assert run.stdout.splitlines()[-1] == "layout rules: FAIL"
