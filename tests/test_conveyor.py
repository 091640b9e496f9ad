"""Conveyor sizing: refusals, the headroom check, and the model against ngspice."""

import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from himsi import circuit, conveyor, lookup, passives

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
    with pytest.raises(lookup.TableMissing, match="missing"):
        conveyor.size(case, conveyor.Tech(tmp_path), jobs=1)


def test_damaged_table_is_refused(case, tmp_path):
    # a table that cannot be read stops the sizing; it is never taken as a length with no answer
    for table in TABLES.glob("*.npz"):
        shutil.copy(table, tmp_path / table.name)
    (tmp_path / "pfet_01v8_lvt_tt.npz").write_bytes(b"not a table")
    with pytest.raises(lookup.TableDamaged, match="pfet_01v8_lvt_tt.npz"):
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
    # as sign-off does, for the post scripts' state checks
    (folder / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def _resistor_reading(models, length, folder):
    """Resistance of one res_xhigh_po of the given length, read by ngspice with 10 mV across it."""
    out = _ngspice(f"""* resistor
{models}
V1 a 0 0.01
X1 a 0 0 {circuit.RES} l={length}
.control
op
print -v(a)/i(V1)
.endc
.end
""", folder)
    return float(re.search(r"= *([-+0-9.e]+)", out.split("-v(a)/i(v1)")[-1]).group(1))


def test_resistor_model_against_ngspice(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    length = passives.res_length(25e3, circuit.RES_W)
    assert _resistor_reading(f".lib {kit} tt", length, tmp_path) == pytest.approx(25e3, rel=0.01)


def test_operating_point_against_ngspice(case, tech, sized, tmp_path):
    model = conveyor.Model(tech, sized, case, case.corner("tt"))
    model.solve()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    nodes = ["GA", "DA", "VCP", "VCN", "VCM", "VBP", "VBQ", "KA1", "SA1P", "JA1P"]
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


# wiring and junction capacitance of an extracted layout

CASES = ROOT / "tests" / "cases" / "conveyor"


def test_parasitics_hand_count():
    caps = conveyor.load_parasitics(CASES / "extracted.spice", circuit.topology())
    wiring = {(a, b): v for a, b, v in caps}
    assert wiring[("GA", "VSS")] == pytest.approx(12e-15)
    assert wiring[("XA", "GA")] == pytest.approx(0.5e-15)
    assert wiring[("JA1P", "VDD")] == pytest.approx(3.3e-15)
    # drain GA: 0.7 um2 and 5.28 um of edge; source PXA: 1.4 um2 and 10.5 um, both to VDD
    assert wiring[("GA", "VDD")] == pytest.approx(0.7e-15 + 5.28 * 0.06e-15)
    assert wiring[("PXA", "VDD")] == pytest.approx(1.4e-15 + 10.5 * 0.06e-15)


def test_parasitics_of_another_cell_are_refused(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text((CASES / "extracted.spice").read_text().replace("C2 ja1p", "C2 nowhere"))
    with pytest.raises(conveyor.SizingError, match="net nowhere"):
        conveyor.load_parasitics(other, circuit.topology())


def test_garbled_parasitics_are_refused(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "extracted.spice").read_text().replace("12f", "12q"))
    with pytest.raises(conveyor.SizingError, match="cannot read"):
        conveyor.load_parasitics(garbled, circuit.topology())
    missing = tmp_path / "missing.spice"
    with pytest.raises(OSError):
        conveyor.load_parasitics(missing, circuit.topology())


# the tool's predictions against the conveyor bench in ngspice, schematic netlist at tt

def test_predictions_against_the_bench(tmp_path):
    predictions = json.loads((ROOT / "build" / "size" / "predictions.json").read_text())
    tt = next(p for p in predictions if p["corner"] == "tt")
    deck = (ROOT / "build" / "benches" / "conveyor.spice").read_text()
    deck = deck.replace("../netlist/fdccii.spice", str(ROOT / "build" / "netlist" / "fdccii.spice"))
    deck = deck.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    _ngspice(deck, tmp_path)
    post = subprocess.run(["python3", str(ROOT / "benches" / "conveyor_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True, timeout=120)
    assert post.returncode == 0, post.stderr
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", post.stdout, re.M))
    for name, key in (("zx_10k_ohm", "zx_10k"), ("zx_250k_ohm", "zx_250k"),
                      ("idd_ua", "idd_ua")):
        assert tt[key] == pytest.approx(float(figures[name]), rel=0.2), name
    # ngspice sees no noise in res_xhigh_po, so the model is compared with that part left out
    resistors = sum(v for k, v in tt["noise_share"].items() if k.startswith("R"))
    assert tt["noise_na"] * (1 - resistors) ** 0.5 == pytest.approx(
        float(figures["noise_na"]), rel=0.2)


# the tool's predictions at fast_hot, where the margins are least, against the schematic netlist
# on the conveyor bench; the corner's models are included as sign-off includes them

def _corner_models(process, res, cap):
    base = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              "rescap/res_{}__cap_{}.spice", "rescap/res_{}__cap_{}__lin.spice"]
    typical = {"nom": "typical"}
    files[-2:] = [name.format(typical.get(res, res), typical.get(cap, cap)) for name in files[-2:]]
    for name in files:
        assert (base / name).is_file(), f"the kit has no {name}"
    switches = "".join(f".param {name}={value}\n" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1)))
    return switches + "".join(f".include {base / name}\n" for name in files)


@pytest.fixture(scope="module")
def fast_hot_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fast_hot")
    deck = (ROOT / "build" / "benches" / "conveyor.spice").read_text()
    lib = re.search(r"^\.lib \S+ tt$", deck, re.M)
    assert lib, "the conveyor bench has no .lib line for tt"
    deck = deck.replace(lib.group(0), _corner_models("ff", "low", "low") + ".temp 85")
    deck = deck.replace(".param vdd=1.8", ".param vdd=1.98")
    deck = deck.replace("../netlist/fdccii.spice", str(ROOT / "build" / "netlist" / "fdccii.spice"))
    _ngspice(deck, folder)
    post = subprocess.run(["python3", str(ROOT / "benches" / "conveyor_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=120)
    assert post.returncode == 0, post.stderr
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", post.stdout, re.M)}


def _fast_hot_prediction():
    predictions = json.loads((ROOT / "build" / "size" / "predictions.json").read_text())
    return next(p for p in predictions if p["corner"] == "fast_hot")


MISS_PEAK = ("listed miss: at fast_hot the model predicts 0.26 dB of peaking where the schematic "
             "netlist gives 0.51 dB (the extracted layout with wire resistance 0.73 dB)")


@pytest.mark.parametrize("figure, key, rel", [
    ("zx_10k_ohm", "zx_10k", 0.2),
    ("zx_250k_ohm", "zx_250k", 0.2),
    ("idd_ua", "idd_ua", 0.05),
    ("z_err_pct", "z_err_pct", 0.2),
])
def test_fast_hot_prediction_against_the_bench(fast_hot_bench, figure, key, rel):
    assert _fast_hot_prediction()[key] == pytest.approx(fast_hot_bench[figure], rel=rel)


@pytest.mark.xfail(strict=True, reason=MISS_PEAK)
def test_fast_hot_peaking_against_the_bench(fast_hot_bench):
    assert _fast_hot_prediction()["peak_db"] == pytest.approx(fast_hot_bench["yx_peak_db"], abs=0.15)


# cap_mim_m3_1 at the cap corners

def test_mim_hand_calculation():
    # 28.6 um square: 2.0 fF x 28.75^2 nominal, 1.78 fF x 28.655^2 low, 2.23 fF x 28.845^2 high
    assert passives.mim_value(28.6, 28.6) == pytest.approx(1.653125e-12, rel=1e-9)
    assert passives.mim_value(28.6, 28.6, "low") == pytest.approx(1.4615633e-12, rel=1e-6)
    assert passives.mim_value(28.6, 28.6, "high") == pytest.approx(1.8554664e-12, rel=1e-6)
    side = passives.mim_side(1.653125e-12)
    assert side == pytest.approx(28.6, abs=0.005)


def test_unknown_cap_corner_is_refused():
    with pytest.raises(ValueError, match="no cap corner 'nokit'"):
        passives.mim_value(10, 10, "nokit")


def test_corner_without_cap_is_refused(tmp_path):
    broken = tmp_path / "case.toml"
    broken.write_text(CASE.read_text().replace('cap = "low"\n', "", 1))
    with pytest.raises(conveyor.SizingError, match="corner fast_hot has no cap"):
        conveyor.load_case(broken)


@pytest.mark.parametrize("cap, lib", [("low", ("ff", "low", "low")),
                                      ("high", ("ss", "high", "high")),
                                      ("nominal", ("tt", "nom", "nom"))])
def test_mim_against_ngspice(tmp_path, cap, lib):
    out = _ngspice(f"""* mim at a cap corner
{_corner_models(*lib)}
V1 a 0 dc 0 ac 1
X1 a 0 {circuit.CAP} w=28.6 l=28.6
.control
ac lin 1 1meg 1meg
print imag(i(V1))
.endc
.end
""", tmp_path)
    current = float(re.search(r"imag\(i\(v1\)\) = *([-+0-9.e]+)", out, re.I).group(1))
    got = abs(current) / (2 * math.pi * 1e6)
    assert passives.mim_value(28.6, 28.6, cap) == pytest.approx(got, rel=2e-3)


# res_xhigh_po in the combined set, as sign-off includes it, at three temperatures and both
# res corners; the older set under libs.tech/ngspice reads 21.07 kOhm and drifts, so it is not
# the model simulated (design review T2)

@pytest.mark.parametrize("temp", [-40, 27, 85])
@pytest.mark.parametrize("res, lib", [("high", ("ss", "high", "high")), ("low", ("ff", "low", "low"))])
def test_resistor_corner_against_ngspice(tmp_path, res, lib, temp, case):
    length = passives.res_length(22.5e3, circuit.RES_W)
    got = _resistor_reading(f"{_corner_models(*lib)}.temp {temp}", length, tmp_path)
    want = passives.res_value(length, circuit.RES_W) * passives.simulated_factor({"res": res}, case.resistor)
    assert want == pytest.approx(got, rel=0.01)


# bias loops that never settle

class SwingingTech:
    """Tables whose VGS swings between two values on every look-up, so no loop can settle."""

    def __init__(self):
        self.calls = 0

    def vgs(self, kind, corner, length, per_finger, vds, vsb=0.0):
        self.calls += 1
        return 0.4 if self.calls % 2 else 0.6


def test_unsettled_diode_is_refused(case, sized):
    model = conveyor.Model(SwingingTech(), sized, case, case.corner("slow_cold"))
    with pytest.raises(conveyor.SizingError, match="diode MBS does not settle at slow_cold"):
        model.diode("MBS", 10e-6)


def test_unsettled_cascode_is_refused(case, sized):
    model = conveyor.Model(SwingingTech(), sized, case, case.corner("fast_hot"))
    with pytest.raises(conveyor.SizingError, match="cascode MNCXA does not settle at fast_hot"):
        model.stacked("MNCXA", 20e-6, 0.9, 0.0)


def test_settling_diode_still_solves(case, tech, sized):
    model = conveyor.Model(tech, sized, case, case.corner("tt"))
    vgs = model.diode("MBS", case.conveyor["isb_ua"] * 1e-6)
    assert 0.3 < vgs < 0.9
    assert model.ops["MBS"].current == pytest.approx(case.conveyor["isb_ua"] * 1e-6, rel=0.01)


# crossings: the corners that sign-off holds beyond the locked three

BEFORE = ROOT / "tests" / "cases" / "conveyor" / "sized_before_crossings.json"


def _signoff_corners():
    out = []
    for name in ("himsi.limits.toml", "himsi.toml"):
        out += tomllib.loads((ROOT / "signoff" / name).read_text()).get("corner", [])
    return out


def _corner_key(corner):
    return (corner["process"], float(corner["vdd"]), float(corner["temp"]),
            corner.get("res", "nominal"), corner.get("cap", "nominal"))


def test_worked_case_holds_every_signoff_corner(case):
    ours = {_corner_key(c) for c in case.corners}
    for corner in _signoff_corners():
        assert _corner_key(corner) in ours, f"sign-off corner {corner['name']} is not sized for"


def test_worked_case_holds_the_crossings_that_missed(case):
    crossings = {c["name"]: _corner_key(c) for c in case.crossings}
    assert crossings == {"fs_hot": ("fs", 1.98, 85.0, "low", "low"),
                         "ff_hot_high": ("ff", 1.98, 85.0, "high", "high"),
                         "ss_hot": ("ss", 1.62, 85.0, "high", "high")}


def _as_corners(case):
    """The worked case with its crossings searched and checked as ordinary corners."""
    return conveyor.Case(case.corners + case.crossings, case.filter, case.thd, case.resistor,
                         case.conveyor, case.source)


def test_corner_without_tables_is_refused(tmp_path):
    broken = tmp_path / "case.toml"
    broken.write_text(CASE.read_text().replace("temp = 85\n", "temp = 150\n", 1))
    with pytest.raises(conveyor.SizingError,
                       match=r"corner fast_hot \(ff at 150 C\) has no gm/ID tables"):
        conveyor.load_case(broken)


def _prediction(corner, **figures):
    base = dict(zx_10k=10.0, zx_250k=100.0, peak_db=0.0, z_err_pct=0.1, noise_na=1.0,
                idd_ua=100.0)
    base.update(figures)
    return conveyor.Prediction(corner, **base)


def test_target_just_past_is_missed(case):
    c = case.conveyor
    inside = [_prediction("tt", zx_250k=c["zx_250k_ohm"], zx_10k=c["zx_10k_ohm"])]
    assert conveyor.target_misses(c, inside) == []
    past = [_prediction("tt", zx_250k=c["zx_250k_ohm"] + 0.01)]
    assert conveyor.target_misses(c, past) == [
        f"{c['zx_250k_ohm'] + 0.01:.2f} Ohm at 250 kHz at tt, over the {c['zx_250k_ohm']} target"]


@pytest.mark.parametrize("order", [1, -1])
def test_target_miss_names_the_worst_corner_in_either_order(case, order):
    c = case.conveyor
    guesses = [_prediction("fs_hot", zx_10k=c["zx_10k_ohm"] + 5),
               _prediction("ss_hot", zx_10k=c["zx_10k_ohm"] + 30)][::order]
    missed = conveyor.target_misses(c, guesses)
    assert len(missed) == 1 and missed[0].endswith("at ss_hot, over the 80 target")


def test_undecided_or_absent_predictions_fail(case):
    c = case.conveyor
    assert conveyor.target_misses(c, [_prediction("tt", peak_db=float("nan"))])
    with pytest.raises(conveyor.SizingError, match="no predictions"):
        conveyor.target_misses(c, [])


def test_earlier_sizing_is_refused_for_headroom_at_a_crossing(case, tech):
    # the sizing of the conveyor's landing: at fs the PMOS is fast, the driven device's VSG
    # shrinks, and the first stage's output cascode is left with too little VDS
    devices = circuit.load_json(BEFORE.read_text())
    with pytest.raises(conveyor.SizingError) as refused:
        conveyor.check_headroom(sizer_for(_as_corners(case), tech), devices)
    assert re.search(r"headroom: ML[AB]OC has VDS - VDSAT of -?\d+\.\d mV at fs_hot",
                     str(refused.value))


def test_earlier_sizing_misses_impedance_targets_at_the_crossings(case, tech):
    devices = circuit.load_json(BEFORE.read_text())
    guesses = []
    for corner in case.corners + case.crossings:
        model = conveyor.Model(tech, devices, case, corner)
        model.solve()
        guesses.append(conveyor.predict(model, noise=False))
    message = "; ".join(conveyor.target_misses(case.conveyor, guesses))
    assert re.search(r"Ohm at 10 kHz at fs_hot", message)
    assert re.search(r"Ohm at 250 kHz at ff_hot_high", message)


def test_listed_crossings_are_reported_with_their_misses(case, tech):
    devices = circuit.load_json(BEFORE.read_text())
    results = {name: (missed, listed)
               for name, _, _, missed, listed in conveyor.check_crossings(sizer_for(case, tech),
                                                                         devices)}
    assert set(results) == {"fs_hot", "ff_hot_high", "ss_hot"}
    assert all(listed for _, listed in results.values())
    assert any("Ohm at 10 kHz" in m for m in results["fs_hot"][0])
    assert any(m.startswith("headroom: ML") for m in results["fs_hot"][0])
    assert any("Ohm at 250 kHz" in m for m in results["ff_hot_high"][0])
    assert any("Ohm at 250 kHz" in m for m in results["ss_hot"][0])


def test_unlisted_crossing_miss_refuses_the_sizing(case, tech):
    devices = circuit.load_json(BEFORE.read_text())
    crossings = [dict(c) for c in case.crossings]
    del crossings[0]["out_of_reach"]
    unlisted = conveyor.Case(case.corners, case.filter, case.thd, case.resistor, case.conveyor,
                             case.source, crossings)
    with pytest.raises(conveyor.SizingError, match=r"crossing fs_hot: .*Ohm at 10 kHz at fs_hot"):
        conveyor.check_crossings(sizer_for(unlisted, tech), devices)


def test_crossing_with_a_garbled_listing_is_refused(tmp_path):
    broken = tmp_path / "case.toml"
    text = CASE.read_text()
    start = text.index('out_of_reach = """as ff_hot_high')
    broken.write_text(text[:start] + "out_of_reach = 3\n" + text[text.index("[filter]"):])
    with pytest.raises(conveyor.SizingError, match="crossing ss_hot has an out_of_reach"):
        conveyor.load_case(broken)


@pytest.mark.parametrize("kind, corner, length, per_finger", [
    ("n", "tt", 1.0, 2e-6), ("p", "fs_hot", 2.0, 1.3e-6), ("p", "slow_cold", 0.5, 40e-9),
    ("n", "ss_hot", 4.0, 5e-6)])
def test_gate_voltage_search_returns_the_current(tech, kind, corner, length, per_finger):
    # the VGS search solves the interpolating cubic of one segment; the table read back at
    # that VGS must give the current asked for
    vgs = tech.vgs(kind, corner, length, per_finger, 0.6, 0.1)
    got = tech.op(kind, corner, length, vgs, 0.6, 0.1)["id"]
    assert got == pytest.approx(per_finger, rel=1e-5)
