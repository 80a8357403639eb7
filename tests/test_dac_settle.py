# ----------------------------------------------------------------------
# test_dac_settle.py   Arithmetic and deck of the DAC settling bench
# ----------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "dac_settle.py"


@pytest.fixture(scope="module")
def settle():
    spec = importlib.util.spec_from_file_location("dac_settle", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------
# Codes and decisions
# ----------------------------------------------------------------------

def test_code_bits(settle):
    assert settle.code_bits(16) == [0, 0, 1, 0, 0, 0, 0]
    assert settle.code_bits(-15) == [1, 0, 0, 1, 1, 1, 1]
    with pytest.raises(settle.SettleError):
        settle.code_bits(64)


def test_decide(settle):
    assert settle.decide(0.69, 0.7) == 1
    assert settle.decide(0.01, 0.7) == 0
    assert settle.decide(0.35, 0.7) is None


# ----------------------------------------------------------------------
# Trip bracket
# ----------------------------------------------------------------------

def test_bracket_finds_adjacent_levels(settle):
    levels = [1e-3, 2e-3, 3e-3, 4e-3]
    rows = [[0, 0], [0, 0], [1, 1], [1, 1]]
    assert settle.bracket(levels, rows) == (2e-3, 3e-3)


def test_bracket_skips_undecided_level(settle):
    levels = [1e-3, 2e-3, 3e-3, 4e-3]
    rows = [[0, 0], [0, None], [1, 0], [1, 1]]
    assert settle.bracket(levels, rows) == (1e-3, 4e-3)


def test_bracket_without_trip_fails(settle):
    with pytest.raises(settle.SettleError):
        settle.bracket([1e-3, 2e-3], [[0, 0], [0, 0]])


def test_bracket_inverted_fails(settle):
    with pytest.raises(settle.SettleError):
        settle.bracket([1e-3, 2e-3, 3e-3], [[1, 1], [0, 0], [1, 1]])


# ----------------------------------------------------------------------
# Settling count
# ----------------------------------------------------------------------

def test_settle_cycles(settle):
    assert settle.settle_cycles([0, 0, 0], 0) == 1
    assert settle.settle_cycles([1, 1, 0, 0], 0) == 3
    assert settle.settle_cycles([1, 0, 1, 0, 0], 0) == 4
    assert settle.settle_cycles([None, 0, 0], 0) == 2


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def test_deck_changes_only_differing_bits(settle):
    copies = [settle.Copy("a", 0.01, 15, 16)]
    text = settle.deck(copies, 10, 4)
    assert "vm4_a m4_a 0 pwl(" in text
    assert "vm0_a m0_a 0 pwl(" in text
    assert "vm5_a m5_a 0 {0*vdd}" in text
    assert "xdac_a s_a m5_a m4_a m3_a m2_a m1_a m0_a ip_a in_a vbn_a vdd vss thr_dac" in text
    assert "wrdata decisions.txt v(q_a)" in text
    assert "rshunt=1e10" in text


def test_code_changes_in_precharge(settle):
    line = settle.code_source("m4_a", 0, 1, 5.0 * settle.PERIOD)
    times = [float(word) for word in line.split("pwl(")[1].split()[2::2][:2]]
    edges = [settle.PERIOD / 2 + k * settle.PERIOD for k in range(8)]
    for time in times:
        phase = min(abs(time - edge) for edge in edges)
        assert phase > settle.EDGE


def test_parse_trips(settle):
    assert settle.parse_trips("6:13.5,16:37.8") == {6: pytest.approx(13.5e-3), 16: pytest.approx(37.8e-3)}
    with pytest.raises(settle.SettleError):
        settle.parse_trips("6=13.5")
