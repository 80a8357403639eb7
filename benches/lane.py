#!/usr/bin/env python3
# ----------------------------------------------------------------------
# lane.py   Model and lane benches of kiebitz-rx
# ----------------------------------------------------------------------
"""Model and lane benches of kiebitz-rx at one corner.

    lane.py model [--corner tt] [--write-case PATH] [--write-codes PATH]
                                                      block simulations, model figures, logic's bring-up
    lane.py lane  [--corner tt]                       the same, then the whole transistor lane on its codes
    lane.py code-delay [--corner tt]                  whole lane, delay of a code change to the words
    lane.py reach [--corner tt]                       error DAC reach alone, as the model stage measures it

Under signoff the corner, models and netlists come from SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR. Behavioural views of some or all blocks
(--behavioural dfe,deser or all) prove the bench itself and are refused
under signoff.
"""

import argparse
import dataclasses
import fcntl
import json
import math
import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiebitz import bits as bitcheck                    # noqa: E402
from kiebitz import corner as cornerlib                 # noqa: E402
from kiebitz import energy, eye, prbs, waves            # noqa: E402
from kiebitz import model as lanemodel                  # noqa: E402
from kiebitz import lanemodel as lanemodel_lane         # noqa: E402
from kiebitz.lanemodel import Case, LaneModelError      # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "offset"))
import dac_trips as trip_deck                          # noqa: E402
import logic as logicbench                              # noqa: E402
import offset_search                                    # noqa: E402
from kiebitz import mismatch                            # noqa: E402

# ----------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------
UI              = 62.5e-12
DRIVE_V         = 0.225      # open-circuit volts per side: 450 mVppd launched
DRIVE_EDGE      = 20e-12     # 20 to 80 percent
CLOCK_EDGE      = 15e-12
PREAMBLE_BITS   = 4
START           = 50e-12     # first bit edge after the operating point
PULSE_BITS      = 32         # pulse response window after the pulse
TAIL_BITS       = 8          # the last compared bit's sampling and eye sweep
PRBS_SEED       = 0x7F
PRBS7_PERIOD    = 127
CODE_LOAD       = 20e-12     # codes step from zero after the operating point
CODE_EDGE       = 20e-12
LANE_MINUTES    = 75         # about 4 CPU seconds a bit on transistors
DATA_CODE_BITS  = 7
ERR_CODE_BITS   = 8
LOOP_SUBSET     = ("even_up", "even_lo", "odd_up", "odd_lo")

IREF_UA         = 20.0
ZERO_CODES      = {"even_up": 0, "even_lo": 0, "odd_up": 0, "odd_lo": 0, "err": 0}

WORD_SAMPLE     = 25e-12     # after clk2g rises
CLK2G_PERIOD    = 0.5e-9
WORD_CLOCK      = 2e-9       # the logic's 500 MHz word clock

# DAC trips are read behind the lane's own CTLE with the lane's loads
# (benches/ctle_trips.spice), each slicer through a series source of its
# own, so several searches run at once. The slicers share the CTLE output,
# and a slicer's kick on it moves the others' trips by about 1.1 % of that
# slicer's own threshold, so no two kinds search at once: the data run
# places the four data slicers at mirrored codes, as the lane's +h1 and -h1
# pair, and the error run holds the data slicers at code 0 (lane note,
# section 2.1).
TRIP_SLICERS    = {name: trip_deck.Slicer(name, 7 if name == "err" else 6)
                   for name in ("even_up", "even_lo", "odd_up", "odd_lo", "err")}


@dataclasses.dataclass(frozen=True)
class TripRun:
    plan: dict                       # slicer: codes, in the order searched
    held: dict                       # slicer: differential input, volts, at code 0
    resolution: float = trip_deck.RESOLUTION


# A slicer that searches nothing is held at code 0 well away from its trip,
# because one that sits on its trip goes metastable every clock and slows
# the whole run. The held data slicers sit at mirrored inputs in pairs.
HELD_INPUT      = 20e-3
HELD_DATA       = {"even_up": HELD_INPUT, "even_lo": -HELD_INPUT, "odd_up": HELD_INPUT, "odd_lo": -HELD_INPUT}
TRIP_RUNS       = {
    "dac_trips_data": TripRun({"even_up": (16,), "even_lo": (-16,), "odd_up": (63,), "odd_lo": (-63,)},
                              {"err": HELD_INPUT}),
    "dac_trips_err":  TripRun({"err": (64, 127, -127, -64)}, HELD_DATA, 0.5e-3)}
REACH_RUNS      = {"dac_trips_reach": TripRun({"err": (127, -127)}, HELD_DATA, 0.5e-3)}
TRIP_CIRCUIT    = ROOT / "benches" / "ctle_trips.spice"
# Places of the codes for the first guesses, in the search's nominal steps
# of 2.3 mV: about 2.0 mV a code behind the CTLE, and the error DAC about
# 1.4 times as steep above code 64. They decide no figure.
GUESS_STEP      = 2.0e-3
ERR_UPPER_SLOPE = 1.4
SLICER_NOISE    = 1.0e-3     # assumed, rms
TRAIN_SEED      = 1

# Behavioural views give no noise, settling or DAC curve. These stand in
# for the bench check of the script and never reach a signed-off figure.
BEHAVIOURAL_NOISE  = 1.5e-3
BEHAVIOURAL_SETTLE = 6e-9
BEHAVIOURAL_STEP   = 2.5e-3

# Settle bench: decisions are read 100 ps after each 8 GHz clock edge,
# before the next evaluation, and the all-zero tail that proves the
# threshold settled must last at least 2 ns.
SETTLE_SAMPLE   = 100e-12
SETTLE_BEFORE   = 4
SETTLE_TAIL     = 16

# A word's last bit (dout7, odd) is sampled on a ck180 rising edge. Its
# mux-latch retimes it to ck0 one UI later, c4b takes it in the middle of
# its 2-UI window one UI after that, and the word is launched by the
# falling clk2g edge that the dividers make from the ck180 edge 4 UI after
# the sampling edge. The dividers' own delay comes on top and is read off
# the lane's waveforms by the lane stage (deser_launch_ps).
DESER_LATENCY   = 4          # UI

# Code-delay run: the step follows the operating point and the first
# words, and the run goes on long enough for a sign change several
# times slower than the settle bench's slowest corner.
CODE_STEP_AT    = 4e-9
CODE_STEP_RUN   = 16e-9
CODE_BEFORE     = {"even_up": -63, "even_lo": -63, "odd_up": -63, "odd_lo": -63, "err": -127}
CODE_AFTER      = {"even_up": 63, "even_lo": 63, "odd_up": 63, "odd_lo": 63, "err": 127}
WORDS_BEFORE    = 3          # words before the step, all ones
WORDS_AFTER     = 8          # words at the end of the run, all zeros
RESULTS         = ROOT / "results" / "code_delay.txt"


class LaneError(Exception):
    pass


# ----------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Settings:
    """Time steps and run lengths of the lane and pulse decks and the clock deck.

    The lane's first compared bit comes settle_bits after the preamble:
    from bit 31 on, every sample's 24 post-cursors fall on sent bits, not
    on the preamble. 264 compared bits fill the 33 words that two PRBS7
    periods and the word clock's phase need. make timestep runs the lane
    with these settings and with the reference ones (1 ps, 60 settling
    bits, 270 compared, the clock deck at 0.5 ps) and records both.
    """
    max_step: float = 2e-12
    pulse_step: float = 2e-12
    clock_step: float = 1e-12
    settle_bits: int = 32
    compare_bits: int = 264
    abstol: float = None            # amps; None keeps ngspice's 1 pA
    klu: bool = True                # lane deck; False keeps ngspice's Sparse solver
    pulse_klu: bool = True          # the same for the pulse decks


