#!/usr/bin/env python3
# ----------------------------------------------------------------------
# wireloads.py   Lane, offset and loop benches at doubled wire loads
# ----------------------------------------------------------------------
"""Runs the lane, offset and loop benches with the wire loads doubled.

    wireloads.py [--jobs 4] [--out results/wireloads.txt] [--bench lane offset loop]
                 [--corner ss ff] [--setting built loop all]

Each bench runs through signoff sim at a locked corner in three settings:
as built, with wire_loop at 2 (the critical loop's loads), and with
wire_loop and wire_all at 2 (every load). Under a doubled setting the
offset and loop benches take the codes and the model case that the lane
bench's model stage found in the same setting and corner, so the lane
runs first. Every run is recorded, failures too.
"""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kiebitz import corner as cornerlib            # noqa: E402
from kiebitz.lanemodel import Case, LaneModelError  # noqa: E402

CONFIG  = "signoff/kiebitz_rx.toml"
BENCHES = ("lane", "offset", "loop")
CORNERS = ("ss", "ff")
RESULTS = ROOT / "results" / "wireloads.txt"
FOLDER  = ROOT / "build" / "wireloads"

# name: (title, moved parameters)
SETTINGS = {
    "built": ("as built, wire_loop = wire_all = 1", ()),
    "loop":  ("wire_loop = 2", (("wire_loop", "2"),)),
    "all":   ("wire_loop = wire_all = 2", (("wire_loop", "2"), ("wire_all", "2"))),
}
WIRES = ("wire_loop", "wire_all")

# Figures each bench must print, and the ones recorded when printed
FIGURES = {
    "lane":   ("bit_errors", "bits_compared", "inner_eye_mv", "eye_width_ui", "logic_model_eye_mv",
               "logic_h1_code", "logic_dlev_code", "logic_trim_even_up", "logic_trim_even_lo",
               "logic_trim_odd_up", "logic_trim_odd_lo", "logic_trim_err"),
    "offset": ("residual_mv", "raw_mv", "trim_h1_error_mv"),
    "loop":   ("slack_ps", "wrong_decisions"),
}
EXTRA = {
    "lane":   ("model_inner_eye_mv", "model_eye_error_pct", "code_table_distance", "lane_cpu_s_per_bit"),
    "offset": ("h1_thr_mv", "thr_step_mv"),
    "loop":   ("strongarm_ps", "sr_latch_ps", "mux_latch_ps", "worst_case", "kick_mv"),
}

