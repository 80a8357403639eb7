# ----------------------------------------------------------------------
# test_wireloads.py   Doubled wire-load runner and the settings' reach
# ----------------------------------------------------------------------

import importlib.util
import json
import pathlib
import shutil
import subprocess

import pytest

from kiebitz import corner as cornerlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("wireloads", ROOT / "benches" / "wireloads.py")
wireloads = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wireloads)

LANE_LOG = """model_inner_eye_mv = 252.800
training_ready = 1
training_flags = 0
training_word_clocks = 4402
logic_h1_code = 0
logic_dlev_code = 66
logic_trim_even_up = -3
logic_trim_even_lo = 2
logic_trim_odd_up = 1
logic_trim_odd_lo = -4
logic_trim_err = 5
code_table_distance = 1
logic_model_eye_mv = 252.800
bit_errors = 0
bits_compared = 272
inner_eye_mv = 267.10
eye_width_ui = 0.870
model_eye_error_pct = 5.40
lane_cpu_s_per_bit = 2.810
"""
OFFSET_LOG = """# h1 and the model case from build/wireloads/cases_ss_loop
raw_mv = 33.2500
residual_mv = 3.6800
trim_h1_error_mv = 0.0000
# corner ss, h1 0, seeds 1-4, CPU time 261.6 s, wall 270.0 s
"""
LOOP_LOG = """case 1 (even up rising): right, overdrive 10.15 mV
slack_ps = 36.3
strongarm_ps = 14.1
sr_latch_ps = 5.2
mux_latch_ps = 3.5
wrong_decisions = 0
kick_mv = 0.99
"""
LOOP_OUTPUT = """loop ss wire_loop=2.0: slack_ps=36.3, wrong_decisions=0
row loop_slack, met on the schematic: 36.3 ps (at least 0) at ss wire_loop=2.0
row loop_wrong_decisions, met on the schematic: 0 (at most 0) at ss wire_loop=2.0
Not a sign-off. Schematic of rx_bias; runs in build/wireloads/ss_loop_loop/spec
"""


# ----------------------------------------------------------------------
# Command lines
# ----------------------------------------------------------------------
def test_command_as_built_moves_nothing():
    words = wireloads.command("lane", "ss", "built", pathlib.Path("out"))
    assert words[:6] == ["signoff", "sim", "signoff/kiebitz_rx.toml", "lane", "--corner", "ss"]
    assert "--at" not in words
    assert words[words.index("-j") + 1] == "1"
    assert words[words.index("--out") + 1] == "out"


def test_command_doubles_the_loop():
    words = wireloads.command("loop", "ff", "loop", pathlib.Path("out"))
    assert words[-2:] == ["--at", "wire_loop=2"]
    assert words.count("--at") == 1


def test_command_doubles_every_load():
    words = wireloads.command("offset", "ss", "all", pathlib.Path("out"))
    assert words[-4:] == ["--at", "wire_loop=2", "--at", "wire_all=2"]


def test_wire_values():
    assert wireloads.wire_values("built") == {"wire_loop": 1.0, "wire_all": 1.0}
    assert wireloads.wire_values("loop") == {"wire_loop": 2.0, "wire_all": 1.0}
    assert wireloads.wire_values("all") == {"wire_loop": 2.0, "wire_all": 2.0}


def test_environment_hands_on_cases_only_when_given(monkeypatch, tmp_path):
    monkeypatch.setenv(cornerlib.CASES_VARIABLE, "/stale")
    assert cornerlib.CASES_VARIABLE not in wireloads.environment()
    assert wireloads.environment(tmp_path)[cornerlib.CASES_VARIABLE] == str(tmp_path)
    assert wireloads.environment()["PATH"].startswith(str(ROOT / "build" / "venv" / "bin"))


# ----------------------------------------------------------------------
# Output of one run
# ----------------------------------------------------------------------
def test_figures_of_lane():
    figures = wireloads.figures_of(LANE_LOG, "lane")
    assert figures["inner_eye_mv"] == 267.1
    assert figures["logic_model_eye_mv"] == 252.8
    assert figures["logic_dlev_code"] == 66
    assert figures["bits_compared"] == 272


