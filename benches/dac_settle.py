#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dac_settle.py   Decision settling after a threshold DAC code change
# ----------------------------------------------------------------------
"""Clock cycles a thr_dac code change takes to reach the slicer's decision.

    dac_settle.py [--corner ss]

Under signoff the corner and netlists come from SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiebitz import corner as cornerlib     # noqa: E402
from kiebitz import waves                   # noqa: E402

# ----------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------
PERIOD       = 125e-12
EDGE         = 15e-12
CODE_EDGE    = 20e-12
TIME_STEP    = "1p"
IREF         = 20e-6
CELLS        = ("strongarm", "thr_dac", "rx_bias", "sr_latch")
PORTS        = ("s", "m5", "m4", "m3", "m2", "m1", "m0")

# Old and new code of each change: one step at a segment carry, both
# ways, and ten codes up and down through that carry
CHANGES      = ((15, 16), (16, 15), (6, 16), (16, 6))

# Trip location: a first window of LOCATE_LEVELS fixed inputs from
# 1.5 mV to 4 mV a code (plus a margin), then one window that spans the
# bracket found, each held for LOCATE_CYCLES cycles
LOCATE_LEVELS = 15
LOCATE_CYCLES = 6
LOCATE_MARGIN = 12e-3
REFINE_PASSES = 2

# Change runs: inputs at these fractions of one step from the new trip,
# positive toward the old code's trip. A whole step would sit on the old
# trip of a one-code change.
OFFSETS       = (0.25, 0.5, 0.75, -0.25, -0.5)
OLD_CYCLES    = 6
NEW_CYCLES    = 30
TAIL          = 4           # last decisions that must follow the new code
SETTLE_LIMITS = (0.25, 0.5)

MARKER        = "run_end"


class SettleError(Exception):
    pass


# ----------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------
def code_bits(code):
    """s, m5 .. m0 of a data code; s is high for a negative code."""
    magnitude = abs(int(code))
    if magnitude > 63:
        raise SettleError(f"code {code} does not fit the data DAC")
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]


def decide(value, vdd):
    """1, 0, or None for a q between the rails."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def bracket(levels, rows):
    """(below, above): the highest input deciding 0 throughout and the lowest deciding 1 throughout.

    rows holds each level's decisions; a level that is undecided or
    changes its mind counts as the trip itself.
    """
    pairs = sorted(zip(levels, rows))
    steady = []
    for level, row in pairs:
        values = set(row)
        steady.append((level, values.pop() if len(values) == 1 and None not in values else None))
    zeros = [level for level, value in steady if value == 0]
    ones = [level for level, value in steady if value == 1]
    if not zeros or not ones:
        raise SettleError("the window holds no trip: " + " ".join(f"{level * 1e3:.2f}:{value}" for level, value in steady))
    below, above = max(zeros), min(ones)
    if below > above:
        raise SettleError("a higher input decides 0 above a lower one deciding 1")
    return below, above


def settle_cycles(row, final):
    """The decision after the change from which on every one is final (1 when the first is)."""
    late = [index + 1 for index, value in enumerate(row) if value != final]
    return max(late, default=0) + 1


@dataclasses.dataclass
class Copy:
    """One slicer with its own DAC, bias and latch at a fixed input."""

    name: str
    level: float
    old: int
    new: int


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def code_source(net, old_bit, new_bit, when):
    if old_bit == new_bit:
        return f"v{net} {net} 0 {{{old_bit}*vdd}}"
    return (f"v{net} {net} 0 pwl(0 {{{old_bit}*vdd}} {when - CODE_EDGE / 2:.6e} {{{old_bit}*vdd}} "
            f"{when + CODE_EDGE / 2:.6e} {{{new_bit}*vdd}})")


