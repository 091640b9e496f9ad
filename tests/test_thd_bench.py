"""Tests of the biquad's THD bench: its post script on made-up records, and its transient on the
ideal banked biquad in ngspice."""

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
import checked  # noqa: E402
import trim_insert  # noqa: E402
from support import trim_fails, trim_figures, trim_post, write_table  # noqa: E402

POST = "thd_post.py"
HZ = 10e3
PERIOD = 1 / HZ
STEP = PERIOD / 1024
AMPLITUDE = 5e-6
SWING = 0.1125
TRIM = "trim_code = 25\ntrim_code_max = 63\ntrim_temp_search = 27\ntrim_temp_measure = 27\n"


def record(folder, tones=None, hz=HZ, step=STEP, end=3 * PERIOD, time=None, amplitude=AMPLITUDE,
           settling=None, log=""):
    """A table as the deck writes it, from 0 to end: the OUT current, a sine of amplitude at hz with
    {harmonic: fraction of the fundamental} added, and V(IN3); settling is added over the first
    period only."""
    folder.mkdir(parents=True, exist_ok=True)
    if time is None:
        time = step * np.arange(round(end / step) + 1)
    phase = 2 * math.pi * hz * time
    out = 3e-9 + amplitude * np.sin(phase)
    for k, fraction in (tones or {}).items():
        out = out + fraction * amplitude * np.sin(k * phase + 0.3 * k)
    if settling is not None:
        out = out + np.where(time < PERIOD, settling(time), 0.0)
    write_table(folder / "thd.txt", {"time": time, "i(vout)": out,
                                     "v(in3)": 2e-4 + SWING * np.sin(2 * math.pi * HZ * time)})
    (folder / "run.log").write_text("Circuit: * thd testbench\n" + TRIM + log)
    return folder


run = partial(trim_post, POST)
figures_of = partial(trim_figures, POST)
fails = partial(trim_fails, POST)


def test_one_percent_of_third_harmonic_reads_one_percent(tmp_path):
    got = figures_of(record(tmp_path, tones={3: 0.01}))
    # by hand: 0.05 uA over 5 uA
    assert got["thd_pct"] == pytest.approx(1.00, abs=1e-4)
    assert got["fundamental_ua"] == pytest.approx(5.0, abs=1e-5)
    assert (got["largest_harmonic"], got["largest_harmonic_pct"]) == (3, pytest.approx(1.00, abs=1e-4))
    assert got["c2_swing_mv"] == pytest.approx(112.5, abs=0.01)


def test_second_to_ninth_harmonics_count_and_the_tenth_does_not(tmp_path):
    got = figures_of(record(tmp_path, tones={2: 0.004, 5: 0.002, 9: 0.001, 10: 0.05}))
    assert got["thd_pct"] == pytest.approx(math.sqrt(0.4 ** 2 + 0.2 ** 2 + 0.1 ** 2), rel=1e-4)


@pytest.mark.parametrize("second, third, largest", [(0.003, 0.002, 2), (0.002, 0.003, 3)])
def test_largest_harmonic_in_either_order(tmp_path, second, third, largest):
    got = figures_of(record(tmp_path, tones={2: second, 3: third}))
    assert got["largest_harmonic"] == largest
    assert got["largest_harmonic_pct"] == pytest.approx(0.3, rel=1e-4)
    assert got["thd_pct"] == pytest.approx(math.hypot(0.3, 0.2), rel=1e-4)


def test_settling_period_is_left_out(tmp_path):
    # a decaying 300 kHz ring and a step over the first period do not reach the figures
    def ring(time):
        return 2e-6 * np.exp(-time / 5e-6) * np.sin(2 * math.pi * 300e3 * time) + 1e-6

    got = figures_of(record(tmp_path, tones={3: 0.01}, settling=ring))
    assert got["thd_pct"] == pytest.approx(1.00, abs=1e-4)


def test_pure_sine_reads_zero(tmp_path):
    assert figures_of(record(tmp_path))["thd_pct"] < 1e-6


# the record: whole periods after the first, a power of two of samples, on a fixed step

def test_record_that_is_not_coherent_fails(tmp_path):
    fails(record(tmp_path, end=3.5 * PERIOD), "not a whole number")


def test_record_one_sample_short_fails(tmp_path):
    time = STEP * np.arange(3 * 1024)
    fails(record(tmp_path, time=time), "not a whole number")


def test_record_one_sample_short_of_a_power_of_two_fails(tmp_path):
    fails(record(tmp_path, step=PERIOD / 1023), "2046 samples, not a power of two")


@pytest.mark.parametrize("error, ok", [(0.4e-6, True), (0.6e-6, False)])
def test_step_just_either_side_of_a_whole_record(tmp_path, error, ok):
    # the two periods may be off by 1e-3 of a step: 0.49e-6 of the record at 2048 samples
    folder = record(tmp_path, step=STEP * (1 + error))
    if ok:
        assert figures_of(folder)["thd_pct"] < 1e-3
    else:
        fails(folder, "not a whole number")