def test_figures_of_offset_and_loop():
    assert wireloads.figures_of(OFFSET_LOG, "offset")["residual_mv"] == 3.68
    loop = wireloads.figures_of(LOOP_LOG, "loop")
    assert loop["slack_ps"] == 36.3 and loop["mux_latch_ps"] == 3.5


def test_figures_of_loop_with_nothing_resolved():
    figures = wireloads.figures_of("slack_ps = -62.5\nwrong_decisions = 8\n", "loop")
    assert figures == {"slack_ps": -62.5, "wrong_decisions": 8}


@pytest.mark.parametrize("bench, log, missing", [
    ("lane", LANE_LOG.replace("inner_eye_mv = 267.10\n", ""), "inner_eye_mv"),
    ("lane", LANE_LOG.replace("logic_dlev_code = 66\n", ""), "logic_dlev_code"),
    ("offset", OFFSET_LOG.replace("residual_mv = 3.6800\n", ""), "residual_mv"),
    ("loop", LOOP_LOG.replace("slack_ps = 36.3\n", ""), "slack_ps"),
])
def test_missing_figure_fails(bench, log, missing):
    with pytest.raises(wireloads.WireloadError, match=f"printed no {missing}"):
        wireloads.figures_of(log, bench)


@pytest.mark.parametrize("value", ["nan", "inf", "none"])
def test_unreadable_figure_fails(value):
    with pytest.raises(wireloads.WireloadError, match="slack_ps"):
        wireloads.figures_of(LOOP_LOG.replace("slack_ps = 36.3", f"slack_ps = {value}"), "loop")


def test_rows_of_keeps_rows_as_printed():
    rows = wireloads.rows_of(LOOP_OUTPUT)
    assert rows == LOOP_OUTPUT.splitlines()[1:3]


# ----------------------------------------------------------------------
# A run judged
# ----------------------------------------------------------------------
PARAMS_INCLUDE = f".include {cornerlib.PARAMS}"


def fake_run(tmp_path, bench="loop", setting="loop", log=LOOP_LOG, restate=True):
    """A run folder as signoff sim leaves it: header, levels, a deck and the bench's log."""
    out = tmp_path / "out"
    folder = out / "spec" / bench / f"ss_{setting}"
    folder.mkdir(parents=True)
    moved = dict(wireloads.SETTINGS[setting][1])
    (folder / "header.spice").write_text("* ss\n.param vdd=0.665\n.param cscale=1.2\n" +
                                         "".join(f".param {name}={value}.0\n" for name, value in moved.items()))
    levels = f"{PARAMS_INCLUDE}\n"
    (folder / "levels.spice").write_text(cornerlib.restated(levels, folder / "header.spice") if restate else levels)
    (folder / "loop_run.sp").write_text("title\n.include header.spice\n.include levels.spice\n.end\n")
    (folder / "command.log").write_text(log)
    return out


def test_judge_measures_a_run(tmp_path):
    out = fake_run(tmp_path)
    run = wireloads.judge(wireloads.Run("loop", "ss", "loop"), LOOP_OUTPUT, 0, out)
    assert run.status == "measured"
    assert run.figures["slack_ps"] == 36.3
    assert len(run.rows) == 2
    assert run.decks == "1 decks end at wire_loop 2, wire_all 1"


def test_judge_keeps_a_missed_row_measured(tmp_path):
    out = fake_run(tmp_path)
    output = LOOP_OUTPUT.replace("row loop_slack, met", "row loop_slack, missed")
    run = wireloads.judge(wireloads.Run("loop", "ss", "loop"), output, 1, out)
    assert run.status == "measured"
    assert "missed" in run.rows[0]


@pytest.mark.parametrize("output, returncode, reason", [
    ("", 1, "printed no row"),
    ("loop ss: loop: the code table has no row for ss; see log\n"
     "row loop_slack, not measured: loop: the code table has no row for ss\n", 1, "not measured"),
    (LOOP_OUTPUT, 1, "exited 1 with no row missed"),
])
def test_judge_records_a_failed_run(tmp_path, output, returncode, reason):
    out = fake_run(tmp_path)
    run = wireloads.judge(wireloads.Run("loop", "ss", "loop"), output, returncode, out)
    assert run.status == "failed"
    assert reason in run.reason


