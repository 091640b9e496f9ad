#!/usr/bin/env python3
"""Figures of the conveyor bench, from the tables that its deck writes into the run folder."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import (DataError, at_frequency, check_reach, check_state, column,  # noqa: E402
                       frequency_scale, integrate_density, post_main, read_table)

OP_FILE = "conveyor_op.txt"
Y_FILE = "conveyor_y.txt"
ZX_FILES = {"xa": "conveyor_zxa.txt", "xb": "conveyor_zxb.txt"}
NOISE_FILE = "conveyor_noise.txt"

ZX_HZ = {"zx_10k_ohm": 10e3, "zx_250k_ohm": 250e3}
COPY_HZ = 10e3
PEAK_FROM_HZ = 1e3
PEAK_TO_HZ = 100e6
NOISE_BAND_HZ = (1e3, 1e6)

# X terminal whose current each Z output carries, and +1 where the current leaves the pin
Z_OUTPUTS = {"zap1": ("xa", 1), "zap2": ("xa", 1), "zan": ("xa", -1), "zbp": ("xb", 1), "zbn": ("xb", -1)}


def divide(top, bottom, what, path):
    if np.any(bottom == 0):
        raise DataError(f"{path}: {what} has a zero denominator")
    return top / bottom


def worst(values):
    """(name, value) of the greatest value; a tie goes to the first name."""
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def x_impedances(folder, pin):
    """{figure: |Z| in Ohm} looking into one X pin, which the deck feeds with a test current."""
    path = folder / ZX_FILES[pin]
    table = read_table(path)
    freq = frequency_scale(table, path)
    volts = column(table, f"v({pin})", path)
    into_pin = -column(table, f"i(v{pin})", path)
    impedance = divide(volts, into_pin, f"v({pin}) / i(v{pin})", path)
    return {figure: abs(at_frequency(freq, impedance, hz, path)) for figure, hz in ZX_HZ.items()}


def copy_errors(table, path):
    """{Z output: |I_Z / I_X - 1| in %} at COPY_HZ, each in the sense of its pin."""
    freq = frequency_scale(table, path)
    errors = {}
    for output, (pin, sign) in Z_OUTPUTS.items():
        ratio = divide(sign * column(table, f"i(v{output})", path), column(table, f"i(v{pin})", path),
                       f"i(v{output}) / i(v{pin})", path)
        errors[output] = abs(at_frequency(freq, ratio, COPY_HZ, path) - 1) * 100
    return errors


def peaking(table, path):
    """{X pin: peaking of V(X) / V(Y1) in dB} over the lowest frequency of the sweep."""
    freq = frequency_scale(table, path)
    check_reach(freq, PEAK_FROM_HZ, PEAK_TO_HZ, path)
    drive = column(table, "v(y1)", path)
    found = {}
    for pin in ("xa", "xb"):
        gain = np.abs(divide(column(table, f"v({pin})", path), drive, f"v({pin}) / v(y1)", path))
        if gain[0] == 0:
            raise DataError(f"{path}: v({pin}) is zero at {freq[0]:g} Hz")
        top = int(np.argmax(gain))
        # A response still rising at the last point has its peak beyond the sweep.
        if top == len(gain) - 1 and gain[top] > gain[0]:
            raise DataError(f"{path}: v({pin}) still rises at {freq[-1]:g} Hz, the end of the sweep")
        # rounded to 1e-4 dB, so that a flat response reads 0 and not a rounding residue
        found[pin] = round(20 * math.log10(gain[top] / gain[0]), 4)
    return found


def supply_currents(folder):
    """{supply: current in uA} drawn from the VDD source and returned to the VSS source."""
    path = folder / OP_FILE
    table = read_table(path)
    currents = {"vdd": -column(table, "i(vdd)", path)[0].real * 1e6, "vss": column(table, "i(vss)", path)[0].real * 1e6}
    for name, value in currents.items():
        if value <= 0:
            raise DataError(f"{path}: the {name.upper()} current is {value:g} uA, against the sense of a supply")
    return currents


def output_noise_na(folder):
    path = folder / NOISE_FILE
    table = read_table(path)
    freq = frequency_scale(table, path)
    density = column(table, "onoise_spectrum", path)
    if np.iscomplexobj(density) or np.any(density < 0):
        raise DataError(f"{path}: onoise_spectrum is not a real, non-negative density")
    return math.sqrt(integrate_density(freq, density, *NOISE_BAND_HZ, path)) * 1e9


def figures(folder):
    """({figure: value}, {figure: the pin or output that gave it})."""
    folder = Path(folder)
    check_state(folder, dc_currents=True)
    values, sources = {}, {}

    impedances = {pin: x_impedances(folder, pin) for pin in ZX_FILES}
    for figure in ZX_HZ:
        pin, values[figure] = worst({pin: impedances[pin][figure] for pin in impedances})
        sources[figure] = pin

    path = folder / Y_FILE
    table = read_table(path)
    sources["z_err_pct"], values["z_err_pct"] = worst(copy_errors(table, path))
    sources["yx_peak_db"], values["yx_peak_db"] = worst(peaking(table, path))
    sources["idd_ua"], values["idd_ua"] = worst(supply_currents(folder))
    values["noise_na"], sources["noise_na"] = output_noise_na(folder), "zap1"
    return values, sources


def main(argv):
    return post_main("conveyor_post", figures, argv, named="worst of")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
