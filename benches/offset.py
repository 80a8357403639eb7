#!/usr/bin/env python3
# ----------------------------------------------------------------------
# offset.py   Raw and residual slicer offset over the mismatch seeds
# ----------------------------------------------------------------------
"""Raw and trimmed offset of the five slicers behind the shorted front end.

    offset.py [--corner ss] [--seeds 1-20]

The logic searches tables of the decisions at zero input. Each table
holds the codes measured about the slicer's turn and, outside them, the
decision of the nearer measured edge, so the decision at zero input is
taken as monotonic in the code there.

The intended threshold at trim +- h1 is the trip at the trim plus or minus
h1 in mV as the model sets it: the DAC curve of the corner's model case at
the h1 code against its threshold at code 0.
"""

import argparse
import concurrent.futures
import json
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
HERE = ROOT / "benches" / "offset"
for path in (ROOT, HERE):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from kiebitz import corner as cornerlib    # noqa: E402
from kiebitz import mismatch              # noqa: E402
from kiebitz.lanemodel import Case, LaneModelError    # noqa: E402
import offset_search as search            # noqa: E402
from offset_search import DAC, SLICERS    # noqa: E402

SEEDS       = range(1, 21)
WORKERS     = 1           # the sign-off already runs a bench a core
CODES       = ROOT / "tests" / "cases" / "lane_codes.json"
CASES       = ROOT / "tests" / "cases"
CELLS       = ("rx_term", "cal_short", "ctle_stage", "rx_bias", "strongarm", "thr_dac", "err_dac", "sr_latch")
RTL         = ROOT / "rtl" / "rx_offset_cal.sv"
TOP         = "rx_offset_cal"
WORD_LIMIT  = 5 * 4096 + 64


class BenchError(Exception):
    pass