@pytest.mark.parametrize("shift, ok", [(0.9e-3, True), (1.1e-3, False)])
def test_uneven_step_just_either_side_of_its_limit(tmp_path, shift, ok):
    time = STEP * np.arange(3 * 1024 + 1)
    time[1500] += shift * STEP
    folder = record(tmp_path, time=time)
    if ok:
        assert figures_of(folder)["thd_pct"] < 1e-3
    else:
        fails(folder, "fixed rising step")


@pytest.mark.parametrize("per_period, phrase", [(256, None), (128, "fewer than 256"),
                                                (255, "fewer than 256"),
                                                (257, "not a power of two")])
def test_samples_a_period_either_side_of_their_limit(tmp_path, per_period, phrase):
    folder = record(tmp_path, step=PERIOD / per_period)
    if phrase is None:
        assert figures_of(folder)["thd_pct"] < 1e-3
    else:
        fails(folder, phrase)


@pytest.mark.parametrize("end, phrase", [(3 * PERIOD, None), (2 * PERIOD, "fewer than 2"),
                                         (PERIOD, "no record after 1 period of settling")])
def test_record_of_too_few_periods_fails(tmp_path, end, phrase):
    folder = record(tmp_path, end=end)
    if phrase is None:
        assert figures_of(folder)["thd_pct"] < 1e-3
    else:
        fails(folder, phrase)


def test_longer_record_gives_the_same_figures(tmp_path):
    got = figures_of(record(tmp_path, end=5 * PERIOD, tones={3: 0.01}))
    assert got["thd_pct"] == pytest.approx(1.00, abs=1e-4)
    assert got["fundamental_ua"] == pytest.approx(5.0, abs=1e-5)


# the fundamental: the largest tone, at 10 kHz, near 5 uA

@pytest.mark.parametrize("tones, ok", [({2: 0.9}, True), ({2: 1.1}, False)])
def test_largest_tone_must_be_at_10_khz_in_either_order(tmp_path, tones, ok):
    folder = record(tmp_path, tones=tones)
    if ok:
        assert figures_of(folder)["largest_harmonic"] == 2
    else:
        fails(folder, "largest tone of i(vout) is not at 10000 Hz")


def test_fundamental_off_10_khz_fails(tmp_path):
    fails(record(tmp_path, hz=20e3, amplitude=AMPLITUDE), "largest tone")


@pytest.mark.parametrize("hz", [10.01e3, 9.99e3])
def test_drive_slightly_off_10_khz_fails_by_its_leakage(tmp_path, hz):
    fails(record(tmp_path, hz=hz), "lies between its harmonics")


@pytest.mark.parametrize("level, ok", [(0.9e-4, True), (1.1e-4, False)])
def test_leakage_just_either_side_of_its_limit(tmp_path, level, ok):
    # 15 kHz falls between the first and second harmonics
    folder = record(tmp_path, tones={1.5: level})
    if ok:
        assert figures_of(folder)["leakage_pct"] == pytest.approx(level * 100, rel=1e-3)
    else:
        fails(folder, "lies between its harmonics")


@pytest.mark.parametrize("amplitude, ok", [(4.51e-6, True), (4.49e-6, False),
                                           (5.49e-6, True), (5.51e-6, False)])
def test_fundamental_just_either_side_of_its_limits(tmp_path, amplitude, ok):
    folder = record(tmp_path, amplitude=amplitude)
    if ok:
        assert figures_of(folder)["fundamental_ua"] == pytest.approx(amplitude * 1e6, rel=1e-6)
    else:
        fails(folder, "from the 5 uA drive")


# missing, garbled and refused runs

def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text(TRIM)
    fails(tmp_path, "no such file")


