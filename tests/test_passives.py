"""The filter's passives from equation (5): values, drawn geometry, f0, Q and sensitivities."""

import math
import tomllib
from pathlib import Path

import pytest

from himsi import circuit, passives

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "design" / "worked_case.toml"


@pytest.fixture()
def filt():
    return dict(tomllib.loads(CASE.read_text())["filter"])


def test_worked_case_comes_out_at_250_khz_and_0707(filt):
    got = passives.filter_passives(filt, circuit.RES_W)
    # by hand: R = 1 / (2 pi f0 sqrt(C1 C2)) = 1 / (2 pi 250e3 sqrt(20e-12 * 40e-12))
    assert got["found_ohm"] == pytest.approx(1 / (2 * math.pi * 250e3 * math.sqrt(800e-24)),
                                             rel=1e-9)
    assert got["found_ohm"] == pytest.approx(22508, abs=1)
    assert got["f0_hz"] == pytest.approx(250.1e3, rel=0.002)
    assert got["q"] == pytest.approx(0.7071, abs=2e-4)
    assert {p: got["parts"][p]["l"] for p in ("R1", "R2", "R3")} == {"R1": 7.13, "R2": 7.13,
                                                                        "R3": 7.13}
    assert (got["parts"]["C1"]["units"], got["parts"]["C2"]["units"]) == (80, 160)


def test_equation_5_by_hand():
    values = {"R1": 10e3, "R2": 40e3, "R3": 20e3, "C1": 10e-12, "C2": 30e-12}
    f0, q = passives.response(values)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(10e3 * 10e-12 * 40e3 * 30e-12)))
    assert q == pytest.approx(math.sqrt(10e3 * 40e3 * 10e-12 / 30e-12) / 20e3)


def test_sensitivities_from_sympy(filt):
    sens = passives.filter_passives(filt, circuit.RES_W)["sensitivities"]
    want = {("w0", "R1"): -0.5, ("w0", "R2"): -0.5, ("w0", "R3"): 0.0, ("w0", "C1"): -0.5,
            ("w0", "C2"): -0.5, ("q", "R1"): 0.5, ("q", "R2"): 0.5, ("q", "R3"): -1.0,
            ("q", "C1"): 0.5, ("q", "C2"): -0.5}
    assert sens == pytest.approx(want, abs=1e-12)


@pytest.mark.parametrize("element", ["R1", "R2", "R3", "C1", "C2"])
def test_sensitivities_against_finite_differences(element):
    # a second calculation: +-1 % of one element in the closed form, unequal values
    values = {"R1": 21e3, "R2": 24e3, "R3": 23e3, "C1": 19e-12, "C2": 41e-12}
    sens = passives.sensitivities(values)
    for index, figure in enumerate(("w0", "q")):
        up, down = dict(values), dict(values)
        up[element] *= 1.01
        down[element] *= 0.99
        numeric = (math.log(passives.response(up)[index])
                   - math.log(passives.response(down)[index])) / (math.log(1.01) - math.log(0.99))
        assert sens[(figure, element)] == pytest.approx(numeric, abs=1e-4)


def test_r3_doubled_halves_q(filt):
    filt["r3_ohm"] = 45000
    got = passives.filter_passives(filt, circuit.RES_W)
    assert got["q"] == pytest.approx(0.354, abs=0.002)
    assert got["f0_hz"] == pytest.approx(250.1e3, rel=0.002)


@pytest.mark.parametrize("r_ohm", [22400, 22600])
def test_r_that_disagrees_with_equation_5_is_refused(filt, r_ohm):
    # one grid step either side of the rounded R
    filt["r_ohm"] = r_ohm
    with pytest.raises(passives.FilterError, match="equation \\(5\\) gives 22508 Ohm"):
        passives.filter_passives(filt, circuit.RES_W)


@pytest.mark.parametrize("factor", [1.0051, 0.9949])
def test_q_that_equal_resistors_cannot_give_is_refused(filt, factor):
    # Q with R1 = R2 = R3 is sqrt(C1 / C2) = 0.70711; the target may differ by 0.5 %
    filt["q"] = math.sqrt(0.5) * factor
    with pytest.raises(passives.FilterError, match="give Q 0.7071"):
        passives.filter_passives(filt, circuit.RES_W)


@pytest.mark.parametrize("factor", [1.0049, 0.9951])
def test_q_just_inside_is_taken(filt, factor):
    filt["q"] = math.sqrt(0.5) * factor
    assert passives.filter_passives(filt, circuit.RES_W)["q"] == pytest.approx(0.7071, abs=2e-4)


def test_capacitor_off_the_unit_is_refused(filt):
    filt["c1_pf"] = 20.1
    filt["c2_pf"] = 40.2
    filt["r_ohm"] = 22400
    with pytest.raises(passives.FilterError, match="C1 of 20.1 pF is not a whole number"):
        passives.filter_passives(filt, circuit.RES_W)


@pytest.mark.parametrize("key", ["f0_hz", "r3_ohm", "unit_pf"])
def test_missing_or_garbled_entry_is_refused(filt, key):
    garbled = dict(filt, **{key: "22k"})
    with pytest.raises(passives.FilterError, match=f"no number {key}"):
        passives.filter_passives(garbled, circuit.RES_W)
    del filt[key]
    with pytest.raises(passives.FilterError, match=f"no number {key}"):
        passives.filter_passives(filt, circuit.RES_W)


def test_himsi_size_refuses_a_disagreeing_r_before_any_sizing(tmp_path):
    import subprocess
    import sys
    case = tmp_path / "case.toml"
    case.write_text(CASE.read_text().replace("r_ohm = 22500", "r_ohm = 22600", 1))
    # no tables at all: a refusal that names the filter shows the check ran first
    done = subprocess.run([sys.executable, "-m", "himsi.cli", "size", str(case), "--tables",
                           str(tmp_path / "none"), "--out", str(tmp_path / "out"), "--design",
                           str(tmp_path / "design"), "--netlist", str(tmp_path / "n.spice")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "refused: [filter] r_ohm is 22600 Ohm, but equation (5) gives 22508 Ohm" in done.stderr
