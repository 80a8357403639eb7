# ----------------------------------------------------------------------
# test_dac_bench.py   Parsing and arithmetic of the DAC mismatch bench
# ----------------------------------------------------------------------

import argparse
import importlib.util
import json
import pathlib
import types

import numpy as np

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "dac.py"


@pytest.fixture(scope="module")
def dac():
    spec = importlib.util.spec_from_file_location("dac_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ideal(end, step=2.0, offset=0.0):
    return offset + step * np.arange(-end, end + 1, dtype=float)


# ----------------------------------------------------------------------
# Codes and decisions
# ----------------------------------------------------------------------
def test_code_bits_are_sign_magnitude(dac):
    assert dac.code_bits(5, 6) == [0, 0, 0, 0, 1, 0, 1]
    assert dac.code_bits(-5, 6) == [1, 0, 0, 0, 1, 0, 1]
    assert dac.code_bits(0, 6) == [0] * 7
    assert dac.code_bits(-127, 7) == [1] * 8


def test_code_bits_refuse_a_code_too_large(dac):
    with pytest.raises(dac.DacError):
        dac.code_bits(64, 6)


def test_decisions_need_a_rail(dac):
    assert dac.decisions([0.0, 0.69, 0.05], 0.7) == [0, 1, 0]
    with pytest.raises(dac.DacError, match="neither"):
        dac.decisions([0.0, 0.35], 0.7)


# ----------------------------------------------------------------------
# Trip search
# ----------------------------------------------------------------------
def test_rising_trip_brackets_the_first_one(dac):
    assert dac.rising_trip([1.0, 2.0, 3.0, 4.0], [0, 0, 1, 1]) == ("found", 2.0, 3.0)


def test_rising_trip_reports_a_window_that_missed(dac):
    assert dac.rising_trip([1.0, 2.0, 3.0], [0, 0, 0])[0] == "above"
    assert dac.rising_trip([1.0, 2.0, 3.0], [1, 1, 1])[0] == "below"


def test_rising_trip_refuses_a_one_that_falls_back(dac):
    with pytest.raises(dac.DacError, match="back to 0"):
        dac.rising_trip([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0], [0, 1, 1, 1, 1, 0, 1])
    with pytest.raises(dac.DacError, match="back to 0"):
        dac.rising_trip([1.0, 2.0, 3.0], [0, 1, 0])


def test_rising_trip_widens_over_flipped_decisions(dac):
    assert dac.rising_trip([1.0, 2.0, 3.0, 4.0, 5.0], [0, 1, 0, 1, 1]) == ("found", 1.0, 4.0)
    assert dac.rising_trip([1.0, 2.0, 3.0, 4.0, 5.0, 6.0], [0, 1, 0, 1, 0, 1]) == ("found", 1.0, 6.0)
    assert dac.rising_trip([1.0, 2.0, 3.0, 4.0], [1, 0, 1, 1]) == ("below", None, None)


def test_rising_trip_refuses_a_staircase_that_does_not_rise(dac):
    with pytest.raises(dac.DacError, match="does not rise"):
        dac.rising_trip([1.0, 1.0, 3.0], [0, 0, 1])
    with pytest.raises(dac.DacError):
        dac.rising_trip([1.0, 2.0], [0])


def test_next_window_refines_a_bracket_with_a_margin(dac):
    low, high = dac.next_window((0.0, 0.08), ("found", 0.03, 0.04), levels=9, final=1e-3)
    assert low < 0.03 - 0.5 * 0.01 + 1e-12 and high > 0.04 + 0.5 * 0.01 - 1e-12
    assert (low + high) / 2 == pytest.approx(0.035)


def test_next_window_never_steps_below_the_final_step(dac):
    low, high = dac.next_window((0.0, 0.016), ("found", 0.008, 0.010), levels=9, final=1.5e-3)
    assert (high - low) / 8 == pytest.approx(1.5e-3)


def test_next_window_ends_at_the_final_step(dac):
    assert dac.next_window((0.0, 0.012), ("found", 0.006, 0.0075), levels=9, final=1.5e-3) is None


def test_next_window_moves_on_at_the_same_step(dac):
    low, high = dac.next_window((0.0, 0.008), ("above", None, None), levels=9)
    assert (low, high) == pytest.approx((0.007, 0.015))
    assert (high - low) / 8 == pytest.approx(0.001)
    low, high = dac.next_window((0.0, 0.008), ("below", None, None), levels=9)
    assert (low, high) == pytest.approx((-0.007, 0.001))


def test_search_levels_climb_at_one_step_from_below(dac):
    search = dac.Search("data_0", dac.DATA, 0, -0.004, 0.004, count=9)
    levels = search.levels()
    assert len(levels) == dac.PRESETS + 9
    assert np.allclose(np.diff(levels), 0.001)
    assert levels[dac.PRESETS] == pytest.approx(-0.004)


def test_a_search_ends_on_a_bracket_at_the_final_step(dac):
    step = dac.FINAL_STEP
    search = dac.Search("data_0", dac.DATA, 0, 0.0, 8 * step, count=9)
    outcome = search.advance([0] * dac.PRESETS + [0, 0, 0, 1, 1, 1, 1, 1, 1])
    assert outcome == ("found", pytest.approx(2 * step), pytest.approx(3 * step))
    assert search.trip == pytest.approx(2.5 * step)


def test_a_search_ignores_the_first_decision_after_the_operating_point(dac):
    search = dac.Search("data_0", dac.DATA, 0, -0.06, 0.06, count=9)
    outcome = search.advance([1] + [0] * (dac.PRESETS - 1) + [0, 0, 0, 0, 1, 1, 1, 1, 1])
    assert outcome[0] == "found" and search.trip is None
    assert search.low < outcome[1] < outcome[2] < search.high


def test_a_later_preset_that_decides_one_moves_the_window_down(dac):
    search = dac.Search("data_0", dac.DATA, 0, 0.0, 0.012, count=9)
    outcome = search.advance([0, 1] + [1] * (dac.PRESETS - 2) + [1] * 9)
    assert outcome[0] == "below" and search.high == pytest.approx(0.0015)


def test_a_search_that_turns_back_takes_the_shared_step(dac):
    step = dac.FINAL_STEP
    search = dac.Search("data_0", dac.DATA, 0, 0.0, 8 * step, count=9)
    search.advance([0] * (dac.PRESETS + 9))
    assert (search.low, search.high) == pytest.approx((7 * step, 15 * step))
    search.advance([0] + [1] * (dac.PRESETS - 1 + 9))
    assert search.trip == pytest.approx(7.5 * step)


def test_staircase_moves_in_the_precharge(dac):
    points = [float(word) for word in dac.staircase([0.0, 0.01, 0.02]).split()]
    times, values = points[0::2], points[1::2]
    assert times == sorted(times)
    assert values[0] == 0.0 and values[-1] == pytest.approx(0.02)
    # the step into cycle k is centred a quarter period before its rising edge
    rise = dac.PERIOD / 2 + dac.PERIOD
    assert 0.5 * (times[1] + times[2]) == pytest.approx(rise - dac.PERIOD / 4)
    assert dac.sample_times(2)[0] < rise < dac.sample_times(2)[1]


# ----------------------------------------------------------------------
# Input referral
# ----------------------------------------------------------------------
def test_refer_passes_through_the_anchors(dac):
    thresholds = dac.refer([-2.0, 0.0, 3.0], [3.0, -2.0, 0.0], [0.30, -0.20, 0.01])
    assert thresholds == pytest.approx([-0.20, 0.01, 0.30])


def test_refer_is_linear_between_anchors(dac):
    assert dac.refer([1.0, -1.0], [-2.0, 0.0, 2.0], [-0.4, 0.0, 0.2]) == pytest.approx([0.1, -0.2])


def test_refer_extends_the_outer_segments(dac):
    out = dac.refer([-3.0, 3.0], [-2.0, 0.0, 2.0], [-0.4, 0.0, 0.2])
    assert out == pytest.approx([-0.6, 0.3])


def test_refer_needs_distinct_anchor_currents(dac):
    with pytest.raises(dac.DacError):
        dac.refer([0.0], [1.0, 1.0], [0.1, 0.2])
    with pytest.raises(dac.DacError):
        dac.refer([0.0], [1.0], [0.1])


# ----------------------------------------------------------------------
# Transfer figures
# ----------------------------------------------------------------------
def test_nonmonotonic_steps_count_flat_and_falling_steps(dac):
    assert dac.nonmonotonic_steps([0.0, 1.0, 2.0, 3.0]) == 0
    assert dac.nonmonotonic_steps([0.0, 1.0, 1.0, 0.5, 2.0]) == 2


def test_reach_is_the_smaller_sign_from_code_zero(dac):
    curve = ideal(63, 2.0, offset=10.0)
    assert dac.reach(curve, 63) == pytest.approx(126.0)
    curve[0] = -150.0
    assert dac.reach(curve, 63) == pytest.approx(126.0)
    curve[-1] = 100.0
    assert dac.reach(curve, 63) == pytest.approx(90.0)


def test_transfer_takes_the_inner_codes_of_a_longer_curve(dac):
    curve = ideal(127, 1.0)
    inner = dac.transfer(curve, 63)
    assert len(inner) == 127 and inner[0] == -63.0 and inner[-1] == 63.0
    assert dac.reach(curve, 63) == pytest.approx(63.0)
    with pytest.raises(dac.DacError):
        dac.transfer(ideal(63), 127)


def test_lsb_and_inl_of_an_ideal_curve(dac):
    curve = ideal(63, 2.5, offset=-3.0)
    assert dac.lsb(curve, 63) == pytest.approx(2.5)
    assert np.max(np.abs(dac.inl(curve, 63))) == pytest.approx(0.0, abs=1e-12)


def test_inl_of_a_bowed_curve_in_lsb(dac):
    curve = ideal(63, 2.0)
    curve[63 + 32] -= 2 * 14       # the major carry falls 14 codes short
    values = dac.inl(curve, 63)
    assert values[63 + 32] == pytest.approx(-14.0)
    assert dac.nonmonotonic_steps(curve) == 1


# ----------------------------------------------------------------------
# Lane codes and the error DAC's need
# ----------------------------------------------------------------------
def test_lane_codes_are_read_at_run_time(dac, tmp_path):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps({"corners": {"ss": {"h1": -9, "dlev": 74, "err": 65}}}))
    assert dac.lane_codes("ss", path) == (-9, 74)
    with pytest.raises(dac.DacError, match="no h1"):
        dac.lane_codes("ff", path)
    with pytest.raises(dac.DacError, match="cannot read"):
        dac.lane_codes("ss", tmp_path / "missing.json")


