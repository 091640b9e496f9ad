"""The biquad cell: its connections against the plan, its drawn passives and its netlist."""

import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from himsi import biquad, circuit, passives, schematic

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "design" / "worked_case.toml"
BUILD = ROOT / "build"


@pytest.fixture()
def filt():
    return dict(tomllib.loads(CASE.read_text())["filter"])


def small_trim(fixed=57, bits=6):
    """A trim of the worked case's shape, written out so that these tests need no tables."""
    parts = [2 ** k for k in range(bits)]
    switches = {f"{name}_{k}": {"nf": 1 + k // 3, "l": 0.35} for name in ("C1", "C2")
                for k in range(bits)}
    return {"banks": {"C1": {"fixed": fixed, "parts": parts, "bits": bits, "side": 11.03}},
            "switches": switches}


def _devices(filt, trim=None):
    return {d.name: d for d in biquad.devices(passives.filter_passives(filt, circuit.RES_W),
                                               trim or small_trim())}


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
    # each switched part's bottom plates go to GND through an NMOS whose gate is its code pin
    # and whose body is GND (deep n-well)
    for name in ("C1", "C2"):
        for k in range(6):
            bottoms = {d.pins["c1"] for d in devs.values() if d.group == f"{name}_{k}"}
            assert bottoms == {f"{name}B{k}"}
            switch = devs[f"MS{name}_{k}"]
            assert switch.model == circuit.NFET
            assert switch.pins == {"d": f"{name}B{k}", "g": f"TRIM{k}", "s": "GND", "b": "GND"}
            assert switch.well.startswith("dnw")
        fixed = {d.pins["c1"] for d in devs.values() if d.group == name}
        assert fixed == {"GND"}


def test_capacitors_are_their_units(filt):
    devs = _devices(filt, small_trim(fixed=57)).values()
    units = {role: [d for d in devs if d.model == circuit.CAP and d.role == role]
             for role in ("C1", "C2")}
    # 57 fixed and 1 + 2 + ... + 32 switched units for C1, twice that for C2
    assert (len(units["C1"]), len(units["C2"])) == (57 + 63, 2 * (57 + 63))
    assert {(d.w, d.l) for d in units["C1"] + units["C2"]} == {(11.03, 11.03)}
    for k in range(6):
        part = [d for d in devs if d.group == f"C2_{k}"]
        assert len(part) == 2 * 2 ** k


def test_q_sets_r3_and_u2_xb_load_alone(filt):
    # Q halved doubles R3; U2.XB's load is drawn as R3, XA's load
    filt["q"] = 0.35355
    filt["r3_ohm"] = 45000
    devs = _devices(filt)
    assert devs["R3"].l == devs["RXB"].l == passives.res_length(45000, circuit.RES_W)
    assert devs["R1"].l == devs["R2"].l == passives.res_length(22500, circuit.RES_W)


def test_netlist_through_xschem(filt, tmp_path):
    design = tmp_path / "design"
    design.mkdir()
    shutil.copy(ROOT / "design" / "fdccii.sym", design)
    shutil.copy(ROOT / "design" / "bias.sym", design)
    found = biquad.build(passives.filter_passives(filt, circuit.RES_W), small_trim(), design,
                         tmp_path / "biquad.spice")
    text = (tmp_path / "biquad.spice").read_text()
    assert re.search(r"(?m)^\.subckt biquad IN1 IN2 IN3 OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 "
                     r"VDD VSS GND$", text)
    # the generator feeds both conveyors inside the cell
    assert re.search(r"(?m)^XBIAS IB1 ISB1 IB2 ISB2 VDD VSS bias$", text)
    # the conveyor and the generator are netlisted on their own, and no instance carries m=
    # other than 1
    assert not re.search(r"(?im)^\.subckt (fdccii|bias)", text)
    assert not re.search(r"\bm=(?!1\b)", text)
    assert len(found) == len(re.findall(r"(?m)^X", text))


def test_netlist_without_the_conveyor_symbol_fails(filt, tmp_path):
    with pytest.raises(schematic.NetlistError, match="no conveyor symbol"):
        biquad.build(passives.filter_passives(filt, circuit.RES_W), small_trim(), tmp_path,
                     tmp_path / "biquad.spice")


def test_netlist_without_the_generator_symbol_fails(filt, tmp_path):
    shutil.copy(ROOT / "design" / "fdccii.sym", tmp_path)
    with pytest.raises(schematic.NetlistError, match="no bias generator symbol"):
        biquad.build(passives.filter_passives(filt, circuit.RES_W), small_trim(), tmp_path,
                     tmp_path / "biquad.spice")


def test_biquad_rebuild_does_not_size_the_conveyor():
    text = (ROOT / "Makefile").read_text()
    rule = re.search(r"(?m)^\$\(BIQUAD\)[^:]*:(.*)$", text).group(1)
    assert "$(CASE)" in rule
    # the tables are built apart from the conveyor's search; its sizing files are not asked for
    assert not re.search(r"\$\((SIZES|NETLIST)\)|fdccii\.(json|tcl|spice)", rule)


def test_another_filter_is_built_into_its_own_folder(tmp_path):
    # f0 100 kHz and Q 2 on the worked case's conveyor, written beside copies of the conveyor's
    # symbol and netlist, while the worked case's views stay as they were
    needed = [BUILD / "size" / "fdccii.json", BUILD / "tables" / "manifest.json",
              BUILD / "netlist" / "fdccii.spice", ROOT / "design" / "fdccii.sym",
              BUILD / "netlist" / "bias.spice", ROOT / "design" / "bias.sym"]
    for path in needed:
        assert path.is_file(), f"{path} is missing; run make"
    kept = [ROOT / "design" / "biquad.sch", ROOT / "design" / "biquad.sym",
            BUILD / "netlist" / "biquad.spice", BUILD / "size" / "trim.json"]
    before = {path: path.read_bytes() for path in kept if path.is_file()}
    out = tmp_path / "second"
    done = subprocess.run([sys.executable, "-m", "himsi.cli", "biquad",
                           str(ROOT / "tests" / "cases" / "filters" / "f100k_q2.toml"), "--out",
                           str(out)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert {path: path.read_bytes() for path in kept if path.is_file()} == before
    text = (out / "netlist" / "biquad.spice").read_text()
    lengths = dict(re.findall(r"(?m)^X(R\w+) .*sky130_fd_pr__res_xhigh_po_0p69 L=(\S+)", text))
    assert lengths == {"R1": "17.85", "R2": "17.85", "R3": "6.31", "RXB": "6.31"}
    assert json.loads((out / "trim.json").read_text())["target_hz"] == 100000
    assert (out / "netlist" / "fdccii.spice").read_bytes() == needed[2].read_bytes()
    assert (out / "design" / "fdccii.sym").read_bytes() == needed[3].read_bytes()
    assert (out / "netlist" / "bias.spice").read_bytes() == needed[4].read_bytes()
    assert (out / "design" / "bias.sym").read_bytes() == needed[5].read_bytes()
    assert "from the filter of" in (out / "design" / "biquad.sch").read_text()
