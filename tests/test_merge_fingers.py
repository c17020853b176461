import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.merge_fingers import NetlistError, fold, read  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields[0].startswith("X") and fields[-1] != "w=1u":
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def test_parallel_fingers_fold_with_the_mean_area_on_each_net():
    folded, fingers, count = fold(read(CASE))
    assert (fingers, count) == (9, 5)
    nets, parameters = devices(folded)["X0"]
    assert nets == ["a", "g1", "b", "vss", "sg13_lv_nmos"]
    assert parameters["m"] == "3"
    assert float(parameters["ad"]) == pytest.approx(1.2e-12)
    assert float(parameters["as"]) == pytest.approx(1.2e-12)
    assert float(parameters["pd"]) == pytest.approx(7.14667e-6, rel=1e-5)


def test_another_gate_is_another_device():
    nets, parameters = devices(fold(read(CASE))[0])["X3"]
    assert nets[1] == "g2" and "m" not in parameters


def test_fingers_whose_areas_the_model_computes_stay_apart_with_a_zero_area():
    found = devices(fold(read(CASE))[0])
    assert found["X4"][1]["m"] == "2" and float(found["X4"][1]["as"]) == 0
    assert "m" not in found["X6"][1] and float(found["X6"][1]["as"]) == pytest.approx(4.6e-12)


def test_a_net_with_no_area_becomes_the_drain():
    nets, parameters = devices(fold(read(CASE))[0])["X7"]
    assert nets[0] == "z" and float(parameters["ad"]) == 0 and float(parameters["as"]) == pytest.approx(1.2e-12)


def test_other_lines_pass_unchanged():
    folded = fold(read(CASE))[0]
    for line in ("X9 a b vss rppd l=6u w=1u", "Cw0 a b 4.5e-15", "Rfloat0 net_1 0 1e15", ".ends fingers"):
        assert line in folded


@pytest.mark.parametrize("change, message", [
    (("Cw0 a b 4.5e-15", ".include other.spice"), "unread line"),
    (("ad=0.95p pd=5.38u as=1.7p", "pd=5.38u as=1.7p"), "without ad"),
    (("l=0.13u pre_layout=0\n", "l=0.13u pre_layout=0 m=2\n"), "already folded"),
    (("ad=0.95p pd=5.38u as=1.7p", "ad=0.95q pd=5.38u as=1.7p"), "not a number"),
    ((".ends fingers", ""), "one subcircuit"),
])
def test_a_netlist_it_cannot_read_fails(tmp_path, change, message):
    path = tmp_path / "broken.spice"
    path.write_text(CASE.read_text().replace(*change, 1))
    with pytest.raises(NetlistError, match=message):
        fold(read(path))


def simulate(tmp_path, name, netlist):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("".join(
        f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"""fingers {name}
.lib {MODELS / 'models' / 'cornerMOSlv.lib'} mos_tt
.lib {MODELS / 'models' / 'cornerRES.lib'} res_typ
{netlist}
vdd vdd 0 1.2
vg1 g1 0 dc 0.7 ac 1
vg2 g2 0 dc 0.5 ac 0.3
ra vdd a 2k
rb b 0 500
rc vdd c 10k
rz vdd z 10k
x1 a b g1 g2 c z 0 fingers
.control
op
print v(a) v(b) v(c) v(z)
ac lin 1 10g 10g
print vm(a) vp(a) vm(b) vm(c) vm(z)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(re.findall(r"^(v\S*\(\w\)) = (\S+)", run.stdout, re.M))
    assert len(values) == 9, run.stdout
    return {key: float(value) for key, value in values.items()}


def test_folded_fingers_simulate_as_the_fingers(tmp_path):
    original = simulate(tmp_path, "fingers", CASE.read_text())
    folded = simulate(tmp_path, "folded", "\n".join(fold(read(CASE))[0]))
    for key, value in original.items():
        assert folded[key] == pytest.approx(value, rel=1e-6, abs=1e-9), key
