# ----------------------------------------------------------------------
# offset_search.py   Trip searches, trim tables and figures of the offset bench
# ----------------------------------------------------------------------

import dataclasses
import math
import pathlib
import re

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "offset_deck.spice"

SLICERS = ("even_up", "even_lo", "odd_up", "odd_lo", "err")
BITS    = {"even_up": 6, "even_lo": 6, "odd_up": 6, "odd_lo": 6, "err": 7}
DAC     = {"even_up": "thr_dac", "even_lo": "thr_dac", "odd_up": "thr_dac", "odd_lo": "thr_dac", "err": "err_dac"}

# Clock of offset_deck.spice: first rising crossing at ck_delay plus half
# an edge. Decisions are read, and the next probe applied, 45 ps after
# each crossing: q has settled by then at every corner, and the DAC and
# the series sources get 80 ps before the next sampling instant.
PERIOD      = 125e-12
FIRST_CROSS = 37.5e-12
READ_AFTER  = 45e-12
TIME_STEP   = 1e-12

# Quiet stretch of each cycle, from QUIET_AFTER past a read to
# QUIET_UNTIL before the next read (2.5 ps before the rising edge starts).
# Only there may a step exceed TIME_STEP. It begins after the SR latches'
# keeper nodes have discharged behind the falling edge: their charge lies
# below the truncation error's floor, so longer steps through that
# discharge overshoot them by up to 0.2 V and move decisions.
QUIET_AFTER = 40e-12
QUIET_UNTIL = 55e-12

# Banner of the operating point in every transient log
OPERATING_POINT = "Initial Transient Solution"

# Search steps, volts at the CTLE output
RAW_STEP        = 16e-3
RAW_RESOLUTION  = 0.5e-3
TRIM_STEP       = 1e-3
TRIM_RESOLUTION = 0.5e-3
H1_STEP         = 2e-3
H1_RESOLUTION   = 0.5e-3
SEARCH_LIMIT    = 0.4
SEARCH_CYCLES   = 40
NOMINAL_STEP    = 2.5e-3

# Code search. A code change can turn the very next decision the wrong
# way (seen at a carry at tt), so each code is held for one cycle before
# its decision is read.
TABLE_CYCLES    = 24
TABLE_SETTLE    = 1


class OffsetError(Exception):
    pass


def limit(slicer):
    return 2 ** BITS[slicer] - 1


def copies():
    """Mismatched copies of the deck: one per CTLE stage, bias and switch, three per slicer."""
    names = {"offset_cal_short": "cal_short", "offset_ctle_stage1": "ctle_stage",
             "offset_ctle_stage2": "ctle_stage", "offset_rx_bias": "rx_bias"}
    for slicer in SLICERS:
        names[f"offset_strongarm_{slicer}"] = "strongarm"
        names[f"offset_dac_{slicer}"] = DAC[slicer]
        names[f"offset_sr_latch_{slicer}"] = "sr_latch"
    return names


# ----------------------------------------------------------------------
# Codes and slicer instances
# ----------------------------------------------------------------------

