"""The f0 trim: C1 and C2 as banks of one MiM unit with NMOS switches to GND, set by one binary
code, and the code that puts the low-pass f0 nearest its target at each corner."""

from __future__ import annotations

import math

from .circuit import FINGER_W, NFET, PFET
from .passives import MIM, mim_side, mim_value

# zero-bias drain capacitances of the kit's lvt models (nlowvt_model and plowvt_model in the
# combined set's models_fet.spice): junction bottom (F/m2), sidewall and gate-edge sidewall
# (F/m), and gate-drain overlap (F/m)
DRAIN = {NFET: (1.21e-3, 3.23e-11, 1.80e-10, 2.39e-10),
         PFET: (7.68e-4, 9.16e-11, 2.39e-10, 2.0e-11)}
# drain diffusion length of a finger as the netlists draw it (ad = W/nf * 0.29)
DIFFUSION = 0.29
# VDS points (V) for the switch's conductance at zero VDS, extrapolated from the tables
RON_VDS = (0.05, 0.075, 0.1)


class TrimError(ValueError):
    """A trim that the worked case's targets cannot give."""


def junction_capacitance(model, width, nf=1, terminal="d"):
    """Zero-bias junction capacitance of a transistor's drain or source diffusions, in F, for
    a total width in um drawn as nf fingers."""
    area, side, edge, _ = DRAIN[model]
    count = (nf + 1) // 2 if terminal == "d" else (nf + 2) // 2
    w = width / nf
    diffusion = count * w * DIFFUSION * 1e-12
    perimeter = 2 * count * (w + DIFFUSION) * 1e-6
    gate_edge = count * w * 1e-6
    return area * diffusion + side * (perimeter - gate_edge) + edge * gate_edge


def drain_capacitance(model, width, nf=1):
    """Zero-bias capacitance of a transistor's drain (junction and gate overlap), in F."""
    return junction_capacitance(model, width, nf) + DRAIN[model][3] * width * 1e-6


def gate_capacitance(model, width):
    """A pair input's capacitance with its source and body following the gate: the overlap to
    its drain, which the cascode holds still."""
    return DRAIN[model][3] * width * 1e-6


def node_capacitance(devices, pins, wiring=0.0):
    """Capacitance on a filter node from the conveyor pins that touch it: {pin: count}."""
    total = wiring
    for dev in devices:
        if not dev.is_fet:
            continue
        for terminal, net in dev.pins.items():
            if net not in pins:
                continue
            if terminal == "d":
                total += pins[net] * drain_capacitance(dev.model, dev.width, dev.nf)
            elif terminal == "g" and dev.role == "pair":
                total += pins[net] * gate_capacitance(dev.model, dev.width)
    return total


def bank(filt, trim, parasitic):
    """C1's bank, one fixed part and binary parts of one MiM unit; C2's is C1's doubled.

    parasitic gives the node capacitance of C1 and C2 (F) that the bank must count. The scale
    is taken against the nominal C1 and C2 of the worked case."""
    for key in ("scale_min", "scale_max", "step_max"):
        if not isinstance(trim.get(key), (int, float)) or isinstance(trim.get(key), bool):
            raise TrimError(f"[trim] has no number {key}")
    unit = mim_value(*(2 * [mim_side(filt["unit_pf"] * 1e-12)]))
    c1 = filt["c1_pf"] * 1e-12
    if abs(filt["c2_pf"] / filt["c1_pf"] - 2) > 1e-9:
        raise TrimError("C2's bank is C1's doubled, so C2 must be twice C1")
    low, high = trim["scale_min"] * c1, trim["scale_max"] * c1
    # C1's node capacitance counts against C1; C2's, halved, against C1's share of C2
    extra = max(parasitic["C1"], parasitic["C2"] / 2)
    fixed = math.floor((low - extra) / unit)
    if fixed < 1:
        raise TrimError(f"the node capacitance ({extra*1e12:.2f} pF) leaves no fixed part under "
                        f"the least C of {low*1e12:.2f} pF")
    least = fixed * unit + min(parasitic["C1"], parasitic["C2"] / 2)
    if unit / least > trim["step_max"]:
        raise TrimError(f"one {unit*1e12:.3f} pF unit is a step of {unit/least:.1%} at the least "
                        f"C, over the {trim['step_max']:.0%} allowed")
    bits = max(1, math.ceil(math.log2((high - least) / unit + 1)))
    return {"unit_f": unit, "side": mim_side(filt["unit_pf"] * 1e-12), "fixed": fixed,
            "bits": bits, "parts": [2 ** k for k in range(bits)], "parasitic": dict(parasitic),
            "scale": (least / c1, (least + (2 ** bits - 1) * unit) / c1),
            "step_least": unit / least}


