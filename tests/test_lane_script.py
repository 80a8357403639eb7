# ----------------------------------------------------------------------
# test_lane_script.py   Deck pieces and failure paths of the lane bench
# ----------------------------------------------------------------------

import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from kiebitz.corner import printed_figures, run_ngspice

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "lane.py"
UI     = 62.5e-12
VDD    = 0.7


@pytest.fixture(scope="module")
def lane():
    spec = importlib.util.spec_from_file_location("lane_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_script(*arguments, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({key: str(value) for key, value in environment.items()})
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=env,
                          timeout=60)


# ----------------------------------------------------------------------
# Code bits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value, width, bits", [
    (0,    7, [0, 0, 0, 0, 0, 0, 0]),
    (5,    7, [0, 0, 0, 0, 1, 0, 1]),
    (-5,   7, [1, 0, 0, 0, 1, 0, 1]),
    (12,   7, [0, 0, 0, 1, 1, 0, 0]),
    (63,   7, [0, 1, 1, 1, 1, 1, 1]),
    (-63,  7, [1, 1, 1, 1, 1, 1, 1]),
    (-100, 8, [1, 1, 1, 0, 0, 1, 0, 0]),
    (127,  8, [0, 1, 1, 1, 1, 1, 1, 1]),
    (-127, 8, [1, 1, 1, 1, 1, 1, 1, 1]),
])
def test_code_bits(lane, value, width, bits):
    assert lane.code_bits(value, width) == bits


@pytest.mark.parametrize("value, width", [(64, 7), (-64, 7), (128, 8), (-128, 8)])
def test_code_bits_out_of_range(lane, value, width):
    with pytest.raises(lane.LaneError, match=f"code {value} is beyond"):
        lane.code_bits(value, width)


def test_code_sources(lane):
    codes = {"even_up": 12, "even_lo": -12, "odd_up": 5, "odd_lo": -5, "err": -100}
    lines, ports = lane.code_sources(codes)
    levels = {}
    for line in lines:
        name, node, ground, value = line.split(maxsplit=3)
        assert name == f"vcode_{node}" and ground == "0"
        sign = node in ("even_up6", "even_lo6", "odd_up6", "odd_lo6", "err7")
        levels[node] = {"0": 0, "{vdd}" if sign else "pwl(0 0 20p 0 40p {vdd})": 1}[value]
    assert ports == list(levels)
    assert len(ports) == 4 * 7 + 8
    assert [levels[f"even_lo{index}"] for index in range(6, -1, -1)] == [1, 0, 0, 1, 1, 0, 0]
    assert [levels[f"odd_up{index}"] for index in range(6, -1, -1)] == [0, 0, 0, 0, 1, 0, 1]
    assert [levels[f"err{index}"] for index in range(7, -1, -1)] == [1, 1, 1, 0, 0, 1, 0, 0]


# ----------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------

def pwl_points(text):
    pairs = re.findall(r"(\S+)p (\S+)", text)
    assert len(pairs) * 2 == len(text.split())
    return np.array([float(time) * 1e-12 for time, _ in pairs]), np.array([float(value) for _, value in pairs])


SYMBOLS = [0, 0, 1, 1, 1, -1, 1, -1, -1, 0, -1]


def test_driver_pwl_levels(lane):
    time, value = pwl_points(lane.driver_pwl(SYMBOLS))
    assert np.all(np.diff(time) > 0)
    assert set(np.round(value, 6)) <= {0.0, 0.225, -0.225}

    # level at every bit centre
    centres = lane.START + UI * (np.arange(len(SYMBOLS)) + 0.5)
    assert np.interp(centres, time, value) == pytest.approx(0.225 * np.array(SYMBOLS), abs=1e-9)


def test_driver_pwl_edges(lane):
    time, value = pwl_points(lane.driver_pwl(SYMBOLS))
    changes = [index for index in range(len(SYMBOLS)) if SYMBOLS[index] != ([0] + SYMBOLS)[index]]
    assert changes == [2, 5, 6, 7, 9, 10]

    # one ramp per change and no point where the level holds
    assert time.size == 1 + 2 * len(changes)
    assert time[0] == 0 and value[0] == 0
    for number, index in enumerate(changes):
        start, end = 1 + 2 * number, 2 + 2 * number
        old, new = 0.225 * ([0] + SYMBOLS)[index], 0.225 * SYMBOLS[index]
        assert (value[start], value[end]) == pytest.approx((old, new), abs=1e-9)

        # 20 to 80 percent in 20 ps, centred on the bit edge
        low = np.interp(0.2, [0, 1], [time[start], time[end]])
        high = np.interp(0.8, [0, 1], [time[start], time[end]])
        assert high - low == pytest.approx(20e-12, abs=0.01e-12)
        assert (time[start] + time[end]) / 2 == pytest.approx(lane.START + index * UI, abs=0.01e-12)


