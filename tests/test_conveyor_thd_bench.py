"""Tests of the conveyor THD bench: its post script on synthesized records, and the bench on the ideal stand-in."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "benches"))
from support import netlist_benches, printed, run_on_stand_in, run_post, stand_in_cells, write_table  # noqa: E402

POST = "conveyor_thd_post.py"
HZ = 10e3
START = 100e-6
STEP = 0.1e-6
VDD = 0.81


def record(folder, periods=2.0, step=STEP, tones=None, hz=HZ, time=None, offset=0.01):
    """A record of V(XA) as the deck writes it: a sine at hz with {harmonic: amplitude} added."""
    tones = {1: 0.2} if tones is None else tones
    if time is None:
        time = START + step * np.arange(round(periods / hz / step) + 1)
    phase = 2 * math.pi * hz * (time - START)
    volts = offset + sum(amplitude * np.sin(k * phase + 0.3 * k) for k, amplitude in tones.items())
    write_table(folder / "conveyor_thd.txt", {"time": time, "v(xa)": volts, "v(y2)": 0.2 * np.sin(phase),
                                              "v(vdd)": np.full_like(time, VDD),
                                              "v(vss)": np.full_like(time, -VDD)})
    (folder / "run.log").write_text("Circuit: * conveyor_thd testbench\nNo. of Data Rows : 2001\n")
    return folder


def thd_of(folder):
    code, out, err = run_post(POST, folder)
    assert code == 0, err
    return printed(out)["thd_xa_pct"]


def fails(folder, phrase):
    code, out, err = run_post(POST, folder)
    assert code != 0
    assert " = " not in out, out
    assert phrase in err, err


def test_known_harmonics_give_known_thd(tmp_path):
    # the tenth harmonic lies outside 2 to 9 and must not count
    tones = {1: 0.2, 2: 0.002, 3: 0.0005, 9: 0.0001, 10: 0.001}
    want = math.sqrt(0.002 ** 2 + 0.0005 ** 2 + 0.0001 ** 2) / 0.2 * 100
    assert thd_of(record(tmp_path, tones=tones)) == pytest.approx(want, rel=1e-5)


def test_longer_record_gives_the_same_thd(tmp_path):
    tones = {1: 0.2, 3: 0.004}
    assert thd_of(record(tmp_path, periods=5, tones=tones)) == pytest.approx(2.0, rel=1e-5)


def test_pure_sine_reads_zero(tmp_path):
    assert thd_of(record(tmp_path)) < 1e-6


def test_missing_record_fails(tmp_path):
    fails(tmp_path, "no such file")


def test_missing_column_fails(tmp_path):
    path = record(tmp_path) / "conveyor_thd.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:1] + line.split()[2:]) for line in lines) + "\n")
    fails(tmp_path, "no column v(xa)")


def test_short_record_fails(tmp_path):
    fails(record(tmp_path, periods=1), "fewer than 2")


def test_broken_period_fails(tmp_path):
    fails(record(tmp_path, periods=2.5), "not a whole number")


def test_coarse_step_fails(tmp_path):
    fails(record(tmp_path, step=2.5e-6), "fewer than 64")


def test_uneven_step_fails(tmp_path):
    time = START + STEP * np.arange(2001)
    time[500] += 0.3 * STEP
    fails(record(tmp_path, time=time), "fixed rising step")


def test_wrong_fundamental_fails(tmp_path):
    fails(record(tmp_path, periods=4, hz=20e3, tones={1: 0.2}), "largest tone")


def test_nan_fails(tmp_path):
    path = record(tmp_path) / "conveyor_thd.txt"
    lines = path.read_text().splitlines()
    words = lines[700].split()
    words[1] = "nan"
    lines[700] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, "v(xa) is nan")


# V(XA) must stay within the rails (0.3 V of slack for a junction): a record outside them is of
# a state the chip cannot reach

def test_record_just_inside_the_rails_passes(tmp_path):
    # peaks of 1.109 V and -1.109 V, 0.299 V past the rails of 0.81 V
    assert thd_of(record(tmp_path, tones={1: 1.099})) < 1e-6
    assert thd_of(record(tmp_path, tones={1: 1.089}, offset=-0.02)) < 1e-6


def test_record_just_above_vdd_fails(tmp_path):
    # a peak of 1.111 V
    fails(record(tmp_path, tones={1: 1.101}), "above VDD")


def test_record_just_below_vss_fails(tmp_path):
    # a trough of -1.111 V while the peak stays at 1.071 V
    fails(record(tmp_path, tones={1: 1.091}, offset=-0.02), "below VSS")


def test_the_first_sample_outside_is_named_in_either_order(tmp_path):
    for first, second in ((-1.2, -1.9), (-1.9, -1.2)):
        path = record(tmp_path) / "conveyor_thd.txt"
        lines = path.read_text().splitlines()
        for row, value in ((900, first), (1200, second)):
            words = lines[row].split()
            words[1] = str(value)
            lines[row] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
        fails(tmp_path, f"v(xa) = {first:.4g} V at {START + STEP * 899:.4g} s is below VSS")


def test_missing_rail_column_fails(tmp_path):
    path = record(tmp_path) / "conveyor_thd.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    fails(tmp_path, "no column v(vss)")


# the bench on the ideal stand-in

@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    cells = stand_in_cells(tmp_path_factory.mktemp("cells"))
    return netlist_benches(tmp_path_factory.mktemp("decks"), cells) / "conveyor_thd.spice"


def test_stand_in_thd_matches_closed_form(deck, tmp_path):
    # V(XA) = u + a2 u^2 + a3 u^3 with u = -0.2 sin(wt) from Y2
    a2, a3, peak = 0.05, -0.2, 0.2
    first = peak + 0.75 * a3 * peak ** 3
    second, third = a2 * peak ** 2 / 2, a3 * peak ** 3 / 4
    want = math.hypot(second, third) / abs(first) * 100
    assert thd_of(run_on_stand_in(deck, tmp_path, a2=a2, a3=a3)) == pytest.approx(want, rel=5e-3)


def test_linear_stand_in_reads_near_zero(deck, tmp_path):
    assert thd_of(run_on_stand_in(deck, tmp_path)) < 1e-3