def deck(copies, cycles, change_cycle):
    """Every copy on the shared clock; each code steps from old to new mid-way through a precharge."""
    when = PERIOD / 2 + change_cycle * PERIOD - PERIOD / 4
    lines = ["Decision settling after a DAC code change",
             ".include header.spice", ".include cells.spice", ".include levels.spice", "",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vclock clock 0 pulse(0 {{vdd}} {PERIOD / 2:.6e} {EDGE:.6e} {EDGE:.6e} "
             f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})", ""]
    for copy in copies:
        tag = copy.name
        lines += [f"* {tag}: code {copy.old} to {copy.new}, input {copy.level * 1e3:.4f} mV",
                  f"iref_{tag} vdd iref_{tag} {IREF:.6g}",
                  f"xbias_{tag} iref_{tag} vbn_ctle_{tag} vbn_{tag} vcm_{tag} vdd vss rx_bias",
                  f"bp_{tag} ps_{tag} 0 v=v(vcm_{tag})+{0.5 * copy.level:.6e}",
                  f"bn_{tag} ns_{tag} 0 v=v(vcm_{tag})-{0.5 * copy.level:.6e}",
                  f"rp_{tag} ps_{tag} p_{tag} {{50*rscale}}",
                  f"rn_{tag} ns_{tag} n_{tag} {{50*rscale}}",
                  f"cp_{tag} p_{tag} 0 {{cw_slicer_in*wire_all*cscale}}",
                  f"cn_{tag} n_{tag} 0 {{cw_slicer_in*wire_all*cscale}}",
                  f"rclock_{tag} clock clk_{tag} {{50*rscale}}",
                  f"cclock_{tag} clk_{tag} 0 {{cw_clock*wire_all*cscale}}"]
        for port, old_bit, new_bit in zip(PORTS, code_bits(copy.old), code_bits(copy.new)):
            lines.append(code_source(f"{port}_{tag}", old_bit, new_bit, when))
        ports = " ".join(f"{port}_{tag}" for port in PORTS)
        lines += [f"xslicer_{tag} p_{tag} n_{tag} clk_{tag} op_{tag} on_{tag} ip_{tag} in_{tag} vdd vss strongarm",
                  f"xdac_{tag} {ports} ip_{tag} in_{tag} vbn_{tag} vdd vss thr_dac",
                  f"xhold_{tag} on_{tag} op_{tag} q_{tag} qb_{tag} vdd vss sr_latch", ""]
    stop = PERIOD / 2 + cycles * PERIOD
    vectors = " ".join(f"v(q_{copy.name})" for copy in copies)

    # An open switch leaves a node held by leakage alone; 10 Gohm at every
    # node holds it for the operating point at -20 C.
    lines += [".options rshunt=1e10", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TIME_STEP} {stop:.6e}", f"wrdata decisions.txt {vectors}",
              f"echo {MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_times(cycles):
    """Just before each following rising edge, where the SR latch holds the decision."""
    return [PERIOD / 2 + (k + 1) * PERIOD - 2e-12 for k in range(cycles)]


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.folder / "dac_settle"
        cornerlib.prepare_folder(self.folder, corner, f".include {ROOT / 'spice' / 'params.spice'}\n")
        self.runs = 0

    def decisions(self, copies, cycles, change_cycle):
        """Each copy's decisions, cycle by cycle, from the first."""
        self.runs += 1
        name = f"settle_{self.runs:02d}"
        try:
            cornerlib.run_ngspice(self.folder, name, deck(copies, cycles, change_cycle),
                                  minutes=60, marker=MARKER, outputs=["decisions.txt"])
            names = [f"v(q_{copy.name})" for copy in copies]
            time, vectors = waves.read_wrdata(self.folder / "decisions.txt", names)
        except (cornerlib.SimulationError, waves.WaveError) as error:
            raise SettleError(str(error)) from error
        (self.folder / "decisions.txt").rename(self.folder / f"{name}.txt")
        times = sample_times(cycles)
        if time[-1] < times[-1]:
            raise SettleError(f"{name} ended before its last decision")
        return {copy.name: [decide(value, self.corner.vdd) for value in np.interp(times, time, vectors[f"v(q_{copy.name})"])]
                for copy in copies}

    def locate(self, codes):
        """Steady trip of every code, as (below, above) in volts."""
        windows = {code: (1.5e-3 * code - LOCATE_MARGIN, 4e-3 * code + LOCATE_MARGIN) for code in codes}
        for _ in range(1 + REFINE_PASSES):
            copies = []
            for code, (low, high) in windows.items():
                for index, level in enumerate(np.linspace(low, high, LOCATE_LEVELS)):
                    copies.append(Copy(f"c{code}_{index:02d}", float(level), code, code))
            rows = self.decisions(copies, LOCATE_CYCLES, 0)
            for code in codes:
                own = [copy for copy in copies if copy.old == code]
                # the first decision follows the operating point, not the input
                below, above = bracket([copy.level for copy in own], [rows[copy.name][1:] for copy in own])
                spacing = (windows[code][1] - windows[code][0]) / (LOCATE_LEVELS - 1)
                windows[code] = (below - spacing, above + spacing) if above - below > spacing * 1.01 else (below - spacing / 2, above + spacing / 2)
                self.log(f"locate code {code}: {below * 1e3:.3f} .. {above * 1e3:.3f} mV")
        return {code: (windows[code][0], windows[code][1]) for code in codes}

    def log(self, text):
        with open(self.folder / "settle.txt", "a") as handle:
            handle.write(text + "\n")


