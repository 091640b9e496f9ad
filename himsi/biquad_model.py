"""Small-signal model of the biquad: two copies of the conveyor's model at one corner with the
filter's resistors and capacitors, solved by nodal analysis."""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from . import passives
from .biquad import RESISTORS, U1, U2
from .circuit import FINGER_W, NFET
from .conveyor import Model, stamp_devices, table_corner
from .smallsignal import Network, integrate_log, thermal
from .trim import drain_capacitance, junction_capacitance

# OUT is returned to GND through this, so its voltage reads the output current
SENSE_OHM = 1.0
SUPPLIES = ("VDD", "VSS", "GND")
# the low-pass phase is taken from here, as the ac bench takes it
PHASE_FROM_HZ = 100.0


class ModelError(ValueError):
    pass


def at_temperature(corner, temp):
    """The corner with another temperature, on the tables swept there."""
    moved = dict(corner, temp=temp, name=f"{corner['name']} at {temp:g} C")
    moved["tables"] = table_corner(moved)
    return moved


class Biquad:
    """The biquad at one corner, with C1 and C2 as the trim's banks at a code (set_bank)."""

    def __init__(self, tech, devices, case, corner, resistors):
        self.model = Model(tech, devices, case, corner)
        self.model.solve()
        self.case_conveyor = case.conveyor
        self.resistors = dict(resistors)
        self.bank = None

    def set_bank(self, banks, switches, code, ron_finger, wiring=None):
        """C1 and C2 as the trim's banks at a code: the fixed part on the node, each part from
        the node to its switch, which is ron_finger / nf when on and its drain's capacitance
        when off, and the wiring capacitance (F) of each node."""
        self.bank = (banks, switches, code, ron_finger, dict(wiring or {}))

    def network(self):
        if self.bank is None:
            raise ModelError("the banks are not set")
        net = Network({name: 0.0 for name in SUPPLIES})
        for prefix, pins in (("U1", U1), ("U2", U2)):
            def rename(node, prefix=prefix, pins=pins):
                if node in pins:
                    return pins[node]
                return node if node in SUPPLIES else f"{prefix}.{node}"

            stamp_devices(net, self.model, rename)
            for dev in self.model.devices.values():
                if not dev.is_fet:
                    continue
                body = rename(dev.pins["b"])
                for terminal in ("d", "s"):
                    node = rename(dev.pins[terminal])
                    if node != body:
                        net.capacitor(node, body, junction_capacitance(dev.model, dev.width,
                                                                       dev.nf, terminal))
        factor = self.model.res_factor
        temp = self.model.corner["temp"]
        for name, node in RESISTORS.items():
            net.conductance(node, "GND", 1 / (self.resistors[name] * factor))
            net.noise_current(node, "GND", thermal(self.resistors[name] * factor, temp), name)
        self._stamp_bank(net)
        net.conductance("OUT", "GND", 1 / SENSE_OHM)
        return net

    def _stamp_bank(self, net):
        banks, switches, code, ron_finger, wiring = self.bank
        cap = self.model.corner["cap"]
        unit = passives.mim_value(banks["C1"]["side"], banks["C1"]["side"], cap)
        for name, node, scale in (("C1", "C1N", 1), ("C2", "IN3", 2)):
            net.capacitor(node, "GND", scale * banks["C1"]["fixed"] * unit + wiring.get(name, 0.0))
            for k, units in enumerate(banks["C1"]["parts"]):
                bottom = f"{name}B{k}"
                switch = switches[f"{name}_{k}"]
                net.capacitor(node, bottom, scale * units * unit)
                if code >> k & 1:
                    net.conductance(bottom, "GND", switch["nf"] / ron_finger)
                else:
                    net.capacitor(bottom, "GND", drain_capacitance(NFET, switch["nf"] * FINGER_W,
                                                                    switch["nf"]))

    def _solver(self):
        """A function of frequency giving OUT per A into IN3, from the network's conductance
        and capacitance matrices, stamped once."""
        net = self.network()
        y0, _, _ = net._stamp(0.0)
        y1, _, _ = net._stamp(1.0 / (2 * math.pi))
        # y at 1/(2 pi) Hz is G + jC, so C is its imaginary part against G
        conductance, susceptance = y0, (y1 - y0) / 1j
        out = net.nodes["OUT"]

        def solve(freq):
            rhs = np.zeros(len(net.nodes), dtype=complex)
            rhs[net.nodes["IN3"]] = 1.0
            v = np.linalg.solve(conductance + 2j * math.pi * freq * susceptance, rhs)
            return v[out] / SENSE_OHM

        return solve

    def impedance(self, pin, freq):
        """The small-signal impedance into a pin of the biquad at freq (Ohm, complex)."""
        return complex(self.network().solve(freq, [(pin, 1.0)])[pin])

    def supply_ua(self, generator_ua):
        """The larger supply current of the biquad in uA: both conveyors' own VDD current and
        the bias generator's, which includes the IB and ISB it sends them and VSS returns."""
        c = self.case_conveyor
        own = self.model.supply_current() - (c["ib_ua"] + c["isb_ua"]) * 1e-6
        return 2 * own * 1e6 + generator_ua

    def output_noise(self, low=1e3, high=1e6, points=61):
        """Integrated noise of the current out of OUT over low to high (nA rms), and each
        source's share of its power: every device of both conveyors and the filter's
        resistors, each through the network to OUT."""
        net = self.network()
        freqs = np.logspace(math.log10(low), math.log10(high), points)
        parts = net.noise_parts("OUT", freqs, SENSE_OHM)
        power = {}
        for i, (_, _, _, label) in enumerate(net.noise):
            power[label] = power.get(label, 0.0) + integrate_log(freqs, parts[i])
        total = sum(power.values())
        return math.sqrt(total) * 1e9, {label: value / total for label, value in power.items()}

    def lp_f0(self, high=5e6):
        """Where the low-pass phase has turned 90 degrees from its value at 100 Hz."""
        solve = self._solver()

        def phase(f):
            return float(np.angle(solve(f)))

        freqs = np.logspace(math.log10(PHASE_FROM_HZ), math.log10(high), 121)
        phases = [phase(f) for f in freqs]
        turned = np.abs(np.unwrap(phases) - phases[0])
        above = np.flatnonzero(turned >= math.pi / 2)
        if above.size == 0 or above[0] == 0:
            raise ModelError("the low-pass phase does not turn 90 degrees below "
                             f"{high/1e6:g} MHz")
        k = int(above[0])
        base = turned[k - 1]

        def rest(log_f):
            # unwrapped from the bracket's lower end, where the turn is known
            step = np.unwrap([phases[k - 1], phase(math.exp(log_f))])
            return base + abs(step[1] - step[0]) - math.pi / 2

        return math.exp(brentq(rest, math.log(freqs[k - 1]), math.log(freqs[k]), xtol=1e-9))


