"""The f0 trim: banks, switches and their on-resistance, the code choice, and the tool's
predicted code against the ac bench's search at each corner."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from himsi import circuit, conveyor, passives, trim

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "design" / "worked_case.toml"
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT / "benches"))
import ac_post  # noqa: E402
from spicedata import column, frequency_scale, read_table  # noqa: E402


@pytest.fixture()
def data():
    return tomllib.loads(CASE.read_text())


def nodes(c1=60e-15, c2=90e-15):
    return {"C1": c1, "C2": c2}


# banks

def test_worked_case_bank_covers_the_plans_range(data):
    bank = trim.bank(data["filter"], data["trim"], nodes())
    low, high = bank["scale"]
    assert low <= 0.72 and high >= 1.40
    assert bank["step_least"] <= 0.02
    assert bank["parts"] == [2 ** k for k in range(bank["bits"])]
    # by hand: 14.4 pF less the greater of C1's node (60 fF) and half of C2's (45 fF), over 0.25 pF units
    assert bank["fixed"] == math.floor((0.72 * 20e-12 - 60e-15) / bank["unit_f"])
    assert bank["bits"] == 6


@pytest.mark.parametrize("step_max, ok", [(0.0174, False), (0.0176, True)])
def test_step_just_either_side_of_its_limit(data, step_max, ok):
    # one 0.25 pF unit over the least C of about 14.3 pF is a step of 1.75 %
    data["trim"]["step_max"] = step_max
    if ok:
        assert trim.bank(data["filter"], data["trim"], nodes())["step_least"] < step_max
    else:
        with pytest.raises(trim.TrimError, match="step"):
            trim.bank(data["filter"], data["trim"], nodes())


@pytest.mark.parametrize("key", ["scale_min", "scale_max", "step_max"])
def test_missing_or_garbled_trim_entry_fails(data, key):
    data["trim"][key] = "0.7"
    with pytest.raises(trim.TrimError, match=key):
        trim.bank(data["filter"], data["trim"], nodes())
    del data["trim"][key]
    with pytest.raises(trim.TrimError, match=key):
        trim.bank(data["filter"], data["trim"], nodes())


def test_c2_bank_is_c1_doubled_at_every_code(data):
    bank = {"C1": trim.bank(data["filter"], data["trim"], nodes(50e-15, 100e-15))}
    for code in (0, 1, 21, 62, 63):
        c1 = trim.capacitance(bank, "C1", code)
        c2 = trim.capacitance(bank, "C2", code)
        assert c2 == pytest.approx(2 * c1, rel=1e-9)
    # code 63 adds 63 units over code 0, less the open parts' drains
    step = trim.capacitance(bank, "C1", 63) - trim.capacitance(bank, "C1", 0)
    assert step == pytest.approx(63 * bank["C1"]["unit_f"], rel=0.01)


def test_open_part_counts_in_series_with_its_drain(data):
    bank = {"C1": trim.bank(data["filter"], data["trim"], nodes())}
    part = 32 * bank["C1"]["unit_f"]
    drain = trim.drain_capacitance(circuit.NFET, circuit.FINGER_W, 1)
    closed = trim.capacitance(bank, "C1", 32) - trim.capacitance(bank, "C1", 0)
    assert closed == pytest.approx(part - part * drain / (part + drain), rel=1e-9)
    # one finger's drain, by hand: 1.45 um2 of junction, 5.58 um of sidewall, 5 um of gate edge
    # and of overlap
    by_hand = 1.21e-3 * 1.45e-12 + 3.23e-11 * 5.58e-6 + 1.80e-10 * 5e-6 + 2.39e-10 * 5e-6
    assert drain == pytest.approx(by_hand, rel=1e-6)


# the choice of code

@pytest.mark.parametrize("order", [0, 1])
def test_nearest_picks_the_nearer_of_two_unequal_candidates(order):
    candidates = [(24, 250.4e3), (25, 249.1e3)]
    if order:
        candidates.reverse()
    assert trim.nearest(candidates, 250e3) == (24, 250.4e3)
    candidates = [(24, 251.4e3), (25, 249.1e3)]
    if order:
        candidates.reverse()
    assert trim.nearest(candidates, 250e3) == (25, 249.1e3)


def test_nearest_of_nothing_fails():
    with pytest.raises(trim.TrimError):
        trim.nearest([], 250e3)


@pytest.mark.parametrize("crossing, nearer", [(24.3, 24), (24.7, 25), (0.2, 0), (62.8, 63),
                                              (-3, 0), (70, 63)])
def test_bisect_finds_the_code_that_the_bench_would(crossing, nearer):
    # f0 falls with the code through the target at a fractional code
    def f0_at(code):
        return 250e3 * (1 - 0.01 * (code - crossing))

    code, f0, tried = trim.bisect(f0_at, 63, 250e3)
    assert code == nearer
    assert len(tried) <= 7


# the switch

def _switch_deck(lib, temp, vgs, corner):
    return f"""* switch on-resistance
