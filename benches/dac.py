#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dac.py   Mismatch bench of the threshold and error DACs
# ----------------------------------------------------------------------
"""Transient trips of both DAC kinds over fixed mismatch seeds.

    dac.py [--corner ss]                          figures of one corner
    dac.py sweep [--corner tt] [--seeds 1,2] [--codes 31,32]
                                                  transient trips beside the DC-derived ones
    dac.py plot SWEEP_FOLDER_OR_JSON doc/dac_transfer.png

Under signoff the corner and netlists come from SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import dac_trips                            # noqa: E402
from kiebitz import corner as cornerlib     # noqa: E402
from kiebitz import mismatch, waves         # noqa: E402

# ----------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------
SEEDS          = tuple(range(1, 21))
SIGMA_MV_FIN   = 30.0        # threshold sigma of one fin, the architecture's
IREF           = 20e-6       # into rx_bias, as the CTLE bench drives it
PERIOD         = 125e-12     # 8 GHz slicer clock
EDGE           = 15e-12
TIME_STEP      = "1.5p"      # ASAP7 decisions move by up to 2 mV at 2 ps
JOBS           = 1           # the sign-off already runs a bench a core
CELLS          = ("strongarm", "thr_dac", "err_dac", "rx_bias", "sr_latch")

# The DAC's integration nodes fall from vdd to about 0.3 V before the
# cross-coupled pair takes over (tt transient); the DC sweep holds them
# mid-way, at 0.7 vdd.
INTEGRATION_FRACTION = 0.7

# Slicer and CTLE offset that the error DAC's trim must cover: the
# architecture's 3 sigma of the slicer (40 mV) and 8 mV sigma of the CTLE,
# summed in power.
TRIM_MV        = 3.0 * math.hypot(40.0 / 3.0, 8.0)
LANE_CODES     = ROOT / "tests" / "cases" / "lane_codes.json"

# Trip search
ZERO_SPAN      = 60e-3       # code 0: the slicer offset, about 4.5 sigma
END_SPAN       = 4e-3        # an end: this, the offset's span and END_SPREAD of its predicted reach
END_SPREAD     = 0.25
NOMINAL_STEP   = 2.5e-3      # the architecture's step, for the first guess only
LEVELS         = 9           # staircase levels of one search stage
PRESETS        = 2           # steps below the staircase; all but the first decide 0
FINAL_STEP     = 1.5e-3      # the last stage's step; a trip is its bracket's middle
MEMORY         = 0.5         # of a stage's step, added either side of its bracket
MAX_STAGES     = 10
FLIP_LEVELS    = 3           # levels above the first 1 over which decisions may still flip
SWEEP_SPAN     = 0.5 * (LEVELS - 1) * FINAL_STEP
SWEEP_GROUP    = 32          # searches in one transient
DC_FILE        = "dc_currents.txt"

# Guide and transient trips
GUIDE_FRACTION = 0.35        # of vdd, the integrating nodes near the decision
CARRY_EVERY    = 16          # carries into every segment
CARRIES        = 2           # searched for each DAC and sign
TRIP_TIME_STEP = 1.5e-12
RESOLUTION     = 0.5e-3      # a search's last bracket, at most a quarter of the data step
FALL           = 2 * RESOLUTION
MODEL_CASE     = ROOT / "tests" / "cases" / "lane_{corner}.json"
TRIP_INCLUDES  = ("header.spice", "mismatch.spice", "levels.spice")
SLICER_CELLS   = {"data": "dac_seed_slicer", "err": "dac_seed_err_slicer"}

RESULTS        = ROOT / "results"


@dataclasses.dataclass(frozen=True)
class Kind:
    name: str
    cell: str
    width: int
    slicer_copy: str
    dac_copy: str

    @property
    def end(self):
        return 2 ** self.width - 1

    @property
    def codes(self):
        return np.arange(-self.end, self.end + 1)

    @property
    def ports(self):
        return ["s"] + [f"m{bit}" for bit in reversed(range(self.width))]


DATA = Kind("data", "thr_dac", 6, "dac_slicer_data", "dac_thr")
ERR = Kind("err", "err_dac", 7, "dac_slicer_err", "dac_err")
KINDS = (DATA, ERR)
BIAS_COPY = "dac_bias"
COPIES = {DATA.slicer_copy: "strongarm", DATA.dac_copy: DATA.cell,
          ERR.slicer_copy: "strongarm", ERR.dac_copy: ERR.cell, BIAS_COPY: "rx_bias"}


class DacError(Exception):
    pass


# ----------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------
def code_bits(code, width):
    """Sign-magnitude bits (s, m[width-1] .. m0); s is high for a negative code."""
    magnitude = abs(int(code))
    if magnitude >= 2 ** width:
        raise DacError(f"code {code} does not fit {width} magnitude bits")
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in reversed(range(width))]


def decisions(samples, vdd):
    """0 or 1 for each sampled q; a level between the rails fails."""
    out = []
    for value in samples:
        if value > 0.8 * vdd:
            out.append(1)
        elif value < 0.2 * vdd:
            out.append(0)
        else:
            raise DacError(f"the slicer left q at {value:.3f} V, neither 0 nor 1")
    return out


def rising_trip(levels, bits):
    """Where a rising staircase first decides 1.

    Returns ("found", below, above), ("above", None, None) when every level
    decides 0, or ("below", None, None) when the first already decides 1.
    A 0 within FLIP_LEVELS levels above the first 1 widens the bracket to
    the level above it; a 0 further up, or on the last level, is an error.
    """
    if len(levels) != len(bits) or len(levels) < 2:
        raise DacError("a staircase needs as many decisions as levels, at least two")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise DacError("the staircase does not rise")
    if 1 not in bits:
        return "above", None, None
    first = bits.index(1)
    last = len(bits) - 1 - bits[::-1].index(0) if 0 in bits[first:] else None

    # At the error DAC's full code the slicer's last decision can flip the
    # next one near its trip: at ss its decisions at code +-127 alternate
    # over 3 levels of 1.5 mV. The trip then lies anywhere from the first 1
    # to the last 0.
    if last is not None and (last - first > FLIP_LEVELS or last == len(bits) - 1):
        raise DacError(f"decisions {''.join(map(str, bits))} go back to 0 on a rising staircase")
    if first == 0:
        return "below", None, None
    return "found", levels[first - 1], levels[last + 1 if last is not None else first]


def next_window(window, outcome, step=None, levels=LEVELS, final=None):
    """The next stage's (low, high), or None once the last step was the final one.

    A bracket is widened by MEMORY of its step either side, because a
    staircase's steps carry into the next decision. A window that missed
    moves on by all but one of its steps, at the same step.
    """
    final = FINAL_STEP if final is None else final
    low, high = window
    step = (high - low) / (levels - 1) if step is None else step
    state, below, above = outcome
    if state == "above":
        return high - step, high + (levels - 2) * step
    if state == "below":
        return low - (levels - 2) * step, low + step
    if step <= final * (1 + 1e-9):
        return None
    centre = 0.5 * (below + above)
    half = 0.5 * (above - below) + MEMORY * step
    next_step = max(final, 2 * half / (levels - 1))
    return centre - 0.5 * (levels - 1) * next_step, centre + 0.5 * (levels - 1) * next_step


def refer(currents, anchor_currents, anchor_trips):
    """Input-referred thresholds of DAC currents, linear between anchors.

    Anchors are sorted by current; beyond the outer anchors the nearest
    segment is extended.
    """
    order = np.argsort(anchor_currents)
    x = np.asarray(anchor_currents, dtype=float)[order]
    y = np.asarray(anchor_trips, dtype=float)[order]
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise DacError("the referral needs at least two anchors with distinct currents")
    currents = np.asarray(currents, dtype=float)
    out = np.interp(currents, x, y)
    low, high = currents < x[0], currents > x[-1]
    out[low] = y[0] + (currents[low] - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    out[high] = y[-1] + (currents[high] - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return out


def transfer(thresholds, end):
    """Thresholds of codes -end .. end out of a full curve indexed from its own -end."""
    thresholds = np.asarray(thresholds, dtype=float)
    full = (len(thresholds) - 1) // 2
    if len(thresholds) != 2 * full + 1 or end > full:
        raise DacError(f"a curve of {len(thresholds)} codes has no codes -{end} to {end}")
    return thresholds[full - end:full + end + 1]


def nonmonotonic_steps(thresholds):
    """Steps from one code to the next that do not rise."""
    return int(np.sum(np.diff(np.asarray(thresholds, dtype=float)) <= 0))


def reach(thresholds, end):
    """The smaller sign of the reach at +-end, from the code 0 threshold."""
    curve = transfer(thresholds, end)
    return float(min(curve[-1] - curve[end], curve[end] - curve[0]))


def lsb(thresholds, end):
    curve = transfer(thresholds, end)
    return float((curve[-1] - curve[0]) / (2 * end))


def inl(thresholds, end):
    """Deviation of every code from the line through the ends, in LSB."""
    curve = transfer(thresholds, end)
    line = np.linspace(curve[0], curve[-1], len(curve))
    return (curve - line) / lsb(thresholds, end)


def lane_codes(corner, path=LANE_CODES):
    """h1 and dLev codes of the lane at a corner."""
    try:
        table = json.loads(pathlib.Path(path).read_text())
        codes = table["corners"][corner]
        return int(codes["h1"]), int(codes["dlev"])
    except (OSError, ValueError) as error:
        raise DacError(f"cannot read the lane codes {path}: {error}") from error
    except (KeyError, TypeError) as error:
        raise DacError(f"{path} has no h1 and dlev at corner {corner}") from error


def err_need(h1, dlev, step_mv, trim_mv=TRIM_MV):
    """dLev + |h1| + trim in mV, the codes taken at the error DAC's step."""
    return (dlev + abs(h1)) * step_mv + trim_mv


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def deck_head(title, bias=BIAS_COPY):
    return "\n".join([title, ".include header.spice", ".include mismatch.spice", ".include levels.spice", "",
                      "vdd vdd 0 {vdd}", "vss vss 0 0",
                      f"iref vdd iref {IREF:.6g}",
                      f"xbias iref vbn_ctle vbn_dac vcm vdd vss {bias}", ""])


