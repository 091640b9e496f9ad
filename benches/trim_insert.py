#!/usr/bin/env python3
"""Puts the shared f0 trim search (benches/trim_search.spice) in place of the "*@trim_search"
line of a netlisted bench, for the number of code bits and the target f0 that the trim's
sizing gives. Its "*@checked" lines are written out afterwards by benches/checked.py, as the
bench's own are.

    trim_insert.py DECK SIZING | DECK BITS TARGET_HZ     (SIZING: a trim.json written by himsi)
"""

import json
import math
import re
import sys
from pathlib import Path

SEARCH = Path(__file__).resolve().parent / "trim_search.spice"
MARK = "*@trim_search"


class InsertError(Exception):
    pass


def _sizing(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise InsertError(f"{path}: not a trim sizing ({error})") from None


def bits_of(value):
    path = Path(value)
    if path.suffix == ".json":
        try:
            bits = _sizing(path)["banks"]["C1"]["bits"]
        except (KeyError, TypeError) as error:
            raise InsertError(f"{path}: no bank bits ({error})") from None
    else:
        bits = int(value) if re.fullmatch(r"\d+", value) else None
    if not isinstance(bits, int) or not 1 <= bits <= 12:
        raise InsertError(f"{value}: not a number of code bits")
    return bits


def target_of(value):
    """The target f0 in Hz, from a trim.json (its target_hz) or a number."""
    path = Path(value)
    if path.suffix == ".json":
        try:
            target = _sizing(path)["target_hz"]
        except (KeyError, TypeError) as error:
            raise InsertError(f"{path}: no target f0 ({error})") from None
    else:
        try:
            target = float(value)
        except ValueError:
            target = None
    return _hertz(target, value)


def _hertz(target, shown):
    if (not isinstance(target, (int, float)) or isinstance(target, bool)
            or not math.isfinite(target) or target <= 0):
        raise InsertError(f"{shown}: not a target f0 in Hz")
    return float(target)


def insert(text, bits, target_hz, search=None):
    """The deck with the search for target_hz in place of its mark; the deck must hold one
    mark and exactly the sources VTRIM0 to VTRIM(bits-1)."""
    marks = [line for line in text.splitlines() if line.strip() == MARK]
    if len(marks) != 1:
        raise InsertError(f"the deck has {len(marks)} '{MARK}' lines, not one")
    sources = sorted(int(k) for k in re.findall(r"(?im)^VTRIM(\d+)\s", text))
    if sources != list(range(bits)):
        raise InsertError(f"the deck's code sources are VTRIM{sources}, not VTRIM0 to "
                          f"VTRIM{bits - 1}")
    body = (search if search is not None else SEARCH.read_text())
    body = (body.replace("@TRIM_TOP@", str(2 ** bits - 1))
                .replace("@TRIM_TARGET@", f"{_hertz(target_hz, target_hz):.9g}")
                .replace("@TRIM_END@", str(2 ** bits))
                .replace("@TRIM_BITS@", " ".join(str(k) for k in range(bits))))
    if "@TRIM_" in body:
        raise InsertError("the search holds a placeholder that is not filled")
    return "\n".join(body.rstrip("\n") if line.strip() == MARK else line
                     for line in text.splitlines()) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    deck = Path(argv[1])
    try:
        if len(argv) == 3 and Path(argv[2]).suffix != ".json":
            raise InsertError(f"{argv[2]}: a number of bits needs a target f0 after it")
        sizing = argv[2:] if len(argv) == 4 else [argv[2], argv[2]]
        deck.write_text(insert(deck.read_text(), bits_of(sizing[0]), target_of(sizing[1])))
    except (OSError, InsertError) as error:
        print(f"trim_insert: {deck}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
