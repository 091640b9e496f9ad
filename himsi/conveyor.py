"""Sizing of the FDCCII conveyor from targets of X impedance, noise and current.

The conveyor is sized side by side with a model of its own: a DC model that walks the bias
chains with the gm/ID tables, and a small-signal network of every device at that operating
point. Each choice is logged with its reason, and the finished sizing is checked for headroom at
both swing extremes of the THD condition at every corner.
"""

from __future__ import annotations

import functools
import math
import multiprocessing
import re
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from himsi import circuit, lookup, passives
from himsi.circuit import FINGER_W, NFET, PFET, RES, CAP, SIDES
from himsi.smallsignal import Network, drain_noise, integrate_log, thermal


class SizingError(RuntimeError):
    """A target or a check that the sizing cannot meet."""


# what a setting that has no answer raises; a missing or damaged table is not among them and
# always reaches the caller
UNSOLVED = (SizingError, lookup.OffGrid, lookup.OutOfReach, ArithmeticError, ValueError)


@dataclass
class Case:
    corners: list
    filter: dict
    thd: dict
    resistor: dict
    conveyor: dict
    source: str = ""
    # corners that the sizing is checked at but not searched over; see check_crossings
    crossings: list = field(default_factory=list)
    trim: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)

    def corner(self, name):
        for corner in self.corners + self.crossings:
            if corner["name"] == name:
                return corner
        raise KeyError(f"no corner {name}")

    @functools.cached_property
    def swing_resistor(self):
        """(name, ohm) of the filter resistor that the THD condition swings furthest."""
        try:
            found = passives.filter_passives(self.filter, circuit.RES_W)
        except passives.FilterError as error:
            raise SizingError(f"{self.source}: {error}") from None
        return passives.swing_resistor(found)

    def swing(self, corner):
        """Peak swing of the C1, C2 and U2.XA nodes under the THD condition, on silicon."""
        factor = passives.silicon_factor(corner, self.resistor)
        return self.thd["peak_ua"] * 1e-6 * self.swing_resistor[1] * factor


def table_corner(corner, path="the worked case"):
    """The table set swept at this corner's process and temperature: the supply and the
    passives do not enter the device tables."""
    from himsi.tables import CORNERS
    for name, swept in CORNERS.items():
        if swept.process == corner["process"] and swept.temp == float(corner["temp"]):
            return name
    raise SizingError(f"{path}: corner {corner['name']} ({corner['process']} at "
                      f"{corner['temp']} C) has no gm/ID tables; the tables are swept at "
                      + ", ".join(f"{c.process} {c.temp:g} C" for c in CORNERS.values()))


def _read_case(path, seen=()):
    """A case file's tables over those of the case that its base names, if any."""
    path = Path(path)
    if path.resolve() in seen:
        raise SizingError(f"{path}: its base leads back to itself")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    base = data.pop("base", None)
    if base is None:
        return data
    if not isinstance(base, str):
        raise SizingError(f"{path}: base is not the path of a case")
    merged = _read_case(path.parent / base, seen + (path.resolve(),))
    merged.update(data)
    return merged


def load_case(path):
    data = _read_case(path)
    for key in ("corner", "filter", "thd", "resistor", "conveyor"):
        if key not in data:
            raise SizingError(f"{path}: no [{key}] in the worked case")
    crossings = data.get("crossing", [])
    for corner in data["corner"] + crossings:
        for key in ("name", "process", "vdd", "temp", "res", "cap"):
            if key not in corner:
                raise SizingError(f"{path}: corner {corner.get('name', '?')} has no {key}")
        if corner["cap"] not in passives.MIM:
            raise SizingError(f"{path}: corner {corner['name']} has cap = {corner['cap']!r}; "
                              f"the kit has {', '.join(passives.MIM)}")
        corner["tables"] = table_corner(corner, path)
    for corner in crossings:
        reason = corner.get("out_of_reach", "")
        if not isinstance(reason, str):
            raise SizingError(f"{path}: crossing {corner['name']} has an out_of_reach that is "
                              f"not text")
    names = [c["name"] for c in data["corner"] + crossings]
    if "tt" not in names:
        raise SizingError(f"{path}: the corners must include tt")
    if len(set(names)) != len(names):
        raise SizingError(f"{path}: a corner name is used twice")
    return Case(data["corner"], data["filter"], data["thd"], data["resistor"],
                data["conveyor"], str(path), crossings, data.get("trim", {}),
                data.get("bias", {}))


# operating point of one transistor, in magnitudes (VSG, VSD, VBS for a pfet)

@dataclass
class Op:
    vgs: float
    vds: float
    vsb: float
    current: float
    values: dict = field(default_factory=dict)

    @property
    def margin(self):
        return self.vds - self.values["vdsat"]


KIND = {NFET: "n", PFET: "p"}
VDS_RANGE = (0.05, 2.0)
VSB_RANGE = (0.0, 1.0)


def _on_grid(value, limits):
    return min(max(value, limits[0]), limits[1])


