#!/usr/bin/env python3
"""THD of the OUT current in the biquad's THD bench, from the coherent record that its deck writes."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_post import corner_temperature, trim_state  # noqa: E402
from spicedata import DataError, column, post_main, read_table  # noqa: E402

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


def coherent_record(time, values, path):
    """(samples, periods) of the record: the part of the table from the end of the settling time,
    on a fixed step, a whole number of periods with a power of two of samples once the closing
    sample is left out."""
    if len(time) < 2:
        raise DataError(f"{path}: {len(time)} sample")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise DataError(f"{path}: time is not on a fixed rising step")

    period = 1 / FUNDAMENTAL_HZ
    settled = time >= SETTLE_PERIODS * period - 1e-3 * step
    if np.count_nonzero(settled) < 2:
        raise DataError(f"{path}: the table ends at {time[-1] * 1e6:.6g} us, with no record after "
                        f"{SETTLE_PERIODS} period of settling")
    time, values = time[settled], values[settled]
    periods = (time[-1] - time[0]) / period
    whole = round(periods)
    if abs(periods - whole) > 1e-3 * step / period:
        raise DataError(f"{path}: the record holds {periods:.6g} periods of "
                        f"{FUNDAMENTAL_HZ:g} Hz, not a whole number")
    if whole < MIN_PERIODS:
        raise DataError(f"{path}: the record holds {whole} period, fewer than {MIN_PERIODS}")

    samples = len(time) - 1
    if samples < MIN_SAMPLES_PER_PERIOD * whole:
        raise DataError(f"{path}: {samples / whole:.6g} samples a period, fewer than "
                        f"{MIN_SAMPLES_PER_PERIOD}")
    if samples & (samples - 1):
        raise DataError(f"{path}: {samples} samples, not a power of two")
    return values[:-1], whole


def figures(folder):
    trim_state(folder, corner_temperature())
    path = Path(folder) / RECORD_FILE
    table = read_table(path)
    time = column(table, "time", path)
    out = column(table, "i(vout)", path)
    node = column(table, "v(in3)", path)
    if any(np.iscomplexobj(values) for values in (time, out, node)):
        raise DataError(f"{path}: time, i(vout) and v(in3) must be real")
    record, periods = coherent_record(time, out, path)
    swing = coherent_record(time, node, path)[0]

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
