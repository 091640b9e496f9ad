#!/usr/bin/env python3
"""Start-up of the bias cell: when its outputs reach their final currents after the supplies'
ramp, from the transient and the operating point that its deck writes."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bias_post import KINDS, OUTPUTS, design_currents, op_currents  # noqa: E402
from spicedata import DataError, check_state, column, post_main, read_table  # noqa: E402

OP_FILE = "startup_op.txt"
TRAN_FILE = "startup_tran.txt"
RAMP_END_US = 10.0
RUN_END_US = 60.0
MAX_STEP_US = 0.1
BAND = 0.01
# an op this far off the design current is taken for a state other than the conducting one
OP_LIMIT = 0.30


def final_currents(folder):
    """{output: current in uA} of the conducting state at full supplies, each near its design value."""
    design = design_currents()
    final = op_currents(folder, OP_FILE)
    for output in OUTPUTS:
        off = final[output] / design[output] - 1
        if abs(off) > OP_LIMIT:
            raise DataError(f"{Path(folder) / OP_FILE}: {output.upper()} carries "
                            f"{final[output]:.4g} uA at full supplies, {off * 100:+.1f} % off its "
                            f"design {design[output]:g} uA, beyond {OP_LIMIT * 100:g} %")
    return final


def record(folder):
    """(time in us, {output: current in uA}) of the transient, from the start to past RUN_END_US."""
    path = Path(folder) / TRAN_FILE
    table = read_table(path)
    time = column(table, "time", path)
    currents = {output: column(table, f"i(v{output})", path) for output in OUTPUTS}
    if any(np.iscomplexobj(values) for values in [time, *currents.values()]):
        raise DataError(f"{path}: time and the currents must be real")
    time = time * 1e6
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time is not rising")

    # a millionth of a microsecond of slack for the printed digits
    if time[0] > MAX_STEP_US + 1e-6:
        raise DataError(f"{path}: the record starts at {time[0]:.6g} us, not at the start of the ramp")
    if time[-1] < RUN_END_US - 1e-6:
        raise DataError(f"{path}: the record ends at {time[-1]:.6g} us, before {RUN_END_US:g} us")
    step = float(np.max(np.diff(time)))
    if step > MAX_STEP_US + 1e-6:
        raise DataError(f"{path}: a step of {step:.6g} us, longer than {MAX_STEP_US:g} us")
    return time, {output: values * 1e6 for output, values in currents.items()}


def entry_us(time, values, final, output, path):
    """The time at which values enter the band about final and stay in it to the end of the
    record, interpolated linearly between samples; the first sample's time if they never leave."""
    tolerance = BAND * abs(final)
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        off = (values[-1] / final - 1) * 100
        raise DataError(f"{path}: {output.upper()} carries {values[-1]:.6g} uA at "
                        f"{time[-1]:.6g} us, the end of the run, {off:+.3g} % off its final "
                        f"{final:.6g} uA, outside {BAND * 100:g} %")
    if not outside.any():
        return float(time[0])

    k = int(np.flatnonzero(outside)[-1])
    edge = final + tolerance if values[k] > final else final - tolerance
    fraction = (edge - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def later(entries, outputs):
    """(output, time) of the later entry; a tie goes to the first."""
    name = max(outputs, key=lambda output: entries[output])
    return name, entries[name]


def figures(folder):
    """({figure: value}, {figure: the output that gave it})."""
    check_state(folder, dc_currents=True)
    final = final_currents(folder)
    time, currents = record(folder)
    path = Path(folder) / TRAN_FILE
    entries = {output: entry_us(time, currents[output], final[output], output, path)
               for output in OUTPUTS}

    up, sources = {}, {}
    for kind, outputs in KINDS.items():
        sources[kind], up[kind] = later(entries, outputs)
    values = {"settle_us": max(0.0, max(up.values()) - RAMP_END_US),
              "ib_settle_us": max(0.0, up["ib"] - RAMP_END_US),
              "isb_settle_us": max(0.0, up["isb"] - RAMP_END_US),
              "isb_delay_us": up["isb"] - up["ib"]}
    return values, sources


def main(argv):
    return post_main("startup_post", figures, argv, named="later of")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