def test_judge_fails_a_missing_figure(tmp_path):
    out = fake_run(tmp_path, log=LOOP_LOG.replace("wrong_decisions = 0\n", ""))
    run = wireloads.judge(wireloads.Run("loop", "ss", "loop"), LOOP_OUTPUT, 0, out)
    assert run.status == "failed"
    assert "printed no wrong_decisions" in run.reason


def test_judge_fails_a_deck_without_the_setting(tmp_path):
    out = fake_run(tmp_path, restate=False)
    run = wireloads.judge(wireloads.Run("loop", "ss", "loop"), LOOP_OUTPUT, 0, out)
    assert run.status == "failed"
    assert "leaves wire_loop at 1, not 2" in run.reason


def test_judge_fails_without_a_run_folder(tmp_path):
    run = wireloads.judge(wireloads.Run("loop", "ss", "loop"), LOOP_OUTPUT, 0, tmp_path / "none")
    assert run.status == "failed"
    assert "0 run folders" in run.reason


def test_carried_passes_over_subcircuit_params(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text("title\n.param wire_all=2\n.subckt x a\n.param wire_all=5\n.ends x\n.end\n")
    assert wireloads.carried(deck, (tmp_path,)) == {"wire_all": "2"}


def test_carried_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text("title\n.include gone.spice\n.end\n")
    with pytest.raises(wireloads.WireloadError, match="missing"):
        wireloads.carried(deck, (tmp_path,))


# ----------------------------------------------------------------------
# Settings restated after params.spice
# ----------------------------------------------------------------------
def test_restated_follows_the_params_include(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.665\n.param wire_all=2.0\n.param wire_loop=2.0\n")
    text = cornerlib.restated(f"{PARAMS_INCLUDE}\n.include dfe.spice\n", header)
    lines = text.splitlines()
    assert lines[0] == PARAMS_INCLUDE
    assert lines[2:4] == [".param wire_all=2.0", ".param wire_loop=2.0"]
    assert lines[-1] == ".include dfe.spice"
    assert "vdd" not in text


def test_restated_leaves_an_as_built_header_alone(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    levels = f"{PARAMS_INCLUDE}\n"
    assert cornerlib.restated(levels, header) == levels
    assert cornerlib.restated("* levels\n", tmp_path / "none.spice") == "* levels\n"


def test_restated_needs_a_header(tmp_path):
    with pytest.raises(cornerlib.CornerError, match="cannot read"):
        cornerlib.restated(f"{PARAMS_INCLUDE}\n", tmp_path / "none.spice")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("restate, ohms", [(False, 1000.0), (True, 2000.0)])
def test_last_definition_wins_in_ngspice(tmp_path, restate, ohms):
    header = tmp_path / "header.spice"
    header.write_text(".param wire_loop=2.0\n")
    levels = f"{PARAMS_INCLUDE}\n"
    (tmp_path / "levels.spice").write_text(cornerlib.restated(levels, header) if restate else levels)
    (tmp_path / "deck.sp").write_text("wire parameter order\n.include header.spice\n.include levels.spice\n"
                                      "v1 a 0 1\nr1 a 0 {1k*wire_loop}\n.control\nop\nprint i(v1)\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    current = [line for line in done.stdout.splitlines() if line.startswith("i(v1)")]
    assert current, done.stdout + done.stderr
    assert abs(-1 / float(current[0].split("=")[1]) - ohms) < 1e-6


def test_case_folder(monkeypatch, tmp_path):
    monkeypatch.delenv(cornerlib.CASES_VARIABLE, raising=False)
    assert cornerlib.case_folder() == cornerlib.CASES
    monkeypatch.setenv(cornerlib.CASES_VARIABLE, str(tmp_path))
    assert cornerlib.case_folder() == tmp_path
    monkeypatch.setenv(cornerlib.CASES_VARIABLE, str(tmp_path / "none"))
    with pytest.raises(cornerlib.CornerError, match="not a folder"):
        cornerlib.case_folder()


# ----------------------------------------------------------------------
# Codes handed on and the order of runs
# ----------------------------------------------------------------------
def test_hand_on_writes_the_lane_codes(tmp_path):
    out = tmp_path / "ss_loop_lane"
    folder = out / "spec" / "lane" / "ss_wire_loop_2.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(LANE_LOG)
    shutil.copyfile(ROOT / "tests" / "cases" / "lane_ss.json", folder / "logic_case.json")
    run = wireloads.Run("lane", "ss", "loop", "measured", figures={"logic_h1_code": 10, "logic_dlev_code": 120})
    cases = tmp_path / "cases"
    text = wireloads.hand_on(run, out, cases)
    table = json.loads((cases / "lane_codes.json").read_text())
    assert table["corners"] == {"ss": {"h1": 10, "dlev": 120, "err": 127}}
    assert (cases / "lane_ss.json").read_text() == (folder / "logic_case.json").read_text()
    assert "h1 10, dlev 120, err 127" in text


def test_hand_on_fails_an_unreadable_case(tmp_path):
    out = tmp_path / "ss_loop_lane"
    folder = out / "spec" / "lane" / "ss_wire_loop_2.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(LANE_LOG)
    (folder / "logic_case.json").write_text("{}")
    run = wireloads.Run("lane", "ss", "loop", "measured", figures={"logic_h1_code": 0, "logic_dlev_code": 66})
    with pytest.raises(wireloads.WireloadError, match="model case"):
        wireloads.hand_on(run, out, tmp_path / "cases")


def test_run_all_orders_and_fails_the_dependents(monkeypatch, tmp_path):
    started = []

    def simulate(run, folder, cases=None):
        started.append((run.bench, run.setting, cases))
        run.status = "failed" if run.bench == "lane" else "measured"
        run.reason = "lane: stopped" if run.bench == "lane" else ""
        return run

    monkeypatch.setattr(wireloads, "simulate", simulate)
    runs = wireloads.run_all(wireloads.plan(("lane", "loop"), ("ss",), ("built", "loop")), tmp_path, 2)
    by_key = {(run.bench, run.setting): run for run in runs}
    assert by_key["loop", "built"].status == "measured"
    assert "committed code table" in by_key["loop", "built"].codes
    assert by_key["loop", "loop"].status == "failed"
    assert "its lane run failed" in by_key["loop", "loop"].reason
    assert ("loop", "loop", None) not in started


def test_run_all_without_the_lane(monkeypatch, tmp_path):
    monkeypatch.setattr(wireloads, "simulate", lambda run, folder, cases=None: run)
    runs = wireloads.run_all(wireloads.plan(("loop",), ("ss",), ("all",)), tmp_path, 1)
    assert runs[0].status == "failed"
    assert "lane bench was not run" in runs[0].reason


def test_report_records_failures():
    runs = [wireloads.Run("lane", "ss", "built", "measured", cpu_s=1200.0,
                          figures=wireloads.figures_of(LANE_LOG, "lane")),
            wireloads.Run("loop", "ss", "all", "failed", "no codes of this setting, because its lane run failed")]
    text = wireloads.report(runs, "benches/wireloads.py --bench lane loop", "0123abc")
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by make wireloads (benches/wireloads.py)")
    assert lines[1] == "# Commit 0123abc."
    assert lines[2] == "# Command: benches/wireloads.py --bench lane loop"
    assert "[ss all] wire_loop = wire_all = 2 (--at wire_loop=2 --at wire_all=2)" in text
    assert "loop: failed, CPU not measured" in text
    assert "  reason: no codes of this setting, because its lane run failed" in text
    summary = [line for line in lines if line.startswith("ss ")]
    assert summary[0].split()[:6] == ["ss", "built", "267.1", "252.8", "0.870", "0/272"]
    assert summary[1].split()[2:] == ["-"] * 9