def lane_h1(corner_name, path=CODES):
    """The lane's h1 code at a corner, read from the case file at run time."""
    try:
        codes = json.loads(pathlib.Path(path).read_text())["corners"][corner_name]["h1"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no h1 for corner {corner_name} in {path}: {error}") from error
    if isinstance(codes, bool) or not isinstance(codes, int):
        raise BenchError(f"h1 at {corner_name} in {path} is not an integer code: {codes!r}")
    return codes


def model_case(corner_name, folder=CASES):
    """The corner's committed model case, read at run time."""
    path = pathlib.Path(folder) / f"lane_{corner_name}.json"
    try:
        return Case.from_json(path)
    except LaneModelError as error:
        raise BenchError(f"no model case for corner {corner_name}: {error}") from error


def model_h1_mv(case, h1):
    """h1 in mV on each DAC kind as the model sets it: the threshold at the h1 code against code 0."""
    try:
        return {"thr_dac": 1000 * (case.data_dac.threshold(h1) - case.data_dac.threshold(0)),
                "err_dac": 1000 * (case.err_dac.threshold(h1) - case.err_dac.threshold(0))}
    except LaneModelError as error:
        raise BenchError(f"the model case gives no threshold at h1 = {h1}: {error}") from error


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

class Seed:
    """Run folder and mismatched cells of one seed."""

    def __init__(self, corner, seed, root):
        self.corner = corner
        self.seed = seed
        self.folder = root / f"seed{seed:02d}"
        levels = f".include {ROOT / 'spice' / 'params.spice'}\n"
        cornerlib.prepare_folder(self.folder, corner, levels)
        text, _ = mismatch.mismatched(corner.netlist.read_text(), search.copies(), seed)
        (self.folder / "mismatched.spice").write_text(text)

    def run(self, name, codes, series, control):
        title = f"offset bench, seed {self.seed}, {name}"
        text = search.deck(title, "mismatched.spice", codes, series, control)
        try:
            log = cornerlib.run_ngspice(self.folder, name, text, minutes=30)
        except cornerlib.SimulationError as error:
            if not operating_point_failed(self.folder / f"{name}.log"):
                raise
            # once more with ngspice's own order of methods
            retry = f"{name}_gmin"
            print(f"# seed {self.seed}, {name}: {error}; run again with gmin stepping as {retry}", flush=True)
            text = search.deck(title, "mismatched.spice", codes, series, control, source_stepping=False)
            log = cornerlib.run_ngspice(self.folder, retry, text, minutes=30)
            name = retry
        if search.OPERATING_POINT not in log:
            raise BenchError(f"seed {self.seed}, {name}: no operating point (see {self.folder / name}.log)")
        return log

    def search(self, name, codes, searches):
        series = {slicer: searches[slicer].guess for slicer in SLICERS}
        log = self.run(name, codes, series, search.search_control(self.corner.vdd, searches))
        return search.search_results(log), cycles_of(log)

    def table(self, tables):
        codes = {slicer: tables[slicer].direction * tables[slicer].start for slicer in SLICERS}
        log = self.run("table", codes, dict.fromkeys(SLICERS, 0.0), search.table_control(self.corner.vdd, tables))
        return search.table_results(log, tables), cycles_of(log)


def operating_point_failed(log_path):
    """True when a run's log shows that source stepping found no operating point."""
    try:
        log = pathlib.Path(log_path).read_text()
    except OSError:
        return False
    return "source stepping failed" in log and search.OPERATING_POINT not in log


def cycles_of(log):
    figures = search.figures_of(log)
    if "cycles" not in figures:
        raise BenchError("a run printed no cycle count")
    return int(figures["cycles"])


def raw_and_table(seed):
    """Raw trips at code 0 and each slicer's decision table about its turn."""
    raw, raw_cycles = seed.search("raw", dict.fromkeys(SLICERS, 0),
                                  {slicer: search.Search(0.0, search.RAW_STEP, search.RAW_RESOLUTION)
                                   for slicer in SLICERS})
    tables = {}
    for slicer in SLICERS:
        first = raw[slicer]["first"]
        tables[slicer] = search.Table(1 if first else -1, first, search.predicted_start(raw[slicer]["trip_mv"], slicer))
    decisions, table_cycles = seed.table(tables)
    return {"raw": raw, "decisions": decisions, "cycles": {"raw": raw_cycles, "table": table_cycles}}


def turn_magnitude(decisions):
    """Magnitude of the last measured code that decides as code 0 does."""
    alike = [code for code, (decision, measured) in decisions.items() if measured and code and
             decision == decisions[0][0]]
    return max((abs(code) for code in alike), default=0)


def local_step(raw_mv, decisions):
    """Step (V a code) that carries the raw trip to zero at the turn, or the nominal step near code 0."""
    lo = turn_magnitude(decisions)
    if lo < 2:
        return search.NOMINAL_STEP
    return abs(raw_mv) / 1000 / (lo + 0.5)


def pooled_step(raws):
    """Step (V a code) that carries every raw trip of the run to zero at its turn, pooled over the slicers.

    Slicers that turn within a code of zero tell little of the step and are
    left out. None when every slicer is left out.
    """
    trips = codes = 0.0
    for raw in raws:
        for slicer in SLICERS:
            lo = turn_magnitude(raw["decisions"][slicer])
            if lo >= 2:
                trips += abs(raw["raw"][slicer]["trip_mv"]) / 1000
                codes += lo + 0.5
    return trips / codes if codes else None


def trimmed(seed, trims, h1, raw, step=None):
    """Trips at the trims and at trim +- h1.

    The trim search starts where the raw trip and the local step put it,
    and the searches at trim +- h1 start at the residual plus the codes
    times step, the run's pooled step (the local step when None).
    """
    def guess(slicer, code):
        table = raw["decisions"][slicer]
        return raw["raw"][slicer]["trip_mv"] / 1000 + code * local_step(raw["raw"][slicer]["trip_mv"], table)

    codes = {slicer: trims[slicer] for slicer in SLICERS}
    fine = {slicer: search.Search(guess(slicer, codes[slicer]), search.TRIM_STEP, search.TRIM_RESOLUTION)
            for slicer in SLICERS}
    residual, cycles = seed.search("trim", codes, fine)
    result = {"residual": residual, "cycles": {"trim": cycles}}
    for side, sign in (("plus", 1), ("minus", -1)):
        if h1 == 0:
            result[side] = None
            continue
        codes = {slicer: search.lane_code(trims[slicer], sign * h1, slicer) for slicer in SLICERS}

        def span(slicer):
            if step is None:
                return guess(slicer, codes[slicer]) - guess(slicer, trims[slicer])
            return (codes[slicer] - trims[slicer]) * step

        guesses = {slicer: search.Search(residual[slicer]["trip_mv"] / 1000 + span(slicer), search.H1_STEP,
                                         search.H1_RESOLUTION)
                   for slicer in SLICERS}
        trips, cycles = seed.search(side, codes, guesses)
        result[side] = {"codes": codes, "trips": trips}
        result["cycles"][side] = cycles
    return result


# ----------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------

def run_logic(folder, tables):
    """rx_offset_cal in Icarus on every seed's tables; its trims and flags per seed."""
    from cocotb_tools.runner import get_results, get_runner

    folder.mkdir(parents=True, exist_ok=True)
    request, out = folder / "tables.json", folder / "trims.json"
    out.unlink(missing_ok=True)
    cases = [{"seed": seed, "tables": {slicer: {str(code): decision for code, decision in table[slicer].items()}
                                       for slicer in SLICERS}} for seed, table in tables.items()]
    request.write_text(json.dumps({"word_limit": WORD_LIMIT, "cases": cases}))
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder / "sim", always=True,
                     log_file=folder / "build.log")
        xml = runner.test(test_module="offset_cal_run", hdl_toplevel=TOP, build_dir=folder / "sim",
                          test_dir=folder, seed=1, log_file=folder / "sim.log",
                          extra_env={"OFFSET_TABLES": str(request), "OFFSET_TRIMS": str(out)})
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the logic's search did not run ({error}); see {folder}") from error
    total, failed = get_results(xml)
    if total != 1 or failed:
        raise BenchError(f"the logic's search failed ({failed} of {total}); see {folder / 'sim.log'}")
    try:
        results = json.loads(out.read_text())["results"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"the logic's search left no trims: {error}") from error
    by_seed = {result["seed"]: result for result in results}
    if sorted(by_seed) != sorted(tables):
        raise BenchError("the logic's search did not return every seed")
    for seed, result in by_seed.items():
        if result["missing"]:
            raise BenchError(f"seed {seed}: the search asked for {result['missing']['slicer']} at code "
                             f"{result['missing']['code']}, which its table does not hold")
    return by_seed


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(raw, logic, trims, h1, h1_mv):
    """Figures and comment lines from every seed's results.

    h1_mv holds h1 in mV on each DAC kind as the model sets it.
    """
    worst_raw = search.Worst("raw_mv")
    worst_residual = search.Worst("residual_mv")
    worst_h1 = search.Worst("trim_h1_error_mv")
    records = []
    for seed in sorted(raw):
        record = {}
        for slicer in SLICERS:
            worst_raw.add(raw[seed]["raw"][slicer]["trip_mv"], seed, slicer)
            trim = logic[seed]["trims"][slicer]
            residual = trims[seed]["residual"][slicer]["trip_mv"]
            # When the trim is a code of the turn, the other code decides the other
            # way at zero input, so the DAC's step between them is at least the residual.
            edges = search.turn(raw[seed]["decisions"][slicer])
            where = f"trim {trim}" + (f", turn {edges[0]} to {edges[1]}" if edges else "")
            worst_residual.add(residual, seed, slicer, where)
            entry = {"trim": trim, "residual_mv": residual}
            for side in ("plus", "minus"):
                if trims[seed][side] is None:
                    entry[f"{side}_code"], entry[f"{side}_mv"] = trim, residual
                else:
                    entry[f"{side}_code"] = trims[seed][side]["codes"][slicer]
                    entry[f"{side}_mv"] = trims[seed][side]["trips"][slicer]["trip_mv"]
            record[slicer] = entry
        records.append((seed, record))

    lines = []
    intended = h1_mv if h1 else {"thr_dac": 0.0, "err_dac": 0.0}
    for seed, record in records:
        for slicer in SLICERS:
            for side, error in search.h1_errors(record[slicer], slicer, intended).items():
                worst_h1.add(error, seed, slicer, search.h1_note(record[slicer], side, intended[DAC[slicer]]))

    values = {"raw_mv": worst_raw.value, "residual_mv": worst_residual.value, "trim_h1_error_mv": worst_h1.value,
              "h1_thr_mv": intended["thr_dac"], "h1_err_mv": intended["err_dac"]}
    if h1:
        steps = search.mean_steps([record for _, record in records], h1)
        values["thr_step_mv"] = steps["thr_dac"]
        values["err_step_mv"] = steps["err_dac"]
    lines += [worst_raw.line(), worst_residual.line(), worst_h1.line()]
    flags = [f"seed {seed} timeout {result['timeout']:05b} force {result['force_fail_even']}{result['force_fail_odd']}"
             for seed, result in sorted(logic.items())
             if result["timeout"] or result["force_fail_even"] or result["force_fail_odd"] or not result["done"]]
    lines += [f"# logic flags: {flag}" for flag in flags]
    return values, lines


