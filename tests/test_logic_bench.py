# ----------------------------------------------------------------------
# test_logic_bench.py   Parsing, counting and one training run of the logic bench
# ----------------------------------------------------------------------

import importlib.util
import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic.py"
CASES  = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def results(bench):
    import logic_results
    return logic_results


def run_script(*arguments):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=env,
                          timeout=300)


# ----------------------------------------------------------------------
# Codes and STATUS
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value, width, code", [
    (0b0000000, 7, 0),
    (0b0000101, 7, 5),
    (0b1000101, 7, -5),
    (0b0111111, 7, 63),
    (0b1111111, 7, -63),
    (0b1000000, 7, 0),
    (0b01100100, 8, 100),
    (0b11100100, 8, -100),
    (0b11111111, 8, -127),
])
def test_sign_magnitude(results, value, width, code):
    assert results.from_sign_magnitude(value, width) == code


@pytest.mark.parametrize("value, width", [(128, 7), (-1, 7), (256, 8), (None, 7), (True, 7), ("5", 7)])
def test_sign_magnitude_refuses_garbage(results, value, width):
    with pytest.raises(results.ResultError):
        results.from_sign_magnitude(value, width)


@pytest.mark.parametrize("value, code", [(0x0C, 12), (0xF4, -12), (0x7F, 127), (0x80, -128), (0xFF, -1)])
def test_twos_complement(results, value, code):
    assert results.from_twos_complement(value, 8) == code
    assert results.to_twos_complement(code, 8) == value


def test_twos_complement_range(results):
    with pytest.raises(results.ResultError):
        results.to_twos_complement(128, 8)
    with pytest.raises(results.ResultError):
        results.from_twos_complement(0x100, 8)


def test_status_fields(results):
    status = results.decode_status(5 | 1 << 4 | 1 << 16)
    assert status["state"] == "READY" and status["ready"] and status["prbs_lock"]
    assert results.raised(status) == []

    assert results.raised(results.decode_status(6 | 1 << 5)) == ["cal_timeout_even_up"]
    assert results.raised(results.decode_status(6 | 1 << 15)) == ["check_timeout"]
    assert results.raised(results.decode_status(6 | 1 << 11 | 1 << 14)) == ["force_odd", "saturation"]
    failed = results.decode_status(6 | 1 << 10)
    assert failed["state"] == "FAILED" and not failed["ready"] and not failed["prbs_lock"]
    assert results.raised(failed) == ["force_even"]


def test_status_refuses_garbage(results):
    for value in (-1, 1 << 32, None, 2.0):
        with pytest.raises(results.ResultError):
            results.decode_status(value)


# ----------------------------------------------------------------------
# Verdicts and counting
# ----------------------------------------------------------------------

def test_verdict_lines(results):
    passed = results.verdict("bringup_tt", {"train_clocks": 3913, "h1": "8 (best 8.29)", "scale": 2.291}, [])
    failed = results.verdict("no_far_end", {"flags": ["live_timeout", "saturation"]}, ["flags wrong"])
    assert results.verdict_line(passed) == "case bringup_tt: pass, train_clocks 3913, h1 8 (best 8.29), scale 2.29"
    assert results.verdict_line(failed) == "case no_far_end: fail, flags live_timeout,saturation. Missed: flags wrong"
    assert "=" not in results.verdict_line(passed) + results.verdict_line(failed)


def write(folder, result):
    (folder / f"{result['case']}.json").write_text(json.dumps(result))


def test_report_counts_failures(bench, results, tmp_path):
    write(tmp_path, results.verdict("one", {"figure": 1}, []))
    write(tmp_path, results.verdict("two", {}, ["a miss"]))
    write(tmp_path, results.verdict("three", {}, ["a miss", "another"]))
    listed = tmp_path / "listed.txt"
    listed.write_text("# none\n")
    lines, complete = bench.report(tmp_path, ["one", "two", "three"], listed)
    assert complete
    assert lines[-3:] == ["failures = 2", "listed_misses = 0", "cases = 3"]
    assert lines[0] == "case one: pass, figure 1"


