import json
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from himsi import lookup, tables
from himsi.tables import PFET, BuildError, Grid

ROOT = Path(__file__).resolve().parents[1]

# one bin of both devices, coarse steps, so a build takes about as long as loading the kit
SMALL = Grid(lengths=(0.7, 0.8, 0.9, 1.0), vgs=(0.0, 1.2, 0.05),
             vds=((0.05, 0.2, 0.05), (0.3, 2.0, 0.1)), vsb=(0.0, 0.25, 0.5, 0.75, 1.0),
             noise_vds=(0.2, 0.3, 0.45, 0.6))

# grid nodes, checked against a fresh ngspice run to tight limits
NODE = {"l": 0.9, "vgs": 0.6, "vds": 0.5, "vsb": 0.25}
NOISE_NODE = {"l": 0.9, "vgs": 0.65, "vds": 0.6}
# between nodes on every axis, checked against the limits below
BETWEEN = {"l": 0.85, "vgs": 0.62, "vds": 0.73, "vsb": 0.37}
NOISE_BETWEEN = {"l": 0.85, "vgs": 0.62, "vds": 0.52}
# relative limits for BETWEEN on the coarse SMALL grid
BETWEEN_LIMIT = {"id": 0.005, "gm": 0.005, "gds": 0.01, "gmb": 0.005, "vth": 0.001,
                 "vdsat": 0.005, "cgg": 0.005, "cgs": 0.01, "cgd": 0.005}
NOISE_BETWEEN_LIMIT = 0.03

PARAMS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb",
          "cgso", "cgdo", "cgbo")


def simulate(points, folder, corner="tt"):
    """Operating point and noise of single devices, one per point, in one ngspice run.

    We write this deck apart from himsi.tables on purpose. Each device has its own sources
    and the noise is a plain .noise of its own drain current.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"sky130A model library {library} not found")
    setting = tables.CORNERS[corner]
    lines = ["* single-device check", f".lib {library} {setting.process}",
             f".temp {setting.temp:g}", ".options numdgt=12"]
    for k, p in enumerate(points):
        sign = -1 if p["device"] == PFET else 1
        lines += [f"Vg{k} g{k} 0 dc {sign * p['vgs']:.6f} ac 1",
                  f"Vd{k} d{k} 0 dc {sign * p['vds']:.6f}",
                  f"Vb{k} b{k} 0 dc {-sign * p.get('vsb', 0.0):.6f}",
                  f"H{k} s{k} 0 Vd{k} 1",
                  f"X{k} d{k} g{k} 0 b{k} {p['device']} L={p['l']:g} W=5 nf=1"]
    lines += [".control", "set numdgt=12", "op"]
    for k, p in enumerate(points):
        lines += [f"print @m.x{k}.m{p['device']}[{name}]" for name in PARAMS]
    for k, p in enumerate(points):
        if p.get("noise"):
            lines += [f"noise v(s{k}) vg{k} lin 2 1e3 1e6", "setplot noise1",
                      f"let noise{k}_lo = onoise_spectrum[0]",
                      f"let noise{k}_hi = onoise_spectrum[1]",
                      f"print noise{k}_lo noise{k}_hi", "destroy all"]
    lines += [".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "check.spice").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "check.spice"], cwd=folder, capture_output=True,
                         text=True)
    results = [{} for _ in points]
    for k, name, value in re.findall(r"@m\.x(\d+)\.\S+\[(\w+)\] = (\S+)", run.stdout):
        results[int(k)][name] = float(value)
    for k, which, value in re.findall(r"noise(\d+)_(lo|hi) = (\S+)", run.stdout):
        results[int(k)]["noise_" + which] = float(value) ** 2
    for k, p in enumerate(points):
        if len([n for n in PARAMS if n in results[k]]) != len(PARAMS) or (
                p.get("noise") and "noise_hi" not in results[k]):
            pytest.fail(f"ngspice check run gave no full result for {p}:\n{run.stdout[-2000:]}")
    return results


def as_table(raw):
    """Simulator parameters in the tables' terms."""
    return {"id": raw["id"], "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmbs"],
            "vth": raw["vth"], "vdsat": raw["vdsat"],
            "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
            "cgs": -raw["cgs"] + raw["cgso"], "cgd": -raw["cgd"] + raw["cgdo"],
            "cgb": -raw["cgb"] + raw["cgbo"]}


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    points = []
    for device in tables.DEVICES:
        points += [dict(NODE, device=device), dict(BETWEEN, device=device),
                   dict(NOISE_NODE, device=device, noise=True),
                   dict(NOISE_BETWEEN, device=device, noise=True)]
    with ThreadPoolExecutor(2) as pool:
        check = pool.submit(simulate, points, folder / "check")
        manifest = tables.build(folder, corners=["tt"], grid=SMALL, quiet=True)
        results = check.result()
    by_device = {d: results[4 * i:4 * i + 4] for i, d in enumerate(tables.DEVICES)}
    return {"folder": folder, "manifest": manifest, "direct": by_device}


