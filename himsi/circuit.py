"""Device list of the FDCCII conveyor and the views written from it."""

from __future__ import annotations

import json
from dataclasses import dataclass, field

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_xhigh_po_0p69"
CAP = "sky130_fd_pr__cap_mim_m3_1"

# every transistor is drawn from fingers of this width (um)
FINGER_W = 5.0
RES_W = 0.69

PORTS = ["Y1", "Y2", "Y3", "Y4", "XA", "XB", "ZAP1", "ZAP2", "ZAN", "ZBP", "ZBN",
         "IB", "ISB", "VDD", "VSS"]

# outputs of each side: (pin, kind); the first is the X terminal
SIDES = {
    "A": {"pairs": (("Y1", "Y2"), ("Y3", "XA")),
          "outputs": (("XA", "x"), ("ZAP1", "zp"), ("ZAP2", "zp"), ("ZAN", "zn"))},
    "B": {"pairs": (("Y2", "Y1"), ("Y4", "XB")),
          "outputs": (("XB", "x"), ("ZBP", "zp"), ("ZBN", "zn"))},
}


@dataclass
class Device:
    name: str
    model: str
    pins: dict
    role: str
    group: str
    well: str = "sub"
    l: float = 0.0
    nf: int = 1
    w: float = 0.0
    value: float = 0.0
    note: str = ""

    @property
    def is_fet(self):
        return self.model in (NFET, PFET)

    @property
    def width(self):
        """Total width of a transistor, or the drawn width of a passive."""
        return self.nf * FINGER_W if self.is_fet else self.w

    def gate_area(self):
        return self.width * self.l if self.is_fet else 0.0


def _fet(name, model, d, g, s, b, role, group, well):
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b}, role, group, well)


