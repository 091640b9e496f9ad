"""The rewriting of the noise_resistors bench: each res_xhigh_po of a netlist as a linear resistor
of its own value, on made-up netlists."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_resistors  # noqa: E402
from himsi import passives  # noqa: E402
from noise_resistors import RewriteError  # noqa: E402
from spicedata import DataError  # noqa: E402
from test_trim import HEADER  # noqa: E402

# a divider in a cell two levels down, instantiated twice, with a continuation line, a
# comment inside it and a resistor of another kind that stays as it is
CELLS = """\
* made-up cells
.subckt leaf top mid sub
XRTOP top mid sub sky130_fd_pr__res_xhigh_po_0p69 l=3.02
* the lower half, written over two lines
XRBOT mid 0
+ sub sky130_fd_pr__res_xhigh_po_0p69
+ l=12.68 mult=1 m=1
XRPLAIN mid 0 sub sky130_fd_pr__res_high_po_0p35 l=2
.ends
.subckt half top mid vss
XL top mid vss leaf
XRLOAD mid 0 vss sky130_fd_pr__res_xhigh_po_1p41 l=20
.ends
"""
TOP = "XA ta ma vss half\nXB tb mb vss half\n"
GEOMETRY = {"xa.xl.xrtop": (3.02, 0.69), "xa.xl.xrbot": (12.68, 0.69), "xa.xrload": (20, 1.41)}
PATHS = ["xa.xl.xrtop", "xa.xl.xrbot", "xa.xrload", "xb.xl.xrtop", "xb.xl.xrbot", "xb.xrload"]
TT = dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical", res_file="nom",
          cap_file="nom")


def header(folder, mismatch=False, seed=1):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    text = HEADER.format(kit=kit, **TT) + f".option seed={seed}\n.param vdd=1.8\n"
    if mismatch:
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    path = folder / "header.spice"
    path.write_text(text)
    return path


def spice(folder, name, text):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", log), log[-3000:]
    return log


def test_every_kit_resistor_is_rewritten_at_every_level():
    text, cells = noise_resistors.rewrite(CELLS, -0.9)
    lines = noise_resistors.logical_lines(text)

    # each on its own nodes as a linear resistor, and the kit's on a probe
    for cell, name, nodes in (("leaf", "xrtop", "top mid"), ("leaf", "xrbot", "mid 0"),
                              ("half", "xrload", "mid 0")):
        assert f"rlin_{name} {nodes} 1" in lines
        assert name in cells[cell]["resistors"]
    for line in lines:
        if noise_resistors.KIT_RESISTOR.search(line) and not line.startswith("*"):
            assert line.split()[1:3] == [f"probe_{line.split()[0].lower()}", "0"], line
    assert "XRPLAIN mid 0 sub sky130_fd_pr__res_high_po_0p35 l=2" in lines

    paths = noise_resistors.resistor_paths(cells, noise_resistors.top_instances(TOP))
    assert sorted(paths) == sorted(PATHS)
    assert noise_resistors.element("xa.xl.xrbot", "rlin_", "r") == "r.xa.xl.rlin_xrbot"
    assert noise_resistors.element("xr1", "rlin_", "r") == "rlin_xr1"


def test_a_continuation_keeps_its_parameters():
    text, _ = noise_resistors.rewrite(CELLS, -0.9)
    assert ("XRBOT probe_xrbot 0 probe_xrbot_sub sky130_fd_pr__res_xhigh_po_0p69 "
            "l=12.68 mult=1 m=1") in text.splitlines()


@pytest.mark.parametrize("line", [
    "XRBAD a b sky130_fd_pr__res_xhigh_po_0p69 l=2",
    "XRBAD a b c d sky130_fd_pr__res_xhigh_po_0p69 l=2",
    "RBAD a b sky130_fd_pr__res_xhigh_po l=2",
    "XRBAD a b c l=2 sky130_fd_pr__res_xhigh_po_0p69",
    ".include more_cells.spice",
    ".subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub",
])
def test_a_line_that_is_not_read_fails(line):
    with pytest.raises(RewriteError):
        noise_resistors.rewrite(CELLS.replace(".ends\n", f"{line}\n.ends\n", 1), -0.9)


def test_a_resistor_whose_value_is_not_printed_fails():
    paths = ["x1.xr1", "x1.xr2"]
    good = ("noise_resistors_at corner\nv.x1.vprobe_xr1#branch = -1e-06\n"
            "v.x1.vprobe_xr2#branch = -2e-06\nnoise_resistors_at search\n"
            "v.x1.vprobe_xr1#branch = -1e-06\nv.x1.vprobe_xr2#branch = -2e-06\n")
    values = noise_resistors.read_values(good, paths)
    assert values["corner"] == pytest.approx({"x1.xr1": 1e4, "x1.xr2": 5e3})

    for bad in (good.replace("v.x1.vprobe_xr2#branch = -2e-06\nnoise", "noise"),
                good.replace("-2e-06\nnoise", "nan\nnoise"),
                good.replace("-2e-06\nnoise", "0\nnoise"),
                good.replace("-2e-06\nnoise", "2e-06\nnoise"),
                good.split("noise_resistors_at search")[0]):
        with pytest.raises(DataError):
            noise_resistors.read_values(bad, paths)


@pytest.mark.parametrize("mismatch", [False, True])
def test_each_resistor_keeps_its_own_value(tmp_path, mismatch):
    # the divider's mid point from the kit's resistors and from the linear ones must agree
    # exactly, so that no two values are swapped, and under mismatch each instance keeps its
    # own draw
    head = header(tmp_path, mismatch, seed=7)
    (tmp_path / "cells.spice").write_text(CELLS)
    drive = "VTA ta 0 0.01\nVTB tb 0 0.01\nVSS vss 0 -0.9\n"
    probe = ".control\nset numdgt=10\nop\nprint v(ma) v(mb)\n.endc\n.end\n"
    kit = spice(tmp_path, "kit.spice", f"* kit\n.include {head}\n.include cells.spice\n" + TOP +
                drive + probe)

    text, cells = noise_resistors.rewrite(CELLS, -0.9)
    (tmp_path / "linear.spice").write_text(text)
    paths = noise_resistors.resistor_paths(cells, noise_resistors.top_instances(TOP))
    log = spice(tmp_path, "values.spice",
                noise_resistors.values_deck(head, "linear.spice", TOP, paths))
    values = noise_resistors.read_values(log, paths)["corner"]
    assert values["xa.xl.xrbot"] > 3 * values["xa.xl.xrtop"]
    if mismatch:
        assert values["xa.xl.xrtop"] != values["xb.xl.xrtop"]
    else:
        # the kit's nominal value, within its voltage and substrate terms
        for path, (length, width) in GEOMETRY.items():
            assert values[path] == pytest.approx(passives.res_value(length, width), rel=2e-3)
            assert values["xb" + path[2:]] == pytest.approx(values[path], rel=1e-9)

    settings = "\n".join(noise_resistors._settings("corner", values))
    linear = spice(tmp_path, "linear_op.spice",
                   f"* linear\n.include {head}\n.include linear.spice\n" + TOP + drive +
                   probe.replace("op\n", settings + "\nop\n"))
    for node in ("v(ma)", "v(mb)"):
        expect = float(re.search(rf"(?m)^{re.escape(node)} = (\S+)", kit)[1])
        found = float(re.search(rf"(?m)^{re.escape(node)} = (\S+)", linear)[1])
        assert found == pytest.approx(expect, rel=2e-5)


def test_a_failed_simulation_fails_the_bench(tmp_path):
    # a header that loads a missing file makes ngspice fail before any value is printed
    (tmp_path / "header.spice").write_text(".include no_such_models.spice\n")
    (tmp_path / "cells.spice").write_text((ROOT / "build" / "netlist" / "biquad.spice")
                                          .read_text())
    env = os.environ | {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_resistors.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "out_noise_with_resistors_na" not in done.stdout
    assert "values.spice failed" in done.stderr