def code_bits(code, bits):
    """Sign and magnitude bits (sign first, then MSB to LSB) of a code; sign high when negative."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise OffsetError(f"code {code!r} is not an integer")
    magnitude = abs(code)
    if magnitude > 2 ** bits - 1:
        raise OffsetError(f"code {code} does not fit {bits} magnitude bits")
    return [1 if code < 0 else 0] + [(magnitude >> k) & 1 for k in range(bits - 1, -1, -1)]


def slicer_lines(codes, series):
    """Instances of the five slicers with their code sources and series sources.

    codes maps each slicer to its code at the operating point, series to
    the differential voltage added between the CTLE output and its inputs.
    """
    lines = []
    for slicer in SLICERS:
        bits = BITS[slicer]
        values = code_bits(codes[slicer], bits)
        half = series[slicer] / 2
        magnitude = " ".join(f"{slicer}_m{k}" for k in range(bits - 1, -1, -1))
        wire = "wire_all" if slicer == "err" else "wire_loop"
        lines += [
            f"* {slicer}, code {codes[slicer]}",
            f"vsp_{slicer} {slicer}_inp outp dc {half:.9e}",
            f"vsn_{slicer} outn {slicer}_inn dc {half:.9e}",
            f"xsa_{slicer} {slicer}_inp {slicer}_inn ck {slicer}_outp {slicer}_outn {slicer}_injp {slicer}_injn "
            f"vdd vss offset_strongarm_{slicer}",
            f"xdac_{slicer} {slicer}_s {magnitude} {slicer}_injp {slicer}_injn vbn_dac vdd vss offset_dac_{slicer}",
            f"xsr_{slicer} {slicer}_outn {slicer}_outp {slicer}_q {slicer}_qb vdd vss offset_sr_latch_{slicer}",
            f"xload_{slicer} {slicer}_q vdd vss offset_data_input",
            f"cwq_{slicer} {slicer}_q vss {{cw_decision*{wire}*cscale}}",
            f"vcs_{slicer} {slicer}_s vss dc {{{values[0]}*vdd}}",
        ]
        lines += [f"vcm{k}_{slicer} {slicer}_m{k} vss dc {{{values[bits - k]}*vdd}}" for k in range(bits)]
    return lines


# The operating point goes straight to source stepping. Direct Newton
# fails on this deck, and the dynamic gmin stepping that follows took 780
# to 1770 iterations at tt against 220 to 250 for source stepping. Source
# stepping failed in turn on seed 1's trim run at tt with the trims of the
# CI check of commit 45eafb4, where ngspice's own order (Newton, then
# dynamic gmin stepping) converged, so a run whose operating point fails
# is run once more that way.
SOURCE_STEPPING = ".options noopiter gminsteps=0"


def deck(title, cells, codes, series, control, source_stepping=True):
    """A whole deck: corner header, the seed's cells, wire loads, circuit, slicers and control."""
    options = [SOURCE_STEPPING] if source_stepping else []
    return "\n".join([title, ".include header.spice", f".include {cells}", ".include levels.spice",
                      f".include {DECK}", *options, *slicer_lines(codes, series), ".control", *control, ".endc",
                      ".end", ""])


# ----------------------------------------------------------------------
# Control scripts
# ----------------------------------------------------------------------

def loop(vdd, cycles, updates, finished, results, settle=0):
    """Control lines that stop after every sampling instant and run `updates`.

    finished is a condition on the script's variables that ends the run
    early; results are printed after the last stop. After each update
    the next `settle` decisions are passed over, so the one read is taken
    with the new codes and inputs settled. Two more stops a cycle open
    and close the quiet stretch.
    """
    end = FIRST_CROSS + READ_AFTER + (cycles + 1) * PERIOD
    if end / 50 <= TIME_STEP:
        raise OffsetError(f"a run of {cycles} cycles is too short for its quiet stretches")
    # tran is given no maximum step, so the step is held to TIME_STEP, and
    # ngspice reads the limit again at every resume. Setting nostepsizelimit
    # lifts it to a fiftieth of the run until it is unset.
    # Only the decisions are kept, which saves a few per cent. KLU is not
    # used: it ran about a tenth faster but stalled at the start of a run.
    lines = ["set noaskquit",
             "save time " + " ".join(f"{slicer}_q" for slicer in SLICERS),
             f"let half = {vdd / 2:.6g}",
             f"let vddv = {vdd:.6g}",
             f"let per = {PERIOD:.6e}",
             f"let tnext = {FIRST_CROSS + READ_AFTER:.6e}",
             f"let until = {QUIET_UNTIL:.6e}",
             f"let after = {QUIET_AFTER:.6e}",
             "let cycles = 0",
             "let waiting = 0",
             "let stage = 0",
             "stop when time > $&tnext",
             f"tran {TIME_STEP:.3e} {end:.6e}",
             "let running = 1",
             "while running > 0",
             "  delete all",
             # quiet stretch
             "  if stage = 1",
             "    set nostepsizelimit",
             "    let stage = 2",
             "    stop when time > $&tloud",
             "  else",
             "  if stage = 2",
             "    unset nostepsizelimit",
             "    let stage = 0",
             "    stop when time > $&tnext",
             "  else",
             # read and update
             "  let n = length(time)",
             "  let cycles = cycles + 1",
             "  if waiting > 0",
             "    let waiting = waiting - 1",
             "  else"]
    lines += ["    " + line for line in updates]
    lines += [f"    let waiting = {settle}",
              f"    if {finished}",
              "      let running = 0",
              "    end",
              "  end",
              f"  if cycles >= {cycles}",
              "    let running = 0",
              "  end",
              "  if running > 0",
              "    let tnext = tnext + per",
              "    let tloud = tnext - until",
              "    let tquiet = tnext - per + after",
              "    let stage = 1",
              "    stop when time > $&tquiet",
              "  end",
              "  end",
              "  end",
              "  if running > 0",
              "    resume",
              "  end",
              "end"]
    lines += results
    lines += ['echo "cycles = $&cycles"', "echo run_end", "quit 0"]
    return lines


