"""Tests of the biquad's stability bench: its post script on made-up kick records, and the
bench's kick on a parallel RLC tank in ngspice."""

import math
import re
import shutil
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))
import stability_post  # noqa: E402
from support import trim_fails, trim_figures, trim_post, write_table  # noqa: E402

POST = "stability_post.py"
STEP = 0.25e-9
END = 600e-9
KICK = 5e-9
START_V = 1.2e-3
NOISE_V = 2e-6
TRIM = "trim_code = 25\ntrim_code_max = 63\ntrim_temp_search = 27\ntrim_temp_measure = 27\n"


def ringing(time, mhz, q, volts, phase=0.3):
    """A mode that rings at mhz with quality factor q from the kick on, volts at the kick."""
    omega = 2 * math.pi * mhz * 1e6
    size = omega / math.sqrt(1 - 1 / (4 * q * q))
    sigma = -size / (2 * q)
    after = np.clip(time - KICK, 0, None)
    return np.where(time >= KICK, volts * np.exp(sigma * after) * np.cos(omega * after + phase), 0.0)


def record(folder, modes=((15.8, 4, 2e-3),), noise=NOISE_V, time=None, values=None, log=""):
    """A table as the deck writes it: V(IN1) from its starting value, with the modes given as
    (MHz, Q, volts at the kick) and a little white noise."""
    folder.mkdir(parents=True, exist_ok=True)
    if time is None:
        time = STEP * np.arange(round(END / STEP) + 1)
    if values is None:
        values = START_V + sum(ringing(time, *mode) for mode in modes)
        values = values + noise * np.random.default_rng(7).standard_normal(len(time))
    write_table(folder / "stability.txt", {"time": time, "v(in1)": values})
    (folder / "run.log").write_text("Circuit: * stability testbench\n" + TRIM + log)
    return folder


run = partial(trim_post, POST)
figures_of = partial(trim_figures, POST)
fails = partial(trim_fails, POST)


# modes of known frequency and Q

@pytest.mark.parametrize("mhz, q", [(8.0, 0.8), (15.8, 4.0), (22.8, 1.57), (13.3, -50.0)])
def test_a_mode_of_known_frequency_and_q_reads_back(tmp_path, mhz, q):
    got = figures_of(record(tmp_path, modes=((mhz, q, 2e-3),)))
    assert got["mode_mhz"] == pytest.approx(mhz, rel=0.005)
    assert got["mode_q"] == pytest.approx(q, rel=0.02)


@pytest.mark.parametrize("modes, mhz, q", [
    (((12.0, 2.0, 2e-3), (30.0, 6.0, 0.6e-3)), 30.0, 6.0),
    (((30.0, 6.0, 2e-3), (12.0, 2.0, 0.6e-3)), 30.0, 6.0),
    (((12.0, 6.0, 2e-3), (30.0, 2.0, 0.6e-3)), 12.0, 6.0),
    (((30.0, 2.0, 2e-3), (12.0, 6.0, 0.6e-3)), 12.0, 6.0),
    # a growing mode is less damped than any decaying one, whatever the size of their Q
    (((13.0, -20.0, 0.6e-3), (25.0, 5.0, 2e-3)), 13.0, -20.0),
    (((25.0, 5.0, 0.6e-3), (13.0, -20.0, 2e-3)), 13.0, -20.0),
])
def test_the_less_damped_of_two_modes_is_taken_in_either_order(tmp_path, modes, mhz, q):
    got = figures_of(record(tmp_path, modes=modes))
    assert got["mode_mhz"] == pytest.approx(mhz, rel=0.005)
    assert got["mode_q"] == pytest.approx(q, rel=0.02)


@pytest.mark.parametrize("mhz, found", [(2.1, True), (1.9, False), (79.0, True), (81.0, False)])
def test_a_mode_just_either_side_of_the_band(tmp_path, mhz, found):
    folder = record(tmp_path, modes=((mhz, 4.0, 2e-3),), noise=0)
    if found:
        assert figures_of(folder)["mode_mhz"] == pytest.approx(mhz, rel=0.005)
    else:
        fails(folder, "no mode between 2 and 80 MHz")


# the window: from 21 ns, until V(IN1) moves 20 mV from its start

@pytest.mark.parametrize("swing, samples", [(0.0199, 1159), (0.0201, 358)])
def test_the_window_ends_before_a_swing_just_past_20_mv(tmp_path, swing, samples):
    time = STEP * np.arange(2401)
    node = np.full(len(time), START_V)
    # 200 ns is sample 800, so a window cut there ends at 199.5 ns on the grid from 21 ns
    node[800] += swing
    assert len(stability_post.window(time, node, tmp_path)) == samples


