"""Interpolation in the gm/ID tables, which answers on the swept grid or raises."""

from __future__ import annotations

import json
import zipfile
from pathlib import Path

import numpy as np

from himsi.tables import (CORNERS, DEFAULT_DIR, FORMAT, NOISE_FREQ, PFET, QUANTITIES,
                          device_name, table_file)

AXES = ("l", "vgs", "vds", "vsb")
NOISE_AXES = ("l", "vgs", "noise_vds", "noise_freq")
# quantities interpolated in their logarithm
LOG = ("id", "gm", "gds", "gmb", "noise")
LOG_AXES = ("l",)
# slack on the grid edges for values typed in decimal
EDGE = 1e-9


class TableError(Exception):
    """A table that cannot answer: missing, damaged, or asked off its grid."""


class TableMissing(TableError):
    pass


class TableDamaged(TableError):
    pass


class OffGrid(TableError):
    pass


class OutOfReach(TableError):
    """A target current or gm/ID that the table does not reach at the given bias."""


def _hermite_weights(nodes, x, breaks=()):
    """Node indices and weights of a C1 cubic through the nodes, slopes from local parabolas.

    The weights do not depend on the data, so one set serves every quantity and the
    interpolation in four axes is the product of four one-axis sets. Slopes never reach
    across a break (a node where the model's bin changes), so the kink there stays local.
    Within a segment each weight is a cubic in t, kept as its coefficients (_segment).
    """
    n = len(nodes)
    if n == 1:
        return np.array([0]), np.array([1.0])
    i = min(max(int(np.searchsorted(nodes, x, side="right")) - 1, 0), n - 2)
    index, matrix = _segment(nodes, i, breaks)
    t = (x - nodes[i]) / (nodes[i + 1] - nodes[i])
    return index, matrix @ np.array([1.0, t, t * t, t * t * t])


_SEGMENTS = {}


def _segment(nodes, i, breaks):
    """The weights of segment i as polynomials in t: node indices and one row of
    coefficients (1, t, t^2, t^3) for each."""
    key = (id(nodes), i, tuple(breaks))
    hit = _SEGMENTS.get(key)
    if hit is not None and hit[0] is nodes:
        return hit[1], hit[2]
    n = len(nodes)
    first = max([b for b in breaks if b <= i], default=0)
    last = min([b for b in breaks if b >= i + 1], default=n - 1)
    h = nodes[i + 1] - nodes[i]
    # the cubic Hermite basis: values at both ends, then h times the slopes at both ends
    rows = {i: np.array([1.0, 0.0, -3.0, 2.0]), i + 1: np.array([0.0, 0.0, 3.0, -2.0])}
    for j, basis in ((i, h * np.array([0.0, 1.0, -2.0, 1.0])),
                     (i + 1, h * np.array([0.0, 0.0, -1.0, 1.0]))):
        for k, w in _slope_at(nodes, first, last, j - first).items():
            rows[k + first] = rows.get(k + first, np.zeros(4)) + basis * w
    index = np.array(sorted(rows))
    matrix = np.array([rows[k] for k in index])
    _SEGMENTS[key] = (nodes, index, matrix)
    return index, matrix


_SLOPES = {}


def _slope_at(nodes, first, last, j):
    """_slope of a segment, kept: the weights depend only on the nodes."""
    key = (id(nodes), first, last, j)
    if key not in _SLOPES:
        _SLOPES[key] = (nodes, _slope(nodes[first:last + 1], j))
    return _SLOPES[key][1]


def _slope(nodes, j):
    """Derivative at node j of the parabola through j and its neighbours, as node weights."""
    n = len(nodes)
    if n == 2:
        h = nodes[1] - nodes[0]
        return {0: -1.0 / h, 1: 1.0 / h}
    a = min(max(j - 1, 0), n - 3)
    stencil = range(a, a + 3)
    x = nodes[j]
    out = {}
    for k in stencil:
        total = 0.0
        for m in stencil:
            if m == k:
                continue
            term = 1.0 / (nodes[k] - nodes[m])
            for p in stencil:
                if p not in (k, m):
                    term *= (x - nodes[p]) / (nodes[k] - nodes[p])
            total += term
        out[k] = total
    return out


