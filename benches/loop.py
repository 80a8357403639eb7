#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py   DFE critical-loop slack at 10 mV overdrive
# ----------------------------------------------------------------------
"""Critical loop of the DFE, driven from the second CTLE stage.

    loop.py [--corner ss]
    loop.py --kick [--alike CODE] [--corner ss]    the kick alone, at the lane's codes or
                                                   with every data slicer at CODE
"""

import argparse
import dataclasses
import json
import math
import pathlib
import re
import sys

import numpy as np
from scipy import signal

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiebitz import corner as cornerlib    # noqa: E402
from kiebitz import waves                  # noqa: E402

CODE_TABLE = ROOT / "tests" / "cases" / "lane_codes.json"

# ----------------------------------------------------------------------
# Timing and levels
# ----------------------------------------------------------------------
UI          = 62.5e-12
PERIOD      = 2 * UI
CLOCK_START = 32.5e-12       # first ckp rise begins
CLOCK_EDGE  = 15e-12
FIRST_EDGE  = CLOCK_START + CLOCK_EDGE / 2
SLOT_LEAD   = 20e-12         # slot centre after its bench clock edge
RAMP        = 20e-12
STRONG      = 0.10           # source-referred, beyond every threshold
NO_DATA     = 5              # slots at zero input behind the cases, for the kick
SAMPLE_LEAD = 4e-12          # input read this far ahead of the sampling edge
OVERDRIVE   = 10e-3
STEP_GUESS  = 2.2e-3         # first guess of a trip point a code; found 1.9 to 2.4 mV
CLOCK_GUESS = 25e-12         # bench clock edge to sampling instant, first guess
IREF        = 20e-6
SLICER_LOAD = 9e-15          # lumped slicer and wire load of the stage-alone runs
TIME_LIMIT  = 2e-12          # largest time step
FINER_LIMITS = (1.5e-12, 1e-12)   # taken in turn after a stall
NODESET_FILE = "loop_nodeset.spice"
SETUP_NODESET_FILE = "loop_setup_nodeset.spice"

# Trip search, in slicer-input volts
FIRST_SPAN   = 2.75e-3
COARSE_STEP  = 4e-3
COARSE_RUNS  = 4
FINE_RUNS    = 3
FINE_WIDTH   = 2e-3
TIMING_RUNS  = 2
OVERDRIVE_TOLERANCE = 0.4e-3

PHASES   = ("even", "odd")
SLICERS  = ("up", "lo")


class BenchError(Exception):
    pass


def edge_time(slot):
    """Bench clock crossing that slot k is sampled on."""
    return FIRST_EDGE + slot * UI


def slot_phase(slot):
    return PHASES[slot % 2]


# ----------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Case:
    number: int
    phase: str
    slicer: str
    decision: int      # 1: the decision rises, 0: it falls
    slot: int

    @property
    def name(self):
        return f"{self.phase} {self.slicer} {'rising' if self.decision else 'falling'}"


def layout():
    """Slots of the cases and the fixed level of every other slot.

    Each test follows two strong slots: one on its own phase with the
    opposite decision, so both slicers of the phase and the mux-latch
    start from the other value, and one on the other phase that sets the
    select (and the other phase's kick). The phases take turns, three
    slots a case.
    """
    fixed, cases = {}, []
    slot = 0
    for slicer, decision in (("up", 1), ("up", 0), ("lo", 1), ("lo", 0)):
        for phase in PHASES:
            assert slot_phase(slot) == phase
            fixed[slot] = -STRONG if decision else STRONG
            fixed[slot + 1] = STRONG if slicer == "up" else -STRONG
            cases.append(Case(0, phase, slicer, decision, slot + 2))
            slot += 3
    cases = [dataclasses.replace(case, number=number)
             for number, case in enumerate(sorted(cases, key=lambda case: (case.phase != "even", case.slot)), 1)]
    return fixed, cases, slot


def timing_tail(fixed, count):
    """Two strong slots for the last hold check, then no data for the kick."""
    fixed = dict(fixed)
    fixed[count] = STRONG
    fixed[count + 1] = -STRONG
    for slot in range(count + 2, count + 2 + NO_DATA):
        fixed[slot] = 0.0
    return fixed, count + 2 + NO_DATA


