#!/usr/bin/env python3
"""Figures of the biquad's ac bench, from the tables that its deck writes into the run folder.

The deck first sets the trim code by the shared search, then drives IN1, IN2 and IN3 in turn
with 1 A of AC current and writes, for each, the current out of OUT (into the 0 V source that
holds it) and the voltage at U2.XB (as the vector xb). The low-pass is IN3's response, the
band-pass IN2's and the high-pass IN1's. Beside the figures it prints trim_margin_codes, the
number of codes between the searched code and the nearer end of the range.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import (DataError, at_frequency, check_reach, check_state, column,  # noqa: E402
                       frequency_scale, post_main, read_table)

FILES = {"hp": "ac_in1.txt", "bp": "ac_in2.txt", "lp": "ac_in3.txt"}
# what the trim search prints into the run's log, and the temperature it must search at
TRIM_NAMES = ("trim_code", "trim_code_max", "trim_temp_search", "trim_temp_measure")
SEARCH_TEMP = 27.0
SWEEP_HZ = (100.0, 5e6)
POINTS_PER_DECADE = 50
LP_GAIN_HZ = 10e3
HP_GAIN_HZ = 2.5e6


def sweep(name, folder):
    """(frequency, I(OUT) per A in, V(U2.XB) per A in) of one drive."""
    path = Path(folder) / FILES[name]
    table = read_table(path)
    freq = frequency_scale(table, path)
    check_reach(freq, *SWEEP_HZ, path)
    decades = math.log10(freq[-1] / freq[0])
    # ngspice's "ac dec N" gives floor(N times the decades) steps
    if len(freq) - 1 < math.floor(POINTS_PER_DECADE * decades + 1e-6):
        raise DataError(f"{path}: {len(freq)} points over {decades:.2f} decades, fewer than "
                        f"{POINTS_PER_DECADE} a decade")
    out = column(table, "i(vout)", path)
    xb = column(table, "xb", path)
    for label, values in (("i(vout)", out), ("xb", xb)):
        if not np.iscomplexobj(values):
            raise DataError(f"{path}: {label} is not complex (an ac sweep writes two columns)")
    return freq, out, xb, path


def crossing(freq, values, level, path, what):
    """The first frequency, interpolated in log frequency, where values rise through level."""
    above = np.flatnonzero(values >= level)
    if above.size == 0 or above[0] == 0:
        raise DataError(f"{path}: {what} is never crossed inside the sweep")
    k = int(above[0])
    f1, f2, v1, v2 = math.log(freq[k - 1]), math.log(freq[k]), values[k - 1], values[k]
    return math.exp(f1 + (level - v1) * (f2 - f1) / (v2 - v1))


def lp_f0_hz(freq, h, path):
    """Where the phase has turned 90 degrees from its value at the lowest frequency."""
    turned = np.abs(np.unwrap(np.angle(h)) - np.angle(h[0])) * 180 / math.pi
    return crossing(freq, turned, 90.0, path, "a 90 degree turn of the low-pass phase")


def band_pass(freq, h, path):
    """(peak gain, lower and upper -3 dB frequencies) of the band-pass magnitude."""
    gain = np.abs(h)
    top = int(np.argmax(gain))
    peak = float(gain[top])
    if not peak > 0:
        raise DataError(f"{path}: the band-pass response is zero")
    if top in (0, len(gain) - 1):
        raise DataError(f"{path}: the band-pass peak lies at the end of the sweep")
    half = peak / math.sqrt(2)
    # the -3 dB points nearest the peak on either side: above a notch the response can rise
    # again (a capacitance at N makes one with the simulated inductor)
    return (peak, edge(freq, gain, half, top, -1, path, "the lower -3 dB point"),
            edge(freq, gain, half, top, 1, path, "the upper -3 dB point"))


def edge(freq, gain, level, start, step, path, what):
    """The frequency, interpolated in log frequency, where gain first falls under level going
    from index start by step."""
    k = start
    while 0 <= k + step < len(gain):
        if gain[k + step] < level:
            f1, f2 = math.log(freq[k]), math.log(freq[k + step])
            g1, g2 = gain[k], gain[k + step]
            return math.exp(f1 + (level - g1) * (f2 - f1) / (g2 - g1))
        k += step
    raise DataError(f"{path}: {what} is never crossed inside the sweep")


def trim_state(folder, corner_temp, dc_currents=False):
    """(code, greatest code) that the search set, refused when an analysis found no operating
    point on the working state (or, with dc_currents, rested on a transient one), the search
    ran at another temperature than 27 C, the sweeps at another than the corner's, or the code
    is not a whole number from 0 to the greatest code. A code at either end is returned like
    any other, and the margin rows judge it."""
    path = Path(folder) / "run.log"
    check_state(folder, dc_currents)
    text = path.read_text(errors="replace")
    found = {}
    for name in TRIM_NAMES:
        lines = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(lines) != 1:
            raise DataError(f"{path}: {len(lines)} lines of {name}, not one")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise DataError(f"{path}: {name} reads {lines[0]!r}") from None
    code, top = found["trim_code"], found["trim_code_max"]
    whole = all(math.isfinite(value) and value == round(value) for value in (code, top))
    if not whole or top < 1 or not 0 <= code <= top:
        raise DataError(f"{path}: code {code:g} of 0 to {top:g} is not a code")
    if abs(found["trim_temp_search"] - SEARCH_TEMP) > 1e-6:
        raise DataError(f"{path}: the trim was searched at {found['trim_temp_search']:g} C, not "
                        f"{SEARCH_TEMP:g} C")
    if abs(found["trim_temp_measure"] - corner_temp) > 1e-6:
        raise DataError(f"{path}: the sweeps ran at {found['trim_temp_measure']:g} C, not at "
                        f"the corner's {corner_temp:g} C")
    return int(code), int(top)


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise DataError(f"SIGNOFF_TEMP is {text!r}, not the corner's temperature") from None


def figures(folder):
    code, top = trim_state(folder, corner_temperature())
    values = {"trim_margin_codes": min(code, top - code)}

    freq, h, xb, path = sweep("lp", folder)
    values["lp_f0_khz"] = lp_f0_hz(freq, h, path) / 1e3
    values["lp_gain_10k_db"] = 20 * math.log10(abs(at_frequency(freq, h, LP_GAIN_HZ, path)))
    if abs(xb[0]) == 0:
        raise DataError(f"{path}: xb is zero at {freq[0]:g} Hz")
    # rounded to 1e-4 dB (and -0 made 0), so that a flat response reads 0
    values["xb_peak_db"] = round(20 * math.log10(float(np.max(np.abs(xb))) / abs(xb[0])), 4) + 0.0

    freq, h, _, path = sweep("bp", folder)
    peak, low, high = band_pass(freq, h, path)
    centre = math.sqrt(low * high)
    values["bp_q"] = centre / (high - low)
    values["bp_centre_khz"] = centre / 1e3
    values["bp_peak_db"] = 20 * math.log10(peak)

    freq, h, _, path = sweep("hp", folder)
    values["hp_gain_2p5meg_db"] = 20 * math.log10(abs(at_frequency(freq, h, HP_GAIN_HZ, path)))
    return values


def main(argv):
    return post_main("ac_post", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
