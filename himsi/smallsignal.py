"""Small-signal network of a sized cell, solved by nodal analysis with numpy."""

from __future__ import annotations

import numpy as np

BOLTZMANN = 1.380649e-23


class Network:
    """Linear network: conductances, capacitors, transconductances and noise currents.

    Nodes in `fixed` are held at a known AC voltage (0 unless driven). Every other node is
    solved for.
    """

    def __init__(self, fixed):
        self.fixed = dict(fixed)
        self.nodes = {}
        self.g = []
        self.c = []
        self.vccs = []
        self.noise = []

    def _node(self, name):
        if name not in self.fixed and name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return name

    def conductance(self, a, b, value):
        self.g.append((self._node(a), self._node(b), value))

    def capacitor(self, a, b, value):
        self.c.append((self._node(a), self._node(b), value))

    def transconductance(self, out_p, out_n, ctl_p, ctl_n, value):
        """Current value * v(ctl_p, ctl_n) flows from out_p through the element to out_n."""
        self.vccs.append((self._node(out_p), self._node(out_n), self._node(ctl_p),
                          self._node(ctl_n), value))

    def noise_current(self, a, b, density, label):
        """A current noise source between a and b; density(f) in A^2/Hz."""
        self.noise.append((self._node(a), self._node(b), density, label))

    def _stamp(self, freq):
        n = len(self.nodes)
        size = n
        y = np.zeros((size, size), dtype=complex)
        k = np.zeros((size, len(self.fixed)), dtype=complex)
        fixed_index = {name: i for i, name in enumerate(self.fixed)}
        omega = 2j * np.pi * freq

        def add(row, col, value):
            if row in self.fixed:
                return
            r = self.nodes[row]
            if col in self.fixed:
                k[r, fixed_index[col]] += value
            else:
                y[r, self.nodes[col]] += value

        def admittance(a, b, value):
            add(a, a, value)
            add(b, b, value)
            add(a, b, -value)
            add(b, a, -value)

        for a, b, value in self.g:
            admittance(a, b, value)
        for a, b, value in self.c:
            admittance(a, b, omega * value)
        for op, on, cp, cn, value in self.vccs:
            add(op, cp, value)
            add(op, cn, -value)
            add(on, cp, -value)
            add(on, cn, value)
        vfix = np.array([self.fixed[name] for name in self.fixed], dtype=complex)
        return y, k, vfix

    def solve(self, freq, injections=()):
        """Node voltages at freq for the fixed drives plus current injections [(node, amps)]."""
        y, k, vfix = self._stamp(freq)
        rhs = -k @ vfix
        for node, amps in injections:
            if node not in self.fixed:
                rhs[self.nodes[node]] += amps
        v = np.linalg.solve(y, rhs)
        out = dict(self.fixed)
        out.update({name: v[i] for name, i in self.nodes.items()})
        return out

    def noise_parts(self, out, freqs, sense_ohm=1.0):
        """Each noise source's density at node out over sense_ohm, one row a source and one
        column a frequency (A^2/Hz)."""
        index = self.nodes[out]
        parts = np.zeros((len(self.noise), len(freqs)))
        for j, f in enumerate(freqs):
            zm = self.transfer_matrix(f)
            for i, (a, b, density, _) in enumerate(self.noise):
                h = 0.0
                if b in self.nodes:
                    h += zm[index, self.nodes[b]]
                if a in self.nodes:
                    h -= zm[index, self.nodes[a]]
                parts[i, j] = abs(h / sense_ohm) ** 2 * density(f)
        return parts

    def transfer_matrix(self, freq):
        """Inverse nodal matrix at freq with the fixed nodes held at zero."""
        y, _, _ = self._stamp(freq)
        return np.linalg.inv(y)


def drain_noise(s_1k, s_1m):
    """Drain noise density as white plus 1/f, through the two tabulated points (A^2/Hz)."""
    white = s_1m - (s_1k - s_1m) * 1e-3 / (1 - 1e-3)
    white = max(white, 0.0)
    flicker = max(s_1k - white, 0.0) * 1e3

    def density(freq):
        return white + flicker / freq

    return density


def thermal(resistance, temp_c):
    value = 4 * BOLTZMANN * (temp_c + 273.15) / resistance

    def density(freq):
        return value

    return density


def integrate_log(freqs, values):
    """Trapezoid integral over a frequency grid."""
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=float)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(freqs)))
