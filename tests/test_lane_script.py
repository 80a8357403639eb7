# ----------------------------------------------------------------------
# test_lane_script.py   Deck pieces and failure paths of the lane bench
# ----------------------------------------------------------------------

import importlib.util
import json
import os
import pathlib
import re
import subprocess
import sys
import types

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


# ----------------------------------------------------------------------
# Code steps
# ----------------------------------------------------------------------

def test_code_sources_step(lane):
    before = {"even_up": -63, "even_lo": -63, "odd_up": -63, "odd_lo": -63, "err": -127}
    after = {"even_up": 63, "even_lo": 63, "odd_up": 63, "odd_lo": 62, "err": 127}
    lines, ports = lane.code_sources(before, after, 4e-9)
    levels = {line.split()[1]: line.split(maxsplit=3)[3] for line in lines}
    assert ports == list(levels)

    # only the signs step, and the bit that clears
    assert levels["even_up6"] == "pwl(0p {vdd} 3990p {vdd} 4010p 0)"
    assert levels["err7"] == "pwl(0p {vdd} 3990p {vdd} 4010p 0)"
    assert levels["odd_lo0"] == "pwl(0p 0 20p 0 40p {vdd} 3990p {vdd} 4010p 0)"
    assert levels["even_up0"] == levels["odd_lo1"] == "pwl(0 0 20p 0 40p {vdd})"


def test_code_sources_step_rises(lane):
    lines, _ = lane.code_sources(lane.ZERO_CODES, {**lane.ZERO_CODES, "err": 1}, 3e-9)
    levels = {line.split()[1]: line.split(maxsplit=3)[3] for line in lines}
    assert levels["err0"] == "pwl(0p 0 20p 0 40p 0 2990p 0 3010p {vdd})"
    assert levels["err7"] == "0"


def subckt_ports(path, name):
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_deser_load_ports(lane):
    assert subckt_ports(lane.DESER_LOAD, "deser") == subckt_ports(ROOT / "spice" / "deser.spice", "deser")


# ----------------------------------------------------------------------
# Settling search
# ----------------------------------------------------------------------

TIMES = np.arange(12) * 1e-9


@pytest.mark.parametrize("values, index", [
    ([1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0], 7),
    ([1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0], 9),
    ([1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0], 4),
])
def test_settled_from(lane, values, index):
    assert lane.settled_from(TIMES, values, 3.5e-9, 1, 0, before=4, tail=3) == index


@pytest.mark.parametrize("values, change, message", [
    ([1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1], 3.5e-9, "never settle to 0"),
    ([1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1], 3.5e-9, "never settle to 0"),
    ([1, 1, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0], 3.5e-9, "value 0 at 2.000 ns, before the change"),
    ([1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0], 3.5e-9, "only 2 steps before the end, at least 3"),
    ([1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0], 2.5e-9, "3 values before the change"),
])
def test_settled_from_fails(lane, values, change, message):
    with pytest.raises(lane.LaneError, match=message):
        lane.settled_from(TIMES, values, change, 1, 0, before=4, tail=3)


def test_settled_from_garbled(lane):
    with pytest.raises(lane.LaneError, match="11 instants against 12 values"):
        lane.settled_from(TIMES[:-1], [1] * 12, 3.5e-9, 1, 0)
    with pytest.raises(lane.LaneError, match="do not increase"):
        lane.settled_from(TIMES[::-1], [1] * 12, 3.5e-9, 1, 0)


def slicer_waves(levels, stop=12e-9, step=1e-12):
    """8 GHz clock rising at 62.5 ps + k 125 ps, and q through (time, volts) breakpoints."""
    time = np.arange(0.0, stop, step)
    clock = np.where(np.mod(time - 62.5e-12, 125e-12) < 62.5e-12, VDD, 0.0)
    points_t, points_v = zip(*levels)
    return time, clock, np.interp(time, points_t, points_v)


def test_settle_time_known(lane):
    # q falls at 7.03 ns: the first edge whose decision (read 100 ps after
    # it) is 0 is 6.9375 ns, 4.9375 ns after the change at 2 ns
    time, clock, q = slicer_waves([(0, VDD), (7.03e-9, VDD), (7.031e-9, 0)])
    assert lane.settle_time(time, clock, q, VDD, 2e-9) == pytest.approx(4.9375e-9, abs=1.5e-12)


def test_settle_time_flicker(lane):
    time, clock, q = slicer_waves([(0, VDD), (5e-9, VDD), (5.001e-9, 0), (5.3e-9, 0), (5.301e-9, VDD),
                                   (7.03e-9, VDD), (7.031e-9, 0)])
    assert lane.settle_time(time, clock, q, VDD, 2e-9) == pytest.approx(4.9375e-9, abs=1.5e-12)


@pytest.mark.parametrize("levels, message", [
    ([(0, VDD), (12e-9, VDD)], "never settle to 0"),
    ([(0, VDD), (7e-9, VDD), (7.001e-9, 0), (11.5e-9, 0), (11.501e-9, VDD)], "never settle to 0"),
    ([(0, VDD), (11e-9, VDD), (11.001e-9, 0)], "steps before the end"),
    ([(0, 0), (12e-9, 0)], "before the change"),
    ([(0, VDD), (5e-9, VDD), (5.001e-9, VDD / 2), (6e-9, VDD / 2), (6.001e-9, 0)], "undecided"),
])
def test_settle_time_fails(lane, levels, message):
    time, clock, q = slicer_waves(levels)
    with pytest.raises(lane.LaneError, match=message):
        lane.settle_time(time, clock, q, VDD, 2e-9)


def test_settle_figure(lane, monkeypatch):
    time, clock, q = slicer_waves([(0, VDD), (7.03e-9, VDD), (7.031e-9, 0)])
    asked = []

    def bench_deck(bench, name, overrides=None, outputs=(), marker=None, tag=None, nodeset=None):
        asked.append((name, overrides, list(outputs)))
        return {"code_change_ns": 2.0}

    bench = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=VDD),
                                  read=lambda names, file: (time, {"v(clk)": clock, "v(q)": q}))
    monkeypatch.setattr(lane, "bench_deck", bench_deck)
    settle = lane.settle_figure(bench, {("data", 63): 0.1525}, 2.465e-3)
    assert settle == pytest.approx(4.9375e-9, abs=1.5e-12)
    assert asked == [("settle", {"trip_63": "1.525000e-01", "step_data": "2.465000e-03"}, ["settle_waves.txt"])]


def test_word_delay(lane):
    instants = 0.025e-9 + 0.5e-9 * np.arange(40)
    words = [0xFF] * 12 + [0x7F, 0x00, 0x13] + [0x00] * 25
    # change at 4 ns; the last word that is not zero is read at 7.025 ns
    assert lane.word_delay(instants, words, 4e-9, 0xFF, 0x00) == pytest.approx(7.525e-9 - 4e-9, abs=1e-15)
    with pytest.raises(lane.LaneError, match="never settle"):
        lane.word_delay(instants, words[:-1] + [0x01], 4e-9, 0xFF, 0x00)