# KLU kept the lane deck's time points and, after the deserialiser's
# start-up, every saved vector as Sparse gave them, for 10 % less CPU at
# tt. Its operating point converged at every corner and at ss with -20 C.
# The reference keeps Sparse, so make timestep compares the solver too.
SETTINGS  = Settings()
REFERENCE = Settings(max_step=1e-12, pulse_step=1e-12, clock_step=0.5e-12, settle_bits=60, compare_bits=270,
                     klu=False, pulse_klu=False)

# At ff (-20 C) the lane deck stops at 2 ps on a time step too small in the
# channel's ladder or at its line's far end, with abstol at 1 pA, 10 pA or
# 100 pA and with minbreak at 10 fs, so ff's lane runs at 1.5 ps. Its pulse
# runs at 2 ps stopped the same way with KLU on the earlier error DAC and
# with Sparse on the present one, and ran through at 1.5 ps with either,
# so they take 1.5 ps too. At ss the lane's figures held at 2 ps, but the
# model's chosen instant moved by 1.5 ps with the pulse runs' step, and by
# 1.25 ps at 1.5 ps, so ss keeps 1 ps in its pulse runs.
CORNER_SETTINGS = {"ff": dataclasses.replace(SETTINGS, max_step=1.5e-12, pulse_step=1.5e-12, abstol=1e-11),
                   "ss": dataclasses.replace(SETTINGS, pulse_step=1e-12)}


def settings_for(corner_name, reference=False):
    """The run settings of a corner: the reference ones, its own, or the common ones."""
    if reference:
        return REFERENCE
    return CORNER_SETTINGS.get(corner_name, SETTINGS)


# ----------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------
def code_bits(value, width):
    """Sign and magnitude, sign in the top bit, most significant first."""
    limit = 2 ** (width - 1) - 1
    if not -limit <= value <= limit:
        raise LaneError(f"code {value} is beyond +-{limit}")
    magnitude = abs(int(value))
    sign = 1 if value < 0 else 0
    return [sign] + [(magnitude >> bit) & 1 for bit in range(width - 2, -1, -1)]


def code_level(bit, sign=False, after=None, at=None):
    """A code bit; magnitude bits are loaded after the operating point.

    The operating point is found with every magnitude at zero. With a
    phase's StrongARMs evaluating at t = 0 and their DAC currents unequal,
    the latches had to regenerate inside the operating point, which
    failed. The sign bits stand at their value from the start, because a
    sign change moves the DAC's steering bias, which settles in about
    15 ns, and with no magnitude they draw no current.

    With `after` given, the bit moves to that value at `at`.
    """
    def level(value):
        return "{vdd}" if value else "0"

    if after is None or after == bit:
        if not bit:
            return "0"
        if sign:
            return "{vdd}"
        return f"pwl(0 0 {CODE_LOAD * 1e12:.0f}p 0 {(CODE_LOAD + 20e-12) * 1e12:.0f}p {{vdd}})"
    points = [(0.0, bit if sign else 0)]
    if not sign:
        points += [(CODE_LOAD, 0), (CODE_LOAD + 20e-12, bit)]
    points += [(at - CODE_EDGE / 2, bit), (at + CODE_EDGE / 2, after)]
    return "pwl(" + " ".join(f"{time * 1e12:.0f}p {level(value)}" for time, value in points) + ")"


def code_sources(codes, after=None, at=None):
    """Sources of every code bit; with `after`, every code steps at `at`."""
    lines, ports = [], []
    for name, width in [(name, DATA_CODE_BITS) for name in LOOP_SUBSET] + [("err", ERR_CODE_BITS)]:
        new = code_bits(after[name], width) if after else [None] * width
        for index, bit, later in zip(range(width - 1, -1, -1), code_bits(codes[name], width), new):
            level = code_level(bit, sign=index == width - 1, after=later, at=at)
            lines.append(f"vcode_{name}{index} {name}{index} 0 {level}")
            ports.append(f"{name}{index}")
    return lines, ports


def driver_pwl(symbols):
    """Open-circuit PWL of the p side; symbols are +1, -1 or 0 per UI."""
    ramp = DRIVE_EDGE / 0.6
    points = [(0.0, 0.0)]
    level = 0.0
    for index, symbol in enumerate(symbols):
        edge = START + index * UI
        new = DRIVE_V * symbol
        if new != level:
            points.append((edge - ramp / 2, level))
            points.append((edge + ramp / 2, new))
            level = new
    return " ".join(f"{time * 1e12:.3f}p {value:.4f}" for time, value in points)


def clock_source(phase):
    """Bench 8 GHz clock; ckp rises through the crossing at `phase`.

    ckp starts high, so ck0 is high at the operating point. With ck180
    high there instead, the deserialiser's operating point failed at tt
    even with the dividers' state given.
    """
    delay = (phase - UI - CLOCK_EDGE / 2) % (2 * UI)
    high = UI - CLOCK_EDGE
    timing = f"{delay * 1e12:.3f}p {CLOCK_EDGE * 1e12:.1f}p {CLOCK_EDGE * 1e12:.1f}p {high * 1e12:.3f}p {2 * UI * 1e12:.1f}p"
    return (f"vckp ckps 0 pulse({{vdd}} 0 {timing})\n"
            f"vckn ckns 0 pulse(0 {{vdd}} {timing})\n"
            "rckp ckps clk8p 50\n"
            "rckn ckns clk8n 50\n")


# The dividers have no reset, and with both free the operating point
# settles them at their metastable point and fails, so one state is set.
DIVIDER_STATE = ".ic v(xlane.xdeser.xdiv4.s)=0 v(xlane.xdeser.xdiv2.s)=0"

LANE_PORTS = ("padp padn clk8p clk8n iref cal {codes} "
              "dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout3 eout2 eout1 eout0 clk2g vdd 0")


@dataclasses.dataclass
class CodeStep:
    after: dict
    at: float


def lane_deck(title, symbols, codes, clock_phase, stop, vectors, waves_file, initial="", levels="levels.spice",
              cal=False, step=None, max_step=SETTINGS.max_step, abstol=None, klu=False):
    code_lines, code_ports = code_sources(codes, step.after if step else None, step.at if step else None)
    pwl = driver_pwl(symbols)
    return f"""kiebitz-rx lane: {title}
.include header.spice
.include cells.spice
.include {levels}
.include {ROOT / 'benches' / 'channel.spice'}

* supply, reference and calibration
vdd  vdd 0 {{vdd}}
iref vdd iref {IREF_UA}u
vcal cal 0 {'{vdd}' if cal else 0}

* codes
{chr(10).join(code_lines)}

* far-end driver, AC-coupled at the board
vdrvp drvp 0 pwl({pwl})
edrvn drvn 0 drvp 0 -1
rdrvp drvp txsp 50
rdrvn drvn txsn 50
cacp  txsp txp 10n
cacn  txsn txn 10n
xchannel txp txn padp padn channel

* bench clock
{clock_source(clock_phase)}
xlane {LANE_PORTS.format(codes=' '.join(code_ports))} rx_lane

{initial}

.save {' '.join(vectors)}
.options method=gear maxord=2{' klu' if klu else ''}
* An open DAC switch leaves the node behind it held by leakage alone,
* too little for the operating point at -20 C; 10 Gohm to ground holds it.
.options rshunt=1e10
{f'.options abstol={abstol:g}' if abstol else ''}
.tran 0.5p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p
.control
run
set wr_singlescale
set wr_vecnames
wrdata {waves_file} {' '.join(vectors)}
echo run_end
.endc
.end
"""


