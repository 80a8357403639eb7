# ----------------------------------------------------------------------
# pulse.py   Cursors of a pulse response
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from kiebitz.waves import WaveError, waveform


class PulseError(Exception):
    pass


@dataclass(frozen=True)
class Cursors:
    t_main:   float
    h0:       float
    pre:      list = field(default_factory=list)
    post:     list = field(default_factory=list)
    baseline: float = 0.0


def peak(t, v):
    """Vertex of the parabola through the highest sample and its two neighbours."""
    index = int(np.argmax(v))
    if index == 0 or index == t.size - 1:
        raise PulseError(f"the pulse peaks at the end of the record ({t[index]:.6g} s)")
    span = t[index + 1] - t[index - 1]
    square, linear, constant = np.polyfit((t[index - 1:index + 2] - t[index]) / span, v[index - 1:index + 2], 2)
    if not square < 0:
        return float(t[index]), float(v[index])
    return float(t[index] - linear / (2 * square) * span), float(constant - linear ** 2 / (4 * square))


def cursors(t, v, ui, count_pre=1, count_post=3, t_main=None):
    """Main cursor and its neighbours at whole UI, baseline removed.

    The baseline is the mean over the record's first UI, which must end
    before the earliest precursor. The main cursor is at the peak unless
    t_main is given. pre and post run outward from the main cursor, so
    pre[0] is h-1 and post[0] is h1.
    """
    try:
        t, v = waveform(t, v)
    except WaveError as error:
        raise PulseError(str(error)) from error
    if not ui > 0:
        raise PulseError(f"ui must be positive, got {ui!r}")
    if count_pre < 0 or count_post < 0:
        raise PulseError("cursor counts must not be negative")

    # baseline
    if t[-1] - t[0] <= ui:
        raise PulseError("the record is shorter than one UI")
    quiet = t <= t[0] + ui
    baseline = float(np.mean(v[quiet])) if np.count_nonzero(quiet) > 1 else float(v[0])
    response = v - baseline

    # main cursor
    if not np.max(response) > 0:
        raise PulseError(f"no clear peak: nothing rises above the baseline of {baseline:.6g}")
    t_peak, h_peak = peak(t, response)
    far = np.abs(t - t_peak) >= ui
    if np.any(np.abs(response[far]) >= h_peak):
        raise PulseError(f"no clear peak: the response reaches {np.max(np.abs(response[far])):.6g} "
                         f"a UI or more away from its peak of {h_peak:.6g}")
    if t_main is None:
        t_main = t_peak

    # cursors
    earliest = t_main - count_pre * ui
    latest = t_main + count_post * ui
    if earliest - ui < t[0] or latest > t[-1]:
        raise PulseError(f"cursors need the record over [{earliest - ui:.6g}, {latest:.6g}] "
                         f"(one UI of baseline first), it covers [{t[0]:.6g}, {t[-1]:.6g}]")
    h0 = h_peak if t_main == t_peak else float(np.interp(t_main, t, response))
    pre = [float(np.interp(t_main - k * ui, t, response)) for k in range(1, count_pre + 1)]
    post = [float(np.interp(t_main + k * ui, t, response)) for k in range(1, count_post + 1)]
    return Cursors(float(t_main), float(h0), pre, post, baseline)
