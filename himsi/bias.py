"""The bias generator: a VGS/R reference in res_xhigh_po, cascoded PMOS outputs to IB1, ISB1,
IB2 and ISB2, and a start-up branch."""

from __future__ import annotations

import json
import math
from pathlib import Path

from scipy.optimize import brentq

from himsi import passives, schematic
from himsi.circuit import CAP, FINGER_W, NFET, PFET, RES, RES_W, Device

PINS = schematic.BIAS_PINS
PORTS = [name for name, _, _, _ in PINS]
GENERATOR = "himsi.schematic (himsi bias) from the sized bias generator"
TARGETS = ("ib_ua", "isb_ua", "density_ua_um", "reference_l", "mirror_l", "cascode_l",
           "startup_ohm", "compensation_pf")
HEADROOM = 0.05


class BiasError(ValueError):
    pass


def _fet(name, model, d, g, s, b, role, l, nf, note):
    well = "sub" if model == NFET else "nwbias"
    dev = Device(name, model, {"d": d, "g": g, "s": s, "b": b}, role, "bias", well, l=l, nf=nf,
                 note=note)
    dev.w = nf * FINGER_W
    return dev


def _res(name, a, b, length, role, note):
    dev = Device(name, RES, {"r0": a, "r1": b, "b": "VSS"}, role, "bias", "sub", l=length,
                 w=RES_W, note=note)
    dev.value = passives.res_value(length, RES_W)
    return dev


def targets(case_bias, source="the worked case"):
    """The [bias] table of a case, every entry a positive number."""
    found = {}
    for key in TARGETS:
        value = case_bias.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BiasError(f"{source}: [bias] has no number {key}")
        if value <= 0:
            raise BiasError(f"{source}: [bias] {key} is {value:g}, but it must be positive")
        found[key] = float(value)
    if found["density_ua_um"] > 0.1:
        raise BiasError(f"{source}: [bias] density_ua_um is {found['density_ua_um']:g}; the "
                        f"reference device must run at 0.1 uA/um or less")
    ratio = found["isb_ua"] / found["ib_ua"]
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
        raise BiasError(f"{source}: [bias] isb_ua of {found['isb_ua']:g} is not a whole multiple "
                        f"of ib_ua ({found['ib_ua']:g})")
    return found