class Model:
    """DC and small-signal model of a sized conveyor at one corner."""

    def __init__(self, tech, devices, case, corner):
        self.tech = tech
        self.devices = {d.name: d for d in devices}
        self.case = case
        self.corner = corner
        self.vdd = corner["vdd"] / 2
        self.vss = -corner["vdd"] / 2
        self.res_factor = passives.simulated_factor(corner, case.resistor)
        self.v = {"VDD": self.vdd, "VSS": self.vss}
        self.ops = {}
        self.prev = {}
        self.lean = False
        self.offsets = {}

    # single devices

    def _kind(self, name):
        return KIND[self.devices[name].model]

    def vgs(self, name, current, vds, vsb=0.0):
        dev = self.devices[name]
        if not current > 0:
            raise SizingError(f"{name} carries no current at {self.corner['name']}")
        return self.tech.vgs(KIND[dev.model], self.corner["tables"], dev.l, current / dev.nf,
                             _on_grid(vds, VDS_RANGE), _on_grid(vsb, VSB_RANGE))

    def op(self, name, vgs, vds, vsb=0.0):
        """Operating point; a VDS under the tables' floor is looked up at the floor, so the
        margin it reports (VDS - VDSAT) is still the device's own and negative."""
        dev = self.devices[name]
        vals = self.tech.op(KIND[dev.model], self.corner["tables"], dev.l, vgs,
                            _on_grid(vds, VDS_RANGE), _on_grid(vsb, VSB_RANGE), self.lean)
        op = Op(vgs, vds, vsb, vals["id"] * dev.nf, vals)
        self.ops[name] = op
        return op

    def current(self, name, vgs, vds, vsb=0.0):
        return self.op(name, vgs, vds, vsb).current

    def _copy_into_diode(self, copy, vgs, diode, rail):
        """VSG of a PMOS diode fed by an NMOS copy at vgs; the copy's VDS is what the diode
        leaves of the rail."""
        vsg = 0.5
        for _ in range(100):
            new = self.diode(diode, self.current(copy, vgs, rail - vsg))
            if abs(new - vsg) < 2e-6:
                break
            vsg = 0.5 * (vsg + new)
        else:
            raise SizingError(f"{diode} and its feed {copy} do not settle at {self.corner['name']}")
        self.op(copy, vgs, rail - vsg)
        return vsg

    def diode(self, name, current, vsb=0.0):
        """VGS of a diode-connected device carrying current."""
        vgs = 0.5
        for _ in range(60):
            new = self.vgs(name, current, vgs, vsb)
            if abs(new - vgs) < 2e-6:
                break
            vgs = new
        else:
            raise SizingError(f"diode {name} does not settle at {self.corner['name']}")
        self.op(name, vgs, vgs, vsb)
        return vgs

    def stacked(self, cascode, current, gate_over_rail, vsb_of_source):
        """Source voltage (over the rail) of a cascode with its gate at gate_over_rail.

        Returns the VDS of the device beneath it; the cascode's own VDS is set later.
        """
        below = 0.2
        # the cascode's own VDS is known only once its drain is solved: take the last pass's
        vds = self.prev.get(cascode, 0.4)
        for _ in range(60):
            vgs = self.vgs(cascode, current, vds, below + vsb_of_source)
            new = gate_over_rail - vgs
            if abs(new - below) < 2e-6:
                break
            below = new
        else:
            raise SizingError(f"cascode {cascode} does not settle at {self.corner['name']}")
        # a gate too low leaves the device below at zero VDS; its margin then says so
        return max(below, 0.0)

    # bias network

    def res(self, name):
        dev = self.devices[name]
        return passives.res_value(dev.l, dev.w) * self.res_factor

    def solve_bias(self):
        """Reference branches: sink and tail diodes, replica cascode biases, VBP."""
        c = self.case.conveyor
        ib, isb = c["ib_ua"] * 1e-6, c["isb_ua"] * 1e-6
        self.i_floor = ib
        rail = self.vdd - self.vss
        vcn, vcp, vcm = 0.7, 0.7, 0.7
        # the reference diodes carry their current at VDS = VGS; the copies sit lower, which
        # only moves their DC current by a few percent
        vbn = self.diode("MBS", isb)
        for _ in range(200):
            # VCP: a replica of the driven PMOS plus I R below VDD
            i_cp = self.current("MCPN", vbn, rail - vcp)
            vrp = self.diode("MCP", i_cp)
            vcq = vrp + i_cp * self.res("RCQ")
            vcp_new = vcq + i_cp * self.res("RCP")
            # VCN: a replica of the sink plus I R above VSS, fed by a mirror of MCP
            i_cn = self.current("MCNP", vrp, rail - vcn)
            vrn = self.diode("MCN", i_cn)
            vcn_new = vrn + i_cn * self.res("RCN")
            # VCM: the same for the mirror, with a replica of its lower device
            i_cm = self.current("MCMN", vbn, rail - vcm)
            vrm = self.diode("MCM", i_cm)
            vcm = vrm + i_cm * self.res("RCM")
            done = abs(vcn_new - vcn) < 2e-6 and abs(vcp_new - vcp) < 2e-6
            # damped, because the replica loop gains can exceed one at the slow corner
            vcn, vcp = 0.5 * (vcn + vcn_new), 0.5 * (vcp + vcp_new)
            if done:
                break
        else:
            raise SizingError(f"bias network does not settle at {self.corner['name']}")
        self.op("MCPN", vbn, rail - vcp)
        self.op("MCNP", vrp, rail - vcn)
        self.op("MCMN", vbn, rail - vcm)
        # VBP: an NMOS copy of ISB into a PMOS diode
        vbp = self._copy_into_diode("MBPN", vbn, "MBP", rail)
        vbt = self.diode("MBT", ib)
        # VBQ: a PMOS diode fed by a copy of IB, for the bleeds and the replica sources, so
        # their currents keep their ratio to the tails whatever IB and ISB do
        vbq = self._copy_into_diode("MBQN", vbt, "MBQ", rail)
        self.bias = {"vbn": vbn, "vcn": vcn, "vcp": vcp, "vcq": vcq, "vbp": vbp, "vbt": vbt,
                     "vbq": vbq,
                     "vrp": vrp, "vrn": vrn, "vcm": vcm, "vrm": vrm}
        self.v.update({"ISB": self.vss + vbn, "VCN": self.vss + vcn, "VCP": self.vdd - vcp,
                       "VBP": self.vdd - vbp, "IB": self.vss + vbt, "VRP": self.vdd - vrp,
                       "VRN": self.vss + vrn, "VCQ": self.vdd - vcq, "VCM": self.vdd - vcm,
                       "VRM": self.vdd - vrm, "VBQ": self.vdd - vbq})
        return self.bias

    def cascode_gate(self, pair, centre):
        """Gate of a pair's cascodes: the centre tap, plus I R, plus the replica's VGS."""
        b = self.bias
        res = self.res(f"RK{pair}")
        gate = self._guess(f"K{pair}", centre + 0.6)
        for _ in range(100):
            i_r = self.current(f"MS{pair}", b["vbq"], self.vdd - gate)
            drop = i_r * res
            vgs = self.vgs(f"MR{pair}", i_r, gate - centre - drop, drop)
            new = centre + drop + vgs
            if abs(new - gate) < 2e-6:
                break
            gate = 0.5 * (gate + new)
        else:
            raise SizingError(f"MR{pair} does not settle at {self.corner['name']}")
        self.op(f"MS{pair}", b["vbq"], self.vdd - gate)
        self.op(f"MR{pair}", vgs, vgs, drop)
        self.v[f"K{pair}"] = gate
        self.v[f"Q{pair}"] = centre + drop
        return gate, i_r

    def solve_pair(self, pair, plus, minus, tops):
        """One split-tail pair with plus and minus on its gates: sources, centre tap, cascode
        gate and cascode sources. Returns the drain current of each half into its cascode."""
        b = self.bias
        vdd, vss = self.vdd, self.vss
        rh = self.res(f"R{pair}P")
        gates = {"P": plus, "N": minus}
        src = {h: self._guess(f"S{pair}{h}", gates[h] - 0.45) for h in "PN"}
        jn = {h: self._guess(f"J{pair}{h}", src[h] + 0.2) for h in "PN"}
        top = {h: self._guess(tops[h], vdd - 0.6) for h in "PN"}
        step = 1.0
        for count in range(400):
            centre_guess = 0.5 * (src["P"] + src["N"])
            gate, i_r = self.cascode_gate(pair, centre_guess)
            # the replica's current leaves through the centre tap into both halves
            centre = 0.5 * (src["P"] + src["N"]) + 0.5 * i_r * rh
            dev, cas, new_src, new_j = {}, {}, {}, {}
            for h in "PN":
                tag = f"{pair}{h}"
                i_tail = self.current(f"MT{tag}", b["vbt"], src[h] - vss)
                dev[h] = i_tail - (centre - src[h]) / rh
                if dev[h] <= 0:
                    dev[h] = 1e-3 * i_tail
                cas[h] = dev[h] - self.current(f"MJ{tag}", b["vbq"], vdd - jn[h])
                # a starved cascode is kept just alive here; its margin says it is starved
                vgs_k = self.vgs(f"MK{tag}", max(cas[h], 1e-3 * dev[h]), top[h] - jn[h],
                                 jn[h] - centre)
                new_j[h] = gate - vgs_k
                vgs_p = self.vgs(f"M{tag}", dev[h], new_j[h] - src[h], max(src[h] - centre, 0.0))
                new_src[h] = gates[h] - vgs_p
            error = max(max(abs(new_src[h] - src[h]), abs(new_j[h] - jn[h])) for h in "PN")
            if count == 40:
                # a pair near the tables' VDS floor makes the plain iteration ring
                step = 0.3
            for h in "PN":
                src[h] += step * (new_src[h] - src[h])
                jn[h] += step * (new_j[h] - jn[h])
            if error < 2e-6:
                break
        else:
            if error > 1e-4:
                raise SizingError(f"pair {pair} does not settle at {self.corner['name']}")
        self.v[f"C{pair}"] = centre
        for h in "PN":
            tag = f"{pair}{h}"
            self.v[f"S{tag}"], self.v[f"J{tag}"] = src[h], jn[h]
            self.op(f"MT{tag}", b["vbt"], src[h] - vss)
            self.op(f"M{tag}", gates[h] - src[h], jn[h] - src[h], max(src[h] - centre, 0.0))
            self.op(f"MJ{tag}", b["vbq"], vdd - jn[h])
            if cas[h] < 0.05 * dev[h]:
                # starved: the bleed takes nearly all of this half's current
                op = Op(0.0, -0.1, 0.0, cas[h], {"vdsat": 0.0, "id": max(cas[h], 0.0)})
                self.ops[f"MK{tag}"] = op
            else:
                self.op(f"MK{tag}", gate - jn[h], top[h] - jn[h], jn[h] - centre)
        return cas

    def _guess(self, node, default):
        return self.v.get(node, default)

    def solve_side(self, side, level, load_current, differential=0.0):
        """Every device of one side. With differential 0 the inputs, X and Z pins all sit at
        level (the common-mode case of U1); otherwise each pair sees the differential input of
        U2's pairs, the pair that holds X at level - differential/2... as set below.

        Drain voltages that are only known later (the Miller node, the mirror input) are taken
        from the previous pass, so solve() runs this twice.
        """
        b = self.bias
        vdd, vss = self.vdd, self.vss
        gnode, dnode = f"G{side}", f"D{side}"
        i_mirror = 0.0
        for k in (1, 2):
            pair = f"{side}{k}"
            plus, minus = self.pair_inputs(side, k, level, differential)
            cas = self.solve_pair(pair, plus, minus, {"P": gnode, "N": dnode})
            # the "-" halves feed the mirror's diode; the loop matches the "+" halves to it
            i_mirror += max(cas["N"], 1e-3 * self.i_floor)
        # wide-swing PMOS mirror, both lower devices at the same VSD
        ld = self.stacked(f"ML{side}DC", i_mirror, b["vcm"], 0.0)
        vsg_m = self.vgs(f"ML{side}D", i_mirror, ld)
        self.op(f"ML{side}D", vsg_m, ld)
        self.op(f"ML{side}O", vsg_m, ld)
        self.v[dnode] = vdd - vsg_m
        self.v[f"LD{side}"] = vdd - ld
        self.v[f"LO{side}"] = vdd - ld
        # output stacks: the sinks set the class-A current, the loop sets the Miller node
        outputs = SIDES[side]["outputs"]
        x_pin = outputs[0][0]
        sink_currents = []
        for pin, kind in outputs:
            if kind in ("x", "zp"):
                n_node = self.stacked(f"MNC{pin}", self._sink_current(pin), b["vcn"], 0.0)
                sink_currents.append(self.current(f"MN{pin}", b["vbn"], n_node))
                self.v[f"N{pin}"] = vss + n_node
                self.op(f"MNC{pin}", b["vcn"] - n_node, level - vss - n_node, n_node)
        i_sink = sink_currents[0]
        i_driven = i_sink + load_current
        p_x = self.stacked(f"MPC{x_pin}", i_driven, b["vcp"], 0.0)
        vsg_x = self.vgs(f"MP{x_pin}", i_driven, p_x)
        self.v[gnode] = vdd - vsg_x
        for pin, kind in outputs:
            p_node = self.stacked(f"MPC{pin}", i_driven, b["vcp"], 0.0)
            self.op(f"MP{pin}", vsg_x, p_node)
            self.v[f"P{pin}"] = vdd - p_node
            if kind in ("x", "zp"):
                self.op(f"MPC{pin}", b["vcp"] - p_node, vdd - p_node - level, p_node)
                continue
            k_node = self.stacked(f"MM{pin}DC", i_driven, b["vcn"], 0.0)
            vgs_m = self.vgs(f"MM{pin}D", i_driven, k_node)
            self.op(f"MM{pin}D", vgs_m, k_node)
            self.op(f"MM{pin}DC", b["vcn"] - k_node, vgs_m - k_node, k_node)
            mid = vss + vgs_m
            self.op(f"MPC{pin}", b["vcp"] - p_node, vdd - p_node - mid, p_node)
            o_node = self.stacked(f"MM{pin}OC", i_driven, b["vcn"], 0.0)
            self.op(f"MM{pin}O", vgs_m, o_node)
            self.op(f"MM{pin}OC", b["vcn"] - o_node, level - vss - o_node, o_node)
            b_node = self.stacked(f"MBC{pin}", i_sink, b["vcq"], 0.0)
            self.op(f"MB{pin}", b["vbp"], b_node)
            self.op(f"MBC{pin}", b["vcq"] - b_node, vdd - b_node - level, b_node)
            self.v.update({f"M{pin}": mid, f"K{pin}": vss + k_node, f"O{pin}": vss + o_node,
                           f"B{pin}": vdd - b_node})
        # DC current into each Z pin from outside, beyond what X passes on
        for pin, kind in outputs:
            if kind == "zp":
                self.offsets[pin] = self.ops[f"MN{pin}"].current - self.ops[f"MP{pin}"].current + load_current
            elif kind == "zn":
                self.offsets[pin] = (self.ops[f"MM{pin}O"].current - self.ops[f"MB{pin}"].current
                                     - load_current)
        self.op(f"ML{side}DC", b["vcm"] - ld, vdd - ld - self.v[dnode], ld)
        self.op(f"ML{side}OC", b["vcm"] - ld, vdd - ld - self.v[gnode], ld)

    def pair_inputs(self, side, k, level, differential):
        """Gate voltages of pair k of a side: all at level for U1's case; for U2's case, the
        inputs that hold X at level, so that each pair sees level as a differential input."""
        if not differential:
            return level, level
        if side == "A":
            return (0.0, -level) if k == 1 else (0.0, level)
        return (level, 0.0) if k == 1 else (0.0, level)

    def _sink_current(self, pin):
        return self.case.conveyor["isb_ua"] * 1e-6 * self.devices[f"MN{pin}"].nf / self.devices["MBS"].nf

    def solve(self, level=0.0, load_current=0.0, prev=None, differential=False):
        """Two passes: the second takes every VDS that the first could only guess. With the
        VDS of a nearby solution given, one pass serves."""
        for k in range(1 if prev else 2):
            self.prev = dict(prev) if prev else {name: op.vds for name, op in self.ops.items()}
            prev = None
            self.ops = {}
            self.solve_bias()
            for _ in range(2):
                for side in SIDES:
                    self.solve_side(side, level, load_current, differential)
        return self.ops

    def supply_current(self):
        """The larger supply current at the balanced point: VSS returns IB and ISB as well."""
        total = 0.0
        for name, dev in self.devices.items():
            if dev.model == PFET and dev.pins["s"] == "VDD":
                total += self.ops[name].current
        c = self.case.conveyor
        return total + (c["ib_ua"] + c["isb_ua"]) * 1e-6


