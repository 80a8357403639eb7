# ----------------------------------------------------------------------
# test_pulse.py   Cursors of a pulse response
# ----------------------------------------------------------------------

import numpy as np
import pytest

from kiebitz.pulse import PulseError, cursors

UI       = 62.5e-12
START    = 150.3e-12
ORDER    = 6
TAU      = 15e-12
H0       = 0.120
BASELINE = 0.015
T_PEAK   = START + ORDER * TAU


def pulse(t):
    """Gamma-shaped pulse starting at START, peak H0 at START + ORDER * TAU."""
    x = np.maximum(np.asarray(t, dtype=float) - START, 0.0) / (ORDER * TAU)
    return H0 * x ** ORDER * np.exp(ORDER * (1 - x))


def record(start=0.0, stop=800e-12, step=1e-12):
    t = np.arange(start, stop, step)
    return t, BASELINE + pulse(t)


def test_cursors_of_a_known_pulse():
    t, v = record()
    result = cursors(t, v, UI, count_pre=1, count_post=3)
    assert result.t_main == pytest.approx(T_PEAK, abs=0.02e-12)
    assert result.h0 == pytest.approx(H0, abs=1e-5)
    assert result.baseline == pytest.approx(BASELINE, abs=1e-9)
    assert result.pre == pytest.approx(pulse(T_PEAK - UI * np.array([1])), abs=1e-5)
    assert result.post == pytest.approx(pulse(T_PEAK + UI * np.array([1, 2, 3])), abs=1e-5)
    assert result.pre[0] < 0.3 * H0 < result.post[0]


def test_given_main_cursor():
    t, v = record()
    t_main = T_PEAK + 10e-12
    result = cursors(t, v, UI, count_pre=2, count_post=1, t_main=t_main)
    assert result.t_main == t_main
    assert result.h0 == pytest.approx(float(pulse(t_main)), abs=1e-5)
    assert result.pre == pytest.approx(pulse(t_main - UI * np.array([1, 2])), abs=1e-5)
    assert result.post == pytest.approx(pulse(t_main + UI * np.array([1])), abs=1e-5)


def test_no_clear_peak():
    t = np.arange(0, 800e-12, 0.5e-12)
    with pytest.raises(PulseError, match="no clear peak"):
        cursors(t, np.full(t.size, BASELINE), UI)
    with pytest.raises(PulseError, match="no clear peak"):
        cursors(t, BASELINE + 0.1 * np.clip((t - 200e-12) / 20e-12, 0, 1), UI)
    with pytest.raises(PulseError, match="no clear peak"):
        cursors(t, BASELINE + 0.05 * pulse(t) - 2 * pulse(t - 150e-12), UI)


def test_record_too_short():
    t, v = record(start=100e-12)
    assert cursors(t, v, UI, count_pre=1).pre == pytest.approx(pulse(T_PEAK - UI * np.array([1])), abs=2e-4)
    with pytest.raises(PulseError, match="one UI of baseline"):
        cursors(t, v, UI, count_pre=2)
    t, v = record(stop=400e-12)
    with pytest.raises(PulseError, match="cursors need"):
        cursors(t, v, UI, count_post=3)