def _corners(*files):
    out = []
    for name in files:
        data = tomllib.loads((ROOT / name).read_text())
        out += data.get("corner", []) + data.get("crossing", [])
    return out


def test_every_corner_has_its_tables():
    """Each corner of sign-off (locked and the project's own) and each corner and crossing of
    the worked case is swept at its process and temperature, and at 27 C for the trim's search
    at each corner's process, and no table set goes unused."""
    corners = _corners("signoff/himsi.limits.toml", "signoff/himsi.toml", "design/worked_case.toml")
    swept = {(c.process, c.temp) for c in tables.CORNERS.values()}
    used = {(c["process"], float(c["temp"])) for c in corners}
    used |= {(c["process"], 27.0) for c in _corners("design/worked_case.toml")
             if "out_of_reach" not in c}
    assert used <= swept, sorted(used - swept)
    assert swept <= used, sorted(swept - used)


def test_default_grid_covers_the_plan():
    axes = tables.DEFAULT_GRID.axes()
    assert (axes["l"][0], axes["l"][-1]) == (0.35, 4.0)
    assert (axes["vgs"][0], axes["vgs"][-1]) == (0.0, 1.2)
    assert (axes["vds"][0], axes["vds"][-1]) == (0.05, 2.0)
    assert (axes["vsb"][0], axes["vsb"][-1]) == (0.0, 1.0)
    assert np.all(np.diff(axes["vds"]) > 0)
    assert (axes["noise_vds"][0], axes["noise_vds"][-1]) == (0.05, 2.0)
    assert set(axes["noise_vds"]) <= set(axes["vds"])
    library = tables.kit_library()
    for device in tables.DEVICES:
        tables.l_breaks(device, tables.DEFAULT_GRID, library)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_regenerated_point_equals_stored(small, device):
    table = lookup.load(device, "tt", small["folder"])
    direct = as_table(small["direct"][device][0])
    stored = table.at(NODE["l"], NODE["vgs"], NODE["vds"], NODE["vsb"])
    for name, want in direct.items():
        assert stored[name] == pytest.approx(want, rel=1e-5, abs=0), name


@pytest.mark.parametrize("device", tables.DEVICES)
def test_regenerated_noise_equals_stored(small, device):
    table = lookup.load(device, "tt", small["folder"])
    direct = small["direct"][device][2]
    for freq, key in ((1e3, "noise_lo"), (1e6, "noise_hi")):
        got = table.noise(NOISE_NODE["l"], NOISE_NODE["vgs"], NOISE_NODE["vds"], freq)
        assert got == pytest.approx(direct[key], rel=1e-5, abs=0)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_interpolated_point_matches_simulation(small, device):
    table = lookup.load(device, "tt", small["folder"])
    direct = as_table(small["direct"][device][1])
    got = table.at(BETWEEN["l"], BETWEEN["vgs"], BETWEEN["vds"], BETWEEN["vsb"])
    for name, limit in BETWEEN_LIMIT.items():
        assert got[name] == pytest.approx(direct[name], rel=limit, abs=0), name