def code_steps():
    """(data code, error code) of every operating point; the data DAC stops at its end."""
    return [(min(-DATA.end + k, DATA.end), -ERR.end + k) for k in range(2 * ERR.end + 1)]


def dc_deck(vdd, nominal=False, steps=None, options="rshunt=1e9 noopiter gminsteps=0",
            fraction=INTEGRATION_FRACTION, bits=None):
    """Both DACs at every code, injection nodes held at one voltage.

    The nominal deck holds the cells without mismatch. bits, where given,
    replaces the codes of steps with each DAC's own bits.
    """
    bias = "rx_bias" if nominal else BIAS_COPY
    lines = [deck_head("DAC currents at every code", bias)]
    for kind in KINDS:
        tag = kind.name
        lines += [f"v{port}_{tag} {port}_{tag} 0 0" for port in kind.ports]
        ports = " ".join(f"{port}_{tag}" for port in kind.ports)
        lines.append(f"vip_{tag} ip_{tag} 0 {{{fraction}*vdd}}")
        lines.append(f"vin_{tag} in_{tag} 0 {{{fraction}*vdd}}")
        lines.append(f"xdac_{tag} {ports} ip_{tag} in_{tag} vbn_dac vdd vss {kind.cell if nominal else kind.dac_copy}")
        lines.append("")

    # A .dc sweep of the code fails on these cells: from the last code's
    # solution Newton and every fallback stall (timestep too small at ss),
    # while an operating point from scratch converges at every code. Each
    # code is therefore its own operating point, found by source stepping
    # alone (noopiter, no gmin steps), which took a third of gmin
    # stepping's CPU on seed 1 at ss and moved no current by more than
    # 10 nA. 1 Gohm at every node holds the nodes between an open switch
    # and an idle unit, which float on leakage at 105 C.
    lines += [f".options {options}", ".control", "set wr_singlescale", "set appendwrite"]
    vectors = " ".join(f"i(vip_{kind.name}) i(vin_{kind.name})" for kind in KINDS)
    previous = {}
    rows = bits or [[code_bits(code, kind.width) for kind, code in zip(KINDS, codes)] for codes in steps or code_steps()]
    for row in rows:
        for kind, own in zip(KINDS, row):
            for port, bit in zip(kind.ports, own):
                source = f"v{port}_{kind.name}"
                if previous.get(source) != bit:
                    lines.append(f"alter {source} dc = {bit * vdd:.6g}")
                    previous[source] = bit
        lines += ["op", f"wrdata {DC_FILE} {vectors}", "destroy all"]
    lines += ["echo run_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(path, count):
    """Rows of (injn less injp sink) currents, one a DAC, of count operating points, amperes."""
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
        table = np.array(rows, dtype=float)
    except OSError as error:
        raise DacError(f"DC currents: cannot read {path} ({error.strerror})") from error
    except ValueError as error:
        raise DacError(f"DC currents: {path} holds a line that is not numbers") from error
    if table.ndim != 2 or table.shape != (count, 1 + 2 * len(KINDS)):
        raise DacError(f"{path}: expected {count} operating points of {len(KINDS)} current pairs, "
                       f"found {table.shape[0] if table.ndim else 0}")
    # A voltage source that feeds a sink carries negative current.
    return np.stack([table[:, 1 + 2 * index] - table[:, 2 + 2 * index] for index in range(len(KINDS))], axis=1)


def read_currents(path):
    """Differential sink current (injn less injp) of each DAC at codes -end .. end, amperes."""
    points = read_points(path, len(code_steps()))
    return {kind.name: points[:len(kind.codes), index] for index, kind in enumerate(KINDS)}


def wrong_sign(currents):
    """(kind, code) of every nonzero code whose current sinks on the other side."""
    return [(kind, int(code)) for kind in KINDS
            for code, current in zip(kind.codes, currents[kind.name]) if code * current <= 0 and code != 0]


def falling_codes(currents):
    """(kind, code) of both codes of every step that does not rise, in order."""
    found = []
    for kind in KINDS:
        steps = np.diff(np.asarray(currents[kind.name], dtype=float))
        for index in np.flatnonzero(steps <= 0):
            for code in (int(kind.codes[index]), int(kind.codes[index + 1])):
                if (kind, code) not in found:
                    found.append((kind, code))
    return found


def staircase(levels):
    """PWL points: level k held through cycle k, moved mid-way through its precharge."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        centre = PERIOD / 2 + k * PERIOD - PERIOD / 4
        points += [(centre - EDGE / 2, levels[k - 1]), (centre + EDGE / 2, levels[k])]
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def sample_times(count):
    """Just before each following rising edge, where the SR latch holds the decision."""
    return [PERIOD / 2 + (k + 1) * PERIOD - 2e-12 for k in range(count)]


@dataclasses.dataclass
class Search:
    """One trip search: a slicer and DAC at one code, up a staircase."""

    name: str
    kind: Kind
    code: int
    low: float
    high: float
    count: int = LEVELS
    stages: int = 0
    trip: float = None
    missed: str = None        # "above" or "below" when the last stage missed

    def levels(self):
        """The staircase with PRESETS more steps below it, all alike.

        The slicer's floating tail nodes carry part of the last input step
        into the next decision (an 8 mV step moved the trip at error code
        127 by 5 mV, tt), and its hysteresis keeps a 1 once decided. Every
        stage therefore climbs at one step from an operating point well
        below, and the final stage always at FINAL_STEP, so that every
        trip is read with the same history.
        """
        step = (self.high - self.low) / (self.count - 1)
        return [self.low - k * step for k in range(PRESETS, 0, -1)] + list(np.linspace(self.low, self.high, self.count))

    def advance(self, bits):
        """Takes one stage's decisions: the trip, or the next window. Returns the outcome."""
        levels = self.levels()
        # The first decision after the operating point has no history and
        # falls below the rising trip, so only the later presets count.
        if any(bits[1:PRESETS]):
            outcome = ("below", None, None)
        else:
            outcome = rising_trip(levels[PRESETS:], bits[PRESETS:])
        self.stages += 1
        window = next_window((self.low, self.high), outcome, levels=self.count)
        step = (self.high - self.low) / (self.count - 1)
        if window is None:
            self.trip = 0.5 * (outcome[1] + outcome[2])
        elif outcome[0] != "found" and self.missed not in (None, outcome[0]):
            # Two windows that overlap by one step each put the trip in
            # the other, so it lies in that step.
            self.trip = self.high - 0.5 * step if outcome[0] == "above" else self.low + 0.5 * step
        else:
            self.low, self.high = window
        self.missed = None if outcome[0] == "found" else outcome[0]
        return outcome


def trip_deck(searches, nominal=False):
    """One slicer, DAC and SR latch for each search, each on its own staircase.

    Nominal searches use the cells without mismatch.
    """
    lines = [deck_head("Slicer trip searches", "rx_bias" if nominal else BIAS_COPY),
             f"vclock clock 0 pulse(0 {{vdd}} {PERIOD / 2:.6e} {EDGE:.6e} {EDGE:.6e} "
             f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})", ""]
    cycles = 0
    for search in searches:
        tag, kind = search.name, search.kind
        levels = search.levels()
        cycles = max(cycles, len(levels))
        bits = code_bits(search.code, kind.width)
        lines += [f"* {tag}: {kind.name} code {search.code}",
                  f"vramp_{tag} ramp_{tag} 0 pwl({staircase(levels)})",
                  f"bp_{tag} ps_{tag} 0 v=v(vcm)+0.5*v(ramp_{tag})",
                  f"bn_{tag} ns_{tag} 0 v=v(vcm)-0.5*v(ramp_{tag})",
                  f"rp_{tag} ps_{tag} p_{tag} {{50*rscale}}",
                  f"rn_{tag} ns_{tag} n_{tag} {{50*rscale}}",
                  f"cp_{tag} p_{tag} 0 {{cw_slicer_in*wire_all*cscale}}",
                  f"cn_{tag} n_{tag} 0 {{cw_slicer_in*wire_all*cscale}}",
                  f"rclock_{tag} clock clk_{tag} {{50*rscale}}",
                  f"cclock_{tag} clk_{tag} 0 {{cw_clock*wire_all*cscale}}"]
        lines += [f"v{port}_{tag} {port}_{tag} 0 {{{bit}*vdd}}" for port, bit in zip(kind.ports, bits)]
        ports = " ".join(f"{port}_{tag}" for port in kind.ports)
        slicer, dac = ("strongarm", kind.cell) if nominal else (kind.slicer_copy, kind.dac_copy)
        lines += [f"xslicer_{tag} p_{tag} n_{tag} clk_{tag} op_{tag} on_{tag} ip_{tag} in_{tag} vdd vss {slicer}",
                  f"xdac_{tag} {ports} ip_{tag} in_{tag} vbn_dac vdd vss {dac}",
                  f"xhold_{tag} on_{tag} op_{tag} q_{tag} qb_{tag} vdd vss sr_latch", ""]
    stop = PERIOD / 2 + cycles * PERIOD
    vectors = " ".join(f"v(q_{search.name})" for search in searches)
    # The operating point at ff (-20 C) failed with the defaults and with
    # gmin alone raised; it converges as the DC deck does, from gmin
    # stepping with 1 Gohm at every node. Both pass well under a
    # thousandth of a unit current.
    lines += [".options gmin=1e-10 rshunt=1e9 noopiter", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TIME_STEP} {stop:.6e}",
              f"wrdata trips.txt {vectors}", "echo run_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------
