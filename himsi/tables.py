"""gm/ID tables of the kit's low-VT transistors, swept in ngspice at each process and
temperature that a corner of the worked case or of sign-off uses."""

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from himsi.circuit import FINGER_W, NFET, PFET

GENERATOR = "himsi.tables"
FORMAT = 1
ROOT = Path(__file__).resolve().parents[1]
DEFAULT_DIR = ROOT / "build" / "tables"
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

DEVICES = (NFET, PFET)
SHORT = {"nfet": NFET, "pfet": PFET}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 27.0),
    "slow_cold": Corner("slow_cold", "ss", -40.0),
    "fast_hot": Corner("fast_hot", "ff", 85.0),
    # the crossings that the project holds as corners of its own: fs, and ss hot
    "fs_hot": Corner("fs_hot", "fs", 85.0),
    "ss_hot": Corner("ss_hot", "ss", 85.0),
    # the f0 trim's search runs at 27 C with each corner's process
    "ss_27": Corner("ss_27", "ss", 27.0),
    "ff_27": Corner("ff_27", "ff", 27.0),
}

# table quantities and their units, all per finger of FINGER_W
QUANTITIES = {
    "id": "A", "gm": "S", "gds": "S", "gmb": "S", "vth": "V", "vdsat": "V",
    "cgg": "F", "cgs": "F", "cgd": "F", "cgb": "F",
}
NOISE_FREQ = (1e3, 1e6)
OP_PARAMS = ("id", "gm", "gds", "gmbs", "vth", "vdsat",
             "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo")


@dataclass(frozen=True)
class Grid:
    """Sweep grid in um and V. VGS and each VDS segment are (start, stop, step) of a dc sweep.

    Every bin edge of the kit inside the L range must be an L node. VDS is finer in triode,
    where the current bends most. Noise is taken at VSB 0 only, at the noise_vds values.
    Three values spread over 0.1 to 1.5 V left errors of up to 80 % between them at 1 kHz,
    so we take eleven, which cost about 2 s a run.
    """

    lengths: tuple = (0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 1.75,
                      2.0, 2.25, 2.5, 2.75, 3.0, 3.5, 4.0)
    vgs: tuple = (0.0, 1.2, 0.025)
    vds: tuple = ((0.05, 0.2, 0.025), (0.25, 2.0, 0.05))
    vsb: tuple = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
    noise_vds: tuple = (0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 2.0)

    def axes(self):
        return {"l": np.array(self.lengths, float),
                "vgs": _sweep(*self.vgs),
                "vds": np.concatenate([_sweep(*segment) for segment in self.vds]),
                "vsb": np.array(self.vsb, float),
                "noise_vds": np.array(self.noise_vds, float),
                "noise_freq": np.array(NOISE_FREQ, float)}


DEFAULT_GRID = Grid()


class BuildError(RuntimeError):
    pass


def _sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


def device_name(device):
    name = SHORT.get(device, device)
    if name not in DEVICES:
        raise ValueError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    return name


def table_file(directory, device, corner):
    short = device_name(device).removeprefix("sky130_fd_pr__")
    return Path(directory) / f"{short}_{corner}.npz"