def switch_ron(tech, corner, length, nf, vgs):
    """On-resistance (Ohm) of an NMOS switch of nf fingers at VDS near zero, VSB 0."""
    table = tech.table("n", corner)
    gds = [table.value("gds", length, vgs, vds) for vds in RON_VDS]
    # a parabola through the three points, taken at VDS 0
    h = RON_VDS[1] - RON_VDS[0]
    at_zero = gds[0] + (gds[0] - gds[1]) * 2 + (gds[0] - 2 * gds[1] + gds[2]) * 3
    if not at_zero > 0 or abs(RON_VDS[2] - RON_VDS[1] - h) > 1e-12:
        raise TrimError(f"no switch conductance at {corner}, VGS {vgs:g} V")
    return 1 / (at_zero * nf)


def switch_overdrive(tech, corner, length, vgs):
    return vgs - tech.table("n", corner).value("vth", length, vgs, RON_VDS[0])


def size_switches(tech, banks, trim, f0_hz, corners):
    """Fingers of each part's switch: the zero of its on-resistance with the part, at cap high,
    above zero_ratio times f0 at every corner, and the overdrive at least overdrive_min.

    The gate sits at VDD/2 and the source and body on GND, so VGS is half the corner's supply."""
    length = trim["switch_l"]
    slowest = None
    for corner in corners:
        vgs = corner["vdd"] / 2
        overdrive = switch_overdrive(tech, corner["tables"], length, vgs)
        if overdrive < trim["overdrive_min"]:
            raise TrimError(f"the switch has {overdrive:.3f} V of VGS - VTH at {corner['name']}, "
                            f"under the {trim['overdrive_min']:g} V asked for")
        ron = switch_ron(tech, corner["tables"], length, 1, vgs)
        if slowest is None or ron > slowest[1]:
            slowest = (corner["name"], ron, overdrive)
    tau = 1 / (2 * math.pi * trim["zero_ratio"] * f0_hz)
    unit_high = MIM["high"][0] / MIM["nominal"][0] * banks["C1"]["unit_f"]
    switches = {}
    for name, scale in (("C1", 1), ("C2", 2)):
        for k, units in enumerate(banks["C1"]["parts"]):
            part = scale * units * unit_high
            nf = max(1, math.ceil(slowest[1] * part / tau))
            switches[f"{name}_{k}"] = {"nf": nf, "l": length, "part_f": part,
                                       "zero_hz": 1 / (2 * math.pi * slowest[1] / nf * part)}
    return {"corner": slowest[0], "ron_finger": slowest[1], "overdrive": slowest[2],
            "switches": switches}


def capacitance(banks, name, code, cap="nominal", switches=None, node=True):
    """C1 or C2 at a code (F): fixed part, switched-in parts, each open part in series with
    its switch's drain, and with node, the node capacitance."""
    c1 = banks["C1"]
    scale = 2 if name == "C2" else 1
    unit = mim_value(c1["side"], c1["side"], cap)
    total = scale * c1["fixed"] * unit + (c1["parasitic"][name] if node else 0.0)
    for k, units in enumerate(c1["parts"]):
        part = scale * units * unit
        if code >> k & 1:
            total += part
        else:
            nf = switches[f"{name}_{k}"]["nf"] if switches else 1
            drain = drain_capacitance(NFET, nf * FINGER_W, nf)
            total += part * drain / (part + drain)
    return total


def bisect(f0_at, top, target):
    """The code whose f0 lies nearest the target, as the bench's search finds it: a bisection
    for the greatest code whose f0 is at or above the target (f0 falls as the code rises),
    then the nearer of that code and the next. Returns (code, f0, {code: f0 tried})."""
    tried = {}
    low, high = -1, top + 1
    while high - low > 1:
        middle = (low + high) // 2
        tried[middle] = f0_at(middle)
        if tried[middle] >= target:
            low = middle
        else:
            high = middle
    candidates = [(code, tried[code]) for code in (low, high) if 0 <= code <= top]
    code, f0 = nearest(candidates, target)
    return code, f0, tried


def nearest(candidates, target):
    """The code whose f0 lies nearest the target; on a tie, the lower code."""
    best = None
    for code, f0 in candidates:
        if best is None or abs(f0 - target) < abs(best[1] - target):
            best = (code, f0)
    if best is None:
        raise TrimError("no code to choose from")
    return best