# ----------------------------------------------------------------------
# Word launch
# ----------------------------------------------------------------------

def test_launch_delay(lane):
    # clk2g rises at k 0.5 ns and falls at 0.25 + k 0.5 ns
    time = np.arange(0.0, 3e-9, 1e-12)
    clock2g = np.where(np.mod(time, 0.5e-9) < 0.25e-9, VDD, 0.0)
    clock2g[0] = 0.0
    words = np.array([1.025e-9, 1.525e-9])
    sampled = np.array([0.45e-9, 0.90e-9])
    # launches at 0.75 and 1.25 ns: 300 and 350 ps after the samples
    assert lane.launch_delay(time, clock2g, VDD, words, sampled) == pytest.approx(325e-12, abs=1.5e-12)
    with pytest.raises(lane.LaneError, match="no falling clk2g edge"):
        lane.launch_delay(time, clock2g, VDD, [0.2e-9], [0.1e-9])


# ----------------------------------------------------------------------
# Pad offset
# ----------------------------------------------------------------------

def nrz(bits, offset, amplitude, start, ui=UI, ramp=2e-12):
    """NRZ of +-amplitude around offset, bit k from start + k ui, linear edges."""
    symbols = 2.0 * np.asarray(bits) - 1.0
    time, value = [start - ui], [offset + amplitude * symbols[0]]
    for index in range(1, symbols.size):
        edge = start + index * ui
        time += [edge - ramp / 2, edge + ramp / 2]
        value += [offset + amplitude * symbols[index - 1], offset + amplitude * symbols[index]]
    time.append(start + symbols.size * ui)
    value.append(offset + amplitude * symbols[-1])
    return np.array(time), np.array(value)


def test_pad_offset_whole_periods(lane):
    from kiebitz import prbs
    from kiebitz.waves import window_mean
    bits = prbs.prbs7(400)
    time, pads = nrz(bits, 3e-3, 0.1, 0.0)

    # 270 bits from bit 60 hold two whole periods; PRBS7 carries one more one
    # than zeros in each, so the mean is the offset plus 1/127 of the swing
    start, end = 60.5 * UI, 330.5 * UI
    assert lane.pad_offset(time, pads, start, end) == pytest.approx(3e-3 + 0.1 / 127, abs=1e-9)
    assert abs(window_mean(time, pads, start, end) - (3e-3 + 0.1 / 127)) > 0.5e-3

    # the same wherever the window starts, and with the sign of the offset
    assert lane.pad_offset(time, pads, 100.5 * UI, 370.5 * UI) == pytest.approx(3e-3 + 0.1 / 127, abs=1e-9)
    _, negative = nrz(bits, -3e-3, 0.1, 0.0)
    assert lane.pad_offset(time, negative, start, end) == pytest.approx(-3e-3 + 0.1 / 127, abs=1e-9)


def test_pad_offset_fails(lane):
    time = np.arange(0, 400) * UI
    pads = np.zeros(time.size)
    with pytest.raises(lane.LaneError, match="no whole period"):
        lane.pad_offset(time, pads, 10 * UI, 136 * UI)
    with pytest.raises(lane.LaneError, match="outside the waveform"):
        lane.pad_offset(time, pads, 300 * UI, 430 * UI)
    pads[200] = np.nan
    with pytest.raises(lane.LaneError, match="not all finite"):
        lane.pad_offset(time, pads, 10 * UI, 300 * UI)


# ----------------------------------------------------------------------
# Model stage figures and the case
# ----------------------------------------------------------------------

TRIPS = {("data", -63): -0.1540, ("data", -16): -0.0389, ("data", 16): 0.0401, ("data", 63): 0.1552,
         ("err", -127): -0.3120, ("err", -64): -0.1580, ("err", 64): 0.1596, ("err", 127): 0.3150}


def model_stage(lane, **changes):
    from kiebitz.model import Blocks, Choice
    blocks = Blocks(clock_delay=23e-12, ck0_delay=20e-12, step_data=2.47e-3, step_err=2.48e-3,
                    data_reach=0.154, err_reach=0.312)
    values = dict(blocks=blocks, trips=dict(TRIPS), common_mode=0.464, ctle_noise=1.52e-3, settle=5.75e-9,
                  deser_latency=4 * UI)
    values.update(changes)
    cursors = np.linspace(-0.01, 0.02, 27)
    cursors[2], cursors[3] = 0.125, -0.0039
    choice = Choice(instant=2.1e-10, bench_clock_phase=6.2e-11, h0=0.125, h1=-0.0039,
                    codes={"even_up": -2, "even_lo": 2, "odd_up": -2, "odd_lo": 2, "err": 49},
                    threshold_up=-4.94e-3, threshold_lo=4.94e-3, model_eye=0.19, peak_distortion_eye=0.15,
                    cursors=cursors)
    return lane.ModelStage(lane.BlockFigures(**values), choice)


