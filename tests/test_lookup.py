import json
import math

import numpy as np
import pytest

from himsi import lookup, tables
from himsi.lookup import OffGrid, OutOfReach, TableDamaged, TableError, TableMissing
from himsi.tables import NFET, PFET

# the real grid edges with few nodes between, and a bin edge at 1 um
GRID = {
    "l": [0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 4.0],
    "vgs": [round(0.1 * k, 9) for k in range(13)],
    "vds": [0.05, 0.5, 1.0, 1.5, 2.0],
    "vsb": [0.0, 0.5, 1.0],
    "noise_vds": [0.05, 0.6, 1.2, 2.0],
    "noise_freq": [1e3, 1e6],
}


def bend(u):
    """Quadratic in log L on each side of 1 um, with a kink there as at a bin edge."""
    return np.where(u < 0, -0.8 * u + 0.3 * u**2, -1.2 * u - 0.2 * u**2)


def log_ratio(device, vgs):
    # gm/ID peaks at 20 for the nfet and dips to 10 for the pfet
    if device == NFET:
        return math.log(20) - 2 * (vgs - 0.3) ** 2
    return math.log(10) + 2 * (vgs - 0.9) ** 2


def exact(device, l, vgs, vds, vsb):
    """The functions the synthetic tables hold; each is quadratic along every axis."""
    u = np.log(l)
    log_id = -14 + 12 * vgs - 3 * vgs**2 + bend(u) + 0.2 * vds - 0.05 * vds**2 \
        - 0.8 * vsb + 0.1 * vsb**2
    log_gm = log_id + log_ratio(device, vgs)
    return {
        "id": np.exp(log_id), "gm": np.exp(log_gm),
        "gds": np.exp(log_id - 3 - 0.5 * vds), "gmb": np.exp(log_gm - 1.5),
        "vth": 0.4 + 0.1 * vsb - 0.02 * vsb**2 + 0.05 * bend(u),
        "vdsat": 0.05 + 0.3 * vgs**2 + 0.01 * vds,
        "cgg": 1e-14 * (2 + 0.5 * vgs - 0.1 * vgs**2 + 0.2 * u + 0.05 * u**2),
        "cgs": 1e-14 * (1.5 + 0.4 * vgs - 0.1 * vgs**2 + 0.1 * u),
        "cgd": 1e-15 * (1 + 0.1 * vds - 0.02 * vds**2),
        "cgb": 1e-15 * (2 - vgs + 0.2 * vgs**2 + 0.3 * vsb),
    }


def exact_noise(l, vgs, vds, freq):
    u = np.log(l)
    flicker = 3.0 if freq == 1e3 else 0.0
    return np.exp(-50 + 2 * vgs - 0.3 * vgs**2 + bend(u) + 0.1 * vds - 0.02 * vds**2 + flicker)


def write_table(folder, device, corner="tt", grid=GRID, breaks=(1.0,)):
    axes = {k: np.array(v, float) for k, v in grid.items()}
    mesh = np.meshgrid(axes["l"], axes["vgs"], axes["vds"], axes["vsb"], indexing="ij")
    arrays = {k: v.astype(np.float32) for k, v in exact(device, *mesh).items()}
    noise_mesh = np.meshgrid(axes["l"], axes["vgs"], axes["noise_vds"], indexing="ij")
    arrays["noise"] = np.stack([exact_noise(*noise_mesh, f) for f in axes["noise_freq"]], -1)
    entry = {"generator": "tests/test_lookup.py", "format": tables.FORMAT, "device": device,
             "corner": corner, "process": tables.CORNERS[corner].process,
             "temp": tables.CORNERS[corner].temp, "finger_w": 5.0, "nf": 1,
             "grid": {k: v.tolist() for k, v in axes.items()}, "l_breaks": list(breaks)}
    return tables.save_table(tables.table_file(folder, device, corner), entry, axes, arrays)


def rewrite(path, change):
    contents = dict(np.load(path))
    original = contents["manifest"]
    manifest = json.loads(str(original))
    change(contents, manifest)
    if contents.get("manifest") is original:
        contents["manifest"] = np.array(json.dumps(manifest))
    np.savez(path, **contents)