def trip_of(window):
    return 0.5 * (window[0] + window[1])


def measure(corner, changes=CHANGES, known=None, cycles=NEW_CYCLES):
    """Settling figures; known trips (volts by code) skip their location runs."""
    bench = Bench(corner)
    codes = sorted({code for change in changes for code in change})
    trips = dict(known or {})
    if missing := [code for code in codes if code not in trips]:
        windows = bench.locate(missing)
        trips.update({code: trip_of(window) for code, window in windows.items()})

    copies = []
    for old, new in changes:
        step = (trips[new] - trips[old]) / (new - old)
        if not step > 0:
            raise SettleError(f"the trip of code {new} does not lie beyond that of code {old}")
        toward_old = -1 if new > old else 1
        for index, offset in enumerate(OFFSETS):
            copies.append(Copy(f"t{old}_{new}_{index}", trips[new] + toward_old * offset * step, old, new))
    rows = bench.decisions(copies, OLD_CYCLES + cycles, OLD_CYCLES)

    figures = {}
    unsettled = []
    settled = {limit: [] for limit in SETTLE_LIMITS}
    for old, new in changes:
        step = (trips[new] - trips[old]) / (new - old)
        own = [copy for copy in copies if copy.old == old and copy.new == new]
        for copy, offset in zip(own, OFFSETS):
            row = rows[copy.name]
            before, after = row[1:OLD_CYCLES], row[OLD_CYCLES:]
            expect_old = int(copy.level > trips[old])
            expect_new = int(copy.level > trips[new])
            bench.log(f"{old}->{new} at {offset:+.2f} step ({copy.level * 1e3:.3f} mV): "
                      f"{''.join('x' if value is None else str(value) for value in row)}")
            if any(value != expect_old for value in before):
                raise SettleError(f"code {old} at {copy.level * 1e3:.3f} mV does not decide {expect_old} before the change")
            if any(value != expect_new for value in after[-TAIL:]):
                unsettled.append(f"{old} to {new} at {copy.level * 1e3:.3f} mV")
                continue
            count = settle_cycles(after, expect_new)
            side = "old" if offset > 0 else "new"
            figures[f"cycles_{old}_{new}_{side}_{int(round(abs(offset) * 100)):03d}"] = count
            for limit in SETTLE_LIMITS:
                if abs(offset) >= limit - 1e-9:
                    settled[limit].append(count)
        figures[f"step_{old}_{new}_mv"] = step * 1e3
    # every change is logged before an unsettled one fails the run
    if unsettled:
        raise SettleError(f"not settled to the new code within {cycles} cycles: " + "; ".join(unsettled))
    for limit in SETTLE_LIMITS:
        figures[f"settle_cycles_{int(round(limit * 100)):03d}"] = max(settled[limit])
    for code, trip in trips.items():
        figures[f"trip_{code}_mv"] = trip * 1e3
    return figures


def parse_trips(text):
    """{code: volts} from 'code:mV' pairs."""
    try:
        pairs = [item.split(":") for item in text.split(",") if item.strip()]
        return {int(code): float(value) * 1e-3 for code, value in pairs}
    except ValueError as error:
        raise SettleError(f"--trips takes code:mV pairs, not {text}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner when signoff does not set one (default tt)")
    parser.add_argument("--cycles", type=int, default=NEW_CYCLES, help=f"cycles after the change (default {NEW_CYCLES})")
    parser.add_argument("--trips", help="steady trips already located, e.g. 6:13.5,15:33.9 (mV)")
    args = parser.parse_args(argv)
    try:
        known = parse_trips(args.trips) if args.trips else None
        corner = cornerlib.from_environment("dac_settle", args.corner, need_cells=CELLS)
        figures = measure(corner, known=known, cycles=args.cycles)
    except (SettleError, cornerlib.CornerError, cornerlib.SimulationError) as error:
        print(f"dac_settle: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