def test_a_growing_mode_is_fitted_before_it_runs_away(tmp_path):
    time = STEP * np.arange(2401)
    values = START_V + ringing(time, 13.3, -8.0, 4e-3)
    # the record's tail as a circuit that has left its linear range, which the fit must not see
    moved = np.flatnonzero(np.abs(values - START_V) > 0.02)
    assert 200e-9 < time[moved[0]] < 500e-9
    values[moved[0]:] = np.clip(values[moved[0]:], -0.05, 0.03)
    got = figures_of(record(tmp_path, time=time, values=values))
    assert got["mode_mhz"] == pytest.approx(13.3, rel=0.005)
    assert got["mode_q"] == pytest.approx(-8.0, rel=0.02)


def passes_or_fails(folder, ok, phrase):
    """A record just inside a limit reads the Q 4 mode; one just past it fails with phrase."""
    if ok:
        assert figures_of(folder)["mode_q"] == pytest.approx(4.0, rel=0.02)
    else:
        fails(folder, phrase)


@pytest.mark.parametrize("end, ok", [(120.5e-9, True), (120e-9, False)])
def test_a_record_just_either_side_of_200_samples(tmp_path, end, ok):
    folder = record(tmp_path, time=STEP * np.arange(round(end / STEP) + 1))
    passes_or_fails(folder, ok, "199 samples of 0.5 ns to fit, fewer than 200 (the record ends at 120 ns)")


def test_a_swing_of_20_mv_early_in_the_record_leaves_too_few_samples(tmp_path):
    time = STEP * np.arange(2401)
    values = START_V + ringing(time, 15.8, 4.0, 2e-3)
    values[400] += 0.03
    fails(record(tmp_path, time=time, values=values), "V(IN1) moves 20 mV from its start at 100 ns")


@pytest.mark.parametrize("first, ok", [(4.75e-9, True), (5e-9, False)])
def test_a_record_that_starts_just_either_side_of_the_kick(tmp_path, first, ok):
    folder = record(tmp_path, time=first + STEP * np.arange(round((END - first) / STEP) + 1))
    passes_or_fails(folder, ok, "the record starts at 5 ns, not before the kick at 5 ns")


@pytest.mark.parametrize("step, ok", [(0.5e-9, True), (0.51e-9, False)])
def test_a_record_step_just_either_side_of_the_grid(tmp_path, step, ok):
    folder = record(tmp_path, time=step * np.arange(round(END / step) + 1))
    passes_or_fails(folder, ok, "a step of 0.51 ns in the fitted part, more than 0.5 ns")


# agreement between the orders

POLE = complex(-1.2e7, 2 * math.pi * 15.8e6)


@pytest.mark.parametrize("offset, count", [(0.029, 1), (0.031, 0)])
def test_orders_agree_just_inside_3_percent_in_frequency(offset, count):
    other = complex(POLE.real, POLE.imag * (1 + offset))
    found = {8: [POLE], 10: [POLE], 12: [other], 14: [], 16: []}
    assert len(stability_post.agreed(found)) == count


@pytest.mark.parametrize("offset, count", [(0.9e6, 1), (1.1e6, 0)])
def test_orders_agree_just_inside_10_percent_and_1_per_us_in_decay(offset, count):
    other = complex(POLE.real * 1.1 - offset, POLE.imag)
    found = {8: [POLE], 10: [POLE], 12: [other], 14: [], 16: []}
    assert len(stability_post.agreed(found)) == count


def test_two_orders_of_five_are_not_enough():
    assert stability_post.agreed({8: [POLE], 10: [POLE], 12: [], 14: [], 16: []}) == []
    assert len(stability_post.agreed({8: [POLE], 10: [], 12: [POLE], 14: [], 16: [POLE]})) == 1


def test_noise_alone_is_refused(tmp_path):
    folder = record(tmp_path, modes=(), noise=1e-4)
    code, got, err = run(folder)
    assert code == 1 and got == {}, err
    assert "do not agree" in err or "no mode" in err, err


def test_a_ring_that_drifts_in_frequency_is_refused(tmp_path):
    # 10 MHz rising to 30 MHz over the record: each order fits its own poles
    time = STEP * np.arange(2401)
    phase = 2 * math.pi * (10e6 * time + 0.5 * 20e6 / END * time * time)
    values = START_V + np.where(time > KICK, 2e-3 * np.cos(phase), 0.0)
    fails(record(tmp_path, time=time, values=values), "do not agree on a pole in 3 orders or more")