def decision_lines(slicer):
    return [f"if v({slicer}_q)[n-1] > half",
            f"  let d_{slicer} = 1",
            "else",
            f"  let d_{slicer} = 0",
            "end"]


@dataclasses.dataclass(frozen=True)
class Search:
    guess: float
    step: float
    resolution: float


def search_control(vdd, searches, cycles=SEARCH_CYCLES, limit_v=SEARCH_LIMIT, settle=0):
    """Trip search of every slicer at once, one probe per clock cycle.

    From its guess each slicer steps away from its first decision, doubling
    the step, until the decision turns (coarse), and then halves the
    bracket down to its resolution (fine). The series source starts at the
    guess in the netlist.
    """
    init, updates = [], []
    for slicer in SLICERS:
        search = searches[slicer]
        s = slicer
        init += [f"let ph_{s} = 0", f"let v_{s} = {search.guess:.9e}", f"let st_{s} = {search.step:.9e}",
                 f"let lo_{s} = 0", f"let hi_{s} = 0", f"let dir_{s} = 0", f"let first_{s} = -1",
                 f"let probes_{s} = 0"]
        updates += decision_lines(s)
        updates += [f"if ph_{s} < 3",
                    f"  let probes_{s} = probes_{s} + 1",
                    "end",
                    f"if ph_{s} = 2",
                    f"  if d_{s} = 1",
                    f"    let hi_{s} = v_{s}",
                    "  else",
                    f"    let lo_{s} = v_{s}",
                    "  end",
                    f"  if hi_{s} - lo_{s} < {1.001 * search.resolution:.9e}",
                    f"    let ph_{s} = 3",
                    "  end",
                    "end",
                    f"if ph_{s} = 1",
                    f"  if d_{s} = 1",
                    f"    let hi_{s} = v_{s}",
                    f"    if dir_{s} > 0",
                    f"      let ph_{s} = 2",
                    "    end",
                    "  else",
                    f"    let lo_{s} = v_{s}",
                    f"    if dir_{s} < 0",
                    f"      let ph_{s} = 2",
                    "    end",
                    "  end",
                    f"  if ph_{s} = 2",
                    f"    if hi_{s} - lo_{s} < {1.001 * search.resolution:.9e}",
                    f"      let ph_{s} = 3",
                    "    end",
                    "  end",
                    "end",
                    f"if ph_{s} = 0",
                    f"  let first_{s} = d_{s}",
                    f"  if d_{s} = 1",
                    f"    let hi_{s} = v_{s}",
                    f"    let dir_{s} = -1",
                    "  else",
                    f"    let lo_{s} = v_{s}",
                    f"    let dir_{s} = 1",
                    "  end",
                    f"  let ph_{s} = 1",
                    "end",
                    f"if ph_{s} = 1",
                    f"  let v_{s} = v_{s} + dir_{s}*st_{s}",
                    f"  let st_{s} = 2*st_{s}",
                    f"  if abs(v_{s}) > {limit_v:.6g}",
                    f"    let ph_{s} = 4",
                    "  end",
                    "end",
                    f"if ph_{s} = 2",
                    f"  let v_{s} = (lo_{s} + hi_{s})/2",
                    "end",
                    f"let h_{s} = v_{s}/2",
                    f"alter vsp_{s} dc = h_{s}",
                    f"alter vsn_{s} dc = h_{s}"]
    results = []
    for s in SLICERS:
        results += [f"let trip_{s} = 500*(lo_{s} + hi_{s})",
                    f"let width_{s} = 1000*(hi_{s} - lo_{s})",
                    f'echo "trip_{s} = $&trip_{s}"',
                    f'echo "width_{s} = $&width_{s}"',
                    f'echo "state_{s} = $&ph_{s}"',
                    f'echo "first_{s} = $&first_{s}"',
                    f'echo "probes_{s} = $&probes_{s}"']
    # every search ended, or one ran out of range
    finished = " & ".join(f"(ph_{s} > 2)" for s in SLICERS)
    return _with_init(init, loop(vdd, (settle + 1) * cycles, updates, finished, results, settle))


