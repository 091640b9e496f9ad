#!/usr/bin/env python3
"""Output currents of the bias cell at its operating point, and how far each kind strays from
its design value."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import DataError, check_state, column, post_main, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OP_FILE = "bias_op.txt"
# outputs of each kind, whose design current is the sizing's design.KIND_ua
KINDS = {"ib": ("ib1", "ib2"), "isb": ("isb1", "isb2")}
OUTPUTS = KINDS["ib"] + KINDS["isb"]


def sizing_path():
    """The bias sizing, or the file that BIAS_SIZING names."""
    return Path(os.environ.get("BIAS_SIZING") or ROOT / "build" / "size" / "bias.json")


def design_currents(path=None):
    """{output: design current in uA} from the bias sizing."""
    path = Path(path or sizing_path())
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DataError(f"{path}: {(error.strerror or str(error)).lower()}") from None
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    design = data.get("design") if isinstance(data, dict) else None
    if not isinstance(design, dict):
        raise DataError(f"{path}: no \"design\" table")

    currents = {}
    for kind, outputs in KINDS.items():
        value = design.get(f"{kind}_ua")
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0):
            raise DataError(f"{path}: design.{kind}_ua is {value!r}, not a positive current")
        currents.update(dict.fromkeys(outputs, float(value)))
    return currents


def op_currents(folder, name):
    """{output: current in uA out of its pin} at the operating point the deck wrote to name."""
    path = Path(folder) / name
    table = read_table(path)
    currents = {}
    for output in OUTPUTS:
        values = column(table, f"i(v{output})", path)
        if len(values) != 1:
            raise DataError(f"{path}: {len(values)} rows of i(v{output}), where an op has one")
        if np.iscomplexobj(values):
            raise DataError(f"{path}: i(v{output}) is complex, where an op's is real")
        currents[output] = float(values[0]) * 1e6
    return currents


def deviations(currents, design):
    """{output: deviation from its design current in %}."""
    return {output: (currents[output] / design[output] - 1) * 100 for output in OUTPUTS}


def farther(values, outputs):
    """(output, value) of the value of greatest magnitude, with its sign; a tie goes to the first."""
    name = max(outputs, key=lambda output: abs(values[output]))
    return name, values[name]


def figures(folder):
    """({figure: value}, {figure: the output that gave it})."""
    check_state(folder, dc_currents=True)
    design = design_currents()
    currents = op_currents(folder, OP_FILE)
    values = {f"{output}_ua": currents[output] for output in OUTPUTS}
    sources = {}

    spread = deviations(currents, design)
    for kind, outputs in KINDS.items():
        sources[f"{kind}_dev_pct"], values[f"{kind}_dev_pct"] = farther(spread, outputs)
    return values, sources


def main(argv):
    return post_main("bias_post", figures, argv, named="worst of")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
