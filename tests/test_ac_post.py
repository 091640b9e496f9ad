"""Tests of the biquad ac bench's post script: made-up tables, and the ideal biquad in ngspice."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "benches"))
from support import printed, run_post, write_table  # noqa: E402

POST = "ac_post.py"
CASES = Path(__file__).resolve().parent / "cases" / "benches"
IDEAL = CASES / "biquad_ideal.spice"
TRIMMED = CASES / "biquad_trim_ideal.spice"
INSERT = Path(__file__).resolve().parents[1] / "benches" / "trim_insert.py"
CHECKED = Path(__file__).resolve().parents[1] / "benches" / "checked.py"
GOOD_TRIM = {"trim_code": "24", "trim_code_max": "63", "trim_temp_search": "27",
             "trim_temp_measure": "27"}


def sweep(low=100.0, high=5e6, per_decade=50):
    steps = math.floor(per_decade * math.log10(high / low) + 1e-6)
    return np.logspace(math.log10(low), math.log10(high), steps + 1)


def responses(freq, f0, q):
    """HP, inverting BP and inverting LP of equation (4) of the plan, per A in."""
    s = 1j * freq / f0
    den = s * s + s / q + 1
    return {"hp": s * s / den, "bp": -(s / q) / den, "lp": -1 / den}


def write_log(folder, trim=None, extra=""):
    """The lines that the trim search prints into the run's log."""
    lines = [f"{name} = {value}" for name, value in (GOOD_TRIM if trim is None else trim).items()]
    (folder / "run.log").write_text("Circuit: * ac testbench\n" + "\n".join(lines) + "\n" + extra)


def write_case(folder, freq=None, f0=250e3, q=0.7071, edit=None):
    freq = sweep() if freq is None else freq
    folder.mkdir(parents=True, exist_ok=True)
    write_log(folder)
    for drive, name in (("hp", "ac_in1.txt"), ("bp", "ac_in2.txt"), ("lp", "ac_in3.txt")):
        h = responses(freq, f0, q)[drive]
        # U2.XB moves with the C2 node: a made-up 1 kOhm times the low-pass, with 1 dB of rise
        xb = 1e3 * responses(freq, f0, q)["lp"] * (1 + 0.122 * freq / (freq + 5e6))
        columns = {"frequency": freq, "i(vout)": h, "xb": xb}
        if edit:
            edit(drive, columns)
        write_table(folder / name, columns)
    return folder


def run(folder, temp="27"):
    env = {"SIGNOFF_TEMP": temp} if temp is not None else {"SIGNOFF_TEMP": ""}
    code, out, err = run_post(POST, folder, env)
    return code, printed(out), err


def test_made_up_biquad_gives_its_f0_and_q(tmp_path):
    code, got, err = run(write_case(tmp_path, f0=231e3, q=0.9))
    assert code == 0, err
    assert got["lp_f0_khz"] == pytest.approx(231, rel=0.003)
    assert got["bp_q"] == pytest.approx(0.9, rel=0.003)
    assert got["bp_centre_khz"] == pytest.approx(231, rel=0.003)
    assert got["bp_peak_db"] == pytest.approx(0, abs=0.01)
    # |LP| at 10 kHz of a 231 kHz, Q 0.9 pole pair, by hand
    x = 10 / 231
    assert got["lp_gain_10k_db"] == pytest.approx(-10 * math.log10((1 - x * x) ** 2 + (x / 0.9) ** 2),
                                                  abs=1e-4)
    y = 2500 / 231
    assert got["hp_gain_2p5meg_db"] == pytest.approx(
        20 * math.log10(y * y / math.hypot(1 - y * y, y / 0.9)), abs=1e-3)


@pytest.mark.parametrize("low, high", [(101.0, 5e6), (100.0, 4.99e6)])
def test_sweep_just_short_fails(tmp_path, low, high):
    code, _, err = run(write_case(tmp_path, freq=sweep(low, high)))
    assert code == 1 and "must cover 100 to 5e+06 Hz" in err


