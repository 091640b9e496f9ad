"""The filter's passives from equation (5): values, drawn geometry, f0, Q and sensitivities."""

import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from himsi import circuit, conveyor, passives

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "design" / "worked_case.toml"
SECOND = ROOT / "tests" / "cases" / "filters" / "f100k_q2.toml"
# sqrt(R1 R2 C1 / C2) of the worked case's f0, C1 and C2, so that R3 = K / Q
K_WORKED = 1 / (2 * math.pi * 250e3 * math.sqrt(20e-12 * 40e-12)) * math.sqrt(0.5)


@pytest.fixture()
def filt():
    return dict(tomllib.loads(CASE.read_text())["filter"])


def passives_of(filt):
    return passives.filter_passives(filt, circuit.RES_W)


def test_worked_case_comes_out_at_250_khz_and_0707(filt):
    got = passives_of(filt)
    # by hand: R1 = R2 = 1 / (2 pi f0 sqrt(C1 C2)) = 1 / (2 pi 250e3 sqrt(20e-12 * 40e-12)),
    # and R3 = R1 sqrt(C1 / C2) / Q = 22507.9 * 0.70711 / 0.7071
    r = 1 / (2 * math.pi * 250e3 * math.sqrt(800e-24))
    assert got["found_ohm"]["R1"] == pytest.approx(r, rel=1e-9)
    assert got["found_ohm"]["R2"] == pytest.approx(r, rel=1e-9)
    assert got["found_ohm"]["R3"] == pytest.approx(r * math.sqrt(0.5) / 0.7071, rel=1e-9)
    assert got["found_ohm"] == pytest.approx({"R1": 22508, "R2": 22508, "R3": 22508}, abs=1)
    assert {p: got["parts"][p]["entry"] for p in ("R1", "R2", "R3")} == {
        "R1": 22500, "R2": 22500, "R3": 22500}
    assert got["f0_hz"] == pytest.approx(250.1e3, rel=0.002)
    assert got["q"] == pytest.approx(0.7071, abs=2e-4)
    assert {p: got["parts"][p]["l"] for p in ("R1", "R2", "R3")} == {"R1": 7.13, "R2": 7.13,
                                                                        "R3": 7.13}
    assert (got["parts"]["C1"]["units"], got["parts"]["C2"]["units"]) == (80, 160)


def test_worked_case_without_r_entries_draws_the_same(filt):
    got = passives_of(filt)
    bare = {k: v for k, v in filt.items() if k not in ("r1_ohm", "r2_ohm", "r3_ohm")}
    assert passives_of(bare) == got


def test_second_filter_by_hand():
    # f0 100 kHz, Q 2, C1 20 pF, C2 40 pF, R1 = R2:
    # R1 = R2 = 1 / (2 pi 100e3 sqrt(20e-12 * 40e-12)) = 1 / 1.77715e-5 = 56269.8 Ohm -> 56300
    # R3 = 56269.8 * sqrt(20 / 40) / 2 = 19894.4 Ohm -> 19900
    # drawn: 56306.5, 56306.5 and 19902.8 Ohm with 19.999 and 39.998 pF give 99.94 kHz and
    # Q 2.0005
    case = conveyor.load_case(SECOND)
    got = passives_of(case.filter)
    assert got["found_ohm"] == pytest.approx({"R1": 56269.8, "R2": 56269.8, "R3": 19894.4},
                                             abs=0.1)
    assert {p: got["parts"][p]["entry"] for p in ("R1", "R2", "R3")} == {
        "R1": 56300, "R2": 56300, "R3": 19900}
    assert got["f0_hz"] == pytest.approx(99.94e3, abs=10)
    assert got["q"] == pytest.approx(2.0005, abs=1e-4)
    # the rest of the case is the worked case's
    worked = conveyor.load_case(CASE)
    assert (case.corners, case.conveyor, case.trim) == (worked.corners, worked.conveyor,
                                                        worked.trim)


def test_ratio_of_r1_to_r2(filt):
    # R1 = 1.5 R2: R2 = 1 / (2 pi f0 sqrt(1.5 C1 C2)) = 22507.9 / sqrt(1.5) = 18377.6 Ohm, R1 =
    # 27566.4 Ohm, and R3 = sqrt(R1 R2 C1 / C2) / Q as for R1 = R2
    bare = {k: v for k, v in filt.items() if k not in ("r1_ohm", "r2_ohm", "r3_ohm")}
    got = passives_of(dict(bare, r1_r2=1.5))
    assert got["found_ohm"] == pytest.approx({"R1": 27566.4, "R2": 18377.6, "R3": 22508.1},
                                             abs=0.1)
    assert got["parts"]["R1"]["entry"] == 27600 and got["parts"]["R2"]["entry"] == 18400


def test_equation_5_by_hand():
    values = {"R1": 10e3, "R2": 40e3, "R3": 20e3, "C1": 10e-12, "C2": 30e-12}
    f0, q = passives.response(values)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(10e3 * 10e-12 * 40e3 * 30e-12)))
    assert q == pytest.approx(math.sqrt(10e3 * 40e3 * 10e-12 / 30e-12) / 20e3)


