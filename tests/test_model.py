# ----------------------------------------------------------------------
# test_model.py   Cursors, pattern eyes, codes and the model's choice
# ----------------------------------------------------------------------

import itertools
import re

import numpy as np
import pytest

from kiebitz.corner import printed_figures
from kiebitz.model import (PRE_CURSORS, Blocks, Choice, ModelError, choose, codes_for, cursors_at, pattern_eye,
                           pattern_samples, peak_distortion_eye, report, residual_isi)

UI   = 62.5e-12
H0   = 0.100
H1   = 0.030
STEP = 2.5e-3


def with_pre_cursors(*values):
    """Cursor array c[-PRE_CURSORS ..] from c[0] on, pre-cursors zero."""
    return np.array([0.0] * PRE_CURSORS + list(values))


def hand_margins(h0, h1, threshold_up, threshold_lo, spread=0.0):
    """Margins of the two conditions for levels +-h0 +-h1, less a spread."""
    margin_up = min(h0 + h1 - threshold_up, threshold_up - (-h0 + h1)) - spread
    margin_lo = min(h0 - h1 - threshold_lo, threshold_lo - (-h0 - h1)) - spread
    return margin_up, margin_lo


def brute_force_eye(cursors, threshold_up, threshold_lo):
    """Inner eye over every symbol pattern the cursors can see."""
    offsets = np.arange(-PRE_CURSORS, len(cursors) - PRE_CURSORS)
    margins = {"up": np.inf, "lo": np.inf}
    for pattern in itertools.product((-1, 1), repeat=len(cursors)):
        symbols = dict(zip(offsets, pattern))      # b[k - n] by n
        sample = sum(value * symbols[offset] for offset, value in zip(offsets, cursors))
        condition, threshold = ("up", threshold_up) if symbols[1] > 0 else ("lo", threshold_lo)
        margin = sample - threshold if symbols[0] > 0 else threshold - sample
        margins[condition] = min(margins[condition], margin)
    return 2 * min(margins.values())


# ----------------------------------------------------------------------
# Cursors
# ----------------------------------------------------------------------

def test_cursors_at_ramp():
    time = np.arange(0, 3001) * 0.25e-12
    cursors = cursors_at(time, 2.0 * time, 200e-12, UI, post=4)
    expected = 2.0 * (200e-12 + UI * np.arange(-PRE_CURSORS, 5))
    assert cursors.size == PRE_CURSORS + 5
    assert cursors == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("instant, post", [
    (100e-12, 4),     # second pre-cursor before the response
    (200e-12, 9),     # last post-cursor after it
])
def test_cursors_at_outside_response(instant, post):
    time = np.arange(0, 3001) * 0.25e-12
    with pytest.raises(ModelError, match="does not span"):
        cursors_at(time, np.ones_like(time), instant, UI, post)


# ----------------------------------------------------------------------
# Pattern samples
# ----------------------------------------------------------------------

CURSORS = np.array([0.004, -0.011, H0, H1, -0.007, 0.002])


def test_pattern_samples_single_symbol():
    symbols = np.zeros(16)
    symbols[6] = 1.0
    samples = pattern_samples(CURSORS, symbols)
    expected = np.zeros(16)
    expected[6 - PRE_CURSORS:6 - PRE_CURSORS + CURSORS.size] = CURSORS
    assert samples == pytest.approx(expected, abs=1e-15)


def test_pattern_samples_against_convolution():
    symbols = 2.0 * np.random.default_rng(7).integers(0, 2, 41) - 1
    period = symbols.size
    samples = pattern_samples(CURSORS, symbols)

    # circular convolution term by term
    direct = [sum(value * symbols[(k - n) % period] for n, value in enumerate(CURSORS, start=-PRE_CURSORS))
              for k in range(period)]
    assert samples == pytest.approx(direct, abs=1e-12)

    # linear convolution of three periods, middle period kept
    linear = np.convolve(np.tile(symbols, 3), CURSORS)
    assert samples == pytest.approx(linear[period + PRE_CURSORS:2 * period + PRE_CURSORS], abs=1e-12)


# ----------------------------------------------------------------------
# Pattern eye
# ----------------------------------------------------------------------

# h1 = 31.2 mV sits 1.2 mV off its code (12 steps of 2.5 mV), so both
# conditions lose 1.2 mV of their h0 margin.
def test_pattern_eye_main_and_first_post():
    h1 = 0.0312
    code = codes_for(H0, h1, STEP, STEP)["even_up"]
    assert code == 12
    thresholds = (code * STEP, -code * STEP)
    margin_up, margin_lo = hand_margins(H0, h1, *thresholds)
    assert margin_up == pytest.approx(0.0988) and margin_lo == pytest.approx(0.0988)
    assert pattern_eye(with_pre_cursors(H0, h1), thresholds) == pytest.approx(2 * min(margin_up, margin_lo), abs=1e-12)