@dataclasses.dataclass
class SeedRun:
    seed: int
    folder: pathlib.Path
    vdd: float
    runs: int = 0

    def simulate(self, name, deck, outputs):
        try:
            return cornerlib.run_ngspice(self.folder, name, deck, outputs=outputs)
        except cornerlib.SimulationError as error:
            raise DacError(f"seed {self.seed}: {error}") from error

    def currents(self, nominal=False):
        self.simulate("dc", dc_deck(self.vdd, nominal), [DC_FILE])
        currents = read_currents(self.folder / DC_FILE)

        # Stepping now and then lands on a false solution whose sink
        # sits on the wrong side (ss, seed 1, error code 31). Such codes
        # are solved again with Newton tried first.
        if wrong := wrong_sign(currents):
            steps = [(code, 0) if kind is DATA else (0, code) for kind, code in wrong]
            self.simulate("dc_again", dc_deck(self.vdd, nominal, steps, "rshunt=1e9"), [DC_FILE])
            points = read_points(self.folder / DC_FILE, len(steps))
            for row, (kind, code) in zip(points, wrong):
                currents[kind.name][code + kind.end] = row[KINDS.index(kind)]
            if still := wrong_sign(currents):
                raise DacError(f"seed {self.seed}: the DC current of " +
                               ", ".join(f"{kind.name} code {code}" for kind, code in still) +
                               " sinks on the wrong side")

        # A false solution can also sit on the right side: ff, seed 3, data
        # code 53 gave 87.39 uA between 88.50 and 92.01 uA, and 90.29 uA when
        # solved alone. Both codes of every step that does not rise are
        # solved again, Newton first, and their new currents are kept.
        if falling := falling_codes(currents):
            steps = [(code, 0) if kind is DATA else (0, code) for kind, code in falling]
            self.simulate("dc_falling", dc_deck(self.vdd, nominal, steps, "rshunt=1e9"), [DC_FILE])
            points = read_points(self.folder / DC_FILE, len(steps))
            for row, (kind, code) in zip(points, falling):
                currents[kind.name][code + kind.end] = row[KINDS.index(kind)]
        return currents

    def stage(self, searches, nominal=False):
        """One transient over every open search; each moves on by one stage."""
        self.runs += 1
        name = f"trips_{self.runs:02d}"
        self.simulate(name, trip_deck(searches, nominal), ["trips.txt"])
        names = [f"v(q_{search.name})" for search in searches]
        try:
            time, vectors = waves.read_wrdata(self.folder / "trips.txt", names)
        except waves.WaveError as error:
            raise DacError(f"seed {self.seed}: {error}") from error
        (self.folder / "trips.txt").rename(self.folder / f"{name}.txt")
        for search in searches:
            levels = search.levels()
            if time[-1] < sample_times(len(levels))[-1]:
                raise DacError(f"seed {self.seed}: {name} ended before its last decision")
            bits = decisions(np.interp(sample_times(len(levels)), time, vectors[f"v(q_{search.name})"]), self.vdd)
            outcome = search.advance(bits)
            with open(self.folder / "stages.txt", "a") as log:
                log.write(f"{name} {search.name} {levels[PRESETS] * 1e3:.3f} {levels[-1] * 1e3:.3f} "
                          f"{''.join(map(str, bits))} {outcome[0]}\n")
            if search.trip is None and search.stages >= MAX_STAGES:
                raise DacError(f"seed {self.seed}: {search.name} found no trip in {MAX_STAGES} stages")

    def finish(self, searches, nominal=False):
        while open_ := [search for search in searches if search.trip is None]:
            self.stage(open_, nominal)