def source_pwl(levels, count):
    """Differential source PWL; slot k is centred SLOT_LEAD after its clock edge."""
    points = [(0.0, levels[0])]
    for slot in range(1, count):
        if levels[slot] == levels[slot - 1]:
            continue
        boundary = edge_time(slot) + SLOT_LEAD - UI / 2
        points.append((boundary - RAMP / 2, levels[slot - 1]))
        points.append((boundary + RAMP / 2, levels[slot]))
    # a PWL of one point slowed ngspice to a crawl, so the last level is held to an end point
    points.append((edge_time(count + 1), levels[count - 1]))
    return " ".join(f"{time * 1e12:.3f}p {value * 1e3:.4f}m" for time, value in points)


# ----------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------
def lane_codes(corner_name, path=CODE_TABLE):
    """h1 and the error code of the corner, from the lane's code table."""
    try:
        table = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"cannot read the code table {path}: {error}") from error
    entry = table.get("corners", {}).get(corner_name) if isinstance(table, dict) else None
    if not isinstance(entry, dict):
        raise BenchError(f"the code table {path} has no row for {corner_name}")
    if any(not isinstance(entry.get(key), int) or isinstance(entry.get(key), bool) for key in ("h1", "err")):
        raise BenchError(f"the code table {path} gives no whole h1 and err codes at {corner_name}")
    return {"even_up": entry["h1"], "even_lo": -entry["h1"], "odd_up": entry["h1"], "odd_lo": -entry["h1"],
            "err": entry["err"]}


def code_nets(code, width):
    """Sign and magnitude bits of a code as supply nets, sign first."""
    magnitude = abs(code)
    if magnitude >= 2 ** (width - 1):
        raise BenchError(f"code {code} does not fit {width} bits")
    bits = [code < 0] + [bool(magnitude >> bit & 1) for bit in range(width - 2, -1, -1)]
    return ["vdd" if bit else "vss" for bit in bits]


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def probes():
    names = ["v(vdd)", "v(ck0)", "v(ck180)", "v(ctlep)", "v(ctlen)", "v(d_even)", "v(d_odd)"]
    for phase in PHASES:
        for slicer in SLICERS:
            names += [f"v(xdfe.x{phase}.x{slicer}.outp)", f"v(xdfe.x{phase}.x{slicer}.outn)",
                      f"v(xdfe.x{phase}.{slicer}_q)"]
    return names


def lag_network(lag):
    """Ideal lag (1 + s tau) / (1 + s k tau) from data to shaped.

    Behind the channel the second stage sees edges that the channel has
    slowed, and its output settles within a slot. Fed straight from an
    ideal source, its peaking overshoots a strong slot by tens of mV that
    are still decaying at the sampling instant, so the overdrive would
    depend on the instant it is read at. The lag cancels the stage's own
    zero and pole, fitted to its step response (fit_lag).
    """
    tau, ratio = lag
    capacitance = 1e-12
    series = (ratio - 1) * tau / capacitance
    shunt = tau / capacitance
    if series < 1e-3:
        return "elag     shaped 0 data 0 1"
    return (f"rlag     data lagx {series:.4g}\n"
            f"rlagz    lagx lagz {shunt:.4g}\n"
            f"clag     lagz 0 {capacitance:.4g}\n"
            "elag     shaped 0 lagx 0 1")