@pytest.mark.parametrize("per_decade, ok", [(49, False), (50, True)])
def test_points_a_decade(tmp_path, per_decade, ok):
    code, _, err = run(write_case(tmp_path, freq=sweep(per_decade=per_decade)))
    assert (code == 0) == ok, err
    if not ok:
        assert "fewer than 50 a decade" in err


@pytest.mark.parametrize("f0, ok", [(5.05e6, False), (4.95e6, True)])
def test_low_pass_turning_90_degrees_just_past_the_sweep_fails(tmp_path, f0, ok):
    def late(drive, columns):
        if drive == "lp":
            columns["i(vout)"] = responses(columns["frequency"], f0, 0.7071)["lp"]
    code, got, err = run(write_case(tmp_path, edit=late))
    assert (code == 0) == ok, err
    if ok:
        assert got["lp_f0_khz"] == pytest.approx(4950, rel=0.003)
    else:
        assert "90 degree turn" in err


def test_low_pass_that_never_turns_90_degrees_fails(tmp_path):
    def first_order(drive, columns):
        if drive == "lp":
            columns["i(vout)"] = -1 / (1 + 1j * columns["frequency"] / 250e3)
    code, _, err = run(write_case(tmp_path, edit=first_order))
    assert code == 1 and "90 degree turn" in err


@pytest.mark.parametrize("q, ok", [(0.04963, False), (0.050634, True)])
def test_band_pass_wider_than_the_sweep_fails(tmp_path, q, ok):
    # at 250 kHz these Q put the upper -3 dB point at 5.05 and 4.95 MHz, about the 5 MHz end
    code, got, err = run(write_case(tmp_path, q=q))
    assert (code == 0) == ok, err
    if ok:
        assert got["bp_q"] == pytest.approx(q, rel=0.003)
    else:
        assert "upper -3 dB point" in err


def test_band_pass_peak_at_the_end_fails(tmp_path):
    def rising(drive, columns):
        if drive == "bp":
            columns["i(vout)"] = columns["i(vout)"] * columns["frequency"] / 1e3
    code, _, err = run(write_case(tmp_path, edit=rising))
    assert code == 1 and "peak lies at the end" in err


@pytest.mark.parametrize("spur_hz", [20e3, 3e6])
def test_band_pass_peak_is_the_greatest_either_side_of_a_spur(tmp_path, spur_hz):
    def spur(drive, columns):
        if drive == "bp":
            freq = columns["frequency"]
            k = int(np.argmin(abs(freq - spur_hz)))
            columns["i(vout)"] = columns["i(vout)"].copy()
            columns["i(vout)"][k] = 0.9
    code, got, err = run(write_case(tmp_path, edit=spur))
    assert code == 0, err
    assert got["bp_peak_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("rise_hz", [2e6, 3e6])
def test_band_pass_edges_are_the_crossings_nearest_the_peak(tmp_path, rise_hz):
    # above a notch the response rises back past -3 dB before the end of the sweep; the upper
    # edge is still the first crossing above the peak
    def rise(drive, columns):
        if drive == "bp":
            freq = columns["frequency"]
            columns["i(vout)"] = np.where(freq > rise_hz, -0.9, columns["i(vout)"])
    code, got, err = run(write_case(tmp_path, edit=rise))
    assert code == 0, err
    assert got["bp_q"] == pytest.approx(0.7071, rel=0.01)
    assert got["bp_centre_khz"] == pytest.approx(250, rel=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "real"])
def test_missing_or_garbled_table_fails(tmp_path, damage):
    folder = write_case(tmp_path)
    path = folder / "ac_in2.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        freq = sweep()
        write_table(path, {"frequency": freq, "i(vout)": np.abs(responses(freq, 250e3, 0.7)["bp"]),
                           "xb": np.ones(len(freq)) + 0j})
    code, got, err = run(folder)
    assert code == 1 and got == {}
    assert {"missing": "no such file", "garbled": "unparsed line",
            "real": "not complex"}[damage] in err


