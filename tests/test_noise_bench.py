"""The biquad noise bench: its check that the noise analysis ran on the checked operating point,
and the tool's output noise against the bench at tt."""

import json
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
sys.path.insert(0, str(Path(__file__).resolve().parent))
import checked  # noqa: E402
import trim_insert  # noqa: E402
from support import printed  # noqa: E402
from test_biquad_predictions import bench_figure, within  # noqa: E402
from test_trim import BUILD  # noqa: E402

RESISTORS = ("R1", "R2", "R3", "RXB")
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
    # ngspice gives res_xhigh_po no noise, so the tool's figure is taken without the filter's
    # resistors; the conveyors' degeneration resistors stay in it
    share = sum(predicted["noise_share"].get(name, 0.0) for name in RESISTORS)
    without = predicted["noise_na"] * math.sqrt(1 - share)
    assert within(without, bench_noise)
    assert not within(without / 2, bench_noise) and not within(without * 2, bench_noise)