def plain_tables(decisions):
    return {slicer: {code: decision for code, (decision, _) in table.items()} for slicer, table in decisions.items()}


def cycle_lines(raw, logic, trims):
    """Mean cycles a seed of each run, and how many codes the logic visited off the measured ones."""
    runs = {}
    for seed in raw:
        for run, count in (raw[seed]["cycles"] | trims[seed]["cycles"]).items():
            runs.setdefault(run, []).append(count)
    mean = {run: sum(counts) / len(counts) for run, counts in runs.items()}
    visited = extended = 0
    for seed, result in logic.items():
        for slicer in SLICERS:
            for code in set(result["visited"][slicer]):
                visited += 1
                extended += not raw[seed]["decisions"][slicer][code][1]
    total = sum(mean.values())
    return [f"# cycles a seed: {', '.join(f'{run} {value:.1f}' for run, value in mean.items())}, total {total:.1f}",
            f"# logic visited {visited} codes, {extended} of them extended from the turn"]


def seeds_of(text):
    try:
        first, _, last = text.partition("-")
        seeds = range(int(first), int(last or first) + 1)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"not a seed range: {text}") from error
    if not seeds:
        raise argparse.ArgumentTypeError(f"empty seed range: {text}")
    return seeds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner when signoff does not set one (default tt)")
    parser.add_argument("--seeds", type=seeds_of, default=SEEDS, help="seed range, such as 1-20 (default)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        corner = cornerlib.from_environment("offset", args.corner, need_cells=CELLS)
        cases = cornerlib.case_folder()
        if cases != cornerlib.CASES:
            print(f"# h1 and the model case from {cases}", flush=True)
        h1 = lane_h1(corner.name, cases / CODES.name)
        case = model_case(corner.name, cases)
        h1_mv = model_h1_mv(case, h1)
        root = corner.folder / "offset" if corner.under_signoff else ROOT / "build" / "offset" / corner.name
        seeds = {number: Seed(corner, number, root) for number in args.seeds}

        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            raw = dict(zip(seeds, pool.map(raw_and_table, seeds.values())))
        logic = run_logic(root / "logic", {number: plain_tables(raw[number]["decisions"]) for number in seeds})
        step = pooled_step(raw.values())
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = [pool.submit(trimmed, seeds[number], logic[number]["trims"], h1, raw[number], step)
                    for number in seeds]
            trims = dict(zip(seeds, (job.result() for job in jobs)))

        values, lines = figures(raw, logic, trims, h1, h1_mv)
        lines += cycle_lines(raw, logic, trims)
    except (cornerlib.CornerError, cornerlib.SimulationError, mismatch.MismatchError, search.OffsetError,
            BenchError) as error:
        sys.exit(f"offset: {error}")

    (root / "results.json").write_text(json.dumps({"h1": h1, "h1_mv": h1_mv, "raw": raw, "logic": logic,
                                                   "trims": trims},
                                                  indent=1, default=str))
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    for line in lines:
        print(line)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# corner {corner.name}, h1 {h1}, seeds {args.seeds.start}-{args.seeds.stop - 1}, "
          f"CPU time {cpu:.1f} s, wall {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