def test_err_need_adds_the_trim(dac):
    assert dac.err_need(-9, 74, 2.0, trim_mv=46.0) == pytest.approx(83 * 2.0 + 46.0)
    assert dac.TRIM_MV == pytest.approx(46.65, abs=0.01)


# ----------------------------------------------------------------------
# Operating points at every code
# ----------------------------------------------------------------------
def test_code_steps_cover_every_code_of_both_dacs(dac):
    steps = dac.code_steps()
    assert len(steps) == 255
    assert [data for data, _ in steps[:127]] == list(range(-63, 64))
    assert all(data == 63 for data, _ in steps[127:])
    assert [err for _, err in steps] == list(range(-127, 128))


def test_dc_deck_runs_one_operating_point_a_code(dac):
    deck = dac.dc_deck(0.7)
    assert deck.count("\nop\n") == 255
    assert ".dc" not in deck and "dc vcode" not in deck
    assert "rshunt=1e9" in deck and "run_end" in deck
    # only the bits that change are altered; code -127 sets every error bit
    first = deck[deck.index("set appendwrite"):deck.index("\nop\n")]
    assert "alter vs_err dc = 0.7" in first and "alter vm6_err dc = 0.7" in first
    second = deck.split("\nop\n")[1]
    assert "alter vm0_err dc = 0" in second and "vm6_err" not in second