def test_listed_miss_is_printed_not_counted(bench, results, tmp_path):
    write(tmp_path, results.verdict("one", {}, []))
    write(tmp_path, results.verdict("two", {}, ["a miss"]))
    listed = tmp_path / "listed.txt"
    listed.write_text("two  a known reason\n")
    lines, complete = bench.report(tmp_path, ["one", "two"], listed)
    assert complete
    assert "case two is a listed miss: a known reason" in lines
    assert lines[-3:] == ["failures = 0", "listed_misses = 1", "cases = 2"]


def test_stale_or_unknown_listed_miss_fails(bench, results, tmp_path):
    write(tmp_path, results.verdict("one", {}, []))
    listed = tmp_path / "listed.txt"
    listed.write_text("one  fixed since\nzero  no such case\n")
    lines, complete = bench.report(tmp_path, ["one"], listed)
    assert complete
    assert "case one passes but is listed as a miss (fixed since)" in lines
    assert "listed miss zero is no case of the bench" in lines
    assert lines[-3:] == ["failures = 2", "listed_misses = 0", "cases = 1"]


def test_listed_miss_without_reason_is_a_crash(bench, results, tmp_path):
    write(tmp_path, results.verdict("one", {}, []))
    listed = tmp_path / "listed.txt"
    listed.write_text("one\n")
    lines, complete = bench.report(tmp_path, ["one"], listed)
    assert not complete
    assert "needs its reason" in lines[-1]


def test_committed_listed_misses_name_cases(bench):
    listed = bench.read_listed_misses(bench.LISTED_MISSES)
    assert set(listed) <= set(bench.case_names())


def test_missing_result_is_a_crash(bench, results, tmp_path):
    write(tmp_path, results.verdict("one", {}, []))
    lines, complete = bench.report(tmp_path, ["one", "two"])
    assert not complete
    assert "case two left no result" in lines
    assert not any(line.startswith(("failures", "cases")) for line in lines)


GARBLED = [
    "{",
    '{"case": "one"}',
    '{"case": "other", "passed": true, "figures": {}, "misses": []}',
    '{"case": "one", "passed": true, "figures": {}, "misses": ["a miss"]}',
    '{"case": "one", "passed": "yes", "figures": {}, "misses": []}',
]


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_result_is_a_crash(bench, tmp_path, text):
    (tmp_path / "one.json").write_text(text)
    lines, complete = bench.report(tmp_path, ["one"])
    assert not complete
    assert len(lines) == 1 and "case one" in lines[0]


def test_case_names_cover_every_corner(bench):
    names = bench.case_names(("tt", "ss"))
    assert names[:6] == ["bringup_tt", "bringup_ss", "code_delay_tt_plus_first", "code_delay_tt_minus_first",
                         "code_delay_ss_plus_first", "code_delay_ss_minus_first"]
    assert len(names) == len(set(names)) == 6 + len(bench.FIXED_CASES)


# ----------------------------------------------------------------------
# Training run
# ----------------------------------------------------------------------

def test_train_ends_ready(tmp_path):
    run = run_script("train", "--case", str(CASES / "lane_synthetic.json"), "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    result = json.loads((tmp_path / "training.json").read_text())
    assert result["state"] == "READY" and result["ready"]
    assert not any(result["flags"].values())
    assert 0 < result["train_clocks"] < 50_000
    assert set(result["codes"]) == set(result["best_codes"]) == {"even_up", "even_lo", "odd_up", "odd_lo", "err",
                                                                 "h1", "dlev"}
    clocks = [row[0] for row in result["trace"]["rows"]]
    assert clocks[0] <= 16 and max(b - a for a, b in zip(clocks, clocks[1:])) <= 16


def test_train_refuses_missing_case(tmp_path):
    run = run_script("train", "--case", str(tmp_path / "nothing.json"), "--out", str(tmp_path))
    assert run.returncode != 0
    assert "no case file" in run.stderr


def test_plot_refuses_empty_trace(bench, tmp_path):
    training = tmp_path / "training.json"
    training.write_text(json.dumps({"case": "lane_tt.json", "state": "READY", "end_clock": 0,
                                    "trace": {"columns": ["word_clock", "h1"], "rows": []}}))
    with pytest.raises(bench.LogicBenchError, match="no complete trace"):
        bench.plot_training(training, tmp_path / "plot.png")