def prepare_seed(corner, seed, netlist, folder=None):
    """A run folder with the seed's mismatched copies; seed None keeps the cells alone."""
    folder = folder or corner.folder / (f"seed_{seed:02d}" if seed is not None else "nominal")
    try:
        cornerlib.prepare_folder(folder, corner, f".include {ROOT / 'spice' / 'params.spice'}\n")
        text = mismatch.mismatched(netlist, COPIES, seed)[0] if seed is not None else netlist
    except (cornerlib.CornerError, mismatch.MismatchError) as error:
        raise DacError(f"seed {seed}: {error}") from error
    (folder / "mismatch.spice").write_text(text)
    return SeedRun(seed, folder, corner.vdd)


def end_guess(zero, currents, nominal, kind, code):
    """A first window for an end code: its current at the nominal step per nominal LSB current."""
    mean_lsb = (nominal[-1] - nominal[0]) / (2 * kind.end)
    if not mean_lsb > 0:
        raise DacError(f"the {kind.name} DAC's current does not grow from code {-kind.end} to {kind.end}")
    low, high = zero
    reach = currents[code + kind.end] / mean_lsb * NOMINAL_STEP
    centre = 0.5 * (low + high) + reach
    span = END_SPAN + 0.5 * (high - low) + END_SPREAD * abs(reach)
    return centre - span, centre + span