@pytest.mark.parametrize("damage, phrase", [
    ("nan", "i(vout) is nan"),
    ("word", "unparsed line"),
    ("short_row", "fields where the header names"),
    ("no_column", "no column i(vout)"),
    ("complex", "must be real"),
])
def test_garbled_table_fails(tmp_path, damage, phrase):
    path = record(tmp_path) / "thd.txt"
    lines = path.read_text().splitlines()
    if damage == "nan":
        words = lines[2000].split()
        words[1] = "nan"
        lines[2000] = " ".join(words)
    elif damage == "word":
        lines[2000] = lines[2000].replace("e-", "x-", 1)
    elif damage == "short_row":
        lines[2000] = " ".join(lines[2000].split()[:2])
    elif damage == "no_column":
        lines = [" ".join(line.split()[:1] + line.split()[2:]) for line in lines]
    else:
        # a second i(vout) column is read as the imaginary part
        lines = [" ".join(line.split()[:2] + line.split()[1:]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, phrase)


def test_run_with_an_analysis_off_the_working_state_fails(tmp_path):
    folder = record(tmp_path, log="bench_state_failed after tran 97.65625n 300u\n")
    fails(folder, "tran 97.65625n 300u found no operating point on the working state")


def test_run_at_another_temperature_than_the_corners_fails(tmp_path):
    fails(record(tmp_path), "not at the corner's 85 C", temp="85")


# the bench's transient on the ideal banked biquad

def bench_lines():
    """The THD bench's drive, working state and lines after the trim search, from its schematic."""
    text = (ROOT / "benches" / "thd.sch").read_text()
    drive = re.search(r"name=IIN3 value=\"([^\"]+)\"", text)[1]
    state = re.search(r"(?m)^\*@state .*$", text)[0]
    control = text[text.index("*@trim_search\n") + len("*@trim_search\n"):text.index('.endc"}')]
    return drive, state, control


def simulate_ideal(folder, cubic=0.0, drive=None):
    """ngspice's log of the ideal banked biquad at 85 C with the THD bench's drive (or another),
    state and transient, its OUT copy given cubic times the cube of U2's X current."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    bench_drive, state, control = bench_lines()
    text = (CASES / "biquad_trim_ideal.spice").read_text()
    # the bench's names for the ideal deck's nodes
    for old, new in (("c2n", "in3"), ("u2xa", "in2"), ("n", "in1")):
        text = re.sub(rf"(?<=\s){old}(?=\s)", new, text)
    text = text.replace("IIN3 0 in3 dc 0 ac 0", f"IIN3 0 in3 {drive or bench_drive}")
    text = text.replace("FAP2 0 ZAP2 VXA 1", f"BAP2 0 ZAP2 I = I(VXA) + {cubic:g} * I(VXA) * I(VXA) * I(VXA)")
    for old, new in (("x1.c1n", "c1n"), ("x1.xa1", "u1xa"), ("x1.xb1", "u1xb"), ("x1.xb2", "u2xb")):
        state = state.replace(f"v({old})", f"v({new})")
    text = re.sub(r"(?m)^\*@state .*$", lambda _: state, text)
    head = text[:text.index("*@trim_search\n") + len("*@trim_search\n")]
    deck = folder / "thd.spice"
    deck.write_text(head + control + ".endc\n.end\n")
    deck.write_text(checked.checked(trim_insert.insert(deck.read_text(), 6, 250e3), [deck]))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-1000:]
    (folder / "run.log").write_text(done.stdout)
    return done.stdout


def run_ideal(folder, cubic=0.0):
    log = simulate_ideal(folder, cubic)
    code, got, err = run(folder, temp="85")
    assert code == 0, err
    return got, log


def test_linear_ideal_biquad_reads_no_distortion(tmp_path):
    got, log = run_ideal(tmp_path)
    assert "bench_state_retry after tran" not in log
    assert got["thd_pct"] < 1e-3
    # the low-pass gain at 10 kHz is 1 within 3e-6, and the C2 node swings by R3 times 5 uA
    assert got["fundamental_ua"] == pytest.approx(5.0, rel=1e-3)
    assert got["c2_swing_mv"] == pytest.approx(22.5e3 * 5e-6 * 1e3, rel=2e-3)


def test_ideal_biquad_with_a_cubic_copy_reads_the_hand_thd(tmp_path):
    # i + k i^3 with k A^2 / 4 = 0.01 at A = 5 uA: the third harmonic is 0.01 A against a
    # fundamental of 1.03 A, 0.971 %
    k = 0.04 / AMPLITUDE ** 2
    got, _ = run_ideal(tmp_path, cubic=k)
    assert got["thd_pct"] == pytest.approx(1 / 1.03, rel=2e-3)
    assert got["largest_harmonic"] == 3
    assert got["fundamental_ua"] == pytest.approx(5.15, rel=2e-3)


# The state holds each filter node inside the rails (0.9 V) over the record, with the middle of its
# swing within 0.2 V of GND. On the ideal biquad V(IN3) is 22.5 kOhm times the drive below f0.

@pytest.mark.parametrize("peak, failed", [("38u", None), ("42u", "tran")])
def test_a_filter_node_swinging_past_a_rail_is_refused(tmp_path, peak, failed):
    log = simulate_ideal(tmp_path, drive=f"0 ac 0 sin(0 {peak} 10k)")
    assert ("bench_state_failed after tran" in log) == (failed == "tran")
    assert "bench_state_failed after op" not in log


@pytest.mark.parametrize("offset, failed", [("8.5u", False), ("9.5u", True)])
def test_a_swing_off_ground_is_refused_and_one_near_it_passes(tmp_path, offset, failed):
    # 191 mV and 214 mV of offset under a swing of 112.5 mV: the first reaches 304 mV, and only
    # the middle of the swing counts
    log = simulate_ideal(tmp_path, drive=f"{offset} ac 0 sin({offset} 5u 10k)")
    assert ("bench_state_failed" in log) == failed
    if not failed:
        assert "bench_state_retry" not in log
        code, got, err = run(tmp_path, temp="85")
        assert code == 0, err
        assert got["c2_swing_mv"] == pytest.approx(112.5, rel=2e-3)