@pytest.mark.parametrize("code_up, code_lo", [(13, -12), (11, -12), (12, -13), (12, -11)])
def test_pattern_eye_threshold_one_step_off(code_up, code_lo):
    cursors = with_pre_cursors(H0, H1)
    ideal = pattern_eye(cursors, (H1, -H1))
    assert ideal == pytest.approx(2 * H0, abs=1e-12)
    assert pattern_eye(cursors, (code_up * STEP, code_lo * STEP)) == pytest.approx(2 * (H0 - STEP), abs=1e-12)


def test_pattern_eye_thresholds_swapped():
    eye = pattern_eye(with_pre_cursors(H0, H1), (-H1, H1))
    assert eye == pytest.approx(2 * (H0 - 2 * H1), abs=1e-12)


# ----------------------------------------------------------------------
# Peak-distortion eye
# ----------------------------------------------------------------------

# c[-1] = -6 mV and h2 = 4 mV spread every level by 10 mV.
PD_CURSORS = np.array([0.0, -0.006, H0, H1, 0.004])
PD_SPREAD  = 0.010


def test_peak_distortion_eye_by_hand():
    eye = peak_distortion_eye(PD_CURSORS, (H1, -H1))
    assert eye == pytest.approx(2 * (H0 - PD_SPREAD), abs=1e-12)
    assert eye == pytest.approx(brute_force_eye(PD_CURSORS, H1, -H1), abs=1e-12)

    # PRBS7 holds every 4-bit window, so its eye is the worst case too
    assert pattern_eye(PD_CURSORS, (H1, -H1)) == pytest.approx(eye, abs=1e-12)


# The up margin is the smaller one in the first case, the lo margin in
# the second, and the two answers differ.
@pytest.mark.parametrize("threshold_up, threshold_lo, smaller, height", [
    (H1 + 0.004, -H1 - 0.001, "up", 2 * (H0 - PD_SPREAD - 0.004)),
    (H1 + 0.002, -H1 - 0.006, "lo", 2 * (H0 - PD_SPREAD - 0.006)),
    (H1 - 0.005, -H1 + 0.003, "up", 2 * (H0 - PD_SPREAD - 0.005)),
    (H1 - 0.001, -H1 + 0.007, "lo", 2 * (H0 - PD_SPREAD - 0.007)),
])
def test_peak_distortion_eye_unequal_margins(threshold_up, threshold_lo, smaller, height):
    margin_up, margin_lo = hand_margins(H0, H1, threshold_up, threshold_lo, PD_SPREAD)
    assert (margin_up < margin_lo) == (smaller == "up")
    eye = peak_distortion_eye(PD_CURSORS, (threshold_up, threshold_lo))
    assert eye == pytest.approx(height, abs=1e-12)
    assert eye == pytest.approx(brute_force_eye(PD_CURSORS, threshold_up, threshold_lo), abs=1e-12)


def test_peak_distortion_eye_negative_cursors():
    cursors = np.array([0.003, 0.0, H0, -0.025, -0.005, 0.0])
    eye = peak_distortion_eye(cursors, (-0.025, 0.025))
    assert eye == pytest.approx(2 * (H0 - 0.008), abs=1e-12)
    assert eye == pytest.approx(brute_force_eye(cursors, -0.025, 0.025), abs=1e-12)


# ----------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("h0, h1, step_data, step_err, h1_code, err_code", [
    (0.100,  0.0312, 2.5e-3, 2.5e-3,   12,   52),     # 12.48 and 52.48 round down
    (0.100,  0.0313, 2.5e-3, 2.0e-3,   13,   66),     # 12.52 and 65.65 round up
    (0.100, -0.0313, 2.5e-3, 2.0e-3,  -13,   34),     # negative h1, err at 34.35
    (0.400,  0.2000, 2.5e-3, 2.5e-3,   63,  127),
    (-0.400, -0.2000, 2.5e-3, 2.5e-3, -63, -127),
    (0.100,  0.1570, 2.5e-3, 2.5e-3,   63,  103),     # 62.8 rounds to the limit
])
def test_codes_for(h0, h1, step_data, step_err, h1_code, err_code):
    codes = codes_for(h0, h1, step_data, step_err)
    assert codes == {"even_up": h1_code, "even_lo": -h1_code, "odd_up": h1_code, "odd_lo": -h1_code,
                     "err": err_code}
    assert all(type(value) is int for value in codes.values())


@pytest.mark.parametrize("step_data, step_err", [(0.0, 2.5e-3), (-2.5e-3, 2.5e-3), (2.5e-3, 0.0), (2.5e-3, -1e-3)])
def test_codes_for_step_not_positive(step_data, step_err):
    with pytest.raises(ModelError, match="not positive"):
        codes_for(H0, H1, step_data, step_err)


# ----------------------------------------------------------------------
# Choice of instant and codes
# ----------------------------------------------------------------------

PEAK   = 20e-12
MAIN   = 0.100
GRID   = 0.25e-12


def raised_cosine(time, centre):
    phase = np.clip((time - centre) / UI, -1, 1)
    return 0.5 * (1 + np.cos(np.pi * phase))