def _with_init(init, lines):
    """Puts the variable set-up ahead of the first stop."""
    at = lines.index("let cycles = 0")
    return lines[:at] + init + lines[at:]


@dataclasses.dataclass(frozen=True)
class Table:
    """Code search of one slicer at zero input.

    direction is the sign of every code probed (+1 when the decision at
    code 0 is one), first the decision at code 0, start the magnitude of
    the first code probed.
    """
    direction: int
    first: int
    start: int


def predicted_start(raw_mv, slicer, step=NOMINAL_STEP):
    """Magnitude of the code whose threshold the raw trip and a nominal step put nearest zero."""
    return max(1, min(limit(slicer), round(abs(raw_mv) / (1000 * step))))


def table_control(vdd, tables, cycles=TABLE_CYCLES, settle=TABLE_SETTLE):
    """Search of each slicer's turn in code at zero input, one code every settle + 1 cycles.

    lo is the largest magnitude known to decide like code 0 and hi the
    smallest known to decide otherwise. From the start the code steps
    outward (decision like code 0) or inward, by 1, 2, 4 and so on, until
    the decision turns, and the bracket is then halved until lo and hi are
    neighbours. Code 0 is never probed, so every code keeps the sign of
    the run's operating point. Every decision is echoed as
    'probe SLICER CODE DECISION'.
    """
    init, updates = [], []
    for slicer in SLICERS:
        s = slicer
        table = tables[slicer]
        top = limit(s)
        init += [f"let m_{s} = {table.start}", f"let lo_{s} = 0", f"let hi_{s} = {top + 1}", f"let st_{s} = 1",
                 f"let tp_{s} = 0"]
        updates += decision_lines(s)
        updates += [f"if tp_{s} < 2",
                    f"  let c_{s} = {table.direction}*m_{s}",
                    f'  echo "probe {s} $&c_{s} $&d_{s}"',
                    f"  if d_{s} = {table.first}",
                    f"    let lo_{s} = m_{s}",
                    "  else",
                    f"    let hi_{s} = m_{s}",
                    "  end",
                    f"  if hi_{s} - lo_{s} < 1.5",
                    f"    let tp_{s} = 2",
                    "  end",
                    f"  if lo_{s} > {top - 0.5}",
                    f"    let tp_{s} = 3",
                    "  end",
                    "end",
                    # outward while alike, inward while turned, then halve
                    f"if tp_{s} = 0",
                    f"  if d_{s} = {table.first}",
                    f"    let m_{s} = m_{s} + st_{s}",
                    f"    if m_{s} > {top}",
                    f"      let m_{s} = {top}",
                    "    end",
                    "  else",
                    f"    let m_{s} = m_{s} - st_{s}",
                    "  end",
                    f"  let st_{s} = 2*st_{s}",
                    f"  if m_{s} > hi_{s} - 0.5",
                    f"    let tp_{s} = 1",
                    "  end",
                    f"  if m_{s} < lo_{s} + 0.5",
                    f"    let tp_{s} = 1",
                    "  end",
                    "end",
                    f"if tp_{s} = 1",
                    f"  let m_{s} = floor((lo_{s} + hi_{s})/2)",
                    "end",
                    f"if tp_{s} < 2"]
        for k in range(BITS[s]):
            updates += [f"  let b_{s} = vddv*(floor(m_{s}/{2 ** k}) - 2*floor(m_{s}/{2 ** (k + 1)}))",
                        f"  alter vcm{k}_{s} dc = b_{s}"]
        updates += ["end"]
    results = []
    for s in SLICERS:
        results += [f'echo "turned_{s} = $&tp_{s}"', f'echo "lo_{s} = $&lo_{s}"', f'echo "hi_{s} = $&hi_{s}"']
    finished = " & ".join(f"(tp_{s} > 1)" for s in SLICERS)
    return _with_init(init, loop(vdd, (settle + 1) * cycles, updates, finished, results, settle))


# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------

def figures_of(log):
    """'name = number' lines of a log; a line that looks like one but is not a number fails."""
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([a-z_]+) = (\S+)\s*", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise OffsetError(f"garbled figure line: {line.strip()}") from error
    return figures


def search_results(log):
    """Trip (mV), first decision and probe count of each slicer from a search log."""
    figures = figures_of(log)
    results = {}
    for slicer in SLICERS:
        keys = [f"{name}_{slicer}" for name in ("trip", "width", "state", "first", "probes")]
        if missing := [key for key in keys if key not in figures]:
            raise OffsetError(f"the search log has no {', '.join(missing)}")
        state = figures[f"state_{slicer}"]
        if state == 4:
            raise OffsetError(f"{slicer}: no trip within +-{1000 * SEARCH_LIMIT:.0f} mV")
        if state != 3:
            raise OffsetError(f"{slicer}: the search did not finish (state {state:g})")
        if figures[f"first_{slicer}"] not in (0, 1):
            raise OffsetError(f"{slicer}: no first decision")
        results[slicer] = {"trip_mv": figures[f"trip_{slicer}"], "width_mv": figures[f"width_{slicer}"],
                           "first": int(figures[f"first_{slicer}"]), "probes": int(figures[f"probes_{slicer}"])}
    return results


def table_results(log, tables):
    """Each slicer's decision table from a code search log, code to (decision, measured).

    The decisions probed are kept as measured. Every other code of the
    search's sign up to the range end is extended from the turn: a code
    nearer zero than the turn decides like code 0, one beyond it decides
    otherwise. Code 0 holds the raw run's first decision.
    """
    figures = figures_of(log)
    probes = {slicer: {} for slicer in SLICERS}
    for line in log.splitlines():
        if not line.startswith("probe "):
            continue
        match = re.fullmatch(r"probe (\w+) (-?\d+) ([01])\s*", line)
        if not match or match.group(1) not in probes:
            raise OffsetError(f"garbled probe line: {line.strip()}")
        slicer, code, decision = match.group(1), int(match.group(2)), int(match.group(3))
        if code in probes[slicer]:
            raise OffsetError(f"{slicer}: code {code} probed twice")
        probes[slicer][code] = decision
    results = {}
    for slicer in SLICERS:
        keys = [f"{name}_{slicer}" for name in ("turned", "lo", "hi")]
        if missing := [key for key in keys if key not in figures]:
            raise OffsetError(f"the table log has no {', '.join(missing)}")
        state = figures[f"turned_{slicer}"]
        if state not in (2, 3):
            raise OffsetError(f"{slicer}: the code search did not finish (state {state:g})")
        lo, hi = int(figures[f"lo_{slicer}"]), int(figures[f"hi_{slicer}"])
        results[slicer] = extend(slicer, probes[slicer], tables[slicer], lo, hi if state == 2 else None)
    return results


