# ----------------------------------------------------------------------
# test_flow.py   Reading of the flow's timing and route reports
# ----------------------------------------------------------------------

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow    # noqa: E402
from flow import FlowError, figures, read_derate, read_route, read_timing    # noqa: E402


def timing_report(corner, setup="12.5", hold="3.0", unconstrained="", clocks=("clk2g 500.000000",)):
    lines = [f"kiebitz corner {corner}",
             "kiebitz begin slack_max", f"worst slack max {setup}", "kiebitz end slack_max",
             "kiebitz begin slack_min", f"worst slack min {hold}", "kiebitz end slack_min",
             "kiebitz begin unconstrained", *([unconstrained] if unconstrained else []), "kiebitz end unconstrained",
             "kiebitz begin input_clocks", *(f"kiebitz input_clock: {clock}" for clock in clocks),
             "kiebitz end input_clocks"]
    return "\n".join(lines) + "\n"


def reports(slow, fast):
    return {"slow": read_timing(slow, "slow"), "fast": read_timing(fast, "fast")}


# ----------------------------------------------------------------------
# Slack of two corners
# ----------------------------------------------------------------------

def test_worse_corner_taken_either_way():
    first = figures(reports(timing_report("slow", setup="-4.0", hold="9.0"),
                            timing_report("fast", setup="30.0", hold="1.5")), 5.0, 0)
    second = figures(reports(timing_report("slow", setup="30.0", hold="1.5"),
                             timing_report("fast", setup="-4.0", hold="9.0")), 5.0, 0)
    for result in (first, second):
        assert result["setup_slack_ps"] == -4.0
        assert result["hold_slack_ps"] == 1.5


def test_figures_named_as_the_rows_read_them():
    result = figures(reports(timing_report("slow"), timing_report("fast")), 5.0, 2)
    assert result == {"setup_slack_ps": 12.5, "hold_slack_ps": 3.0, "route_violations": 2,
                      "unconstrained_endpoints": 0, "derate_pct": 5.0, "input_period_ps": 500.0}


def test_unconstrained_endpoints_counted():
    slow = timing_report("slow", unconstrained="Warning: There are 12 unconstrained endpoints.")
    result = figures(reports(slow, timing_report("fast")), 5.0, 0)
    assert result["unconstrained_endpoints"] == 12


def test_slowest_input_clock_taken():
    slow = timing_report("slow", clocks=("clk2g 500.000000", "clk_word 2000.000000"))
    result = figures(reports(slow, timing_report("fast")), 5.0, 0)
    assert result["input_period_ps"] == 2000.0


def test_one_corner_missing_fails():
    with pytest.raises(FlowError, match="not of"):
        figures({"slow": read_timing(timing_report("slow"), "slow")}, 5.0, 0)


# ----------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------

def test_report_of_another_corner_fails():
    with pytest.raises(FlowError, match="not of corner fast"):
        read_timing(timing_report("slow"), "fast")


def test_missing_section_fails():
    text = timing_report("slow").replace("kiebitz end slack_min\n", "")
    with pytest.raises(FlowError, match="slack_min"):
        read_timing(text, "slow")


def test_empty_report_fails():
    with pytest.raises(FlowError):
        read_timing("", "slow")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="garbled worst max slack"):
        read_timing(timing_report("slow", setup="INF"), "slow")


def test_garbled_unconstrained_count_fails():
    text = timing_report("slow", unconstrained="Warning: There are some unconstrained endpoints.")
    with pytest.raises(FlowError, match="garbled count"):
        read_timing(text, "slow")


def test_no_input_clock_fails():
    with pytest.raises(FlowError, match="no clock reaches"):
        read_timing(timing_report("slow", clocks=()), "slow")


def test_derate_read_back():
    assert read_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == pytest.approx(5.0)
    assert read_derate("set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n") == pytest.approx(2.0)


def test_missing_derate_fails():
    with pytest.raises(FlowError, match="no early and late"):
        read_derate("set_timing_derate -late 1.0500\n")


def test_derate_of_some_cells_only_fails():
    with pytest.raises(FlowError, match="not one factor"):
        read_derate("set_timing_derate -early 0.9500 [get_cells u1]\nset_timing_derate -late 1.0500\n")


def test_route_count_read(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert read_route(path) == 0


@pytest.mark.parametrize("text", ["", "{", json.dumps({"other": 1}),
                                  json.dumps({"detailedroute__route__drc_errors": "none"})])
def test_missing_or_garbled_route_report_fails(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(FlowError):
        read_route(path)


def test_absent_route_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read_route(tmp_path / "5_2_route.json")


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.main([])


def test_no_route_figure_before_detailed_routing():
    result = figures(reports(timing_report("slow"), timing_report("fast")), 5.0)
    assert "route_violations" not in result


def test_stages_end_at_global_route_or_the_final_report():
    assert flow.STAGES["global"][1] == "5_1_grt.odb"
    assert flow.STAGES["final"][1] == "6_final.odb"