ROW    = re.compile(r"^row (\S+), (.+?): (.*)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class WireloadError(Exception):
    pass


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    setting: str
    status: str = "failed"         # measured or failed
    reason: str = ""
    figures: dict = dataclasses.field(default_factory=dict)
    rows: list = dataclasses.field(default_factory=list)
    cpu_s: float = None
    codes: str = ""                # where the offset and loop benches took their codes
    decks: str = ""                # the wire settings that the run's levels files carry


# ----------------------------------------------------------------------
# Command lines
# ----------------------------------------------------------------------
def command(bench, corner, setting, out):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    for name, value in SETTINGS[setting][1]:
        words += ["--at", f"{name}={value}"]
    return words


def wire_values(setting):
    """wire_loop and wire_all as the setting's decks must carry them."""
    moved = dict(SETTINGS[setting][1])
    return {name: float(moved.get(name, 1)) for name in WIRES}


def environment(cases=None):
    """The run's environment: the venv first, and the case folder only where one is handed on."""
    values = dict(os.environ, PATH=f"{ROOT / 'build' / 'venv' / 'bin'}{os.pathsep}{os.environ.get('PATH', '')}")
    values.pop(cornerlib.CASES_VARIABLE, None)
    if cases is not None:
        values[cornerlib.CASES_VARIABLE] = str(cases)
    return values


# ----------------------------------------------------------------------
# Output of one run
# ----------------------------------------------------------------------
def rows_of(output):
    """Row lines of signoff sim, as printed."""
    return [line.strip() for line in output.splitlines() if ROW.match(line.strip())]


def figures_of(text, bench):
    """The bench's figures from its own log; a missing or unreadable one fails."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            printed[match.group(1)] = match.group(2)
    figures = {}
    for name in FIGURES[bench] + EXTRA[bench]:
        if name not in printed:
            if name in FIGURES[bench]:
                raise WireloadError(f"the {bench} bench printed no {name}")
            continue
        try:
            value = float(printed[name])
        except ValueError:
            raise WireloadError(f"the {bench} bench printed {name} = {printed[name]}, not a number") from None
        if not math.isfinite(value):
            raise WireloadError(f"the {bench} bench printed {name} = {printed[name]}")
        figures[name] = value
    return figures


def run_folder(out, bench):
    """The one run folder that signoff sim made for the bench."""
    folders = sorted(path.parent for path in (pathlib.Path(out) / "spec" / bench).glob("*/command.log"))
    if len(folders) != 1:
        raise WireloadError(f"signoff sim left {len(folders)} run folders of the {bench} bench in {out}, not one")
    return folders[0]


INCLUDE = re.compile(r"^\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)


def carried(deck, within, values=None):
    """Wire parameters that a deck ends with, its project and run folder includes followed in order.

    ngspice keeps the last global definition of a parameter. Files
    outside `within` (the kit's models) are not read, and .param lines
    inside a subcircuit are local and are passed over.
    """
    values = {} if values is None else values
    depth = 0
    for line in pathlib.Path(deck).read_text().splitlines():
        line = line.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            depth += 1
        elif lowered.startswith(".ends"):
            depth = max(0, depth - 1)
        elif depth == 0 and (match := INCLUDE.match(line)):
            path = (pathlib.Path(deck).parent / match.group(1).strip("'\"")).resolve()
            if any(path.is_relative_to(folder) for folder in within):
                if not path.is_file():
                    raise WireloadError(f"{deck} includes {path}, which is missing")
                carried(path, within, values)
        elif depth == 0:
            values.update({name: value for name, value in cornerlib.param_values(line).items() if name in WIRES})
    return values


def check_decks(folder, setting):
    """Every deck of a run must end at the setting's wire loads."""
    wanted = wire_values(setting)
    decks = sorted(folder.rglob("*.sp"))
    if not decks:
        raise WireloadError(f"no deck in {folder}, so no wire load can be read")
    within = (ROOT.resolve(), folder.resolve())
    for deck in decks:
        values = carried(deck, within)
        for name, value in wanted.items():
            try:
                found = float(values.get(name))
            except (TypeError, ValueError):
                raise WireloadError(f"{deck.relative_to(folder)} leaves {name} at {values.get(name)}") from None
            if found != value:
                raise WireloadError(f"{deck.relative_to(folder)} leaves {name} at {values[name]}, not {value:g}")
    return f"{len(decks)} decks end at " + ", ".join(f"{name} {value:g}" for name, value in wanted.items())


def judge(run, output, returncode, out):
    """Fills the run's rows, figures and status from signoff's output and the bench's log."""
    run.rows = rows_of(output)
    try:
        if not run.rows:
            tail = [line for line in output.strip().splitlines() if line.strip()][-2:]
            raise WireloadError("signoff sim printed no row" + (f" ({' / '.join(tail)})" if tail else ""))
        unmeasured = [line for line in run.rows if ROW.match(line).group(2).startswith("not measured")]
        if unmeasured:
            raise WireloadError(unmeasured[0])
        missed = [line for line in run.rows if ROW.match(line).group(2).startswith("missed")]
        if returncode != 0 and not missed:
            raise WireloadError(f"signoff sim exited {returncode} with no row missed")
        folder = run_folder(out, run.bench)
        run.figures = figures_of((folder / "command.log").read_text(), run.bench)
        run.decks = check_decks(folder, run.setting)
    except (OSError, WireloadError) as error:
        run.status, run.reason = "failed", str(error)
        return run
    run.status = "measured"
    return run


# ----------------------------------------------------------------------
# Codes handed on
# ----------------------------------------------------------------------
def hand_on(lane_run, out, cases):
    """Code table and model case of the lane's setting, in a folder that the block benches read."""
    import lane as lanebench

    codes = {name: int(lane_run.figures[f"logic_{name}_code"]) for name in ("h1", "dlev")}
    entry = lanebench.table_entry({"codes": codes})
    source = run_folder(out, "lane") / "logic_case.json"
    try:
        Case.from_json(source)
    except LaneModelError as error:
        raise WireloadError(f"the lane run's model case does not read: {error}") from error
    if cases.exists():
        shutil.rmtree(cases)
    cases.mkdir(parents=True)
    shutil.copyfile(source, cases / f"lane_{lane_run.corner}.json")
    note = (f"Written by make wireloads (benches/wireloads.py) from the lane bench's model stage at "
            f"{lane_run.corner}, {SETTINGS[lane_run.setting][0]}")
    (cases / "lane_codes.json").write_text(json.dumps({"generated": note, "corners": {lane_run.corner: entry}},
                                                      indent=2) + "\n")
    return f"h1 {entry['h1']}, dlev {entry['dlev']}, err {entry['err']} from the lane run of this setting"


def committed_codes(corner):
    try:
        entry = json.loads((cornerlib.CASES / "lane_codes.json").read_text())["corners"][corner]
        return f"h1 {entry['h1']}, dlev {entry['dlev']}, err {entry['err']} from the committed code table"
    except (OSError, ValueError, KeyError, TypeError) as error:
        return f"the committed code table, which does not read here ({error})"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def execute(words, folder, env):
    """Runs one signoff sim; its output, exit code and CPU seconds, its children included."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder.with_name(folder.name + ".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(words, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT, text=True)
        # wait4 gives this run's own CPU, where RUSAGE_CHILDREN would add up the parallel runs
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return log.read_text(), process.returncode, usage.ru_utime + usage.ru_stime


def simulate(run, folder, cases=None):
    out = folder / f"{run.corner}_{run.setting}_{run.bench}"
    words = command(run.bench, run.corner, run.setting, out)
    try:
        output, returncode, run.cpu_s = execute(words, out, environment(cases))
    except OSError as error:
        run.status, run.reason = "failed", f"cannot start signoff ({error.strerror})"
        return run
    return judge(run, output, returncode, out)


def plan(benches, corners, settings):
    return [Run(bench, corner, setting) for corner in corners for setting in settings for bench in BENCHES
            if bench in benches]


def run_all(runs, folder, jobs):
    """The lane runs first; a doubled setting's offset and loop runs wait for its lane's codes."""
    lanes = {(run.corner, run.setting): run for run in runs if run.bench == "lane"}
    waiting = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        pending = {}
        for run in runs:
            if run.bench == "lane":
                pending[pool.submit(simulate, run, folder)] = run
        for run in runs:
            if run.bench == "lane":
                continue
            if run.setting == "built":
                run.codes = committed_codes(run.corner)
                pending[pool.submit(simulate, run, folder)] = run
            elif (run.corner, run.setting) in lanes:
                waiting.setdefault((run.corner, run.setting), []).append(run)
            else:
                run.reason = "no codes of this setting, because its lane bench was not run"
        while pending:
            done, _ = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                run = pending.pop(future)
                try:
                    future.result()
                except Exception as error:      # noqa: BLE001
                    # a fault of this script fails its run alone, so the others are still recorded
                    run.status, run.reason = "failed", f"the runner stopped: {error!r}"
                if run.bench != "lane" or run.setting == "built":
                    continue
                dependents = waiting.pop((run.corner, run.setting), [])
                if not dependents:
                    continue
                cases = folder / f"cases_{run.corner}_{run.setting}"
                try:
                    if run.status != "measured":
                        raise WireloadError("no codes of this setting, because its lane run failed")
                    codes = hand_on(run, folder / f"{run.corner}_{run.setting}_lane", cases)
                except (OSError, WireloadError) as error:
                    for dependent in dependents:
                        dependent.reason = str(error)
                    continue
                for dependent in dependents:
                    dependent.codes = codes
                    pending[pool.submit(simulate, dependent, folder, cases)] = dependent
    return runs


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        return f"unknown ({error})"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def number(run, name, digits):
    value = run.figures.get(name)
    return "-" if value is None else f"{value:.{digits}f}"


def run_lines(run):
    cpu = "not measured" if run.cpu_s is None else f"{run.cpu_s:.1f} s"
    lines = [f"{run.bench}: {run.status}, CPU {cpu}"]
    if run.codes:
        lines.append(f"  codes: {run.codes}")
    if run.status == "failed":
        lines.append(f"  reason: {run.reason}")
    if run.decks:
        lines.append(f"  decks: {run.decks}")
    if run.figures:
        lines.append("  " + ", ".join(f"{name} = {value:g}" for name, value in run.figures.items()))
    lines += [f"  {line}" for line in run.rows]
    return lines


SUMMARY = ("corner", "setting", "eye lane", "eye model", "width", "errors", "residual", "slack", "CPU lane",
           "CPU offset", "CPU loop")


def summary(runs):
    """One line a corner and setting; a dash where a run failed or did not run."""
    found = {(run.corner, run.setting, run.bench): run for run in runs}
    rows = [SUMMARY, ("", "", "mV", "mV", "UI", "of bits", "mV", "ps", "s", "s", "s")]
    for corner, setting in dict.fromkeys((run.corner, run.setting) for run in runs):
        def get(bench):
            return found.get((corner, setting, bench), Run(bench, corner, setting))

        lane, offset, loop = get("lane"), get("offset"), get("loop")

        def cpu(run):
            return "-" if run.cpu_s is None else f"{run.cpu_s:.0f}"

        errors = "-" if lane.status != "measured" else \
            f"{lane.figures['bit_errors']:.0f}/{lane.figures['bits_compared']:.0f}"
        rows.append((corner, setting, number(lane, "inner_eye_mv", 1), number(lane, "logic_model_eye_mv", 1),
                     number(lane, "eye_width_ui", 3), errors, number(offset, "residual_mv", 2),
                     number(loop, "slack_ps", 1), cpu(lane), cpu(offset), cpu(loop)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(SUMMARY))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def report(runs, command_line, revision):
    lines = ["# Generated by make wireloads (benches/wireloads.py); do not edit.",
             f"# Commit {revision}.",
             f"# Command: {command_line}",
             "# Lane, offset (seeds 1 to 4) and loop benches on the schematic under signoff sim, the wire loads",
             "# doubled by --at. Doubled settings take the codes and model case of their own lane run.",
             "# CPU is that of each signoff sim, its benches and ngspice included."]
    for corner, setting in dict.fromkeys((run.corner, run.setting) for run in runs):
        title, moved = SETTINGS[setting]
        flags = " ".join(f"--at {name}={value}" for name, value in moved) or "no --at"
        lines += ["", f"[{corner} {setting}] {title} ({flags})"]
        for run in runs:
            if (run.corner, run.setting) == (corner, setting):
                lines += run_lines(run)
    lines += ["", "Summary (eye lane and width: schematic; eye model: model at the logic's codes; residual,",
              "slack: schematic; a dash where the run failed or was not run)", *summary(runs)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(RESULTS))
    parser.add_argument("--folder", default=str(FOLDER), help="run folders (default build/wireloads)")
    parser.add_argument("--bench", nargs="+", choices=BENCHES, default=list(BENCHES))
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--setting", nargs="+", choices=SETTINGS, default=list(SETTINGS))
    args = parser.parse_args(argv)
    command_line = shlex.join(["benches/wireloads.py", *(sys.argv[1:] if argv is None else argv)])
    revision = commit()
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = run_all(plan(args.bench, args.corner, args.setting), folder, args.jobs)
    text = report(runs, command_line, revision)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    failed = [run for run in runs if run.status != "measured"]
    if failed:
        sys.exit(f"wireloads: {len(failed)} of {len(runs)} runs failed; see {out}")


if __name__ == "__main__":
    main()