.lib {lib} {corner}
.temp {temp}
XM d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.35 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
VG g 0 {vgs}
VD d 0 1m
.control
op
let ron = 1m / -i(vd)
echo ron = $&ron
.endc
.end
"""


@pytest.mark.parametrize("corner, process, temp, vdd", [("slow_cold", "ss", -40.0, 1.62),
                                                         ("tt", "tt", 27.0, 1.8)])
def test_switch_resistance_against_ngspice(tmp_path, corner, process, temp, vdd):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (tmp_path / "sw.spice").write_text(_switch_deck(lib, temp, vdd / 2, process))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "sw.spice"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    found = re.search(r"(?m)^ron = (\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-1000:]
    measured = float(found.group(1))
    tech = conveyor.Tech(BUILD / "tables")
    predicted = trim.switch_ron(tech, corner, 0.35, 1, vdd / 2)
    assert predicted == pytest.approx(measured, rel=0.05)
    # a factor of 2, or the resistance of two fingers, would be caught
    assert not trim.switch_ron(tech, corner, 0.35, 2, vdd / 2) == pytest.approx(measured, rel=0.05)


def test_switch_overdrive_just_either_side_of_its_limit(data):
    tech = conveyor.Tech(BUILD / "tables")
    case = conveyor.load_case(CASE)
    bank = {"C1": trim.bank(data["filter"], data["trim"], nodes())}
    overdrive = trim.switch_overdrive(tech, "slow_cold", 0.35, 0.81)
    data["trim"]["overdrive_min"] = overdrive - 0.001
    assert trim.size_switches(tech, bank, data["trim"], 250e3, case.corners)["corner"]
    data["trim"]["overdrive_min"] = overdrive + 0.001
    with pytest.raises(trim.TrimError, match="VGS - VTH at slow_cold"):
        trim.size_switches(tech, bank, data["trim"], 250e3, case.corners)


def test_switches_put_their_zeros_above_20_f0(data):
    tech = conveyor.Tech(BUILD / "tables")
    case = conveyor.load_case(CASE)
    bank = {"C1": trim.bank(data["filter"], data["trim"], nodes())}
    sized = trim.size_switches(tech, bank, data["trim"], 250e3, case.corners)
    assert sized["corner"] == "slow_cold"
    for name, switch in sized["switches"].items():
        ron = sized["ron_finger"] / switch["nf"]
        assert 1 / (2 * math.pi * ron * switch["part_f"]) >= 20 * 250e3, name
    # the largest part, C2's, needs more fingers with a tenfold zero ratio
    data["trim"]["zero_ratio"] = 200
    tighter = trim.size_switches(tech, bank, data["trim"], 250e3, case.corners)
    assert tighter["switches"]["C2_5"]["nf"] > sized["switches"]["C2_5"]["nf"]


# the tool's code against the bench's search, at each corner

HEADER = """* run at {process}, {vdd} V, {temp} C, res {res}, cap {cap}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_{process}.spice
.include {kit}/continuous/parameters_res_{res_file}.spice
.include {kit}/continuous/parameters_cap_{cap_file}.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/{process}.spice
.include {kit}/corners/{process}/specialized_cells.spice
.include {kit}/rescap/res_{res}__cap_{cap}.spice
.include {kit}/rescap/res_{res}__cap_{cap}__lin.spice
.temp {temp}
"""


def corner_deck(corner, bench):
    """The netlisted ac bench with the kit's models at a corner in place of its tt library."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    names = {"nominal": ("typical", "nom")}
    res, res_file = names.get(corner["res"], (corner["res"], corner["res"]))
    cap, cap_file = names.get(corner["cap"], (corner["cap"], corner["cap"]))
    header = HEADER.format(process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                           res=res, cap=cap, res_file=res_file, cap_file=cap_file, kit=kit)
    text = bench.read_text()
    text, count = re.subn(r"(?m)^\.lib .*\n", "", text)
    assert count == 1, "the bench loads no kit library"
    text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={corner['vdd']}", text)
    assert count == 1
    title, rest = text.split("\n", 1)
    return header + rest.replace("../netlist/", f"{BUILD / 'netlist'}/")


