"""The psrr bench's figure on a hand case: the ideal banked biquad with a resistor from each rail
into the C2 node, so that 1 V on a rail drives 1 V / R into the low-pass input."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))
import trim_insert  # noqa: E402
from support import printed  # noqa: E402

BENCH = ROOT / "build" / "benches" / "psrr.spice"
START = "* OUT current per V on each rail"


def psrr_lines():
    """The bench's own psrr measurement, from its netlisted deck."""
    assert BENCH.is_file(), f"{BENCH} is missing; run make"
    text = BENCH.read_text()
    assert START in text, "the psrr deck has no measurement"
    return text[text.index(START):text.index(".endc")]


def run_case(tmp_path, vdd_ohm, vss_ohm):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = (CASES / "biquad_trim_ideal.spice").read_text()
    text = text.replace("VDD vdd 0 {vdd/2}\n", "VDD vdd 0 {vdd/2} ac 0\n")
    text = text.replace("VSS vss 0 {-vdd/2}\n", "VSS vss 0 {-vdd/2} ac 0\n")
    text = text.replace("VOUT out 0 0\n", f"VOUT out 0 0\nRLVDD vdd c2n {vdd_ohm}\nRLVSS vss c2n {vss_ohm}\n")
    head, tail = text.split("*@trim_search\n")
    deck = head + "*@trim_search\n" + psrr_lines() + tail[tail.index(".endc"):]
    # the leaks shift the DC state of the C2 node by microvolts only
    (tmp_path / "psrr.spice").write_text(trim_insert.insert(deck, 6, 250e3))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", "psrr.spice"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-1000:]
    return printed(done.stdout)


@pytest.mark.parametrize("vdd_ohm, vss_ohm, worse", [(2.25e6, 225e6, "vdd"), (225e6, 2.25e6, "vss")])
def test_psrr_against_a_hand_case(tmp_path, vdd_ohm, vss_ohm, worse):
    got = run_case(tmp_path, vdd_ohm, vss_ohm)
    # by hand: 1 V over R into the low-pass input gives about 1 V / R at OUT at 10 kHz (the
    # low-pass gain there is 0.9997), against 1 V / 22.5 kOhm: 20 log10(R / 22.5 kOhm)
    gain = 1 / abs(1 - (10 / 250.1) ** 2 + 1j * (10 / 250.1) / math.sqrt(0.5))
    for rail, ohm in (("vdd", vdd_ohm), ("vss", vss_ohm)):
        assert got[f"psrr_{rail}_db"] == pytest.approx(20 * math.log10(ohm / 22.5e3 / gain), abs=0.1)
    assert got["psrr_db"] == pytest.approx(got[f"psrr_{worse}_db"], abs=1e-9)
    assert got["psrr_db"] == pytest.approx(40, abs=0.1)
