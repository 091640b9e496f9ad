"""Tests of the biquad ac bench's post script: made-up tables, and the ideal biquad in ngspice."""

import math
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
IDEAL = Path(__file__).resolve().parent / "cases" / "benches" / "biquad_ideal.spice"


def sweep(low=100.0, high=5e6, per_decade=50):
    steps = math.floor(per_decade * math.log10(high / low) + 1e-6)
    return np.logspace(math.log10(low), math.log10(high), steps + 1)


def responses(freq, f0, q):
    """HP, inverting BP and inverting LP of equation (4) of the plan, per A in."""
    s = 1j * freq / f0
    den = s * s + s / q + 1
    return {"hp": s * s / den, "bp": -(s / q) / den, "lp": -1 / den}


def write_case(folder, freq=None, f0=250e3, q=0.7071, edit=None):
    freq = sweep() if freq is None else freq
    folder.mkdir(parents=True, exist_ok=True)
    for drive, name in (("hp", "ac_in1.txt"), ("bp", "ac_in2.txt"), ("lp", "ac_in3.txt")):
        h = responses(freq, f0, q)[drive]
        # U2.XB moves with the C2 node: a made-up 1 kOhm times the low-pass, with 1 dB of rise
        xb = 1e3 * responses(freq, f0, q)["lp"] * (1 + 0.122 * freq / (freq + 5e6))
        columns = {"frequency": freq, "i(vout)": h, "xb": xb}
        if edit:
            edit(drive, columns)
        write_table(folder / name, columns)
    return folder


def run(folder):
    code, out, err = run_post(POST, folder)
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