def topology():
    """The conveyor's devices with their connections; sizes are filled in later."""
    devices = []
    add = devices.append
    for side, spec in SIDES.items():
        gnode, dnode = f"G{side}", f"D{side}"
        for k, (plus, minus) in enumerate(spec["pairs"], 1):
            pair = f"{side}{k}"
            body = f"C{pair}"
            well = f"dnw{pair}"
            for half, gate, top in (("P", plus, gnode), ("N", minus, dnode)):
                tag = f"{pair}{half}"
                add(_fet(f"M{tag}", NFET, f"J{tag}", gate, f"S{tag}", body, "pair", f"pair{pair}", well))
                add(_fet(f"MK{tag}", NFET, top, f"K{pair}", f"J{tag}", body, "pair_cascode", f"pair{pair}", well))
                add(_fet(f"MT{tag}", NFET, f"S{tag}", "IB", "VSS", "VSS", "tail", f"tail{side}", "sub"))
                # part of the pair current comes from VDD at the cascode source, so the
                # cascode and the mirror carry less and load the Miller node less
                add(_fet(f"MJ{tag}", PFET, f"J{tag}", "VBQ", "VDD", "VDD", "bleed", f"mirror{side}",
                         f"nw{side}"))
                ends = (f"S{tag}", body) if half == "P" else (body, f"S{tag}")
                add(Device(f"R{tag}", RES, {"r0": ends[0], "r1": ends[1], "b": "VSS"},
                           "degeneration", f"res{side}", "sub"))
            # the cascode gate rides on the pair's centre tap: a replica of the cascode plus I R
            add(_fet(f"MR{pair}", NFET, f"K{pair}", f"K{pair}", f"Q{pair}", body, "cascode_replica",
                     f"pair{pair}", well))
            add(Device(f"RK{pair}", RES, {"r0": f"Q{pair}", "r1": body, "b": "VSS"}, "replica_res",
                       f"res{side}", "sub"))
            add(_fet(f"MS{pair}", PFET, f"K{pair}", "VBQ", "VDD", "VDD", "replica_source", "bias",
                     "nwbias"))
        well = f"nw{side}"
        add(_fet(f"ML{side}D", PFET, f"LD{side}", dnode, "VDD", "VDD", "mirror", f"mirror{side}", well))
        add(_fet(f"ML{side}DC", PFET, dnode, "VCM", f"LD{side}", "VDD", "mirror_cascode", f"mirror{side}", well))
        add(_fet(f"ML{side}O", PFET, f"LO{side}", dnode, "VDD", "VDD", "mirror", f"mirror{side}", well))
        add(_fet(f"ML{side}OC", PFET, gnode, "VCM", f"LO{side}", "VDD", "mirror_cascode", f"mirror{side}", well))
        xpin = spec["outputs"][0][0]
        # Miller capacitor in series with a nulling resistor, top plate on the resistor side
        add(Device(f"RZ{side}", RES, {"r0": xpin, "r1": f"ZC{side}", "b": "VSS"}, "nulling",
                   f"cap{side}", "sub"))
        add(Device(f"CC{side}", CAP, {"c0": f"ZC{side}", "c1": gnode}, "miller", f"cap{side}", "sub"))
        for pin, kind in spec["outputs"]:
            add(_fet(f"MP{pin}", PFET, f"P{pin}", gnode, "VDD", "VDD", "driven", f"copies{side}", well))
            if kind in ("x", "zp"):
                add(_fet(f"MPC{pin}", PFET, pin, "VCP", f"P{pin}", "VDD", "driven_cascode", f"copies{side}", well))
                add(_fet(f"MN{pin}", NFET, f"N{pin}", "ISB", "VSS", "VSS", "sink", f"sinks{side}", "sub"))
                add(_fet(f"MNC{pin}", NFET, pin, "VCN", f"N{pin}", "VSS", "sink_cascode", f"sinks{side}", "sub"))
            else:
                mid = f"M{pin}"
                add(_fet(f"MPC{pin}", PFET, mid, "VCP", f"P{pin}", "VDD", "driven_cascode", f"copies{side}", well))
                add(_fet(f"MM{pin}D", NFET, f"K{pin}", mid, "VSS", "VSS", "zmirror", f"sinks{side}", "sub"))
                add(_fet(f"MM{pin}DC", NFET, mid, "VCN", f"K{pin}", "VSS", "zmirror_cascode", f"sinks{side}", "sub"))
                add(_fet(f"MM{pin}O", NFET, f"O{pin}", mid, "VSS", "VSS", "zmirror", f"sinks{side}", "sub"))
                add(_fet(f"MM{pin}OC", NFET, pin, "VCN", f"O{pin}", "VSS", "zmirror_cascode", f"sinks{side}", "sub"))
                add(_fet(f"MB{pin}", PFET, f"B{pin}", "VBP", "VDD", "VDD", "zbias", f"copies{side}", well))
                add(_fet(f"MBC{pin}", PFET, pin, "VCQ", f"B{pin}", "VDD", "zbias_cascode", f"copies{side}", well))
    # bias network
    bias = [
        ("MBT", NFET, "IB", "IB", "VSS", "tail_ref"),
        ("MBS", NFET, "ISB", "ISB", "VSS", "sink_ref"),
        ("MBPN", NFET, "VBP", "ISB", "VSS", "pbias_sink"),
        ("MBP", PFET, "VBP", "VBP", "VDD", "pbias_ref"),
        ("MBQN", NFET, "VBQ", "IB", "VSS", "qbias_sink"),
        ("MBQ", PFET, "VBQ", "VBQ", "VDD", "qbias_ref"),
        ("MCPN", NFET, "VCP", "ISB", "VSS", "vcp_sink"),
        ("MCP", PFET, "VRP", "VRP", "VDD", "vcp_replica"),
        ("MCNP", PFET, "VCN", "VRP", "VDD", "vcn_source"),
        ("MCN", NFET, "VRN", "VRN", "VSS", "vcn_replica"),
        ("MCMN", NFET, "VCM", "ISB", "VSS", "vcm_sink"),
        ("MCM", PFET, "VRM", "VRM", "VDD", "vcm_replica"),
    ]
    for name, model, d, g, s, role in bias:
        body = "VSS" if model == NFET else "VDD"
        well = "sub" if model == NFET else "nwbias"
        add(_fet(name, model, d, g, s, body, role, "bias", well))
    # cascode gates sit one replica VGS plus I R from the rail
    add(Device("RCQ", RES, {"r0": "VRP", "r1": "VCQ", "b": "VSS"}, "vcq_res", "bias", "sub"))
    add(Device("RCP", RES, {"r0": "VCQ", "r1": "VCP", "b": "VSS"}, "vcp_res", "bias", "sub"))
    add(Device("RCN", RES, {"r0": "VCN", "r1": "VRN", "b": "VSS"}, "vcn_res", "bias", "sub"))
    add(Device("RCM", RES, {"r0": "VRM", "r1": "VCM", "b": "VSS"}, "vcm_res", "bias", "sub"))
    return devices