def test_stage_report(lane):
    figures = printed_figures(lane.stage_report(model_stage(lane)))
    assert figures["data_dac_offset_mv"] == pytest.approx(0.6, abs=1e-3)
    assert figures["err_dac_offset_mv"] == pytest.approx(0.8, abs=1e-3)
    assert figures["ctle_noise_mv"] == pytest.approx(1.52, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(5.75, abs=1e-3)
    assert figures["deser_latency_ns"] == pytest.approx(0.25, abs=1e-3)
    assert figures["h0_mv"] == pytest.approx(125.0, abs=1e-3)


# The offsets are the mean of a code's trip and its negative's, so a
# trip that moves changes the offset by half as much, with its sign.
@pytest.mark.parametrize("key, name, shift", [(("data", 16), "data_dac_offset_mv", 1e-3),
                                              (("data", -16), "data_dac_offset_mv", -1e-3),
                                              (("err", -64), "err_dac_offset_mv", 2e-3)])
def test_stage_report_offsets(lane, key, name, shift):
    trips = dict(TRIPS)
    trips[key] += shift
    before = printed_figures(lane.stage_report(model_stage(lane)))[name]
    after = printed_figures(lane.stage_report(model_stage(lane, trips=trips)))[name]
    assert after - before == pytest.approx(shift / 2 * 1e3, abs=1e-3)


def test_stage_report_behavioural(lane):
    report = lane.stage_report(model_stage(lane, trips=None, ctle_noise=None, settle=None, deser_latency=None))
    assert "not measured on behavioural views: ctle_noise_mv, settle_ns, deser_latency_ns" in report
    assert "settle_ns" not in printed_figures(report)


CASE_KEYS = ["generated", "corner", "ui_s", "instant_s", "pre_cursors", "cursors_v", "data_dac_trips_v",
             "err_dac_trips_v", "ctle_noise_v_rms", "slicer_noise_v_rms", "settle_s", "deser_latency_s"]


def test_case_dict(lane):
    case = lane.case_dict(model_stage(lane), "ss")
    assert list(case) == CASE_KEYS
    assert case["generated"] == ("Generated by benches/lane.py model --write-case (make cases) from the schematic "
                                 "netlists at corner ss; do not edit")
    assert case["corner"] == "ss"
    assert case["ui_s"] == UI and case["instant_s"] == 2.1e-10 and case["pre_cursors"] == 2
    assert len(case["cursors_v"]) == 27 and case["cursors_v"][2:4] == [0.125, -0.0039]
    assert case["data_dac_trips_v"] == {"-63": -0.1540, "-16": -0.0389, "16": 0.0401, "63": 0.1552}
    assert case["err_dac_trips_v"] == {"-127": -0.3120, "-64": -0.1580, "64": 0.1596, "127": 0.3150}
    assert (case["ctle_noise_v_rms"], case["slicer_noise_v_rms"]) == (1.52e-3, 1e-3)
    assert (case["settle_s"], case["deser_latency_s"]) == (5.75e-9, 250e-12)
    for key in CASE_KEYS[2:]:
        assert type(case[key]) in ({"pre_cursors": int, "cursors_v": list}.get(key, float),
                                   dict if key.endswith("trips_v") else float)
    assert all(type(value) is float for value in case["cursors_v"])


def test_case_read_by_lane_model(lane, tmp_path):
    from kiebitz.lanemodel import Case
    path = tmp_path / "lane_ss.json"
    lane.write_case(path, lane.case_dict(model_stage(lane), "ss"))
    case = Case.from_json(path)
    assert (case.corner, case.h0, case.h1) == ("ss", 0.125, -0.0039)
    assert case.settle_s == 5.75e-9 and case.deser_latency_s == 250e-12
    assert case.data_dac.threshold(63) == pytest.approx(0.1552)


@pytest.mark.parametrize("changes, message", [
    ({"settle": None}, "every block on transistors"),
    ({"trips": None}, "every block on transistors"),
    ({"ctle_noise": float("nan")}, "not finite"),
])
def test_case_dict_fails(lane, changes, message):
    with pytest.raises(lane.LaneError, match=message):
        lane.case_dict(model_stage(lane, **changes), "tt")


def test_case_dict_missing_trip(lane):
    trips = dict(TRIPS)
    del trips["err", 64]
    with pytest.raises(lane.LaneError, match="the err DAC has no trip at code 64"):
        lane.case_dict(model_stage(lane, trips=trips), "tt")


def test_write_case_fails_whole(lane, tmp_path):
    path = tmp_path / "nokit" / "lane_tt.json"
    with pytest.raises(lane.LaneError, match="cannot write the case"):
        lane.write_case(path, {"corner": "tt"})
    assert not list(tmp_path.rglob("*"))


# ----------------------------------------------------------------------
# Behavioural lane
# ----------------------------------------------------------------------

MODEL_FIGURES = ["clock_delay_ps", "aperture_ps", "step_data_mv", "step_err_mv", "data_reach_mv", "err_reach_mv",
                 "model_instant_ps", "bench_clock_phase_ps", "h0_mv", "h1_mv", "h2_mv", "h1_ratio",
                 "residual_isi_mv", "h1_code", "err_code", "model_inner_eye_mv", "model_pd_eye_mv"]
OFFSET_FIGURES = ["data_dac_offset_mv", "err_dac_offset_mv"]
LMS_FIGURES = ["lms_band_above_codes", "lms_band_below_codes", "lms_band_codes"]
TRAINING_FIGURES = ["training_ready", "training_flags", "training_word_clocks", "logic_h1_code", "logic_dlev_code",
                    "logic_trim_even_up", "logic_trim_even_lo", "logic_trim_odd_up", "logic_trim_odd_lo",
                    "logic_trim_err", "code_table_distance"]
LANE_FIGURES = ["bit_errors", "bits_compared", "latency_bits", "inner_eye_mv", "eye_width_ui",
                "energy_pj_per_bit", "sampled_instant_ps", "chosen_instant_ps", "sampling_error_ps",
                "pad_offset_mv", "model_eye_error_pct", "lane_cpu_s_per_bit"]


# The behavioural views run the script's whole path (pulse response,
# blocks, model, lane run and figures) in about 20 s without transistors.
def test_behavioural_lane():
    result = subprocess.run([sys.executable, str(SCRIPT), "lane", "--behavioural", "all"], capture_output=True,
                            text=True, timeout=600,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    assert lines.pop(len(MODEL_FIGURES) + len(OFFSET_FIGURES)) == \
        "not measured on behavioural views: ctle_noise_mv, settle_ns, deser_latency_ns"
    expected = (MODEL_FIGURES + OFFSET_FIGURES + LMS_FIGURES + TRAINING_FIGURES + ["logic_model_eye_mv", "h1_error_steps"]
                + LANE_FIGURES)
    assert [line.split(" = ")[0] for line in lines] == expected
    figures = printed_figures("\n".join(lines))
    assert len(figures) == len(expected)
    assert figures["training_ready"] == 1 and figures["training_flags"] == 0
    assert 0 < figures["training_word_clocks"] < 50000
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] >= 254
    assert figures["sampling_error_ps"] < 3
    assert 60 < figures["h0_mv"] < 120 and figures["inner_eye_mv"] > 60


@pytest.mark.parametrize("arguments, message", [
    (["model", "--behavioural", "all", "--write-case", "nokit.json"], "--write-case and --write-codes need the model stage"),
    (["lane", "--write-case", "nokit.json"], "--write-case and --write-codes need the model stage"),
    (["lane", "--write-codes", "nokit.json"], "--write-case and --write-codes need the model stage"),
    (["code-delay", "--behavioural", "dfe"], "the code delay is measured on transistors only"),
    (["reach", "--behavioural", "all"], "the reaches are measured on transistors only"),
])
def test_refused_arguments(arguments, message):
    result = run_script(*arguments)
    assert result.returncode != 0
    assert f"lane: {message}" in result.stderr
    assert not (ROOT / "nokit.json").exists()


# ----------------------------------------------------------------------
# Stale waveforms and the kit
# ----------------------------------------------------------------------

# An ngspice that ends cleanly and prints the end marker without writing
# its waveform, while the previous run's file is still in the folder.
def test_pulse_run_without_waveform(lane, tmp_path, monkeypatch):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\necho run_end\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:/usr/bin:/bin")
    folder = tmp_path / "run"
    folder.mkdir()
    stale = folder / "pulse_pos_waves.txt"
    stale.write_text("time v(xlane.ctlep) v(xlane.ctlen)\n0 0.5 0.5\n1e-9 0.6 0.4\n")
    bench = lane.Bench(None, "transistor", folder, "")
    with pytest.raises(lane.LaneError, match="pulse_pos: the run wrote no pulse_pos_waves.txt"):
        lane.pulse_response(bench)
    assert not stale.exists()


def test_kit_missing(tmp_path):
    result = run_script("model", "--corner", "tt", PDK_ROOT=tmp_path)
    assert result.returncode != 0
    assert f"lane: there is no kit asap7 under PDK_ROOT ({tmp_path}/asap7 is missing)" in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


def test_code_delay_records_failure(lane, tmp_path, monkeypatch):
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(lane, "RESULTS", tmp_path / "results" / "code_delay.txt")
    with pytest.raises(SystemExit, match="lane: there is no kit asap7 under PDK_ROOT"):
        lane.main(["code-delay"])
    lines = (tmp_path / "results" / "code_delay.txt").read_text().splitlines()
    assert lines[0] == "# Written by make code-delay (benches/lane.py code-delay); do not edit."
    assert lines[1] == "# Corner tt, whole transistor lane, from the schematic netlists in build/xschem (make netlists)."
    assert "result = failed" in lines
    assert lines[-1].startswith("reason: there is no kit asap7 under PDK_ROOT")


# ----------------------------------------------------------------------
# Logic on the model
# ----------------------------------------------------------------------

def training_result(state="READY", ready=True, flags=(), codes=None):
    names = ("cal_timeout_even_up", "cal_timeout_even_lo", "cal_timeout_odd_up", "cal_timeout_odd_lo",
             "cal_timeout_err", "force_even", "force_odd", "live_timeout", "adapt_timeout", "saturation",
             "check_timeout")
    return {"ended": True, "state": state, "ready": ready, "train_clocks": 4321,
            "flags": {name: name in flags for name in names},
            "codes": codes or {"h1": -3, "dlev": 55, "even_up": 1, "even_lo": -2, "odd_up": 0, "odd_lo": 2, "err": 4}}


def test_logic_codes(lane):
    codes = lane.logic_codes(training_result())
    assert codes == {"even_up": -2, "even_lo": 1, "odd_up": -3, "odd_lo": 5, "err": 56}


def test_logic_codes_saturate(lane):
    result = training_result(codes={"h1": 40, "dlev": 100, "even_up": 30, "even_lo": -30, "odd_up": -30,
                                    "odd_lo": 30, "err": -5})
    codes = lane.logic_codes(result)
    assert codes == {"even_up": 63, "even_lo": -63, "odd_up": 10, "odd_lo": -10, "err": 127}


def test_training_report(lane):
    figures = printed_figures(lane.training_report(training_result()))
    assert figures["training_ready"] == 1 and figures["training_flags"] == 0
    assert figures["training_word_clocks"] == 4321
    assert figures["logic_h1_code"] == -3 and figures["logic_dlev_code"] == 55
    assert figures["logic_trim_odd_lo"] == 2


def test_training_report_code_table(lane):
    table = {"tt": {"h1": -3, "dlev": 56, "err": 52}}
    figures = printed_figures(lane.training_report(training_result(), table, "tt"))
    assert figures["code_table_distance"] == 1
    with pytest.raises(lane.LaneError, match="no row for corner ff"):
        lane.training_report(training_result(), table, "ff")


def test_table_entry_saturates(lane):
    entry = lane.table_entry(training_result(codes={"h1": 40, "dlev": 100}))
    assert entry == {"h1": 40, "dlev": 100, "err": 127}


def test_code_table_round_trip(lane, tmp_path):
    path = tmp_path / "codes.json"
    lane.write_code_table(path, "ss", {"h1": -9, "dlev": 74, "err": 65})
    lane.write_code_table(path, "tt", {"h1": -2, "dlev": 55, "err": 53})
    lane.write_code_table(path, "ss", {"h1": -8, "dlev": 74, "err": 66})
    table = lane.read_code_table(path)
    assert list(table) == ["tt", "ss"]
    assert table["ss"] == {"h1": -8, "dlev": 74, "err": 66}
    assert json.loads(path.read_text())["generated"].startswith("Written by benches/lane.py")


@pytest.mark.parametrize("text", ["", "[]", '{"corners": []}', '{"corners": {"tt": {"h1": 1, "dlev": 2}}}',
                                  '{"corners": {"tt": {"h1": 1.5, "dlev": 2, "err": 3}}}'])
def test_bad_code_table_fails(lane, tmp_path, text):
    path = tmp_path / "codes.json"
    path.write_text(text)
    with pytest.raises(lane.LaneError, match="code table"):
        lane.read_code_table(path)


def test_committed_code_table_has_every_corner(lane):
    assert set(lane.read_code_table()) == set(lane.CORNER_ORDER)


def test_training_without_flags_fails(lane):
    result = training_result()
    del result["flags"]
    with pytest.raises(lane.LaneError, match="names no flags"):
        lane.training_report(result)


def test_with_codes(lane):
    from kiebitz.model import pattern_eye
    case = json.loads((ROOT / "tests" / "cases" / "lane_synthetic.json").read_text())
    stage = model_stage(lane)
    codes = {"even_up": 4, "even_lo": -4, "odd_up": 6, "odd_lo": -6, "err": 50}
    choice = lane.with_codes(stage.choice, codes, case)
    step_16 = (case["data_dac_trips_v"]["16"] - case["data_dac_trips_v"]["-16"]) / 32
    offset = (case["data_dac_trips_v"]["16"] + case["data_dac_trips_v"]["-16"]) / 2
    assert choice.threshold_up == pytest.approx(offset + 5 * step_16, rel=1e-9)
    assert choice.threshold_lo == pytest.approx(offset - 5 * step_16, rel=1e-9)
    assert choice.codes == codes
    assert choice.model_eye == pytest.approx(pattern_eye(stage.choice.cursors, (choice.threshold_up,
                                                                                 choice.threshold_lo)))


# A real bring-up that fails: the synthetic case with its DACs cut to a
# tenth of their reach cannot trim the bench's planted offsets.
@pytest.fixture(scope="module")
def failed_training(lane, tmp_path_factory):
    folder = tmp_path_factory.mktemp("failed_training")
    case = json.loads((ROOT / "tests" / "cases" / "lane_synthetic.json").read_text())
    for key in ("data_dac_trips_v", "err_dac_trips_v"):
        case[key] = {code: value / 10 for code, value in case[key].items()}
    path = folder / "case.json"
    path.write_text(json.dumps(case))
    return lane.logicbench.train(path, folder / "logic", seed=1, planted=True)


def test_failed_bring_up_report(lane, failed_training):
    assert failed_training["state"] == "FAILED" and not failed_training["ready"]
    report = lane.training_report(failed_training)
    figures = printed_figures(report)
    assert "training_word_clocks" not in figures
    assert figures["training_ready"] == 0 and figures["training_flags"] >= 1
    raised = [name for name, value in failed_training["flags"].items() if value]
    assert raised and all(figures[f"flag_{name}"] == 1 for name in raised)
    assert figures["training_flags"] == len(raised)
    assert "no training time is given" in report
    with pytest.raises(lane.LaneError, match="ended in FAILED"):
        lane.logic_codes(failed_training)


# The offset deck's data step is read in the transistor model stage alone.
@pytest.mark.parametrize("argv, fails, stepped", [
    (["model"], False, True),
    (["model", "--behavioural", "all"], False, False),
    (["lane"], True, False),
])
def test_failed_bring_up_main(lane, failed_training, monkeypatch, capsys, argv, fails, stepped):
    bench = lane.Bench(types.SimpleNamespace(name="tt"), "transistor", None, "")
    steps = []
    monkeypatch.setattr(lane, "setup", lambda *arguments: bench)
    monkeypatch.setattr(lane, "model_stage", lambda bench: model_stage(lane))
    monkeypatch.setattr(lane, "offset_deck_step", lambda bench: steps.append(bench) or 2.5e-3)
    monkeypatch.setattr(lane, "training_case", lambda bench, stage: {})
    monkeypatch.setattr(lane, "lms_band", lambda case: "lms_band_codes = 0.5")
    monkeypatch.setattr(lane, "train", lambda bench, case: failed_training)
    monkeypatch.setattr(lane, "run_lane", lambda *arguments: pytest.fail("the lane ran without codes"))
    if fails:
        with pytest.raises(SystemExit, match="lane: the logic's bring-up ended in FAILED"):
            lane.main(argv)
    else:
        lane.main(argv)
    figures = printed_figures(capsys.readouterr().out)
    assert "training_word_clocks" not in figures and figures["training_ready"] == 0
    assert steps == ([bench] if stepped else [])
    if stepped:
        assert figures["offset_deck_step_mv"] == pytest.approx(2.5)
        assert figures["step_drive_error_pct"] == pytest.approx(1.2)
    else:
        assert "offset_deck_step_mv" not in figures and "step_drive_error_pct" not in figures


# ----------------------------------------------------------------------
# Run lengths
# ----------------------------------------------------------------------

# The model's instant lies 5 to 6 UI after a bit's launch at every corner.
LATEST_INSTANT_UI = 6


def test_pulse_window_spans_the_cursors(lane):
    from kiebitz import model
    post = model.choose.__defaults__[0]
    assert lane.PULSE_BITS + 1 >= LATEST_INSTANT_UI + 0.5 + post


def test_h1_error_steps_by_hand(lane):
    blocks = types.SimpleNamespace(step_data=2.0e-3)
    pulse = types.SimpleNamespace(h1=-0.030)
    # +h1 slicer at -24 mV, -h1 slicer at +26 mV: h1 is -25 mV, 2.5 steps from -30
    chosen = types.SimpleNamespace(threshold_up=-0.024, threshold_lo=0.026)
    assert lane.h1_error_steps(pulse, chosen, blocks) == pytest.approx(2.5)
    # the slicers swapped give h1 = +25 mV, 27.5 steps away
    swapped = types.SimpleNamespace(threshold_up=0.026, threshold_lo=-0.024)
    assert lane.h1_error_steps(pulse, swapped, blocks) == pytest.approx(27.5)


def test_h1_error_steps_refuses_no_step(lane):
    with pytest.raises(lane.LaneError, match="data DAC step"):
        lane.h1_error_steps(types.SimpleNamespace(h1=0.01), types.SimpleNamespace(threshold_up=0.01, threshold_lo=-0.01),
                            types.SimpleNamespace(step_data=0.0))


def test_lms_band_of_a_split_condition(lane):
    # an h2 of 30 mV splits each condition of the synthetic case in two
    case = json.loads((ROOT / "tests" / "cases" / "lane_synthetic.json").read_text())
    narrow = printed_figures(lane.lms_band(case))
    case["cursors_v"][4] = -0.030
    wide = printed_figures(lane.lms_band(case))
    assert narrow["lms_band_codes"] < 1.0
    assert wide["lms_band_codes"] > 10.0
    assert wide["lms_band_codes"] == max(wide["lms_band_above_codes"], wide["lms_band_below_codes"])


def test_lms_band_refuses_a_broken_case(lane):
    case = json.loads((ROOT / "tests" / "cases" / "lane_synthetic.json").read_text())
    del case["err_dac_trips_v"]["64"]
    with pytest.raises(lane.LaneError, match="model"):
        lane.lms_band(case)


def test_settings_by_corner(lane):
    assert lane.settings_for("tt").max_step == 2e-12
    ff = lane.settings_for("ff")
    assert (ff.max_step, ff.pulse_step, ff.abstol) == (1.5e-12, 1.5e-12, 1e-11)
    assert lane.settings_for("tt").abstol is None
    assert lane.settings_for("ff").settle_bits == lane.SETTINGS.settle_bits
    assert (lane.settings_for("ss").pulse_step, lane.settings_for("ss").max_step) == (1e-12, 2e-12)
    assert lane.settings_for("ff_hot").pulse_step == 2e-12
    assert lane.settings_for("ff", reference=True) == lane.settings_for("tt", reference=True) == lane.REFERENCE
    assert [lane.settings_for(corner).klu for corner in ("tt", "ss", "ff", "ff_hot")] == [True] * 4
    assert [lane.settings_for(corner).pulse_klu for corner in ("tt", "ss", "ff", "ff_hot")] == [True] * 4
    assert not lane.REFERENCE.klu and not lane.REFERENCE.pulse_klu


def test_abstol_reaches_the_deck_only_when_set(lane):
    symbols = [1, -1] * 4
    plain = lane.lane_deck("t", symbols, lane.ZERO_CODES, 0.0, 1e-9, ["v(clk2g)"], "w.txt")
    loose = lane.lane_deck("t", symbols, lane.ZERO_CODES, 0.0, 1e-9, ["v(clk2g)"], "w.txt", abstol=1e-11)
    assert "abstol" not in plain
    assert ".options abstol=1e-11" in loose


def test_klu_reaches_the_deck_only_when_set(lane):
    symbols = [1, -1] * 4
    plain = lane.lane_deck("t", symbols, lane.ZERO_CODES, 0.0, 1e-9, ["v(clk2g)"], "w.txt")
    fast = lane.lane_deck("t", symbols, lane.ZERO_CODES, 0.0, 1e-9, ["v(clk2g)"], "w.txt", klu=True)
    assert "klu" not in plain
    assert ".options method=gear maxord=2 klu" in fast.splitlines()


@pytest.mark.parametrize("name", ["SETTINGS", "REFERENCE"])
def test_lane_run_covers_the_eye_sweep(lane, name):
    settings = getattr(lane, name)
    last_instant = settings.settle_bits + settings.compare_bits + LATEST_INSTANT_UI
    assert settings.settle_bits + settings.compare_bits + lane.TAIL_BITS >= last_instant + 0.5 + 1


@pytest.mark.parametrize("name", ["SETTINGS", "REFERENCE"])
def test_lane_run_reads_enough_words(lane, name):
    # one word fewer than the window holds, for the word clock's phase
    settings = getattr(lane, name)
    words = (settings.compare_bits + lane.TAIL_BITS) // 8 - 1
    assert 8 * words >= 254 + 8


@pytest.mark.parametrize("name", ["SETTINGS", "REFERENCE"])
def test_first_compared_sample_sees_no_preamble(lane, name):
    # the bit before the first compared one is read for the eye, and its
    # sample reaches back over every post-cursor the model reads
    from kiebitz import model
    post = model.choose.__defaults__[0]
    assert getattr(lane, name).settle_bits - 1 >= post + LATEST_INSTANT_UI


# ----------------------------------------------------------------------
# Reach stage
# ----------------------------------------------------------------------

@pytest.mark.parametrize("trips, reach", [
    ({("err", 127): 0.330, ("err", -127): -0.334}, 330.0),
    ({("err", 127): 0.336, ("err", -127): -0.3325}, 332.5),
])
def test_reach_report(lane, monkeypatch, trips, reach):
    asked = []

    def dac_trips(bench, runs):
        asked.append(runs)
        return dict(trips)

    monkeypatch.setattr(lane, "ctle_figures", lambda bench: pytest.fail("the reach stage ran the CTLE bench"))
    monkeypatch.setattr(lane, "dac_trips", dac_trips)
    report = lane.reach_report(None)
    assert asked == [lane.REACH_RUNS]
    assert report.splitlines() == [f"err_reach_mv = {reach:.3f}"]


def test_reach_equals_the_model_stage(lane):
    trips = {("data", 16): 0.037, ("data", -16): -0.036, ("data", 63): 0.146, ("data", -63): -0.1445,
             ("err", 64): 0.141, ("err", -64): -0.142, ("err", 127): 0.330, ("err", -127): -0.334}
    clock = {"clock_delay_ps": 24.5, "ck0_delay_ps": 21.2}
    blocks = lane.blocks_from(clock, trips)
    assert (blocks.data_reach, blocks.err_reach) == lane.reaches(trips) == (0.1445, 0.330)
    assert lane.err_reach(trips) == blocks.err_reach


# ----------------------------------------------------------------------
# DAC trips behind the CTLE
# ----------------------------------------------------------------------

DATA_SLICERS = ("even_up", "even_lo", "odd_up", "odd_lo")
MODEL_CODES  = {("data", code) for code in (16, -16, 63, -63)} | {("err", code) for code in (64, -64, 127, -127)}


class CannedBench:
    """Hands back a canned log for each run and keeps the decks."""

    def __init__(self, logs, folder=None, netlist=None):
        self.corner = types.SimpleNamespace(vdd=VDD, netlist=netlist)
        self.folder, self.logs, self.decks = folder, logs, {}

    def simulate(self, name, deck):
        self.decks[name] = deck
        return self.logs[name]


def all_runs(lane):
    return {**lane.TRIP_RUNS, **lane.REACH_RUNS}


def test_trip_slicers(lane):
    assert list(lane.TRIP_SLICERS) == [*DATA_SLICERS, "err"]
    for key, slicer in lane.TRIP_SLICERS.items():
        assert (slicer.name, slicer.bits) == (key, 7 if key == "err" else 6)


def test_guess_places_scale_the_codes(lane):
    scale = lane.GUESS_STEP / lane.trip_deck.NOMINAL_STEP
    upper = lane.ERR_UPPER_SLOPE
    places = lane.guess_places({"even_up": (0, 16, -63), "err": (0, 32, 64, -64, 127, -100)})
    assert places["even_up"] == pytest.approx({0: 0, 16: 16 * scale, -63: -63 * scale})
    assert places["err"] == pytest.approx({0: 0, 32: 32 * scale, 64: 64 * scale, -64: -64 * scale,
                                           127: (64 + 63 * upper) * scale, -100: -(64 + 36 * upper) * scale})
    assert places["even_up"][0] == places["err"][0] == 0


def test_guess_places_rise_with_the_code(lane):
    codes = tuple(range(-127, 128))
    places = lane.guess_places({"err": codes, "odd_lo": codes[64:-64]})
    for slicer in ("err", "odd_lo"):
        values = list(places[slicer].values())
        assert all(later > earlier for earlier, later in zip(values, values[1:]))
        assert all(places[slicer][-code] == -places[slicer][code] for code in places[slicer])


def test_guess_places_suit_every_run(lane):
    for name, run in all_runs(lane).items():
        places = lane.guess_places(run.plan)
        lane.trip_deck.check_positions(run.plan, places)
        lane.trip_deck.control(VDD, run.plan, places, resolution=run.resolution, slicers=lane.TRIP_SLICERS,
                               held=run.held)
        for slicer, codes in run.plan.items():
            assert len({places[slicer][code] for code in codes}) == len(codes), (name, slicer)


def test_every_run_names_all_five_slicers_once(lane):
    for name, run in all_runs(lane).items():
        assert sorted([*run.plan, *run.held]) == sorted(lane.TRIP_SLICERS), name
        lane.trip_deck.check_plan(run.plan, lane.TRIP_SLICERS, run.held)


def test_the_data_run_mirrors_each_pair(lane):
    plan = lane.TRIP_RUNS["dac_trips_data"].plan
    assert "err" not in plan
    for phase in ("even", "odd"):
        assert plan[f"{phase}_up"] == tuple(-code for code in plan[f"{phase}_lo"])
    assert sum(code for slicer in DATA_SLICERS for code in plan[slicer]) == 0


def test_the_data_run_holds_the_error_slicer(lane):
    run = lane.TRIP_RUNS["dac_trips_data"]
    assert run.held == {"err": lane.HELD_INPUT}
    assert 0 < lane.HELD_INPUT <= lane.trip_deck.SEARCH_LIMIT
    assert run.resolution == lane.trip_deck.RESOLUTION


@pytest.mark.parametrize("name", ["dac_trips_err", "dac_trips_reach"])
def test_the_error_runs_hold_the_data_slicers(lane, name):
    run = all_runs(lane)[name]
    assert list(run.plan) == ["err"]
    assert sorted(run.held) == sorted(DATA_SLICERS)
    assert sum(run.held.values()) == 0
    for phase in ("even", "odd"):
        assert run.held[f"{phase}_up"] == -run.held[f"{phase}_lo"] != 0
    assert {abs(volts) for volts in run.held.values()} == {lane.HELD_INPUT}
    assert run.resolution == pytest.approx(0.5e-3)


def test_the_reach_run_searches_the_full_codes(lane):
    assert {127, -127} <= {code for run in lane.REACH_RUNS.values() for code in run.plan["err"]}


def test_the_trip_runs_hold_every_model_code(lane):
    planned = {("err" if slicer == "err" else "data", code)
               for run in lane.TRIP_RUNS.values() for slicer, codes in run.plan.items() for code in codes}
    assert MODEL_CODES <= planned
    assert not any(0 in codes for run in all_runs(lane).values() for codes in run.plan.values())


def trip_log(trips):
    lines = [f"trip_{slicer}_{f'm{-code}' if code < 0 else code} = {value}" for (slicer, code), value in trips.items()]
    return "\n".join(lines + [f"state_{slicer} = 0" for slicer in (*DATA_SLICERS, "err")]) + "\n"


# Code 0 is searched like any other code, and run_a's code 16 by two slicers
def canned_runs(lane):
    held = {"even_up": 0.01, "even_lo": -0.01, "odd_up": 0.01, "odd_lo": -0.01}
    return {"run_a": lane.TripRun({"even_up": (16, 0), "even_lo": (16,), "odd_lo": (-16,)},
                                  {"odd_up": -0.015, "err": 0.02}),
            "run_b": lane.TripRun({"err": (64, -64)}, held, 0.5e-3)}


LOGS = {"run_a": trip_log({("even_up", 16): 40.0, ("even_up", 0): 0.5, ("even_lo", 16): 41.0,
                           ("odd_lo", -16): -39.0}),
        "run_b": trip_log({("err", 64): 150.0, ("err", -64): -152.0})}


def test_trip_runs_average_and_keep_code_zero(lane):
    bench = CannedBench(LOGS)
    trips = lane.trip_runs(bench, canned_runs(lane))
    assert trips == pytest.approx({("data", 16): 40.5e-3, ("data", 0): 0.5e-3, ("data", -16): -39.0e-3,
                                   ("err", 64): 0.150, ("err", -64): -0.152})
    assert list(bench.decks) == ["run_a", "run_b"]
    for name, deck in bench.decks.items():
        lines = deck.splitlines()
        assert name in lines[0]
        assert {f".include {lane.TRIP_CIRCUIT}", f".include {lane.PULSE_LEVELS}"} <= set(lines)
    assert "save time vcm even_up_q even_lo_q odd_lo_q" in bench.decks["run_a"].splitlines()
    assert "save time vcm err_q" in bench.decks["run_b"].splitlines()


def test_trip_runs_hold_the_held_slicers(lane):
    bench = CannedBench(LOGS)
    runs = canned_runs(lane)
    lane.trip_runs(bench, runs)
    for name, run in runs.items():
        lines = bench.decks[name].splitlines()
        for slicer, volts in run.held.items():
            assert [line for line in lines if line.startswith(f"alter v{slicer}_")] == \
                [f"alter v{slicer}_p dc = {volts / 2:.9e}", f"alter v{slicer}_n dc = {volts / 2:.9e}"]


def test_trip_runs_start_from_the_guess_places(lane):
    bench = CannedBench(LOGS)
    lane.trip_runs(bench, canned_runs(lane))
    for name, guesses in (("run_a", {"even_up": 16, "even_lo": 16, "odd_lo": -16}), ("run_b", {"err": 64})):
        first = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in bench.decks[name].splitlines()
                 if line.startswith("let v_")}
        assert first == pytest.approx({f"let v_{slicer}": code * lane.GUESS_STEP for slicer, code in guesses.items()})


