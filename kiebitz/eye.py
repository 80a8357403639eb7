# ----------------------------------------------------------------------
# eye.py   Inner eye, eye width and window averages
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from kiebitz.waves import WaveError, waveform, window_mean


class EyeError(Exception):
    pass


@dataclass(frozen=True)
class InnerEye:
    height:    float
    margin_up: float
    margin_lo: float
    count_up:  int
    count_lo:  int


def checked_waveform(t, v):
    try:
        return waveform(t, v)
    except WaveError as error:
        raise EyeError(str(error)) from error


def sample(t, v, instants):
    """Values of v at the instants, interpolated linearly."""
    t, v = checked_waveform(t, v)
    instants = np.asarray(instants, dtype=float)
    outside = ~((instants >= t[0]) & (instants <= t[-1]))
    if np.any(outside):
        first = instants[outside].flat[0]
        raise EyeError(f"instant {first:.6g} lies outside the waveform [{t[0]:.6g}, {t[-1]:.6g}]")
    return np.interp(instants, t, v)


def condition_margins(samples, bits, threshold_up, threshold_lo):
    """Margins of the two conditional eyes, one row per sampling offset.

    samples has one column per bit. Bit k >= 1 belongs to the up condition
    when bit k-1 is a one and to the lo condition otherwise. A margin is the
    distance from the condition's threshold to its nearest sample, negative
    when a sample lies on the wrong side.
    """
    samples = np.atleast_2d(np.asarray(samples, dtype=float))
    bits = np.asarray(bits)
    if bits.ndim != 1 or samples.shape[-1] != bits.size:
        raise EyeError(f"{samples.shape[-1]} samples against {bits.size} bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be 0 or 1")

    current = samples[:, 1:]
    decision = bits[1:] == 1
    previous = bits[:-1] == 1
    margins, counts = [], []
    for name, condition, threshold in (("up", previous, threshold_up), ("lo", ~previous, threshold_lo)):
        if not np.any(condition):
            raise EyeError(f"the {name} condition has no sample")
        ones = current[:, condition & decision]
        zeros = current[:, condition & ~decision]
        if not ones.shape[1] or not zeros.shape[1]:
            raise EyeError(f"the {name} condition has {ones.shape[1]} ones and {zeros.shape[1]} zeros, it needs both")
        margins.append(np.minimum(np.min(ones - threshold, axis=1), np.min(threshold - zeros, axis=1)))
        counts.append(int(np.count_nonzero(condition)))
    return margins[0], margins[1], counts[0], counts[1]


def inner_eye(samples, bits, threshold_up, threshold_lo):
    """Inner eye height, twice the smaller of the two conditional margins."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise EyeError("samples must be one value per bit")
    margin_up, margin_lo, count_up, count_lo = condition_margins(samples, bits, threshold_up, threshold_lo)
    margin_up, margin_lo = float(margin_up[0]), float(margin_lo[0])
    return InnerEye(2 * min(margin_up, margin_lo), margin_up, margin_lo, count_up, count_lo)


def opening(offsets, margin):
    """Length of the range of offsets around 0 where the margin stays positive.

    The edges are interpolated between the last open and the first closed
    offset. offsets is symmetric with 0 in its middle.
    """
    centre = offsets.size // 2
    if margin[centre] <= 0:
        return 0.0
    edges = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < offsets.size and margin[index + direction] > 0:
            index += direction
        beyond = index + direction
        if 0 <= beyond < offsets.size:
            fraction = margin[index] / (margin[index] - margin[beyond])
            edges.append(offsets[index] + fraction * (offsets[beyond] - offsets[index]))
        else:
            edges.append(offsets[index])
    return float(edges[1] - edges[0])


def eye_width(t, v, first_instant, ui, bits, threshold_up, threshold_lo, step=0.25e-12):
    """Horizontal opening in UI of the narrower conditional eye at its threshold.

    Bit k is sampled at first_instant + k*ui + tau, with tau swept over
    +-ui/2, so the waveform must cover half a UI beyond the first and the
    last instant.
    """
    t, v = checked_waveform(t, v)
    bits = np.asarray(bits)
    if not ui > 0 or not step > 0:
        raise EyeError(f"ui and step must be positive, got {ui:.6g} and {step:.6g}")
    start = first_instant - ui / 2
    stop = first_instant + (bits.size - 1) * ui + ui / 2
    if start < t[0] or stop > t[-1]:
        raise EyeError(f"the sweep needs the waveform over [{start:.6g}, {stop:.6g}], it covers [{t[0]:.6g}, {t[-1]:.6g}]")

    half_count = int(np.ceil(ui / 2 / step - 1e-9))
    offsets = np.linspace(-ui / 2, ui / 2, 2 * half_count + 1)
    instants = first_instant + ui * np.arange(bits.size)[np.newaxis, :] + offsets[:, np.newaxis]
    samples = np.interp(instants, t, v)
    margin_up, margin_lo, _, _ = condition_margins(samples, bits, threshold_up, threshold_lo)
    return min(opening(offsets, margin_up), opening(offsets, margin_lo)) / ui


def mean_over(t, v, t0, t1):
    """Time average of v over [t0, t1] by the trapezoid rule."""
    try:
        return window_mean(t, v, t0, t1)
    except WaveError as error:
        raise EyeError(str(error)) from error