def synthetic_pulse(post_cursor):
    """Raised-cosine main cursor and a post-cursor one UI later, nothing else."""
    time = np.arange(-1000, 10001) * GRID
    return time, MAIN * raised_cosine(time, PEAK) + post_cursor * raised_cosine(time, PEAK + UI)


# Away from the peak the main cursor leaks into c[-1] or h1, so with h1
# on a code the eye is widest at the peak. The sweep runs on a 1 ps grid
# offset from the peak by a quarter picosecond.
@pytest.mark.parametrize("post_cursor, h1_code, err_code", [(0.030, 12, 65), (-0.030, -12, 35)])
def test_choose_synthetic_pulse(post_cursor, h1_code, err_code):
    time, response = synthetic_pulse(post_cursor)
    blocks = Blocks(clock_delay=180e-12, ck0_delay=170e-12, step_data=2.5e-3, step_err=2.0e-3,
                    data_reach=0.157, err_reach=0.254)
    choice = choose(time, response, blocks, UI)

    assert abs(choice.instant - PEAK) <= 1e-12
    assert choice.h0 == pytest.approx(MAIN, abs=1e-4)
    assert choice.h1 == pytest.approx(post_cursor, abs=1e-4)
    assert choice.codes == {"even_up": h1_code, "even_lo": -h1_code, "odd_up": h1_code, "odd_lo": -h1_code,
                            "err": err_code}
    assert choice.threshold_up == pytest.approx(h1_code * 2.5e-3)
    assert choice.threshold_lo == pytest.approx(-h1_code * 2.5e-3)
    assert choice.cursors.size == PRE_CURSORS + 25

    assert choice.model_eye == pytest.approx(2 * MAIN, abs=1e-4)
    assert choice.peak_distortion_eye == pytest.approx(choice.model_eye, abs=1e-4)


@pytest.mark.parametrize("clock_delay, phase", [
    (5e-12,   15e-12),
    (180e-12, 90e-12),     # instant less delay is negative
    (300e-12, 95e-12),     # delay beyond two UI
])
def test_choose_bench_clock_phase(clock_delay, phase):
    time, response = synthetic_pulse(0.030)
    blocks = Blocks(clock_delay=clock_delay, ck0_delay=0.0, step_data=2.5e-3, step_err=2.0e-3,
                    data_reach=0.157, err_reach=0.254)
    choice = choose(time, response, blocks, UI)
    assert choice.bench_clock_phase == pytest.approx((choice.instant - clock_delay) % (2 * UI), abs=1e-18)
    assert choice.bench_clock_phase == pytest.approx(phase, abs=1e-12)
    assert 0 <= choice.bench_clock_phase < 2 * UI


def test_choose_short_response():
    time, response = synthetic_pulse(0.030)
    keep = time < PEAK + 10 * UI
    blocks = Blocks(clock_delay=0.0, ck0_delay=0.0, step_data=2.5e-3, step_err=2.0e-3,
                    data_reach=0.157, err_reach=0.254)
    with pytest.raises(ModelError, match="does not span"):
        choose(time[keep], response[keep], blocks, UI)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def test_residual_isi_by_hand():
    cursors = [0.002, -0.004, 0.100, -0.030, 0.010, -0.003]
    assert residual_isi(cursors) == pytest.approx(0.019)
    assert residual_isi([-value for value in cursors]) == pytest.approx(0.019)


def test_residual_isi_needs_h0_and_h1():
    with pytest.raises(ModelError, match="no h0 and h1"):
        residual_isi([0.001, 0.002, 0.1])


def test_report_lines():
    blocks = Blocks(clock_delay=180e-12, ck0_delay=172.5e-12, step_data=2.5e-3, step_err=2.0e-3,
                    data_reach=0.157, err_reach=0.254)
    codes = {"even_up": -12, "even_lo": 12, "odd_up": -12, "odd_lo": 12, "err": 35}
    cursors = with_pre_cursors(0.1, -0.0305, 0.004)
    choice = Choice(np.float64(20.25e-12), np.float64(90.25e-12), cursors[2], cursors[3], codes, -0.030, 0.030,
                    0.199, 0.1985, cursors)
    text = report(choice, blocks)

    lines = text.splitlines()
    assert len(lines) == 17
    for line in lines:
        assert re.fullmatch(r"[a-z0-9_]+ = -?\d+(\.\d+)?", line), line

    figures = printed_figures(text)
    assert figures == pytest.approx({
        "clock_delay_ps": 180.0, "aperture_ps": 7.5, "step_data_mv": 2.5, "step_err_mv": 2.0,
        "data_reach_mv": 157.0, "err_reach_mv": 254.0,
        "model_instant_ps": 20.25, "bench_clock_phase_ps": 90.25, "h0_mv": 100.0, "h1_mv": -30.5,
        "h2_mv": cursors[4] * 1e3, "h1_ratio": -0.305, "residual_isi_mv": residual_isi(cursors) * 1e3,
        "h1_code": -12, "err_code": 35, "model_inner_eye_mv": 199.0, "model_pd_eye_mv": 198.5}, abs=1e-3)
    assert "h1_code = -12" in lines and "err_code = 35" in lines
