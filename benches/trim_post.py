#!/usr/bin/env python3
"""Post script of the biquad benches whose deck prints its own figures (supply, psrr, noise): it
refuses a run whose trim search or analyses went wrong, as the ac bench's does, and prints
nothing more. A code at an end of the range is not refused, and the ac bench prints its margin.
With --dc (the supply bench) a run that rested on a transient operating point is refused too.

    trim_post.py [--dc] [FOLDER]
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_post import DataError, corner_temperature, trim_state  # noqa: E402


def main(argv):
    args = argv[1:]
    dc_currents = "--dc" in args
    args = [arg for arg in args if arg != "--dc"]
    if len(args) > 1 or any(arg.startswith("-") for arg in args):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_post: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        trim_state(folder, corner_temperature(), dc_currents)
    except DataError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