def margins(model):
    out = []
    for name, op in model.ops.items():
        out.append((op.margin, name, op.vds, op.values["vdsat"]))
    return sorted(out)


# wiring and junction capacitance of a drawn layout

# zero-bias junction capacitance of the kit's diffusions, close to the models' cjs and cjswgs
JUNCTION_AREA = 1.0e-15       # F per um2
JUNCTION_EDGE = 0.06e-15      # F per um


def load_parasitics(path, devices):
    """Capacitors of an extracted netlist, as (net, net, farads) in the schematic's net names.

    Wiring capacitors are taken as they are; each transistor's drain and source diffusions
    (ad, as, pd, ps) add a junction capacitor to its body. A net the schematic does not have is
    an error, since it means the extraction is not of this conveyor.
    """
    known = {name.upper(): name for name in circuit.nets(devices)}
    known.update({port.upper(): port for port in circuit.PORTS})
    text = open(path).read()
    if ".subckt fdccii" not in text.lower():
        raise SizingError(f"{path}: no subcircuit fdccii")
    out = []

    def net(name, line):
        if name.upper() not in known:
            raise SizingError(f"{path}: net {name} of '{line.strip()}' is not in the schematic")
        return known[name.upper()]

    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            out.append((net(words[1], line), net(words[2], line), _spice_number(words[3])))
        elif words[0][0] in "Xx" and len(words) >= 6 and words[5].endswith(("nfet_01v8_lvt",
                                                                         "pfet_01v8_lvt")):
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            drain, source, body = net(words[1], line), net(words[3], line), net(words[4], line)
            for node, area, edge in ((drain, "ad", "pd"), (source, "as", "ps")):
                value = (float(params.get(area, 0)) * JUNCTION_AREA
                         + float(params.get(edge, 0)) * JUNCTION_EDGE)
                if value > 0 and node != body:
                    out.append((node, body, value))
    if not out:
        raise SizingError(f"{path}: no capacitor found")
    return out