def _ideal(tmp_path, r3):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / IDEAL.name
    deck.write_text(re.sub(r"r3=\S+", f"r3={r3}", IDEAL.read_text(), count=1))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    # the ideal biquad has no trim, so its log gets a search's lines as a trimmed run's would
    write_log(tmp_path)
    return run(tmp_path)


def test_ideal_biquad_by_hand(tmp_path):
    # f0 = 1 / (2 pi 22.5k sqrt(20p 40p)) = 250.09 kHz, Q = sqrt(C1 / C2) = 0.7071
    code, got, err = _ideal(tmp_path, "22.5k")
    assert code == 0, err
    f0 = 1 / (2 * math.pi * 22.5e3 * math.sqrt(20e-12 * 40e-12))
    assert got["lp_f0_khz"] * 1e3 == pytest.approx(f0, rel=0.005)
    assert got["bp_q"] == pytest.approx(math.sqrt(0.5), rel=0.005)
    for figure in ("lp_gain_10k_db", "bp_peak_db", "hp_gain_2p5meg_db"):
        assert abs(got[figure]) < 0.3, figure


def test_ideal_biquad_with_r3_doubled(tmp_path):
    code, got, err = _ideal(tmp_path, "45k")
    assert code == 0, err
    assert got["bp_q"] == pytest.approx(math.sqrt(0.5) / 2, rel=0.005)


# the trim search's lines in the run's log

@pytest.mark.parametrize("name, value, ok", [
    ("trim_temp_search", "27", True), ("trim_temp_search", "26.9", False),
    ("trim_temp_search", "27.1", False), ("trim_temp_measure", "-40", False),
    ("trim_code", "1", True), ("trim_code", "62", True), ("trim_code", "24.5", False),
    ("trim_code", "x", False)])
def test_trim_lines_just_either_side_of_their_limits(tmp_path, name, value, ok):
    folder = write_case(tmp_path)
    write_log(folder, GOOD_TRIM | {name: value})
    code, got, err = run(folder)
    assert (code == 0) == ok, err
    if not ok:
        assert got == {}


@pytest.mark.parametrize("trim_code, top, margin", [
    (0, 63, 0), (63, 63, 0), (1, 63, 1), (62, 63, 1), (5, 63, 5), (58, 63, 5), (24, 63, 24),
    (39, 63, 24), (31, 63, 31), (32, 63, 31), (0, 1, 0), (1, 1, 0), (31, 31, 0)])
def test_margin_counts_the_codes_to_the_nearer_end(tmp_path, trim_code, top, margin):
    folder = write_case(tmp_path, f0=231e3, q=0.9)
    write_log(folder, GOOD_TRIM | {"trim_code": str(trim_code), "trim_code_max": str(top)})
    code, got, err = run(folder)
    assert code == 0, err
    assert got["trim_margin_codes"] == margin
    # an end code prints every figure, as any other code does
    assert got["lp_f0_khz"] == pytest.approx(231, rel=0.003)
    assert got["bp_q"] == pytest.approx(0.9, rel=0.003)
    assert set(got) == {"trim_margin_codes", "lp_f0_khz", "lp_gain_10k_db", "xb_peak_db", "bp_q",
                        "bp_centre_khz", "bp_peak_db", "hp_gain_2p5meg_db"}


@pytest.mark.parametrize("name, value", [
    ("trim_code", "-1"), ("trim_code", "64"), ("trim_code", "-0.5"), ("trim_code", "63.5"),
    ("trim_code", "nan"), ("trim_code", "inf"), ("trim_code", "6x3"), ("trim_code", ""),
    ("trim_code_max", "0"), ("trim_code_max", "23"), ("trim_code_max", "63.5"),
    ("trim_code_max", "nan")])
def test_a_code_outside_its_range_or_garbled_fails(tmp_path, name, value):
    folder = write_case(tmp_path)
    write_log(folder, GOOD_TRIM | {name: value})
    code, got, err = run(folder)
    assert code == 1 and got == {}, err
    assert "is not a code" in err or f"lines of {name}" in err or f"{name} reads" in err, err
    assert "Traceback" not in err