@pytest.mark.parametrize("device", tables.DEVICES)
def test_interpolated_noise_matches_simulation(small, device):
    table = lookup.load(device, "tt", small["folder"])
    direct = small["direct"][device][3]
    for freq, key in ((1e3, "noise_lo"), (1e6, "noise_hi")):
        got = table.noise(NOISE_BETWEEN["l"], NOISE_BETWEEN["vgs"], NOISE_BETWEEN["vds"], freq)
        assert got == pytest.approx(direct[key], rel=NOISE_BETWEEN_LIMIT, abs=0)


def test_manifest_records_the_run(small):
    written = json.loads((small["folder"] / "manifest.json").read_text())
    assert written["generator"] == "himsi.tables"
    entries = {(e["device"], e["corner"]) for e in written["tables"]}
    assert entries == {(d, "tt") for d in tables.DEVICES}
    for entry in written["tables"]:
        assert entry["temp"] == 27.0 and entry["process"] == "tt"
        assert entry["ngspice"].startswith("ngspice-")
        assert Path(entry["library"]).is_file()
        assert entry["grid"]["l"] == list(SMALL.lengths)


def test_pfet_is_tabled_in_magnitudes(small):
    table = lookup.load("pfet", "tt", small["folder"])
    point = table.at(0.9, 0.8, 0.5, 0.0)
    assert point["id"] > 1e-6 and point["vth"] > 0.3 and point["cgs"] > 0


def raw_file(path, names, rows):
    header = ["Title: * raw test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.array(rows, "<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_file_is_read_by_name(tmp_path):
    raw_file(tmp_path / "dc.raw", ["v(v-sweep)", "@m.x0.m[gm]"], [[0.0, 1e-6], [0.5, 2e-5]])
    raw_file(tmp_path / "more.raw", ["v(g)"], [[0.25]])
    (tmp_path / "both.raw").write_bytes((tmp_path / "dc.raw").read_bytes()
                                        + (tmp_path / "more.raw").read_bytes())
    plots = tables.read_raw(tmp_path / "both.raw")
    assert len(plots) == 2
    assert list(plots[0]["@m.x0.m[gm]"]) == [1e-6, 2e-5]
    assert list(plots[1]["v(g)"]) == [0.25]


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "dc.raw"
    raw_file(path, ["v(v-sweep)", "@m.x0.m[gm]"], [[0.0, 1e-6], [0.5, 2e-5]])
    path.write_bytes(path.read_bytes()[:-3])
    with pytest.raises(BuildError, match="truncated"):
        tables.read_raw(path)


def test_raw_file_without_data_fails(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_text("Title: * raw test\nNo. Variables: 2\n")
    with pytest.raises(BuildError, match="no binary section"):
        tables.read_raw(path)


def test_build_without_kit_fails(tmp_path):
    with pytest.raises(BuildError, match="nokit"):
        tables.build(tmp_path / "out", corners=["tt"], pdk_root=tmp_path / "nokit", quiet=True)


def test_build_without_ngspice_fails(tmp_path):
    with pytest.raises(BuildError, match="not found"):
        tables.build(tmp_path / "out", corners=["tt"], ngspice=str(tmp_path / "ngspice"),
                     quiet=True)


def test_grid_that_straddles_a_bin_edge_fails(tmp_path):
    grid = Grid(lengths=(0.4, 0.6))
    with pytest.raises(BuildError, match="bin edges 0.5"):
        tables.build(tmp_path / "out", corners=["tt"], grid=grid, quiet=True)


def test_command_reports_a_missing_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert tables.main(["--out", str(tmp_path / "out"), "--corner", "tt"]) == 1
    assert "nokit" in capsys.readouterr().err
