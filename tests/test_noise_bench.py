"""The biquad's noise benches: the noise analysis held to the checked state, and at tt the tool
against both figures and the resistors' share against a calculation resistor by resistor."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import checked  # noqa: E402
import trim_insert  # noqa: E402
from support import printed  # noqa: E402
from test_biquad_predictions import bench_figure, within  # noqa: E402
from test_trim import BUILD, HEADER  # noqa: E402

NOISE = "*@checked noise v(nsense) iin3 dec 20 1k 1meg\necho out_noise_na = $&onoise_total\n"


def run_ideal(tmp_path, edit=None):
    """The ideal banked biquad, searched, then its OUT current noise from IN3 by a checked noise
    analysis, as the noise bench measures it; edit changes the written-out deck."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = (CASES / "biquad_trim_ideal.spice").read_text()
    text = text.replace("VOUT out 0 0\n", "VOUT out 0 0\nHSENSE nsense 0 VOUT 1\n")
    head, tail = text.split("*@trim_search\n")
    deck = tmp_path / "noise.spice"
    deck.write_text(head + "*@trim_search\n" + NOISE + tail[tail.index(".endc"):])
    text = checked.checked(trim_insert.insert(deck.read_text(), 6, 250e3), [deck])
    deck.write_text(edit(text) if edit else text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", "noise.spice"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-1000:]
    return done.stdout


def test_noise_on_the_checked_state_passes(tmp_path):
    log = run_ideal(tmp_path)
    assert "after noise" not in log
    # the ideal biquad's own resistors are its only noise: a few nA
    assert 0.1 < printed(log)["out_noise_na"] * 1e9 < 10


def test_noise_off_the_checked_gain_is_retried_then_refused(tmp_path):
    # a reference gain 1 % off stands for a noise analysis on another operating point
    marker = 'set bench_gain = "$&bench_gain"\n'

    def off(text):
        assert text.count(marker) == 1
        return text.replace(marker, "let bench_gain = bench_gain * 1.01\n" + marker)

    log = run_ideal(tmp_path, off)
    assert "bench_state_retry after noise v(nsense) iin3 dec 20 1k 1meg (try 0)" in log
    assert "bench_state_failed after noise v(nsense) iin3 dec 20 1k 1meg" in log


@pytest.fixture(scope="module")
def bench_noise(tmp_path_factory):
    return bench_figure(tmp_path_factory.mktemp("noise"), "noise", "out_noise_na")


def test_tool_noise_against_the_bench(bench_noise):
    predicted = json.loads((BUILD / "size" / "biquad.json").read_text())["tt"]
    # ngspice gives the bodies of res_xhigh_po no noise, so the tool's figure is taken without
    # them, the filter's and the conveyors' alike
    without = math.sqrt(predicted["noise_na"] ** 2 - sum(tool_resistor_share().values()))
    assert within(without, bench_noise)
    assert not within(without / 2, bench_noise) and not within(without * 2, bench_noise)


# the second bench: every res_xhigh_po as a linear resistor

def run_with_resistors(folder):
    """out_noise_with_resistors_na of the noise_resistors bench at tt, run as sign-off runs it
    on the schematic netlist."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    (folder / "header.spice").write_text(
        HEADER.format(process="tt", vdd=1.8, temp=27, res="typical", cap="typical",
                      res_file="nom", cap_file="nom", kit=kit) + ".option seed=1\n.param vdd=1.8\n")
    cells = ("fdccii.spice", "bias.spice", "biquad.spice")
    (folder / "cells.spice").write_text("".join((BUILD / "netlist" / name).read_text()
                                                for name in cells))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = os.environ | {"SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_resistors.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stderr[-2000:]
    found = printed(done.stdout)
    assert list(found) == ["out_noise_with_resistors_na"], done.stdout
    return found["out_noise_with_resistors_na"]


@pytest.fixture(scope="module")
def with_resistors(tmp_path_factory):
    return run_with_resistors(tmp_path_factory.mktemp("noise_resistors"))


def tool_biquad():
    """The tool's small-signal biquad at tt with its banks at the tool's code, as it predicts."""
    from himsi import biquad_model, circuit, conveyor, passives
    from himsi.trim import switch_ron

    case = conveyor.load_case(ROOT / "design" / "worked_case.toml")
    filt = passives.filter_passives(case.filter, circuit.RES_W)
    devices = circuit.load_json((BUILD / "size" / "fdccii.json").read_text())
    trim = json.loads((BUILD / "size" / "trim.json").read_text())
    corner = next(c for c in case.corners if c["name"] == "tt")
    resistors = biquad_model.resistor_values(filt)
    model = biquad_model.Biquad(conveyor.Tech(BUILD / "tables"), devices, case, corner, resistors)
    ron = switch_ron(model.model.tech, corner["tables"], trim["switches"]["C1_0"]["l"], 1,
                     corner["vdd"] / 2)
    model.set_bank(trim["banks"], trim["switches"], trim["codes"]["tt"]["code"], ron,
                   trim.get("wiring"))
    return model, devices, resistors


BOLTZMANN = 1.380649e-23
KELVIN_TT = 27 + 273.15
# the X node's capacitance that a voltage at X drives besides R: the Miller capacitor (about
# 1.9 pF, design review) and the pins
X_NODE_F = 2.0e-12
SHARE_TOLERANCE = 0.04


@pytest.fixture(scope="module")
def calculated():
    """Each resistor's noise power at OUT at tt (A^2 over 1 kHz to 1 MHz), worked out resistor
    by resistor; the paths to OUT are the tool's.

    A resistor R on an X pin puts 4kT/R into that pin; the X stage takes it and every Z copy of
    that side carries it on, so it reaches OUT by the path of its pin: U1.XA through ZA+ into the
    C1 node (band-pass), U1.XB through ZB- into N (high-pass) and U2.XA as IN2 (band-pass). U2's
    B side copies to GND only, so RXB and U2's B-side degeneration add nothing. Each pin's path
    is the tool's small-signal biquad driven with 1 A there, rather than the ideal responses of
    equation (4), from which the conveyors' copies and Miller current move the three paths by 2
    to 12 %. A degeneration half Rs puts 4kT Rs in series with its pair's source. The pairs'
    bodies sit on the centre tap, so that voltage reaches X multiplied by n = 1 + gmb/gm, and X
    drives R and the X node's capacitance with it. ngspice already counts the kit's two heads of
    each resistor, so only the body's part, (R - heads) / R, is added. The bias, replica and
    nulling resistors are left out (under 1 % of the resistors' power by the tool)."""
    from himsi import passives
    from himsi.biquad_model import SENSE_OHM
    from himsi.circuit import RES_W

    model, devices, resistors = tool_biquad()
    by_name = {dev.name: dev for dev in devices}
    kt4 = 4 * BOLTZMANN * KELVIN_TT
    heads = passives.res_value(passives.RES_DL, RES_W)

    # OUT per A into each X pin over the band, from the network's G and C stamped once
    net = model.network()
    pins = {"R1": ("U1", "A", "XA1"), "R2": ("U1", "B", "XB1"), "R3": ("U2", "A", "IN2")}
    freqs = np.logspace(3, 6, 121)
    y0 = net._stamp(0.0)[0]
    susceptance = (net._stamp(1 / (2 * math.pi))[0] - y0) / 1j
    drive = np.zeros((len(net.nodes), len(pins)), dtype=complex)
    for k, (_, _, pin) in enumerate(pins.values()):
        drive[net.nodes[pin], k] = 1.0
    gains = np.array([np.linalg.solve(y0 + 2j * math.pi * f * susceptance, drive)[net.nodes["OUT"]]
                      for f in freqs]) / SENSE_OHM

    def power(k, load_ohm=None):
        """Integral of |OUT per A into pin k|^2, times |1/R + jwC|^2 for a voltage at X."""
        values = np.abs(gains[:, k]) ** 2
        if load_ohm:
            values = values * np.abs(1 / load_ohm + 2j * math.pi * freqs * X_NODE_F) ** 2
        return float(np.trapezoid(values, freqs))

    parts = {}
    for k, (name, (conveyor, side, pin)) in enumerate(pins.items()):
        r_x = resistors[name]
        parts[name] = kt4 / r_x * power(k) * (1 - heads / r_x)
        pair = model.model.ops[f"M{side}1P"].values
        n = 1 + pair["gmb"] / pair["gm"]
        voltage = power(k, r_x)
        for half in ("1P", "1N", "2P", "2N"):
            dev = by_name[f"R{side}{half}"]
            r_s = passives.res_value(dev.l, dev.w)
            parts[f"{conveyor}.R{side}{half}"] = kt4 * r_s * n ** 2 * voltage * (1 - heads / r_s)
    return parts


def test_resistor_share_against_its_calculation(bench_noise, with_resistors, calculated):
    # both figures are rms, so the resistors' share is their difference in power
    measured = with_resistors ** 2 - bench_noise ** 2
    expected = sum(calculated.values()) * 1e18
    assert abs(measured / expected - 1) <= SHARE_TOLERANCE, (measured, expected)


CAUGHT = [("R1", 2), ("R1", 0), ("R2", 2), ("R2", 0), ("R3", 2), ("R3", 0), ("U1.RB1P", 2),
          ("U1.RB1P", 0), ("U1.RA1P", 2), ("U2.RA1P", 2)]
# a single degeneration half on an A side carries 4.4 to 4.9 % of the resistors' power, inside
# the calculation's own error (the tool's check below catches it)
MISSED = [("U1.RA1P", 0), ("U2.RA1P", 0)]


@pytest.mark.parametrize("name, count", CAUGHT + [
    pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason="a single A-side "
                 "degeneration half is inside the calculation's 4 %")) for case in MISSED])
