# ----------------------------------------------------------------------
# test_lanemodel.py   Case files, DACs, decisions and timing of the lane model
# ----------------------------------------------------------------------

import json
import math
import pathlib
import statistics
import time

import numpy as np
import pytest

from kiebitz.lanemodel import SLICERS, Case, Dac, LaneModel, LaneModelError
from kiebitz.prbs import prbs7, prbs31

CASES     = pathlib.Path(__file__).parent / "cases"
SYNTHETIC = CASES / "lane_synthetic.json"
UI        = 62.5e-12
WORD      = 8 * UI
LATENCY   = 1.0e-9
SETTLE    = 8.0e-9
FIRST     = 20e-9
STEP      = 0.0024                # synthetic DAC step


def case_data(**changes):
    data = json.loads(SYNTHETIC.read_text())
    data.update(changes)
    return data


def make_case(**changes):
    return Case.from_dict(case_data(**changes))


def silent_case(**changes):
    """The synthetic case without noise."""
    return make_case(ctle_noise_v_rms=0.0, slicer_noise_v_rms=0.0, **changes)


def all_codes(data=0, err=0, **named):
    codes = {slicer: data for slicer in SLICERS}
    codes["err"] = err
    codes.update(named)
    return codes


def read_words(model, count, first=FIRST):
    return [model.word(first + index * WORD) for index in range(count)]


def data_stream(words):
    return np.array([(dout >> j) & 1 for dout, _ in words for j in range(8)])


def error_stream(words):
    return np.array([(eout >> i) & 1 for _, eout in words for i in range(4)])


def bit_instant(bit, alignment=0, latency=LATENCY, first=FIRST):
    """Instant of stream bit `bit` as the word timing defines it, from the first word's."""
    word, j = divmod(bit, 8)
    return first + word * WORD - latency - (7 - j + 2 * alignment) * UI


# ----------------------------------------------------------------------
# Threshold DACs
# ----------------------------------------------------------------------

DATA_TRIPS = {-63: -0.152, -16: -0.039, 16: 0.040, 63: 0.153}
ERR_TRIPS  = {-127: -0.317, -64: -0.151, 64: 0.152, 127: 0.318}


@pytest.mark.parametrize("code, expected", [
    (-63, -0.152),
    (-16, -0.039),
    (16, 0.040),
    (63, 0.153),
    (0, 0.0005),                                    # mean of the trips at +-16
    (8, 0.02025),
    (-8, -0.01925),
    (-40, -0.039 + (24 / 47) * (-0.152 + 0.039)),
    (40, 0.040 + (24 / 47) * (0.153 - 0.040)),
])
def test_data_dac_threshold(code, expected):
    dac = Dac(DATA_TRIPS, 63, 16)
    assert dac.threshold(code) == pytest.approx(expected, abs=1e-12)
    assert dac.offset == pytest.approx(0.0005, abs=1e-12)


@pytest.mark.parametrize("code, expected", [
    (-127, -0.317),
    (64, 0.152),
    (0, 0.0005),
    (32, (0.0005 + 0.152) / 2),
    (-100, -0.151 + (36 / 63) * (-0.317 + 0.151)),
])
def test_err_dac_threshold(code, expected):
    assert Dac(ERR_TRIPS, 127, 64).threshold(code) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("trips, limit, code", [
    (DATA_TRIPS, 63, 64),
    (DATA_TRIPS, 63, -64),
    (ERR_TRIPS, 127, 128),
    (ERR_TRIPS, 127, -128),
])
def test_dac_code_beyond_range(trips, limit, code):
    with pytest.raises(LaneModelError, match="beyond"):
        Dac(trips, limit, 16 if limit == 63 else 64).threshold(code)


def test_dac_code_at_inverts_threshold():
    dac = Dac(DATA_TRIPS, 63, 16)
    for code in (-63, -40, -16, -3.5, 0, 7.25, 16, 50, 63):
        assert dac.code_at(dac.threshold(code)) == pytest.approx(code, abs=1e-9)
    with pytest.raises(LaneModelError, match="cannot reach"):
        dac.code_at(0.160)
    with pytest.raises(LaneModelError, match="cannot reach"):
        dac.code_at(-0.160)


