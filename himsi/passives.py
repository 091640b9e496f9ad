"""The filter's R and C from equation (5) of the reference paper, drawn geometry of
res_xhigh_po and cap_mim_m3_1, and the silicon resistor model."""

from __future__ import annotations

import math

import sympy as sp

# res_xhigh_po as the kit models it (models_resistors.spice): end resistance and body
RES_DL = 0.0592
RES_DW = 0.056
RES_HEAD = 188.2
RES_MIN_L = 0.5

# cap_mim_m3_1 as the kit models it (models_capacitors.spice): C = ca (w + dw) (l + dw), with
# ca and dw from the kit's cap corners (parameters_cap_nom, _low and _high)
MIM = {"nominal": (2.0e-15, 0.15), "low": (1.78e-15, 0.055), "high": (2.23e-15, 0.245)}
MIM_MIN_SIDE = 2.0


def _weff(w):
    return w - RES_DW - 0.0672 * max(0.69 - w, 0.0)


def _head(width):
    return RES_HEAD / (_weff(width) + 1.41)


def res_value(length, width, sheet=2000.0):
    """Resistance of one res_xhigh_po body with both heads, at zero bias."""
    return 2 * _head(width) + sheet * (length - RES_DL) / _weff(width)


def res_length(value, width, sheet=2000.0, grid=0.01):
    """Drawn length that gives value, rounded to the grid."""
    body = value - 2 * _head(width)
    if body <= 0:
        raise ValueError(f"{value:.0f} Ohm is below the two heads of a {width} um res_xhigh_po")
    length = body * _weff(width) / sheet + RES_DL
    length = round(length / grid) * grid
    if length < RES_MIN_L:
        raise ValueError(f"{value:.0f} Ohm needs {length:.2f} um of res_xhigh_po, under the "
                         f"{RES_MIN_L} um minimum")
    return round(length, 4)


def silicon_factor(corner, resistor):
    """Resistance on silicon at a corner over the nominal value at tnom.

    ngspice does not apply the kit's tempco to res_xhigh_po, so simulation shows only the
    process part; this is the figure the chip sees.
    """
    spread = {"nominal": 1.0, "high": resistor["spread_high"], "low": resistor["spread_low"]}
    process = spread[corner.get("res", "nominal")]
    dt = corner["temp"] - resistor["tnom"]
    return process * (1 + resistor["tc1"] * dt + resistor["tc2"] * dt * dt)


def simulated_factor(corner, resistor):
    """The same ratio as ngspice sees it: process spread only."""
    spread = {"nominal": 1.0, "high": resistor["spread_high"], "low": resistor["spread_low"]}
    return spread[corner.get("res", "nominal")]


def mim_value(w, l, cap="nominal"):
    """Capacitance of one cap_mim_m3_1 of w by l um at a cap corner (nominal, low, high)."""
    if cap not in MIM:
        raise ValueError(f"no cap corner {cap!r}; the kit has {', '.join(MIM)}")
    ca, dw = MIM[cap]
    return ca * (w + dw) * (l + dw)


def mim_side(capacitance, grid=0.01):
    """Side of a square cap_mim_m3_1 for a capacitance in farads at the nominal corner."""
    ca, dw = MIM["nominal"]
    side = math.sqrt(capacitance / ca) - dw
    side = round(side / grid) * grid
    if side < MIM_MIN_SIDE:
        raise ValueError(f"{capacitance*1e15:.1f} fF is under the smallest MiM of {MIM_MIN_SIDE} um")
    return round(side, 4)


# equation (5) of the reference paper (Gür and Anday, section III)
R1, R2, R3, C1, C2 = ELEMENTS = sp.symbols("R1 R2 R3 C1 C2", positive=True)
W0 = 1 / sp.sqrt(R1 * C1 * R2 * C2)
Q = sp.sqrt(R1 * R2 * C1 / C2) / R3
# grid of the drawn resistors and of their [filter] entries
R_GRID = 100.0


class FilterError(ValueError):
    """A filter target or entry of the worked case that equation (5) or the drawn parts cannot
    meet."""


def found_resistors(f0_hz, q, c1, c2, ratio=1.0):
    """R1, R2 and R3 of equation (5) for f0 and Q with C1 and C2 and R1 = ratio R2:
    {"R1": ohm, "R2": ohm, "R3": ohm}."""
    caps = {C1: c1, C2: c2}
    equations = [sp.Eq(W0.subs(caps), 2 * sp.pi * f0_hz), sp.Eq(R1, ratio * R2),
                 sp.Eq(Q.subs(caps), q)]
    roots = sp.solve(equations, [R1, R2, R3], dict=True)
    if len(roots) != 1:
        raise FilterError(f"equation (5) gives {len(roots)} sets of R1 to R3 for f0 "
                          f"{f0_hz:g} Hz and Q {q:g}")
    return {str(sym): float(roots[0][sym]) for sym in (R1, R2, R3)}