def anchor_searches(currents, nominal):
    """Trip searches at code 0 and both ends of each DAC."""
    searches = []
    for kind in KINDS:
        searches.append(Search(f"{kind.name}_0", kind, 0, -ZERO_SPAN, ZERO_SPAN))
        for code in (-kind.end, kind.end):
            low, high = end_guess((-ZERO_SPAN, ZERO_SPAN), currents[kind.name], nominal[kind.name], kind, code)
            searches.append(Search(f"{kind.name}_{'m' if code < 0 else 'p'}{kind.end}", kind, code, low, high))
    return searches


def measure_nominal(corner, netlist):
    """Currents of the cells without mismatch and their slicer's trips at code 0 and both ends.

    Every seed's currents are referred through these anchors, so a seed's
    own slicer mismatch does not enter its gain. How far a seed's own
    transient trips stray from that is in DAC mismatch bench, section 4.
    """
    run = prepare_seed(corner, None, netlist)
    currents = run.currents(nominal=True)
    searches = anchor_searches(currents, currents)
    run.finish(searches, nominal=True)
    anchors = {}
    for kind in KINDS:
        own = [search for search in searches if search.kind is kind]
        anchors[kind.name] = {"codes": [search.code for search in own],
                              "currents": [float(currents[kind.name][search.code + kind.end]) for search in own],
                              "trips": [search.trip for search in own]}
    return {"currents": currents, "anchors": anchors, "runs": run.runs}


def seed_currents(corner, seed, netlist):
    return prepare_seed(corner, seed, netlist).currents()


def referred(seed, currents, nominal):
    """Every code's threshold of one seed, its currents referred through the nominal anchors."""
    result = {"seed": seed, "kinds": {}}
    for kind in KINDS:
        anchors = nominal["anchors"][kind.name]
        thresholds = refer(currents[kind.name], anchors["currents"], anchors["trips"])
        result["kinds"][kind.name] = {
            "currents_ua": [round(value * 1e6, 6) for value in currents[kind.name]],
            "thresholds_mv": [round(value * 1e3, 4) for value in thresholds]}
    return result


def corner_netlist(corner):
    try:
        return pathlib.Path(corner.netlist).read_text()
    except OSError as error:
        raise DacError(f"cannot read the netlist {corner.netlist}: {error}") from error


def measure_corner(corner, seeds=SEEDS, jobs=JOBS):
    """The nominal anchors and every seed's thresholds; the nominal run goes beside the seeds."""
    netlist = corner_netlist(corner)
    calls = [(measure_nominal, corner, netlist)] + [(seed_currents, corner, seed, netlist) for seed in seeds]
    nominal, *currents = in_parallel(calls, jobs)
    return nominal, [referred(seed, seed_set, nominal) for seed, seed_set in zip(seeds, currents)]


def in_parallel(calls, jobs=JOBS):
    """Results of the calls, at most jobs at once; the first failure cancels the rest."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(*call) for call in calls]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


# ----------------------------------------------------------------------
# Guide
# ----------------------------------------------------------------------
def carry_lows(kind, every=False):
    """Lower code of every guided carry, both signs; a step runs from low to low + 1.

    every adds the carries into each binary bit to those into each segment.
    """
    positive = {magnitude - 1 for magnitude in range(CARRY_EVERY, kind.end + 1, CARRY_EVERY)}
    if every:
        positive |= {2 ** bit - 1 for bit in range(1, kind.width)}
    positive = sorted(positive)
    return positive + [-(low + 1) for low in positive]


def guide_codes(kind, every=False):
    """Code 0, both ends and both codes of every guided carry."""
    codes = [0, -kind.end, kind.end]
    for low in carry_lows(kind, every):
        codes += [code for code in (low, low + 1) if code not in codes]
    return codes


def guide_steps(every=False):
    """(data code, error code) of the guide's operating points; the shorter list repeats its last."""
    lists = [guide_codes(kind, every) for kind in KINDS]
    count = max(len(codes) for codes in lists)
    return [tuple(codes[min(index, len(codes) - 1)] for codes in lists) for index in range(count)]


def guide_currents(points, every=False):
    """Each DAC's current at its guide codes, {kind: {code: amperes}}, from the guide's rows."""
    steps = guide_steps(every)
    if len(points) != len(steps):
        raise DacError(f"the guide needs {len(steps)} operating points, not {len(points)}")
    return {kind.name: {step[index]: float(row[index]) for step, row in zip(steps, points)}
            for index, kind in enumerate(KINDS)}