# ----------------------------------------------------------------------
# Run set-up
# ----------------------------------------------------------------------
@dataclasses.dataclass
class Bench:
    corner: cornerlib.Corner
    view: str
    folder: pathlib.Path
    initial: str
    behavioural: tuple = ()
    settings: Settings = SETTINGS

    def simulate(self, name, deck, marker="run_end", minutes=20, outputs=()):
        try:
            return cornerlib.run_ngspice(self.folder, name, deck, minutes=minutes, marker=marker, outputs=outputs)
        except cornerlib.SimulationError as error:
            raise LaneError(str(error)) from error

    def read(self, names, file):
        try:
            return waves.read_wrdata(self.folder / file, names)
        except waves.WaveError as error:
            raise LaneError(f"waveforms: {error}") from error


PULSE_LEVELS = "pulse_levels.spice"
DESER_LOAD   = ROOT / "benches" / "deser_load.spice"


def setup(stage, corner_name, behavioural, reference=False):
    # Behavioural runs keep their own folder, so they never overwrite a
    # transistor run of the same stage and corner.
    folder_name = f"{stage}_behavioural" if behavioural else stage
    try:
        corner = cornerlib.from_environment(folder_name, corner_name, need_cells=cornerlib.cells_for(behavioural))
        if behavioural and corner.under_signoff:
            raise LaneError("behavioural views are bench checks and never run under signoff")
        cornerlib.prepare_folder(corner.folder, corner, cornerlib.lane_levels(behavioural))
        views = {} if "deser" in behavioural else {"deser": DESER_LOAD}
        cornerlib.write_levels(corner.folder / PULSE_LEVELS, corner, cornerlib.lane_levels(behavioural, views))
    except cornerlib.CornerError as error:
        raise LaneError(str(error)) from error
    initial = "" if "deser" in behavioural else DIVIDER_STATE
    return Bench(corner, "behavioural" if behavioural else "transistor", corner.folder, initial, tuple(behavioural),
                 settings_for(corner.name, reference))


# ----------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------
def pulse_response(bench):
    """Differential CTLE output for a one-UI pulse, both signs differenced.

    The runs stop at the DFE, whose outputs drive the deserialiser's input
    latches alone (benches/deser_load.spice), to halve their cost. The
    model reads cursors up to 24 UI after an instant within half a UI of
    the peak, which lies 5 to 6 UI after the launch, so the window ends
    32 UI after the pulse.
    """
    index = PREAMBLE_BITS
    symbols = [0] * (index + 1 + PULSE_BITS)
    stop = START + len(symbols) * UI
    names = ["v(xlane.ctlep)", "v(xlane.ctlen)"]
    responses = []
    for sign, name in ((1, "pulse_pos"), (-1, "pulse_neg")):
        symbols[index] = sign
        waves_file = f"{name}_waves.txt"
        deck = lane_deck(name, symbols, ZERO_CODES, 0.0, stop, names, waves_file, levels=PULSE_LEVELS,
                         max_step=bench.settings.pulse_step, abstol=bench.settings.abstol,
                         klu=bench.settings.pulse_klu)
        bench.simulate(name, deck, outputs=[waves_file])
        time, vectors = bench.read(names, waves_file)
        responses.append((time, vectors["v(xlane.ctlep)"] - vectors["v(xlane.ctlen)"]))
    grid = np.arange(0.0, stop, 0.25e-12)
    differential = 0.5 * (np.interp(grid, *responses[0]) - np.interp(grid, *responses[1]))
    launch = START + index * UI
    keep = grid >= launch - 4 * UI
    return grid[keep] - launch, differential[keep]


# ----------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------
def bench_deck(bench, name, overrides=None, outputs=(), marker=None, tag=None, nodeset=None):
    if tag is None:
        tag = "_".join(f"{key}{value}" for key, value in (overrides or {}).items())
    try:
        return cornerlib.run_deck(bench.folder, ROOT / "benches" / f"{name}.sp", overrides, tag, outputs, marker,
                                  nodeset)
    except cornerlib.SimulationError as error:
        raise LaneError(str(error)) from error


