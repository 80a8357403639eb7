# ----------------------------------------------------------------------
# test_timestep.py   Tolerances of the time-step comparison
# ----------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import timestep  # noqa: E402


@pytest.mark.parametrize("reference, new, tolerance, kind, verdict", [
    (0, 0, 0, "same", "within"),
    (0, 1, 0, "same", "outside"),
    (100.0, 102.9, 0.03, "rel", "within"),
    (100.0, 103.1, 0.03, "rel", "outside"),
    (103.0, 100.0, 0.03, "rel", "within"),
    (0.834, 0.853, 0.02, "abs", "within"),
    (0.853, 0.832, 0.02, "abs", "outside"),
    (None, 1.0, 0.5, "abs", "outside"),
    (1.0, None, 0.5, "abs", "outside"),
])
def test_judge(reference, new, tolerance, kind, verdict):
    assert timestep.judge("figure", reference, new, tolerance, kind) == verdict


def test_judge_refuses_an_unknown_kind():
    with pytest.raises(timestep.TimestepError, match="unknown tolerance kind"):
        timestep.judge("figure", 1.0, 1.0, 0.1, "square")


FIGURES = {name: 1.0 for name, _, _ in timestep.TOLERANCES}
FIGURES["bit_errors"] = 0


def test_corner_within_and_outside():
    lines, ok = timestep.corner_block("tt", (dict(FIGURES), None), (dict(FIGURES), None))
    assert ok and lines[-1] == "verdict tt = within"
    moved = dict(FIGURES, inner_eye_mv=1.05)
    lines, ok = timestep.corner_block("tt", (dict(FIGURES), None), (moved, None))
    assert not ok and lines[-1] == "verdict tt = outside"


def test_corner_with_a_failed_or_silent_run_is_outside():
    lines, ok = timestep.corner_block("ff", (dict(FIGURES), None), (None, "exit 1: time step too small"))
    assert not ok and "a run failed" in lines[-1]
    missing = {key: value for key, value in FIGURES.items() if key != "h1_mv"}
    lines, ok = timestep.corner_block("ss", (dict(FIGURES), None), (missing, None))
    assert not ok and any(line.startswith("h1_mv") and line.endswith("outside") for line in lines)