def test_sensitivities_from_sympy(filt):
    sens = passives_of(filt)["sensitivities"]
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
    # the fault's entries: Q halved gives R3 = 45016 Ohm, 45000 on the grid
    filt["q"] = 0.35355
    filt["r3_ohm"] = 45000
    got = passives_of(filt)
    assert got["parts"]["R3"]["l"] == passives.res_length(45000, circuit.RES_W)
    assert got["q"] == pytest.approx(0.354, abs=0.002)
    assert got["f0_hz"] == pytest.approx(250.1e3, rel=0.002)


def test_r3_doubled_fault_patch_is_taken(tmp_path):
    # the patch must plant R3 at 45 kOhm, not be refused by the tool, which sign-off would
    # count as no catch
    assert shutil.which("git"), "git is not on PATH"
    (tmp_path / "design").mkdir()
    shutil.copy(CASE, tmp_path / "design")
    done = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "r3_doubled.patch")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    case = conveyor.load_case(tmp_path / "design" / "worked_case.toml")
    got = passives_of(case.filter)
    assert got["parts"]["R3"]["entry"] == 45000
    assert got["q"] == pytest.approx(0.3536, abs=5e-4)
    assert {p: got["parts"][p]["entry"] for p in ("R1", "R2")} == {"R1": 22500, "R2": 22500}


@pytest.mark.parametrize("key, found, target", [("r1_ohm", 22508, "f0 250 kHz"),
                                                ("r2_ohm", 22508, "f0 250 kHz"),
                                                ("r3_ohm", 22508, "Q 0.7071")])
@pytest.mark.parametrize("step", [-100, 100])
def test_r_entry_one_grid_step_off_is_refused(filt, key, found, target, step):
    filt[key] = 22500 + step
    with pytest.raises(passives.FilterError,
                       match=rf"{key} is {22500 + step} Ohm, but equation \(5\) gives {found} "
                             rf"Ohm for {target}, 22500 Ohm on the 100 Ohm grid"):
        passives_of(filt)


@pytest.mark.parametrize("r3, taken", [(22549, True), (22551, False), (22451, True),
                                       (22449, False)])
def test_q_just_either_side_of_the_r3_entry(filt, r3, taken):
    # R3 = K / Q; the entry of 22500 Ohm holds from 22450 to 22550 Ohm
    filt["q"] = K_WORKED / r3
    if taken:
        assert passives_of(filt)["parts"]["R3"]["entry"] == 22500
    else:
        with pytest.raises(passives.FilterError, match="r3_ohm is 22500 Ohm"):
            passives_of(filt)


def test_q_far_from_0707_is_taken_without_r3_entry(filt):
    # R1 = R2 = R3 is no rule: R3 comes from Q alone
    del filt["r3_ohm"]
    filt["q"] = 2
    got = passives_of(filt)
    assert got["parts"]["R3"]["entry"] == 8000
    assert got["q"] == pytest.approx(K_WORKED / 8000 * 22489.5 / 22500, rel=2e-3)


@pytest.mark.parametrize("r3, taken", [(1551, True), (1549, False)])
def test_r3_just_either_side_of_the_least_length(filt, r3, taken):
    # 1600 Ohm on the grid is 0.51 um of res_xhigh_po, 1500 Ohm is 0.48 um, under 0.5 um
    del filt["r3_ohm"]
    filt["q"] = K_WORKED / r3
    if taken:
        assert passives_of(filt)["parts"]["R3"]["l"] == 0.51
    else:
        with pytest.raises(passives.FilterError,
                           match=r"R3 for Q 10\.27\d*: 1500 Ohm needs 0.48 um of res_xhigh_po, "
                                 r"under the 0.5 um minimum"):
            passives_of(filt)


@pytest.mark.parametrize("r, taken", [(1551, True), (1549, False)])
def test_r1_and_r2_just_either_side_of_the_least_length(filt, r, taken):
    # f0 = 1 / (2 pi R sqrt(C1 C2)): 3.628 MHz puts R1 = R2 at 1551 Ohm, 3.633 MHz at 1549 Ohm
    filt = {k: v for k, v in filt.items() if k not in ("r1_ohm", "r2_ohm", "r3_ohm")}
    filt["f0_hz"] = 1 / (2 * math.pi * r * math.sqrt(800e-24))
    if taken:
        got = passives_of(filt)
        assert got["parts"]["R1"]["l"] == got["parts"]["R2"]["l"] == 0.51
    else:
        with pytest.raises(passives.FilterError,
                           match=r"R1 for f0 3632.65 kHz: 1500 Ohm needs 0.48 um"):
            passives_of(filt)


@pytest.mark.parametrize("name", ["C1", "C2"])
@pytest.mark.parametrize("off, taken", [(0.5e-6, True), (2e-6, False)])
def test_capacitor_just_either_side_of_a_whole_unit(filt, name, off, taken):
    # a part within 1e-6 of a whole number of 0.25 pF units is that number of units
    units = 80 if name == "C1" else 160
    filt[f"{name.lower()}_pf"] = 0.25 * (units + off)
    if taken:
        assert passives_of(filt)["parts"][name]["units"] == units
    else:
        with pytest.raises(passives.FilterError, match=f"{name} of .* pF is not a whole number "
                                                       "of 0.25 pF units"):
            passives_of(filt)


