#!/usr/bin/env python3
"""The least-damped pole pair at node N of the biquad, fitted to V(IN1) after the stability
bench's kick. mode_mhz is the ringing frequency, the pole's imaginary part over 2 pi, and
mode_q is |p| / (-2 Re p), negative for a pole in the right half-plane."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_post import corner_temperature, trim_state  # noqa: E402
from spicedata import DataError, column, post_main, read_table  # noqa: E402

RECORD_FILE = "stability.txt"
KICK_START_S = 5e-9
# 15 ns after the 1 ns kick, so that the fit sees the circuit's own response and not the drive
FIT_START_S = 21e-9
GRID_S = 0.5e-9
MIN_SAMPLES = 200
# a growing mode is fitted only while it is small, before the circuit turns nonlinear
SWING_LIMIT_V = 0.02
BAND_HZ = (2e6, 80e6)
ORDERS = (8, 10, 12, 14, 16)
AGREEING_ORDERS = len(ORDERS) // 2 + 1

# In each fit, a pole counts only if its amplitude at the start of the window is 5 % of the
# largest in the band, and 1 uV at least. ngspice holds node voltages to about 1 uV (vntol), so
# smaller poles are fits to its rounding.
AMPLITUDE_SHARE = 0.05
AMPLITUDE_FLOOR_V = 1e-6

# two fits agree on a pole within 3 % in frequency, and within 10 % plus 1/us in its real part
FREQUENCY_MATCH = 0.03
DECAY_MATCH = 0.1
DECAY_MATCH_PER_S = 1e6


def record(folder):
    """(time, V(IN1)) of the bench's table, on a rising time axis."""
    path = Path(folder) / RECORD_FILE
    table = read_table(path)
    time = column(table, "time", path)
    node = column(table, "v(in1)", path)
    if np.iscomplexobj(time) or np.iscomplexobj(node):
        raise DataError(f"{path}: time and v(in1) must be real")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time is not rising")
    return time, node, path


def window(time, node, path):
    """The samples on the fitting grid, from FIT_START_S to the end of the record or to the last
    sample before V(IN1) first moves more than SWING_LIMIT_V from its value before the kick."""
    if time[0] >= KICK_START_S:
        raise DataError(f"{path}: the record starts at {time[0] * 1e9:.6g} ns, not before the "
                        f"kick at {KICK_START_S * 1e9:g} ns")
    start = node[0]
    moved = np.flatnonzero(np.abs(node - start) > SWING_LIMIT_V)
    end = time[moved[0] - 1] if moved.size else time[-1]

    # the samples that the grid is read from, the one before the window's start included
    first = max(int(np.searchsorted(time, FIT_START_S)) - 1, 0)
    last = int(np.searchsorted(time, end, side="right"))
    steps = np.diff(time[first:last])
    if steps.size and steps.max() > GRID_S * (1 + 1e-3):
        raise DataError(f"{path}: a step of {steps.max() * 1e9:.6g} ns in the fitted part, more "
                        f"than {GRID_S * 1e9:g} ns")

    count = int(math.floor((end - FIT_START_S) / GRID_S + 1e-6)) + 1 if end >= FIT_START_S else 0
    if count < MIN_SAMPLES:
        reason = (f"V(IN1) moves {SWING_LIMIT_V * 1e3:g} mV from its start at "
                  f"{time[moved[0]] * 1e9:.6g} ns" if moved.size
                  else f"the record ends at {time[-1] * 1e9:.6g} ns")
        raise DataError(f"{path}: {count} samples of {GRID_S * 1e9:g} ns to fit, fewer than "
                        f"{MIN_SAMPLES} ({reason})")
    grid = FIT_START_S + GRID_S * np.arange(count)
    return np.interp(grid, time, node) - start


def pencil(samples, order):
    """(z, c) of samples[n] ~ sum of c z^n, by the matrix pencil method, without the poles that
    are zero or that grow too fast to give an amplitude."""
    count = len(samples)
    width = count // 3
    hankel = np.lib.stride_tricks.sliding_window_view(samples, width + 1)
    _, _, rows = np.linalg.svd(hankel, full_matrices=False)
    basis = rows[:order].T
    z = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    with np.errstate(divide="ignore"):
        growth = np.log(np.abs(z)) * count
    z = z[np.isfinite(growth) & (growth < 300)]
    powers = z[None, :] ** np.arange(count)[:, None]
    return z, np.linalg.lstsq(powers, samples, rcond=None)[0]


def poles_of(samples, order):
    """The poles (1/s) in the band, with a positive frequency, that carry enough amplitude."""
    z, amplitudes = pencil(samples, order)
    poles = np.log(z.astype(complex)) / GRID_S
    frequency = poles.imag / (2 * math.pi)
    band = (frequency > BAND_HZ[0]) & (frequency < BAND_HZ[1])
    if not band.any():
        return []
    size = np.abs(amplitudes[band])
    floor = max(AMPLITUDE_SHARE * size.max(), AMPLITUDE_FLOOR_V)
    return [complex(p) for p, a in zip(poles[band], size) if a >= floor]


def same_pole(pole, other):
    return (abs(pole.imag - other.imag) < FREQUENCY_MATCH * abs(other.imag)
            and abs(pole.real - other.real) < DECAY_MATCH * abs(other.real) + DECAY_MATCH_PER_S)


def agreed(found):
    """The poles that most orders agree on, each the median of its group, from {order: poles}."""
    groups = []
    for order, poles in found.items():
        for pole in poles:
            for group in groups:
                if order not in group and same_pole(pole, centre(group)):
                    group[order] = pole
                    break
            else:
                groups.append({order: pole})
    return [centre(group) for group in groups if len(group) >= AGREEING_ORDERS]


def centre(group):
    values = list(group.values())
    return complex(np.median([p.real for p in values]), np.median([p.imag for p in values]))


def least_damped(samples, path):
    found = {}
    for order in ORDERS:
        try:
            found[order] = poles_of(samples, order)
        except np.linalg.LinAlgError as error:
            raise DataError(f"{path}: the fit of order {order} failed ({error})") from None
    if not any(found.values()):
        raise DataError(f"{path}: no mode between {BAND_HZ[0] / 1e6:g} and "
                        f"{BAND_HZ[1] / 1e6:g} MHz")
    poles = agreed(found)
    if not poles:
        raise DataError(f"{path}: the fits of orders {', '.join(map(str, ORDERS))} do not agree "
                        f"on a pole in {AGREEING_ORDERS} orders or more")
    # the least damped has the greatest real part for its size
    pole = max(poles, key=lambda p: p.real / abs(p))
    if pole.real == 0:
        raise DataError(f"{path}: the least-damped pole lies on the imaginary axis")
    return pole


def figures(folder):
    trim_state(folder, corner_temperature())
    time, node, path = record(folder)
    pole = least_damped(window(time, node, path), path)
    return {"mode_mhz": pole.imag / (2 * math.pi) / 1e6,
            "mode_q": abs(pole) / (-2 * pole.real)}


def main(argv):
    return post_main("stability_post", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