@pytest.fixture
def folder(tmp_path):
    write_table(tmp_path, NFET)
    write_table(tmp_path, PFET)
    return tmp_path


@pytest.fixture
def nfet(folder):
    return lookup.load("nfet", "tt", folder)


POINTS = [(0.42, 0.37, 0.31, 0.12), (0.85, 0.66, 1.27, 0.81), (1.3, 1.13, 0.07, 0.45),
          (3.1, 0.05, 1.96, 0.99), (1.0, 0.6, 0.5, 0.5), (0.35, 0.0, 0.05, 0.0),
          (4.0, 1.2, 2.0, 1.0)]


@pytest.mark.parametrize("point", POINTS)
def test_interpolation_is_exact_for_quadratics(nfet, point):
    want = exact(NFET, *point)
    got = nfet.at(*point)
    for name, value in want.items():
        assert got[name] == pytest.approx(float(value), rel=2e-6, abs=0), name
    assert got["gm_id"] == pytest.approx(float(want["gm"] / want["id"]), rel=2e-6)


def test_slopes_stop_at_the_bin_edge(tmp_path):
    # without the edge, slopes reach across the kink and miss by far more than rounding
    write_table(tmp_path, NFET, breaks=())
    table = lookup.load(NFET, "tt", tmp_path)
    point = (0.85, 0.6, 1.0, 0.5)
    miss = table.value("id", *point) / exact(NFET, *point)["id"] - 1
    assert abs(miss) > 1e-3


@pytest.mark.parametrize("point", [(0.42, 0.37, 0.31), (2.7, 0.93, 1.7), (4.0, 1.2, 2.0)])
@pytest.mark.parametrize("freq", [1e3, 1e6])
def test_noise_is_exact_for_quadratics(nfet, point, freq):
    assert nfet.noise(*point, freq) == pytest.approx(float(exact_noise(*point, freq)), rel=1e-9)


EDGES = [
    ("l", 0.35, 0.3499), ("l", 4.0, 4.0001),
    ("vgs", 0.0, -0.0001), ("vgs", 1.2, 1.2001),
    ("vds", 0.05, 0.0499), ("vds", 2.0, 2.0001),
    ("vsb", 0.0, -0.0001), ("vsb", 1.0, 1.0001),
]
LABEL = {"l": "L {} um", "vgs": "VGS {} V", "vds": "VDS {} V", "vsb": "VSB {} V"}


@pytest.mark.parametrize("axis,edge,past", EDGES)
def test_edge_passes_and_just_past_fails(nfet, axis, edge, past):
    point = {"l": 1.0, "vgs": 0.6, "vds": 0.5, "vsb": 0.5}
    nfet.value("id", **dict(point, **{axis: edge}))
    with pytest.raises(OffGrid) as error:
        nfet.value("id", **dict(point, **{axis: past}))
    message = str(error.value)
    assert NFET in message and "tt" in message
    assert LABEL[axis].format(f"{past:g}") in message


@pytest.mark.parametrize("axis,edge,past", [e for e in EDGES if e[0] != "vgs"])
def test_current_search_refuses_off_grid(nfet, axis, edge, past):
    point = {"l": 1.0, "vds": 0.5, "vsb": 0.5}
    nfet.vgs_for_id(1e-4, **dict(point, **{axis: edge}))
    with pytest.raises(OffGrid, match=LABEL[axis].format(f"{past:g}")):
        nfet.vgs_for_id(1e-4, **dict(point, **{axis: past}))


def test_nan_is_off_grid(nfet):
    with pytest.raises(OffGrid, match="VDS nan"):
        nfet.value("gm", 1.0, 0.6, float("nan"), 0.0)


def test_pfet_messages_use_magnitudes(folder):
    table = lookup.load("pfet", "tt", folder)
    with pytest.raises(OffGrid, match=r"VSD 2.0001 V is off the table .* VSG 0.6 V"):
        table.value("id", 1.0, 0.6, 2.0001, 0.0)