def test_measurement_at_another_temperature_than_the_corners_fails(tmp_path):
    folder = write_case(tmp_path)
    assert run(folder, temp="27")[0] == 0
    code, got, err = run(folder, temp="-40")
    assert code == 1 and "not at the corner's -40 C" in err


def test_a_run_with_an_analysis_off_the_working_state_fails(tmp_path):
    folder = write_case(tmp_path)
    write_log(folder, extra="bench_state_retry after ac dec 50 100 5meg (try 0)\n")
    assert run(folder)[0] == 0
    write_log(folder, extra="bench_state_failed after ac dec 50 100 5meg\n")
    code, got, err = run(folder)
    assert code == 1 and "working state" in err


@pytest.mark.parametrize("damage", ["missing_log", "missing_line", "missing_code", "twice",
                                    "twice_at_an_end", "no_corner"])
def test_missing_or_repeated_trim_lines_fail(tmp_path, damage):
    folder = write_case(tmp_path)
    if damage == "missing_log":
        (folder / "run.log").unlink()
    elif damage == "missing_line":
        write_log(folder, {k: v for k, v in GOOD_TRIM.items() if k != "trim_temp_search"})
    elif damage == "missing_code":
        write_log(folder, {k: v for k, v in GOOD_TRIM.items() if k != "trim_code"})
    elif damage == "twice":
        write_log(folder, extra="trim_code = 25\n")
    elif damage == "twice_at_an_end":
        write_log(folder, GOOD_TRIM | {"trim_code": "63"}, extra="trim_code = 63\n")
    code, got, err = run(folder, temp=None if damage == "no_corner" else "27")
    assert code == 1 and got == {}, err


