# ----------------------------------------------------------------------
# test_cpu_report.py   CPU report of a sign-off run
# ----------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cpu_report  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_totals_by_run_and_bench(tmp_path):
    write(tmp_path / "spec/lane/tt/cpu_seconds.txt", "ngspice lane    900.00\nbench total    1000.50\n")
    write(tmp_path / "spec/lane/ss/cpu_seconds.txt", "bench total     200.00\n")
    write(tmp_path / "spec/dac/ss/seed_01/cpu_seconds.txt", "ngspice dc    50.0\n")
    write(tmp_path / "spec/dac/ss/cpu_seconds.txt", "bench total     60.00\n")
    runs = cpu_report.collect(tmp_path)
    assert runs["spec/lane/tt"][0] == pytest.approx(1000.5)
    assert runs["spec/dac/ss"][:3] == [pytest.approx(60.0), 2, 1]
    text = cpu_report.report(runs)
    assert "cpu bench spec/lane" in text and "20.0 min" in text
    assert text.splitlines()[-1] == "cpu logged by the benches 21.0 min"


def test_run_without_total_is_unlogged_not_zero(tmp_path):
    write(tmp_path / "spec/loop/ff/cpu_seconds.txt", "ngspice loop_search1    47.7\n")
    write(tmp_path / "spec/lane/tt/cpu_seconds.txt", "bench total    10.0\n")
    text = cpu_report.report(cpu_report.collect(tmp_path))
    assert "spec/loop/ff" in text and "unlogged" in text
    assert "cpu bench spec/loop" not in text


def test_garbled_total_fails(tmp_path):
    write(tmp_path / "spec/lane/tt/cpu_seconds.txt", "bench total    many\n")
    with pytest.raises(cpu_report.ReportError, match="garbled"):
        cpu_report.collect(tmp_path)


def test_missing_folder_or_logs_fail(tmp_path):
    with pytest.raises(cpu_report.ReportError, match="not a folder"):
        cpu_report.collect(tmp_path / "absent")
    with pytest.raises(cpu_report.ReportError, match="no CPU log"):
        cpu_report.collect(tmp_path)
