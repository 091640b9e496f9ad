"""Conveyor sizing: refusals, the headroom check, and the model against ngspice."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from himsi import circuit, conveyor, passives

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "design" / "worked_case.toml"
TABLES = ROOT / "build" / "tables"
SIZED = ROOT / "build" / "size" / "fdccii.json"


@pytest.fixture(scope="module")
def case():
    return conveyor.load_case(CASE)


@pytest.fixture(scope="module")
def tech():
    return conveyor.Tech(TABLES)


@pytest.fixture(scope="module")
def sized():
    """The devices `make` sized from the worked case; the tests need that build."""
    assert SIZED.is_file(), f"{SIZED} is missing: run make first"
    return circuit.load_json(SIZED.read_text())


def sizer_for(case, tech, **changes):
    sizer = conveyor.Sizer(case, tech)
    sizer.c = dict(case.conveyor, **changes)
    return sizer


# headroom

def test_headroom_refusal_just_past_the_limit(case, tech, sized):
    worst = sizer_for(case, tech).worst(sized)
    assert worst[0] >= case.conveyor["headroom_v"], "the sized conveyor itself misses headroom"
    just_past = sizer_for(case, tech, headroom_v=worst[0] + 0.001)
    with pytest.raises(conveyor.SizingError) as refused:
        conveyor.check_headroom(just_past, sized)
    message = str(refused.value)
    assert worst[1] in message
    assert f"{worst[0]*1e3:.1f} mV" in message
    just_inside = sizer_for(case, tech, headroom_v=worst[0] - 0.001)
    assert conveyor.check_headroom(just_inside, sized)[1] == worst[1]


def test_headroom_names_a_device_below_the_table_floor(case, tech, sized):
    # a sink cascode gate far too low puts the sink under the tables' VDS floor
    devices = circuit.load_json(SIZED.read_text())
    for dev in devices:
        if dev.name == "RCN":
            dev.l = 0.7
    sizer = sizer_for(case, tech)
    with pytest.raises(conveyor.SizingError) as refused:
        conveyor.check_headroom(sizer, devices)
    assert re.search(r"headroom: M\w+ has VDS - VDSAT of -?\d", str(refused.value))


# targets out of reach

def test_x_impedance_target_out_of_reach(case, tech):
    c = dict(case.conveyor, zx_250k_ohm=50)
    impossible = conveyor.Case(case.corners, case.filter, case.thd, case.resistor, c)
    with pytest.raises(conveyor.SizingError, match="250 kHz is out of reach"):
        conveyor.size(impossible, tech, jobs=1)


def test_supply_target_out_of_reach(case, tech):
    c = dict(case.conveyor, supply_ua=100)
    impossible = conveyor.Case(case.corners, case.filter, case.thd, case.resistor, c)
    with pytest.raises(conveyor.SizingError, match="supply target of 100 uA is out of reach"):
        conveyor.size(impossible, tech, jobs=1)


def test_noise_target_out_of_reach(case, tech):
    c = dict(case.conveyor, noise_na=0.5)
    impossible = conveyor.Case(case.corners, case.filter, case.thd, case.resistor, c)
    with pytest.raises(conveyor.SizingError, match="noise target of 0.5 nA is out of reach"):
        conveyor.size(impossible, tech, jobs=1)


def test_missing_table_is_refused(case, tmp_path):
    with pytest.raises(Exception, match="missing"):
        conveyor.size(case, conveyor.Tech(tmp_path), jobs=1)


def test_case_without_a_section_is_refused(tmp_path):
    broken = tmp_path / "case.toml"
    broken.write_text(CASE.read_text().replace("[thd]", "[thd_gone]"))
    with pytest.raises(conveyor.SizingError, match="no \\[thd\\]"):
        conveyor.load_case(broken)


# passives

def test_resistor_length_round_trip():
    for value in (6e3, 25e3, 120e3):
        length = passives.res_length(value, circuit.RES_W)
        assert passives.res_value(length, circuit.RES_W) == pytest.approx(value, rel=2e-3)


def test_resistor_below_the_shortest_is_refused():
    with pytest.raises(ValueError, match="minimum"):
        passives.res_length(700, circuit.RES_W)


def test_silicon_factor_hand_calculation(case):
    # slow_cold: 1.15 x (1 - 2.47e-3 x (-65) + 2.7e-6 x 65^2)
    factor = passives.silicon_factor(case.corner("slow_cold"), case.resistor)
    assert factor == pytest.approx(1.15 * (1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2), rel=1e-9)
    assert passives.simulated_factor(case.corner("slow_cold"), case.resistor) == 1.15


# the model against ngspice

def _ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = folder / "run.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def test_resistor_model_against_ngspice(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    length = passives.res_length(25e3, circuit.RES_W)
    out = _ngspice(f"""* resistor
.lib {kit} tt
V1 a 0 0.01
X1 a 0 0 {circuit.RES} l={length}
.control
op
print -v(a)/i(V1)
.endc
.end
""", tmp_path)
    value = float(re.search(r"= *([-+0-9.e]+)", out.split("-v(a)/i(v1)")[-1]).group(1))
    assert value == pytest.approx(25e3, rel=0.01)


def test_operating_point_against_ngspice(case, tech, sized, tmp_path):
    model = conveyor.Model(tech, sized, case, case.corner("tt"))
    model.solve()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    nodes = ["GA", "DA", "VCP", "VCN", "VCM", "VBP", "KA1", "SA1P", "JA1P"]
    prints = " ".join(f"v(x1.{n.lower()})" for n in nodes)
    out = _ngspice(f"""* operating point
.lib {kit} tt
.temp 27
{circuit.spice_subckt(sized)}
VDD vdd 0 0.9
VSS vss 0 -0.9
IIB 0 ib 5u
IISB 0 isb 10u
VY1 y1 0 0
VY2 y2 0 0
VY3 y3 0 0
VY4 y4 0 0
RXA xa 0 22.5k
RXB xb 0 22.5k
VZ1 zap1 0 0
VZ2 zap2 0 0
VZ3 zan 0 0
VZ4 zbp 0 0
VZ5 zbn 0 0
X1 y1 y2 y3 y4 xa xb zap1 zap2 zan zbp zbn ib isb vdd vss fdccii
.control
op
print {prints} i(vss)
.endc
.end
""", tmp_path)
    for node in nodes:
        got = float(re.search(rf"v\(x1\.{node.lower()}\) = ([-+0-9.e]+)", out).group(1))
        assert got == pytest.approx(model.v[node], abs=0.03), node
    supply = float(re.search(r"i\(vss\) = ([-+0-9.e]+)", out).group(1))
    assert supply == pytest.approx(model.supply_current(), rel=0.05)