def write_points(path, data, err):
    rows = [f" 7.0e-01 {-p:.6e} {-n:.6e} {-q:.6e} {-r:.6e}"
            for (p, n), (q, r) in zip(data, err)]
    path.write_text("\n".join(rows) + "\n")


def test_read_currents_is_injn_sink_less_injp_sink(dac, tmp_path):
    steps = dac.code_steps()
    sinks = lambda code: (max(-code, 0) * 1e-6, max(code, 0) * 1e-6)
    path = tmp_path / "dc_currents.txt"
    write_points(path, [sinks(data) for data, _ in steps], [sinks(err) for _, err in steps])
    currents = dac.read_currents(path)
    assert currents["data"] == pytest.approx(np.arange(-63, 64) * 1e-6)
    assert currents["err"] == pytest.approx(np.arange(-127, 128) * 1e-6)


def test_read_currents_refuses_a_missing_operating_point(dac, tmp_path):
    steps = dac.code_steps()[:-1]
    path = tmp_path / "dc_currents.txt"
    write_points(path, [(0.0, 0.0)] * len(steps), [(0.0, 0.0)] * len(steps))
    with pytest.raises(dac.DacError, match="expected 255 operating points"):
        dac.read_currents(path)
    path.write_text(" 7.0e-01 nan-ish 1 2 3\n")
    with pytest.raises(dac.DacError, match="not numbers"):
        dac.read_currents(path)