def test_share_calculation_catches_a_resistor_counted_twice_or_not_at_all(
        bench_noise, with_resistors, calculated, name, count):
    measured = with_resistors ** 2 - bench_noise ** 2 + (count - 1) * calculated[name] * 1e18
    expected = sum(calculated.values()) * 1e18
    assert abs(measured / expected - 1) > SHARE_TOLERANCE


def tool_resistor_share():
    """{resistor: noise power at OUT, nA^2} at tt by the tool, the part of each body only."""
    from himsi import biquad_model, conveyor, passives
    from himsi.circuit import RES_W

    predicted = json.loads((BUILD / "size" / "biquad.json").read_text())["tt"]
    devices = json.loads((BUILD / "size" / "fdccii.json").read_text())["devices"]
    drawn = {dev["name"]: passives.res_value(dev["l"], dev["w"]) for dev in devices
             if dev["model"].startswith("sky130_fd_pr__res_xhigh_po")}
    filt = json.loads((BUILD / "size" / "filter.json").read_text())
    case = conveyor.load_case(ROOT / "design" / "worked_case.toml")
    drawn |= biquad_model.resistor_values(filt)
    heads = passives.res_value(passives.RES_DL, RES_W)
    shares = {}
    for label, share in predicted["noise_share"].items():
        name = label.split(".")[-1]
        if name in drawn:
            shares[label] = share * predicted["noise_na"] ** 2 * (1 - heads / drawn[name])
    assert len(shares) == 4 + 2 * 18, sorted(shares)
    return shares


TOOL_TOLERANCE = 0.025


def test_resistor_share_against_the_tool(bench_noise, with_resistors):
    measured = with_resistors ** 2 - bench_noise ** 2
    shares = tool_resistor_share()
    expected = sum(shares.values())
    assert abs(measured / expected - 1) <= TOOL_TOLERANCE, (measured, expected)
    # every resistor above the tolerance, counted twice or not at all, is caught
    for label, share in shares.items():
        if share > 1.1 * TOOL_TOLERANCE * expected:
            for count in (0, 2):
                assert abs((measured + (count - 1) * share) / expected - 1) > TOOL_TOLERANCE, label


def test_share_calculation_against_the_tool_by_resistor(calculated):
    shares = tool_resistor_share()
    for label, power in calculated.items():
        assert power * 1e18 == pytest.approx(shares[label], rel=0.05), label


def test_tool_noise_with_resistors_against_the_bench(with_resistors):
    predicted = json.loads((BUILD / "size" / "biquad.json").read_text())["tt"]["noise_na"]
    assert within(predicted, with_resistors)
    assert not within(predicted / 2, with_resistors)
    assert not within(predicted * 2, with_resistors)