def closest_to_falling(currents, kind, count=CARRIES):
    """The count guided carries of each sign that rise least, as (low, step in LSB), worst first.

    A count of None takes every carry, into the binary bits as well.

    The LSB is the mean over the guide's full reach. A negative code's step
    runs from -(m+1) to -m, as every step is read in the direction in which
    the threshold rises.
    """
    every = count is None
    missing = [code for code in guide_codes(kind, every) if code not in currents]
    if missing:
        raise DacError(f"the {kind.name} guide has no current at code {missing[0]}")
    unit = (currents[kind.end] - currents[-kind.end]) / (2 * kind.end)
    if not unit > 0:
        raise DacError(f"the {kind.name} guide's current does not grow from code {-kind.end} to {kind.end}")
    chosen = {}
    for sign in (1, -1):
        steps = [(low, (currents[low + 1] - currents[low]) / unit) for low in carry_lows(kind, every)
                 if (low >= 0) == (sign > 0)]
        if not all(math.isfinite(step) for _, step in steps):
            raise DacError(f"the {kind.name} guide holds a current that is not a number")
        chosen[sign] = sorted(steps, key=lambda item: (item[1], abs(item[0])))[:count]
    return chosen


# ----------------------------------------------------------------------
# Transient trips
# ----------------------------------------------------------------------
def search_plan(chosen, kind):
    """Code 0, the negative carries outward, both ends, then the positive carries inward.

    Each first guess is extrapolated from the slicer's last trip, so no
    guess reaches across code 0 or past an end.
    """
    negative = sorted({code for low, _ in chosen[-1] for code in (low, low + 1)}, reverse=True)
    positive = sorted({code for low, _ in chosen[1] for code in (low, low + 1)}, reverse=True)
    return tuple([0] + negative + [-kind.end, kind.end] + positive)


def model_positions(corner_name, path=None):
    """Each code's place for the first guesses, from the model case's nominal trips.

    A place is the nominal trip in the step between the case's inner codes,
    linear between the case's codes, so the error DAC's steeper steps above
    code 64 are in the guesses. The places decide no figure.
    """
    path = pathlib.Path(str(path or MODEL_CASE).format(corner=corner_name))
    try:
        case = json.loads(path.read_text())
        tables = {"data": case["data_dac_trips_v"], "err": case["err_dac_trips_v"]}
        nodes = {kind: sorted((int(code), float(value)) for code, value in table.items())
                 for kind, table in tables.items()}
    except (OSError, ValueError) as error:
        raise DacError(f"cannot read the model case {path}: {error}") from error
    except (KeyError, TypeError, AttributeError) as error:
        raise DacError(f"{path} has no DAC trips of both slicers") from error
    out = {}
    for kind in KINDS:
        codes = [code for code, _ in nodes[kind.name]] + [0]
        trips = [trip for _, trip in nodes[kind.name]] + [0.0]
        order = np.argsort(codes)
        codes, trips = np.array(codes)[order], np.array(trips)[order]
        if len(codes) < 3 or codes[0] != -kind.end or codes[-1] != kind.end or np.any(np.diff(trips) <= 0):
            raise DacError(f"{path}: the {kind.name} trips must rise from code {-kind.end} to {kind.end}")
        inner = min(abs(codes[codes != 0]))
        step = (np.interp(inner, codes, trips) - np.interp(-inner, codes, trips)) / (2 * inner)
        out[kind.name] = {int(code): float(np.interp(code, codes, trips) / step) for code in kind.codes}
    return out


def slicer_cells():
    """Each seed's data and error slicer: its own StrongARM and DAC copies and an SR latch."""
    lines = []
    for kind in KINDS:
        ports = " ".join(kind.ports)
        name = SLICER_CELLS[kind.name]
        lines += [f".subckt {name} inp inn clk {ports} q qb vbn_dac vdd vss",
                  f"xlatch inp inn clk outp outn injp injn vdd vss {kind.slicer_copy}",
                  f"xdac {ports} injp injn vbn_dac vdd vss {kind.dac_copy}",
                  "xhold outn outp q qb vdd vss sr_latch",
                  f".ends {name}", ""]
    return "\n".join(lines)


def seed_trip_deck(vdd, plan, positions):
    cells = {"slicer": SLICER_CELLS["data"], "err_slicer": SLICER_CELLS["err"], "rx_bias": BIAS_COPY}
    return dac_trips.deck("DAC trips of one mismatch seed", vdd, plan, TRIP_INCLUDES, cells,
                          {kind.name: {code: positions[kind.name][code] for code in plan[kind.name]} for kind in KINDS},
                          TRIP_TIME_STEP, RESOLUTION)


def seed_steps(trips, chosen, kind):
    """(low, guide step in LSB, trip at low, trip at low + 1) of each searched carry, volts."""
    return [(low, step, trips[kind.name, low], trips[kind.name, low + 1])
            for sign in (-1, 1) for low, step in chosen[sign]]


def measure_seed(corner, seed, netlist, positions, carries=CARRIES):
    """A seed's guide and its one trip deck; its trips and searched carries (None: every carry)."""
    every = carries is None
    run = prepare_seed(corner, seed, netlist)
    with open(run.folder / "mismatch.spice", "a") as cells:
        cells.write("\n" + slicer_cells())
    steps = guide_steps(every)
    run.simulate("guide", dc_deck(run.vdd, steps=steps, fraction=GUIDE_FRACTION), [DC_FILE])
    guide = guide_currents(read_points(run.folder / DC_FILE, len(steps)), every)
    chosen = {kind.name: closest_to_falling(guide[kind.name], kind, carries) for kind in KINDS}
    plan = {kind.name: search_plan(chosen[kind.name], kind) for kind in KINDS}
    log = run.simulate("trips", seed_trip_deck(run.vdd, plan, positions), [])
    try:
        trips = dac_trips.results(log, plan)
    except dac_trips.TripError as error:
        raise DacError(f"seed {seed}: {error}") from error
    result = {"seed": seed, "trips": trips,
              "steps": {kind.name: seed_steps(trips, chosen[kind.name], kind) for kind in KINDS}}
    (run.folder / "carries.txt").write_text(seed_report(result))
    return result