class Table:
    """One device at one corner, per finger of finger_w, with pfet values as magnitudes."""

    def __init__(self, path, device, corner, manifest, axes, arrays):
        self.path = Path(path)
        self.device = device
        self.corner = corner
        self.manifest = manifest
        self.temp = manifest["temp"]
        self.finger_w = manifest["finger_w"]
        self.axes = axes
        self._values = {q: (np.log(a) if q in LOG else a) for q, a in arrays.items()}
        # interpolation runs in log L because most quantities go roughly as a power of L
        self._nodes = {k: (np.log(v) if k in LOG_AXES else v) for k, v in axes.items()}
        self._breaks = {k: () for k in axes}
        self._breaks["l"] = tuple(int(np.argmin(abs(axes["l"] - e))) for e in manifest["l_breaks"])

    def __repr__(self):
        return f"Table({self.device!r}, {self.corner!r}, {str(self.path)!r})"

    def _where(self):
        return f"{self.device} at {self.corner}"

    def _label(self, axis):
        names = {"l": "L", "vgs": "VGS", "vds": "VDS", "noise_vds": "VDS", "vsb": "VSB",
                 "noise_freq": "frequency"}
        if self.device == PFET:
            names.update(vgs="VSG", vds="VSD", noise_vds="VSD", vsb="VBS")
        unit = {"l": "um", "noise_freq": "Hz"}.get(axis, "V")
        return names[axis], unit

    def _point(self, l, vgs=None, vds=None, vsb=None):
        parts = []
        for axis, value in (("l", l), ("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            if value is not None:
                name, unit = self._label(axis)
                parts.append(f"{name} {value:g} {unit}")
        return ", ".join(parts)

    def _weights(self, axis, value, point):
        nodes = self.axes[axis]
        lo, hi = nodes[0], nodes[-1]
        if len(nodes) == 1 and not abs(value - lo) <= EDGE:
            name, unit = self._label(axis)
            raise OffGrid(f"{self._where()}: the table holds only {name} {lo:g} {unit}, "
                          f"not {value:g} {unit}, at {point}")
        if len(nodes) == 1:
            return np.array([0]), np.array([1.0])
        if not lo - EDGE <= value <= hi + EDGE:
            name, unit = self._label(axis)
            raise OffGrid(f"{self._where()}: {name} {value:g} {unit} is off the table "
                          f"({lo:g} to {hi:g} {unit}) at {point}")
        value = min(max(value, lo), hi)
        x = np.log(value) if axis in LOG_AXES else value
        return _hermite_weights(self._nodes[axis], x, self._breaks[axis])

    def _reduce(self, quantity, l, vds, vsb, point):
        """The quantity along the VGS nodes at (L, VDS, VSB), in its interpolation variable."""
        table = self._values[quantity]
        (il, wl), (id_, wd), (ib, wb) = (self._weights(a, v, point)
                                         for a, v in (("l", l), ("vds", vds), ("vsb", vsb)))
        block = table[np.ix_(il, np.arange(table.shape[1]), id_, ib)].astype(float)
        return wl @ (block @ wb @ wd)

    def _along_vgs(self, column, vgs, point):
        index, weights = self._weights("vgs", vgs, point)
        return float(column[index] @ weights)

    def value(self, quantity, l, vgs, vds, vsb=0.0):
        """One quantity at a point, in the units of tables.QUANTITIES."""
        if quantity not in QUANTITIES:
            raise KeyError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        point = self._point(l, vgs, vds, vsb)
        sets = [self._weights(a, v, point) for a, v in zip(AXES, (l, vgs, vds, vsb))]
        result = _contract(self._values[quantity], sets)
        return float(np.exp(result)) if quantity in LOG else result

    def at(self, l, vgs, vds, vsb=0.0):
        """Every quantity at a point, with gm/ID added."""
        point = self._point(l, vgs, vds, vsb)
        sets = [self._weights(a, v, point) for a, v in zip(AXES, (l, vgs, vds, vsb))]
        out = {}
        for quantity in QUANTITIES:
            result = _contract(self._values[quantity], sets)
            out[quantity] = float(np.exp(result)) if quantity in LOG else result
        out["gm_id"] = out["gm"] / out["id"]
        return out

    def gm_id(self, l, vgs, vds, vsb=0.0):
        return self.value("gm", l, vgs, vds, vsb) / self.value("id", l, vgs, vds, vsb)

    def _solve(self, curve, at_nodes, target, l, vds, vsb, what):
        """VGS where curve(vgs) equals target. Of several crossings we take the one nearest
        strong inversion, because that is the branch a sizing works on."""
        nodes = self.axes["vgs"]
        offset = at_nodes - target
        exact = np.flatnonzero(offset == 0)
        brackets = np.flatnonzero(offset[:-1] * offset[1:] < 0)
        if exact.size == 0 and brackets.size == 0:
            low, high = (offset + target).min(), (offset + target).max()
            raise OutOfReach(f"{self._where()}: {what} is outside the range {low:.4g} to "
                             f"{high:.4g} that VGS {nodes[0]:g} to {nodes[-1]:g} V gives at "
                             f"{self._point(l, vds=vds, vsb=vsb)}")
        if brackets.size == 0 or (exact.size and exact[-1] > brackets[-1]):
            return float(nodes[exact[-1]])
        j = brackets[-1]
        lo, hi, sign_lo = nodes[j], nodes[j + 1], np.sign(offset[j])
        while hi - lo > 1e-9:
            mid = 0.5 * (lo + hi)
            if np.sign(curve(mid) - target) == sign_lo:
                lo = mid
            else:
                hi = mid
        return float(0.5 * (lo + hi))

    def vgs_for_id(self, id, l, vds, vsb=0.0):
        """VGS (VSG for the pfet) that carries id amperes in one finger."""
        if not id > 0:
            raise ValueError(f"{self._where()}: drain current {id!r} must be positive")
        point = self._point(l, vds=vds, vsb=vsb)
        column = self._reduce("id", l, vds, vsb, point)
        return self._solve(lambda v: np.exp(self._along_vgs(column, v, point)), np.exp(column),
                           id, l, vds, vsb, f"ID {id:g} A per finger")

    def vgs_for_gm_id(self, gm_id, l, vds, vsb=0.0):
        """VGS at which gm/ID equals gm_id."""
        point = self._point(l, vds=vds, vsb=vsb)
        log_id = self._reduce("id", l, vds, vsb, point)
        log_gm = self._reduce("gm", l, vds, vsb, point)

        def ratio(v):
            return np.exp(self._along_vgs(log_gm, v, point) - self._along_vgs(log_id, v, point))

        return self._solve(ratio, np.exp(log_gm - log_id), gm_id, l, vds, vsb,
                           f"gm/ID {gm_id:g} 1/V")

    def at_gm_id(self, gm_id, l, vds, vsb=0.0):
        """Every quantity at the VGS that gives gm_id, with that VGS under 'vgs'."""
        vgs = self.vgs_for_gm_id(gm_id, l, vds, vsb)
        out = self.at(l, vgs, vds, vsb)
        out["vgs"] = vgs
        return out

    def noise(self, l, vgs, vds, freq, vsb=0.0):
        """Drain current noise density of one finger in A^2/Hz, gate, source and body held."""
        point = self._point(l, vgs, vds, vsb)
        if abs(vsb) > EDGE:
            raise OffGrid(f"{self._where()}: noise is tabled at VSB 0 only, not at {point}")
        table = self._values["noise"]
        freqs = self.axes["noise_freq"]
        hit = np.flatnonzero(np.isclose(freqs, freq, rtol=1e-9, atol=0))
        if hit.size != 1:
            raise OffGrid(f"{self._where()}: noise is tabled at "
                          f"{', '.join(f'{f:g}' for f in freqs)} Hz, not {freq:g} Hz, at {point}")
        sets = [self._weights(a, v, point) for a, v in
                zip(NOISE_AXES, (l, vgs, vds))] + [(hit, np.ones(1))]
        return float(np.exp(_contract(table, sets)))


def _contract(table, sets):
    """Weighted sum of the table over the product of per-axis (indices, weights)."""
    block = table[np.ix_(*(index for index, _ in sets))].astype(float)
    for _, weights in reversed(sets):
        block = block @ weights
    return float(block)


def _same(axis, listed):
    listed = np.asarray(listed if listed is not None else [], dtype=float)
    return listed.shape == axis.shape and np.allclose(axis, listed, rtol=0, atol=EDGE)


def _damaged(path, device, corner, why):
    return TableDamaged(f"table {path} for {device} at {corner} is damaged: {why}")


def load(device, corner, directory=DEFAULT_DIR):
    """Read and check one table. The device is the kit's name or 'nfet' or 'pfet'."""
    device = device_name(device)
    if corner not in CORNERS:
        raise TableError(f"{device}: no corner {corner!r}; the tables hold {', '.join(CORNERS)}")
    path = table_file(directory, device, corner)
    if not path.is_file():
        raise TableMissing(f"table {path} for {device} at {corner} is missing; "
                           "run `himsi tables` first")

    try:
        with np.load(path, allow_pickle=False) as data:
            contents = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
        raise _damaged(path, device, corner, f"unreadable ({error})") from None

    try:
        manifest = json.loads(str(contents.pop("manifest")))
    except KeyError:
        raise _damaged(path, device, corner, "no manifest") from None
    except (ValueError, TypeError) as error:
        raise _damaged(path, device, corner, f"manifest is not JSON ({error})") from None
    if not isinstance(manifest, dict):
        raise _damaged(path, device, corner, "manifest is not a mapping")
    if manifest.get("format") != FORMAT:
        raise _damaged(path, device, corner, f"format {manifest.get('format')!r}, not {FORMAT}")
    for key, want in (("device", device), ("corner", corner)):
        if manifest.get(key) != want:
            raise _damaged(path, device, corner, f"it holds {key} {manifest.get(key)!r}")
    if manifest.get("process") != CORNERS[corner].process:
        raise _damaged(path, device, corner, f"process {manifest.get('process')!r} for {corner}")
    if manifest.get("temp") != CORNERS[corner].temp:
        raise _damaged(path, device, corner, f"temperature {manifest.get('temp')!r} for {corner}")
    if not isinstance(manifest.get("finger_w"), (int, float)):
        raise _damaged(path, device, corner, "manifest has no finger width")
    grid = manifest.get("grid")
    if not isinstance(grid, dict):
        raise _damaged(path, device, corner, "manifest has no grid")

    axes = {}
    for name in AXES + NOISE_AXES[2:]:
        axis = contents.get(name)
        if axis is None or axis.ndim != 1 or axis.size == 0 or axis.dtype.kind != "f":
            raise _damaged(path, device, corner, f"axis {name} missing or not a vector")
        if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise _damaged(path, device, corner, f"axis {name} is not finite and increasing")
        if not _same(axis, grid.get(name)):
            raise _damaged(path, device, corner, f"axis {name} differs from the manifest")
        axes[name] = axis.astype(float)
    if not _same(axes["noise_freq"], NOISE_FREQ):
        raise _damaged(path, device, corner, f"noise frequencies {axes['noise_freq']}")
    breaks = manifest.get("l_breaks")
    inner = axes["l"][1:-1]
    if not isinstance(breaks, list) or not all(
            isinstance(e, (int, float)) and np.any(np.isclose(inner, e, rtol=0, atol=EDGE))
            for e in breaks):
        raise _damaged(path, device, corner, f"bin edges {breaks!r} are not inner L nodes")

    shape = tuple(axes[a].size for a in AXES)
    noise_shape = tuple(axes[a].size for a in NOISE_AXES)
    arrays = {}
    for name, want in [(q, shape) for q in QUANTITIES] + [("noise", noise_shape)]:
        values = contents.get(name)
        if values is None:
            raise _damaged(path, device, corner, f"no {name}")
        if values.shape != want:
            raise _damaged(path, device, corner, f"{name} has shape {values.shape}, not {want}")
        if values.dtype.kind != "f":
            raise _damaged(path, device, corner, f"{name} is of type {values.dtype}")
        bad = ~np.isfinite(values)
        if name in LOG:
            bad |= values <= 0
        if bad.any():
            first = np.unravel_index(np.flatnonzero(bad)[0], want)
            grid_axes = AXES if name != "noise" else NOISE_AXES
            where = ", ".join(f"{a} {axes[a][i]:g}" for a, i in zip(grid_axes, first))
            raise _damaged(path, device, corner, f"{name} is {values[first]} at {where}")
        arrays[name] = values
    return Table(path, device, corner, manifest, axes, arrays)
