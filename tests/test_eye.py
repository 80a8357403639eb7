# ----------------------------------------------------------------------
# test_eye.py   Sampling, inner eye, eye width and averages
# ----------------------------------------------------------------------

import numpy as np
import pytest

from kiebitz.eye import EyeError, eye_width, inner_eye, mean_over, sample
from kiebitz.prbs import prbs7

UI   = 62.5e-12
STEP = 0.5e-12
H0   = 0.100
H1   = 0.030
H2   = 0.008


def lane_waveform(pattern, cursors, t_first=1e-9):
    """Piecewise-linear waveform through sum_j cursors[j] * a[k - j] at each instant.

    a = 2 * bit - 1, with zeros sent ahead of the pattern.
    """
    symbols = 2 * np.asarray(pattern) - 1
    levels = sum(cursor * np.concatenate((-np.ones(shift), symbols[:symbols.size - shift]))
                 for shift, cursor in enumerate(cursors))
    instants = t_first + UI * np.arange(symbols.size)
    t = np.arange(round((instants[-1] - instants[0]) / STEP) + 1) * STEP + instants[0]
    return t, np.interp(t, instants, levels), instants


def test_sample():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 3.0])
    assert sample(t, v, [0.5e-9, 1.5e-9]) == pytest.approx([0.5, 2.0])
    assert sample(t, v, 2e-9) == pytest.approx(3.0)
    with pytest.raises(EyeError, match="outside"):
        sample(t, v, [1e-9, 2.1e-9])
    with pytest.raises(EyeError, match="shape"):
        sample(t, v[:2], [1e-9])


# ----------------------------------------------------------------------
# Inner eye
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def pattern_samples():
    pattern = prbs7(130)
    t, v, instants = lane_waveform(pattern, (H0, H1, H2))
    return pattern, sample(t, v, instants)


def test_inner_eye_ideal_thresholds(pattern_samples):
    pattern, samples = pattern_samples
    eye = inner_eye(samples, pattern, H1, -H1)
    assert eye.margin_up == pytest.approx(H0 - H2, abs=1e-6)
    assert eye.margin_lo == pytest.approx(H0 - H2, abs=1e-6)
    assert eye.height == pytest.approx(2 * (H0 - H2), abs=1e-6)
    assert eye.count_up == np.count_nonzero(pattern[:-1])
    assert eye.count_up + eye.count_lo == pattern.size - 1


# One DAC step (3 mV) off the ideal h1, on either slicer and either side.
# The slicer that is off loses one step of margin and the other loses none.
@pytest.mark.parametrize("threshold_up, threshold_lo, off", [
    (H1 + 0.003, -H1, "up"),
    (H1, -H1 - 0.003, "lo"),
    (H1 - 0.003, -H1, "up"),
    (H1, -H1 + 0.003, "lo"),
])
def test_inner_eye_threshold_one_step_off(pattern_samples, threshold_up, threshold_lo, off):
    pattern, samples = pattern_samples
    ideal = inner_eye(samples, pattern, H1, -H1)
    eye = inner_eye(samples, pattern, threshold_up, threshold_lo)
    losses = {"up": ideal.margin_up - eye.margin_up, "lo": ideal.margin_lo - eye.margin_lo}
    assert losses[off] == pytest.approx(0.003, abs=1e-4)
    assert losses["lo" if off == "up" else "up"] == pytest.approx(0.0, abs=1e-4)
    assert eye.height == pytest.approx(2 * (H0 - H2 - 0.003), abs=2e-4)


@pytest.mark.parametrize("threshold_up, threshold_lo, height", [
    (H1 + 0.005, -H1 - 0.002, 2 * (H0 - H2 - 0.005)),
    (H1 + 0.002, -H1 - 0.005, 2 * (H0 - H2 - 0.005)),
    (0.150, -H1, 2 * (H0 + H1 - H2 - 0.150)),
])
def test_inner_eye_takes_smaller_margin(pattern_samples, threshold_up, threshold_lo, height):
    pattern, samples = pattern_samples
    eye = inner_eye(samples, pattern, threshold_up, threshold_lo)
    assert eye.height == pytest.approx(height, abs=1e-6)
    assert eye.height == pytest.approx(2 * min(eye.margin_up, eye.margin_lo))


def test_inner_eye_bad_input(pattern_samples):
    pattern, samples = pattern_samples
    with pytest.raises(EyeError, match="samples against"):
        inner_eye(samples[:-1], pattern, H1, -H1)
    with pytest.raises(EyeError, match="lo condition has no sample"):
        inner_eye(np.ones(20), np.r_[np.ones(19, dtype=int), 0], H1, -H1)
    with pytest.raises(EyeError, match="up condition has 0 ones"):
        inner_eye(np.ones(20), np.arange(20) % 2, H1, -H1)
    with pytest.raises(EyeError, match="0 or 1"):
        inner_eye(samples, 2 * pattern, H1, -H1)


# ----------------------------------------------------------------------
# Eye width
# ----------------------------------------------------------------------

# Levels h0*a[k] + h1*a[k-1] joined by straight lines open each
# conditional eye over 1 - |offset| / (2 h0) UI, where offset is its
# threshold's distance from +-h1, as long as |offset| stays below h0 - h1.
@pytest.mark.parametrize("offset_up, offset_lo, width", [
    (0.030, 0.010, 1 - 0.030 / (2 * H0)),
    (0.010, -0.020, 1 - 0.020 / (2 * H0)),
    (-0.006, 0.0, 1 - 0.006 / (2 * H0)),
    (0.110, 0.0, 0.0),
])
def test_eye_width(offset_up, offset_lo, width):
    pattern = prbs7(130)
    t, v, instants = lane_waveform(pattern, (H0, H1))
    measured = eye_width(t, v, instants[1], UI, pattern[1:-1], H1 + offset_up, -H1 + offset_lo)
    assert measured == pytest.approx(width, abs=1e-3)


def test_eye_width_needs_half_ui_around():
    pattern = prbs7(130)
    t, v, instants = lane_waveform(pattern, (H0, H1))
    with pytest.raises(EyeError, match="sweep needs"):
        eye_width(t, v, instants[0], UI, pattern[:-1], H1, -H1)


# ----------------------------------------------------------------------
# Mean over a window
# ----------------------------------------------------------------------

def test_mean_over():
    t = np.linspace(0, 2e-9, 4001)
    v = 0.004 + 0.1 * np.sin(2 * np.pi * 8e9 * t)
    assert mean_over(t, v, 0.25e-9, 1.75e-9) == pytest.approx(0.004, abs=1e-6)
    with pytest.raises(EyeError, match="outside"):
        mean_over(t, v, -1e-9, 1e-9)
