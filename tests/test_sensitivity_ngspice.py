"""The sympy sensitivities of w0 and Q held against finite-difference reruns of the
transistor-level biquad in ngspice at tt.

The trim code is the tool's prediction at tt. Each of R1, R2, R3, C1 and C2 (a bank as it
stands at that code) is moved by +1 % and by -1 % of its drawn value, one at a time, with a
linear element added inside a copy of the biquad's netlist: a resistor in series with the
res_xhigh_po (negative for -1 %), or a capacitor across the MiM units (negative for -1 %), so
that the operating point stays where it is. Each run solves under KLU without gmin
stepping; a sweep whose own operating point left the working state would move a figure by far
more than the tolerance, and the unperturbed run is held near 250 kHz and 0.707. Each run
drives IN2 (band-pass) and IN3 (low-pass) with AC current from 100 Hz to 5 MHz at 200 points a
decade, read through the ac bench's own post functions. The sensitivity is the central
difference d ln F / d ln x over the two runs.

w0 is read as the band-pass centre (the geometric mean of the -3 dB points), and Q as that
centre over the -3 dB width. The low-pass 90 degree point, which is what the specification's
lp_f0 reads, moves with R3 on this circuit (see the listed case at the end).
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from himsi import passives, trim

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ac_post  # noqa: E402
from spicedata import column, frequency_scale, read_table  # noqa: E402

BUILD = ROOT / "build"
STEP = 0.01
TOLERANCE = 0.05
# the netlist node that each element's perturbation goes on; a resistor's is its non-GND end
NODES = {"R1": ("XR1", "XA1"), "R2": ("XR2", "XB1"), "R3": ("XR3", "IN2"),
         "C1": (None, "C1N"), "C2": (None, "IN3")}
WORKERS = 4


class RunError(Exception):
    pass


def perturbed(netlist, part, delta):
    """The biquad netlist with delta (Ohm or F) added to one element."""
    inst, node = NODES[part]
    if part.startswith("R"):
        netlist, count = re.subn(rf"(?m)^({inst} GND) {node} ", rf"\1 {node}_fd ", netlist)
        extra = f"RFD {node}_fd {node} {delta:.8g}"
    else:
        count = len(re.findall(rf"(?m)^XC\S* {node} GND ", netlist))
        extra = f"CFD {node} GND {delta:.8g}"
    if count < 1 or netlist.count("\n.ends") != 1:
        raise RunError(f"no {part} on node {node} in the biquad netlist")
    return netlist.replace("\n.ends", f"\n{extra}\n.ends")


def deck(lib, code, bits):
    trims = " ".join(f"TRIM{k}" for k in range(bits))
    sources = "".join(f"VTRIM{k} TRIM{k} GND {0.9 if code >> k & 1 else -0.9}\n"
                      for k in range(bits))
    return f"""* finite-difference run of the biquad at tt
X1 IN1 IN2 IN3 OUT {trims} VDD VSS GND biquad
{sources.rstrip()}
VDD VDD GND 0.9
VSS VSS GND -0.9
IIN2 GND IN2 0 ac 0
IIN3 GND IN3 0 ac 0
VOUT OUT GND 0
.lib {lib} tt
.include fdccii.spice
.include bias.spice
.include biquad.spice
.control
set wr_singlescale
set wr_vecnames
option klu
option gminsteps=0
op
alter @iin2[acmag]=1
ac dec 200 100 5meg
wrdata bp.txt i(vout)
alter @iin2[acmag]=0
alter @iin3[acmag]=1
ac dec 200 100 5meg
wrdata lp.txt i(vout)
.endc
.end
"""


def run_once(folder, fdccii, bias, biquad, lib, code, bits):
    """{"w0": band-pass centre, "q": band-pass Q, "lp_f0": low-pass 90 degree point} in Hz."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fdccii.spice").write_text(fdccii)
    (folder / "bias.spice").write_text(bias)
    (folder / "biquad.spice").write_text(biquad)
    (folder / "fd.spice").write_text(deck(lib, code, bits))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RunError("ngspice is not on PATH")
    done = subprocess.run([ngspice, "-b", "fd.spice"], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise RunError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    out = {}
    path = folder / "bp.txt"
    table = read_table(path)
    _, low, high = ac_post.band_pass(frequency_scale(table, path), column(table, "i(vout)", path),
                                     path)
    out["w0"] = math.sqrt(low * high)
    out["q"] = out["w0"] / (high - low)
    path = folder / "lp.txt"
    table = read_table(path)
    out["lp_f0"] = ac_post.lp_f0_hz(frequency_scale(table, path), column(table, "i(vout)", path),
                                    path)
    return out


def drawn_values(sizes, trims):
    """The drawn R1 to R3, and C1 and C2 as their banks stand at the tool's tt code."""
    parts = json.loads(sizes.read_text())["parts"]
    sized = json.loads(trims.read_text())
    code = sized["codes"]["tt"]["code"]
    drawn = {part: parts[part]["drawn"] for part in ("R1", "R2", "R3")}
    for part in ("C1", "C2"):
        drawn[part] = trim.capacitance(sized["banks"], part, code, node=False)
    return drawn, code, sized["banks"]["C1"]["bits"]


def lib_path():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    return Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def finite_differences(folder, netlists=BUILD / "netlist", sizes=BUILD / "size" / "filter.json",
                       trims=BUILD / "size" / "trim.json"):
    """{(figure, part): d ln figure / d ln part} from ngspice, and the unperturbed run."""
    lib = lib_path()
    for path in (lib, netlists / "fdccii.spice", netlists / "bias.spice", netlists / "biquad.spice",
                 sizes, trims):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    fdccii = (netlists / "fdccii.spice").read_text()
    bias = (netlists / "bias.spice").read_text()
    biquad = (netlists / "biquad.spice").read_text()
    drawn, code, bits = drawn_values(sizes, trims)
    jobs = {("base", 0): biquad}
    for part in NODES:
        for sign in (1, -1):
            jobs[(part, sign)] = perturbed(biquad, part, sign * STEP * drawn[part])
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(
            lambda key: run_once(Path(folder) / f"{key[0]}_{key[1]:+d}", fdccii, bias, jobs[key], lib,
                                 code, bits),
            jobs)))
    span = math.log(1 + STEP) - math.log(1 - STEP)
    found = {}
    for part in NODES:
        up, down = results[(part, 1)], results[(part, -1)]
        for figure in ("w0", "q", "lp_f0"):
            found[(figure, part)] = (math.log(up[figure]) - math.log(down[figure])) / span
    return found, results[("base", 0)]