def test_a_seed_is_referred_through_the_nominal_anchors(dac):
    nominal = {"anchors": {kind.name: {"currents": [0.0, -kind.end * 1e-6, kind.end * 1e-6],
                                       "trips": [0.001, -kind.end * 2e-3 + 0.001, kind.end * 2.5e-3 + 0.001]}
                           for kind in dac.KINDS}}
    currents = {kind.name: kind.codes * 0.5e-6 for kind in dac.KINDS}
    result = dac.referred(7, currents, nominal)
    data = np.array(result["kinds"]["data"]["thresholds_mv"])
    assert data[63] == pytest.approx(1.0)
    assert data[-1] == pytest.approx(1.0 + 63 * 1.25)
    assert data[0] == pytest.approx(1.0 - 63 * 1.0)
    assert result["seed"] == 7 and len(result["kinds"]["err"]["thresholds_mv"]) == 255


def test_parse_codes_takes_magnitudes(dac):
    assert dac.parse_codes("15,-16,31") == {15, 16, 31}
    with pytest.raises(dac.DacError):
        dac.parse_codes("128")
    with pytest.raises(dac.DacError):
        dac.parse_codes("a,b")


# ----------------------------------------------------------------------
# Corner figures and the sweep file
# ----------------------------------------------------------------------
def result(seed, data, err):
    return {"seed": seed, "kinds": {"data": {"thresholds_mv": list(data)}, "err": {"thresholds_mv": list(err)}}}


def test_sweep_figures_take_the_worst_seed(dac):
    bad = ideal(63, 2.0)
    bad[63 + 32] = bad[63 + 31] - 1.0
    curves = [ideal(63, 2.0), bad]
    for order in (curves, curves[::-1]):
        assert max(dac.nonmonotonic_steps(curve) for curve in order) == 1
        assert min(dac.reach(curve, 63) for curve in order) == pytest.approx(126.0)


def test_sweep_report_names_the_largest_difference_and_failures(dac):
    corner = types.SimpleNamespace(name="tt", vdd=0.7, temp=25)
    rows = [(1, "data", 0, 0.001, 0.0012, None), (1, "data", 1, 0.003, 0.0045, None),
            (1, "err", 5, 0.010, None, "seed 1: no trip")]
    text = dac.sweep_report(rows, corner, (1,), 120.0)
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by benches/dac.py")
    assert "failed 1" in text
    assert "largest difference 1.500 mV (seed 1, data code 1)" in text
    assert lines[-1].endswith("seed 1: no trip")


def test_wrong_sign_names_codes_that_sink_on_the_other_side(dac):
    currents = {kind.name: kind.codes * 1e-6 for kind in dac.KINDS}
    assert dac.wrong_sign(currents) == []
    currents["err"][127 + 31] = -27e-6
    currents["data"][63 - 5] = 0.0
    assert dac.wrong_sign(currents) == [(dac.DATA, -5), (dac.ERR, 31)]


def test_trip_deck_raises_gmin_for_the_operating_point(dac):
    deck = dac.trip_deck([dac.Search("data_p63", dac.DATA, 63, 0.15, 0.17)])
    assert ".options gmin=1e-10 rshunt=1e9 noopiter" in deck
    assert "vm5_data_p63 m5_data_p63 0 {1*vdd}" in deck and "tran 1.5p" in deck


def test_falling_codes_names_both_codes_of_each_step(dac):
    data = np.arange(-63, 64, dtype=float)
    err = np.arange(-127, 128, dtype=float)
    assert dac.falling_codes({"data": data, "err": err}) == []
    data[63 + 53] = data[63 + 51]
    found = dac.falling_codes({"data": data, "err": err})
    assert [(kind.name, code) for kind, code in found] == [("data", 52), ("data", 53)]