def bench_deck(pwl, lag, codes, stop, waves_file, time_limit=TIME_LIMIT, nodeset=None):
    ports = []
    for name in ("even_up", "even_lo", "odd_up", "odd_lo"):
        ports += code_nets(codes[name], 7)
    ports += code_nets(codes["err"], 8)
    vectors = " ".join(probes())
    start = f".include {nodeset}\n" if nodeset else ""
    return f"""kiebitz-rx loop bench: DFE driven from the second CTLE stage
.include header.spice
.include cells.spice
.include levels.spice
{start}
vdd  vdd 0 {{vdd}}
vss  vss 0 0

* bench clock and clock buffer
vckp ckp_src 0 pulse(0 {{vdd}} {CLOCK_START * 1e12:.1f}p {CLOCK_EDGE * 1e12:.0f}p {CLOCK_EDGE * 1e12:.0f}p {(UI - CLOCK_EDGE) * 1e12:.1f}p {PERIOD * 1e12:.0f}p)
vckn ckn_src 0 pulse({{vdd}} 0 {CLOCK_START * 1e12:.1f}p {CLOCK_EDGE * 1e12:.0f}p {CLOCK_EDGE * 1e12:.0f}p {(UI - CLOCK_EDGE) * 1e12:.1f}p {PERIOD * 1e12:.0f}p)
rckp     ckp_src ckp 50
rckn     ckn_src ckn 50
xclk     ckp ckn ck0 ck180 vdd vss clk_buf
cwck0    ck0   vss {{cw_clock*wire_all*cscale}}
cwck180  ck180 vss {{cw_clock*wire_all*cscale}}
cwdck0   ck0   vss {{cw_deser_clock*wire_all*cscale}}
cwdck180 ck180 vss {{cw_deser_clock*wire_all*cscale}}

{second_stage(pwl, lag)}

* DFE at the lane's codes, deserialiser front as load
xdfe ctlep ctlen ck0 ck180 {' '.join(ports)}
+ d_even d_evenb d_odd d_oddb e_even e_evenb vbn_dac vdd vss dfe
xdl1     d_even d_even vdd vss ck180 del1 del1b vdd vss mux_latch
xdl2     del1   del1   vdd vss ck0   del2 del2b vdd vss mux_latch
xdol2    d_odd  d_odd  vdd vss ck0   dol2 dol2b vdd vss mux_latch
xdrl1    e_even e_even vdd vss ck180 drl1 drl1b vdd vss mux_latch
xdrl2    drl1   drl1   vdd vss ck0   drl2 drl2b vdd vss mux_latch
xddiv    vss    vss    vdd vss ck180 ddiv ddivb vdd vss mux_latch

.save {vectors}
* 10 Gohm on every node holds the nodes between open DAC switches and
* their unit sources, whose leakage at -20 C is too small for the
* operating point (see loop.sp). At the default abstol of 1 pA the runs
* at ff stalled late in a run (time step too small). 10 pA ran through,
* and at tt it moved no probed voltage by more than 0.5 uV.
.options method=gear maxord=2 rshunt=1e10 abstol=1e-11
.control
option klu
tran 0.5p {stop * 1e12:.1f}p 0 {time_limit * 1e12:.1f}p
set wr_singlescale
set wr_vecnames
wrdata {waves_file} {vectors}
echo run_end
.endc
.end
"""


def second_stage(pwl, lag):
    """Bias, the first stage's output common mode and the second CTLE stage."""
    return f"""* bias and the first stage's output common mode
iref     vdd iref {IREF * 1e6:.0f}u
xbias    iref vbn_ctle vbn_dac vcm vdd vss rx_bias
xfirst   vcm vcm firstp firstn vbn_ctle vdd vss ctle_stage

* second CTLE stage from an ideal differential source, shaped by a lag
* network that undoes the stage's own peaking (see lag_network)
vdata    data 0 pwl({pwl})
{lag_network(lag)}
bmidp    midp 0 v=(v(firstp)+v(firstn))/2+v(shaped)/2
bmidn    midn 0 v=(v(firstp)+v(firstn))/2-v(shaped)/2
xsecond  midp midn ctlep ctlen vbn_ctle vdd vss ctle_stage"""


def response_deck(pwl, lag, stop, waves_file, load):
    """Second CTLE stage alone on a lumped load, for the first guess of the levels."""
    return f"""kiebitz-rx loop bench: CTLE stage response
.include header.spice
.include cells.spice
.include levels.spice

vdd      vdd 0 {{vdd}}
vss      vss 0 0
{second_stage(pwl, lag)}
cloadp   ctlep vss {load * 1e15:.2f}f
cloadn   ctlen vss {load * 1e15:.2f}f

.save v(ctlep) v(ctlen)
.options method=gear maxord=2
.control
tran 0.5p {stop * 1e12:.1f}p 0 {TIME_LIMIT * 1e12:.1f}p
set wr_singlescale
set wr_vecnames
wrdata {waves_file} v(ctlep) v(ctlen)
echo run_end
.endc
.end
"""


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------
def operating_point_deck(deck, nodes_file):
    """The deck with its control block replaced by an operating point that wrnodev writes out."""
    head, found, _ = deck.partition("\n.control\n")
    if not found:
        raise BenchError("the deck has no control block to replace")
    return f"{head}\n.control\noption klu\nop\nwrnodev {nodes_file}\necho run_end\n.endc\n.end\n"