def seed_report(result):
    """Lines naming each searched carry of a seed, its guide step and its transient step."""
    lines = []
    for kind in KINDS:
        for low, guide, below, above in result["steps"][kind.name]:
            step = above - below
            lines.append(f"seed {result['seed']} {kind.name} {low:+d} to {low + 1:+d}: guide {guide:+.2f} LSB, "
                         f"trips {below * 1e3:.3f} and {above * 1e3:.3f} mV, step {step * 1e3:+.3f} mV"
                         f"{', falls' if step < -FALL else ''}")
        trips = result["trips"]
        lines.append(f"seed {result['seed']} {kind.name} trips at {-kind.end:+d}, 0 and {kind.end:+d}: "
                     f"{trips[kind.name, -kind.end] * 1e3:.3f}, {trips[kind.name, 0] * 1e3:.3f} and "
                     f"{trips[kind.name, kind.end] * 1e3:.3f} mV")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def falls(steps):
    """Searched steps that fall by more than FALL."""
    return sum(1 for _, _, below, above in steps if above - below < -FALL)


def trip_reach(trips, kind):
    """The smaller sign of a seed's reach at its ends, from its own code 0 trip."""
    zero = trips[kind.name, 0]
    return min(trips[kind.name, kind.end] - zero, zero - trips[kind.name, -kind.end])


def trip_lsb(trips, kind):
    return (trips[kind.name, kind.end] - trips[kind.name, -kind.end]) / (2 * kind.end)


def figures(results, corner_name, codes_path=LANE_CODES):
    if not results:
        raise DacError("no seed was measured")
    err_step = 1e3 * float(np.mean([trip_lsb(result["trips"], ERR) for result in results]))
    h1, dlev = lane_codes(corner_name, codes_path)
    out = {
        "range_mv":               1e3 * min(trip_reach(result["trips"], DATA) for result in results),
        "nonmonotonic_steps":     max(falls(result["steps"]["data"]) for result in results),
        "err_nonmonotonic_steps": max(falls(result["steps"]["err"]) for result in results),
        "err_reach_mv":           1e3 * min(trip_reach(result["trips"], ERR) for result in results),
        "err_need_mv":            err_need(h1, dlev, err_step),
        "data_step_mv":           1e3 * float(np.mean([trip_lsb(result["trips"], DATA) for result in results])),
        "err_step_mv":            err_step,
        "data_carry_min_mv":      1e3 * min(above - below for result in results
                                            for _, _, below, above in result["steps"]["data"]),
        "err_carry_min_mv":       1e3 * min(above - below for result in results
                                            for _, _, below, above in result["steps"]["err"]),
        "trim_mv":                TRIM_MV,
        "seeds":                  len(results),
        "sigma_mv_fin":           SIGMA_MV_FIN}
    for name, value in out.items():
        if not math.isfinite(value):
            raise DacError(f"{name} is {value}")
    if RESOLUTION > out["data_step_mv"] * 1e-3 / 4:
        raise DacError(f"the searches resolve {RESOLUTION * 1e3:g} mV, more than a quarter of the "
                       f"{out['data_step_mv']:.3f} mV data step")
    return out


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_sigma():
    if not math.isclose(mismatch.SIGMA_V_FIN * 1e3, SIGMA_MV_FIN):
        raise DacError(f"kiebitz.mismatch draws {mismatch.SIGMA_V_FIN * 1e3} mV a fin, "
                       f"the bench states {SIGMA_MV_FIN}")


def run_bench(args):
    check_sigma()
    corner = cornerlib.from_environment("dac", args.corner, need_cells=CELLS)
    seeds = parse_seeds(args.seeds) if args.seeds else SEEDS
    netlist = corner_netlist(corner)
    positions = model_positions(corner.name)
    carries = None if args.carries == "all" else int(args.carries)
    results = in_parallel([(measure_seed, corner, seed, netlist, positions, carries) for seed in seeds], args.jobs)
    for result in results:
        sys.stderr.write(seed_report(result))
    summary = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "seeds": list(seeds),
               "sigma_mv_fin": SIGMA_MV_FIN,
               "results": [{"seed": result["seed"],
                            "trips_mv": {f"{kind} {code}": round(trip * 1e3, 4)
                                         for (kind, code), trip in sorted(result["trips"].items())},
                            "steps": {kind: [{"low": low, "guide_lsb": round(guide, 4),
                                              "step_mv": round((above - below) * 1e3, 4)}
                                             for low, guide, below, above in steps]
                                      for kind, steps in result["steps"].items()}}
                           for result in results]}
    (corner.folder / "dac_trips.json").write_text(json.dumps(summary, indent=1) + "\n")
    out = figures(results, corner.name)
    out["cpu_s"] = cpu_seconds()
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------
# Sweep of every code
# ----------------------------------------------------------------------
def sweep_seed(corner, seed, netlist, result, codes=None):
    """A transient trip at every code (or the given ones), beside the DC-derived threshold.

    The seed's own code 0 trip is searched first, and every DC-derived
    threshold is moved by its difference from the nominal one, so the
    rows compare the transfer and not the slicer's offset.
    """
    run = prepare_seed(corner, seed, netlist, corner.folder / f"sweep_{seed:02d}")
    zeros = [Search(f"{kind.name}_0", kind, 0, -ZERO_SPAN, ZERO_SPAN) for kind in KINDS]
    run.finish(zeros)
    rows = []
    for kind, zero in zip(KINDS, zeros):
        thresholds = np.array(result["kinds"][kind.name]["thresholds_mv"]) * 1e-3
        thresholds += zero.trip - thresholds[kind.end]
        chosen = [code for code in kind.codes if code != 0 and (codes is None or abs(code) in codes)]
        searches = [Search(f"{kind.name}_{'m' if code < 0 else 'p'}{abs(code)}", kind, int(code),
                           thresholds[code + kind.end] - SWEEP_SPAN, thresholds[code + kind.end] + SWEEP_SPAN)
                    for code in chosen]
        for first in range(0, len(searches), SWEEP_GROUP):
            group = searches[first:first + SWEEP_GROUP]
            try:
                run.finish(group)
                failure = None
            except DacError as error:
                failure = str(error)
            for search in group:
                rows.append((seed, kind.name, search.code, thresholds[search.code + kind.end], search.trip,
                             failure if search.trip is None else None))
    return rows


