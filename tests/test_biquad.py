"""The biquad cell: its connections against the plan, its drawn passives and its netlist."""

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from himsi import biquad, circuit, passives, schematic

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "design" / "worked_case.toml"


@pytest.fixture()
def filt():
    return dict(tomllib.loads(CASE.read_text())["filter"])


def _devices(filt):
    return {d.name: d for d in biquad.devices(passives.filter_passives(filt, circuit.RES_W),
                                               filt["r_ohm"])}


def test_connections_are_the_plans(filt):
    devs = _devices(filt)
    u1, u2 = devs["U1"].pins, devs["U2"].pins
    # U1: Y1 = Y2 = GND, Y3 = N, Y4 = C1 node, ZA+ into C1 node, ZB- from N
    assert (u1["Y1"], u1["Y2"], u1["Y3"], u1["Y4"]) == ("GND", "GND", "IN1", "C1N")
    assert (u1["ZAP1"], u1["ZBN"]) == ("C1N", "IN1")
    # U2: Y1 = N, Y2 = C2 node, Y3 = Y4 = GND, XA is IN2, first ZA+ into C2, ZA- from N,
    # second ZA+ into OUT
    assert (u2["Y1"], u2["Y2"], u2["Y3"], u2["Y4"], u2["XA"]) == ("IN1", "IN3", "GND", "GND", "IN2")
    assert (u2["ZAP1"], u2["ZAN"], u2["ZAP2"]) == ("IN3", "IN1", "OUT")
    # unused outputs tied to GND
    assert (u1["ZAP2"], u1["ZAN"], u1["ZBP"], u2["ZBP"], u2["ZBN"]) == ("GND",) * 5
    # every resistor from its X terminal to GND, every capacitor's top plate on its node
    ends = {name: devs[name].pins["r1"] for name in ("R1", "R2", "R3", "RXB")}
    assert ends == {"R1": u1["XA"], "R2": u1["XB"], "R3": u2["XA"], "RXB": u2["XB"]}
    assert all(devs[name].pins["r0"] == "GND" for name in ends)
    tops = {d.pins["c0"] for d in devs.values() if d.model == circuit.CAP and d.role == "C1"}
    assert tops == {"C1N"}
    tops = {d.pins["c0"] for d in devs.values() if d.model == circuit.CAP and d.role == "C2"}
    assert tops == {"IN3"}


def test_capacitors_are_their_units(filt):
    devs = _devices(filt).values()
    units = {role: [d for d in devs if d.model == circuit.CAP and d.role == role]
             for role in ("C1", "C2")}
    assert (len(units["C1"]), len(units["C2"])) == (80, 160)
    assert {(d.w, d.l) for d in units["C1"] + units["C2"]} == {(11.03, 11.03)}
    total = sum(passives.mim_value(d.w, d.l) for d in units["C1"])
    assert total == pytest.approx(20e-12, rel=0.001)


def test_r3_entry_sets_r3_alone(filt):
    filt["r3_ohm"] = 45000
    devs = _devices(filt)
    assert devs["R3"].l == passives.res_length(45000, circuit.RES_W)
    assert devs["R1"].l == devs["R2"].l == devs["RXB"].l == passives.res_length(22500, circuit.RES_W)


def test_netlist_through_xschem(filt, tmp_path):
    design = tmp_path / "design"
    design.mkdir()
    shutil.copy(ROOT / "design" / "fdccii.sym", design)
    found = biquad.build(passives.filter_passives(filt, circuit.RES_W), filt["r_ohm"], design,
                         tmp_path / "biquad.spice")
    text = (tmp_path / "biquad.spice").read_text()
    assert re.search(r"(?m)^\.subckt biquad IN1 IN2 IN3 OUT VDD VSS GND IB1 ISB1 IB2 ISB2$", text)
    # the conveyor is netlisted on its own, and no instance carries m= other than 1
    assert not re.search(r"(?im)^\.subckt fdccii", text)
    assert not re.search(r"\bm=(?!1\b)", text)
    assert len(found) == len(re.findall(r"(?m)^X", text))


def test_netlist_without_the_conveyor_symbol_fails(filt, tmp_path):
    with pytest.raises(schematic.NetlistError, match="no conveyor symbol"):
        biquad.build(passives.filter_passives(filt, circuit.RES_W), filt["r_ohm"], tmp_path,
                     tmp_path / "biquad.spice")


def test_biquad_rebuild_does_not_size_the_conveyor():
    text = (ROOT / "Makefile").read_text()
    rule = re.search(r"(?m)^\$\(BIQUAD\):(.*)$", text).group(1)
    assert "$(CASE)" in rule
    assert not re.search(r"\$\((SIZES|TABLES|NETLIST)\)", rule)
