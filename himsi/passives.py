"""Drawn geometry of res_xhigh_po and cap_mim_m3_1, and the silicon resistor model."""

from __future__ import annotations

import math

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