def nodeset_lines(text):
    """.nodeset lines from the .ic lines of wrnodev; any other line but a comment fails."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"unreadable operating point line: {line}")
        lines.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not lines:
        raise BenchError("the operating point holds no node")
    return "\n".join(lines) + "\n"


def write_nodeset(folder, name, deck, nodeset_file):
    """Runs the deck's operating point once and writes it as .nodeset lines.

    Every run of a deck starts from the same sources at time zero, but
    the DFE and the set-up circuit each took 700 to 1,000 Newton
    iterations of gmin stepping to reach it (4 to 7 CPU s a run at tt).
    From these node voltages the same point is reached in about five.
    They only start the search, so the point is still solved in full.
    """
    nodes_file = f"{name}.ic"
    cornerlib.run_ngspice(folder, name, operating_point_deck(deck, nodes_file), outputs=(nodes_file,))
    (folder / nodeset_file).write_text(nodeset_lines((folder / nodes_file).read_text()))


# ----------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------
def crossing(t, v, level, rising, after, before=None):
    """First crossing of level in the given direction after `after`, interpolated; None if none."""
    t, v = waves.waveform(t, v)
    above = v >= level
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    for index in hits:
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if time <= after:
            continue
        if before is not None and time > before:
            return None
        return float(time)
    return None


def value_at(t, v, time):
    t, v = waves.waveform(t, v)
    if not t[0] <= time <= t[-1]:
        raise BenchError(f"{time * 1e12:.1f} ps lies outside the run")
    return float(np.interp(time, t, v))


def peak_to_peak(t, v, t0, t1):
    t, v = waves.waveform(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise BenchError(f"window {t0 * 1e12:.1f} to {t1 * 1e12:.1f} ps lies outside the run")
    inside = (t > t0) & (t < t1)
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(values.max() - values.min())


def lagged(t, v, lag):
    """v through the lag (1 + s tau) / (1 + s k tau), on t's uniform grid."""
    tau, ratio = lag
    if ratio <= 1:
        return v
    step = t[1] - t[0]
    weight = 1 - np.exp(-step / (ratio * tau))
    slow = signal.lfilter([weight], [1, weight - 1], v, zi=[v[0] * (1 - weight)])[0]
    return v / ratio + (1 - 1 / ratio) * slow


def fit_lag(t, v, start, window=(20e-12, 250e-12), settle=(300e-12, 350e-12)):
    """The lag that leaves the stage's step response flattest after the step at start, and its rms error.

    tau is searched from 2 to 60 ps and k from 1 to 8 on a coarse grid,
    then on a fine one around the best point; the error is the rms
    distance from the settled value over the window.
    """
    t, v = waves.waveform(t, v)
    if start + settle[1] > t[-1]:
        raise BenchError("the step run ends before the stage has settled")
    grid = np.arange(t[0], t[-1], 0.25e-12)
    values = np.interp(grid, t, v)
    final = waves.window_mean(t, v, start + settle[0], start + settle[1])
    if abs(final) < 1e-6:
        raise BenchError("the stage passes no step")
    inside = (grid > start + window[0]) & (grid < start + window[1])

    def error(lag):
        return float(np.sqrt(np.mean((lagged(grid, values, lag)[inside] - final) ** 2)))

    best = min(((tau, ratio) for tau in np.arange(2e-12, 60.1e-12, 2e-12) for ratio in np.arange(1.0, 8.01, 0.25)),
               key=error)
    best = min(((tau, ratio) for tau in np.arange(best[0] - 2e-12, best[0] + 2.01e-12, 0.25e-12) if tau > 0
                for ratio in np.arange(max(1.0, best[1] - 0.25), best[1] + 0.26, 0.02)), key=error)
    return float(best[0]), float(best[1]), error(best)


@dataclasses.dataclass
class Sample:
    """One test slot as it was run."""
    level: float        # source-referred
    clock: float        # sampling clock crossing
    input: float        # slicer input SAMPLE_LEAD ahead of it
    decision: int       # tested slicer's q at the end of the phase


def read_sample(run, case, level):
    t, vdd = run["t"], run["v(vdd)"]
    half = vdd[0] / 2
    clock = run["v(ck0)"] if case.phase == "even" else run["v(ck180)"]
    start = edge_time(case.slot)
    tr = crossing(t, clock, half, True, start - 5e-12, start + UI)
    if tr is None:
        raise BenchError(f"case {case.number} ({case.name}): no sampling edge of its clock")
    diff = run["v(ctlep)"] - run["v(ctlen)"]
    q = run[f"v(xdfe.x{case.phase}.{case.slicer}_q)"]
    return Sample(level, tr, value_at(t, diff, tr - SAMPLE_LEAD), int(value_at(t, q, tr + UI) > half))