def run_sweep(args):
    check_sigma()
    corner = cornerlib.from_environment("dac_sweep", args.corner, need_cells=CELLS)
    seeds = parse_seeds(args.seeds) if args.seeds else SEEDS
    codes = parse_codes(args.codes) if args.codes else None
    nominal, results = measure_corner(corner, seeds, args.jobs)
    summary = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "seeds": list(seeds),
               "sigma_mv_fin": SIGMA_MV_FIN, "anchors": nominal["anchors"], "results": results}
    (corner.folder / "dac_thresholds.json").write_text(json.dumps(summary, indent=1) + "\n")
    netlist = corner_netlist(corner)
    calls = [(sweep_seed, corner, result["seed"], netlist, result, codes) for result in results]
    rows = [row for rows in in_parallel(calls, args.jobs) for row in rows]
    path = pathlib.Path(args.out or RESULTS / f"dac_sweep_{corner.name}.txt")
    path.write_text(sweep_report(rows, corner, seeds, cpu_seconds()))
    print(f"wrote {path}")
    if any(row[4] is None for row in rows):
        sys.exit("dac: some codes found no trip; see the file")


def sweep_report(rows, corner, seeds, cpu):
    found = [row for row in rows if row[4] is not None]
    differences = [(abs(row[4] - row[3]), row) for row in found]
    lines = ["# Generated by benches/dac.py sweep (make dac-sweep); do not edit.",
             f"# Corner {corner.name} ({corner.vdd} V, {corner.temp} C), seeds {','.join(map(str, seeds))}, "
             f"sigma {SIGMA_MV_FIN:g} mV/sqrt(fins), schematic netlists.",
             "# Each code's trip is searched on a rising staircase in transient and set beside the",
             "# threshold that the bench derives from DC currents and the nominal anchor trips,",
             "# moved by the seed's own code 0 trip.",
             f"# codes searched {len(rows)}, failed {len(rows) - len(found)}, CPU {cpu / 60:.1f} min"]
    if differences:
        worst, row = max(differences, key=lambda item: item[0])
        lines.append(f"# largest difference {worst * 1e3:.3f} mV (seed {row[0]}, {row[1]} code {row[2]})")
        lines.append(f"# mean absolute difference {np.mean([d for d, _ in differences]) * 1e3:.3f} mV")
    lines.append(f"{'seed':>4} {'dac':>4} {'code':>5} {'dc_mv':>9} {'swept_mv':>9} {'diff_mv':>8}  failure")
    for seed, kind, code, threshold, trip, failure in rows:
        if trip is None:
            lines.append(f"{seed:>4} {kind:>4} {code:>5} {threshold * 1e3:>9.3f} {'-':>9} {'-':>8}  {failure}")
        else:
            lines.append(f"{seed:>4} {kind:>4} {code:>5} {threshold * 1e3:>9.3f} {trip * 1e3:>9.3f} "
                         f"{(trip - threshold) * 1e3:>8.3f}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------
def run_plot(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    source = pathlib.Path(args.source)
    if source.is_dir():
        source = source / "dac_thresholds.json"
    try:
        summary = json.loads(source.read_text())
    except (OSError, ValueError) as error:
        raise DacError(f"cannot read {source}: {error}") from error
    figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharex="col")
    for column, kind in enumerate(KINDS):
        codes = kind.codes
        for result in summary["results"]:
            curve = np.array(result["kinds"][kind.name]["thresholds_mv"])
            axes[0, column].plot(codes, curve, lw=0.6)
            axes[1, column].plot(codes, inl(curve, kind.end), lw=0.6)
        axes[0, column].set_title(f"{kind.cell}, {len(summary['results'])} seeds, {summary['corner']}, schematic")
        axes[0, column].set_ylabel("threshold (mV)")
        axes[1, column].set_ylabel("INL (LSB)")
        axes[1, column].set_xlabel("code")
        for axis in axes[:, column]:
            axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def parse_seeds(text):
    try:
        seeds = tuple(int(word) for word in text.split(","))
    except ValueError as error:
        raise DacError(f"seeds must be integers separated by commas, not {text}") from error
    if not seeds or any(seed not in SEEDS for seed in seeds):
        raise DacError(f"seeds must come from {SEEDS[0]} to {SEEDS[-1]}")
    return seeds


def carry_count(text):
    """A whole number of carries from 1, or all."""
    if text == "all":
        return text
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"not a number of carries: {text}")
    return text


def parse_codes(text):
    try:
        codes = {abs(int(word)) for word in text.split(",")}
    except ValueError as error:
        raise DacError(f"codes must be integers separated by commas, not {text}") from error
    if not codes or max(codes) > ERR.end:
        raise DacError(f"codes must lie within {-ERR.end} to {ERR.end}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("command", nargs="?", default="bench", choices=("bench", "sweep", "plot"))
    parser.add_argument("paths", nargs="*", help="plot: the run folder or its JSON, then the PNG")
    parser.add_argument("--corner", help="corner when signoff does not set one (default tt)")
    parser.add_argument("--seeds", help="a subset of the fixed seeds while working, e.g. 1,2")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--codes", help="sweep: magnitudes to search, both signs, e.g. 15,16,31,32")
    parser.add_argument("--out", help="sweep: the results file")
    parser.add_argument("--carries", default=str(CARRIES), type=carry_count,
                        help=f"carries searched of each DAC and sign, or all (default {CARRIES})")
    args = parser.parse_args(argv)
    try:
        if args.command == "plot":
            if len(args.paths) != 2:
                parser.error("plot takes a run folder or JSON and the PNG to write")
            args.source, args.output = args.paths
            run_plot(args)
        elif args.command == "sweep":
            run_sweep(args)
        else:
            run_bench(args)
    except (DacError, cornerlib.CornerError) as error:
        sys.exit(f"dac: {error}")


if __name__ == "__main__":
    main()
