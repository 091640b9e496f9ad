#!/usr/bin/env python3
"""THD of the OUT current in the biquad's THD bench, from the coherent record that its deck writes."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_post import corner_temperature, trim_state  # noqa: E402
from spicedata import DataError, coherent_record, column, post_main, read_table  # noqa: E402

RECORD_FILE = "thd.txt"
FUNDAMENTAL_HZ = 10e3
HARMONICS = range(2, 10)
SETTLE_PERIODS = 1
# two periods at least, so that there are bins between the harmonics to hold leakage in
MIN_PERIODS = 2
MIN_SAMPLES_PER_PERIOD = 256
# A drive off 10 kHz, or a transient that has not died away, spreads into the bins between the
# harmonics; the bench's own records hold them near 1e-7 % of the fundamental.
LEAKAGE_LIMIT_PCT = 0.01
DRIVE_UA = 5.0
# the low-pass gain row allows 1 dB; a fundamental further off than this is not the 5 uA case
DRIVE_TOLERANCE = 0.1


def figures(folder):
    trim_state(folder, corner_temperature())
    path = Path(folder) / RECORD_FILE
    table = read_table(path)
    time = column(table, "time", path)
    out = column(table, "i(vout)", path)
    node = column(table, "v(in3)", path)
    if any(np.iscomplexobj(values) for values in (time, out, node)):
        raise DataError(f"{path}: time, i(vout) and v(in3) must be real")
    limits = (FUNDAMENTAL_HZ, MIN_PERIODS, MIN_SAMPLES_PER_PERIOD, SETTLE_PERIODS)
    record, periods = coherent_record(time, out, path, *limits, power_of_two=True)
    swing = coherent_record(time, node, path, *limits, power_of_two=True)[0]

    # spectrum as peak amplitudes
    spectrum = np.abs(np.fft.rfft(record)) * 2 / len(record)
    if int(np.argmax(spectrum[1:])) + 1 != periods:
        raise DataError(f"{path}: the largest tone of i(vout) is not at {FUNDAMENTAL_HZ:g} Hz")
    fundamental = spectrum[periods]
    fundamental_ua = fundamental * 1e6
    if abs(fundamental_ua / DRIVE_UA - 1) > DRIVE_TOLERANCE:
        raise DataError(f"{path}: the fundamental is {fundamental_ua:.4g} uA, more than "
                        f"{DRIVE_TOLERANCE:.0%} from the {DRIVE_UA:g} uA drive")

    between = np.delete(spectrum, np.arange(0, len(spectrum), periods))
    leakage = float(np.max(between)) / fundamental * 100
    if leakage > LEAKAGE_LIMIT_PCT:
        raise DataError(f"{path}: {leakage:.3g} % of the fundamental lies between its harmonics "
                        f"(at most {LEAKAGE_LIMIT_PCT:g} %), so the record is not of a settled "
                        f"{FUNDAMENTAL_HZ:g} Hz drive")

    harmonics = {k: spectrum[k * periods] / fundamental * 100 for k in HARMONICS}
    largest = max(harmonics, key=harmonics.get)
    return {"thd_pct": math.sqrt(sum(h * h for h in harmonics.values())),
            "fundamental_ua": fundamental_ua,
            "largest_harmonic": largest,
            "largest_harmonic_pct": harmonics[largest],
            "leakage_pct": leakage,
            "c2_swing_mv": (np.max(swing) - np.min(swing)) / 2 * 1e3}


def main(argv):
    return post_main("thd_post", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