def test_dac_trips_must_rise():
    with pytest.raises(LaneModelError, match="do not rise"):
        Dac({-63: -0.152, -16: 0.045, 16: 0.040, 63: 0.153}, 63, 16)
    with pytest.raises(LaneModelError, match="from -63 to -16"):
        Dac({-63: -0.030, -16: -0.039, 16: 0.040, 63: 0.153}, 63, 16)
    with pytest.raises(LaneModelError, match="from 16 to 63"):
        Dac({-63: -0.152, -16: -0.039, 16: 0.040, 63: 0.040}, 63, 16)


# ----------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------

def open_eye_codes(case):
    h1 = round(case.h1 / STEP)
    return all_codes(even_up=h1, even_lo=-h1, odd_up=h1, odd_lo=-h1, err=0)


def pattern_start(far_end_time, alignment):
    bit = 0
    while bit_instant(bit, alignment) < far_end_time:
        bit += 1
    return bit


@pytest.mark.parametrize("kind, pattern", [("prbs7", prbs7), ("prbs31", prbs31)])
@pytest.mark.parametrize("alignment", [0, 1, 3])
def test_pattern_comes_back(kind, pattern, alignment):
    case = silent_case()
    model = LaneModel(case, alignment=alignment)
    model.set_codes(0.0, open_eye_codes(case), False)
    far_end_time = 25.03e-9
    model.set_far_end(far_end_time, kind)
    stream = data_stream(read_words(model, 120))

    start = pattern_start(far_end_time, alignment)
    assert start - pattern_start(far_end_time, 0) == 2 * alignment
    assert model.instant(start) >= far_end_time > model.instant(start - 1)
    sent = pattern(stream.size - start)
    assert np.array_equal(stream[start:], sent)