@dataclasses.dataclass
class Timing:
    right: bool
    strongarm: float = 0.0
    sr_latch: float = 0.0
    mux_data_to_q: float = 0.0
    fall: float = 0.0
    reason: str = ""


def read_timing(run, case, clock):
    """Delays of one case, or why its decision is wrong."""
    t, vdd = run["t"], run["v(vdd)"]
    high = vdd[0]
    half = high / 2
    prefix = f"xdfe.x{case.phase}.x{case.slicer}"
    falling_output = run[f"v({prefix}.outn)"] if case.decision else run[f"v({prefix}.outp)"]
    q = run[f"v(xdfe.x{case.phase}.{case.slicer}_q)"]
    decision = run["v(d_even)"] if case.phase == "even" else run["v(d_odd)"]
    rising = bool(case.decision)
    end = clock + UI
    ts = crossing(t, falling_output, half, False, clock, end)
    t8 = crossing(t, falling_output, 0.8 * high, False, clock, end)
    t2 = crossing(t, falling_output, 0.2 * high, False, clock, end)
    td = crossing(t, q, half, rising, clock, end)
    tq = crossing(t, decision, half, rising, clock, end)
    if None in (ts, t8, t2, td, tq):
        return Timing(False, reason="no decision edge within the phase")
    if not (ts < td < tq and t8 < t2):
        return Timing(False, reason="edges out of order")
    old = value_at(t, decision, td)
    held = value_at(t, decision, clock + PERIOD - 10e-12)
    q_end = value_at(t, q, clock + PERIOD - 10e-12)
    if (old > half) == rising:
        return Timing(False, reason="the decision had its new value before the slicer's")
    if rising and (held < 0.9 * high or q_end < half) or not rising and (held > 0.1 * high or q_end > half):
        return Timing(False, reason="the decision did not hold to the next clock")
    return Timing(True, ts - clock, td - ts, tq - td, t2 - t8)


# ----------------------------------------------------------------------
# Threshold search
# ----------------------------------------------------------------------
def bracket(points):
    """Highest input decided 0 and lowest decided 1; either may be None."""
    zeros = [value for value, decision in points if not decision]
    ones = [value for value, decision in points if decision]
    low = max(zeros) if zeros else None
    high = min(ones) if ones else None
    if low is not None and high is not None and low > high:
        low, high = high, low      # decisions overlap: search the overlap
    return low, high


def first_guess(code):
    """Trip point expected from the slicer's code alone."""
    return code * STEP_GUESS


def overlap(points):
    """How far decisions of 0 reach above decisions of 1, or zero."""
    zeros = [value for value, decision in points if not decision]
    ones = [value for value, decision in points if decision]
    if not zeros or not ones:
        return 0.0
    return max(0.0, max(zeros) - min(ones))


def next_targets(points, guess, count=2):
    """Slicer-input targets of the next run for one slicer."""
    if not points:
        return list(np.linspace(guess - FIRST_SPAN, guess + FIRST_SPAN, count))
    low, high = bracket(points)
    if low is None:
        start = min(value for value, _ in points)
        return [start - COARSE_STEP * (index + 1) for index in range(count)]
    if high is None:
        start = max(value for value, _ in points)
        return [start + COARSE_STEP * (index + 1) for index in range(count)]
    return [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]


def solve_levels(fixed, tests, targets, response, offsets, count):
    """Source levels whose predicted slicer inputs meet the targets.

    response maps a slot distance to its share of the sampled input, and
    offsets carry what the last full run added to the linear prediction.
    """
    levels = np.array([fixed.get(slot, 0.0) for slot in range(count)])
    main = response[0]
    for _ in range(20):
        for slot in tests:
            rest = sum(response.get(slot - other, 0.0) * levels[other] for other in range(count) if other != slot)
            levels[slot] = (targets[slot] - offsets.get(slot, 0.0) - rest) / main
    return levels


