# ----------------------------------------------------------------------
# model.py   Peak-distortion and pattern eyes of the lane
# ----------------------------------------------------------------------
"""Lane model built on the pulse response at the CTLE output.

With cursors c[n] = p(t_s + n T) of the one-UI pulse response p and
symbols b in {-1, +1}, the CTLE output at bit k's sampling instant is

    y[k] = sum_n c[n] b[k - n]

The up slicer decides against code_up x step and the low slicer against
code_lo x step, chosen by the previous decision. The model reads its
eyes at the lane's instant and against those code thresholds, never an
exact h1.
"""

import dataclasses

import numpy as np

from . import eye, prbs

DATA_CODE_LIMIT = 63
ERR_CODE_LIMIT = 127
PRE_CURSORS = 2


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Blocks:
    """Figures of the block simulations at one corner, in seconds and volts."""

    clock_delay: float      # bench clock crossing to the slicers' sampling instant
    ck0_delay: float        # bench clock crossing to ck0 at the slicers
    step_data: float        # data DAC step, input-referred
    step_err: float         # error DAC step, input-referred
    data_reach: float       # data DAC threshold at code 63, the smaller sign
    err_reach: float        # error DAC threshold at code 127, the smaller sign

    @property
    def aperture(self):
        """Sampling instant less the ck0 crossing at the slicer."""
        return self.clock_delay - self.ck0_delay


@dataclasses.dataclass
class Choice:
    instant: float              # sampling instant after the bit's launch
    bench_clock_phase: float    # bench clock crossing after an even bit's launch
    h0: float
    h1: float
    codes: dict
    threshold_up: float
    threshold_lo: float
    model_eye: float            # pattern eye, PRBS7
    peak_distortion_eye: float  # worst case over every pattern
    cursors: np.ndarray


def cursors_at(time, response, instant, ui, post):
    """c[-PRE_CURSORS .. post] of the pulse response at `instant`."""
    points = instant + ui * np.arange(-PRE_CURSORS, post + 1)
    if points[0] < time[0] or points[-1] > time[-1]:
        raise ModelError("the pulse response does not span the cursors asked for")
    return np.interp(points, time, response)


def codes_for(h0, h1, step_data, step_err):
    """Nominal codes: thresholds at +-h1, error slicer at dLev + h1."""
    if step_data <= 0 or step_err <= 0:
        raise ModelError("a DAC step is not positive")
    h1_code = int(np.clip(np.rint(h1 / step_data), -DATA_CODE_LIMIT, DATA_CODE_LIMIT))
    err_code = int(np.clip(np.rint((h0 + h1) / step_err), -ERR_CODE_LIMIT, ERR_CODE_LIMIT))
    return {"even_up": h1_code, "even_lo": -h1_code, "odd_up": h1_code, "odd_lo": -h1_code, "err": err_code}


def pattern_samples(cursors, symbols):
    """y[k] over one period of a repeating pattern (circular convolution)."""
    period = len(symbols)
    samples = np.zeros(period)
    for n, value in enumerate(cursors, start=-PRE_CURSORS):
        samples += value * np.roll(symbols, n)
    return samples


def pattern_eye(cursors, thresholds):
    bits = prbs.prbs7(127)
    symbols = 2.0 * bits - 1.0
    samples = pattern_samples(cursors, symbols)
    # one wrapped bit gives the first sample its previous bit
    wrapped_samples = np.concatenate([samples[-1:], samples])
    wrapped_bits = np.concatenate([bits[-1:], bits])
    return eye.inner_eye(wrapped_samples, wrapped_bits, *thresholds).height


def peak_distortion_eye(cursors, thresholds):
    """Worst-case inner eye: every cursor but h0 and h1 at its worst sign."""
    h0, h1 = cursors[PRE_CURSORS], cursors[PRE_CURSORS + 1]
    spread = np.sum(np.abs(cursors)) - abs(h0) - abs(h1)
    up, lo = thresholds
    margin_up = min(h0 + h1 - up, up - (-h0 + h1)) - spread
    margin_lo = min(h0 - h1 - lo, lo - (-h0 - h1)) - spread
    return 2 * min(margin_up, margin_lo)


def choose(time, response, blocks, ui, post=24, step=1e-12):
    """Sampling instant and codes that open the model's pattern eye most."""
    peak = time[int(np.argmax(response))]
    best = None
    count = int(ui / 2 / step)
    for instant in peak + step * np.arange(-count, count + 1):
        cursors = cursors_at(time, response, instant, ui, post)
        h0, h1 = cursors[PRE_CURSORS], cursors[PRE_CURSORS + 1]
        codes = codes_for(h0, h1, blocks.step_data, blocks.step_err)
        thresholds = (codes["even_up"] * blocks.step_data, codes["even_lo"] * blocks.step_data)
        height = pattern_eye(cursors, thresholds)
        if best is None or height > best[0]:
            best = (height, instant, cursors, codes, thresholds)
    if best is None:
        raise ModelError("no sampling instant was tried")
    height, instant, cursors, codes, thresholds = best
    phase = (instant - blocks.clock_delay) % (2 * ui)
    return Choice(instant, phase, cursors[PRE_CURSORS], cursors[PRE_CURSORS + 1], codes, thresholds[0],
                  thresholds[1], height, peak_distortion_eye(cursors, thresholds), cursors)


def residual_isi(cursors):
    """Sum of |c| over every cursor but h0 and h1, which the DFE leaves in the eye."""
    cursors = np.asarray(cursors, dtype=float)
    if cursors.size < PRE_CURSORS + 2:
        raise ModelError(f"{cursors.size} cursors hold no h0 and h1")
    return float(np.sum(np.abs(cursors)) - abs(cursors[PRE_CURSORS]) - abs(cursors[PRE_CURSORS + 1]))


def report(choice, blocks):
    """Model figures as 'name = number' lines."""
    lines = [
        ("clock_delay_ps", blocks.clock_delay * 1e12),
        ("aperture_ps", blocks.aperture * 1e12),
        ("step_data_mv", blocks.step_data * 1e3),
        ("step_err_mv", blocks.step_err * 1e3),
        ("data_reach_mv", blocks.data_reach * 1e3),
        ("err_reach_mv", blocks.err_reach * 1e3),
        ("model_instant_ps", choice.instant * 1e12),
        ("bench_clock_phase_ps", choice.bench_clock_phase * 1e12),
        ("h0_mv", choice.h0 * 1e3),
        ("h1_mv", choice.h1 * 1e3),
        ("h2_mv", choice.cursors[PRE_CURSORS + 2] * 1e3),
        ("h1_ratio", choice.h1 / choice.h0),
        ("residual_isi_mv", residual_isi(choice.cursors) * 1e3),
        ("h1_code", choice.codes["even_up"]),
        ("err_code", choice.codes["err"]),
        ("model_inner_eye_mv", choice.model_eye * 1e3),
        ("model_pd_eye_mv", choice.peak_distortion_eye * 1e3),
    ]
    return "\n".join(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}"
                     for name, value in lines)
