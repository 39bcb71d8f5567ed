import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

SAMPLES_PER_PERIOD = 128   # resampled grid, 43 points per 3fo period
MIN_POINTS_PER_PERIOD = 40  # coarsest raw step that the spline may bridge


class RecordError(ValueError):
    """A waveform record that cannot give a coherent spectrum."""


def read_table(path, names):
    """Columns of an ngspice wrdata file written with one time column and vector names.

    Returns {name: array} for "time" and every requested name. Lines that start with # are
    comments. Refuses a missing file, a missing column, a ragged or unparsed row and any value
    that is not finite.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("#")]
    if len(lines) < 2:
        raise RecordError(f"{path}: empty waveform file")

    header = [word.lower() for word in lines[0].split()]
    wanted = ["time", *[name.lower() for name in names]]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise RecordError(f"{path}:{number}: {len(words)} values where the header has {len(header)}; the file is truncated or garbled")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in wanted}


def window(time, values, frequency, periods, end):
    """values resampled on a uniform grid over the whole LO periods that finish at end.

    The record must cover the window, rise strictly in time, and have no raw step longer than
    1/MIN_POINTS_PER_PERIOD of an LO period inside it. Returns (grid start time, samples).
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1:
        raise RecordError("time and values differ in shape")
    if periods < 2 or periods != int(periods):
        raise RecordError(f"a window needs a whole number of periods, at least 2 (got {periods})")
    period = 1.0 / frequency
    start = end - periods * period
    slack = 1e-6 * period
    if time.size < 2 or start < time[0] - slack:
        raise RecordError(f"record is short: the window starts at {start:.4e} s, before the record at {time[0] if time.size else float('nan'):.4e} s")
    if end > time[-1] + slack:
        raise RecordError(f"record is truncated: it ends at {time[-1]:.4e} s, before the window's end at {end:.4e} s")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise RecordError("record is not uniform in time: time does not rise strictly")
    inside = (time[1:] > start) & (time[:-1] < end)
    longest = steps[inside].max(initial=0.0)
    if longest > period / MIN_POINTS_PER_PERIOD:
        raise RecordError(f"record is not uniform enough: a step of {longest:.3e} s inside the window exceeds "
                          f"1/{MIN_POINTS_PER_PERIOD} of the LO period")

    count = int(periods) * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (period / SAMPLES_PER_PERIOD)
    keep = (time >= start - period) & (time <= end + period)
    return start, CubicSpline(time[keep], values[keep])(grid)


def harmonics(samples, periods, start, frequency, highest=10):
    """Phasors H[0..highest] of a coherent record: x(t) = sum Re(H[n] exp(j n w t)), t from zero.

    H[0] is the mean. The phase of every harmonic refers to t = 0, so records that start at
    different times compare directly.
    """
    samples = np.asarray(samples, float)
    count = samples.size
    if count % periods or count // periods < 2 * highest + 2:
        raise RecordError("record length does not hold a whole number of periods with enough points")
    spectrum = np.fft.rfft(samples) / count
    phasors = np.zeros(highest + 1, complex)
    phasors[0] = spectrum[0].real
    for order in range(1, highest + 1):
        rotation = np.exp(-1j * order * 2 * math.pi * frequency * start)
        phasors[order] = 2 * spectrum[order * periods] * rotation
    return phasors


def measure(table, names, frequency, periods, end, highest=10):
    """{name: phasors} for each named column of a table over the window that ends at end."""
    result = {}
    for name in names:
        start, samples = window(table["time"], table[name.lower()], frequency, periods, end)
        result[name] = harmonics(samples, periods, start, frequency, highest)
    return result