def test_capacitor_off_the_unit_or_under_one_unit_is_refused(filt):
    filt = {k: v for k, v in filt.items() if k not in ("r1_ohm", "r2_ohm", "r3_ohm")}
    with pytest.raises(passives.FilterError, match="C1 of 20.1 pF is not a whole number"):
        passives_of(dict(filt, c1_pf=20.1, c2_pf=40.2))
    with pytest.raises(passives.FilterError, match="C1 of 0.1 pF is not a whole number"):
        passives_of(dict(filt, c1_pf=0.1, c2_pf=0.2))


@pytest.mark.parametrize("unit, taken", [(0.0095, True), (0.009, False)])
def test_unit_just_either_side_of_the_least_mim(filt, unit, taken):
    # 0.0095 pF is a 2.03 um square, 0.009 pF a 1.97 um one, under the 2 um minimum
    filt = {k: v for k, v in filt.items() if k not in ("r1_ohm", "r2_ohm", "r3_ohm")}
    filt.update(unit_pf=unit, c1_pf=2000 * unit, c2_pf=4000 * unit)
    if taken:
        assert passives_of(filt)["parts"]["C1"]["units"] == 2000
    else:
        with pytest.raises(passives.FilterError, match="under the smallest MiM of 2.0 um"):
            passives_of(filt)


@pytest.mark.parametrize("key", ["f0_hz", "q", "c1_pf", "c2_pf", "unit_pf", "r1_r2", "r1_ohm",
                                 "r3_ohm"])
@pytest.mark.parametrize("value", [0, -1])
def test_non_positive_entry_is_refused(filt, key, value):
    filt[key] = value
    with pytest.raises(passives.FilterError, match=f"{key} is {value}, but it must be positive"):
        passives_of(filt)


@pytest.mark.parametrize("key", ["f0_hz", "q", "c1_pf", "c2_pf", "unit_pf"])
def test_missing_entry_is_refused(filt, key):
    del filt[key]
    with pytest.raises(passives.FilterError, match=f"no number {key}"):
        passives_of(filt)


@pytest.mark.parametrize("key", ["f0_hz", "q", "c1_pf", "c2_pf", "unit_pf", "r1_r2", "r2_ohm",
                                 "r3_ohm"])
@pytest.mark.parametrize("garbled", ["22k", True, float("nan"), float("inf"), [22500]])
def test_garbled_entry_is_refused(filt, key, garbled):
    filt[key] = garbled
    with pytest.raises(passives.FilterError, match=f"no number {key}"):
        passives_of(filt)


def test_swing_is_taken_across_the_largest_resistor():
    # the THD condition's peak current flows through every X pin's resistor, so the largest
    # swings furthest: R1 and R2 of the second filter, not its R3
    case = conveyor.load_case(SECOND)
    assert case.swing_resistor == ("R1", 56300)
    tt = case.corner("tt")
    assert case.swing(tt) == pytest.approx(5e-6 * 56300 * passives.silicon_factor(tt, case.resistor))
    assert conveyor.load_case(CASE).swing_resistor == ("R1", 22500)


def test_himsi_size_refuses_a_disagreeing_r_before_any_sizing(tmp_path):
    case = tmp_path / "case.toml"
    case.write_text(CASE.read_text().replace("r3_ohm = 22500", "r3_ohm = 22600", 1))
    # no tables at all: a refusal that names the filter shows the check ran first
    done = subprocess.run([sys.executable, "-m", "himsi.cli", "size", str(case), "--tables",
                           str(tmp_path / "none"), "--out", str(tmp_path / "out"), "--design",
                           str(tmp_path / "design"), "--netlist", str(tmp_path / "n.spice")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert ("refused: [filter] r3_ohm is 22600 Ohm, but equation (5) gives 22508 Ohm for "
            "Q 0.7071") in done.stderr


def test_case_base_that_leads_back_or_is_not_a_path_is_refused(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    first.write_text('base = "second.toml"\n')
    second.write_text('base = "first.toml"\n')
    with pytest.raises(conveyor.SizingError, match="leads back to itself"):
        conveyor.load_case(first)
    first.write_text("base = 3\n")
    with pytest.raises(conveyor.SizingError, match="base is not the path of a case"):
        conveyor.load_case(first)


@pytest.mark.parametrize("largest", ["R1", "R2", "R3"])
def test_the_swing_is_taken_across_the_largest_resistor(largest):
    # unequal values in every order: the largest of the three sets the THD swing
    values = {"R1": 20000, "R2": 30000, "R3": 25000}
    values[largest], values["R2"] = values["R2"], values[largest]
    filt = {"parts": {name: {"entry": ohm} for name, ohm in values.items()}}
    assert passives.swing_resistor(filt) == (largest, 30000)