@pytest.mark.parametrize("log, message", [
    (LOGS["run_b"].replace("trip_err_m64 = -152.0\n", ""), "DAC trips, run_b: the err slicer has no trip at code -64"),
    (LOGS["run_b"] + "trip_thr_16 = 40.0\n", "DAC trips, run_b: trip line of an unknown slicer"),
    (LOGS["run_b"] + "trip_even_up_0 = 0.4\n", "DAC trips, run_b: trip line of an unknown slicer: trip_even_up_0"),
])
def test_trip_runs_name_the_failed_run(lane, log, message):
    with pytest.raises(lane.LaneError, match=message):
        lane.trip_runs(CannedBench({**LOGS, "run_b": log}), canned_runs(lane))


def test_dac_trips_runs_the_trip_runs(lane, monkeypatch):
    asked = []
    monkeypatch.setattr(lane, "trip_runs", lambda bench, runs: asked.append(runs) or {})
    lane.dac_trips(None)
    assert asked == [lane.TRIP_RUNS]


def test_each_run_hands_its_own_resolution_and_held_set_to_the_deck(lane, monkeypatch):
    decks = lane.trip_deck.deck
    asked = {}

    def deck(title, vdd, plan, **options):
        asked[title.rsplit(", ", 1)[1]] = (plan, options["held"], options["resolution"])
        return decks(title, vdd, plan, **options)

    runs = all_runs(lane)
    logs = {name: trip_log({(slicer, code): 10.0 * code for slicer, codes in run.plan.items() for code in codes})
            for name, run in runs.items()}
    bench = CannedBench(logs)
    monkeypatch.setattr(lane.trip_deck, "deck", deck)
    lane.dac_trips(bench)
    lane.reach_report(bench)
    assert asked == {name: (run.plan, run.held, run.resolution) for name, run in runs.items()}
    for name, run in runs.items():
        lines = {line.strip() for line in bench.decks[name].splitlines()}
        assert all(f"if hi_{slicer} - lo_{slicer} < {1.001 * run.resolution:.9e}" in lines for slicer in run.plan)
    assert asked["dac_trips_err"][2] == asked["dac_trips_reach"][2] == pytest.approx(0.5e-3)


