"""The bias generator's sizing and predictions, against its targets and ngspice."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from himsi import bias, conveyor, passives

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "design" / "worked_case.toml"
TABLES = ROOT / "build" / "tables"
NETLIST = ROOT / "build" / "netlist" / "bias.spice"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.fixture(scope="module")
def case():
    return conveyor.load_case(CASE)


@pytest.fixture(scope="module")
def sized(case):
    generator = bias.Bias(case, conveyor.Tech(TABLES), bias.targets(case.bias))
    generator.size()
    generator.predict()
    return generator


def targets_with(**changes):
    table = dict(tomllib.loads(CASE.read_text())["bias"])
    table.update(changes)
    return {k: v for k, v in table.items() if v is not None}


@pytest.mark.parametrize("key", bias.TARGETS)
def test_a_missing_target_is_refused(key):
    with pytest.raises(bias.BiasError, match=key):
        bias.targets(targets_with(**{key: None}))


@pytest.mark.parametrize("value", ["5", float("nan"), float("inf"), True])
def test_a_garbled_target_is_refused(value):
    with pytest.raises(bias.BiasError, match="ib_ua"):
        bias.targets(targets_with(ib_ua=value))


def test_a_target_of_zero_is_refused():
    with pytest.raises(bias.BiasError, match="must be positive"):
        bias.targets(targets_with(startup_ohm=0))


def test_reference_density_limit_either_side():
    assert bias.targets(targets_with(density_ua_um=0.1))["density_ua_um"] == 0.1
    with pytest.raises(bias.BiasError, match="0.1 uA/um or less"):
        bias.targets(targets_with(density_ua_um=0.1001))


def test_isb_must_be_a_whole_multiple_of_ib():
    assert bias.targets(targets_with(isb_ua=15))["isb_ua"] == 15
    with pytest.raises(bias.BiasError, match="whole multiple"):
        bias.targets(targets_with(isb_ua=12.5))


def test_reference_device_keeps_its_density(sized):
    reference = sized.devices_named("MR")
    assert 5e-6 / reference.width <= 0.1e-6 + 1e-15
    # one finger fewer would run it over 0.1 uA/um
    assert 5e-6 / (reference.width - 5) > 0.1e-6


def test_outputs_copy_the_reference_in_the_ratio_of_the_targets(sized):
    nf = {d.name: d.nf for d in sized.devices}
    assert nf["MOIB1"] == nf["MOIB2"] == nf["MP1"] == nf["MP2"]
    assert nf["MOISB1"] == nf["MOISB2"] == 2 * nf["MP1"]
    for name in ("IB1", "ISB1", "IB2", "ISB2"):
        assert nf[f"MC{name}"] == nf[f"MO{name}"]


def test_reference_current_solves_the_loop(sized, case):
    # the loop settles where MR's VGS equals I R, so the solved current is the tables' VGS at
    # that current over R
    tt = case.corner("tt")
    current = sized.reference_current(tt)
    vgs = sized._reference_vgs(tt, current)
    assert current == pytest.approx(vgs / sized.r_ref, rel=1e-6)
    # and RREF was drawn for the target: within the 0.01 um grid of its length
    assert current == pytest.approx(5e-6, rel=2e-3)


def test_silicon_tempco_moves_the_current_the_right_way(sized, case):
    # the kit's tc1 is negative: on silicon R is lower hot and higher cold, so I is higher hot
    by_corner = {row["corner"]: row for row in sized.predictions}
    hot, cold = by_corner["fast_hot"], by_corner["slow_cold"]
    assert hot["silicon_ib_ua"] > hot["ib_ua"]
    assert cold["silicon_ib_ua"] < cold["ib_ua"]
    factor = passives.silicon_factor(case.corner("fast_hot"), case.resistor)
    assert factor < passives.simulated_factor(case.corner("fast_hot"), case.resistor)


def loaded(ac=False):
    """The built cell at tt with each output into a diode like the conveyor's own, through a
    0 V source that senses its current."""
    lines = [f".lib {KIT} tt", f".include {NETLIST}", "X1 IB1 ISB1 IB2 ISB2 VDD VSS bias",
             "VDD VDD 0 0.9" + (" ac 1" if ac else ""), "VSS VSS 0 -0.9"]
    for index, (pin, length) in enumerate((("IB1", 2), ("ISB1", 4), ("IB2", 2), ("ISB2", 4)), 1):
        lines += [f"VM{index} {pin} L{index} 0",
                  f"XD{index} L{index} L{index} VSS VSS sky130_fd_pr__nfet_01v8_lvt L={length} W=10 nf=2"]
    return "\n".join(lines)


def run_op(folder):
    deck = f"""* bias generator operating point at tt
{loaded()}
.control
set num_threads=1
op
print i(vm1) i(vm2) i(vm3) i(vm4) i(vdd) v(x1.a)
.endc
.end
"""
    (folder / "op.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    return {name: float(value) for name, value in
            re.findall(r"(?m)^([iv]\([\w.]+\)) = (\S+)$", done.stdout)}


def test_predictions_against_ngspice_at_tt(sized, tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make")
    found = run_op(tmp_path)
    for name in ("i(vm1)", "i(vm2)", "i(vm3)", "i(vm4)", "i(vdd)", "v(x1.a)"):
        assert name in found, f"ngspice printed no {name}"
    # the loop runs: MR's gate sits a VGS over VSS, not at it
    assert found["v(x1.a)"] > -0.9 + 0.3
    tt = next(row for row in sized.predictions if row["corner"] == "tt")
    assert found["i(vm1)"] * 1e6 == pytest.approx(tt["ib_ua"], rel=0.2)
    assert found["i(vm3)"] * 1e6 == pytest.approx(tt["ib_ua"], rel=0.2)
    assert found["i(vm2)"] * 1e6 == pytest.approx(tt["isb_ua"], rel=0.2)
    assert found["i(vm4)"] * 1e6 == pytest.approx(tt["isb_ua"], rel=0.2)
    assert -found["i(vdd)"] * 1e6 == pytest.approx(tt["supply_ua"], rel=0.2)
    # the 20 % test is loose; the runs so far agree within 2 %
    assert -found["i(vdd)"] * 1e6 == pytest.approx(tt["supply_ua"], rel=0.05)


def test_supply_prediction_would_catch_a_lost_output(sized):
    # the four outputs carry 30 uA of the about 45; a prediction without one ISB output would
    # fall outside the 20 % band
    tt = next(row for row in sized.predictions if row["corner"] == "tt")
    assert (tt["supply_ua"] - tt["isb_ua"]) < 0.8 * tt["supply_ua"]


def run_noise(folder):
    deck = f"""* IB1 output current noise at tt
{loaded(ac=True)}
HSENSE NOUT 0 VM1 1
RSENSE NOUT 0 1G
.control
set num_threads=1
noise v(nout) VDD dec 50 1k 1meg
setplot noise2
print onoise_total
.endc
.end
"""
    (folder / "noise.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    found = re.findall(r"(?m)^onoise_total = (\S+)$", done.stdout)
    assert len(found) == 1, f"ngspice printed no noise total:\n{done.stdout[-2000:]}"
    return float(found[0]) * 1e9


def test_ib_noise_against_ngspice_at_tt(sized, case, tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make")
    simulated = run_noise(tmp_path)
    predicted, shares = sized.ib_noise(case.corner("tt"))
    assert predicted == pytest.approx(simulated, rel=0.2)
    # leaving out MP1 or the output device, each over a third of the power, moves the figure
    # by more than a fifth; a device counted twice would stay inside the band
    assert shares["MP1"] > 0.34 and shares["MOIB1"] > 0.34
    assert predicted * 2 > simulated * 1.2 and predicted / 2 < simulated * 0.8
