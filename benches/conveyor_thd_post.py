#!/usr/bin/env python3
"""THD of V(XA) in the conveyor THD bench, from the coherent record that its deck writes."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import (DataError, check_state, coherent_record, column, post_main,  # noqa: E402
                       read_table)

RECORD_FILE = "conveyor_thd.txt"
FUNDAMENTAL_HZ = 10e3
HARMONICS = range(2, 10)
MIN_PERIODS = 2
MIN_SAMPLES_PER_PERIOD = 64
# a junction forward-biased by this much would carry far more than the chip can supply
RAIL_SLACK_V = 0.3


def check_rails(time, volts, vdd, vss, path):
    """V(XA) between the rails at every sample. A node outside them is a state the chip cannot
    reach (the kit's res_xhigh_po turns negative at tens of volts and can carry ngspice there),
    so the record is not of the circuit."""
    above = np.flatnonzero(volts > vdd + RAIL_SLACK_V)
    below = np.flatnonzero(volts < vss - RAIL_SLACK_V)
    for where, side in ((above, "above VDD"), (below, "below VSS")):
        if where.size:
            i = int(where[0])
            raise DataError(f"{path}: v(xa) = {volts[i]:.4g} V at {time[i]:.4g} s is {side} "
                            f"({vdd[i]:.4g} V, {vss[i]:.4g} V) by more than {RAIL_SLACK_V} V; "
                            "the run left the circuit's states")


def thd_pct(folder):
    check_state(folder)
    path = Path(folder) / RECORD_FILE
    table = read_table(path)
    time = column(table, "time", path)
    volts = column(table, "v(xa)", path)
    rails = column(table, "v(vdd)", path), column(table, "v(vss)", path)
    if any(np.iscomplexobj(c) for c in (time, volts) + rails):
        raise DataError(f"{path}: time, v(xa), v(vdd) and v(vss) must be real")
    check_rails(time, volts, *rails, path)
    record, periods = coherent_record(time, volts, path, FUNDAMENTAL_HZ, MIN_PERIODS,
                                      MIN_SAMPLES_PER_PERIOD)

    spectrum = np.abs(np.fft.rfft(record))
    tone = spectrum[1:]
    if int(np.argmax(tone)) + 1 != periods:
        raise DataError(f"{path}: the largest tone of v(xa) is not at {FUNDAMENTAL_HZ:g} Hz")
    harmonics = [spectrum[k * periods] for k in HARMONICS]
    return math.sqrt(sum(h * h for h in harmonics)) / spectrum[periods] * 100


def main(argv):
    return post_main("conveyor_thd_post", lambda folder: {"thd_xa_pct": thd_pct(folder)}, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