def _subs(values):
    return {sym: values[str(sym)] for sym in ELEMENTS}


def response(values):
    """f0 in Hz and Q of equation (5) for {"R1": ohm, ..., "C2": farad}."""
    subs = _subs(values)
    return float(W0.subs(subs)) / (2 * math.pi), float(Q.subs(subs))


def sensitivities(values):
    """d ln F / d ln x of w0 and Q to each element, from sympy: {("w0", "R1"): ...}."""
    subs = _subs(values)
    out = {}
    for figure, expr in (("w0", W0), ("q", Q)):
        for sym in ELEMENTS:
            out[(figure, str(sym))] = float(sp.simplify(sp.diff(expr, sym) * sym / expr)
                                            .subs(subs))
    return out


def _positive(filt, key):
    value = filt.get(key)
    if (not isinstance(value, (int, float)) or isinstance(value, bool)
            or not math.isfinite(value)):
        raise FilterError(f"[filter] has no number {key}")
    if value <= 0:
        raise FilterError(f"[filter] {key} is {value:g}, but it must be positive")
    return value


def filter_passives(filt, res_w):
    """R1 to R3, C1 and C2 of the [filter] table: R1 and R2 from f0 with R1 = r1_r2 R2 (1 if
    not given) and R3 from Q, by equation (5), on the R grid; the drawn res_xhigh_po lengths
    and MiM units; and f0 and Q from the drawn values. An r1_ohm to r3_ohm entry must equal
    its resistor on the grid. Each part's entry is the value it is drawn for."""
    for key in ("f0_hz", "q", "c1_pf", "c2_pf", "unit_pf"):
        _positive(filt, key)
    ratio = _positive(filt, "r1_r2") if "r1_r2" in filt else 1.0
    c1, c2 = filt["c1_pf"] * 1e-12, filt["c2_pf"] * 1e-12
    found = found_resistors(filt["f0_hz"], filt["q"], c1, c2, ratio)
    parts = {}
    for name, value in found.items():
        rounded = round(value / R_GRID) * R_GRID
        key = f"{name.lower()}_ohm"
        target = f"Q {filt['q']:g}" if name == "R3" else f"f0 {filt['f0_hz']/1e3:g} kHz"
        if key in filt and _positive(filt, key) != rounded:
            raise FilterError(f"[filter] {key} is {filt[key]:g} Ohm, but equation (5) gives "
                              f"{value:.0f} Ohm for {target}, {rounded:.0f} Ohm on the "
                              f"{R_GRID:g} Ohm grid")
        try:
            length = res_length(rounded, res_w)
        except ValueError as error:
            raise FilterError(f"{name} for {target}: {error}") from None
        parts[name] = {"entry": int(rounded), "l": length, "w": res_w,
                       "drawn": res_value(length, res_w)}
    try:
        side = mim_side(filt["unit_pf"] * 1e-12)
    except ValueError as error:
        raise FilterError(f"the MiM unit of {filt['unit_pf']:g} pF: {error}") from None
    unit = mim_value(side, side)
    for name, value in (("C1", c1), ("C2", c2)):
        count = filt[f"{name.lower()}_pf"] / filt["unit_pf"]
        units = round(count)
        if units < 1 or abs(count - units) > 1e-6:
            raise FilterError(f"{name} of {value*1e12:g} pF is not a whole number of "
                              f"{filt['unit_pf']:g} pF units")
        parts[name] = {"entry": value, "units": units, "side": side, "drawn": units * unit}
    drawn = {name: part["drawn"] for name, part in parts.items()}
    f0, q = response(drawn)
    return {"found_ohm": found, "parts": parts, "f0_hz": f0, "q": q,
            "sensitivities": sensitivities(drawn)}


def swing_resistor(filt):
    """The resistor of the filter's passives (filter_passives) across which the THD
    condition's peak current swings a conveyor's nodes furthest: (name, ohm on the grid), the
    largest of R1 to R3. Each X pin carries that peak current whatever its resistor."""
    name = max(("R1", "R2", "R3"), key=lambda part: filt["parts"][part]["entry"])
    return name, filt["parts"][name]["entry"]
