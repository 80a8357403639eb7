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
import pathlib
import subprocess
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

# Trip search and timing, in slicer-input volts
FINE_WIDTH          = 2e-3       # bracket at which a trip point is taken
SEARCH_STEP         = 1.6e-3     # step away from the guess; leaves room for 0.4 mV of landing error
SEARCH_PROBES       = 10         # probes one slicer may take
TIMING_RUNS         = 2
OVERDRIVE_TOLERANCE = 0.4e-3

# One transient
MAX_OCCURRENCES = 48         # cases one run may hold, six passes over the eight
READ_AFTER      = 160e-12    # pause this long after a test slot's bench clock edge
WINDOWS         = 12         # data source levels, each reused every WINDOWS slots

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


def bench_deck(pwl, lag, codes, stop, waves_file, time_limit=TIME_LIMIT):
    vectors = " ".join(probes())
    return f"""{dfe_netlist(f"vdata    data 0 pwl({pwl})", lag, codes)}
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


def dfe_netlist(source, lag, codes):
    """The loop bench's circuit without analysis; source drives net data."""
    ports = []
    for name in ("even_up", "even_lo", "odd_up", "odd_lo"):
        ports += code_nets(codes[name], 7)
    ports += code_nets(codes["err"], 8)
    vectors = " ".join(probes())
    return f"""kiebitz-rx loop bench: DFE driven from the second CTLE stage
.include header.spice
.include cells.spice
.include levels.spice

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

{second_stage(source, lag)}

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
.options method=gear maxord=2 rshunt=1e10 abstol=1e-11"""


def second_stage(source, lag):
    """Bias, the first stage's output common mode and the second CTLE stage; source drives net data."""
    return f"""* bias and the first stage's output common mode
iref     vdd iref {IREF * 1e6:.0f}u
xbias    iref vbn_ctle vbn_dac vcm vdd vss rx_bias
xfirst   vcm vcm firstp firstn vbn_ctle vdd vss ctle_stage

* second CTLE stage from an ideal differential source, shaped by a lag
* network that undoes the stage's own peaking (see lag_network)
{source}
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
{second_stage(f"vdata    data 0 pwl({pwl})", lag)}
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


def slot_boundary(slot):
    return edge_time(slot) + SLOT_LEAD - UI / 2


def window_pwl(window, count):
    """1 while slots window, window + WINDOWS and so on are applied, else 0, with the source's ramps."""
    points = [(0.0, 1.0 if window == 0 else 0.0)]
    for slot in range(window, count, WINDOWS):
        if slot:
            start = slot_boundary(slot)
            points += [(start - RAMP / 2, 0.0), (start + RAMP / 2, 1.0)]
        if slot < count - 1:
            end = slot_boundary(slot + 1)
            points += [(end - RAMP / 2, 1.0), (end + RAMP / 2, 0.0)]
    points.append((edge_time(count + 1), points[-1][1]))
    return " ".join(f"{time * 1e12:.3f}p {value:g}" for time, value in points)


def slot_sources(levels):
    """Net data from WINDOWS DC sources, each applied through its own window to every WINDOWS-th slot.

    The sum equals the PWL of source_pwl when each source holds the
    level of the slot whose window is open. A source can be altered
    while the run is paused, between the end of one of its slots and
    the start of its next (alterable).
    """
    count = len(levels)
    lines = []
    for window in range(WINDOWS):
        lines += [f"vlevel{window} level{window} 0 dc {levels[window] * 1e3:.4f}m",
                  f"vwindow{window} window{window} 0 pwl({window_pwl(window, count)})"]
    terms = "+".join(f"v(level{window})*v(window{window})" for window in range(WINDOWS))
    lines.append(f"bdata    data 0 v={terms}")
    return "\n".join(lines)


def alterable(slot, time):
    """True while no window of slot's source is open at time: its last slot is over and its own not begun."""
    return (slot_boundary(slot) - RAMP / 2 > time
            and (slot < WINDOWS or slot_boundary(slot - WINDOWS + 1) + RAMP / 2 < time))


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