# ----------------------------------------------------------------------
# Guide
# ----------------------------------------------------------------------
def test_carries_are_those_into_every_segment(dac):
    assert dac.carry_lows(dac.DATA) == [15, 31, 47, -16, -32, -48]
    assert len(dac.carry_lows(dac.ERR)) == 14 and 111 in dac.carry_lows(dac.ERR)
    codes = dac.guide_codes(dac.ERR)
    assert codes[:3] == [0, -127, 127] and len(codes) == len(set(codes)) == 31
    assert {-15, -16, -31, -32, 111, 112} <= set(codes)


def test_every_carry_adds_the_binary_bits(dac):
    assert dac.carry_lows(dac.DATA, every=True) == [1, 3, 7, 15, 31, 47, -2, -4, -8, -16, -32, -48]
    lows = dac.carry_lows(dac.ERR, every=True)
    assert lows[:10] == [1, 3, 7, 15, 31, 47, 63, 79, 95, 111] and len(lows) == 20
    assert len(dac.guide_steps(every=True)) == len(dac.guide_codes(dac.ERR, every=True)) > len(dac.guide_steps())


def test_every_carry_is_chosen_without_ranking_away(dac):
    unit = 1e-6
    currents = {code: code * unit for code in dac.guide_codes(dac.DATA, every=True)}
    currents[8] = currents[7] - 0.5 * unit
    chosen = dac.closest_to_falling(currents, dac.DATA, count=None)
    assert chosen[1][0][0] == 7 and sorted(low for low, _ in chosen[1]) == [1, 3, 7, 15, 31, 47]
    assert chosen[1][0][1] == pytest.approx(-0.5)
    assert sorted(low for low, _ in chosen[-1]) == [-48, -32, -16, -8, -4, -2]
    with pytest.raises(dac.DacError, match="no current at code 1"):
        dac.closest_to_falling(dict(list(currents.items())[:3]) | {15: 15 * unit}, dac.DATA, count=None)


@pytest.mark.parametrize("text, ok", [("all", True), ("2", True), ("12", True), ("0", False), ("-1", False),
                                      ("two", False), ("", False), ("2.5", False)])
def test_carry_count(dac, text, ok):
    if ok:
        assert dac.carry_count(text) == text
    else:
        with pytest.raises(argparse.ArgumentTypeError, match="not a number of carries"):
            dac.carry_count(text)


def test_guide_steps_pair_both_dacs(dac):
    steps = dac.guide_steps()
    assert len(steps) == 31
    assert [err for _, err in steps] == dac.guide_codes(dac.ERR)
    assert [data for data, _ in steps[:15]] == dac.guide_codes(dac.DATA)
    assert all(data == dac.guide_codes(dac.DATA)[-1] for data, _ in steps[15:])
    deck = dac.dc_deck(0.7, steps=steps, fraction=dac.GUIDE_FRACTION)
    assert deck.count("\nop\n") == 31 and "{0.35*vdd}" in deck


def linear_guide(dac, kind, unit=1e-6):
    return {code: code * unit for code in dac.guide_codes(kind)}


def test_guide_currents_read_each_dac_at_its_codes(dac):
    rows = [(data * 1e-6, err * 2e-6) for data, err in dac.guide_steps()]
    currents = dac.guide_currents(rows)
    assert currents["data"][-63] == pytest.approx(-63e-6) and currents["err"][112] == pytest.approx(224e-6)
    with pytest.raises(dac.DacError, match="31 operating points"):
        dac.guide_currents(rows[:-1])


def test_closest_to_falling_ranks_the_weakest_carries_of_each_sign(dac):
    currents = linear_guide(dac, dac.ERR)
    currents[-16] = currents[-15] - 0.2e-6        # -16 to -15 rises 0.2 LSB
    currents[32] = currents[31] - 0.5e-6          # 31 to 32 falls 0.5 LSB
    currents[112] = currents[111] + 0.4e-6
    chosen = dac.closest_to_falling(currents, dac.ERR)
    assert [low for low, _ in chosen[1]] == [31, 111]
    assert chosen[1][0][1] == pytest.approx(-0.5) and chosen[1][1][1] == pytest.approx(0.4)
    assert chosen[-1][0] == (-16, pytest.approx(0.2))
    assert len(chosen[-1]) == dac.CARRIES


def test_closest_to_falling_ranks_in_both_orders(dac):
    for first, second in ((-0.3e-6, -0.1e-6), (-0.1e-6, -0.3e-6)):
        currents = linear_guide(dac, dac.DATA)
        currents[16] = currents[15] + first
        currents[48] = currents[47] + second
        chosen = dac.closest_to_falling(currents, dac.DATA, count=1)
        assert chosen[1] == [(15 if first < second else 47, pytest.approx(-0.3))]