def test_error_slicer_reads_the_level():
    """Error samples against h0 + h1: ones only where 1 follows 1 and the other cursors push up."""
    case = silent_case()
    model = LaneModel(case)
    threshold_code = round((case.h0 + case.h1) / STEP)
    model.set_codes(0.0, {**open_eye_codes(case), "err": threshold_code}, False)
    model.set_far_end(0.0, "prbs7")
    words = read_words(model, 64)
    stream, errors = data_stream(words), error_stream(words)

    symbols = 2.0 * stream - 1.0
    cursors = case.cursors_v
    even = np.arange(40, stream.size - 4, 2)
    levels = np.array([sum(cursors[n + 2] * symbols[k - n] for n in range(-2, 25)) for k in even])
    expected = levels > case.err_dac.threshold(threshold_code)
    assert np.array_equal(errors[even // 2], expected)
    assert 0 < expected.sum() < expected.size


def test_cursor_span_across_blocks():
    """A pre-cursor two bits ahead and a post-cursor 24 bits back, over several blocks of bits."""
    case = silent_case(cursors_v=[0.04, 0.0, 0.10] + [0.0] * 23 + [0.02],
                       err_dac_trips_v={"-127": -0.26, "-64": -0.13, "64": 0.13, "127": 0.26})
    model = LaneModel(case)
    model.set_codes(0.0, all_codes(err=64), False)
    model.set_far_end(bit_instant(0), "prbs31")
    words = read_words(model, 400)
    stream, errors = data_stream(words), error_stream(words)

    sent = prbs31(stream.size)
    assert np.array_equal(stream, sent)
    even = np.arange(24, stream.size - 2, 2)
    expected = sent[even] & sent[even + 2] & sent[even - 24]
    assert np.array_equal(errors[even // 2], expected)
    assert 0 < expected.sum() < expected.size


@pytest.mark.parametrize("codes, expected", [
    # odd phase always 1, so even bits take the up slicer (0)
    (all_codes(even_up=20, even_lo=-20, odd_up=-20, odd_lo=-20), 0xAA),
    # odd phase always 0, so even bits take the lo slicer (1)
    (all_codes(even_up=20, even_lo=-20, odd_up=20, odd_lo=20), 0x55),
    # even phase always 1, so odd bits take the up slicer (1)
    (all_codes(even_up=-20, even_lo=-20, odd_up=-20, odd_lo=20), 0xFF),
    # even phase always 0, so odd bits take the lo slicer (0)
    (all_codes(even_up=20, even_lo=20, odd_up=-20, odd_lo=20), 0x00),
])
def test_mux_latch_follows_the_other_phase(codes, expected):
    model = LaneModel(silent_case())
    model.set_codes(0.0, codes, False)
    words = read_words(model, 8)

    # the first bit follows a 0, so it takes even_lo
    assert [dout for dout, _ in words[1:]] == [expected] * 7
    assert words[0][0] & 1 == int(codes["even_lo"] < 0)


def test_mux_latch_previous_bit_chains():
    """Up slicers at 0 and lo slicers at 1 on a quiet input alternate from a 0 before the first bit."""
    model = LaneModel(silent_case())
    model.set_codes(0.0, all_codes(even_up=20, even_lo=-20, odd_up=20, odd_lo=-20), False)
    assert [dout for dout, _ in read_words(model, 4)] == [0x55] * 4


@pytest.mark.parametrize("old, new", [(10, -10), (-10, 10)])
def test_code_takes_effect_after_settling(old, new):
    model = LaneModel(silent_case())
    model.set_codes(0.0, all_codes(data=old, err=2 * old), False)
    read_words(model, 4)
    change = FIRST + 10 * WORD + 0.3 * UI
    model.set_codes(change, all_codes(data=new, err=2 * new), False)
    words = read_words(model, 40, first=FIRST + 4 * WORD)
    stream, errors = data_stream(words), error_stream(words)

    # quiet input, so a positive code decides 0 and a negative code 1
    instants = np.array([bit_instant(bit + 32) for bit in range(stream.size)])
    expected = np.where(instants >= change + SETTLE, int(new < 0), int(old < 0))
    assert 0 < np.count_nonzero(instants >= change + SETTLE) < stream.size
    assert np.array_equal(stream, expected)
    assert np.array_equal(errors, expected[::2])


@pytest.mark.parametrize("rounding", [0.0, 1e-17, -1e-17])
def test_code_change_at_a_sampling_instant(rounding):
    """A change that settles at bit 200's instant, within rounding, acts on bit 200."""
    model = LaneModel(silent_case())
    model.set_codes(0.0, all_codes(err=10), False)
    read_words(model, 2)
    change = bit_instant(200) - SETTLE + rounding
    model.set_codes(change, all_codes(err=-10), False)
    errors = error_stream(read_words(model, 40, first=FIRST + 2 * WORD))
    assert errors[(200 - 16) // 2 - 1] == 0
    assert errors[(200 - 16) // 2] == 1


@pytest.mark.parametrize("latency", [0.5e-9, 1.0e-9, 1.2e-9])
def test_deserialiser_latency(latency):
    case = silent_case(deser_latency_s=latency,
                       cursors_v=[0.0, 0.0, 0.12] + [0.0] * 24)
    model = LaneModel(case)
    far_end_time = 24.01e-9
    model.set_far_end(far_end_time, "prbs7")
    stream = data_stream(read_words(model, 20))

    first_one = int(np.argmax(stream))
    assert stream[:first_one].sum() == 0
    assert bit_instant(first_one, latency=latency) >= far_end_time > bit_instant(first_one - 1, latency=latency)
    # 24.01 ns is sampled in dout bit j of the word at 20 ns + w x 500 ps + latency + (7 - j) UI
    word, j = divmod(first_one, 8)
    launch = FIRST + word * WORD
    assert 0 <= launch - latency - (7 - j) * UI - far_end_time < UI


# ----------------------------------------------------------------------
# Cal, quiet and noise
# ----------------------------------------------------------------------

def noise_only_case():
    """Symmetric trips, so that no systematic offset shifts the noise statistics."""
    return make_case(data_dac_trips_v={"-63": -0.1512, "-16": -0.0384, "16": 0.0384, "63": 0.1512},
                     err_dac_trips_v={"-127": -0.3048, "-64": -0.1536, "64": 0.1536, "127": 0.3048})


def ones_fraction(model, codes, cal, count=2000):
    model.set_codes(0.0, codes, cal)
    words = read_words(model, count)
    return data_stream(words).mean(), error_stream(words).mean(), words


@pytest.mark.parametrize("far_end, cal", [("prbs7", True), ("quiet", False), ("quiet", True)])
def test_cal_and_quiet_give_noise_only(far_end, cal):
    case = noise_only_case()
    sigma = math.hypot(case.ctle_noise_v_rms, case.slicer_noise_v_rms)
    model = LaneModel(case, seed=7)
    model.set_far_end(0.0, far_end)

    # err at +1 code: P(noise > 2.4 mV) over 8000 samples
    data_ones, err_ones, _ = ones_fraction(model, all_codes(data=0, err=1), cal)
    expected = 0.5 * math.erfc(STEP / sigma / math.sqrt(2))
    assert err_ones == pytest.approx(expected, abs=0.015)
    assert data_ones == pytest.approx(0.5, abs=0.03)


def test_live_data_differs_from_noise():
    model = LaneModel(noise_only_case(), seed=7)
    model.set_far_end(0.0, "prbs7")
    _, err_ones, _ = ones_fraction(model, all_codes(data=0, err=1), False)
    assert err_ones == pytest.approx(0.5, abs=0.05)


def test_ctle_noise_is_common_to_a_bit():
    """Even data and error samples of one bit share the CTLE noise: P(same) = 1/2 + asin(rho)/pi."""
    case = noise_only_case()
    model = LaneModel(case, seed=11)
    _, _, words = ones_fraction(model, all_codes(data=0, err=0), True, count=3000)
    even = data_stream(words)[::2]
    errors = error_stream(words)
    rho = case.ctle_noise_v_rms ** 2 / (case.ctle_noise_v_rms ** 2 + case.slicer_noise_v_rms ** 2)
    assert np.mean(even == errors) == pytest.approx(0.5 + math.asin(rho) / math.pi, abs=0.025)


def test_seed_repeats_and_differs():
    def run(seed):
        model = LaneModel(make_case(), seed=seed)
        model.set_codes(0.0, all_codes(), True)
        return read_words(model, 300)

    assert run(3) == run(3)
    assert run(3) != run(4)


def test_offset_moves_the_trip():
    case = silent_case()
    for offset, expected in ((0.003, 0), (-0.003, 1)):
        model = LaneModel(case, offsets={"err": offset})
        model.set_codes(0.0, all_codes(), False)
        assert set(error_stream(read_words(model, 4))) == {expected}


# ----------------------------------------------------------------------
# Equilibrium
# ----------------------------------------------------------------------

def linear_trips(step, offset, codes):
    return {str(code): offset + step * code for code in codes}


@pytest.mark.parametrize("offsets", [
    {"even_up": 0.012, "even_lo": -0.007, "odd_up": -0.020, "odd_lo": 0.004, "err": 0.009},
    {"even_up": -0.012, "even_lo": 0.007, "odd_up": 0.020, "odd_lo": -0.004, "err": -0.009},
])
def test_best_codes_by_hand(offsets):
    h0, h1 = 0.110, 0.024
    data_step, data_offset = 0.0025, 0.001
    err_step, err_offset = 0.002, -0.002
    case = make_case(cursors_v=[0.0, 0.0, h0, h1] + [0.0] * 10,
                     data_dac_trips_v=linear_trips(data_step, data_offset, (-63, -16, 16, 63)),
                     err_dac_trips_v=linear_trips(err_step, err_offset, (-127, -64, 64, 127)))
    codes = LaneModel(case, offsets=offsets).best_codes()

    for slicer in SLICERS[:4]:
        assert codes[slicer] == pytest.approx(-(data_offset + offsets[slicer]) / data_step, abs=1e-9)
    assert codes["err"] == pytest.approx(-(err_offset + offsets["err"]) / err_step, abs=1e-9)
    assert codes["dlev"] == pytest.approx(h0 / err_step, abs=1e-9)
    assert codes["h1"] == pytest.approx(h1 / err_step, abs=1e-9)


def test_best_codes_on_bent_trips():
    """Trims read off the segment they fall on, with unequal segments."""
    case = make_case(data_dac_trips_v={"-63": -0.160, "-16": -0.040, "16": 0.040, "63": 0.150})
    codes = LaneModel(case, offsets={"even_up": 0.010, "even_lo": -0.060}).best_codes()
    assert codes["even_up"] == pytest.approx(-4.0, abs=1e-9)
    assert codes["even_lo"] == pytest.approx(16 + 0.020 * 47 / 0.110, abs=1e-9)
    assert codes["odd_up"] == pytest.approx(0.0, abs=1e-9)


def test_best_codes_take_the_median_of_the_pattern():
    """A post-cursor h2 splits each condition evenly in PRBS7, so the median is the midpoint."""
    case = make_case(cursors_v=[0.0, 0.0, 0.110, 0.024, 0.010] + [0.0] * 8,
                     err_dac_trips_v=linear_trips(0.002, 0.0, (-127, -64, 64, 127)))
    codes = LaneModel(case).best_codes()
    assert codes["dlev"] == pytest.approx(55.0, abs=1e-9)
    assert codes["h1"] == pytest.approx(12.0, abs=1e-9)


def test_best_codes_on_the_synthetic_case():
    """Medians of every conditional level over one PRBS7 period, summed bit by bit."""
    case = make_case()
    bits = [int(bit) for bit in prbs7(127)]
    levels = {(1, 1): [], (1, 0): []}
    for k in range(127):
        level = sum(case.cursors_v[n + 2] * (2 * bits[(k - n) % 127] - 1) for n in range(-2, 25))
        if (bits[k], bits[k - 1]) in levels:
            levels[bits[k], bits[k - 1]].append(level)
    above = case.err_dac.code_at(statistics.median(levels[1, 1]))
    below = case.err_dac.code_at(statistics.median(levels[1, 0]))

    codes = LaneModel(case).best_codes()
    assert codes["dlev"] == pytest.approx((above + below) / 2 - case.err_dac.code_at(0.0), abs=1e-9)
    assert codes["h1"] == pytest.approx((above - below) / 2, abs=1e-9)


def test_best_codes_beyond_reach():
    with pytest.raises(LaneModelError, match="cannot reach"):
        LaneModel(make_case(), offsets={"odd_lo": 0.155}).best_codes()


# ----------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------

def test_synthetic_case_reads():
    case = Case.from_json(SYNTHETIC)
    assert case.generated.startswith("Written by hand")
    assert case.h0 == pytest.approx(0.120)
    assert case.h1 == pytest.approx(0.020)
    assert case.cursors_v.size == 27
    assert (case.data_dac.threshold(16) - case.data_dac.threshold(-16)) / 32 == pytest.approx(STEP, rel=0.02)


def write_case(tmp_path, data):
    path = tmp_path / "case.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("key", list(case_data()))
def test_case_missing_key(tmp_path, key):
    data = case_data()
    del data[key]
    with pytest.raises(LaneModelError, match=f"no key {key}"):
        Case.from_json(write_case(tmp_path, data))


def test_case_garbled(tmp_path):
    path = tmp_path / "case.json"
    path.write_text(SYNTHETIC.read_text()[:200])
    with pytest.raises(LaneModelError, match="not valid JSON"):
        Case.from_json(path)


def test_case_missing_file(tmp_path):
    with pytest.raises(LaneModelError, match="cannot read"):
        Case.from_json(tmp_path / "absent.json")


@pytest.mark.parametrize("changes, message", [
    ({"cursors_v": [0.0, 0.0, 0.12]}, "fewer than"),
    ({"pre_cursors": 3}, "the model takes 2"),
    ({"pre_cursors": 2.0}, "must be an integer"),
    ({"ui_s": "62.5 ps"}, "must be a number"),
    ({"ui_s": 0.0}, "must be above"),
    ({"settle_s": float("nan")}, "not finite"),
    ({"ctle_noise_v_rms": -0.001}, "at least"),
    ({"cursors_v": [0.0, 0.0, 0.12, True]}, "must be a number"),
    ({"corner": ""}, "non-empty string"),
    ({"extra": 1}, "unknown key extra"),
    ({"data_dac_trips_v": {"-63": -0.15, "-16": -0.04, "16": 0.04}}, "no trip at code 63"),
    ({"err_dac_trips_v": {"-127": -0.3, "-16": -0.04, "16": 0.04, "127": 0.3}}, "no trip at code -64"),
    ({"data_dac_trips_v": {"-63": -0.15, "-16": -0.04, "16": 0.04, "+63": 0.15}}, "not an integer code"),
    ({"data_dac_trips_v": {"-63": -0.15, "-16": -0.04, "16": 0.04, "63": 0.15, "70": 0.16}}, "outside"),
    ({"data_dac_trips_v": {"-63": -0.15, "-16": 0.04, "16": -0.04, "63": 0.15}}, "do not rise"),
    ({"err_dac_trips_v": {"-127": -0.3, "-64": -0.15, "64": 0.15, "127": 0.14}}, "do not rise"),
])
def test_case_refused(tmp_path, changes, message):
    with pytest.raises(LaneModelError, match=message):
        Case.from_json(write_case(tmp_path, case_data(**changes)))


def test_case_nan_token_refused(tmp_path):
    path = tmp_path / "case.json"
    path.write_text(SYNTHETIC.read_text().replace('"settle_s": 8.0e-9', '"settle_s": NaN'))
    with pytest.raises(LaneModelError, match="settle_s is not finite"):
        Case.from_json(path)


# ----------------------------------------------------------------------
# Model use
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    ({"alignment": 4}, "alignment"),
    ({"alignment": -1}, "alignment"),
    ({"offsets": {"even_mid": 0.01}}, "unknown slicer"),
    ({"offsets": {"err": float("inf")}}, "not finite"),
    ({"seed": 1.5}, "seed"),
])
def test_model_arguments_refused(arguments, message):
    with pytest.raises(LaneModelError, match=message):
        LaneModel(make_case(), **arguments)


@pytest.mark.parametrize("codes, message", [
    (all_codes(data=64), "beyond"),
    (all_codes(err=-128), "beyond"),
    ({"even_up": 0}, "exactly"),
    (all_codes(data=1.0), "integer"),
])
def test_codes_refused(codes, message):
    with pytest.raises(LaneModelError, match=message):
        LaneModel(make_case()).set_codes(0.0, codes, False)


def test_far_end_kind_refused():
    with pytest.raises(LaneModelError, match="not one of"):
        LaneModel(make_case()).set_far_end(0.0, "prbs15")


def test_word_off_the_grid_refused():
    model = LaneModel(make_case())
    model.word(FIRST)
    with pytest.raises(LaneModelError, match="not 8 UI after"):
        model.word(FIRST + WORD + 1e-12)


def test_changes_into_decided_bits_refused():
    model = LaneModel(make_case(settle_s=0.0))
    read_words(model, 10)
    now = FIRST + 9 * WORD
    with pytest.raises(LaneModelError, match="already decided"):
        model.set_codes(now - LATENCY - WORD, all_codes(err=5), False)
    with pytest.raises(LaneModelError, match="already decided"):
        model.set_codes(now - LATENCY - WORD, all_codes(), True)
    with pytest.raises(LaneModelError, match="already decided"):
        model.set_far_end(now - LATENCY, "prbs7")
    model.set_far_end(now, "prbs7")
    with pytest.raises(LaneModelError, match="earlier than the last"):
        model.set_far_end(now - WORD, "quiet")


@pytest.mark.parametrize("kind", ["prbs7", "prbs31"])
def test_word_cost(kind):
    """Printed as information only."""
    model = LaneModel(make_case(), seed=5)
    model.set_codes(0.0, open_eye_codes(make_case()), False)
    model.set_far_end(0.0, kind)
    count = 40000
    start = time.perf_counter()
    read_words(model, count)
    cost = (time.perf_counter() - start) / count
    print(f"word() costs {cost * 1e6:.1f} us a call over {count} calls ({kind})")


def test_error_ranges_span_the_gap_of_a_split_condition():
    """With h2 splitting each condition into two clusters, any threshold between them balances."""
    case = make_case(cursors_v=[0.0, 0.0, 0.110, 0.024, 0.010] + [0.0] * 8,
                     err_dac_trips_v=linear_trips(0.002, 0.0, (-127, -64, 64, 127)))
    model = LaneModel(case)
    ranges = model.error_ranges()
    best = model.best_codes()
    for name, sign in (("above", 1), ("below", -1)):
        low, high = ranges[name]
        assert low < best["dlev"] + sign * best["h1"] < high
    assert ranges["above"] == pytest.approx((62.0, 72.0), abs=1e-9)
    assert ranges["below"] == pytest.approx((38.0, 48.0), abs=1e-9)


def test_error_ranges_close_on_a_single_cluster():
    case = make_case(cursors_v=[0.0, 0.0, 0.110, 0.024] + [0.0] * 9,
                     err_dac_trips_v=linear_trips(0.002, 0.0, (-127, -64, 64, 127)))
    ranges = LaneModel(case).error_ranges()
    assert ranges["above"] == pytest.approx((67.0, 67.0), abs=1e-9)
    assert ranges["below"] == pytest.approx((43.0, 43.0), abs=1e-9)