def misses(predicted, found, tolerance=TOLERANCE):
    """The (figure, part) pairs where sympy and ngspice differ by more than tolerance."""
    return sorted(key for key, value in predicted.items()
                  if not abs(value - found[key]) <= tolerance)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return finite_differences(tmp_path_factory.mktemp("fd"))


@pytest.fixture(scope="module")
def predicted():
    values = drawn_values(BUILD / "size" / "filter.json", BUILD / "size" / "trim.json")[0]
    return {key: value for key, value in passives.sensitivities(values).items()
            if key[0] in ("w0", "q")}


def test_sympy_sensitivities_hold_against_ngspice(measured, predicted):
    found, base = measured
    # the unperturbed run is the worked case at tt: near 250 kHz and 0.707
    assert base["w0"] == pytest.approx(250e3, rel=0.05)
    assert base["q"] == pytest.approx(0.707, rel=0.05)
    assert predicted[("w0", "R1")] == -0.5 and predicted[("q", "R3")] == -1.0
    assert misses(predicted, found) == [], {key: round(found[key], 4) for key in predicted}


def test_a_factor_of_two_fails(measured, predicted):
    found, _ = measured
    doubled = {key: 2 * value for key, value in predicted.items()}
    halved = {key: value / 2 for key, value in predicted.items()}
    nonzero = sorted(key for key, value in predicted.items() if value != 0)
    assert misses(doubled, found) == nonzero
    assert misses(halved, found) == nonzero


def test_the_sign_is_caught(measured, predicted):
    found, _ = measured
    flipped = {key: -value for key, value in predicted.items()}
    assert misses(flipped, found) == sorted(key for key, value in predicted.items() if value != 0)


def test_misses_reads_a_case_just_past_the_tolerance():
    found = {("w0", "R1"): -0.5}
    assert misses({("w0", "R1"): -0.5 + 0.049}, found) == []
    assert misses({("w0", "R1"): -0.5 + 0.051}, found) == [("w0", "R1")]
    assert misses({("w0", "R1"): -0.5 - 0.051}, found) == [("w0", "R1")]
    assert misses({("w0", "R1"): float("nan")}, found) == [("w0", "R1")]


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RunError, match="missing"):
        finite_differences(tmp_path, netlists=tmp_path / "nowhere")


def test_a_netlist_without_the_element_fails():
    with pytest.raises(RunError, match="no R3"):
        perturbed(".subckt biquad IN2\nXR1 GND XA1 VSS res\n.ends\n", "R3", 225.0)


@pytest.mark.xfail(strict=True, reason="listed miss (plan:test:lp_f0_moves_with_q): the low-pass "
                   "90 degree point moves with R3 by about +0.08 on this circuit, which equation (5) "
                   "does not: every Z copy carries the current of the X node's Miller capacitor "
                   "as well as the resistor's, a zero at 1/(2 pi R3 Cx) near 3.7 MHz in the copy "
                   "to OUT")
def test_the_low_pass_90_degree_point_does_not_move_with_r3(measured):
    found, _ = measured
    assert abs(found[("lp_f0", "R3")]) <= TOLERANCE