def test_closest_to_falling_refuses_a_missing_or_garbled_guide(dac):
    currents = linear_guide(dac, dac.DATA)
    del currents[32]
    with pytest.raises(dac.DacError, match="no current at code 32"):
        dac.closest_to_falling(currents, dac.DATA)
    currents = linear_guide(dac, dac.DATA)
    currents[32] = float("nan")
    with pytest.raises(dac.DacError, match="not a number"):
        dac.closest_to_falling(currents, dac.DATA)
    currents = linear_guide(dac, dac.DATA, unit=-1e-6)
    with pytest.raises(dac.DacError, match="does not grow"):
        dac.closest_to_falling(currents, dac.DATA)


# ----------------------------------------------------------------------
# Transient trips of a seed
# ----------------------------------------------------------------------
def test_search_plan_runs_outward_then_inward(dac):
    chosen = {-1: [(-32, -2.3), (-16, -1.8)], 1: [(111, -4.2), (31, -3.3)]}
    assert dac.search_plan(chosen, dac.ERR) == (0, -15, -16, -31, -32, -127, 127, 112, 111, 32, 31)


def write_case(path, data, err):
    path.write_text(json.dumps({"data_dac_trips_v": {str(k): v for k, v in data.items()},
                                "err_dac_trips_v": {str(k): v for k, v in err.items()}}))


def test_model_positions_follow_the_steeper_error_steps(dac, tmp_path):
    path = tmp_path / "lane_ss.json"
    write_case(path, {-63: -0.126, -16: -0.032, 16: 0.032, 63: 0.126},
               {-127: -0.4, -64: -0.128, 64: 0.128, 127: 0.4})
    positions = dac.model_positions("ss", path)
    assert positions["data"][40] == pytest.approx(40.0)
    assert positions["err"][32] == pytest.approx(32.0)
    assert positions["err"][127] == pytest.approx(200.0)
    assert positions["err"][-127] == pytest.approx(-200.0)
    assert dac.model_positions("ss", str(tmp_path / "lane_{corner}.json"))["err"][127] == pytest.approx(200.0)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("{", "cannot read"),
    ('{"data_dac_trips_v": {}}', "no DAC trips"),
    ('{"data_dac_trips_v": {"-63": -0.1, "63": 0.1}, "err_dac_trips_v": {"-127": -0.4, "64": 0.1}}', "must rise"),
    ('{"data_dac_trips_v": {"-63": 0.1, "63": -0.1}, "err_dac_trips_v": {"-127": -0.4, "127": 0.4}}', "must rise"),
])
def test_model_positions_refuse_a_missing_or_garbled_case(dac, tmp_path, text, message):
    path = tmp_path / "lane_ss.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(dac.DacError, match=message):
        dac.model_positions("ss", path)


def test_seed_slicers_use_the_seed_copies(dac):
    text = dac.slicer_cells()
    assert ".subckt dac_seed_slicer inp inn clk s m5 m4 m3 m2 m1 m0 q qb vbn_dac vdd vss" in text
    assert "xlatch inp inn clk outp outn injp injn vdd vss dac_slicer_err" in text
    assert "xdac s m6 m5 m4 m3 m2 m1 m0 injp injn vbn_dac vdd vss dac_err" in text
    assert set(dac.SLICER_CELLS.values()).isdisjoint(dac.COPIES)
    plan = {"data": (0, 63, -63), "err": (0, -127, 127)}
    positions = {kind.name: {int(code): float(code) for code in kind.codes} for kind in dac.KINDS}
    deck = dac.seed_trip_deck(0.7, plan, positions)
    assert ".include mismatch.spice" in deck and "vss dac_bias" in deck and "tran 1.500e-12" in deck
    assert "vbn_dac vdd vss dac_seed_err_slicer" in deck


def seed_result(seed, zero=0.0, step=2.4e-3, err_step=3e-3, data_carry=2e-3, err_carry=3e-3):
    trips = {}
    for kind, unit in ((("data", 63), step), (("err", 127), err_step)):
        name, end = kind
        for code in (0, -end, end):
            trips[name, code] = zero + code * unit
    steps = {"data": [(15, -1.0, 0.030, 0.030 + data_carry), (-16, -0.5, -0.032, -0.032 + data_carry)],
             "err": [(31, -2.0, 0.093, 0.093 + err_carry), (-32, -1.0, -0.096, -0.096 + err_carry)]}
    return {"seed": seed, "trips": trips, "steps": steps}