def predicted(levels, slot, response):
    return sum(share * levels[slot - distance] for distance, share in response.items()
               if 0 <= slot - distance < len(levels))


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
class Bench:
    def __init__(self, corner, codes):
        self.corner = corner
        self.codes = codes
        self.fixed, self.cases, self.count = layout()
        self.timing_fixed, self.timing_count = timing_tail(self.fixed, self.count)
        self.runs = 0
        self.retries = 0
        self.time_limit = TIME_LIMIT
        self.lag = (0.0, 1.0)
        self.lag_error = 0.0
        self.overlap = 0.0
        self.start_level = None

    def simulate(self, levels, tag):
        """One run; it ends once the last slot's decision has settled.

        A run that stalls on a time step too small (seen at ff) is run
        again with the next shorter largest time step of FINER_LIMITS,
        and so is every later run of the corner.
        """
        waves_file = f"loop_{tag}.txt"
        stop = edge_time(len(levels)) + 45e-12
        pwl = source_pwl(levels, len(levels))
        if self.start_level != levels[0]:
            write_nodeset(self.corner.folder, "loop_op", bench_deck(pwl, self.lag, self.codes, stop, waves_file),
                          NODESET_FILE)
            self.start_level = levels[0]
        for attempt in range(len(FINER_LIMITS) + 1):
            try:
                cornerlib.run_ngspice(self.corner.folder, f"loop_{tag}" + "_fine" * attempt,
                                      bench_deck(pwl, self.lag, self.codes, stop, waves_file, self.time_limit,
                                                 NODESET_FILE),
                                      outputs=(waves_file,))
                break
            except cornerlib.SimulationError as error:
                finer = [limit for limit in FINER_LIMITS if limit < self.time_limit]
                if "timestep too small" not in str(error).lower() or not finer:
                    raise
                self.retries += 1
                self.time_limit = finer[0]
        names = probes()
        t, vectors = waves.read_wrdata(self.corner.folder / waves_file, names)
        vectors["t"] = t
        self.runs += 1
        return vectors

    def stage_run(self, levels, lag, tag, load=SLICER_LOAD):
        count = len(levels)
        waves_file = f"loop_{tag}.txt"
        cornerlib.run_ngspice(self.corner.folder, f"loop_{tag}",
                              response_deck(source_pwl(levels, count), lag, edge_time(count - 1) + 40e-12,
                                            waves_file, load),
                              outputs=(waves_file,))
        t, vectors = waves.read_wrdata(self.corner.folder / waves_file, ["v(ctlep)", "v(ctlen)"])
        return t, vectors["v(ctlep)"] - vectors["v(ctlen)"]

    def shape(self):
        """The lag that flattens the stage, and each neighbour's share of a sampled input."""
        step_slot = 4
        t, diff = self.stage_run([0.0] * step_slot + [STRONG] * 10, (0.0, 1.0), "step")
        boundary = edge_time(step_slot) + SLOT_LEAD - UI / 2
        *self.lag, self.lag_error = fit_lag(t, diff, boundary)
        self.lag = tuple(self.lag)

        pulse_slot = 6
        levels = [0.0] * 12
        levels[pulse_slot] = STRONG
        t, diff = self.stage_run(levels, self.lag, "pulse")
        base = value_at(t, diff, edge_time(1) + CLOCK_GUESS)
        return {distance: (value_at(t, diff, edge_time(pulse_slot + distance) + CLOCK_GUESS) - base) / STRONG
                for distance in range(-1, 5)}


def kick_alone(corner, codes, slots=12):
    """Peak-to-peak slicer input with no data, over the last eight slots.

    Two strong slots lead, as in the loop runs. The source is shaped as
    in the loop runs too; fed through the bare controlled source, the
    run crawled at the first sampling edge.
    """
    bench = Bench(corner, codes)
    bench.shape()
    result = bench.simulate([-STRONG, STRONG] + [0.0] * (slots - 2), "kick")
    diff = result["v(ctlep)"] - result["v(ctlen)"]
    return peak_to_peak(result["t"], diff, edge_time(slots - 8), edge_time(slots))