# ----------------------------------------------------------------------
# Data step on the offset deck
# ----------------------------------------------------------------------

OFFSET_TRIPS = {"even_up": 40.0, "even_lo": -38.0, "odd_up": -39.0, "odd_lo": 41.0, "err": 0.7}


def offset_log(trips, states=None):
    lines = []
    for slicer, trip in trips.items():
        lines += [f"trip_{slicer} = {trip}", f"width_{slicer} = 0.25",
                  f"state_{slicer} = {(states or {}).get(slicer, 3)}", f"first_{slicer} = 1", f"probes_{slicer} = 6"]
    return "\n".join(lines + ["cycles = 9", "run_end"])


@pytest.fixture
def leaves(lane, tmp_path):
    """A netlist with a stand-in for every leaf the offset deck copies."""
    path = tmp_path / "cells.spice"
    names = sorted(set(lane.offset_search.copies().values()))
    path.write_text("".join(f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n" for name in names))
    return path


def test_offset_deck_codes(lane):
    codes = lane.OFFSET_DECK_CODES
    assert list(codes) == list(lane.offset_search.SLICERS)
    assert sorted(codes[slicer] for slicer in DATA_SLICERS) == [-16, -16, 16, 16]
    assert codes["err"] == 0


def test_offset_deck_step(lane, leaves, tmp_path):
    bench = CannedBench({"offset_deck_step": offset_log(OFFSET_TRIPS)}, tmp_path, leaves)
    # (40.5 mV + 38.5 mV) over 32 codes
    assert lane.offset_deck_step(bench) == pytest.approx(2.46875e-3)
    lines = bench.decks["offset_deck_step"].splitlines()
    assert ".include nominal_copies.spice" in lines
    for slicer, code in lane.OFFSET_DECK_CODES.items():
        assert f"* {slicer}, code {code}" in lines
        assert f"vsp_{slicer} {slicer}_inp outp dc {code * lane.GUESS_STEP / 2:.9e}" in lines
        assert f"let st_{slicer} = {lane.OFFSET_DECK_STEP:.9e}" in lines
    copies = (tmp_path / "nominal_copies.spice").read_text()
    assert all(f".subckt {copy} a b" in copies for copy in lane.offset_search.copies())
    assert "delvtrand" not in copies


def test_offset_deck_step_fails(lane, leaves, tmp_path):
    bench = CannedBench({"offset_deck_step": offset_log(OFFSET_TRIPS, {"odd_up": 4})}, tmp_path, leaves)
    with pytest.raises(lane.LaneError, match="offset deck: odd_up: no trip"):
        lane.offset_deck_step(bench)
    leaves.write_text(leaves.read_text().replace("err_dac", "other_dac"))
    with pytest.raises(lane.LaneError, match="offset deck: the netlist has no subcircuit err_dac"):
        lane.offset_deck_step(bench)
    bench.corner.netlist = tmp_path / "missing.spice"
    with pytest.raises(lane.LaneError, match="offset deck"):
        lane.offset_deck_step(bench)


@pytest.mark.parametrize("step_data", [2.47e-3, 2.53e-3])
def test_step_report(lane, step_data):
    report = lane.step_report(types.SimpleNamespace(step_data=step_data), 2.5e-3)
    assert report.splitlines() == ["offset_deck_step_mv = 2.5000", "step_drive_error_pct = 1.20"]


# ----------------------------------------------------------------------
# Trip and settle circuits
# ----------------------------------------------------------------------

def spice_devices(path):
    """Device lines by name, lower case, with continuations folded; comments and control blocks are dropped."""
    lines, control = [], False
    for line in path.read_text().splitlines():
        head = line.split()[0].lower() if line.strip() else ""
        if head in (".control", ".endc"):
            control = head == ".control"
        elif control or not head or head.startswith(("*", ".")):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    devices = {}
    for line in lines:
        name, *words = line.split()
        assert name.lower() not in devices, f"{path.name}: {name} twice"
        devices[name.lower()] = words
    return devices


def spice_seconds(path, name):
    """A .param given in picoseconds, in seconds."""
    value = next(line.split()[3] for line in path.read_text().splitlines() if line.split()[:2] == [".param", name])
    assert value.endswith("p")
    return float(value[:-1]) * 1e-12


def cell_ports(cell):
    if cell == "mux_latch":
        # a b sel selb clk q qb vdd vss, as the dfe_phase level places it
        return spice_devices(ROOT / "spice" / "dfe_phase.spice")["xmux"][:-1]
    return subckt_ports(ROOT / "spice" / f"{cell}.spice", cell)


def placed(devices, cell):
    return {name: words for name, words in devices.items() if name.startswith("x") and words[-1] == cell}


def test_ctle_trips_circuit_slicers(lane):
    devices = spice_devices(lane.TRIP_CIRCUIT)
    for name, slicer in lane.TRIP_SLICERS.items():
        assert devices[f"v{name}_p"][:2] == [f"{name}_p", "ctlep"]
        assert devices[f"v{name}_n"][:2] == ["ctlen", f"{name}_n"]
        assert devices[f"v{name}_s"][:2] == [f"{name}_s", "0"]
        for bit in range(slicer.bits):
            assert devices[f"v{name}_m{bit}"][:2] == [f"{name}_m{bit}", "0"]
        assert f"v{name}_m{slicer.bits}" not in devices
        magnitude = [f"{name}_m{bit}" for bit in reversed(range(slicer.bits))]
        cell = "err_slicer" if name == "err" else "slicer"
        assert devices[f"x{name}"] == [f"{name}_p", f"{name}_n", "clk", f"{name}_s", *magnitude,
                                       f"{name}_q", f"{name}_qb", "vbn_dac", "vdd", "vss", cell]


def test_ctle_trips_circuit_loads(lane):
    devices = spice_devices(lane.TRIP_CIRCUIT)
    cells = [words[-1] for name, words in devices.items() if name.startswith("x")]
    assert sorted(cells) == sorted(["frontend", "mux_latch", "mux_latch", "err_slicer", "err_slicer", "deser",
                                    *["slicer"] * 4])
    for name, words in devices.items():
        if name.startswith("x"):
            assert len(words) - 1 == len(cell_ports(words[-1])), name
    front = dict(zip(cell_ports("frontend"), next(iter(placed(devices, "frontend").values()))))
    assert (front["outp"], front["outn"], front["cal"], front["vcm"]) == ("ctlep", "ctlen", "cal", "vcm")
    assert devices["vcal"] == ["cal", "0", "0"]
    assert {tuple(words[:2]) for words in placed(devices, "mux_latch").values()} == \
        {("even_up_q", "even_lo_q"), ("odd_up_q", "odd_lo_q")}
    dummy = dict(zip(cell_ports("err_slicer"), devices["xdummy"]))
    assert (dummy["inp"], dummy["inn"], dummy["vbn_dac"]) == ("ctlep", "ctlen", "vss")
    assert all(dummy[port] == "vss" for port in ("s", "m6", "m5", "m4", "m3", "m2", "m1", "m0"))
    deser = dict(zip(subckt_ports(lane.DESER_LOAD, "deser"), next(iter(placed(devices, "deser").values()))))
    assert (deser["e_even"], deser["e_evenb"]) == ("err_q", "err_qb")


def test_ctle_trips_clock_meets_the_search_timing(lane):
    period, edge = (spice_seconds(lane.TRIP_CIRCUIT, name) for name in ("period", "edge"))
    assert spice_devices(lane.TRIP_CIRCUIT)["vclock"][2:7] == ["pulse(0", "{vdd}", "{period/2}", "{edge}", "{edge}"]
    assert lane.trip_deck.PERIOD == pytest.approx(period)
    assert lane.trip_deck.FIRST_CROSS == pytest.approx(period / 2 + edge / 2)


def test_settle_bench_sits_behind_the_front_end():
    path = ROOT / "benches" / "settle.sp"
    devices = spice_devices(path)
    fronts = list(placed(devices, "frontend").values())
    assert len(fronts) == 1
    front = dict(zip(cell_ports("frontend"), fronts[0]))
    assert (front["outp"], front["outn"], front["cal"]) == ("ctlep", "ctlen", "cal")
    assert devices["vcal"] == ["cal", "0", "0"]
    assert devices["vinp"] == ["inp", "ctlep", "{vin/2}"]
    assert devices["vinn"] == ["ctlen", "inn", "{vin/2}"]
    assert devices["xslicer"][:2] == ["inp", "inn"] and devices["xslicer"][-1] == "slicer"
    assert not placed(devices, "rx_bias")
    assert "vcm_mv" not in path.read_text()