def test_driver_pwl_constant(lane):
    assert lane.driver_pwl([1] * 12) == "0.000p 0.0000 33.333p 0.0000 66.667p 0.2250"
    assert lane.driver_pwl([0] * 5) == "0.000p 0.0000"


# ----------------------------------------------------------------------
# Bench clock
# ----------------------------------------------------------------------

def clock_crossings(lane, folder, phase):
    deck = f"""bench clock crossing
.param vdd={VDD}
{lane.clock_source(phase)}
.tran 0.05p 400p
.control
run
let difference = v(ckps) - v(ckns)
meas tran up when difference=0 rise=1
meas tran down when difference=0 fall=2
meas tran start find v(ckps) at=0
meas tran ckp_up when v(ckps)={VDD / 2} rise=1
let up_ps = up * 1e12
let down_ps = down * 1e12
let ckp_up_ps = ckp_up * 1e12
echo "up_ps = $&up_ps"
echo "down_ps = $&down_ps"
echo "ckp_up_ps = $&ckp_up_ps"
echo "start_v = $&start"
echo run_end
.endc
.end
"""
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return printed_figures(run_ngspice(folder, "clock", deck))


# ckp starts high and rises through the crossing at the phase, modulo
# two UI, while ckn falls through it. The next falling crossing follows
# one UI later.
@pytest.mark.parametrize("phase, first", [(30e-12, 155e-12), (3e-12, 128e-12), (200e-12, 75e-12)])
def test_clock_source_crossing(lane, tmp_path, phase, first):
    figures = clock_crossings(lane, tmp_path / "clock", phase)
    assert figures["start_v"] == pytest.approx(VDD)
    assert figures["up_ps"] * 1e-12 == pytest.approx(first, abs=0.1e-12)
    assert figures["ckp_up_ps"] == pytest.approx(figures["up_ps"], abs=0.1)
    assert (figures["down_ps"] - figures["up_ps"]) * 1e-12 == pytest.approx(UI, abs=0.1e-12)


def test_clock_source_lines(lane):
    lines = lane.clock_source(30e-12).splitlines()
    assert lines[0] == "vckp ckps 0 pulse({vdd} 0 85.000p 15.0p 15.0p 47.500p 125.0p)"
    assert lines[1] == "vckn ckns 0 pulse(0 {vdd} 85.000p 15.0p 15.0p 47.500p 125.0p)"
    assert lines[2:] == ["rckp ckps clk8p 50", "rckn ckns clk8n 50"]


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

# sin(2 pi f t) rises through 0.5 at 1/12 of a period and through -0.5
# at 11/12. The 7 ps grid is aligned with neither.
@pytest.mark.parametrize("level, fraction", [(0.5, 1 / 12), (-0.5, 11 / 12), (0.0, 0.0)])
def test_crossings_sine(lane, level, fraction):
    period = 1e-9
    time = np.arange(-1, 715) * 7e-12
    found = lane.crossings(time, np.sin(2 * np.pi * time / period), level)
    expected = (np.arange(6) + fraction) * period
    expected = expected[(expected > time[0]) & (expected < time[-1])]
    assert found == pytest.approx(expected, abs=0.05e-12)


def test_crossings_interpolated(lane):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.2, 1.0, 0.4, 0.1, 0.9])
    assert lane.crossings(time, values, 0.5) == pytest.approx([1.375, 4.5])
    assert lane.crossings(time, values, 1.5).size == 0


# ----------------------------------------------------------------------
# Command line failures
# ----------------------------------------------------------------------

def test_unknown_corner():
    result = run_script("lane", "--behavioural", "all", "--corner", "nokit")
    assert result.returncode != 0
    assert "lane: unknown corner nokit; the corners are tt, ss, ff" in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""
    assert not (ROOT / "build" / "lane" / "nokit").exists()


def signoff_files(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "signoff",
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25"}


@pytest.mark.parametrize("stage", ["model", "lane"])
def test_signoff_header_missing(tmp_path, stage):
    environment = signoff_files(tmp_path)
    environment["SIGNOFF_HEADER"] = tmp_path / "nokit_header.spice"
    result = run_script(stage, **environment)
    assert result.returncode != 0
    assert f"lane: {tmp_path / 'nokit_header.spice'} is missing" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "signoff").exists()


def test_signoff_directory_unset(tmp_path):
    environment = signoff_files(tmp_path)
    del environment["SIGNOFF_DIR"]
    result = run_script("model", **environment)
    assert result.returncode != 0
    assert "lane: signoff set SIGNOFF_HEADER but not SIGNOFF_DIR" in result.stderr


def test_signoff_refuses_behavioural(tmp_path):
    result = run_script("lane", "--behavioural", "all", **signoff_files(tmp_path))
    assert result.returncode != 0
    assert "lane: behavioural views are bench checks and never run under signoff" in result.stderr
    assert not (tmp_path / "signoff").exists()