def test_single_length_table_holds_that_length_only(tmp_path):
    write_table(tmp_path, NFET, grid=dict(GRID, l=[1.0]), breaks=())
    table = lookup.load(NFET, "tt", tmp_path)
    assert table.value("id", 1.0, 0.6, 0.5, 0.5) == pytest.approx(
        float(exact(NFET, 1.0, 0.6, 0.5, 0.5)["id"]), rel=2e-6)
    with pytest.raises(OffGrid, match="holds only L 1 um"):
        table.value("id", 1.0001, 0.6, 0.5, 0.5)


@pytest.mark.parametrize("args,match", [
    ((1.0, 0.6, 0.6, 1e3, 0.1), "VSB 0 only"),
    ((1.0, 0.6, 0.6, 1e4), "not 10000 Hz"),
    ((1.0, 0.6, 2.0001, 1e3), "VDS 2.0001 V is off"),
    ((1.0, 0.6, 0.0499, 1e6), "VDS 0.0499 V is off"),
    ((4.0001, 0.6, 0.6, 1e6), "L 4.0001 um is off"),
])
def test_noise_off_grid_fails(nfet, args, match):
    nfet.noise(1.0, 0.6, 2.0, 1e3)
    with pytest.raises(OffGrid, match=match):
        nfet.noise(*args)


@pytest.mark.parametrize("vgs", [0.05, 0.537, 1.15])
def test_current_search_returns_the_gate_voltage(nfet, vgs):
    current = float(exact(NFET, 1.3, vgs, 0.8, 0.2)["id"])
    assert nfet.vgs_for_id(current, 1.3, 0.8, 0.2) == pytest.approx(vgs, abs=1e-6)


@pytest.mark.parametrize("scale", [1e-3, 1e3])
def test_current_out_of_reach_fails(nfet, scale):
    edge = 0.0 if scale < 1 else 1.2
    current = float(exact(NFET, 1.3, edge, 0.8, 0.2)["id"]) * scale
    with pytest.raises(OutOfReach, match=rf"{NFET} at tt: ID .* L 1.3 um, VDS 0.8 V, VSB 0.2 V"):
        nfet.vgs_for_id(current, 1.3, 0.8, 0.2)


@pytest.mark.parametrize("device,target,want", [
    (NFET, 18.0, 0.3 + math.sqrt(math.log(20 / 18) / 2)),
    (PFET, 11.0, 0.9 + math.sqrt(math.log(1.1) / 2)),
])
def test_gm_id_search_takes_the_crossing_nearest_strong_inversion(folder, device, target,
                                                                    want):
    # both curves cross the target twice, in opposite directions
    table = lookup.load(device, "tt", folder)
    assert table.vgs_for_gm_id(target, 1.0, 0.5, 0.0) == pytest.approx(want, abs=1e-6)
    point = table.at_gm_id(target, 1.0, 0.5, 0.0)
    assert point["gm_id"] == pytest.approx(target, rel=1e-6)
    assert point["vgs"] == pytest.approx(want, abs=1e-6)


def test_gm_id_out_of_reach_fails(nfet):
    with pytest.raises(OutOfReach, match="gm/ID 25 1/V is outside the range"):
        nfet.vgs_for_gm_id(25.0, 1.0, 0.5, 0.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableMissing) as error:
        lookup.load("nfet", "slow_cold", tmp_path)
    assert "nfet_01v8_lvt_slow_cold.npz" in str(error.value) and NFET in str(error.value)


def garble(path):
    path.write_bytes(np.random.default_rng(3).bytes(4096))


def truncate(path):
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])


def empty(path):
    path.write_bytes(b"")


def change(edit):
    return lambda path: rewrite(path, edit)


def put(array, value):
    array.flat[1] = value


