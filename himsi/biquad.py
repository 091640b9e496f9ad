"""The biquad cell: two conveyors and the filter's passives, and its xschem views.

The connections are the plan's (The filter): U1 simulates the grounded inductor R1 R2 C1 at
N, U2 the series R3 and C2 from N, and U2's second ZA+ copies that current to OUT. The bias
generator inside feeds both conveyors' IB and ISB.
"""

from __future__ import annotations

from pathlib import Path

from . import schematic
from .circuit import CAP, NFET, PORTS as FDCCII_PORTS, RES, RES_W, Device

GENERATOR = "himsi.biquad (himsi size, himsi biquad) from the worked case's filter"

# symbol pins: name, direction, x, y of the stub end (xschem units), without the code pins
PINS = [
    ("IN1", "in", -120, -60),
    ("IN2", "in", -120, -40),
    ("IN3", "in", -120, -20),
    ("OUT", "out", 120, -60),
    ("VDD", "inout", 0, -160),
    ("VSS", "inout", 0, 160),
    ("GND", "inout", 120, 120),
]


def pins(bits):
    """The cell's pins in port order: IN1 to OUT, TRIM0 (least weight) up, then the rest."""
    trim = [(f"TRIM{k}", "in", 120, -20 + 20 * k) for k in range(bits)]
    if bits > 6:
        raise ValueError(f"{bits} code pins do not fit the symbol's side")
    return PINS[:4] + trim + PINS[4:]


def ports(bits):
    return [name for name, _, _, _ in pins(bits)]


# nets of the conveyors' pins; IN1 is node N, IN2 is U2.XA and IN3 is the C2 node
U1 = {"Y1": "GND", "Y2": "GND", "Y3": "IN1", "Y4": "C1N", "XA": "XA1", "XB": "XB1",
      "ZAP1": "C1N", "ZAP2": "GND", "ZAN": "GND", "ZBP": "GND", "ZBN": "IN1",
      "IB": "IB1", "ISB": "ISB1", "VDD": "VDD", "VSS": "VSS"}
U2 = {"Y1": "IN1", "Y2": "IN3", "Y3": "GND", "Y4": "GND", "XA": "IN2", "XB": "XB2",
      "ZAP1": "IN3", "ZAP2": "OUT", "ZAN": "IN1", "ZBP": "GND", "ZBN": "GND",
      "IB": "IB2", "ISB": "ISB2", "VDD": "VDD", "VSS": "VSS"}
# the generator's outputs, one pair a conveyor
BIAS = {"IB1": "IB1", "ISB1": "ISB1", "IB2": "IB2", "ISB2": "ISB2", "VDD": "VDD", "VSS": "VSS"}
# each resistor's X terminal; the other end is on GND and the body on VSS, the substrate
RESISTORS = {"R1": "XA1", "R2": "XB1", "R3": "IN2", "RXB": "XB2"}
# each capacitor's signal node, on the top plate (c0)
CAPACITORS = {"C1": "C1N", "C2": "IN3"}


def devices(filt, trim):
    """The biquad's instances from the filter's drawn passives (passives.filter_passives) and
    the trim's banks and switches (biquad_model.design_trim). Each bank is its MiM units, one
    instance each, since no m= is put on a subcircuit: the fixed part's bottom plates on GND,
    each switched part's on its own node, switched to GND by an NMOS in deep n-well whose body
    is GND."""
    out = []
    for name, pins_of in (("U1", U1), ("U2", U2)):
        if sorted(pins_of) != sorted(FDCCII_PORTS):
            raise ValueError(f"{name}: pins {sorted(pins_of)} are not the conveyor's")
        out.append(Device(name, schematic.FDCCII, dict(pins_of), "conveyor", name))
    out.append(Device("BIAS", schematic.BIAS, dict(BIAS), "bias", "bias"))
    parts = filt["parts"]
    for name, node in RESISTORS.items():
        # U2.XB's load is drawn as R3, XA's load, so that side B works as in the conveyor bench
        length = parts["R3" if name == "RXB" else name]["l"]
        out.append(Device(name, RES, {"r0": "GND", "r1": node, "b": "VSS"}, name, "resistors",
                          l=length, w=RES_W))
    bank = trim["banks"]["C1"]
    for name, node in CAPACITORS.items():
        scale = 2 if name == "C2" else 1
        side = bank["side"]
        for k in range(1, scale * bank["fixed"] + 1):
            out.append(Device(f"{name}_{k}", CAP, {"c0": node, "c1": "GND"}, name, name,
                              l=side, w=side))
        for bit, units in enumerate(bank["parts"]):
            bottom = f"{name}B{bit}"
            for k in range(1, scale * units + 1):
                out.append(Device(f"{name}_{bit}_{k}", CAP, {"c0": node, "c1": bottom}, name,
                                  f"{name}_{bit}", l=side, w=side))
            switch = trim["switches"][f"{name}_{bit}"]
            out.append(Device(f"MS{name}_{bit}", NFET, {"d": bottom, "g": f"TRIM{bit}",
                                                        "s": "GND", "b": "GND"},
                              "switch", f"switches{name}", "dnwtrim", l=switch["l"],
                              nf=switch["nf"]))
    return out


def build(filt, trim, design, netlist_path, generator=GENERATOR):
    """Write design/biquad.sch and .sym and netlist them; returns the device list."""
    design = Path(design)
    if not (design / "fdccii.sym").is_file():
        raise schematic.NetlistError(f"no conveyor symbol {design / 'fdccii.sym'}: run himsi size")
    if not (design / "bias.sym").is_file():
        raise schematic.NetlistError(f"no bias generator symbol {design / 'bias.sym'}: "
                                     f"run himsi bias")
    found = devices(filt, trim)
    parsed = schematic.build(found, design / "biquad.sch", design / "biquad.sym", netlist_path,
                             pins=pins(trim["banks"]["C1"]["bits"]), generator=generator)
    problems = schematic.mismatches(found, parsed)
    if problems:
        raise schematic.NetlistError("xschem netlist of the biquad differs from its device list:\n"
                                     + "\n".join(problems))
    return found