def test_falls_count_only_beyond_twice_the_resolution(dac):
    fall = dac.FALL
    assert fall == pytest.approx(2 * dac.RESOLUTION) and dac.RESOLUTION <= 0.5e-3
    steps = [(1, 0.0, 0.010, 0.010 - 0.9 * fall), (3, 0.0, 0.010, 0.010 - 1.1 * fall), (5, 0.0, 0.010, 0.012)]
    assert dac.falls(steps) == 1
    assert dac.falls([(1, 0.0, 0.012, 0.010)]) == 1 and dac.falls([(1, 0.0, 0.010, 0.012)]) == 0


def test_trip_reach_takes_the_smaller_sign_from_code_zero(dac):
    trips = {("data", 0): 0.010, ("data", 63): 0.140, ("data", -63): -0.110}
    assert dac.trip_reach(trips, dac.DATA) == pytest.approx(0.120)
    trips = {("data", 0): -0.010, ("data", 63): 0.110, ("data", -63): -0.140}
    assert dac.trip_reach(trips, dac.DATA) == pytest.approx(0.120)
    assert dac.trip_lsb(trips, dac.DATA) == pytest.approx(0.250 / 126)


def test_figures_take_the_worst_seed_in_either_order(dac, tmp_path):
    codes = tmp_path / "codes.json"
    codes.write_text(json.dumps({"corners": {"ss": {"h1": -9, "dlev": 74, "err": 65}}}))
    good = seed_result(1, zero=0.005)
    bad = seed_result(2, step=2.2e-3, err_step=2.5e-3, data_carry=-1.5e-3, err_carry=-2e-3)
    bad["steps"]["err"][1] = (-32, -1.0, -0.096, -0.096 - 0.8 * dac.FALL)
    for results in ([good, bad], [bad, good]):
        out = dac.figures(results, "ss", codes)
        assert out["range_mv"] == pytest.approx(2.2 * 63)
        assert out["nonmonotonic_steps"] == 2
        assert out["err_nonmonotonic_steps"] == 1
        assert out["err_reach_mv"] == pytest.approx(2.5 * 127)
        assert out["data_step_mv"] == pytest.approx(2.3)
        assert out["err_step_mv"] == pytest.approx(2.75)
        assert out["err_need_mv"] == pytest.approx(83 * 2.75 + dac.TRIM_MV)
        assert out["data_carry_min_mv"] == pytest.approx(-1.5)
        assert out["err_carry_min_mv"] == pytest.approx(-2.0)
        assert out["seeds"] == 2


def test_figures_refuse_no_seed_or_a_missing_trip(dac, tmp_path):
    codes = tmp_path / "codes.json"
    codes.write_text(json.dumps({"corners": {"ss": {"h1": -9, "dlev": 74, "err": 65}}}))
    with pytest.raises(dac.DacError, match="no seed"):
        dac.figures([], "ss", codes)
    broken = seed_result(1)
    del broken["trips"]["err", 127]
    with pytest.raises(KeyError):
        dac.figures([broken], "ss", codes)


def test_seed_report_names_every_searched_carry(dac):
    result = seed_result(3, data_carry=-1e-3)
    text = dac.seed_report(result)
    assert "seed 3 data +15 to +16: guide -1.00 LSB, trips 30.000 and 29.000 mV, step -1.000 mV, falls" in text
    assert "seed 3 err -32 to -31: guide -1.00 LSB" in text and "=" not in text
    assert "seed 3 err trips at -127, 0 and +127: -381.000, 0.000 and 381.000 mV" in text


def test_figures_refuse_a_resolution_coarser_than_a_quarter_step(dac, tmp_path):
    codes = tmp_path / "codes.json"
    codes.write_text(json.dumps({"corners": {"ss": {"h1": -9, "dlev": 74, "err": 65}}}))
    assert dac.figures([seed_result(1, step=4 * dac.RESOLUTION)], "ss", codes)["seeds"] == 1
    with pytest.raises(dac.DacError, match="quarter"):
        dac.figures([seed_result(1, step=3.9 * dac.RESOLUTION)], "ss", codes)