def run(corner, codes):
    bench = Bench(corner, codes)
    response = bench.shape()
    if response[0] <= 0:
        raise BenchError("the CTLE stage has no gain at the sampling instant")
    slicer_cases = {(phase, slicer): [case for case in bench.cases if (case.phase, case.slicer) == (phase, slicer)]
                    for phase in PHASES for slicer in SLICERS}
    guesses = {key: first_guess(codes[f"{key[0]}_{key[1]}"]) for key in slicer_cases}
    points = {key: [] for key in slicer_cases}
    offsets = {}

    # coarse, then fine
    coarse = fine = 0
    while True:
        targets = {}
        for key, cases in slicer_cases.items():
            for case, target in zip(cases, next_targets(points[key], guesses[key], len(cases))):
                targets[case.slot] = target
        levels = solve_levels(bench.fixed, [case.slot for case in bench.cases], targets, response, offsets, bench.count)
        result = bench.simulate(levels, f"search{bench.runs + 1}")
        for case in bench.cases:
            sample = read_sample(result, case, levels[case.slot])
            points[case.phase, case.slicer].append((sample.input, sample.decision))
            offsets[case.slot] = sample.input - predicted(levels, case.slot, response)
        brackets = {key: bracket(found) for key, found in points.items()}
        open_keys = [key for key, (low, high) in brackets.items() if low is None or high is None]
        if open_keys:
            coarse += 1
            if coarse >= COARSE_RUNS:
                names = ", ".join(f"{phase} {slicer}" for phase, slicer in open_keys)
                raise BenchError(f"no threshold found for the {names} slicer within the coarse search")
            continue
        fine += 1
        if max(high - low for low, high in brackets.values()) <= FINE_WIDTH or fine >= FINE_RUNS:
            break
    thresholds = {key: (low + high) / 2 for key, (low, high) in brackets.items()}
    widths = {key: high - low for key, (low, high) in brackets.items()}
    bench.overlap = max(overlap(found) for found in points.values())

    # timing at 10 mV beyond each threshold
    targets = {case.slot: thresholds[case.phase, case.slicer] + (OVERDRIVE if case.decision else -OVERDRIVE)
               for case in bench.cases}
    for attempt in range(TIMING_RUNS):
        levels = solve_levels(bench.timing_fixed, [case.slot for case in bench.cases], targets, response, offsets,
                              bench.timing_count)
        result = bench.simulate(levels, f"timing{attempt + 1}")
        samples = {case.number: read_sample(result, case, levels[case.slot]) for case in bench.cases}
        for case in bench.cases:
            offsets[case.slot] = samples[case.number].input - predicted(levels, case.slot, response)
        overdrives = {case.number: abs(samples[case.number].input - thresholds[case.phase, case.slicer])
                      for case in bench.cases}
        if max(abs(value - OVERDRIVE) for value in overdrives.values()) <= OVERDRIVE_TOLERANCE:
            break
    timings = {case.number: read_timing(result, case, samples[case.number].clock) for case in bench.cases}

    t = result["t"]
    quiet = bench.timing_count - NO_DATA
    kick = peak_to_peak(t, result["v(ctlep)"] - result["v(ctlen)"], edge_time(quiet + 1), edge_time(quiet + NO_DATA))
    return bench, thresholds, widths, overdrives, timings, kick


# ----------------------------------------------------------------------
# Mux-latch set-up
# ----------------------------------------------------------------------
def setup_search(corner, ramp):
    """Set-up of each case's mux-latch, from loop.sp with the slowest StrongARM ramp.

    A stall on a time step too small (seen at ff) is run again with the
    shorter largest steps of FINER_LIMITS in turn.
    """
    deck = ROOT / "benches" / "loop.sp"
    text = deck.read_text()
    step = f" 0 {TIME_LIMIT * 1e12:.0f}p"
    if text.count(step) != 1:
        raise BenchError(f"{deck.name} has no single tran line ending in{step}")
    levels = ".include levels.spice\n"
    if text.count(levels) != 1:
        raise BenchError(f"{deck.name} has no single line {levels.strip()}")
    write_nodeset(corner.folder, "loop_setup_op", text, SETUP_NODESET_FILE)
    text = text.replace(levels, f"{levels}.include {SETUP_NODESET_FILE}\n")
    for limit in (TIME_LIMIT,) + FINER_LIMITS:
        variant = corner.folder / f"loop_setup_{limit * 1e12:.1f}ps.sp"
        variant.write_text(text.replace(step, f" 0 {limit * 1e12:.1f}p"))
        try:
            figures = cornerlib.run_deck(corner.folder, variant, overrides={"tsa": f"{ramp * 1e12:.3f}p"},
                                         marker="run_end")
            break
        except cornerlib.SimulationError as error:
            if "timestep too small" not in str(error).lower() or limit == FINER_LIMITS[-1]:
                raise
    setups = {}
    for number in range(1, 9):
        if figures.get(f"found_{number}") != 1 or f"setup_ps_{number}" not in figures:
            raise BenchError(f"the set-up search of case {number} left its bracket")
        setups[number] = figures[f"setup_ps_{number}"] * 1e-12
    return setups