def test_a_quiet_node_is_refused(tmp_path):
    fails(record(tmp_path, modes=(), noise=0), "no mode between 2 and 80 MHz")


# missing, garbled and refused runs

def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text(TRIM)
    fails(tmp_path, "no such file")


@pytest.mark.parametrize("damage, phrase", [
    ("nan", "v(in1) is nan"),
    ("word", "unparsed line"),
    ("short_row", "fields where the header names"),
    ("no_column", "no column v(in1)"),
    ("complex", "must be real"),
    ("swapped", "time is not rising"),
    ("repeated", "time is not rising"),
    ("one_row", "time is not rising"),
    ("empty", "empty"),
])
def test_garbled_table_fails(tmp_path, damage, phrase):
    path = record(tmp_path) / "stability.txt"
    lines = path.read_text().splitlines()
    if damage == "nan":
        lines[900] = lines[900].split()[0] + " nan"
    elif damage == "word":
        lines[900] = lines[900].replace("e-", "x-", 1)
    elif damage == "short_row":
        lines[900] = lines[900].split()[0]
    elif damage == "no_column":
        lines = [line.split()[0] for line in lines]
    elif damage == "complex":
        lines = [line + " " + line.split()[1] for line in lines]
    elif damage == "swapped":
        lines[900], lines[901] = lines[901], lines[900]
    elif damage == "repeated":
        lines[901] = lines[900]
    elif damage == "one_row":
        lines = lines[:2]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, phrase)


def test_run_with_an_analysis_off_the_working_state_fails(tmp_path):
    folder = record(tmp_path, log="bench_state_failed after tran 0.25n 600n 0 0.1n\n")
    fails(folder, "tran 0.25n 600n 0 0.1n found no operating point on the working state")


def test_run_at_another_temperature_than_the_corners_fails(tmp_path):
    fails(record(tmp_path), "not at the corner's 85 C", temp="85")


# the bench's kick on a parallel RLC tank

def bench_kick():
    """The IN1 drive and the lines from the transient on, from the bench's schematic."""
    text = (ROOT / "benches" / "stability.sch").read_text()
    drive = re.search(r"name=IIN1 value=\"([^\"]+)\"", text)[1]
    control = text[text.index("*@checked tran"):text.index('.endc"}')]
    return drive, control.replace("*@checked ", "", 1)


def test_the_bench_drive_is_a_1_ns_kick_of_2_ua_and_a_fine_record():
    drive, control = bench_kick()
    pulse = re.search(r"pulse\(([^)]*)\)", drive)[1].split()
    assert pulse[:6] == ["0", "2u", "5n", "0.1n", "0.1n", "0.9n"]
    tran = control.splitlines()[0].split()
    assert tran[0] == "tran" and tran[2] == "600n"
    assert float(tran[1].rstrip("n")) <= 0.25 and float(tran[4].rstrip("n")) <= 0.25


def test_kicked_tank_reads_its_hand_frequency_and_q(tmp_path):
    # 10 MHz and Q 3 by hand: L = 1 / (w0^2 C), R = Q sqrt(L / C); the ringing is at
    # w0 sqrt(1 - 1 / (4 Q^2)), 9.860 MHz
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    f0, q, capacitance = 10e6, 3.0, 1e-12
    omega = 2 * math.pi * f0
    inductance = 1 / (omega * omega * capacitance)
    resistance = q * math.sqrt(inductance / capacitance)
    drive, control = bench_kick()
    deck = "\n".join([
        "* kicked tank", f"IIN1 0 in1 {drive}", f"R1 in1 0 {resistance:.6g}",
        f"L1 in1 0 {inductance:.6g}", f"C1 in1 0 {capacitance:.6g}",
        ".control", "set wr_singlescale", "set wr_vecnames", control.rstrip(), ".endc", ".end"])
    (tmp_path / "tank.spice").write_text(deck + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", "tank.spice"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-1000:]
    (tmp_path / "run.log").write_text(TRIM + done.stdout)
    got = figures_of(tmp_path)
    assert got["mode_mhz"] == pytest.approx(f0 / 1e6 * math.sqrt(1 - 1 / (4 * q * q)), rel=0.03)
    assert got["mode_q"] == pytest.approx(q, rel=0.03)