def _spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise SizingError(f"cannot read the value {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise SizingError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale[suffix]


# small-signal network

UNLOADED_X_F = 20e-15


def stamp_devices(net, model, rename=None):
    """Every device of the conveyor's model into net, linearised at its operating point, with
    each net renamed by rename(net) when given."""
    name_of = rename or (lambda net_name: net_name)
    temp = model.corner["temp"]
    for name, dev in model.devices.items():
        p = {terminal: name_of(node) for terminal, node in dev.pins.items()}
        if dev.is_fet:
            op = model.ops[name]
            vals = {k: v * dev.nf for k, v in op.values.items() if k not in ("vth", "vdsat")}
            d, g, s, b = p["d"], p["g"], p["s"], p["b"]
            net.transconductance(d, s, g, s, vals["gm"])
            net.transconductance(d, s, b, s, vals["gmb"])
            net.conductance(d, s, vals["gds"])
            net.capacitor(g, s, vals["cgs"])
            net.capacitor(g, d, vals["cgd"])
            net.capacitor(g, b, max(vals["cgg"] - vals["cgs"] - vals["cgd"], 0.0))
            density = model.tech.noise(KIND[dev.model], model.corner["tables"], dev.l,
                                       op.vgs, op.vds)
            net.noise_current(d, s, drain_noise(density[0] * dev.nf, density[1] * dev.nf),
                              name_of(name) if rename else name)
        elif dev.model == RES:
            value = passives.res_value(dev.l, dev.w) * model.res_factor
            net.conductance(p["r0"], p["r1"], 1 / value)
            net.noise_current(p["r0"], p["r1"], thermal(value, temp),
                              name_of(name) if rename else name)
        elif dev.model == CAP:
            net.capacitor(p["c0"], p["c1"], passives.mim_value(dev.w, dev.l, model.corner["cap"]))


def build_network(model, drives=None, sense_ohm=1.0, parasitics=(), loaded=True):
    """The whole conveyor linearised at the model's operating point.

    Y pins are held at their drive (0 by default), Z pins are returned to ground through a
    sense resistor so that their current can be read, X pins carry the bench load.
    """
    case = model.case
    fixed = {"VDD": 0.0, "VSS": 0.0, "GND": 0.0}
    for pin in ("Y1", "Y2", "Y3", "Y4"):
        fixed[pin] = (drives or {}).get(pin, 0.0)
    net = Network(fixed)
    temp = model.corner["temp"]
    stamp_devices(net, model)
    load_r, load_c = case.conveyor["load_ohm"], case.conveyor["load_pf"] * 1e-12
    for pin in ("XA", "XB"):
        if not loaded:
            # U2.XB in the biquad: nothing but its wiring
            net.capacitor(pin, "GND", UNLOADED_X_F)
            continue
        net.conductance(pin, "GND", 1 / load_r)
        net.capacitor(pin, "GND", load_c)
        net.noise_current(pin, "GND", thermal(load_r, temp), f"load {pin}")
    for pin in ("ZAP1", "ZAP2", "ZAN", "ZBP", "ZBN"):
        net.conductance(pin, "GND", 1 / sense_ohm)
    for a, b, value in parasitics:
        net.capacitor(a, b, value)
    return net


@dataclass
class Prediction:
    corner: str
    zx_10k: float
    zx_250k: float
    peak_db: float
    z_err_pct: float
    noise_na: float
    idd_ua: float
    noise_share: dict = field(default_factory=dict)
    peak_unloaded_db: float = float("nan")


def x_impedance(model, net, pin, freq):
    v = net.solve(freq, [(pin, 1.0)])[pin]
    case = model.case
    y_load = 1 / case.conveyor["load_ohm"] + 2j * np.pi * freq * case.conveyor["load_pf"] * 1e-12
    return abs(1 / (1 / v - y_load))


def predict(model, sense_ohm=1.0, noise=True, parasitics=()):
    """Figures of the conveyor bench from the small-signal network at this corner; noise
    (slower) can be left out while searching."""
    case = model.case
    net = build_network(model, sense_ohm=sense_ohm, parasitics=parasitics)
    zx = {f: max(x_impedance(model, net, pin, f) for pin in ("XA", "XB")) for f in (1e4, 2.5e5)}
    # Y-to-X gain: Y1 drives XA with +1 and XB with -1
    driven = build_network(model, drives={"Y1": 1.0}, sense_ohm=sense_ohm,
                           parasitics=parasitics)
    freqs = np.logspace(2, 8, 151)
    gains = {"XA": [], "XB": []}
    for f in freqs:
        v = driven.solve(f)
        gains["XA"].append(abs(v["XA"]))
        gains["XB"].append(abs(v["XB"]))
    peak = max(20 * math.log10(max(g) / g[0]) for g in gains.values())
    bare = build_network(model, drives={"Y1": 1.0}, sense_ohm=sense_ohm, parasitics=parasitics,
                         loaded=False)
    bare_gains = {"XA": [], "XB": []}
    for f in freqs:
        v = bare.solve(f)
        bare_gains["XA"].append(abs(v["XA"]))
        bare_gains["XB"].append(abs(v["XB"]))
    peak_bare = max(20 * math.log10(max(g) / g[0]) for g in bare_gains.values())
    # copy error at 10 kHz
    v = driven.solve(1e4)
    y_load = 1 / case.conveyor["load_ohm"] + 2j * np.pi * 1e4 * case.conveyor["load_pf"] * 1e-12
    i_x = {"A": v["XA"] * y_load, "B": v["XB"] * y_load}
    errors = []
    for pin, side, sign in (("ZAP1", "A", 1), ("ZAP2", "A", 1), ("ZAN", "A", -1),
                            ("ZBP", "B", 1), ("ZBN", "B", -1)):
        i_z = sign * v[pin] / sense_ohm
        errors.append(abs(i_z / i_x[side] - 1) * 100)
    if not noise:
        return Prediction(model.corner["name"], zx[1e4], zx[2.5e5], peak, max(errors),
                          float("nan"), model.supply_current() * 1e6, {}, peak_bare)
    # ZA+ noise, 1 kHz to 1 MHz
    nfreq = np.logspace(3, 6, 61)
    parts = net.noise_parts("ZAP1", nfreq, sense_ohm)
    power = {label: integrate_log(nfreq, parts[i]) for i, (_, _, _, label) in enumerate(net.noise)}
    total = sum(power.values())
    noise = math.sqrt(total) * 1e9
    share = {label: value / total for label, value in power.items()}
    return Prediction(model.corner["name"], zx[1e4], zx[2.5e5], peak, max(errors), noise,
                      model.supply_current() * 1e6, share, peak_bare)


# sizing

LENGTHS = (0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)
# a device of more fingers than this is a sign of a gm/ID the device cannot reach
MAX_FINGERS = 48
NOMINAL_VDS = 0.3


@dataclass
class Choice:
    role: str
    text: str


_WORKER = {}


def _margins_job(job):
    """One corner and swing extreme of one setting, in a worker: {device: VDS - VDSAT}."""
    roles, passive, currents, corner_name, sign, differential = job
    sizer = _WORKER["sizer"]
    sizer.roles, sizer.passive = roles, passive
    sizer.i_x, sizer.i_t, sizer.i_k = currents
    corner = sizer.case.corner(corner_name)
    try:
        model = sizer.model(sizer.devices(), corner, sign, lean=True, differential=differential)
    except UNSOLVED:
        return None
    margins = {name: op.margin for name, op in model.ops.items()}
    # a Z pin's DC offset over its target counts against the setting like a lost 50 mV per uA
    target = sizer.c["z_offset_ua"] * 1e-6
    for pin, offset in model.offsets.items():
        margins[f"offset {pin}"] = (target - abs(offset)) * 5e4
    return margins, {name: op.vds for name, op in model.ops.items()}


def _predict_job(job):
    roles, passive, currents, corner_name, noise = job
    sizer = _WORKER["sizer"]
    sizer.roles, sizer.passive = roles, passive
    sizer.i_x, sizer.i_t, sizer.i_k = currents
    try:
        model = Model(sizer.tech, sizer.devices(), sizer.case, sizer.case.corner(corner_name))
        model.solve()
    except SizingError:
        # a setting with no operating point meets no target
        inf = float("inf")
        return Prediction(corner_name, inf, inf, inf, inf, inf, inf, {}, inf)
    return predict(model, noise=noise, parasitics=sizer.parasitics)


def _start_worker(sizer):
    _WORKER["sizer"] = sizer


class Sizer:
    """Picks every L, finger count and passive of the conveyor for a worked case."""

    def __init__(self, case, tech):
        self.case = case
        self.tech = tech
        self.c = case.conveyor
        self.pick = case.conveyor.get("choices", {})
        self.log = []
        self.roles = {}
        self.passive = {}
        self.pool = None
        self.crossings = []
        self.echo = False
        self.parasitics = ()

    def say(self, role, text):
        self.log.append(Choice(role, text))
        if self.echo:
            print(f"  {role:<14} {text}", file=sys.stderr, flush=True)

    # primitive choices

    def for_gm_id(self, kind, gm_id, current, min_area=0.0, lengths=LENGTHS, corner="tt"):
        """(L, nf) for gm_id at current with at least min_area of gate: the shortest L whose
        gm/ID is within 10 %, else the nearest."""
        found = []
        for length in lengths:
            try:
                vgs = self.tech.vgs_for_gm_id(kind, corner, gm_id, length, NOMINAL_VDS)
                per_finger = self.tech.op(kind, corner, length, vgs, NOMINAL_VDS, 0.0)["id"]
            except UNSOLVED:
                continue
            nf = max(1, round(current / per_finger))
            if nf > MAX_FINGERS:
                continue
            if nf * FINGER_W * length < min_area:
                nf = math.ceil(min_area / (FINGER_W * length))
            if nf * FINGER_W * length < min_area - 1e-9:
                continue
            got = self.gm_id_at(kind, corner, length, current / nf)
            if abs(got - gm_id) / gm_id > 0.25:
                continue
            found.append((length, nf, got))
        # the shortest L within 10 % of the target, else the nearest
        near = [item for item in found if abs(item[2] - gm_id) <= 0.1 * gm_id]
        best = near[0] if near else min(found, key=lambda item: abs(item[2] - gm_id),
                                        default=None)
        if best is None:
            # nothing within 25 %: the nearest the tables give, if any
            for length in lengths:
                try:
                    got = self.gm_id_at(kind, corner, length, current)
                except UNSOLVED:
                    continue
                if best is None or abs(got - gm_id) < abs(best[2] - gm_id):
                    best = (length, 1, got)
        if best is None:
            raise SizingError(f"no length in the tables gives gm/ID {gm_id} at "
                              f"{current*1e6:.1f} uA with {min_area} um2 of gate")
        return best

    def gm_id_at(self, kind, corner, length, per_finger, vds=NOMINAL_VDS, vsb=0.0):
        vgs = self.tech.vgs(kind, corner, length, per_finger, vds, vsb)
        op = self.tech.op(kind, corner, length, vgs, vds, vsb)
        return op["gm"] / op["id"]

    def set_role(self, role, length, nf):
        self.roles[role] = (length, int(nf))

    # the steps

    def output_stage(self):
        c, pick = self.c, self.pick
        self.i_x = c["class_a_ratio"] * self.case.thd["peak_ua"] * 1e-6
        self.say("class_a", f"class-A current {self.i_x*1e6:.0f} uA, {c['class_a_ratio']} times "
                 f"the {self.case.thd['peak_ua']} uA peak of the THD condition")
        l, nf, g = self.for_gm_id("p", pick["driven_gm_id"], self.i_x, c["copy_gate_um2"])
        self.set_role("driven", l, nf)
        self.say("driven", f"L {l} um, {nf} fingers: gm/ID {g:.1f} at {self.i_x*1e6:.0f} uA with "
                 f"{nf*FINGER_W*l:.0f} um2 of gate, the shortest L that holds "
                 f"{c['copy_gate_um2']} um2 for copy matching")
        isb = c["isb_ua"] * 1e-6
        ratio = self.i_x / isb
        if abs(ratio - round(ratio)) > 1e-9:
            raise SizingError(f"class-A current {self.i_x*1e6:.1f} uA is not a whole multiple "
                              f"of ISB {c['isb_ua']} uA")
        ratio = round(ratio)
        l, nf, g = self.for_gm_id("n", pick["sink_gm_id"], self.i_x, c["copy_gate_um2"])
        nf = ratio * math.ceil(nf / ratio)
        self.set_role("sink", l, nf)
        self.set_role("sink_ref", l, nf // ratio)
        self.set_role("zmirror", l, nf)
        self.set_role("pbias_sink", l, nf // ratio)
        self.set_role("vcp_sink", l, 1)
        self.say("sink", f"L {l} um, {nf} fingers: gm/ID {g:.1f}, low so that its noise, which "
                 f"reaches the Z pin unshaped, stays small; the ISB diode has 1/{ratio} of the "
                 f"fingers")
        l, nf, g = self.for_gm_id("p", pick["driven_gm_id"], self.i_x, c["copy_gate_um2"])
        nf = ratio * math.ceil(nf / ratio)
        self.set_role("zbias", l, nf)
        self.set_role("pbias_ref", l, nf // ratio)
        self.say("zbias", f"L {l} um, {nf} fingers: the Z- bias source returns the class-A "
                 f"current at gm/ID {g:.1f}, the driven devices' density, so that one VCP "
                 f"serves both")
        for role, kind, current, choice in (
                ("driven_cascode", "p", self.i_x, "cascode_gm_id"),
                ("sink_cascode", "n", self.i_x, "cascode_gm_id"),
                ("zmirror_cascode", "n", self.i_x, "wide_cascode_gm_id"),
                ("zbias_cascode", "p", self.i_x, "wide_cascode_gm_id"),
                ):
            l, nf, g = self.for_gm_id(kind, pick[choice], current, 0.0, lengths=(0.5, 0.7, 1.0))
            self.set_role(role, l, nf)
        self.say("cascodes", f"output cascodes at gm/ID {pick['cascode_gm_id']} and the "
                 f"cascodes of wide-swing mirrors at {pick['wide_cascode_gm_id']}, L of 0.5 um or "
                 f"more, so that their VDSAT stays small")

    def compensation(self):
        """gm2 and the capacitance on the Miller node and on X, for the explanations and the
        nulling resistor."""
        length, nf = self.roles["driven"]
        per_finger = self.i_x / nf
        vgs = self.tech.vgs("p", "tt", length, per_finger, NOMINAL_VDS, 0.0)
        op = self.tech.op("p", "tt", length, vgs, NOMINAL_VDS, 0.0)
        self.gm2 = op["gm"] * nf
        copies = max(len(s["outputs"]) for s in SIDES.values())
        self.c1 = copies * op["cgg"] * nf
        self.c2 = self.c["load_pf"] * 1e-12
        self.say("miller", f"gm2 {self.gm2*1e6:.0f} uS, {self.c1*1e12:.2f} pF of copy gates on "
                 f"the Miller node and {self.c2*1e12:.1f} pF on X")

    def bounds(self):
        """Refuse at once a target that no tail current or capacitor can meet."""
        c = self.c
        ratio = c["pole_ratio"]
        # with Cc large the second pole is gm2 / (C1 + C2), and the loop may reach half of it
        zx = 2 * math.pi * 2.5e5 * ratio * (self.c1 + self.c2) / self.gm2 ** 2
        if c["zx_250k_ohm"] < zx:
            raise SizingError(f"X impedance target of {c['zx_250k_ohm']} Ohm at 250 kHz is out "
                              f"of reach: gm2 {self.gm2*1e6:.0f} uS with {self.c1*1e12:.2f} pF "
                              f"on the Miller node and {self.c2*1e12:.1f} pF on X allows "
                              f"{zx:.0f} Ohm at best")
        outputs = sum(len(s["outputs"]) for s in SIDES.values())
        minus = sum(1 for s in SIDES.values() for _, kind in s["outputs"] if kind == "zn")
        fixed = (outputs + minus) * self.i_x + (c["ib_ua"] + c["isb_ua"]) * 1e-6
        if c["supply_ua"] * 1e-6 < fixed:
            raise SizingError(f"supply target of {c['supply_ua']} uA is out of reach: the "
                              f"output stacks and the bias inputs alone draw "
                              f"{fixed*1e6:.0f} uA")
        # the ZA+ copy's own driven device and sink reach the pin unshaped
        noise = 0.0
        for role, kind in (("driven", "p"), ("sink", "n")):
            length, nf = self.roles[role]
            vgs = self.tech.vgs(kind, "tt", length, self.i_x / nf, NOMINAL_VDS, 0.0)
            s_1k, s_1m = self.tech.noise(kind, "tt", length, vgs, NOMINAL_VDS)
            density = drain_noise(s_1k * nf, s_1m * nf)
            grid = np.logspace(3, 6, 61)
            noise += integrate_log(grid, [density(f) for f in grid])
        noise = math.sqrt(noise) * 1e9
        if c["noise_na"] < noise:
            raise SizingError(f"noise target of {c['noise_na']} nA is out of reach: the ZA+ "
                              f"copy's driven device and sink alone give {noise:.2f} nA")

    def set_miller(self, cc):
        """Miller capacitor and its nulling resistor, whose left-half-plane zero sits on the
        estimated second pole."""
        self.passive["miller"] = cc
        p2 = self.gm2 * cc / (self.c1 * self.c2 + cc * (self.c1 + self.c2))
        shortest = passives.res_value(1.0, circuit.RES_W)
        self.passive["nulling"] = max(1 / self.gm2 + 1 / (cc * p2), shortest)
        return p2

    def linear_resistance(self, length, nf, i_tail, corner="tt"):
        """Degeneration (both halves) that puts linear_input_v at linear_share of the tail."""
        c = self.c
        share = c["linear_share"]
        i_r = share * i_tail
        hi = self.tech.vgs("n", corner, length, (i_tail + i_r) / nf, NOMINAL_VDS, 0.0)
        lo = self.tech.vgs("n", corner, length, (i_tail - i_r) / nf, NOMINAL_VDS, 0.0)
        resistance = (c["linear_input_v"] - (hi - lo)) / i_r
        if resistance <= 0:
            raise SizingError(f"the pair alone spends {hi-lo:.3f} V of the "
                              f"{c['linear_input_v']} V linear range")
        return resistance

    def input_stage(self, tail_nf):
        """Pairs, degeneration and tails for a tail of tail_nf fingers on the IB diode."""
        c, pick = self.c, self.pick
        ib = c["ib_ua"] * 1e-6
        ref = pick["tail_ref_fingers"]
        i_t = ib * tail_nf / ref
        nf = math.ceil(i_t / (pick["pair_density"] * 1e-6 * FINGER_W) - 1e-9)
        nf += nf % 2
        best = None
        for length in (0.5, 0.7, 1.0, 1.5, 2.0):
            vgs = self.tech.vgs("n", "slow_cold", length, i_t / nf, NOMINAL_VDS, 0.0)
            if best is None or vgs < best[1]:
                best = (length, vgs)
        length = best[0]
        resistance = self.linear_resistance(length, nf, i_t)
        vgs = self.tech.vgs("n", "tt", length, i_t / nf, NOMINAL_VDS, 0.0)
        gm = self.tech.op("n", "tt", length, vgs, NOMINAL_VDS, 0.0)["gm"] * nf
        self.i_t = i_t
        self.gm1 = 1 / (resistance + 2 / gm)
        self.set_role("pair", length, nf)
        self.passive["degeneration"] = resistance / 2
        self.say("pair", f"tail {i_t*1e6:.1f} uA ({tail_nf} fingers on a {ref}-finger IB "
                 f"diode); {nf} fingers keep {pick['pair_density']} uA/um, and L {length} um "
                 f"gives the lowest VGS at slow_cold")
        self.say("degeneration", f"{resistance/1e3:.1f} kOhm across each pair puts "
                 f"{c['linear_input_v']} V at {c['linear_share']*100:.0f} % of the tail; "
                 f"Gm {self.gm1*1e6:.1f} uS")
    def tail(self):
        ref = self.pick["tail_ref_fingers"]
        tail_nf = round(self.i_t / (self.c["ib_ua"] * 1e-6) * ref)
        self.set_role("tail", self.roles.get("tail", (2.0, 0))[0], tail_nf)
        self.set_role("tail_ref", self.roles["tail"][0], ref)
        # VBQ: a copy of IB into a long PMOS diode, for small, well matched bleeds
        self.set_role("qbias_sink", self.roles["tail"][0], ref)
        ib = self.c["ib_ua"] * 1e-6
        l, nf, g = self.for_gm_id("p", self.pick["mirror_gm_id"], ib, 0.0, lengths=(4.0, 3.0))
        self.set_role("qbias_ref", l, nf)

    def pair_cascode(self):
        l, nf, g = self.for_gm_id("n", self.pick["pair_cascode_gm_id"], self.i_k, 0.0,
                                  lengths=(self.roles["pair_cascode"][0],))
        self.set_role("pair_cascode", l, nf)
        self.set_role("cascode_replica", l, self.roles["cascode_replica"][1])
        self.say("pair_cascode", f"L {l} um, {nf} fingers at gm/ID {g:.1f}: weak inversion, "
                 f"so that the cascode and the pair share the little room at slow_cold")

    def bleed(self, quiet=False):
        """PMOS sources on VBQ that supply part of each pair current at the cascode source.

        The cascode and the mirror then carry only the rest, so the mirror's output resistance
        rises while Gm stays. The share is small enough that a pair driven to its linear range
        (60 % of the tail moved) still leaves current in the starved half's cascode. VBQ comes
        from IB, like the tails, and the bleeds have VBQ diode's L, so the share holds at every
        corner and whatever the bias inputs do.
        """
        share = self.pick["bleed_share"]
        i_bq = self.c["ib_ua"] * 1e-6 * self.roles["qbias_sink"][1] / self.roles["tail_ref"][1]
        length, nf = self.roles["qbias_ref"]
        count = max(1, round(share * self.i_t * nf / i_bq))
        current = count * i_bq / nf
        self.set_role("bleed", length, count)
        self.i_k = max(self.i_t - current, 0.1 * self.i_t)
        if quiet:
            return
        self.say("bleed", f"L {length} um, {count} fingers on VBQ supply about "
                 f"{current*1e6:.2f} uA of each {self.i_t*1e6:.1f} uA pair current "
                 f"({share*100:.0f} % asked), so the cascodes and the mirror carry "
                 f"{self.i_k*1e6:.2f} uA")

    def mirror(self):
        """The PMOS mirror: long and at low density for its output resistance and noise; its
        cascodes have their own bias, VCM, so that the lower devices need no more than their
        own VDSAT and the output cascode keeps the rest of the driven device's VSG."""
        pick = self.pick
        i_mirror = 2 * self.i_k
        l, nf, g = self.for_gm_id("p", pick["mirror_gm_id"], i_mirror, 0.0,
                                  lengths=(2.0, 1.5, 1.0))
        self.set_role("mirror", l, nf)
        l2, nf2, g2 = self.for_gm_id("p", pick["wide_cascode_gm_id"], i_mirror, 0.0,
                                     lengths=(self.roles["driven_cascode"][0],))
        self.set_role("mirror_cascode", l2, nf2)
        self.say("mirror", f"L {l} um, {nf} fingers at gm/ID {g:.1f} for {i_mirror*1e6:.0f} uA; "
                 f"cascode L {l2} um, {nf2} fingers at gm/ID {g2:.1f}")

    # device table

    def table(self):
        """Per-device sizes for circuit.apply_sizes."""
        copies = self.c.get("copies", {})
        out = {}
        for dev in circuit.topology():
            if dev.model == RES:
                out[dev.name] = {"w": circuit.RES_W, "l": self.passive["res_l"][dev.role]}
            elif dev.model == CAP:
                side = self.passive["mim_side"]
                out[dev.name] = {"w": side, "l": side}
            else:
                length, nf = self.roles[dev.role]
                if dev.role == "driven":
                    pin = dev.name[2:]
                    gain = copies.get(pin, 1.0)
                    nf = max(1, round(nf * gain))
                out[dev.name] = {"l": length, "nf": nf}
        return out

    def ratios(self):
        """Finger ratios of the output stacks to their bias references."""
        sink = self.roles["sink"][1] // self.roles["sink_ref"][1]
        zbias = self.roles["zbias"][1] // self.roles["pbias_ref"][1]
        return sink, zbias

    def derive(self):
        """Bleed sources follow VBP's diode."""
        self.bleed(quiet=True)

    def devices(self):
        self.replicas(quiet=True)
        self.derive()
        try:
            self.passive["res_l"] = {key: passives.res_length(self.passive[key], circuit.RES_W)
                                     for key in ("degeneration", "vcp_res", "vcn_res",
                                                 "vcm_res", "vcq_res", "replica_res",
                                                 "nulling")}
        except ValueError as error:
            raise SizingError(str(error)) from None
        self.passive["mim_side"] = passives.mim_side(self.passive["miller"])
        return circuit.apply_sizes(circuit.topology(), self.table())

    def model(self, devices, corner, level_sign, prev=None, lean=False, differential=False):
        """A solved model at one corner with X and the Z pins at one swing extreme: the inputs
        either at the same level (U1's pairs) or holding X there differentially (U2's)."""
        model = Model(self.tech, devices, self.case, corner)
        model.lean = lean
        level = level_sign * self.case.swing(corner)
        # the X pin at that swing carries the peak current through its own resistor
        load = level / (self.case.swing_resistor[1]
                        * passives.silicon_factor(corner, self.case.resistor))
        model.solve(level, load, prev, differential)
        return model

    def conditions(self):
        """Every corner, both swing extremes, common-mode and differential inputs."""
        return [(corner["name"], sign, differential) for differential in (False, True)
                for sign in (-1, 1) for corner in self.case.corners]

    def models(self, devices, level_sign, differential=False):
        return [self.model(devices, corner, level_sign, differential=differential)
                for corner in self.case.corners]

    def scores(self, settings, prevs=None, conditions=None):
        """Sorted per-device least margins for each (roles, passive) setting, in parallel, the
        VDS of every device at every corner and swing extreme, and the condition that holds
        the least margin. conditions narrows the solve to some of them."""
        currents = (self.i_x, self.i_t, self.i_k)
        conditions = conditions or self.conditions()
        jobs = [(roles, passive, currents) + condition
                for roles, passive in settings for condition in conditions]
        if self.pool is not None:
            results = self.pool.map(_margins_job, jobs)
        else:
            _start_worker(self)
            saved = self.roles, self.passive
            results = [_margins_job(job) for job in jobs]
            self.roles, self.passive = saved
        per = len(conditions)
        out = []
        for k in range(len(settings)):
            least, vds, lowest = {}, {}, None
            for condition, result in zip(conditions, results[k * per:(k + 1) * per]):
                if result is None:
                    least = None
                    lowest = condition
                    break
                margins, vds[condition] = result
                for name, margin in margins.items():
                    least[name] = min(least.get(name, 1.0), margin)
                here = min(margins.values(), default=1.0)
                if lowest is None or here < lowest[0]:
                    lowest = (here, condition)
            if least is None:
                out.append(([-1.0], None, lowest))
            else:
                out.append((sorted(least.values()), vds, lowest[1]))
        return out

    def worst(self, devices, roles=None):
        """Least VDS - VDSAT over every condition: (margin, device, corner, sign, differential).
        A condition that cannot be solved is returned with a margin of -1 V and its error."""
        role_of = {d.name: d.role for d in devices}
        worst = None
        for corner_name, sign, differential in self.conditions():
            try:
                model = self.model(devices, self.case.corner(corner_name), sign,
                                   differential=differential)
            except UNSOLVED as error:
                return (-1.0, str(error), corner_name, sign, differential)
            for name, op in model.ops.items():
                if roles is not None and role_of[name] not in roles:
                    continue
                item = (op.margin, name, corner_name, sign, differential)
                if worst is None or item[0] < worst[0]:
                    worst = item
        return worst

    def replicas(self, quiet=False):
        """Replica devices of the cascode biases, at the density of the devices they bias."""
        isb = self.c["isb_ua"] * 1e-6
        ref_nf = self.roles["sink_ref"][1]
        i_rep = isb / ref_nf
        length, nf = self.roles["driven"]
        rep_nf = max(1, round(i_rep / (self.i_x / nf)))
        self.set_role("vcp_replica", length, rep_nf)
        self.set_role("vcn_source", length, rep_nf)
        length, nf = self.roles["sink"]
        self.set_role("vcn_replica", length, max(1, round(i_rep / (self.i_x / nf))))
        length, nf = self.roles["mirror"]
        self.set_role("vcm_sink", self.roles["sink_ref"][0], 1)
        self.set_role("vcm_replica", length, max(1, round(i_rep / (2 * self.i_k / nf))))
        if quiet:
            return
        self.say("replicas", f"VCP, VCN and VCM come from replicas of the driven PMOS, the "
                 f"sink and the mirror at their current density ({i_rep*1e6:.1f} uA from one finger on ISB), "
                 f"plus I R in res_xhigh_po, so each lower device sits at I R over its "
                 f"replica at every corner")

    def _knobs(self):
        """Discrete settings of the bias and the mirror, each a list and a setter."""
        i_rep = self.c["isb_ua"] * 1e-6 / self.roles["sink_ref"][1]
        drops = [round(0.02 + 0.02 * k, 2) for k in range(25)]

        def res(key):
            def apply(drop):
                self.passive[key] = drop / i_rep
            return apply

        def role(name):
            def apply(nf):
                self.set_role(name, self.roles[name][0], nf)
            return apply

        def source(nf):
            self.set_role("replica_source", self.roles["qbias_ref"][0], nf)


        def replica_res(value):
            self.passive["replica_res"] = value

        ratio = round(self.i_x / (self.c["isb_ua"] * 1e-6 * self.roles["pbias_sink"][1]
                                  / self.roles["sink_ref"][1]))

        def pbias(nf):
            # the Z- bias sources keep their ratio to the VBP diode
            self.set_role("pbias_ref", self.roles["pbias_ref"][0], nf)
            self.set_role("zbias", self.roles["zbias"][0], ratio * nf)

        mirror = self.roles["mirror"][1]
        cascode = self.roles["mirror_cascode"][1]
        lengths = [l for l in LENGTHS if 0.5 <= l <= 4.0]
        return {
            "vcp_res": (drops, res("vcp_res")),
            "vcq_res": (drops, res("vcq_res")),
            "vcn_res": (drops, res("vcn_res")),
            "vcm_res": (drops, res("vcm_res")),
            "mirror": (list(range(max(1, mirror // 2), 3 * mirror + 1)), role("mirror")),
            "mirror_cascode": (list(range(1, 4 * cascode + 5)), role("mirror_cascode")),
            "pbias_ref": (list(range(1, 3 * self.roles["pbias_ref"][1] + 1)), pbias),
            "replica_source": (list(range(1, 9)), source),
            "replica_res": ([20e3 * k for k in range(1, 21)], replica_res),
            "zmirror_cascode": (list(range(1, 3 * self.roles["zmirror_cascode"][1] + 3)),
                                role("zmirror_cascode")),
            "zbias_cascode": (list(range(self.ratios()[1], 3 * self.roles["zbias_cascode"][1]
                                         + 3 * self.ratios()[1], self.ratios()[1])),
                              role("zbias_cascode")),
        }

    def _setting(self, name):
        if name in ("vcp_res", "vcn_res", "vcm_res", "vcq_res"):
            i_rep = self.c["isb_ua"] * 1e-6 / self.roles["sink_ref"][1]
            return round(self.passive[name] * i_rep, 2)
        if name == "replica_source":
            return self.roles[name][1]
        if name == "replica_res":
            return self.passive["replica_res"]
        return self.roles[name][1]

    def bias(self, rounds=6, quiet=False):
        """Coordinate search over the cascode biases, the mirror and the pair-cascode gates for the
        largest worst-case VDS - VDSAT over every device, corner and swing extreme."""
        knobs = self._knobs()
        for name, (values, apply) in knobs.items():
            now = self._setting(name)
            if now not in values:
                now = min(values, key=lambda v: abs(v - now) if not isinstance(v, tuple)
                          else abs(v[0] - now[0]) + abs(v[1] - now[1]))
                apply(now)
        def better(a, b):
            # the least margins compared in turn, so a tie at the bottom still lets the next
            # device improve
            for x, y in zip(a[:12], b[:12]):
                if abs(x - y) > 1e-4:
                    return x > y
            return False

        def state():
            return dict(self.roles), dict(self.passive)

        score, prevs, binding = self.scores([state()])[0]
        for _ in range(rounds):
            improved = False
            for name, (values, apply) in knobs.items():
                index = values.index(self._setting(name))
                # a full scan of the knob, so a narrow valley is not stepped over
                tried = [k for k in range(len(values)) if k != index]
                settings = []
                for other in tried:
                    apply(values[other])
                    settings.append(state())
                apply(values[index])
                # a setting whose margin at the present setting's worst condition is already
                # under the present least margin cannot be better, so only the rest are solved
                # at every condition
                if score[0] > -0.999:
                    first = self.scores(settings, conditions=[binding])
                    kept = [j for j, (trial, _, _) in enumerate(first)
                            if trial[0] >= score[0] - 1e-4]
                else:
                    kept = list(range(len(settings)))
                full = self.scores([settings[j] for j in kept], prevs)
                for j, (trial, vds, where) in zip(kept, full):
                    if better(trial, score):
                        score, index, prevs, binding, improved = (trial, tried[j], vds, where,
                                                                  True)
                apply(values[index])
            if not improved:
                break
        best = self.worst(self.devices())
        if quiet:
            return best
        i_rep = self.c["isb_ua"] * 1e-6 / self.roles["sink_ref"][1]
        self.say("bias", f"VCQ {self.passive['vcq_res'] * i_rep:.2f} V and VCP a further "
                 f"{self.passive['vcp_res'] * i_rep:.2f} V, VCN "
                 f"{self.passive['vcn_res'] * i_rep:.2f} V and VCM "
                 f"{self.passive['vcm_res'] * i_rep:.2f} V of I R over their replicas, mirror "
                 f"{self.roles['mirror'][1]} fingers with a {self.roles['mirror_cascode'][1]}-"
                 f"finger cascode, pair-cascode replicas of "
                 f"{self.roles['cascode_replica'][1]} fingers over "
                 f"{self.passive['replica_res']/1e3:.0f} kOhm fed by "
                 f"{self.roles['replica_source'][1]} fingers of L "
                 f"{self.roles['replica_source'][0]} um on VBQ: the setting with the largest "
                 f"worst-case VDS - VDSAT, {best[0]*1e3:.0f} mV at {best[1]}, "
                 f"{describe(best)}")
        return best


def describe(worst):
    """Where a worst margin was found, in words."""
    _, _, corner, sign, differential = worst
    inputs = "differential inputs" if differential else "common-mode inputs"
    return f"{corner}, swing {'+' if sign > 0 else '-'}, {inputs}"


class Tech:
    """The gm/ID tables of both devices at every corner, in the model's terms."""

    def __init__(self, directory):
        from himsi import lookup
        self._lookup = lookup
        self.directory = directory
        self._tables = {}
        self._cache = {}

    def table(self, kind, corner):
        key = (kind, corner)
        if key not in self._tables:
            self._tables[key] = self._lookup.load("nfet" if kind == "n" else "pfet", corner,
                                                  self.directory)
        return self._tables[key]

    def _memo(self, key, compute):
        if key not in self._cache:
            self._cache[key] = compute()
        return self._cache[key]

    def _column(self, kind, corner, length, vds, vsb):
        """log ID along the VGS nodes at (L, VDS, VSB)."""
        key = ("column", kind, corner, length, vds, vsb)
        table = self.table(kind, corner)
        point = table._point(length, vds=vds, vsb=vsb)
        return self._memo(key, lambda: table._reduce("id", length, vds, vsb, point)), point

    def vgs(self, kind, corner, length, per_finger, vds, vsb=0.0):
        vds, vsb = round(vds, 6), round(vsb, 6)
        key = ("vgs", kind, corner, length, round(per_finger, 13), vds, vsb)
        if key in self._cache:
            return self._cache[key]
        table = self.table(kind, corner)
        column, point = self._column(kind, corner, length, vds, vsb)
        target = math.log(per_finger)
        nodes = table.axes["vgs"]
        if column[-1] < target:
            raise self._lookup.OutOfReach(
                f"{table.device} at {corner}: {per_finger:g} A per finger is beyond VGS "
                f"{nodes[-1]:g} V at {point}")
        below = np.flatnonzero(column < target)
        if below.size == 0:
            value = float(nodes[0])
        else:
            i = int(below[-1])
            # within one segment the interpolated log ID is a cubic in t
            index, matrix = self._lookup._segment(table._nodes["vgs"], i, table._breaks["vgs"])
            a0, a1, a2, a3 = (column[index] @ matrix).tolist()
            a0 -= target
            h = float(nodes[i + 1] - nodes[i])
            t = brentq(lambda t: ((a3 * t + a2) * t + a1) * t + a0, 0.0, 1.0, xtol=1e-7 / h)
            value = float(nodes[i]) + t * h
        self._cache[key] = value
        return value

    def op(self, kind, corner, length, vgs, vds, vsb=0.0, lean=False):
        """Every quantity at a point; lean gives ID and VDSAT only, for headroom searches."""
        vgs, vds, vsb = round(vgs, 7), round(vds, 6), round(vsb, 6)
        key = ("op", kind, corner, length, vgs, vds, vsb, lean)
        if key in self._cache:
            return self._cache[key]
        table = self.table(kind, corner)
        lk = self._lookup
        point = table._point(length, vgs, vds, vsb)
        # one set of weights serves every quantity
        sets = [table._weights(a, v, point) for a, v in zip(lk.AXES, (length, vgs, vds, vsb))]
        out = {}
        for quantity in (("id", "vdsat") if lean else lk.QUANTITIES):
            value = lk._contract(table._values[quantity], sets)
            out[quantity] = float(np.exp(value)) if quantity in lk.LOG else float(value)
        self._cache[key] = out
        return out

    def vgs_for_gm_id(self, kind, corner, gm_id, length, vds, vsb=0.0):
        return self.table(kind, corner).vgs_for_gm_id(gm_id, length, vds, vsb)

    def noise(self, kind, corner, length, vgs, vds):
        table = self.table(kind, corner)
        grid = table.axes["noise_vds"]
        vds = float(min(max(vds, grid[0]), grid[-1]))
        return (table.noise(length, vgs, vds, 1e3), table.noise(length, vgs, vds, 1e6))


def size(case, tech, jobs=None, echo=False, parasitics=None):
    """Size the conveyor; returns the sizer (with its log and predictions) and the devices.

    The bias search solves the model at every corner for many settings; it runs in jobs
    forked workers that share the loaded tables.
    """
    sizer = Sizer(case, tech)
    sizer.echo = echo
    if parasitics:
        # the wiring of an earlier layout of this conveyor, for the stability and impedance
        # predictions; the sizes it was drawn for are close to the ones about to be chosen
        sizer.parasitics = load_parasitics(parasitics, circuit.topology())
        sizer.say("parasitics", f"{len(sizer.parasitics)} capacitors from {parasitics}, "
                  f"{sum(v for _, _, v in sizer.parasitics)*1e12:.2f} pF in all")
    jobs = jobs or os.cpu_count() or 1
    if jobs > 1:
        for kind in ("n", "p"):
            for corner in case.corners:
                tech.table(kind, corner["tables"])
        _start_worker(sizer)
        sizer.pool = multiprocessing.get_context("fork").Pool(jobs)
    try:
        return _size(sizer)
    except SizingError as error:
        error.sizer = sizer
        raise
    finally:
        if sizer.pool is not None:
            sizer.pool.close()
            sizer.pool.join()
            sizer.pool = None


def _predict_all(sizer, devices=None, noise=True):
    """Predictions at every corner for the sizer's present setting, in parallel."""
    currents = (sizer.i_x, sizer.i_t, sizer.i_k)
    jobs = [(dict(sizer.roles), dict(sizer.passive), currents, corner["name"], noise)
            for corner in sizer.case.corners]
    if sizer.pool is not None:
        return sizer.pool.map(_predict_job, jobs)
    _start_worker(sizer)
    saved = dict(sizer.roles), dict(sizer.passive)
    out = [_predict_job(job) for job in jobs]
    sizer.roles, sizer.passive = saved
    return out


def _worst(guesses, attr):
    return max(guesses, key=lambda p: getattr(p, attr))


def _miller_for_peaking(sizer):
    """The least Miller capacitor whose worst-corner peaking meets the target, by bisection;
    returns it with the predictions there."""
    c = sizer.c
    def stable(guesses):
        # the bare-X peaking is a target only where the worked case asks for one
        bare = c.get("peak_unloaded_db", float("inf"))
        return (_worst(guesses, "peak_db").peak_db <= c["peak_db"]
                and _worst(guesses, "peak_unloaded_db").peak_unloaded_db <= bare)

    low, high = 0.05e-12, 6e-12
    sizer.set_miller(high)
    guesses = _predict_all(sizer, noise=False)
    if not stable(guesses):
        return None, guesses
    best = (high, guesses)
    for _ in range(9):
        middle = math.sqrt(low * high)
        sizer.set_miller(middle)
        guesses = _predict_all(sizer, noise=False)
        if stable(guesses):
            high, best = middle, (middle, guesses)
        else:
            low = middle
    sizer.set_miller(best[0])
    return best


def _tune(sizer):
    """The least tail current, with its Miller capacitor, that meets the X impedance targets
    at every corner; the cascodes grow when only the 10 kHz figure is missed."""
    c, pick = sizer.c, sizer.pick
    tail_nf = getattr(sizer, "tail_nf", 1)
    while tail_nf <= 40:
        sizer.input_stage(tail_nf)
        sizer.tail()
        sizer.bleed()
        sizer.pair_cascode()
        sizer.mirror()
        sizer.replicas()
        sizer.set_miller(1e-12)
        # the bias settings start from the last tail's, so a few rounds settle them
        sizer.bias(rounds=2, quiet=True)
        cc, guesses = _miller_for_peaking(sizer)
        if cc is None:
            sizer.say("miller", f"tail {sizer.i_t*1e6:.1f} uA: even 6 pF leaves "
                      f"{_worst(guesses, 'peak_db').peak_db:.2f} dB of peaking")
            tail_nf += 1
            continue
        zx250, zx10 = _worst(guesses, "zx_250k"), _worst(guesses, "zx_10k")
        loaded, bare = _worst(guesses, "peak_db"), _worst(guesses, "peak_unloaded_db")
        sizer.say("miller", f"tail {sizer.i_t*1e6:.1f} uA: {cc*1e12:.2f} pF is the least Miller "
                  f"capacitor with peaking under {c['peak_db']} dB at every corner "
                  f"({loaded.peak_db:.2f} dB loaded, {bare.peak_unloaded_db:.2f} dB with X "
                  f"bare); it gives {zx250.zx_250k:.0f} Ohm at 250 kHz "
                  f"({zx250.corner}) and {zx10.zx_10k:.0f} Ohm at 10 kHz ({zx10.corner})")
        if zx250.zx_250k > c["zx_250k_ohm"]:
            tail_nf += 1
            continue
        copy = _worst(guesses, "z_err_pct")
        if copy.z_err_pct > c["z_err_pct"]:
            stretched = False
            for role in ("driven_cascode", "sink_cascode", "zmirror_cascode"):
                longer = [l for l in LENGTHS if l > sizer.roles[role][0]]
                if longer:
                    sizer.set_role(role, longer[0], sizer.roles[role][1])
                    stretched = True
            if not stretched:
                raise SizingError(f"copy error target of {c['z_err_pct']} % is out of reach: "
                                  f"{copy.z_err_pct:.2f} % at {copy.corner} with the longest "
                                  f"output cascodes in the tables")
            sizer.mirror()
            sizer.say("cascodes", f"predicted copy error {copy.z_err_pct:.2f} % at {copy.corner}, "
                      f"over the {c['z_err_pct']} % target: the output cascodes one step longer, "
                      f"for their gm ro, so that the X stage's own lower device moves less than "
                      f"its copies' do not")
            continue
        if zx10.zx_10k > c["zx_10k_ohm"]:
            longer = [l for l in LENGTHS if l > sizer.roles["pair_cascode"][0]]
            if not longer:
                tail_nf += 1
                continue
            for role in ("pair_cascode", "driven_cascode"):
                sizer.set_role(role, longer[0], sizer.roles[role][1])
            sizer.say("cascodes", f"pair and output cascodes to L {longer[0]} um for "
                      f"first-stage gain")
            continue
        sizer.tail_nf = tail_nf
        return sizer.devices(), guesses
    raise SizingError(f"X impedance targets of {c['zx_10k_ohm']} Ohm at 10 kHz and "
                      f"{c['zx_250k_ohm']} Ohm at 250 kHz with {c['peak_db']} dB of peaking are "
                      f"out of reach with tails up to {40 * c['ib_ua'] / pick['tail_ref_fingers']:.0f} uA")


def _size(sizer):
    case = sizer.case
    c = case.conveyor = dict(case.conveyor)
    sizer.c = c
    sizer.set_role("tail", 2.0, 1)
    sizer.set_role("pair_cascode", 1.0, 1)
    sizer.set_role("mirror_cascode", 1.0, 1)
    sizer.set_role("cascode_replica", 1.0, 1)
    sizer.set_role("replica_source", 4.0, 1)
    sizer.passive["replica_res"] = 50e3
    sizer.output_stage()
    sizer.compensation()
    sizer.bounds()
    i_rep = c["isb_ua"] * 1e-6 / sizer.roles["sink_ref"][1]
    sizer.passive.update({"vcp_res": 0.1 / i_rep, "vcq_res": 0.1 / i_rep,
                          "vcn_res": 0.3 / i_rep, "vcm_res": 0.15 / i_rep})
    for _ in range(3):
        devices, guesses = _tune(sizer)
        sizer.bias()
        devices = sizer.devices()
        after = _predict_all(sizer, devices)
        missed = target_misses(c, after)
        if not missed:
            break
        sizer.say("bias", f"the bias search moved a prediction over its target ({missed[0]}): "
                  f"tune again")
    else:
        raise SizingError("the bias search and the X impedance targets do not settle: "
                          + "; ".join(missed))
    check_headroom(sizer, devices)
    sizer.predictions = after
    sizer.crossings = check_crossings(sizer, devices)
    for key, attr, unit in (("noise_na", "noise_na", "nA"), ("supply_ua", "idd_ua", "uA")):
        p = _worst(after, attr)
        if getattr(p, attr) > c[key]:
            raise SizingError(f"{key.split('_')[0]} target of {c[key]} {unit} is out of reach: "
                              f"the sizing predicts {getattr(p, attr):.1f} {unit} at {p.corner}")
    return sizer, devices


TARGETS = (("zx_10k", "zx_10k_ohm", "Ohm at 10 kHz"), ("zx_250k", "zx_250k_ohm", "Ohm at 250 kHz"),
           ("peak_db", "peak_db", "dB of peaking"),
           ("peak_unloaded_db", "peak_unloaded_db", "dB of peaking with X bare"),
           ("z_err_pct", "z_err_pct", "% of copy error"))


def target_misses(c, predictions):
    """Each X impedance, stability and copy target that a prediction misses, at its worst
    corner, worst first within each target; empty when every corner meets every target."""
    if not predictions:
        raise SizingError("no predictions to hold against the targets")
    out = []
    for attr, key, unit in TARGETS:
        if key not in c:
            continue
        over = sorted((p for p in predictions if not getattr(p, attr) <= c[key]),
                      key=lambda p: -getattr(p, attr))
        if over:
            p = over[0]
            out.append(f"{getattr(p, attr):.2f} {unit} at {p.corner}, over the {c[key]} target")
    return out


def crossing_misses(sizer, devices, corner):
    """The prediction at one crossing corner and each target and headroom miss there."""
    model = Model(sizer.tech, devices, sizer.case, corner)
    model.solve()
    guess = predict(model, noise=False, parasitics=sizer.parasitics)
    missed = target_misses(sizer.c, [guess])
    need = sizer.c["headroom_v"]
    worst = None
    for sign in (-1, 1):
        for differential in (False, True):
            try:
                solved = sizer.model(devices, corner, sign, differential=differential)
            except UNSOLVED as error:
                worst = (-1.0, str(error), corner["name"], sign, differential)
                break
            for name, op in solved.ops.items():
                if worst is None or op.margin < worst[0]:
                    worst = (op.margin, name, corner["name"], sign, differential)
    if not worst[0] >= need:
        missed.append(f"headroom: {worst[1]} has VDS - VDSAT of {worst[0]*1e3:.1f} mV at "
                      f"{describe(worst)}, under the {need*1e3:.0f} mV the design needs")
    return guess, worst, missed


def check_crossings(sizer, devices):
    """Hold the sizing at each crossing of the worked case, with the same targets and headroom
    as the corners it is sized at. A crossing listed out of reach (with the analysis and the
    attempts behind it in the worked case) is reported with its misses; any other miss
    refuses the sizing."""
    results = []
    for corner in sizer.case.crossings:
        guess, worst, missed = crossing_misses(sizer, devices, corner)
        listed = corner.get("out_of_reach", "")
        if missed and not listed:
            raise SizingError(f"crossing {corner['name']}: " + "; ".join(missed))
        state = "listed out of reach" if missed else "met"
        sizer.say("crossings", f"{corner['name']} {state}: "
                  + ("; ".join(missed) if missed else
                     f"worst VDS - VDSAT {worst[0]*1e3:.0f} mV at {worst[1]}"))
        results.append((corner["name"], guess, worst, missed, bool(listed)))
    return results


def check_headroom(sizer, devices):
    """Refuse a sizing with any device under the headroom at a swing extreme and corner."""
    need = sizer.c["headroom_v"]
    worst = sizer.worst(devices)
    if worst[0] < need:
        raise SizingError(f"headroom: {worst[1]} has VDS - VDSAT of {worst[0]*1e3:.1f} mV at "
                          f"{describe(worst)}, under the {need*1e3:.0f} mV the design needs")
    sizer.say("headroom", f"worst VDS - VDSAT {worst[0]*1e3:.0f} mV at {worst[1]}, "
              f"{describe(worst)}")
    return worst