def _trimmed(tmp_path, temp="85", state=None, **params):
    """The ideal biquad with switched banks, searched and swept in ngspice at temp."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = re.sub(r"(?m)^\.temp \S+", f".temp {temp}", TRIMMED.read_text())
    if state is not None:
        text, count = re.subn(r"(?m)^\*@state .*$", f"*@state {state}", text)
        assert count == 1
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    deck = tmp_path / TRIMMED.name
    deck.write_text(text)
    done = subprocess.run([sys.executable, str(INSERT), str(deck), "6", "250e3"], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    # the deck defines its own cells, whose nets the checked analyses hold to the rails
    done = subprocess.run([sys.executable, str(CHECKED), str(deck), str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    (tmp_path / "run.log").write_text(done.stdout)
    steps = {int(m[1]): float(m[2]) for m in
             re.finditer(r"(?m)^trim_step code (\d+) f0 (\S+)", done.stdout)}
    return steps, printed(done.stdout)


def _rr_for(code):
    """R of the ideal banks that puts 250 kHz at a (fractional) code: f0 = 1 / (2 pi R sqrt(2)
    C1), C1 = 14 pF + code 0.25 pF."""
    return 1 / (2 * math.pi * 250e3 * math.sqrt(2) * (14e-12 + code * 0.25e-12))


@pytest.mark.parametrize("between, nearer", [(24.3, 24), (24.7, 25), (40.2, 40), (40.8, 41)])
def test_search_picks_the_nearer_of_two_unequal_codes(tmp_path, between, nearer):
    steps, deck = _trimmed(tmp_path, rr=f"{_rr_for(between):.6g}")
    assert int(deck["trim_code"]) == nearer
    below, above = steps[int(between)], steps[int(between) + 1]
    # both neighbours were measured, and they lie unequally either side of the target
    assert below > 250e3 > above
    assert (abs(below - 250e3) < abs(above - 250e3)) == (nearer == int(between))
    code, got, err = run(tmp_path, temp="85")
    assert code == 0, err
    assert got["lp_f0_khz"] == pytest.approx(250, rel=0.01)
    assert got["bp_q"] == pytest.approx(math.sqrt(0.5), rel=0.005)


def test_search_runs_at_27_c_and_sweeps_at_the_corners(tmp_path):
    _, deck = _trimmed(tmp_path, temp="-40", rr=f"{_rr_for(30.4):.6g}")
    assert (deck["trim_temp_search"], deck["trim_temp_measure"]) == (27, -40)
    assert run(tmp_path, temp="-40")[0] == 0
    assert run(tmp_path, temp="27")[0] == 1


@pytest.mark.parametrize("fixed, end", [("20p", 0), ("2p", 63)])
def test_a_trim_at_an_end_prints_its_figures_with_no_margin(tmp_path, fixed, end):
    _, deck = _trimmed(tmp_path, cfix=fixed)
    assert (int(deck["trim_code"]), int(deck["trim_code_max"])) == (end, 63)
    code, got, err = run(tmp_path, temp="85")
    assert code == 0, err
    assert got["trim_margin_codes"] == 0
    # code 0 with 20 pF fixed lands on 250.09 kHz; code 63 with 2 pF stops short at 281.8 kHz
    c1 = float(fixed[:-1]) * 1e-12 + end * 0.25e-12
    f0 = 1 / (2 * math.pi * 22.5e3 * math.sqrt(2) * c1)
    assert got["lp_f0_khz"] * 1e3 == pytest.approx(f0, rel=0.005)
    assert got["bp_q"] == pytest.approx(math.sqrt(0.5), rel=0.005)


def test_state_check_reruns_and_then_refuses_an_analysis_off_the_working_state(tmp_path):
    # a check that no state passes: every checked analysis is tried three ways, then refused
    _, deck = _trimmed(tmp_path, state="(abs(v(n)) gt -1)")
    log = (tmp_path / "run.log").read_text()
    assert log.count("bench_state_retry after op (try 0)") >= 1
    assert "bench_state_retry after op (try 2)" in log
    assert "bench_state_failed after op" in log
    code, got, err = run(tmp_path, temp="85")
    assert code == 1 and "working state" in err


def test_trim_post_passes_a_good_run_and_refuses_a_bad_one(tmp_path):
    # the supply, psrr and noise benches print their own figures; their post script only refuses
    write_log(tmp_path)
    code, out, err = run_post("trim_post.py", tmp_path, {"SIGNOFF_TEMP": "27"})
    assert code == 0 and out == "", err
    for end in ("0", "63"):
        write_log(tmp_path, GOOD_TRIM | {"trim_code": end})
        code, out, err = run_post("trim_post.py", tmp_path, {"SIGNOFF_TEMP": "27"})
        assert code == 0 and out == "", err
    for bad in ("-1", "64", "x"):
        write_log(tmp_path, GOOD_TRIM | {"trim_code": bad})
        code, out, err = run_post("trim_post.py", tmp_path, {"SIGNOFF_TEMP": "27"})
        assert code == 1 and out == "", err
        assert "is not a code" in err or "trim_code reads" in err, err
    write_log(tmp_path, GOOD_TRIM | {"trim_temp_measure": "85"})
    assert run_post("trim_post.py", tmp_path, {"SIGNOFF_TEMP": "27"})[0] == 1
    write_log(tmp_path, extra="bench_state_failed after op\n")
    assert run_post("trim_post.py", tmp_path, {"SIGNOFF_TEMP": "27"})[0] == 1
    (tmp_path / "run.log").unlink()
    assert run_post("trim_post.py", tmp_path, {"SIGNOFF_TEMP": "27"})[0] == 1


def test_trim_post_for_the_supply_refuses_a_transient_operating_point(tmp_path):
    # a transient operating point has the working state's node voltages but not its currents
    script = str(Path(__file__).resolve().parents[1] / "benches" / "trim_post.py")

    def post(*args):
        done = subprocess.run([sys.executable, script, *args, str(tmp_path)], capture_output=True,
                              text=True, timeout=60, env=os.environ | {"SIGNOFF_TEMP": "27"})
        return done.returncode, done.stderr

    for mark in ("bench_state_transient after op\n",
                 "bench_state_solving op (try 0)\nNote: Transient op started\n"):
        write_log(tmp_path, extra=mark)
        assert post() == (0, "")
        code, err = post("--dc")
        assert code == 1 and "transient operating point" in err
    write_log(tmp_path)
    assert post("--dc") == (0, "")
    assert post("--ac")[0] == 2