DAMAGE = {
    "garbled": (garble, "unreadable"),
    "truncated": (truncate, "unreadable"),
    "empty": (empty, "unreadable"),
    "nan": (change(lambda c, m: put(c["gm"], np.nan)), "gm is nan at l"),
    "negative current": (change(lambda c, m: put(c["id"], -1.0)), "id is -1.0 at"),
    "zero noise": (change(lambda c, m: put(c["noise"], 0.0)), "noise is 0.0"),
    "shape": (change(lambda c, m: c.update(gds=c["gds"][..., :2])), "gds has shape"),
    "missing quantity": (change(lambda c, m: c.pop("cgd")), "no cgd"),
    "integer quantity": (change(lambda c, m: c.update(vth=c["vth"].astype(int))), "vth is of type"),
    "wrong device": (change(lambda c, m: m.update(device=PFET)), "holds device"),
    "wrong corner": (change(lambda c, m: m.update(corner="fast_hot")), "holds corner"),
    "wrong temperature": (change(lambda c, m: m.update(temp=85.0)), "temperature 85"),
    "wrong process": (change(lambda c, m: m.update(process="ff")), "process 'ff'"),
    "no manifest": (change(lambda c, m: c.pop("manifest")), "no manifest"),
    "manifest not json": (change(lambda c, m: c.update(manifest=np.array("{grid"))),
                          "not JSON"),
    "axis differs": (change(lambda c, m: m["grid"].update(vds=[0.05, 0.5, 1.0, 1.5, 2.5])),
                     "axis vds differs"),
    "axis not increasing": (change(lambda c, m: put(c["vsb"], 1.5)), "axis vsb is not"),
    "bin edge off the grid": (change(lambda c, m: m.update(l_breaks=[0.8])), "bin edges"),
    "old format": (change(lambda c, m: m.update(format=0)), "format 0"),
}


@pytest.mark.parametrize("case", DAMAGE)
def test_damaged_table_fails(folder, case):
    damage, match = DAMAGE[case]
    path = tables.table_file(folder, NFET, "tt")
    damage(path)
    with pytest.raises(TableDamaged, match=match) as error:
        lookup.load(NFET, "tt", folder)
    assert str(path) in str(error.value) and NFET in str(error.value)


def test_unknown_corner_and_device_fail(folder):
    with pytest.raises(TableError, match="no corner 'nocorner'"):
        lookup.load("nfet", "nocorner", folder)
    with pytest.raises(ValueError, match="unknown device"):
        lookup.load("nokit_nfet", "tt", folder)


def _hermite_by_hand(nodes, x, i):
    """The cubic Hermite weights of segment i written out: values at both ends, and the
    slopes from the parabola through each end node and its neighbours."""
    h = nodes[i + 1] - nodes[i]
    t = (x - nodes[i]) / h
    weights = np.zeros(len(nodes))
    weights[i] += 2 * t**3 - 3 * t**2 + 1
    weights[i + 1] += -2 * t**3 + 3 * t**2
    for j, factor in ((i, h * (t**3 - 2 * t**2 + t)), (i + 1, h * (t**3 - t**2))):
        a = min(max(j - 1, 0), len(nodes) - 3)
        xs = nodes[a:a + 3]
        for k in range(3):
            others = [xs[m] for m in range(3) if m != k]
            # derivative at nodes[j] of the Lagrange basis polynomial of xs[k]
            slope = ((nodes[j] - others[0]) + (nodes[j] - others[1])) / (
                (xs[k] - others[0]) * (xs[k] - others[1]))
            weights[a + k] += factor * slope
    return weights


@pytest.mark.parametrize("x", [0.05, 0.37, 0.5, 0.93, 1.61, 1.99])
def test_segment_weights_match_the_hermite_formula(x):
    nodes = np.array([0.05, 0.2, 0.5, 0.75, 1.0, 1.6, 2.0])
    index, weights = lookup._hermite_weights(nodes, x)
    got = np.zeros(len(nodes))
    got[index] = weights
    i = min(max(int(np.searchsorted(nodes, x, side="right")) - 1, 0), len(nodes) - 2)
    assert got == pytest.approx(_hermite_by_hand(nodes, x, i), abs=1e-12)
    # a cubic through the nodes with those slopes reproduces a quadratic exactly
    assert float(got @ nodes**2) == pytest.approx(x * x, rel=1e-12)
