"""The tool's biquad predictions against the benches at tt: supply current."""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_trim import BUILD, corner_deck  # noqa: E402

TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "res": "nominal", "cap": "nominal"}


def within(predicted, measured, tolerance=0.2):
    return abs(predicted / measured - 1) <= tolerance


def bench_figure(folder, name, figure):
    """One figure of a netlisted biquad bench run in ngspice at tt, outside sign-off."""
    bench = BUILD / "benches" / f"{name}.spice"
    assert bench.is_file(), f"{bench} is missing; run make"
    (folder / f"{name}.spice").write_text(corner_deck(TT, bench))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True,
                          text=True, timeout=900)
    found = re.search(rf"(?m)^{figure} = (\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-1000:]
    assert not re.search(r"(?m)^bench_state_failed", done.stdout)
    return float(found.group(1))


@pytest.fixture(scope="module")
def supply(tmp_path_factory):
    return bench_figure(tmp_path_factory.mktemp("supply"), "supply", "idd_ua")


def test_supply_current_against_the_bench(supply):
    predicted = json.loads((BUILD / "size" / "biquad.json").read_text())["tt"]["supply_ua"]
    assert within(predicted, supply)
    # one conveyor's current, or both counted twice, would be caught
    assert not within(predicted / 2, supply)
    assert not within(predicted * 2, supply)


@pytest.mark.parametrize("predicted, measured, ok", [(120, 100, True), (120.5, 100, False),
                                                     (80, 100, True), (79.5, 100, False)])
def test_within_20_percent_just_either_side(predicted, measured, ok):
    assert within(predicted, measured) == ok


@pytest.fixture(scope="module")
def in2_ohm(tmp_path_factory):
    """|V(IN2)| per A into IN2 at 10 kHz, from the transistor-level biquad at tt with the tool's
    code, as the sensitivity test runs it."""
    from test_sensitivity_ngspice import deck, lib_path
    sized = json.loads((BUILD / "size" / "trim.json").read_text())
    text = deck(lib_path(), sized["codes"]["tt"]["code"], sized["banks"]["C1"]["bits"])
    start = text.index("alter @iin2[acmag]=1")
    text = text[:start] + ("alter @iin2[acmag]=1\nac lin 1 10k 10k\nlet in2_tmp = abs(v(in2))\n"
                           "echo in2_ohm = $&in2_tmp\n") + text[text.index(".endc"):]
    folder = tmp_path_factory.mktemp("in2")
    for name in ("fdccii.spice", "bias.spice", "biquad.spice"):
        (folder / name).write_text((BUILD / "netlist" / name).read_text())
    (folder / "in2.spice").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "in2.spice"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    found = re.search(r"(?m)^in2_ohm = (\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-1000:]
    return float(found.group(1))


def test_in2_impedance_against_ngspice(in2_ohm):
    predicted = json.loads((BUILD / "size" / "biquad.json").read_text())["tt"]["in2_10k_ohm"]
    assert within(predicted, in2_ohm)
    assert not within(predicted / 2, in2_ohm) and not within(predicted * 2, in2_ohm)