def extend(slicer, probes, table, lo, hi):
    """Measured probes and their extension over the search's side; hi None when no code turned."""
    top = limit(slicer)
    direction, first = table.direction, table.first
    if hi is None:
        if lo != top:
            raise OffsetError(f"{slicer}: no turn, yet the search stopped at magnitude {lo}")
    elif hi != lo + 1:
        raise OffsetError(f"{slicer}: the turn is not bracketed by neighbours ({lo}, {hi})")
    for magnitude in (lo, hi):
        if magnitude and magnitude <= top and direction * magnitude not in probes:
            raise OffsetError(f"{slicer}: the turn's code {direction * magnitude} was not probed")
    decisions = {}
    for code, decision in probes.items():
        magnitude = code * direction
        if not 1 <= magnitude <= top:
            raise OffsetError(f"{slicer}: probe at code {code} outside the search's side")
        if (decision == first) != (magnitude <= lo):
            raise OffsetError(f"{slicer}: code {code} decided {decision} on the wrong side of the turn")
        decisions[code] = (decision, True)
    decisions[0] = (first, True)
    for magnitude in range(1, top + 1):
        code = direction * magnitude
        if code not in decisions:
            decisions[code] = (first if magnitude <= lo else 1 - first, False)
    return decisions


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Worst:
    """Largest magnitude seen, with where it was seen."""
    name: str
    value: float = -1.0
    seed: int = 0
    slicer: str = ""
    note: str = ""

    def add(self, value, seed, slicer, note=""):
        if not math.isfinite(value):
            raise OffsetError(f"{self.name}: {value} at seed {seed}, {slicer}")
        if abs(value) > self.value:
            self.value, self.seed, self.slicer, self.note = abs(value), seed, slicer, note

    def line(self):
        if self.value < 0:
            raise OffsetError(f"{self.name}: no value was added")
        note = f", {self.note}" if self.note else ""
        return f"# {self.name}: worst {self.value:.3f} mV at seed {self.seed}, {self.slicer}{note}"


def lane_code(trim, h1, slicer):
    """trim + h1 saturated to the slicer's range, as the code logic does."""
    return max(-limit(slicer), min(limit(slicer), trim + h1))


def mean_steps(records, h1):
    """Mean step (mV a code) of each DAC kind from the trips at trim + h1 and trim - h1."""
    spans = {"thr_dac": [], "err_dac": []}
    for record in records:
        for slicer in SLICERS:
            entry = record[slicer]
            codes = entry["plus_code"] - entry["minus_code"]
            if codes:
                spans[DAC[slicer]].append((entry["plus_mv"] - entry["minus_mv"]) / codes)
    steps = {}
    for kind, values in spans.items():
        if not values:
            raise OffsetError(f"no {kind} span to measure the step from (h1 = {h1})")
        steps[kind] = sum(values) / len(values)
    return steps


def h1_errors(entry, slicer, h1_mv):
    """Threshold errors (mV) at trim + h1 and trim - h1 against the trip at the trim plus or minus h1_mv."""
    h1 = h1_mv[DAC[slicer]]
    return {side: entry[f"{side}_mv"] - (entry["residual_mv"] + sign * h1)
            for side, sign in (("plus", 1), ("minus", -1))}


def h1_note(entry, side, h1):
    """Where a threshold error at trim +- h1 was read, and the trips it comes from."""
    code, trim = entry[f"{side}_code"], entry["trim"]
    sign = "+" if side == "plus" else "-"
    note = (f"code {code}, trip {entry[f'{side}_mv']:.2f} mV against residual {entry['residual_mv']:.2f} "
            f"{sign} h1 {h1:.2f} mV")
    if code * trim < 0:
        note += ", across the sign change"
    return note


def turn(decisions):
    """The measured codes on either side of a table's turn, nearest to it; None when none turned.

    decisions maps code to (decision, measured).
    """
    first = decisions[0][0]
    alike = [code for code, (decision, measured) in decisions.items() if measured and decision == first]
    turned = [code for code, (decision, measured) in decisions.items() if measured and decision != first]
    if not turned:
        return None
    return max(alike, key=abs), min(turned, key=abs)
