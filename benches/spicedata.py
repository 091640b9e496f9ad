"""Tables written by ngspice's wrdata, and the sweep arithmetic the bench scripts share."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class DataError(Exception):
    """A table that is missing, garbled or too short to give a figure."""


def read_table(path):
    """{vector name: array} of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under the same name (real, then imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].split():
        raise DataError(f"{path}: empty")

    # header
    header = lines[0].split()
    if is_number(header[0]):
        raise DataError(f"{path}: no header line of vector names (set wr_vecnames)")
    groups = []
    for name in (word.lower() for word in header):
        if groups and groups[-1][0] == name and groups[-1][1] == 1:
            groups[-1][1] = 2
        elif any(seen == name for seen, _ in groups):
            raise DataError(f"{path}: vector {name} appears in more than one place")
        else:
            groups.append([name, 1])

    # rows
    rows, numbers = [], []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise DataError(f"{path}:{number}: {len(words)} fields where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DataError(f"{path}:{number}: unparsed line: {line.strip()[:80]}") from None
        numbers.append(number)
    if not rows:
        raise DataError(f"{path}: no data rows")
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise DataError(f"{path}:{numbers[row]}: {header[col].lower()} is {data[row, col]}")

    table, col = {}, 0
    for name, width in groups:
        table[name] = data[:, col] if width == 1 else data[:, col] + 1j * data[:, col + 1]
        col += width
    return table


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def column(table, name, path):
    if name not in table:
        raise DataError(f"{path}: no column {name}")
    return table[name]


def frequency_scale(table, path):
    freq = column(table, "frequency", path).real
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise DataError(f"{path}: frequency is not a rising sweep of positive values")
    return freq


def check_reach(freq, low, high, path):
    """Fail unless the sweep covers low to high, within rounding of the printed frequencies."""
    slack = 1e-6
    if freq[0] > low * (1 + slack) or freq[-1] < high * (1 - slack):
        want = f"reach {low:g} Hz" if low == high else f"cover {low:g} to {high:g} Hz"
        raise DataError(f"{path}: the sweep runs {freq[0]:g} to {freq[-1]:g} Hz and must {want}")


def at_frequency(freq, values, target, path):
    """values at target, interpolated linearly against log frequency (real and imaginary parts apart)."""
    check_reach(freq, target, target, path)
    point = math.log(min(max(target, freq[0]), freq[-1]))
    scale = np.log(freq)
    if np.iscomplexobj(values):
        return complex(np.interp(point, scale, values.real), np.interp(point, scale, values.imag))
    return float(np.interp(point, scale, values))


def integrate_density(freq, density, low, high, path):
    """Integral of density squared from low to high.

    Between two points the power density is taken as a power of frequency, which is exact for
    white and for 1/f noise and is how ngspice integrates its own noise.
    """
    check_reach(freq, low, high, path)
    power = np.asarray(density, dtype=float) ** 2

    def power_at(f):
        k = int(np.clip(np.searchsorted(freq, f), 1, len(freq) - 1))
        f1, f2, p1, p2 = freq[k - 1], freq[k], power[k - 1], power[k]
        if p1 <= 0 or p2 <= 0:
            return p1 + (p2 - p1) * (f - f1) / (f2 - f1)
        return p1 * (f / f1) ** (math.log(p2 / p1) / math.log(f2 / f1))

    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(([power_at(low)], power[inside], [power_at(high)]))
    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if f2 <= f1:
            continue
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def check_state(folder, dc_currents=False):
    """Refuses a run whose checked analyses found no operating point on the working state, and,
    where the figures include a DC current, a run in which an op rested on a transient operating
    point, whose node voltages are the DC ones but whose supply currents are not."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DataError(f"{path}: {(error.strerror or str(error)).lower()}") from None
    solving = ""
    for line in text.splitlines():
        if line.startswith("bench_state_failed after "):
            raise DataError(f"{path}: {line[len('bench_state_failed after '):].strip()} found no "
                            f"operating point on the working state")
        if line.startswith("bench_state_solving "):
            solving = line.split()[1].lower()
        transient = (line.startswith("bench_state_transient after op")
                     or ("Transient op started" in line and solving == "op"))
        if dc_currents and transient:
            raise DataError(f"{path}: an op rested on a transient operating point, whose DC "
                            f"currents are not the chip's")


def post_main(name, figures, argv, named=None):
    """Exit code of a post script: figures(folder) printed as "name = value" lines, the folder
    from argv or SIGNOFF_DIR, a refused run said on stderr. With named (such as "worst of"),
    figures gives (values, sources) and a last line names the source of each figure."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except DataError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    if named:
        values, sources = values
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    if named:
        print(f"{named}: " + ", ".join(f"{key} {source.upper()}" for key, source in sources.items()))
    return 0


def coherent_record(time, values, path, hz, min_periods, min_per_period, settle_periods=0,
                    power_of_two=False):
    """(samples, periods) of a record for an FFT: the table from settle_periods of hz on, on a
    fixed rising step, a whole number of at least min_periods periods with at least
    min_per_period samples each (and a power of two of them, if asked), the closing sample left
    out."""
    if len(time) < 2:
        raise DataError(f"{path}: {len(time)} sample")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise DataError(f"{path}: time is not on a fixed rising step")

    period = 1 / hz
    if settle_periods:
        settled = time >= settle_periods * period - 1e-3 * step
        if np.count_nonzero(settled) < 2:
            raise DataError(f"{path}: the table ends at {time[-1] * 1e6:.6g} us, with no record "
                            f"after {settle_periods} period of settling")
        time, values = time[settled], values[settled]
    periods = (time[-1] - time[0]) / period
    whole = round(periods)
    if abs(periods - whole) > 1e-3 * step / period:
        raise DataError(f"{path}: the record holds {periods:.6g} periods of {hz:g} Hz, not a "
                        f"whole number")
    if whole < min_periods:
        raise DataError(f"{path}: the record holds {periods:.3g} periods, fewer than "
                        f"{min_periods}")

    samples = len(time) - 1
    if samples < min_per_period * whole:
        raise DataError(f"{path}: {samples / whole:.6g} samples a period, fewer than "
                        f"{min_per_period}")
    if power_of_two and samples & (samples - 1):
        raise DataError(f"{path}: {samples} samples, not a power of two")
    return values[:-1], whole