class Bias:
    """The sized generator and its predictions at the corners of a case."""

    def __init__(self, case, tech, found):
        self.case = case
        self.tech = tech
        self.t = found
        self.choices = []
        self.devices = []

    # sizing

    def size(self):
        t = self.t
        i_ref = t["ib_ua"] * 1e-6
        per_um = t["density_ua_um"] * 1e-6
        self.ref_nf = math.ceil(i_ref / (per_um * FINGER_W) - 1e-9)
        self.choices.append(("reference", f"MR carries IB ({t['ib_ua']:g} uA) in {self.ref_nf} "
                             f"fingers of {FINGER_W:g} um, {i_ref / (self.ref_nf * FINGER_W) * 1e6:.3f} "
                             f"uA/um, where VGS falls fastest with temperature; L "
                             f"{t['reference_l']:g} um"))
        self.mirror_nf = 2
        self.isb_ratio = int(round(t["isb_ua"] / t["ib_ua"]))
        tt = self.case.corner("tt")
        vgs = self._reference_vgs(tt, i_ref)
        r_ref = vgs / i_ref
        length = passives.res_length(r_ref, RES_W)
        self.r_ref = passives.res_value(length, RES_W)
        self.choices.append(("resistor", f"RREF {self.r_ref / 1e3:.1f} kOhm ({length:g} um of "
                             f"res_xhigh_po) sets IB as VGS/R: MR's VGS is {vgs * 1e3:.0f} mV at "
                             f"tt"))
        pd_length = passives.res_length(t["startup_ohm"], RES_W)
        side = passives.mim_side(t["compensation_pf"] * 1e-12)
        ml, cl, rl = t["mirror_l"], t["cascode_l"], t["reference_l"]
        sense_nf = self.mirror_nf
        self.choices += [
            ("follower", f"MF (2 fingers, L 1 um) closes the loop from MR's drain to RREF"),
            ("mirror", f"PMOS mirror at L {ml:g} um, {self.mirror_nf} fingers a {t['ib_ua']:g} uA "
                       f"output and {self.mirror_nf * self.isb_ratio} an ISB output"),
            ("cascodes", f"output cascodes at L {cl:g} um on VCP, two stacked PMOS diodes fed "
                         f"by MNC with a fifth of IB, so that each output device sits near the "
                         f"VSD of the mirror's diode"),
            ("startup", f"MSS senses the mirror; while it is off RPD ({t['startup_ohm'] / 1e3:.0f} "
                        f"kOhm, {pd_length:g} um) holds S low and MSI drives current into B"),
            ("compensation", f"CB of {t['compensation_pf']:g} pF ({side:g} um MiM) on B, the "
                             f"loop's high-impedance node"),
        ]
        self.devices = [
            _fet("MR", NFET, "B", "A", "VSS", "VSS", "reference", rl, self.ref_nf, "VGS/R reference"),
            _fet("MF", NFET, "C", "B", "A", "VSS", "follower", 1.0, 2, "drives RREF"),
            _res("RREF", "A", "VSS", length, "reference_res", "sets the current"),
            _fet("MP1", PFET, "C", "C", "VDD", "VDD", "mirror", ml, self.mirror_nf, "mirror diode"),
            _fet("MP2", PFET, "B", "C", "VDD", "VDD", "mirror", ml, self.mirror_nf, "feeds MR"),
            _fet("MNC", NFET, "VCP", "A", "VSS", "VSS", "cascode_bias", rl,
                 max(1, self.ref_nf // 5), "feeds the cascode bias"),
            _fet("MCB1", PFET, "VM", "VM", "VDD", "VDD", "cascode_bias", 4.0, 1, "cascode bias"),
            _fet("MCB2", PFET, "VCP", "VCP", "VM", "VDD", "cascode_bias", 4.0, 1, "cascode bias"),
        ]
        for name, nf in (("IB1", self.mirror_nf), ("IB2", self.mirror_nf),
                         ("ISB1", self.mirror_nf * self.isb_ratio),
                         ("ISB2", self.mirror_nf * self.isb_ratio)):
            self.devices += [
                _fet(f"MO{name}", PFET, f"P{name}", "C", "VDD", "VDD", "output", ml, nf,
                     f"{name} mirror"),
                _fet(f"MC{name}", PFET, name, "VCP", f"P{name}", "VDD", "output_cascode", cl, nf,
                     f"{name} cascode"),
            ]
        self.devices += [
            _fet("MSS", PFET, "S", "C", "VDD", "VDD", "startup", ml, sense_nf, "senses the mirror"),
            _res("RPD", "S", "VSS", pd_length, "startup_res", "holds S low while off"),
            _fet("MSI", PFET, "B", "S", "VDD", "VDD", "startup", 4.0, 1, "start-up injector"),
            Device("CB", CAP, {"c0": "B", "c1": "VSS"}, "compensation", "bias", "sub", l=side,
                   w=side, note="loop compensation"),
        ]
        return self.devices

    def _reference_vgs(self, corner, i_ref, vds=None):
        """MR's VGS at i_ref, with its drain at V(B) = VGS(MR) + VGS(MF)."""
        tables = corner["tables"]
        vgs = self.tech.vgs("n", tables, self.t["reference_l"], i_ref / self.ref_nf, 0.9)
        for _ in range(4):
            follower = self.tech.vgs("n", tables, 1.0, i_ref / 2, max(corner["vdd"] / 2 - vgs, 0.1),
                                     vsb=vgs)
            vgs = self.tech.vgs("n", tables, self.t["reference_l"], i_ref / self.ref_nf,
                                vgs + follower)
        return vgs

    # predictions

    def reference_current(self, corner, silicon=False):
        """The loop's current, VGS(MR) = I R at the corner: the resistor as ngspice sees it
        (process spread only) or on silicon (with the kit's tempco)."""
        resistor = self.case.resistor
        factor = (passives.silicon_factor(corner, resistor) if silicon
                  else passives.simulated_factor(corner, resistor))
        r = self.r_ref * factor

        def gap(i):
            return self._reference_vgs(corner, i) - i * r

        return brentq(gap, 0.2e-6, 40e-6, xtol=1e-12)

    def predict(self):
        """Output currents, deviations and supply current at each corner of the case."""
        rows = []
        t = self.t
        for corner in self.case.corners:
            simulated = self.reference_current(corner)
            silicon = self.reference_current(corner, silicon=True)
            ib = simulated
            isb = simulated * self.isb_ratio
            pull_down = corner["vdd"] / (self.devices_named("RPD").value
                                        * passives.simulated_factor(corner, self.case.resistor))
            # MP1, MP2, MNC and the four outputs; MSI is off once the loop runs
            supply = simulated * (2 + max(1, self.ref_nf // 5) / self.ref_nf) + 2 * ib + 2 * isb
            supply += pull_down
            rows.append({
                "corner": corner["name"],
                "ib_ua": ib * 1e6, "isb_ua": isb * 1e6,
                "ib_dev_pct": (ib / (t["ib_ua"] * 1e-6) - 1) * 100,
                "isb_dev_pct": (isb / (t["isb_ua"] * 1e-6) - 1) * 100,
                "silicon_ib_ua": silicon * 1e6,
                "silicon_dev_pct": (silicon / (t["ib_ua"] * 1e-6) - 1) * 100,
                "supply_ua": supply * 1e6,
                "generator_ua": (supply - 2 * ib - 2 * isb) * 1e6,
                "ib_noise_na": self.ib_noise(corner)[0],
            })
        self.predictions = rows
        return rows

    def _finger_noise(self, kind, corner, dev, current, vds):
        """Drain noise of a device (A^2/Hz) at 1 kHz and 1 MHz, and its gm."""
        tables = corner["tables"]
        per_finger = current / dev.nf
        vgs = self.tech.vgs(kind, tables, dev.l, per_finger, vds)
        table = self.tech.table(kind, tables)
        low, high = (dev.nf * table.noise(dev.l, vgs, vds, f) for f in (1e3, 1e6))
        gm = dev.nf * table.value("gm", dev.l, vgs, vds)
        return low, high, gm, vgs

    def ib_noise(self, corner, low=1e3, high=1e6):
        """IB1's output current noise over low to high (nA rms), transistors only, and each
        device's share of its power.

        The loop holds MR's current to MP2's and RREF's to MF's, so with k = 1 / (gm_MR R - 1)
        the output carries (1 + k) of MP1's noise, k of MP2's and MR's, and all of its own
        mirror device's. Each density is taken as A / f + B through the tables' points at
        1 kHz and 1 MHz."""
        current = self.reference_current(corner)
        r = self.r_ref * passives.simulated_factor(corner, self.case.resistor)
        parts = {}
        mr_low, mr_high, gm_mr, _ = self._finger_noise("n", corner, self.devices_named("MR"),
                                                       current, 0.9)
        k = 1 / (gm_mr * r - 1)
        p1 = self._finger_noise("p", corner, self.devices_named("MP1"), current, 0.6)
        mirror_vsd = min(max(p1[3], 0.05), 2.0)
        p1 = self._finger_noise("p", corner, self.devices_named("MP1"), current, mirror_vsd)
        p2 = self._finger_noise("p", corner, self.devices_named("MP2"), current, 0.6)
        out = self._finger_noise("p", corner, self.devices_named("MOIB1"), current, mirror_vsd)
        for name, (n_low, n_high), weight in (("MP1", p1[:2], (1 + k) ** 2),
                                              ("MP2", p2[:2], k * k),
                                              ("MR", (mr_low, mr_high), k * k),
                                              ("MOIB1", out[:2], 1.0)):
            flicker = (n_low - n_high) / (1 / 1e3 - 1 / 1e6)
            white = n_high - flicker / 1e6
            parts[name] = weight * (flicker * math.log(high / low) + white * (high - low))
        total = sum(parts.values())
        return math.sqrt(total) * 1e9, {name: value / total for name, value in parts.items()}

    def devices_named(self, name):
        for dev in self.devices:
            if dev.name == name:
                return dev
        raise KeyError(name)


# outputs

def to_json(bias):
    rows = []
    for d in bias.devices:
        rows.append({"name": d.name, "model": d.model, "pins": d.pins, "role": d.role,
                     "group": d.group, "well": d.well, "l": d.l, "nf": d.nf, "w": d.width,
                     "value": d.value})
    return json.dumps({"cell": "bias", "ports": PORTS,
                       "design": {"ib_ua": bias.t["ib_ua"], "isb_ua": bias.t["isb_ua"]},
                       "devices": rows, "predictions": bias.predictions}, indent=1)


def to_tcl(bias, header):
    out = [f"# {line}" for line in header]
    out.append("set bias_ports {" + " ".join(PORTS) + "}")
    out.append("set bias_devices {")
    for d in bias.devices:
        pins = " ".join(f"{k} {v}" for k, v in d.pins.items())
        size = (f"w {FINGER_W:g} l {d.l:g} nf {d.nf}" if d.is_fet
                else f"w {d.w:g} l {d.l:g} nf 1")
        out.append(f"  {{name {d.name} model {d.model} {size} pins {{{pins}}} role {d.role} "
                   f"group {d.group} well {d.well}}}")
    out.append("}")
    return "\n".join(out) + "\n"


def report(bias):
    lines = ["Bias generator bias, sized by himsi bias", "", "Choices"]
    lines += [f"  {key:13s}  {text}" for key, text in bias.choices]
    lines += ["", "device  role              L um  nf   W um", ]
    for d in bias.devices:
        if d.is_fet:
            lines.append(f"{d.name:7s} {d.role:16s} {d.l:5.2f} {d.nf:3d} {d.width:6.1f}")
        elif d.model == RES:
            lines.append(f"{d.name:7s} {d.role:16s} {d.l:5.2f}   -      - "
                         f"({d.value / 1e3:.1f} kOhm)")
        else:
            lines.append(f"{d.name:7s} {d.role:16s} {d.l:5.2f}   -      - (MiM side)")
    lines += ["", "corner       IB uA  ISB uA  IB dev %  silicon IB dev %  supply uA  own uA  "
              "IB noise nA"]
    for row in bias.predictions:
        lines.append(f"{row['corner']:10s} {row['ib_ua']:7.3f} "
                     f"{row['isb_ua']:7.3f} {row['ib_dev_pct']:+9.2f} "
                     f"{row['silicon_dev_pct']:+17.2f} {row['supply_ua']:10.1f} "
                     f"{row['generator_ua']:7.1f} {row['ib_noise_na']:12.3f}")
    lines.append("The silicon column applies the kit's declared tempco of res_xhigh_po, which "
                 "ngspice leaves out. IB noise is IB1's output current noise from 1 kHz to 1 MHz, "
                 "transistors only, as ngspice computes it.")
    return "\n".join(lines) + "\n"


def build(bias, design, netlist_path, generator=GENERATOR):
    design = Path(design)
    return schematic.build(bias.devices, design / "bias.sch", design / "bias.sym",
                           Path(netlist_path), PINS, generator)
