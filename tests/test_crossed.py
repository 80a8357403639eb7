# ----------------------------------------------------------------------
# test_crossed.py   Crossed-corner runner
# ----------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossed", ROOT / "benches" / "crossed.py")
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)

OUTPUT = """ctle ss cscale=0.8 rscale=0.8: peaking_db=5.7202, dc_gain_db=-10.808
row ctle_peaking, missed on the schematic: 5.72015 dB (at least 10) at ss cscale=0.8 rscale=0.8
Not a sign-off. Schematic of rx_term; runs in build/crossed/spec
"""


def test_command_moves_settings():
    words = crossed.command("ctle", "ss_low_passives", pathlib.Path("out"))
    assert words[:6] == ["signoff", "sim", "signoff/kiebitz_rx.toml", "ctle", "--corner", "ss"]
    assert words[-4:] == ["--at", "rscale=0.8", "--at", "cscale=0.8"]
    assert "-j" in words and words[words.index("-j") + 1] == "1"


def test_summary_keeps_rows_and_figures():
    lines = crossed.summary(OUTPUT)
    assert lines[0].startswith("ctle ss cscale=0.8 rscale=0.8: peaking_db=5.7202")
    assert lines[1].startswith("row ctle_peaking, missed")
    assert len(lines) == 2


def test_summary_keeps_a_cut_figure_line():
    output = ("model ss temp=-20.0: step_data_mv=1.9, h1_ratio=-0.126 and 10 more\n"
              "row h1_ratio, missed on the schematic: -0.126 (at least 0) at ss temp=-20.0\n")
    lines = crossed.summary(output)
    assert lines[0] == "model ss temp=-20.0: step_data_mv=1.9, h1_ratio=-0.126 and 10 more"
    assert len(lines) == 2


@pytest.mark.parametrize("output", ["", "signoff: no such bench\n", "ctle tt: peaking_db=1\n"])
def test_summary_without_row_fails(output):
    with pytest.raises(crossed.CrossedError):
        crossed.summary(output)


def test_report_lists_every_crossing_and_failure():
    results = {("ss_cold", "ctle"): ["row ctle_peaking, met on the schematic: 14 dB"],
               ("ff_hot_low", "ctle"): ["failed: signoff sim printed no row (exit 1)"]}
    text = crossed.report(results)
    assert text.startswith("# Written by make crossed")
    for name in crossed.CROSSINGS:
        assert f"[{name}]" in text
    assert "failed: signoff sim printed no row" in text