def kit_library(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set, so the sky130A model library cannot be found")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise BuildError(f"model library {path} not found")
    return path


def ngspice_version(ngspice="ngspice"):
    exe = shutil.which(ngspice)
    if exe is None:
        raise BuildError(f"{ngspice} not found on PATH")
    out = subprocess.run([exe, "--version"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-(\S+)", out)
    if not found:
        raise BuildError(f"cannot read the ngspice version from {out!r}")
    return f"ngspice-{found.group(1)}"


def bin_edges(device, library):
    """Lengths (um) at which the kit changes model bin for one finger of FINGER_W."""
    source = Path(library).parent / "continuous" / "models_fet.spice"
    try:
        text = source.read_text()
    except OSError as error:
        raise BuildError(f"cannot read the kit's FET models: {error}") from None
    sub = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", text, re.M | re.S | re.I)
    model = sub and re.search(rf"^M{device}\s+(?:\S+\s+){{4}}(\S+)", sub.group(0), re.M | re.I)
    if not model:
        raise BuildError(f"{source}: no subcircuit {device} with a model line")
    width = FINGER_W * 1e-6
    edges = set()
    for header in re.finditer(rf"^\.model\s+{re.escape(model.group(1))}\.\d+\s", text, re.M):
        block = text[header.end():header.end() + 400]
        limits = {k: float(v) for k, v in re.findall(r"\b([lw]m(?:in|ax))\s*=\s*(\S+)", block)}
        if len(limits) == 4 and limits["wmin"] <= width < limits["wmax"]:
            edges.update(round(limits[k] * 1e6, 6) for k in ("lmin", "lmax"))
    if not edges:
        raise BuildError(f"{source}: no bins of {model.group(1)} at W {FINGER_W:g} um")
    return sorted(edges)


def l_breaks(device, grid, library):
    """Bin edges inside the L range; each must be a grid node so no interval spans two bins."""
    lengths = grid.axes()["l"]
    inside = [e for e in bin_edges(device, library) if lengths[0] < e < lengths[-1]]
    missing = [e for e in inside if not np.any(np.isclose(lengths, e, rtol=0, atol=1e-9))]
    if missing:
        raise BuildError(f"{device}: L grid must include the bin edges "
                         f"{', '.join(f'{e:g}' for e in missing)} um")
    return inside


# netlist

def _inst(device, k):
    return f"m.x{k}.m{device}"


def netlist(device, corner, grid, library):
    """One deck for one device at one corner: every L in parallel, noise first, then dc."""
    axes = grid.axes()
    pmos = device == PFET
    # pfet sources are flipped so that every swept value is a positive magnitude
    gate, drain, body = ("0 g", "0 d", "b 0") if pmos else ("g 0", "d 0", "0 b")
    lines = [
        f"* {device} at {corner.name}, generated by {GENERATOR}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        f"Vg {gate} dc 0 ac 1",
        f"Vd {drain} dc {axes['noise_vds'][0]:g}",
        f"Vb {body} dc 0",
        "Hsense sense 0 Vd 1",
    ]
    for k, length in enumerate(axes["l"]):
        lines.append(f"X{k} d g 0 b {device} L={length:g} W={FINGER_W:g} nf=1")

    lines += [".control", "set appendwrite", "alter vb dc = 0"]
    # every L at once, each device's own share of the noise in Vd
    f_lo, f_hi = NOISE_FREQ
    for vds in axes["noise_vds"]:
        lines.append(f"alter vd dc = {vds:g}")
        for vgs in axes["vgs"]:
            lines += [f"alter vg dc = {vgs:g}",
                      f"noise v(sense) vg lin 2 {f_lo:g} {f_hi:g} 1",
                      "setplot noise1", "write noise.raw", "destroy all"]

    saved = ["v(g)", "v(d)", "v(b)"]
    saved += [f"@{_inst(device, k)}[{p}]" for k in range(len(axes["l"])) for p in OP_PARAMS]
    lines.append("save " + " ".join(saved))
    start, stop, step = grid.vgs
    for vsb in axes["vsb"]:
        lines.append(f"alter vb dc = {vsb:g}")
        for dstart, dstop, dstep in grid.vds:
            lines += [f"dc vg {start:g} {stop:g} {step:g} vd {dstart:g} {dstop:g} {dstep:g}",
                      "write dc.raw", "destroy all"]
    lines += ["echo sweeps done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# raw files

def read_raw(path):
    """Plots of an ngspice binary raw file, as a list of {vector name: array}."""
    data = Path(path).read_bytes()
    plots, pos = [], 0
    while pos < len(data):
        mark = data.find(b"Binary:\n", pos)
        if mark < 0:
            raise BuildError(f"{path}: no binary section after byte {pos}")
        header = data[pos:mark].decode("ascii", "replace").splitlines()
        fields, names, in_vars = {}, [], False
        for line in header:
            if in_vars and line.startswith("\t"):
                names.append(line.split("\t")[2])
                continue
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
            in_vars = key.strip() == "Variables"
        if "complex" in fields.get("Flags", ""):
            raise BuildError(f"{path}: complex plot {fields.get('Plotname')}")
        nvars, npoints = int(fields["No. Variables"]), int(fields["No. Points"])
        if len(names) != nvars:
            raise BuildError(f"{path}: {len(names)} names for {nvars} variables")
        start = mark + len(b"Binary:\n")
        stop = start + 8 * nvars * npoints
        if stop > len(data):
            raise BuildError(f"{path}: truncated plot {len(plots)}")
        values = np.frombuffer(data[start:stop], "<f8").reshape(npoints, nvars)
        plots.append({name: values[:, j] for j, name in enumerate(names)})
        pos = stop
    return plots


def _op_vectors(plot):
    """Map (instance index, op parameter) to the vector, whatever wrapper ngspice put on it."""
    found = {}
    for name, vector in plot.items():
        hit = re.search(r"@m\.x(\d+)\.[^\[]+\[(\w+)\]", name)
        if hit:
            found[int(hit.group(1)), hit.group(2)] = vector
    return found


def _check_axis(what, got, want, where):
    if got.shape != want.shape or not np.allclose(got, want, rtol=0, atol=1e-6):
        raise BuildError(f"{where}: {what} swept as {got[:4]}... instead of {want[:4]}...")


def collect(run_dir, device, grid):
    """Arrays of one run: quantities shaped (L, VGS, VDS, VSB), noise (L, VGS, noise VDS, f)."""
    axes = grid.axes()
    nl, ng, nd, nb = (len(axes[k]) for k in ("l", "vgs", "vds", "vsb"))
    sign = -1.0 if device == PFET else 1.0
    out = {q: np.empty((nl, ng, nd, nb), np.float32) for q in QUANTITIES}

    plots = read_raw(run_dir / "dc.raw")
    segments = [_sweep(*segment) for segment in grid.vds]
    if len(plots) != nb * len(segments):
        raise BuildError(f"{run_dir}/dc.raw holds {len(plots)} dc plots for "
                         f"{nb} VSB values of {len(segments)} VDS segments")
    for index, plot in enumerate(plots):
        b, s = divmod(index, len(segments))
        vds = segments[s]
        first = sum(len(v) for v in segments[:s])
        span = slice(first, first + len(vds))
        where = f"{run_dir}/dc.raw plot {index}"
        if "v(g)" not in plot:
            raise BuildError(f"{where}: no v(g)")
        vgs_mesh, vds_mesh = np.meshgrid(axes["vgs"], vds)
        _check_axis("VGS", sign * plot["v(g)"], vgs_mesh.ravel(), where)
        _check_axis("VDS", sign * plot["v(d)"], vds_mesh.ravel(), where)
        _check_axis("VSB", -sign * plot["v(b)"], np.full(vgs_mesh.size, axes["vsb"][b]), where)
        ops = _op_vectors(plot)
        for k in range(nl):
            try:
                raw = {p: ops[k, p].reshape(len(vds), ng).T for p in OP_PARAMS}
            except KeyError as missing:
                raise BuildError(f"{where}: no vector {missing} for L {axes['l'][k]:g}") from None
            # BSIM4 gives pfet values as magnitudes, and the overlap capacitances apart
            cell = {
                "id": raw["id"], "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmbs"],
                "vth": raw["vth"], "vdsat": raw["vdsat"],
                "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
                "cgs": -raw["cgs"] + raw["cgso"],
                "cgd": -raw["cgd"] + raw["cgdo"],
                "cgb": -raw["cgb"] + raw["cgbo"],
            }
            for q in QUANTITIES:
                out[q][k, :, span, b] = cell[q]

    plots = read_raw(run_dir / "noise.raw")
    nn, nf = len(axes["noise_vds"]), len(axes["noise_freq"])
    if len(plots) != nn * ng:
        raise BuildError(f"{run_dir}/noise.raw holds {len(plots)} plots for {nn * ng} points")
    noise = np.empty((nl, ng, nn, nf))
    for index, plot in enumerate(plots):
        d, g = divmod(index, ng)
        freq = plot.get("frequency")
        if freq is None or not np.allclose(freq, axes["noise_freq"]):
            raise BuildError(f"{run_dir}/noise.raw plot {index}: frequencies {freq}")
        for k in range(nl):
            name = f"onoise.{_inst(device, k)}"
            if name not in plot:
                raise BuildError(f"{run_dir}/noise.raw plot {index}: no {name}")
            noise[k, g, d, :] = plot[name] ** 2
    out["noise"] = noise

    for name, values in out.items():
        if not np.all(np.isfinite(values)):
            raise BuildError(f"{run_dir}: {name} has non-finite values")
    return out


# one run

def manifest_entry(device, corner, grid, library, version):
    return {
        "generator": GENERATOR, "format": FORMAT,
        "device": device, "corner": corner.name, "process": corner.process,
        "temp": corner.temp, "library": str(library), "ngspice": version,
        "finger_w": FINGER_W, "nf": 1,
        "grid": {k: v.tolist() for k, v in grid.axes().items()},
        "l_breaks": l_breaks(device, grid, library),
        "units": {**QUANTITIES, "noise": "A^2/Hz", "l": "um"},
        "convention": ("pfet voltages are magnitudes VSG, VSD, VBS; every quantity is "
                       "per finger and positive; noise is the drain current density with "
                       "gate, source and body held, at VSB 0"),
    }


def run_one(device, corner, grid, out_dir, library, version, ngspice="ngspice"):
    started = time.monotonic()
    run_dir = Path(out_dir) / "run" / table_file("", device, corner.name).stem
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(
        "* generated by himsi.tables\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (run_dir / "sweep.spice").write_text(netlist(device, corner, grid, library))

    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(run_dir / "sweep.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "sweep.spice"], cwd=run_dir, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (run_dir / "sweep.log").read_text(errors="replace")
    if result.returncode != 0 or "sweeps done" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise BuildError(f"ngspice failed for {device} at {corner.name} "
                         f"(exit {result.returncode}), see {run_dir}/sweep.log:\n{tail}")

    arrays = collect(run_dir, device, grid)
    # the raw files are about 60 MB a run and hold nothing the table lacks
    for raw in ("dc.raw", "noise.raw"):
        (run_dir / raw).unlink()
    entry = manifest_entry(device, corner, grid, library, version)
    entry["seconds"] = round(time.monotonic() - started, 2)
    path = save_table(table_file(out_dir, device, corner.name), entry, grid.axes(), arrays)
    entry["file"] = path.name
    return entry


def save_table(path, entry, axes, arrays):
    """Write one table; the file appears only when complete."""
    path = Path(path)
    partial = path.with_name(path.stem + ".partial.npz")
    np.savez(partial, manifest=np.array(json.dumps(entry)), **axes, **arrays)
    os.replace(partial, path)
    return path


def build(out_dir=DEFAULT_DIR, corners=None, devices=None, jobs=None, grid=DEFAULT_GRID,
          ngspice="ngspice", pdk_root=None, quiet=False):
    """Sweep every device at every corner into out_dir and return the manifest."""
    started = time.monotonic()
    corners = [CORNERS[c] for c in (corners or CORNERS)]
    devices = [device_name(d) for d in (devices or DEVICES)]
    library = kit_library(pdk_root)
    version = ngspice_version(ngspice)
    for device in devices:
        l_breaks(device, grid, library)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    runs = [(d, c) for c in corners for d in devices]
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(runs)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, d, c, grid, out_dir, library, version, ngspice)
                   for d, c in runs]
        entries = [f.result() for f in futures]

    manifest = {"generator": GENERATOR, "format": FORMAT, "jobs": jobs,
                "seconds": round(time.monotonic() - started, 2), "tables": entries}
    (out_dir / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    if not quiet:
        for e in entries:
            print(f"  {e['file']:<28} {e['seconds']:6.1f} s")
        print(f"tables: {len(entries)} runs on {jobs} workers in {manifest['seconds']:.1f} s "
              f"into {out_dir}")
    return manifest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="himsi tables",
                                     description="Build the gm/ID tables with ngspice.")
    parser.add_argument("--out", default=str(DEFAULT_DIR), help="output folder")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to build (repeatable; default all)")
    parser.add_argument("--device", action="append", choices=sorted(SHORT),
                        help="device to build (repeatable; default both)")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    try:
        build(args.out, args.corner, args.device, args.jobs)
    except BuildError as error:
        print(f"himsi tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