def resistor_values(filt):
    """The drawn resistors of the filter and U2.XB's load, drawn as R3, in Ohm at zero bias."""
    values = {name: filt["parts"][name]["drawn"] for name in ("R1", "R2", "R3")}
    values["RXB"] = values["R3"]
    return values


def predict_code(tech, devices, case, corner, resistors, banks, switches, target_hz, wiring=None,
                 length=None):
    """The code that the bench's search should find at a corner, searched at 27 C with the
    corner's process, supply and passives: (code, f0, {code: f0 tried})."""
    from .trim import bisect, switch_ron

    searched = at_temperature(corner, 27.0)
    model = Biquad(tech, devices, case, searched, resistors)
    ron = switch_ron(tech, searched["tables"], length, 1, searched["vdd"] / 2)

    def f0_at(code):
        model.set_bank(banks, switches, code, ron, wiring)
        return model.lp_f0()

    return bisect(f0_at, 2 ** banks["C1"]["bits"] - 1, target_hz)


def design_trim(case, filt, devices, tech):
    """The trim of the worked case: C1's bank (C2's is doubled), every part's switch, and the
    code predicted at each corner of the worked case."""
    from .trim import TrimError, bank, node_capacitance, size_switches

    trim = case.trim
    if not trim:
        raise TrimError("the worked case has no [trim]")
    for key in ("switch_l", "overdrive_min", "zero_ratio", "wiring_c1_pf", "wiring_c2_pf"):
        if not isinstance(trim.get(key), (int, float)) or isinstance(trim.get(key), bool):
            raise TrimError(f"[trim] has no number {key}")
    wiring = {"C1": trim["wiring_c1_pf"] * 1e-12, "C2": trim["wiring_c2_pf"] * 1e-12}
    # U1's ZA+ and Y4 sit on C1's node, U2's ZA+ and Y2 on C2's
    nodes = {"C1": node_capacitance(devices, {"ZAP1": 1, "Y4": 1}, wiring["C1"]),
             "C2": node_capacitance(devices, {"ZAP1": 1, "Y2": 1}, wiring["C2"])}
    banks = {"C1": bank(case.filter, trim, nodes)}
    target = case.filter["f0_hz"]
    switches = size_switches(tech, banks, trim, target, case.corners)
    resistors = resistor_values(filt)
    codes = {}
    top = 2 ** banks["C1"]["bits"] - 1
    for corner in case.corners:
        code, f0, tried = predict_code(tech, devices, case, corner, resistors, banks,
                                       switches["switches"], target, wiring, trim["switch_l"])
        # a code at an end is reported, and the bench refuses such a run; the views are still
        # written, so that a changed filter can be simulated
        codes[corner["name"]] = {"code": code, "f0_hz": f0, "runs_out": code in (0, top),
                                 "tried": {str(k): v for k, v in sorted(tried.items())}}
    return {"banks": banks, "switches": switches["switches"],
            "switch": {k: v for k, v in switches.items() if k != "switches"},
            "codes": codes, "target_hz": target, "top": top, "wiring": wiring}


def predict_biquad(tech, devices, case, trim, resistors):
    """Supply current and output noise of the biquad at each corner, at the code that the
    search would set there."""
    from . import bias
    from .trim import switch_ron

    generator = bias.Bias(case, tech, bias.targets(case.bias, case.source))
    generator.size()
    generator_ua = {row["corner"]: row["supply_ua"] for row in generator.predict()}
    out = {}
    for corner in case.corners:
        model = Biquad(tech, devices, case, corner, resistors)
        # the switches conduct at the corner's own temperature during the measurement
        ron = switch_ron(tech, corner["tables"], trim["switches"]["C1_0"]["l"], 1,
                         corner["vdd"] / 2)
        model.set_bank(trim["banks"], trim["switches"], trim["codes"][corner["name"]]["code"],
                       ron, trim.get("wiring"))
        noise, share = model.output_noise()
        out[corner["name"]] = {"supply_ua": model.supply_ua(generator_ua[corner["name"]]),
                               "noise_na": noise,
                               "noise_share": share,
                               "in2_10k_ohm": abs(model.impedance("IN2", 1e4))}
    return out
