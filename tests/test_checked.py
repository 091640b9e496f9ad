"""Checked analyses: the working-state check written out for each analysis of a bench deck, and
its reruns and refusals in ngspice."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "benches"))
import checked  # noqa: E402
from spicedata import DataError, check_state  # noqa: E402

# a cell with a subcell, a kit-style instance with quoted parameters, and primitives
CELLS = """\
.subckt inner a b VDD VSS
R1 a mid 1k
XM1 mid b VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=5 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
.subckt cell IN OUT VDD VSS
XI1 IN n1 VDD VSS inner
EBUF n2 0 n1 0 1
BTAIL n3 0 V = V(n2) * 0.5
XR2 n3 OUT VSS sky130_fd_pr__res_xhigh_po_0p69 L=7.13 mult=1 m=1
.ends
"""


def deck(state="*@state", analyses=("op",), rails="VP VN"):
    lines = ["* test deck", f"X1 in out {rails} cell", "VP VP 0 0.9", "VN VN 0 -0.9", ".control",
             state, "set bench_gmin = 1"] + [f"*@checked {a}" for a in analyses] + [".endc"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELLS)
    return [path]


# the nets and the rails

def test_nets_of_a_cell_and_its_subcells(cells):
    nets, vdd, vss = checked.dut_nets(deck(), cells)
    assert nets == ["x1.n1", "x1.xi1.mid", "x1.n2", "x1.n3"]
    assert (vdd, vss) == ("vp", "vn")


def test_a_deck_without_our_cells_or_netlists_fails(cells, tmp_path):
    with pytest.raises(checked.CheckError, match="no instance"):
        checked.dut_nets("* deck\nR1 a 0 1k\n", cells)
    with pytest.raises(checked.CheckError, match="no cell netlist"):
        checked.dut_nets(deck(), [])
    with pytest.raises(checked.CheckError, match="no such file"):
        checked.dut_nets(deck(), [tmp_path / "missing.spice"])


def test_an_instance_with_the_wrong_pin_count_fails(cells):
    with pytest.raises(checked.CheckError, match="3 connections for the 4 ports"):
        checked.dut_nets(deck(rails="VP"), cells)


def test_cells_without_supply_pins_take_the_decks_rails(tmp_path):
    path = tmp_path / "ideal.spice"
    path.write_text(".subckt ideal A B\nR1 A m 1\nR2 m B 1\n.ends\n")
    text = "* deck\nX1 a b ideal\nVDD vdd 0 1\nVSS vss 0 -1\n"
    assert checked.dut_nets(text, [path]) == (["x1.m"], "vdd", "vss")
    with pytest.raises(checked.CheckError, match="no VDD and VSS"):
        checked.dut_nets("* deck\nX1 a b ideal\n", [path])


def test_the_check_holds_every_net_to_both_rails(cells):
    text = checked.checked(deck(state="*@state (abs(v(out)) gt 0.05)"), cells)
    assert "let bench_hi = mean(v(vp)) + 0.1" in text and "let bench_lo = mean(v(vn)) - 0.1" in text
    assert "let bench_tmp = (abs(v(out)) gt 0.05)" in text
    for net in ("x1.n1", "x1.xi1.mid", "x1.n2", "x1.n3"):
        assert f"(vecmax(v({net})) gt bench_hi) + (vecmin(v({net})) lt bench_lo)" in text


def test_long_checks_are_split_over_lines(tmp_path):
    path = tmp_path / "wide.spice"
    path.write_text(".subckt wide A VDD VSS\n" + "".join(f"R{k} A n{k} 1k\n" for k in range(9))
                    + ".ends\n")
    lines = checked.state_lines(checked.dut_nets("* d\nX1 a vdd vss wide\n", [path])[0],
                                "vdd", "vss", "")
    sums = [line for line in lines if line.startswith("let bench_tmp = bench_tmp + ")]
    assert [line.count("vecmax") for line in sums] == [8, 1]


# each kind of analysis

def test_each_analysis_is_written_out_with_its_operating_point(cells):
    text = checked.checked(deck(analyses=("op", "ac dec 10 1k 1meg", "tran 1n 1u")), cells)
    assert "*@checked" not in text
    assert "  op\n" in text and "  ac dec 10 1k 1meg\n" in text and "  tran 1n 1u\n" in text
    # only the ac analysis looks at the operating point in the plot before its own
    assert text.count("setplot previous") == 1
    assert text.count("echo bench_state_failed after") == 3


def test_noise_is_held_to_a_checked_sweep_at_one_of_its_points(cells):
    text = checked.checked(deck(analyses=("noise v(out) vp dec 20 1k 1meg",)), cells)
    # 10 kHz is the twentieth point of dec 20 from 1 kHz
    assert "  ac lin 1 10000 10000\n" in text
    assert "onoise_spectrum[20] / inoise_spectrum[20]" in text
    assert "alter @vp[acmag] = 1" in text and "alter @vp[acmag] = $bench_acmag" in text


@pytest.mark.parametrize("line, phrase", [
    ("dc vp 0 1 0.1", "only op, ac, tran, noise"),
    ("noise out vp dec 20 1k 1meg", "is 'noise v(OUT)"),
    ("noise v(out) vp lin 20 1k 1meg", "is 'noise v(OUT)"),
    ("noise v(out) vp dec 20 1meg 1k", "not a sweep"),
    ("noise v(out) vp dec x 1k 1meg", "not numbers")])
def test_an_analysis_that_cannot_be_checked_fails(cells, line, phrase):
    with pytest.raises(checked.CheckError, match=re.escape(phrase)):
        checked.checked(deck(analyses=(line,)), cells)


@pytest.mark.parametrize("states", [0, 2])
def test_a_deck_without_exactly_one_state_line_fails(cells, states):
    text = deck().replace("*@state\n", "*@state\n" * states)
    with pytest.raises(checked.CheckError, match="'\\*@state' lines, not one"):
        checked.checked(text, cells)


def test_command_line_rewrites_the_deck_or_fails(cells, tmp_path):
    path = tmp_path / "bench.spice"
    path.write_text(deck().replace("X1 in", ".include ../netlist/cell.spice\nX1 in"))
    folder = cells[0].parent
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "checked.py"), str(path),
                           str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "bench_state_failed after op" in path.read_text()
    path.write_text(deck())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "checked.py"), str(path),
                           str(tmp_path / "none")], capture_output=True, text=True)
    assert done.returncode == 1 and "no cell netlist" in done.stderr


# in ngspice: a net held just inside or just outside a rail, at an operating point and over a
# transient

RUN_CELL = """\
.subckt probe VDD VSS
VSET n 0 SOURCE
R1 n 0 1k
.ends
"""


def run(tmp_path, analysis, vset, peak=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    cell = tmp_path / "probe.spice"
    cell.write_text(RUN_CELL.replace("SOURCE", "{vset}" if peak is None else "sin(0 {peak} 1k)"))
    text = "\n".join(["* rail test", f".param vset={vset} peak={peak or 0}", "X1 VDD VSS probe", "VDD VDD 0 0.9",
                      "VSS VSS 0 -0.9", ".include probe.spice", ".control", "*@state",
                      "set bench_gmin = 1",
                      f"*@checked {analysis}", "echo done = 1", ".endc", ".end"]) + "\n"
    (tmp_path / "run.sp").write_text(checked.checked(text, [cell]))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0 and "done = 1" in done.stdout, done.stdout[-2000:]
    return done.stdout


@pytest.mark.parametrize("analysis", ["op", "ac lin 1 1k 1k"])
@pytest.mark.parametrize("vset, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_a_net_just_past_a_rail_is_rerun_then_refused(tmp_path, analysis, vset, ok):
    log = run(tmp_path, analysis, vset)
    assert ("bench_state_retry" not in log) == ok
    assert ("bench_state_failed" not in log) == ok
    if ok:
        check_state(tmp_path)
    else:
        assert log.count("bench_state_retry after") == 3
        with pytest.raises(DataError, match="no operating point on the working state"):
            check_state(tmp_path)


@pytest.mark.parametrize("peak, ok", [(0.95, True), (1.05, False)])
def test_a_transient_is_held_at_its_extremes(tmp_path, peak, ok):
    log = run(tmp_path, "tran 10u 1m", 0, peak)
    assert ("bench_state_failed" not in log) == ok


# the post scripts' side

@pytest.mark.parametrize("log, op", [
    ("bench_state_retry after op (try 1)\nbench_state_transient after op\n", True),
    ("bench_state_solving op (try 0)\nNote: Transient op started\n", True),
    ("bench_state_solving noise v(n) v1 dec 20 1k 1meg (try 1)\nNote: Transient op started\n"
     "bench_state_transient after noise v(n) v1 dec 20 1k 1meg\n", False),
    ("bench_state_solving op (try 0)\nbench_state_solving ac dec 10 1k 1meg (try 0)\n"
     "Note: Transient op started\n", False)])
def test_a_transient_operating_point_is_refused_only_where_dc_currents_count(tmp_path, log, op):
    # the node voltages of a transient operating point are the DC ones, its currents are not
    (tmp_path / "run.log").write_text(log)
    check_state(tmp_path)
    if op:
        with pytest.raises(DataError, match="transient operating point"):
            check_state(tmp_path, dc_currents=True)
    else:
        check_state(tmp_path, dc_currents=True)


def test_a_deck_that_does_not_choose_gmin_stepping_fails(cells):
    with pytest.raises(checked.CheckError, match="bench_gmin"):
        checked.checked(deck().replace("set bench_gmin = 1\n", ""), cells)
    with pytest.raises(checked.CheckError, match="bench_gmin"):
        checked.checked(deck().replace("set bench_gmin = 1\n", "set bench_gmin = 2\n"), cells)


def test_a_missing_log_is_refused(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        check_state(tmp_path)


def test_continuations_join_across_comments_and_one_of_nothing_fails():
    assert checked.logical_lines("R1 a b\n* note\n+ 1k\n") == ["R1 a b 1k", "* note"]
    with pytest.raises(checked.CheckError, match="continuation of nothing"):
        checked.logical_lines("* title\n+ 1k\n")
    assert checked.bare_words("XM1 d g s b nfet L=1 ad='int((nf+1)/2) * W' m=1") == [
        "XM1", "d", "g", "s", "b", "nfet"]
