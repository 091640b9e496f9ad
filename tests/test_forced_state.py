"""The benches on the built netlists with their operating point pushed onto a false state of the
kit's res_xhigh_po by a nodeset: each must come back to the working state with the figures of a
free run, or refuse the run. Which state ngspice lands on depends on the host, so the forcing is
written into the deck rather than left to a mismatch sample."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT / "tests" / "cases" / "benches"))
from support import printed, run_post  # noqa: E402

# the start-up file sign-off hands ngspice
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# (bench, post script, {name: {net: volts}}): the states of the issue (a centre tap at -1.5 MV,
# a pair cascode gate at -26 V) and of the review (a degeneration or filter resistor's body
# across its zero of resistance, about 28 V for 3 um)
CASES = {
    "conveyor": ("conveyor_post.py", {
        "centre_tap": {"x1.CB2": -1.5e6},
        "degeneration_body": {"x1.xra1p.x0.t1": -14.2, "x1.xra1p.x0.t2": 14.3}}),
    "ac": ("ac_post.py", {
        "cascode_gate": {"x1.xU1.KA2": -26.0},
        "filter_body": {"x1.xa1": 2.2, "x1.xr1.x0.t1": -28.9, "x1.xr1.x0.t2": 31.1}}),
    "thd": ("thd_post.py", {
        "filter_body": {"x1.xa1": 2.2, "x1.xr1.x0.t1": -28.9, "x1.xr1.x0.t2": 31.1}}),
}


def deck_text(bench, force=None):
    """The built bench at tt with the kit's combined models and the built cells, and the forced
    nets in its nodeset: a net already there takes the forced value, others are added."""
    path = BUILD / "benches" / f"{bench}.spice"
    assert path.is_file(), f"{path} is missing; run make"
    text = path.read_text()
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds sky130A"
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    text = re.sub(r"(?m)^\.include \.\./netlist/", f".include {BUILD / 'netlist'}/", text)
    if force:
        added = []
        for net, volts in force.items():
            pattern = rf"(?i)v\({re.escape(net)}\)=\S+"
            text, count = re.subn(pattern, f"v({net})={volts:g}", text)
            if count == 0:
                added.append(f"v({net})={volts:g}")
        if added:
            text = text.replace("\n.control\n", "\n.nodeset " + " ".join(added) + "\n.control\n", 1)
        for net, volts in force.items():
            assert re.search(rf"(?i)v\({re.escape(net)}\)={re.escape(f'{volts:g}')}(\s|$)", text), net
    return text


def run_bench(folder, bench, force=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(bench, force))
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=600, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:]
    code, out, err = run_post(CASES[bench][0], folder, {"SIGNOFF_TEMP": "27"})
    return code, printed(out), err, done.stdout


@pytest.fixture(scope="module")
def free(tmp_path_factory):
    runs = {}
    for bench in CASES:
        code, figures, err, _ = run_bench(tmp_path_factory.mktemp(f"free_{bench}"), bench)
        assert code == 0, err
        runs[bench] = figures
    return runs


@pytest.mark.parametrize("bench, case", [(bench, case) for bench, (_, cases) in CASES.items()
                                         for case in cases])
def test_a_forced_false_state_comes_back_or_is_refused(free, tmp_path, bench, case):
    code, figures, err, log = run_bench(tmp_path, bench, CASES[bench][1][case])
    if code != 0:
        assert "working state" in err or "transient operating point" in err, err
        assert figures == {}
        return
    assert set(figures) == set(free[bench])
    # the same state solved again: equal within ngspice's own tolerance (reltol 1e-3)
    for name, value in figures.items():
        assert value == pytest.approx(free[bench][name], rel=1e-3, abs=1e-3), name