def predicted(levels, slot, response):
    return sum(share * levels[slot - distance] for distance, share in response.items()
               if 0 <= slot - distance < len(levels))


def next_probe(points, guess):
    """Slicer-input target of a slicer's next probe in the one-run search.

    The first probe goes to the guess. Until the decisions turn, each
    probe steps on from the outermost one in the direction that turns
    them, twice by SEARCH_STEP, so that a turn closes the search, and then
    by steps that double. Once they have turned, each probe halves the
    bracket.
    """
    if not points:
        return guess
    low, high = bracket(points)
    if low is not None and high is not None:
        return (low + high) / 2
    values = [value for value, _ in points]
    step = SEARCH_STEP * 2 ** max(0, len(points) - 2)
    return min(values) - step if low is None else max(values) + step


def searched(points):
    """True once a slicer's decisions bracket its trip point within FINE_WIDTH."""
    low, high = bracket(points)
    return low is not None and high is not None and high - low <= FINE_WIDTH


def mirrored_guess(code, partner_code, partner_points, guess):
    """First guess of a slicer from its phase partner's bracket, or guess while that is open.

    The partner sits at the opposite code, so its trip point, mirrored,
    carries the corner's step a code into this one. The mirror serves at
    code 0 too, because the select slot ahead of a test takes the sign of
    its slicer and moves the up and lo trip points apart (by 2.1 mV at ss).
    """
    if code != -partner_code:
        raise BenchError(f"codes {code} and {partner_code} are not mirrored")
    low, high = bracket(partner_points)
    if low is None or high is None:
        return guess
    return -(low + high) / 2


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
class Bench:
    def __init__(self, corner, codes):
        self.corner = corner
        self.codes = codes
        self.fixed, self.cases, self.count = layout()
        self.runs = 0
        self.retries = 0
        self.time_limit = TIME_LIMIT
        self.lag = (0.0, 1.0)
        self.lag_error = 0.0
        self.overlap = 0.0
        self.sequence = []

    def simulate(self, levels, tag):
        """One run; it ends once the last slot's decision has settled.

        A run that stalls on a time step too small (seen at ff) is run
        again with the next shorter largest time step of FINER_LIMITS,
        and so is every later run of the corner.
        """
        waves_file = f"loop_{tag}.txt"
        stop = edge_time(len(levels)) + 45e-12
        pwl = source_pwl(levels, len(levels))
        for attempt in range(len(FINER_LIMITS) + 1):
            try:
                cornerlib.run_ngspice(self.corner.folder, f"loop_{tag}" + "_fine" * attempt,
                                      bench_deck(pwl, self.lag, self.codes, stop, waves_file, self.time_limit),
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


# ----------------------------------------------------------------------
# One transient
# ----------------------------------------------------------------------
def next_case(order, index, pending, busy, last=None):
    """Case to test in the index-th three slots of the one run.

    The slot's phase is fixed by its parity. Among that phase's cases the
    first pending one that has no test in flight (busy) is taken, looking
    from the one after last, and otherwise the next case of the phase in
    turn, which runs as a filler.
    """
    phase = slot_phase(3 * index + 2)
    cases = [case for case in order if case.phase == phase]
    if not cases:
        raise BenchError(f"no case on the {phase} phase")
    if last is not None:
        numbers = [case.number for case in cases]
        if last not in numbers:
            raise BenchError(f"case {last} is not on the {phase} phase")
        shift = numbers.index(last) + 1
        cases = cases[shift:] + cases[:shift]
    chosen = next((case for case in cases if case.number in pending and case.number not in busy), cases[0])
    return dataclasses.replace(chosen, slot=3 * index + 2)


class PipeRun:
    """One ngspice transient, paused at set times while the bench reads it and alters sources.

    ngspice reads its commands from a pipe (-p), so the circuit and its
    time steps stay as they are across the pauses.
    """
    def __init__(self, folder, name, deck, stop, time_limit, waves_file, names):
        self.folder, self.name, self.waves_file, self.names = folder, name, waves_file, names
        self.stop, self.time_limit = stop, time_limit
        self.started = self.closed = False
        self.marks = 0
        self.log = []
        (folder / f"{name}.sp").write_text(deck)
        self.cpu_before = cornerlib.children_cpu_s()
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError as error:
            raise cornerlib.SimulationError("ngspice is not installed") from error
        self.command(["set noaskquit", f"source {name}.sp", "option klu", "set wr_singlescale", "set wr_vecnames"])

    def command(self, lines):
        """Sends lines and reads the output up to a marker echoed behind them."""
        self.marks += 1
        mark = f"pause_mark_{self.marks}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise cornerlib.SimulationError(f"{self.name}: ngspice ended early (see {self.name}.log)") from error
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise cornerlib.SimulationError(f"{self.name}: ngspice ended early (see {self.name}.log)")
            line = line.rstrip("\n")
            if line.strip() == mark:
                return
            self.log.append(line)
            if cornerlib.is_fatal(line):
                self.close()
                raise cornerlib.SimulationError(f"{self.name}: {line.strip()} (see {self.name}.log)")

    def alter(self, levels, time):
        """Sets slot levels, {slot: volts}, while paused at time."""
        if late := [slot for slot in levels if not alterable(slot, time)]:
            raise BenchError(f"{self.name}: slot {late[0]} cannot be set at {time * 1e12:.1f} ps")
        self.command([f"alter vlevel{slot % WINDOWS} dc = {level:.9g}" for slot, level in sorted(levels.items())])

    def run_to(self, time):
        """Runs on to time and reads every probe from the start."""
        if time > self.stop:
            raise BenchError(f"{self.name}: a pause at {time * 1e12:.1f} ps lies beyond the run's end")
        start = (f"tran 0.5p {self.stop * 1e12:.1f}p 0 {self.time_limit * 1e12:.1f}p" if not self.started
                 else "resume")
        self.started = True
        (self.folder / self.waves_file).unlink(missing_ok=True)
        self.command(["delete all", f"stop when time > {time * 1e12:.3f}p", start,
                      f"wrdata {self.waves_file} {' '.join(self.names)}"])
        t, vectors = waves.read_wrdata(self.folder / self.waves_file, self.names)
        if t[-1] < time:
            raise cornerlib.SimulationError(f"{self.name}: the run ended at {t[-1] * 1e12:.1f} ps, "
                                            f"short of {time * 1e12:.1f} ps (see {self.name}.log)")
        vectors["t"] = t
        return vectors

    def close(self):
        if self.closed:
            return
        self.closed = True
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            rest = self.process.stdout.read()
            self.log += rest.splitlines()
            self.process.wait()
        cornerlib.log_cpu(self.folder, f"ngspice {self.name}", cornerlib.children_cpu_s() - self.cpu_before)
        (self.folder / f"{self.name}.log").write_text("\n".join(self.log) + "\n")


@dataclasses.dataclass
class Search:
    """What the one-run search and timing found."""
    thresholds: dict
    widths: dict
    overdrives: dict
    timings: dict
    kick: float
    occurrences: int
    overlap: float
    sequence: list


def search_and_time(bench, response, codes, time_limit, tag):
    """Trip search and timing of every case in one transient.

    Cases follow one another three slots each, the phases in turn, as
    next_case picks them. While a slicer's trip point is open its cases
    probe it (next_probe), and once its bracket is FINE_WIDTH or less its
    cases are timed at OVERDRIVE beyond the middle of the bracket, again
    where the overdrive lands more than OVERDRIVE_TOLERANCE off, up to
    TIMING_RUNS times. When every case is timed, the run ends with two
    strong slots and NO_DATA at zero for the kick.

    The run pauses after each case is read. The case two on, the next on
    the same phase, then gets its level, and the case three on is picked,
    so that its strong slots are known to the level solved before it.
    """
    order = sorted(bench.cases, key=lambda case: case.slot)
    fixed = {case.number: (bench.fixed[case.slot - 2], bench.fixed[case.slot - 1]) for case in order}
    count = 3 * MAX_OCCURRENCES + 3 + NO_DATA
    levels = np.zeros(count)
    keys = [(phase, slicer) for phase in PHASES for slicer in SLICERS]
    points = {key: [] for key in keys}
    offsets, roles, timed, overdrives, cases = {}, {}, {}, {}, {}
    sequence = []
    attempts = {case.number: 0 for case in order}
    last = {}

    def code(key):
        return codes[f"{key[0]}_{key[1]}"]

    def thresholds():
        return {key: sum(bracket(points[key])) / 2 for key in keys if searched(points[key])}

    def pending():
        open_keys = {key for key in keys if not searched(points[key])}
        return {case.number for case in order if (case.phase, case.slicer) in open_keys or case.number not in timed}

    def place(index):
        """Picks the index-th case and sets its strong slots."""
        busy = {cases[other].number for other in (index - 2, index - 1) if other in cases}
        case = next_case(order, index, pending(), busy, last.get(slot_phase(3 * index + 2)))
        cases[index] = case
        last[case.phase] = case.number
        levels[case.slot - 2], levels[case.slot - 1] = fixed[case.number]
        return {case.slot - 2: levels[case.slot - 2], case.slot - 1: levels[case.slot - 1]}

    def aim(index):
        """Role and level of the index-th case."""
        case = cases[index]
        key = (case.phase, case.slicer)
        if not searched(points[key]):
            if len(points[key]) >= SEARCH_PROBES:
                raise BenchError(f"no threshold found for the {case.phase} {case.slicer} slicer "
                                 f"within {SEARCH_PROBES} probes")
            guess = first_guess(code(key))
            if not points[key]:
                partner = (case.phase, "lo" if case.slicer == "up" else "up")
                guess = mirrored_guess(code(key), code(partner), points[partner], guess)
            role, target = "probe", next_probe(points[key], guess)
        else:
            target = thresholds()[key] + (OVERDRIVE if case.decision else -OVERDRIVE)
            role = "timing" if case.number not in timed else "filler"
        roles[index] = role
        offset = offsets.get(case.number)
        if offset is None:
            same = [value for number, value in offsets.items()
                    if (cases_by_number[number].phase, cases_by_number[number].slicer) == key]
            offset = same[-1] if same else 0.0
        rest = predicted(levels, case.slot, response) - response[0] * levels[case.slot]
        levels[case.slot] = (target - offset - rest) / response[0]
        return {case.slot: levels[case.slot]}

    def read(result, index):
        case = cases[index]
        key = (case.phase, case.slicer)
        sample = read_sample(result, case, levels[case.slot])
        offsets[case.number] = sample.input - predicted(levels, case.slot, response)
        sequence.append(f"{case.number}{roles[index][0]}")
        if roles[index] == "probe":
            points[key].append((sample.input, sample.decision))
        elif roles[index] == "timing":
            attempts[case.number] += 1
            overdrive = abs(sample.input - thresholds()[key])
            if abs(overdrive - OVERDRIVE) <= OVERDRIVE_TOLERANCE or attempts[case.number] >= TIMING_RUNS:
                timed[case.number] = read_timing(result, case, sample.clock)
                overdrives[case.number] = overdrive

    cases_by_number = {case.number: case for case in order}
    for index in (0, 1, 2):
        place(index)
    for index in (0, 1):
        aim(index)
    name = f"loop_{tag}"
    run = PipeRun(bench.corner.folder, name, dfe_netlist(slot_sources(levels), bench.lag, codes) + "\n.end\n",
                  edge_time(count) + 45e-12, time_limit, f"{name}.txt", probes())
    try:
        index = 0
        while True:
            result = run.run_to(edge_time(3 * index + 2) + READ_AFTER)
            read(result, index)
            if len(timed) == len(order):
                break
            if index + 3 >= MAX_OCCURRENCES:
                raise BenchError(f"the search and timing did not end within {MAX_OCCURRENCES} cases")
            changes = place(index + 3)
            changes.update(aim(index + 2))
            run.alter(changes, result["t"][-1])
            index += 1

        # kick: the cases already set after the last one read run on unread
        tail = 3 * (index + 2)
        quiet = tail + 2
        kick_levels = {tail: STRONG, tail + 1: -STRONG}
        kick_levels.update({slot: 0.0 for slot in range(quiet, quiet + NO_DATA + 2)})
        run.alter(kick_levels, result["t"][-1])
        result = run.run_to(edge_time(quiet + NO_DATA) + 5e-12)
    finally:
        run.close()
    diff = result["v(ctlep)"] - result["v(ctlen)"]
    kick = peak_to_peak(result["t"], diff, edge_time(quiet + 1), edge_time(quiet + NO_DATA))
    brackets = {key: bracket(points[key]) for key in keys}
    return Search(thresholds(), {key: high - low for key, (low, high) in brackets.items()}, overdrives, timed,
                  kick, index + 2, max(overlap(found) for found in points.values()), sequence)


def run(corner, codes):
    bench = Bench(corner, codes)
    response = bench.shape()
    if response[0] <= 0:
        raise BenchError("the CTLE stage has no gain at the sampling instant")
    for limit in (TIME_LIMIT,) + FINER_LIMITS:
        bench.time_limit = limit
        try:
            found = search_and_time(bench, response, codes, limit, "run" + "_fine" * bench.retries)
            break
        except cornerlib.SimulationError as error:
            if "timestep too small" not in str(error).lower() or limit == FINER_LIMITS[-1]:
                raise
            bench.retries += 1
    bench.runs = found.occurrences
    bench.overlap = found.overlap
    bench.sequence = found.sequence
    return bench, found.thresholds, found.widths, found.overdrives, found.timings, found.kick


# ----------------------------------------------------------------------
# Mux-latch set-up
# ----------------------------------------------------------------------
SETUP_PERIOD = 250e-12             # one set and one reset of every sr_latch
SETUP_PROBES = 5                   # the anchor and four halvings
SETUP_WINDOW = (-8e-12, 12e-12)    # bracket of set-up that the anchor places
SETUP_BOUND  = 20e-12              # q past mid-rail this long after the clock falls
SETUP_LOW    = 40e-12              # sr_latch input low time
SETUP_RISE   = 5e-12               # and its rise back to vdd


@dataclasses.dataclass(frozen=True)
class SetupCase:
    number: int
    source: str         # PWL source of the sr_latch input that moves
    clock: str
    data: str
    q: str
    rising: bool
    edge: float         # start of the input's ramp in the first pass, unshifted
    start: float        # measures look from here on in the first pass
    hold: float         # q is read here, at the next rising clock, in the first pass


SETUP_CASES = [
    SetupCase(1, "vse1", "v(ck0)",   "v(de1)", "v(qe1)", True,  122.5e-12, 35e-12,    160e-12),
    SetupCase(2, "vre1", "v(ck0)",   "v(de1)", "v(qe1)", False, 247.5e-12, 160e-12,   285e-12),
    SetupCase(3, "vse0", "v(ck0)",   "v(de0)", "v(qe0)", True,  122.5e-12, 35e-12,    160e-12),
    SetupCase(4, "vre0", "v(ck0)",   "v(de0)", "v(qe0)", False, 247.5e-12, 160e-12,   285e-12),
    SetupCase(5, "vso1", "v(ck180)", "v(do1)", "v(qo1)", True,  185e-12,   97.5e-12,  222.5e-12),
    SetupCase(6, "vro1", "v(ck180)", "v(do1)", "v(qo1)", False, 310e-12,   222.5e-12, 347.5e-12),
    SetupCase(7, "vso0", "v(ck180)", "v(do0)", "v(qo0)", True,  185e-12,   97.5e-12,  222.5e-12),
    SetupCase(8, "vro0", "v(ck180)", "v(do0)", "v(qo0)", False, 310e-12,   222.5e-12, 347.5e-12),
]
SETUP_VECTORS = ["v(vdd)", "v(ck0)", "v(ck180)", "v(de1)", "v(qe1)", "v(de0)", "v(qe0)", "v(do1)", "v(qo1)",
                 "v(do0)", "v(qo0)"]


def setup_probe(run, case, probe):
    """Clock fall less data crossing of one probe, or None where an edge is missing, and whether q held.

    A probe holds when q still had its old value as the data crossed,
    was past mid-rail SETUP_BOUND after the clock fell, and was within
    10 % of its new rail at the next rising clock.
    """
    t, vdd = run["t"], run["v(vdd)"]
    high = vdd[0]
    half = high / 2
    shift = probe * SETUP_PERIOD
    tr = crossing(t, run[case.clock], half, True, case.start + shift)
    tf = crossing(t, run[case.clock], half, False, tr) if tr is not None else None
    td = crossing(t, run[case.data], half, case.rising, case.start + shift)
    if None in (tr, tf, td):
        return None, False
    q = run[case.q]
    before = value_at(t, q, td)
    after = value_at(t, q, tf + SETUP_BOUND)
    held = value_at(t, q, case.hold + shift)
    if case.rising:
        holds = before < half and after > half and held > 0.9 * high
    else:
        holds = before > half and after < half and held < 0.1 * high
    return tf - td, holds


class SetupSearch:
    """Bisection of one case's set-up, one probe a pass.

    The anchor probe runs unshifted and places the bracket SETUP_WINDOW
    around its own set-up. Each later probe moves the input edge earlier
    by the middle of the bracket and keeps the half that holds the limit.
    """
    def __init__(self, case):
        self.case = case
        self.shifts = [0.0]
        self.low = self.high = self.first = None
        self.setup = None

    def record(self, setup, holds):
        """Takes the last probe placed and places the next."""
        shift = self.shifts[-1]
        if self.first is None:
            if setup is None:
                raise BenchError(f"set-up case {self.case.number} has no data edge in the set-up circuit")
            self.low, self.high = SETUP_WINDOW[0] - setup, SETUP_WINDOW[1] - setup
            self.first = (self.low, self.high)
        elif setup is not None and holds:
            self.high = shift
            self.setup = setup
        else:
            self.low = shift
        self.shifts.append((self.low + self.high) / 2)

    def found(self):
        return self.setup is not None and self.high != self.first[1] and self.low != self.first[0]


def setup_pwl(case, shifts, vdd, ramp):
    """Points of a case's moving source, one falling input a pass, each moved earlier by its shift."""
    points = [(0.0, vdd)]
    if not case.rising:
        # the reset that every run starts from
        points += [(5e-12, vdd), (10e-12, 0.0), (25e-12, 0.0), (30e-12, vdd)]
    for probe, shift in enumerate(shifts):
        start = case.edge + probe * SETUP_PERIOD - shift
        if start <= points[-1][0]:
            raise BenchError(f"set-up case {case.number}: a shift of {shift * 1e12:.1f} ps moves probe {probe} "
                             "into the one before")
        points += [(start, vdd), (start + ramp, 0.0), (start + SETUP_LOW, 0.0),
                   (start + SETUP_LOW + SETUP_RISE, vdd)]
    return points


def setup_pauses():
    """Pause times of the set-up run and the (case, probe) read at each.

    Each case's probe is read at its next rising clock, and the case's
    next probe starts its ramp at least 120 ps after the pause.
    """
    pauses = []
    for probe in range(SETUP_PROBES):
        shift = probe * SETUP_PERIOD
        early = [(number, probe) for number in (1, 3)] + [(number, probe - 1) for number in (6, 8) if probe]
        pauses.append((170e-12 + shift, early))
        pauses.append((295e-12 + shift, [(number, probe) for number in (2, 4, 5, 7)]))
    pauses.append((170e-12 + SETUP_PROBES * SETUP_PERIOD, [(number, SETUP_PROBES - 1) for number in (6, 8)]))
    return pauses


def setup_run(corner, text, ramp, time_limit, tag):
    searches = {case.number: SetupSearch(case) for case in SETUP_CASES}
    pauses = setup_pauses()
    name = f"loop_setup{tag}"
    run = PipeRun(corner.folder, name, text, pauses[-1][0] + 10e-12, time_limit, f"{name}.txt", SETUP_VECTORS)
    try:
        for time, reads in pauses:
            result = run.run_to(time)
            changes = []
            for number, probe in reads:
                search = searches[number]
                if len(search.shifts) != probe + 1:
                    raise BenchError(f"set-up case {number}: probe {probe} read out of turn")
                search.record(*setup_probe(result, search.case, probe))
                if probe + 1 < SETUP_PROBES:
                    points = setup_pwl(search.case, search.shifts, corner.vdd, ramp)
                    if points[-4][0] <= result["t"][-1]:
                        raise BenchError(f"set-up case {number}: probe {probe + 1} would start before the pause")
                    vector = " ".join(f"{point:.6e} {value:.6g}" for point, value in points)
                    changes.append(f"alter @{search.case.source}[pwl] = [ {vector} ]")
            run.command(changes)
    finally:
        run.close()
    setups = {}
    for number, search in searches.items():
        if not search.found():
            raise BenchError(f"the set-up search of case {number} left its bracket")
        setups[number] = search.setup
    return setups


def setup_search(corner, ramp):
    """Set-up of each case's mux-latch on loop.sp, with the slowest StrongARM ramp of the loop run.

    A stall on a time step too small (seen at ff) runs the search again
    with the shorter largest steps of FINER_LIMITS in turn.
    """
    deck = ROOT / "benches" / "loop.sp"
    text = deck.read_text()
    line = ".param tsa = 5p"
    if text.count(line) != 1:
        raise BenchError(f"{deck.name} has no single line {line}")
    text = text.replace(line, f".param tsa = {ramp * 1e12:.3f}p")
    for attempt, limit in enumerate((TIME_LIMIT,) + FINER_LIMITS):
        try:
            return setup_run(corner, text, ramp, limit, "_fine" * attempt)
        except cornerlib.SimulationError as error:
            if "timestep too small" not in str(error).lower() or limit == FINER_LIMITS[-1]:
                raise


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
        cases = cornerlib.case_folder()
        if cases != cornerlib.CASES:
            print(f"# codes from {cases}", flush=True)
        codes = lane_codes(corner.name, cases / CODE_TABLE.name)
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
    print(f"{bench.runs} cases in one loop run, the largest time step {bench.time_limit * 1e12:.1f} ps, "
          f"trip brackets up to {max(widths.values()) * 1e3:.2f} mV")
    print(f"cases read in turn (p probe, t timing, f filler): {' '.join(bench.sequence)}")
    for name, value in figures_of(bench.cases, thresholds, overdrives, timings, setups, kick).items():
        print(f"{name} = {value:.6g}")
    print(f"trip_overlap_mv = {bench.overlap * 1e3:.6g}")
    print(f"lag_tau_ps = {bench.lag[0] * 1e12:.6g}")
    print(f"lag_ratio = {bench.lag[1]:.6g}")
    print(f"lag_rms_mv = {bench.lag_error * 1e3:.6g}")


if __name__ == "__main__":
    main()
