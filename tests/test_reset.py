# ----------------------------------------------------------------------
# test_reset.py   Log parsing and a run of the reset bench
# ----------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "reset.py"

CLEAN = """\
unknown_outputs = 0
reset bench finished
benches/reset_tb.sv:112: $finish called at 230750 (1ps)
"""

UNKNOWN = """\
unknown bits: 16 in read of offset 0x08
unknown bits: 7 in code_odd_lo after reset
unknown bits: 1 in cal after reset
unknown_outputs = 24
reset bench finished
"""


@pytest.fixture(scope="module")
def reset():
    spec = importlib.util.spec_from_file_location("reset_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_clean_log(reset):
    assert reset.parse_log(CLEAN) == (0, [])


def test_unknowns_counted_exactly(reset):
    total, parts = reset.parse_log(UNKNOWN)
    assert total == 24
    assert parts == [(16, "read of offset 0x08"), (7, "code_odd_lo after reset"), (1, "cal after reset")]


@pytest.mark.parametrize("text, message", [
    ("", "did not finish"),
    ("unknown_outputs = 0\n", "did not finish"),
    ("reset bench finished\n", "one unknown_outputs line"),
    ("unknown_outputs = 0\nunknown_outputs = 0\nreset bench finished\n", "one unknown_outputs line"),
    ("unknown_outputs = x\nreset bench finished\n", "one unknown_outputs line"),
    ("unknown_outputs = 3\nunknown_outputs = -3\nreset bench finished\n", "garbled unknown_outputs"),
    ("unknown bits: 3 in cal\nunknown_outputs = 2\nreset bench finished\n", "add up to 3"),
    ("unknown bits: 2 in cal\nunknown_outputs = 3\nreset bench finished\n", "add up to 2"),
    ("unknown bits: many in cal\nunknown_outputs = 0\nreset bench finished\n", "garbled line"),
])
def test_bad_log_fails(reset, text, message):
    with pytest.raises(reset.ResetBenchError, match=message):
        reset.parse_log(text)


def test_bench_after_reset():
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 0"


def test_missing_simulator_fails(tmp_path):
    environment = {"PATH": str(tmp_path), "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env=environment)
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert "unknown_outputs" not in result.stdout