def run_bench(folder, corner, bench):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.spice").write_text(corner_deck(corner, bench))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "ac.spice"], cwd=folder, capture_output=True,
                          text=True, timeout=900)
    (folder / "run.log").write_text(done.stdout)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-1000:]
    code = re.search(r"(?m)^trim_code = (\d+)", done.stdout)
    assert code, done.stdout[-2000:]
    path = folder / "ac_in3.txt"
    table = read_table(path)
    f0 = ac_post.lp_f0_hz(frequency_scale(table, path), column(table, "i(vout)", path), path)
    return int(code.group(1)), f0


@pytest.fixture(scope="module")
def bench_codes(tmp_path_factory):
    bench = BUILD / "benches" / "ac.spice"
    sized = BUILD / "size" / "trim.json"
    for path in (bench, sized):
        assert path.is_file(), f"{path} is missing; run make"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    case = conveyor.load_case(CASE)
    folder = tmp_path_factory.mktemp("trim")
    with ThreadPoolExecutor(3) as pool:
        found = dict(zip([c["name"] for c in case.corners], pool.map(
            lambda c: run_bench(folder / c["name"], c, bench), case.corners)))
    return found, json.loads(sized.read_text())["codes"]


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "fast_hot"])
def test_predicted_code_is_the_benchs_within_one(bench_codes, corner):
    found, predicted = bench_codes
    code, f0 = found[corner]
    assert abs(code - predicted[corner]["code"]) <= 1, (code, predicted[corner])
    # the bench lands within 1 % of 250 kHz at its corner's temperature
    assert f0 == pytest.approx(250e3, rel=0.01)


def test_worked_case_codes_lie_inside_the_range():
    sized = json.loads((BUILD / "size" / "trim.json").read_text())
    for corner, found in sized["codes"].items():
        assert 0 < found["code"] < sized["top"] and not found["runs_out"], corner


def test_a_trim_that_runs_out_is_reported_and_the_views_still_come(data):
    from himsi import biquad_model, report
    case = conveyor.load_case(CASE)
    case.filter["q"] = 0.35355
    case.filter["r3_ohm"] = 45000
    filt = passives.filter_passives(case.filter, circuit.RES_W)
    devices = circuit.load_json((BUILD / "size" / "fdccii.json").read_text())
    found = biquad_model.design_trim(case, filt, devices, conveyor.Tech(BUILD / "tables"))
    # R3 doubled lifts the low-pass 90 degree point, which the greatest code cannot bring back
    # to 250 kHz at fast_hot
    assert found["codes"]["fast_hot"]["runs_out"]
    assert found["codes"]["fast_hot"]["code"] == found["top"]
    assert "THE TRIM RUNS OUT" in report.trim_report(found)
