#!/usr/bin/env python3
"""Post script of the biquad benches whose deck prints its own figures (supply, psrr, noise): it
refuses a run whose trim search or analyses went wrong, as the ac bench's does, and prints
nothing more. A code at an end of the range is not refused, and the ac bench prints its margin."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_post import DataError, corner_temperature, trim_state  # noqa: E402


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_post: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        trim_state(folder, corner_temperature())
    except DataError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