def figures_of(cases, thresholds, overdrives, timings, setups, kick):
    """Printed figures; a wrong decision is counted, never fatal."""
    resolved = [case for case in cases if timings[case.number].right]
    slacks = {case.number: UI - timings[case.number].strongarm - timings[case.number].sr_latch
              - setups[case.number] for case in resolved}
    lines = {}
    if slacks:
        worst = min(slacks, key=slacks.get)
        timing = timings[worst]
        lines["slack_ps"] = slacks[worst] * 1e12
        lines["strongarm_ps"] = timing.strongarm * 1e12
        lines["sr_latch_ps"] = timing.sr_latch * 1e12
        lines["mux_latch_ps"] = setups[worst] * 1e12
        lines["mux_data_to_q_ps"] = timing.mux_data_to_q * 1e12
        lines["worst_case"] = worst
        lines["strongarm_max_ps"] = max(timings[number].strongarm for number in slacks) * 1e12
        lines["sr_latch_max_ps"] = max(timings[number].sr_latch for number in slacks) * 1e12
        lines["mux_latch_max_ps"] = max(setups[number] for number in slacks) * 1e12
    else:
        # nothing resolved: the whole UI is lost
        lines["slack_ps"] = -UI * 1e12
    lines["wrong_decisions"] = len(cases) - len(resolved)
    lines["kick_mv"] = kick * 1e3
    lines["overdrive_min_mv"] = min(overdrives.values()) * 1e3
    lines["overdrive_max_mv"] = max(overdrives.values()) * 1e3
    for (phase, slicer), value in thresholds.items():
        lines[f"trip_{phase}_{slicer}_mv"] = value * 1e3
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner when signoff does not set one (default tt)")
    parser.add_argument("--kick", action="store_true", help="only the kick with no data")
    parser.add_argument("--alike", type=int, metavar="CODE",
                        help="with --kick, every data slicer at CODE, so that all decide alike")
    args = parser.parse_args(argv)
    try:
        corner = cornerlib.from_environment("loop", args.corner)
        cornerlib.prepare_folder(corner.folder, corner, cornerlib.transistor_levels())
        codes = lane_codes(corner.name)
        if args.alike is not None and not args.kick:
            raise BenchError("--alike goes with --kick")
        if args.kick:
            if args.alike is not None:
                codes.update({name: args.alike for name in ("even_up", "even_lo", "odd_up", "odd_lo")})
            print(f"kick_mv = {kick_alone(corner, codes) * 1e3:.6g}")
            return
        bench, thresholds, widths, overdrives, timings, kick = run(corner, codes)
        resolved = [timing for timing in timings.values() if timing.right]
        ramp = max((timing.fall for timing in resolved), default=0.0) / 0.6
        setups = setup_search(corner, ramp) if resolved else {}
    except (cornerlib.CornerError, cornerlib.SimulationError, BenchError, waves.WaveError) as error:
        sys.exit(f"loop: {error}")

    for case in bench.cases:
        timing = timings[case.number]
        state = "right" if timing.right else f"wrong, {timing.reason}"
        print(f"case {case.number} ({case.name}): {state}, overdrive {overdrives[case.number] * 1e3:.2f} mV")
    print(f"{bench.runs} loop runs, the largest time step {bench.time_limit * 1e12:.1f} ps in the last, "
          f"trip brackets up to {max(widths.values()) * 1e3:.2f} mV")
    for name, value in figures_of(bench.cases, thresholds, overdrives, timings, setups, kick).items():
        print(f"{name} = {value:.6g}")
    print(f"trip_overlap_mv = {bench.overlap * 1e3:.6g}")
    print(f"lag_tau_ps = {bench.lag[0] * 1e12:.6g}")
    print(f"lag_ratio = {bench.lag[1]:.6g}")
    print(f"lag_rms_mv = {bench.lag_error * 1e3:.6g}")


if __name__ == "__main__":
    main()
