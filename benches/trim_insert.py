#!/usr/bin/env python3
"""Puts the shared f0 trim search (benches/trim_search.spice) in place of the "*@trim_search"
line of a netlisted bench, for the number of code bits that the trim's sizing gives. Its
"*@checked" lines are written out afterwards by benches/checked.py, as the bench's own are.

    trim_insert.py DECK BITS     (BITS: a number, or a trim.json written by himsi size)
"""

import json
import re
import sys
from pathlib import Path

SEARCH = Path(__file__).resolve().parent / "trim_search.spice"
MARK = "*@trim_search"


class InsertError(Exception):
    pass


def bits_of(value):
    path = Path(value)
    if path.suffix == ".json":
        try:
            bits = json.loads(path.read_text())["banks"]["C1"]["bits"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise InsertError(f"{path}: no bank bits ({error})") from None
    else:
        bits = int(value) if re.fullmatch(r"\d+", value) else None
    if not isinstance(bits, int) or not 1 <= bits <= 12:
        raise InsertError(f"{value}: not a number of code bits")
    return bits


def insert(text, bits, search=None):
    """The deck with the search in place of its mark; the deck must hold one mark and exactly
    the sources VTRIM0 to VTRIM(bits-1)."""
    marks = [line for line in text.splitlines() if line.strip() == MARK]
    if len(marks) != 1:
        raise InsertError(f"the deck has {len(marks)} '{MARK}' lines, not one")
    sources = sorted(int(k) for k in re.findall(r"(?im)^VTRIM(\d+)\s", text))
    if sources != list(range(bits)):
        raise InsertError(f"the deck's code sources are VTRIM{sources}, not VTRIM0 to "
                          f"VTRIM{bits - 1}")
    body = (search if search is not None else SEARCH.read_text())
    body = (body.replace("@TRIM_TOP@", str(2 ** bits - 1))
                .replace("@TRIM_END@", str(2 ** bits))
                .replace("@TRIM_BITS@", " ".join(str(k) for k in range(bits))))
    if "@TRIM_" in body:
        raise InsertError("the search holds a placeholder that is not filled")
    return "\n".join(body.rstrip("\n") if line.strip() == MARK else line
                     for line in text.splitlines()) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    deck = Path(argv[1])
    try:
        deck.write_text(insert(deck.read_text(), bits_of(argv[2])))
    except (OSError, InsertError) as error:
        print(f"trim_insert: {deck}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