def apply_sizes(devices, table):
    """Fill sizes from a table {device name: {l, nf} or {w, l} or {w, l, value}}."""
    missing = [d.name for d in devices if d.name not in table]
    if missing:
        raise KeyError(f"no size for {', '.join(missing)}")
    for dev in devices:
        entry = table[dev.name]
        dev.l = float(entry["l"])
        if dev.is_fet:
            dev.nf = int(entry["nf"])
            if dev.nf < 1:
                raise ValueError(f"{dev.name}: finger count {dev.nf}")
            dev.w = dev.nf * FINGER_W
        else:
            dev.w = float(entry["w"])
        dev.value = float(entry.get("value", 0.0))
        dev.note = entry.get("note", "")
    return devices


def nets(devices):
    found = set()
    for dev in devices:
        found.update(dev.pins.values())
    return sorted(found)


def _fmt(x):
    return f"{x:.6g}"


def spice_line(dev):
    p = dev.pins
    if dev.is_fet:
        return (f"X{dev.name} {p['d']} {p['g']} {p['s']} {p['b']} {dev.model} "
                f"L={_fmt(dev.l)} W={_fmt(dev.width)} nf={dev.nf}")
    if dev.model == RES:
        return f"X{dev.name} {p['r0']} {p['r1']} {p['b']} {dev.model} L={_fmt(dev.l)} mult=1"
    return f"X{dev.name} {p['c0']} {p['c1']} {dev.model} W={_fmt(dev.w)} L={_fmt(dev.l)} MF=1"


def spice_subckt(devices, name="fdccii"):
    lines = [f".subckt {name} " + " ".join(PORTS)]
    lines += [spice_line(d) for d in devices]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def to_json(devices):
    rows = []
    for d in devices:
        rows.append({"name": d.name, "model": d.model, "pins": d.pins, "role": d.role,
                     "group": d.group, "well": d.well, "l": d.l, "nf": d.nf,
                     "w": d.width, "finger_w": FINGER_W if d.is_fet else None})
    return json.dumps({"cell": "fdccii", "ports": PORTS, "devices": rows}, indent=1)


def to_tcl(devices, header):
    """Device table for the Magic layout script: one Tcl dict a device."""
    out = [f"# {line}" for line in header]
    out.append("set fdccii_ports {" + " ".join(PORTS) + "}")
    out.append("set fdccii_devices {")
    for d in devices:
        pins = " ".join(f"{k} {v}" for k, v in d.pins.items())
        if d.is_fet:
            size = f"w {_fmt(FINGER_W)} l {_fmt(d.l)} nf {d.nf}"
        else:
            size = f"w {_fmt(d.w)} l {_fmt(d.l)} nf 1"
        out.append(f"  {{name {d.name} model {d.model} {size} pins {{{pins}}} "
                   f"role {d.role} group {d.group} well {d.well}}}")
    out.append("}")
    return "\n".join(out) + "\n"


def load_json(text):
    """Devices from a table written by to_json, with the connections of topology()."""
    data = json.loads(text)
    if data.get("cell") != "fdccii" or "devices" not in data:
        raise ValueError("not a device table of fdccii")
    table = {}
    for row in data["devices"]:
        table[row["name"]] = {"l": row["l"], "nf": row["nf"], "w": row["w"]}
    return apply_sizes(topology(), table)


def apply_copies(devices, copies):
    """Set the finger count of each Z output's driven PMOS to its side's X device times the
    output's entry in [conveyor.copies] (1 copies the X current), as the sizing does."""
    by_name = {d.name: d for d in devices}
    unknown = sorted(set(copies) - {pin for side in SIDES.values()
                                    for pin, kind in side["outputs"] if kind != "x"})
    if unknown:
        raise KeyError(f"[conveyor.copies] names no Z output: {', '.join(unknown)}")
    for side in SIDES.values():
        base = by_name[f"MP{side['outputs'][0][0]}"]
        for pin, kind in side["outputs"][1:]:
            dev = by_name[f"MP{pin}"]
            dev.nf = max(1, round(base.nf * copies.get(pin, 1.0)))
            dev.w = dev.nf * FINGER_W
    return devices