def figure(figures, name, deck):
    if name not in figures:
        raise LaneError(f"benches/{deck}.sp printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise LaneError(f"benches/{deck}.sp printed {name} = {value}")
    return value


@dataclasses.dataclass
class BlockFigures:
    """Block figures of the model stage; None where a block is behavioural."""

    blocks: lanemodel.Blocks
    trips: dict = None              # ("data" or "err", code): volts
    common_mode: float = None       # CTLE output common mode, volts
    ctle_noise: float = None        # CTLE output noise, volts rms
    settle: float = None            # code sign change to a settled decision, seconds
    deser_latency: float = None     # dout7's sampling to its word's launch, seconds

    @property
    def data_offset(self):
        return (self.trips["data", 16] + self.trips["data", -16]) / 2

    @property
    def err_offset(self):
        return (self.trips["err", 64] + self.trips["err", -64]) / 2

    @property
    def complete(self):
        return None not in (self.trips, self.common_mode, self.ctle_noise, self.settle, self.deser_latency)


def ctle_figures(bench):
    """Output common mode and noise of the front end, from benches/ctle.sp."""
    figures = bench_deck(bench, "ctle")
    common_mode = figure(figures, "out_cm_v", "ctle")
    noise = figure(figures, "noise_out_mv_rms", "ctle") * 1e-3
    if not 0 < common_mode < bench.corner.vdd:
        raise LaneError(f"benches/ctle.sp gave an output common mode of {common_mode:.4f} V")
    if not noise > 0:
        raise LaneError(f"benches/ctle.sp gave an output noise of {noise * 1e3:.4f} mV rms")
    return common_mode, noise


def guess_places(plan):
    """Each planned code's place for the first guesses (see GUESS_STEP)."""
    scale = GUESS_STEP / trip_deck.NOMINAL_STEP

    def place(slicer, code):
        if slicer != "err" or abs(code) <= 64:
            return code * scale
        return math.copysign(64 + (abs(code) - 64) * ERR_UPPER_SLOPE, code) * scale

    return {slicer: {code: place(slicer, code) for code in codes} for slicer, codes in plan.items()}


def trip_runs(bench, runs):
    """Trips of the runs' planned codes, volts, keyed (kind, code), kind data or err.

    A code searched by two data slicers gets their mean.
    """
    found = {}
    for name, run in runs.items():
        deck = trip_deck.deck(f"kiebitz-rx model stage: DAC trips behind the CTLE, {name}", bench.corner.vdd, run.plan,
                              includes=("header.spice", "cells.spice", PULSE_LEVELS), positions=guess_places(run.plan),
                              resolution=run.resolution, slicers=TRIP_SLICERS, circuit_file=TRIP_CIRCUIT,
                              held=run.held)
        log = bench.simulate(name, deck)
        try:
            trips = trip_deck.results(log, run.plan, TRIP_SLICERS, run.held)
        except trip_deck.TripError as error:
            raise LaneError(f"DAC trips, {name}: {error}") from error
        for (slicer, code), value in trips.items():
            found.setdefault(("err" if slicer == "err" else "data", code), []).append(value)
    return {key: float(np.mean(values)) for key, values in found.items()}


def dac_trips(bench, runs=TRIP_RUNS):
    """Trips of both DACs at the model's codes, input-referred volts."""
    return trip_runs(bench, runs)


def reaches(trips):
    """Data and error DAC reach, the smaller sign of each."""
    return min(trips["data", 63], -trips["data", -63]), min(trips["err", 127], -trips["err", -127])


def err_reach(trips):
    return min(trips["err", 127], -trips["err", -127])


def reach_report(bench):
    """The error DAC's reach from the model stage's trip deck at its full codes only.

    The figure is the model stage's err_reach_mv, from the same deck with
    the data slicers held at code 0, so a fault in the error DAC is caught
    without the rest of the model stage.
    """
    return f"err_reach_mv = {err_reach(dac_trips(bench, REACH_RUNS)) * 1e3:.3f}"


# The offset bench's deck on the nominal cells, its input shorted: each
# phase's pair of data slicers at mirrored codes +-16, as the lane's +h1
# and -h1 pair, the error slicer at code 0, so the model's data step can
# be held against it.
OFFSET_DECK_CODES = {"even_up": 16, "even_lo": -16, "odd_up": -16, "odd_lo": 16, "err": 0}
OFFSET_DECK_STEP  = 1e-3       # first step of each search, volts
OFFSET_DECK_RESOLUTION = 0.25e-3


def offset_deck_step(bench):
    """The data DAC step (V a code) between codes -16 and +16 on the offset bench's deck, nominal cells."""
    cells = "nominal_copies.spice"
    try:
        text = mismatch.copied(bench.corner.netlist.read_text(), offset_search.copies())
    except (OSError, mismatch.MismatchError) as error:
        raise LaneError(f"offset deck: {error}") from error
    (bench.folder / cells).write_text(text)
    searches = {slicer: offset_search.Search(code * GUESS_STEP, OFFSET_DECK_STEP, OFFSET_DECK_RESOLUTION)
                for slicer, code in OFFSET_DECK_CODES.items()}
    series = {slicer: search.guess for slicer, search in searches.items()}
    control = offset_search.search_control(bench.corner.vdd, searches)
    deck = offset_search.deck("kiebitz-rx model stage: data step on the offset deck", cells, OFFSET_DECK_CODES,
                              series, control)
    log = bench.simulate("offset_deck_step", deck)
    try:
        found = offset_search.search_results(log)
    except offset_search.OffsetError as error:
        raise LaneError(f"offset deck: {error}") from error
    trips = {sign: np.mean([found[slicer]["trip_mv"] * 1e-3 for slicer, code in OFFSET_DECK_CODES.items()
                            if code * sign > 0]) for sign in (1, -1)}
    return float((trips[1] - trips[-1]) / 32)


def step_report(blocks, offset_step):
    """The model's data step beside the offset deck's."""
    error_pct = 100 * abs(blocks.step_data - offset_step) / offset_step
    return "\n".join([f"offset_deck_step_mv = {offset_step * 1e3:.4f}", f"step_drive_error_pct = {error_pct:.2f}"])


def blocks_from(clock, trips):
    data_reach, err_reach = reaches(trips)
    return lanemodel.Blocks(
        clock_delay=figure(clock, "clock_delay_ps", "clock") * 1e-12,
        ck0_delay=figure(clock, "ck0_delay_ps", "clock") * 1e-12,
        step_data=(trips["data", 16] - trips["data", -16]) / 32,
        step_err=(trips["err", 64] - trips["err", -64]) / 128,
        data_reach=data_reach,
        err_reach=err_reach)


def settled_from(times, values, change, old, new, before=1, tail=1):
    """Index of the first value from which every later value is `new`.

    Every value at or before `change` must be `old`, and at least `before`
    of them must exist. The values from the index on must number at least
    `tail`, so that a run that ends on its first new value proves nothing.
    """
    times = np.asarray(times, dtype=float)
    values = list(values)
    if times.ndim != 1 or times.size != len(values):
        raise LaneError(f"{times.size} instants against {len(values)} values")
    if times.size and np.any(np.diff(times) <= 0):
        raise LaneError("the instants do not increase")
    early = np.flatnonzero(times <= change)
    if early.size < before:
        raise LaneError(f"{early.size} values before the change at {change * 1e9:.3f} ns, at least {before} are needed")
    if wrong := [index for index in early if values[index] != old]:
        raise LaneError(f"value {values[wrong[0]]!r} at {times[wrong[0]] * 1e9:.3f} ns, before the change, "
                        f"where {old!r} was expected")
    later = np.flatnonzero(times > change)
    if not later.size or values[later[-1]] != new:
        raise LaneError(f"the values never settle to {new!r} after the change")
    floor = early[-1] if early.size else -1
    index = int(later[-1])
    while index - 1 > floor and values[index - 1] == new:
        index -= 1
    if later[-1] - index + 1 < tail:
        raise LaneError(f"the values settle to {new!r} only {later[-1] - index + 1} steps before the end, "
                        f"at least {tail} are needed")
    return index


def slicer_decisions(time, clock, decision, vdd, delay):
    """Clock edges and the decisions read `delay` after each of them."""
    edges = crossings(time, clock, vdd / 2)
    edges = edges[edges + delay <= time[-1]]
    levels = np.interp(edges + delay, time, decision)
    undecided = np.flatnonzero((levels > 0.25 * vdd) & (levels < 0.75 * vdd))
    if undecided.size:
        first = undecided[0]
        raise LaneError(f"the decision after the clock edge at {edges[first] * 1e9:.4f} ns "
                        f"is undecided ({levels[first]:.3f} V)")
    return edges, [int(level > vdd / 2) for level in levels]


def settle_time(time, clock, decision, vdd, change):
    """Code change to the first clock edge from which every decision is 0."""
    edges, decisions = slicer_decisions(time, clock, decision, vdd, SETTLE_SAMPLE)
    index = settled_from(edges, decisions, change, 1, 0, before=SETTLE_BEFORE, tail=SETTLE_TAIL)
    return float(edges[index] - change)


def settle_figure(bench, trips, step_data):
    """Settling of a data slicer's threshold after a code sign change."""
    waves_file = "settle_waves.txt"
    overrides = {"trip_63": f"{trips['data', 63]:.6e}", "step_data": f"{step_data:.6e}"}
    figures = bench_deck(bench, "settle", overrides, outputs=[waves_file], marker="run_end", tag="")
    change = figure(figures, "code_change_ns", "settle") * 1e-9
    time, vectors = bench.read(["v(clk)", "v(q)"], waves_file)
    try:
        return settle_time(time, vectors["v(clk)"], vectors["v(q)"], bench.corner.vdd, change)
    except LaneError as error:
        raise LaneError(f"benches/settle.sp: {error}") from error


def transistor_blocks(bench):
    behavioural = bench.behavioural
    common_mode = noise = settle = latency = None
    if "frontend" not in behavioural:
        common_mode, noise = ctle_figures(bench)
    clock = bench_deck(bench, "clock", {"clock_step": f"{bench.settings.clock_step:.3e}"}, tag="",
                       nodeset="clock_nodeset.spice")
    trips = dac_trips(bench)
    blocks = blocks_from(clock, trips)
    if common_mode is not None:
        settle = settle_figure(bench, trips, blocks.step_data)
    if "deser" not in behavioural:
        latency = DESER_LATENCY * UI
    return BlockFigures(blocks, trips, common_mode, noise, settle, latency)


def behavioural_blocks(bench):
    """The behavioural samplers decide at the ck0 crossing itself."""
    deck = f"""kiebitz-rx behavioural clock path
.include header.spice
.include cells.spice
.include levels.spice
vdd vdd 0 {{vdd}}
{clock_source(100e-12)}
xclock clk8p clk8n ck0 ck180 vdd 0 clk_buf
.tran 0.25p 400p
.control
run
meas tran ck0_cross when v(ck0)={{vdd/2}} rise=1 td=50p
echo "ck0_cross_s = $&ck0_cross"
echo run_end
.endc
.end
"""
    figures = cornerlib.printed_figures(bench.simulate("clock_behavioural", deck))
    delay = figure(figures, "ck0_cross_s", "behavioural clock") - 100e-12
    trips = {(kind, code): code * BEHAVIOURAL_STEP for kind, codes in (("data", (-63, -16, 16, 63)),
                                                                     ("err", (-127, -64, 64, 127)))
             for code in codes}
    return BlockFigures(blocks_from_stated(delay, trips), trips)


def blocks_from_stated(delay, trips):
    return lanemodel.Blocks(clock_delay=delay, ck0_delay=delay, step_data=BEHAVIOURAL_STEP,
                            step_err=BEHAVIOURAL_STEP, data_reach=trips["data", 63], err_reach=trips["err", 127])


# ----------------------------------------------------------------------
# Model stage
# ----------------------------------------------------------------------
@dataclasses.dataclass
class ModelStage:
    figures: BlockFigures
    choice: lanemodel.Choice


def model_stage(bench):
    if "dfe" in bench.behavioural:
        figures = behavioural_blocks(bench)
    else:
        figures = transistor_blocks(bench)
    time, response = pulse_response(bench)
    try:
        choice = lanemodel.choose(time, response, figures.blocks, UI)
    except (lanemodel.ModelError, eye.EyeError) as error:
        raise LaneError(f"model: {error}") from error
    return ModelStage(figures, choice)


def stage_report(stage):
    """The model's figures and the block figures as 'name = number' lines."""
    figures = stage.figures
    lines = [lanemodel.report(stage.choice, figures.blocks)]
    extra = []
    if figures.trips is not None:
        extra += [("data_dac_offset_mv", figures.data_offset * 1e3), ("err_dac_offset_mv", figures.err_offset * 1e3)]
    if figures.ctle_noise is not None:
        extra.append(("ctle_noise_mv", figures.ctle_noise * 1e3))
    if figures.settle is not None:
        extra.append(("settle_ns", figures.settle * 1e9))
    if figures.deser_latency is not None:
        extra.append(("deser_latency_ns", figures.deser_latency * 1e9))
    lines += [f"{name} = {value:.3f}" for name, value in extra]
    missing = [name for name, value in (("ctle_noise_mv", figures.ctle_noise), ("settle_ns", figures.settle),
                                        ("deser_latency_ns", figures.deser_latency)) if value is None]
    if missing:
        lines.append(f"not measured on behavioural views: {', '.join(missing)}")
    return "\n".join(lines)


def case_dict(stage, corner_name, generated=None):
    """The corner's case in the form that kiebitz.lanemodel.Case reads.

    Without `generated` it is a committed case, which needs every block on
    transistors; with it, the text says where the figures came from.
    """
    figures, choice = stage.figures, stage.choice
    if generated is None and not figures.complete:
        raise LaneError("a case needs every block on transistors")

    # nine significant digits, far below any figure's accuracy
    def number(value):
        return float(f"{float(value):.9g}")

    def trips(kind, codes):
        if missing := [code for code in codes if (kind, code) not in figures.trips]:
            raise LaneError(f"the {kind} DAC has no trip at code {missing[0]}")
        return {str(code): number(figures.trips[kind, code]) for code in codes}

    case = {
        "generated": generated or f"Generated by benches/lane.py model --write-case (make cases) from the "
                                  f"schematic netlists at corner {corner_name}; do not edit",
        "corner": corner_name,
        "ui_s": UI,
        "instant_s": number(choice.instant),
        "pre_cursors": lanemodel.PRE_CURSORS,
        "cursors_v": [number(value) for value in choice.cursors],
        "data_dac_trips_v": trips("data", (-63, -16, 16, 63)),
        "err_dac_trips_v": trips("err", (-127, -64, 64, 127)),
        "ctle_noise_v_rms": number(figures.ctle_noise),
        "slicer_noise_v_rms": SLICER_NOISE,
        "settle_s": number(figures.settle),
        "deser_latency_s": number(figures.deser_latency),
    }
    numbers = [case["ui_s"], case["instant_s"], *case["cursors_v"], *case["data_dac_trips_v"].values(),
               *case["err_dac_trips_v"].values(), case["ctle_noise_v_rms"], case["settle_s"], case["deser_latency_s"]]
    if not all(math.isfinite(value) for value in numbers):
        raise LaneError("the case holds a value that is not finite")
    return case


def write_case(path, case):
    """Writes the case whole or not at all."""
    path = pathlib.Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(json.dumps(case, indent=2) + "\n")
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise LaneError(f"cannot write the case {path}: {error.strerror}") from error


# ----------------------------------------------------------------------
# Logic on the model
# ----------------------------------------------------------------------
def training_case(bench, stage):
    """The stage's own case; behavioural blocks take the stated figures."""
    figures = stage.figures
    if bench.behavioural:
        figures = dataclasses.replace(
            figures,
            ctle_noise=BEHAVIOURAL_NOISE if figures.ctle_noise is None else figures.ctle_noise,
            settle=BEHAVIOURAL_SETTLE if figures.settle is None else figures.settle,
            deser_latency=DESER_LATENCY * UI if figures.deser_latency is None else figures.deser_latency)
        origin = (f"Written by benches/lane.py at corner {bench.corner.name} with behavioural views of "
                  f"{', '.join(bench.behavioural)}, whose noise, settling and DAC figures are stated, not measured")
    else:
        origin = f"Written by benches/lane.py from the block simulations at corner {bench.corner.name}"
    return case_dict(dataclasses.replace(stage, figures=figures), bench.corner.name, origin)


def lms_band(case):
    """Width in error codes of the sign-sign loop's equilibrium, the wider of its two conditions."""
    try:
        ranges = lanemodel_lane.LaneModel(Case.from_dict(case)).error_ranges()
    except LaneModelError as error:
        raise LaneError(f"model: {error}") from error
    widths = {name: high - low for name, (low, high) in ranges.items()}
    return "\n".join([f"lms_band_above_codes = {widths['above']:.3f}", f"lms_band_below_codes = {widths['below']:.3f}",
                      f"lms_band_codes = {max(widths.values()):.3f}"])


def train(bench, case):
    """Bring-up of the RTL on the case's model; the bench's training result."""
    path = bench.folder / "logic_case.json"
    write_case(path, case)
    cpu_before = cornerlib.children_cpu_s()
    try:
        return logicbench.train(path, bench.folder / "logic", seed=TRAIN_SEED)
    except logicbench.LogicBenchError as error:
        raise LaneError(f"logic: {error}") from error
    finally:
        cornerlib.log_cpu(bench.folder, "logic training", cornerlib.children_cpu_s() - cpu_before)


def raised_flags(training):
    flags = training.get("flags")
    if not isinstance(flags, dict) or not flags:
        raise LaneError("the training result names no flags")
    return [name for name, raised in flags.items() if raised]


def trained(training):
    return training.get("ready") is True and training.get("state") == "READY" and not raised_flags(training)


def training_report(training, table=None, corner_name=None):
    """The bring-up's figures; the training time and codes only for a clean bring-up."""
    flags = raised_flags(training)
    lines = [f"training_ready = {int(training.get('ready') is True)}", f"training_flags = {len(flags)}"]
    lines += [f"flag_{name} = 1" for name in flags]
    if trained(training):
        codes = training["codes"]
        lines.append(f"training_word_clocks = {training['train_clocks']}")
        lines += [f"logic_{name}_code = {codes[name]}" for name in ("h1", "dlev")]
        lines += [f"logic_trim_{name} = {codes[name]}" for name in ("even_up", "even_lo", "odd_up", "odd_lo", "err")]
        if table is not None:
            lines.append(f"code_table_distance = {table_distance(table_entry(training), table, corner_name)}")
    else:
        lines.append(f"training ended in {training.get('state')} with {', '.join(flags) or 'no flag'}; "
                     "no training time is given")
    return "\n".join(lines)


def saturate(value, limit):
    return max(-limit, min(limit, value))


# ----------------------------------------------------------------------
# Code table
# ----------------------------------------------------------------------
CODE_TABLE      = ROOT / "tests" / "cases" / "lane_codes.json"
CODE_TABLE_NOTE = ("Written by benches/lane.py model --write-codes (make cases) from the logic's bring-up "
                   "on each corner's model; do not edit")
CODE_NAMES      = ("h1", "dlev", "err")
CORNER_ORDER    = ("tt", "ss", "ff", "ff_hot")


def table_entry(training):
    """h1, dLev and the error code at zero trim, as the block benches load them."""
    codes = training["codes"]
    h1, dlev = int(codes["h1"]), int(codes["dlev"])
    return {"h1": h1, "dlev": dlev, "err": saturate(dlev + h1, lanemodel.ERR_CODE_LIMIT)}


def read_code_table(path=CODE_TABLE):
    try:
        table = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LaneError(f"cannot read the code table {path}: {error}") from error
    corners = table.get("corners") if isinstance(table, dict) else None
    if not isinstance(corners, dict):
        raise LaneError(f"the code table {path} has no corners")
    for name, entry in corners.items():
        if not isinstance(entry, dict) or any(not isinstance(entry.get(key), int) for key in CODE_NAMES):
            raise LaneError(f"the code table {path} gives no whole h1, dlev and err codes at {name}")
    return corners


def table_distance(entry, table, corner_name):
    """Largest distance in codes of the live codes from the table's row."""
    if corner_name not in table:
        raise LaneError(f"the code table has no row for corner {corner_name}")
    return max(abs(entry[key] - table[corner_name][key]) for key in CODE_NAMES)


def write_code_table(path, corner_name, entry):
    """Puts one corner's row into the table; corners run side by side."""
    path = pathlib.Path(path)
    lock_path = ROOT / "build" / "code_table.lock"
    try:
        lock_path.parent.mkdir(parents=True, exist_ok=True)
        with open(lock_path, "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            corners = read_code_table(path) if path.exists() else {}
            corners[corner_name] = entry
            order = [name for name in CORNER_ORDER if name in corners]
            order += sorted(name for name in corners if name not in CORNER_ORDER)
            rows = ",\n".join(f'    "{name}": {json.dumps(corners[name])}' for name in order)
            partial = path.with_name(path.name + ".partial")
            partial.write_text(f'{{\n  "generated": "{CODE_TABLE_NOTE}",\n  "corners": {{\n{rows}\n  }}\n}}\n')
            os.replace(partial, path)
    except OSError as error:
        raise LaneError(f"cannot write the code table {path}: {error.strerror}") from error



def logic_codes(training):
    """Lane codes from a clean bring-up, formed as rx_codes forms them in the + epoch."""
    if not trained(training):
        raise LaneError(f"the logic's bring-up ended in {training.get('state')} with "
                        f"{', '.join(raised_flags(training)) or 'no flag'}, so there are no codes for the lane")
    codes = training["codes"]
    h1, dlev = codes["h1"], codes["dlev"]
    return {"even_up": saturate(codes["even_up"] + h1, lanemodel.DATA_CODE_LIMIT),
            "even_lo": saturate(codes["even_lo"] - h1, lanemodel.DATA_CODE_LIMIT),
            "odd_up":  saturate(codes["odd_up"] + h1, lanemodel.DATA_CODE_LIMIT),
            "odd_lo":  saturate(codes["odd_lo"] - h1, lanemodel.DATA_CODE_LIMIT),
            "err":     saturate(codes["err"] + dlev + h1, lanemodel.ERR_CODE_LIMIT)}


def with_codes(choice, codes, case):
    """The model's choice with the logic's codes, its eyes read against them.

    Each slicer's threshold is its DAC's measured trip at its code, and the
    two phases' thresholds are averaged, as the lane reads one eye.
    """
    try:
        dac = Case.from_dict(case).data_dac
        up = float(np.mean([dac.threshold(codes["even_up"]), dac.threshold(codes["odd_up"])]))
        lo = float(np.mean([dac.threshold(codes["even_lo"]), dac.threshold(codes["odd_lo"])]))
        height = lanemodel.pattern_eye(choice.cursors, (up, lo))
    except (LaneModelError, eye.EyeError) as error:
        raise LaneError(f"model at the logic's codes: {error}") from error
    return dataclasses.replace(choice, codes=codes, threshold_up=up, threshold_lo=lo, model_eye=height,
                               peak_distortion_eye=lanemodel.peak_distortion_eye(choice.cursors, (up, lo)))


def h1_error_steps(pulse, chosen, blocks):
    """The data slicers' h1 at the logic's codes against the pulse's h1, in data steps.

    The logic's h1 is half the distance between the +h1 and -h1 slicers'
    thresholds at their codes, each read on the model's data DAC curve.
    """
    logic_h1 = (chosen.threshold_up - chosen.threshold_lo) / 2
    if not blocks.step_data > 0:
        raise LaneError(f"the data DAC step is {blocks.step_data * 1e3:.4f} mV")
    return abs(logic_h1 - pulse.h1) / blocks.step_data


# ----------------------------------------------------------------------
# Lane run
# ----------------------------------------------------------------------
def crossings(time, values, level):
    """Rising crossings of `level`, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero(above[1:] & ~above[:-1])
    return time[edges] + (level - values[edges]) * (time[edges + 1] - time[edges]) / (values[edges + 1] - values[edges])


def falling_crossings(time, values, level):
    return crossings(time, -np.asarray(values), -level)


def read_words(time, data, vdd, names, after):
    """Words read at clk2g rising + WORD_SAMPLE after `after`, bit 0 first."""
    edges = crossings(time, data["v(clk2g)"], vdd / 2)
    instants = edges[edges > after] + WORD_SAMPLE
    instants = instants[instants < time[-1]]
    words = []
    for instant in instants:
        levels = [eye.sample(time, data[name], [instant])[0] for name in names]
        words.append(sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2))
    return instants, words


def launch_delay(time, clock2g, vdd, word_instants, last_bit_instants):
    """Mean time from each word's dout7 sampling to its launching clk2g fall."""
    falls = falling_crossings(time, clock2g, vdd / 2)
    delays = []
    for instant, sampled in zip(word_instants, last_bit_instants):
        before = falls[falls < instant]
        if not before.size:
            raise LaneError(f"no falling clk2g edge launches the word read at {instant * 1e9:.4f} ns")
        delays.append(before[-1] - sampled)
    if not delays:
        raise LaneError("no word to time")
    return float(np.mean(delays))


def pad_offset(time, pads, start, end):
    """Mean differential pad voltage over the whole PRBS7 periods of the window."""
    try:
        return waves.period_mean(time, pads, start, end, PRBS7_PERIOD * UI)
    except waves.WaveError as error:
        raise LaneError(f"pad offset: {error}") from error


@dataclasses.dataclass
class LaneResult:
    comparison: bitcheck.Comparison
    inner: eye.InnerEye
    width: float
    energy_pj: float
    pad_offset: float
    sampled_instant: float
    deser_launch: float
    cpu_s_per_bit: float = None


def run_lane(bench, choice, blocks):
    settle_bits, compare_bits = bench.settings.settle_bits, bench.settings.compare_bits
    sent = prbs.prbs7(settle_bits + compare_bits + TAIL_BITS, seed=PRBS_SEED)
    symbols = [0] * PREAMBLE_BITS + [1 if bit else -1 for bit in sent]
    first = START + PREAMBLE_BITS * UI
    stop = first + len(sent) * UI
    vectors = ["v(padp)", "v(padn)", "v(xlane.ctlep)", "v(xlane.ctlen)", "v(xlane.ck0)", "v(xlane.ck180)",
               "v(clk2g)", *[f"v(dout{bit})" for bit in range(8)], "i(vdd)"]
    waves_file = "lane_waves.txt"
    deck = lane_deck("PRBS7", symbols, choice.codes, first + choice.bench_clock_phase, stop, vectors, waves_file,
                     bench.initial, max_step=bench.settings.max_step, abstol=bench.settings.abstol,
                     klu=bench.settings.klu)
    cpu_before = cornerlib.children_cpu_s()
    bench.simulate("lane", deck, minutes=LANE_MINUTES, outputs=[waves_file])
    cpu_s_per_bit = (cornerlib.children_cpu_s() - cpu_before) / len(symbols)
    time, data = bench.read(vectors, waves_file)
    vdd = bench.corner.vdd

    # received words after settling
    word_times, words = read_words(time, data, vdd, [f"v(dout{bit})" for bit in range(8)], first + settle_bits * UI)
    received = bitcheck.serialise_words(words, 8)
    try:
        comparison = bitcheck.compare(received, sent, max_latency=len(sent), min_compared=254)
    except bitcheck.BitsError as error:
        raise LaneError(f"bit comparison: {error}") from error

    # CTLE output at the slicers' own sampling instants
    ctle = data["v(xlane.ctlep)"] - data["v(xlane.ctlen)"]
    edges = np.sort(np.concatenate([crossings(time, data["v(xlane.ck0)"], vdd / 2),
                                    crossings(time, data["v(xlane.ck180)"], vdd / 2)]))
    instants = edges + blocks.aperture
    index = np.rint((instants - first - choice.instant) / UI).astype(int)
    span = np.arange(settle_bits - 1, settle_bits + compare_bits)
    keep = (index >= span[0]) & (index <= span[-1])
    instants, index = instants[keep], index[keep]
    if not np.array_equal(index, span):
        raise LaneError("the slicers' clock edges do not fall once in every UI of the compared window")
    sampled = float(np.mean(instants - (first + index * UI)))
    try:
        inner = eye.inner_eye(eye.sample(time, ctle, instants), sent[span], choice.threshold_up, choice.threshold_lo)
        width = eye.eye_width(time, ctle, first + span[0] * UI + sampled, UI, sent[span],
                              choice.threshold_up, choice.threshold_lo)
    except eye.EyeError as error:
        raise LaneError(f"eye: {error}") from error

    # word launch against the sampling of its last bit (dout7), on the
    # transistor deserialiser only, whose words leave on clk2g falling
    deser_launch = None
    if "deser" not in bench.behavioural:
        last_bits = comparison.latency + 8 * np.arange(len(words)) + 7
        deser_launch = launch_delay(time, data["v(clk2g)"], vdd, word_times, first + last_bits * UI + sampled)

    (bench.folder / "lane_eye.json").write_text(json.dumps({
        "ui": UI, "first_bit": first, "sampled_instant": sampled, "bits": [int(bit) for bit in sent],
        "settle_bits": settle_bits, "compare_bits": compare_bits,
        "threshold_up": choice.threshold_up, "threshold_lo": choice.threshold_lo, "corner": bench.corner.name,
        "view": bench.view}))

    start, end = first + settle_bits * UI, first + (settle_bits + compare_bits) * UI
    try:
        energy_pj = energy.energy_per_bit(time, -data["i(vdd)"], vdd, start, end, 1 / UI)
    except energy.EnergyError as error:
        raise LaneError(f"energy: {error}") from error
    offset = pad_offset(time, data["v(padp)"] - data["v(padn)"], start + choice.instant, end + choice.instant)
    return LaneResult(comparison, inner, width, energy_pj, offset, sampled, deser_launch, cpu_s_per_bit)


def lane_report(choice, result):
    error_pct = 100 * abs(choice.model_eye - result.inner.height) / max(abs(result.inner.height), 1e-6)
    lines = (
        ("bit_errors", result.comparison.errors),
        ("bits_compared", result.comparison.compared),
        ("latency_bits", result.comparison.latency),
        ("inner_eye_mv", f"{result.inner.height * 1e3:.2f}"),
        ("eye_width_ui", f"{result.width:.3f}"),
        ("energy_pj_per_bit", f"{result.energy_pj:.4f}"),
        ("sampled_instant_ps", f"{result.sampled_instant * 1e12:.2f}"),
        ("chosen_instant_ps", f"{choice.instant * 1e12:.2f}"),
        ("sampling_error_ps", f"{abs(result.sampled_instant - choice.instant) * 1e12:.2f}"),
        ("pad_offset_mv", f"{abs(result.pad_offset) * 1e3:.3f}"),
        ("model_eye_error_pct", f"{error_pct:.2f}"))
    if result.deser_launch is not None:
        lines += (("deser_launch_ps", f"{result.deser_launch * 1e12:.2f}"),)
    if result.cpu_s_per_bit is not None:
        lines += (("lane_cpu_s_per_bit", f"{result.cpu_s_per_bit:.3f}"),)
    return "\n".join(f"{name} = {value}" for name, value in lines)


# ----------------------------------------------------------------------
# Code delay on the whole lane
# ----------------------------------------------------------------------
@dataclasses.dataclass
class CodeDelay:
    dout: float
    eout: float
    words_before: int
    words_after: int


def word_delay(instants, words, change, old, new):
    """Code change to the first word from which every word shows the new code."""
    index = settled_from(instants, words, change, old, new, before=WORDS_BEFORE, tail=WORDS_AFTER)
    return float(instants[index] - change)


def run_code_delay(bench):
    """Every code steps from its negative limit to its positive one at CODE_STEP_AT.

    The input is shorted (cal high) and the far end is quiet, so every
    slicer decides 1 before the step and 0 once its threshold has moved.
    """
    stop = CODE_STEP_AT + CODE_STEP_RUN
    symbols = [0] * int(math.ceil(stop / UI))
    dout = [f"v(dout{bit})" for bit in range(8)]
    eout = [f"v(eout{bit})" for bit in range(4)]
    vectors = ["v(clk2g)", *dout, *eout]
    waves_file = "code_delay_waves.txt"
    deck = lane_deck("code delay", symbols, CODE_BEFORE, START, stop, vectors, waves_file, bench.initial, cal=True,
                     step=CodeStep(CODE_AFTER, CODE_STEP_AT))
    bench.simulate("code_delay", deck, minutes=LANE_MINUTES, outputs=[waves_file])
    time, data = bench.read(vectors, waves_file)
    vdd = bench.corner.vdd

    # words from the first one after the deserialiser has filled
    start = CODE_STEP_AT - (WORDS_BEFORE + 1) * CLK2G_PERIOD
    instants, data_words = read_words(time, data, vdd, dout, start)
    _, error_words = read_words(time, data, vdd, eout, start)
    try:
        dout_delay = word_delay(instants, data_words, CODE_STEP_AT, 0xFF, 0x00)
    except LaneError as error:
        raise LaneError(f"dout: {error}") from error
    try:
        eout_delay = word_delay(instants, error_words, CODE_STEP_AT, 0xF, 0x0)
    except LaneError as error:
        raise LaneError(f"eout: {error}") from error
    before = int(np.count_nonzero(instants <= CODE_STEP_AT))
    return CodeDelay(dout_delay, eout_delay, before, len(instants) - before)


def code_delay_report(result):
    lines = [
        ("dout_delay_ns", result.dout * 1e9),
        ("dout_delay_word_clocks", result.dout / WORD_CLOCK),
        ("eout_delay_ns", result.eout * 1e9),
        ("eout_delay_word_clocks", result.eout / WORD_CLOCK),
    ]
    return "\n".join(f"{name} = {value:.3f}" for name, value in lines)


def code_delay_header(corner_name, source):
    return "\n".join([
        "# Written by make code-delay (benches/lane.py code-delay); do not edit.",
        f"# Corner {corner_name}, whole transistor lane, from {source}.",
        f"# cal high and the far end quiet. At {CODE_STEP_AT * 1e9:.1f} ns every data code steps from -63 to +63 "
        "and the error code from -127 to +127.",
        f"# Words are read at clk2g rising + {WORD_SAMPLE * 1e12:.0f} ps up to "
        f"{(CODE_STEP_AT + CODE_STEP_RUN) * 1e9:.1f} ns. A delay runs from the step to the first word",
        "# from which every word shows the new code, in ns and in word clocks of 2 ns.",
    ])


def record(path, header, body):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{header}\n{body}\n")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def code_delay_main(corner_name):
    """Runs the code-delay lane and records its result, a failure too."""
    corner_name = corner_name or "tt"
    source = "the schematic netlists in build/xschem (make netlists)"
    if "SIGNOFF_HEADER" in os.environ:
        corner_name = os.environ.get("SIGNOFF_CORNER", "unset")
        source = f"the netlists that signoff gave ({os.environ.get('SIGNOFF_NETLIST', 'unset')})"
    header = code_delay_header(corner_name, source)
    try:
        result = run_code_delay(setup("code-delay", corner_name, ()))
    except LaneError as error:
        record(RESULTS, header, f"result = failed\nreason: {error}")
        raise
    report = code_delay_report(result)
    record(RESULTS, header, f"result = measured\n{report}\nwords_before_step = {result.words_before}\n"
                            f"words_after_step = {result.words_after}")
    print(report, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("stage", choices=("model", "lane", "code-delay", "reach"))
    parser.add_argument("--corner", help="corner when signoff does not set one (default tt)")
    parser.add_argument("--behavioural", default="", metavar="BLOCKS",
                        help=f"comma-separated blocks to run as behavioural views ({', '.join(cornerlib.BLOCKS)}, or all)")
    parser.add_argument("--write-case", metavar="PATH", help="write the corner's model case (model stage only)")
    parser.add_argument("--write-codes", metavar="PATH", help="put the corner's codes into a code table (model stage only)")
    parser.add_argument("--reference", action="store_true",
                        help="the reference time steps and run lengths of make timestep, in a folder of their own")
    args = parser.parse_args(argv)
    behavioural = tuple(cornerlib.BLOCKS) if args.behavioural == "all" else \
        tuple(block for block in args.behavioural.split(",") if block)
    bench = None
    try:
        if (args.write_case or args.write_codes) and (args.stage != "model" or behavioural):
            raise LaneError("--write-case and --write-codes need the model stage with every block on transistors")
        if args.stage == "code-delay" and behavioural:
            raise LaneError("the code delay is measured on transistors only")
        if args.stage == "reach" and behavioural:
            raise LaneError("the reaches are measured on transistors only")
        if args.stage == "code-delay":
            code_delay_main(args.corner)
            return
        if args.reference and (args.stage not in ("model", "lane") or behavioural or args.write_case or args.write_codes):
            raise LaneError("--reference runs the model or lane stage on transistors and writes nothing")
        if args.reference and "SIGNOFF_HEADER" in os.environ:
            raise LaneError("--reference is a comparison run outside the sign-off")
        stage_name = f"{args.stage}_reference" if args.reference else args.stage
        bench = setup(stage_name, args.corner, behavioural, args.reference)
        if args.stage == "reach":
            print(reach_report(bench), flush=True)
            return
        stage = model_stage(bench)
        print(stage_report(stage), flush=True)
        if args.stage == "model" and not behavioural:
            print(step_report(stage.figures.blocks, offset_deck_step(bench)), flush=True)
        if args.write_case:
            write_case(args.write_case, case_dict(stage, bench.corner.name))
        case = training_case(bench, stage)
        print(lms_band(case), flush=True)
        training = train(bench, case)
        table = None if args.write_codes else read_code_table()
        print(training_report(training, table, bench.corner.name), flush=True)
        if args.write_codes:
            if not trained(training):
                raise LaneError("the logic's bring-up did not end ready, so no codes go into the table")
            write_code_table(args.write_codes, bench.corner.name, table_entry(training))
        if args.stage == "model" and not trained(training):
            return
        choice = with_codes(stage.choice, logic_codes(training), case)
        print(f"logic_model_eye_mv = {choice.model_eye * 1e3:.3f}", flush=True)
        print(f"h1_error_steps = {h1_error_steps(stage.choice, choice, stage.figures.blocks):.3f}", flush=True)
        if args.stage == "model":
            return
        result = run_lane(bench, choice, stage.figures.blocks)
        print(lane_report(choice, result))
    except LaneError as error:
        sys.exit(f"lane: {error}")
    finally:
        if bench is not None and bench.folder is not None:
            usage = resource.getrusage(resource.RUSAGE_SELF)
            cornerlib.log_cpu(bench.folder, "python", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    main()
