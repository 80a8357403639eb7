# ----------------------------------------------------------------------
# test_dac_benches.py   Common-mode check of the DAC step and settle decks
# ----------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "lane.py"


@pytest.fixture(scope="module")
def lane():
    spec = importlib.util.spec_from_file_location("lane_bench_dac", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_common_mode_within_tolerance(lane):
    lane.check_common_mode({"vcm_mv": 463.5}, 0.4644, "dac_trips")
    lane.check_common_mode({"vcm_mv": 474.0}, 0.4644, "dac_trips")


@pytest.mark.parametrize("printed, expected", [(475.0, 0.4644), (453.8, 0.4644), (0.4644, 0.4644)])
def test_common_mode_off_fails(lane, printed, expected):
    # 0.4644 printed as mV is the deck's volts mistaken for millivolts
    with pytest.raises(lane.LaneError, match="drives the slicer"):
        lane.check_common_mode({"vcm_mv": printed}, expected, "settle")


def test_common_mode_missing_fails(lane):
    with pytest.raises(lane.LaneError, match="printed no vcm_mv"):
        lane.check_common_mode({"trip_mv": 40.0}, 0.4644, "dac_trips")


def test_common_mode_not_finite_fails(lane):
    with pytest.raises(lane.LaneError):
        lane.check_common_mode({"vcm_mv": float("nan")}, 0.4644, "dac_trips")


def test_common_mode_without_ctle_figure_reads_the_deck(lane):
    # behavioural front ends give no CTLE common mode, and the figure must still be printed
    lane.check_common_mode({"vcm_mv": 463.5}, None, "dac_trips")
    with pytest.raises(lane.LaneError):
        lane.check_common_mode({}, None, "dac_trips")
