# ----------------------------------------------------------------------
# waves.py   Reader of ngspice wrdata files and window averages
# ----------------------------------------------------------------------

import math
import pathlib

import numpy as np


class WaveError(Exception):
    pass


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Scale and vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    Names match the header without regard to case, because ngspice writes
    them in lower case. The vectors come back under the caller's spelling.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise WaveError(f"{path}: not a text file") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    # header
    header = [word.lower() for word in lines[0][1]]
    if any(is_number(word) for word in header):
        raise WaveError(f"{path}:{lines[0][0]}: no header of vector names (write it with wr_vecnames set)")
    if len(header) < 2:
        raise WaveError(f"{path}: the header names no vector beside the scale")
    if header.count(header[0]) > 1:
        raise WaveError(f"{path}: the scale {header[0]} repeats (write it with wr_singlescale set)")
    columns = {}
    for index, word in enumerate(header):
        if word in columns:
            raise WaveError(f"{path}: vector {word} appears twice in the header")
        columns[word] = index
    names = [names] if isinstance(names, str) else list(names)
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no vector {', '.join(missing)} (the file has {', '.join(header)})")

    # rows
    rows, numbers = [], []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise WaveError(f"{path}:{number}: {len(words)} values, the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value is not finite")
        rows.append(values)
        numbers.append(number)
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    data = np.array(rows)

    t = data[:, 0]
    backward = np.flatnonzero(np.diff(t) <= 0)
    if backward.size:
        row = backward[0] + 1
        raise WaveError(f"{path}:{numbers[row]}: {header[0]} does not increase ({t[row - 1]:.6g} then {t[row]:.6g})")
    return t, {name: data[:, columns[name.lower()]] for name in names}


def waveform(t, v):
    """Time and values as float arrays, checked for shape and order."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveError(f"time and values differ in shape ({t.shape} and {v.shape})")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise WaveError("time must hold at least two strictly increasing points")
    if not np.all(np.isfinite(v)):
        raise WaveError("values are not all finite")
    return t, v


def window_mean(t, v, t0, t1):
    """Trapezoid average of v over [t0, t1], end points interpolated."""
    t, v = waveform(t, v)
    if not t1 > t0:
        raise WaveError(f"empty window [{t0:.6g}, {t1:.6g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise WaveError(f"window [{t0:.6g}, {t1:.6g}] lies outside the waveform [{t[0]:.6g}, {t[-1]:.6g}]")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.trapezoid(values, times) / (t1 - t0))


def period_mean(t, v, t0, t1, period):
    """Average of v over the whole periods that fit in [t0, t1], from t0.

    Over whole periods a repeating pattern adds the same mean wherever the
    window starts (one bit in 127 for PRBS7), while a window of any other
    length adds a part of the pattern that depends on where it falls.
    """
    if not period > 0:
        raise WaveError(f"the period must be positive, got {period:.6g}")
    count = math.floor((t1 - t0) / period * (1 + 1e-9))
    if count < 1:
        raise WaveError(f"no whole period of {period:.6g} fits in [{t0:.6g}, {t1:.6g}]")
    return window_mean(t, v, t0, t0 + count * period)
