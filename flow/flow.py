#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow.py   Stock asap7 flow of the logic and its figures
# ----------------------------------------------------------------------
"""Takes rtl/*.sv through the stock OpenROAD flow for asap7 and prints its figures.

    flow.py [--stage global|final] [--work DIR] [--cores 1]

The flow runs in $SIGNOFF_DIR/flow under signoff and in build/flow from
a shell, to global routing (the sign-off's stage) or through detailed
routing and the final report. The block is then timed with one corner
loaded at a time (slow, then fast), on global-route parasitics or on the
final report's extracted ones, and the script prints

    setup_slack_ps, hold_slack_ps      worst of the two corners
    unconstrained_endpoints            worst of the two corners
    derate_pct                         early and late, as the timer holds them
    input_period_ps                    clock period of the gearbox's input stage
    route_violations                   detailed router's DRC count, final stage only

A flow step that fails, a missing or garbled report, or a figure not
found exits non-zero with a plain message.
"""

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT   = pathlib.Path(__file__).resolve().parent.parent
FLOW   = ROOT / "flow"
DESIGN = "rx_logic"

sys.path.insert(0, str(ROOT))
from kiebitz import corner as cornerlib    # noqa: E402

# Liberty of each timing corner, as the platform names them
CORNER_LIBERTY = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

# Stage: the flow's last file, and the database that is timed
STAGES = {"global": ("results/{base}/5_1_grt.odb", "5_1_grt.odb"),
          "final":  ("logs/{base}/6_report.log", "6_final.odb")}

SLACK         = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$")
UNCONSTRAINED = re.compile(r"^Warning: There (?:are|is) (\d+) unconstrained endpoints?\.$")
INPUT_CLOCK   = re.compile(r"^kiebitz input_clock: (\S+) (\d+(?:\.\d+)?)$")
DERATE        = re.compile(r"^set_timing_derate\s+(-early|-late)\s+(\d+(?:\.\d+)?)\s*$")
MARK          = "kiebitz "


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------
# Reading the reports
# ----------------------------------------------------------------------

def section(text, name):
    """Lines between 'kiebitz begin NAME' and 'kiebitz end NAME'; both marks must be there once."""
    lines = text.splitlines()
    begin, end = f"{MARK}begin {name}", f"{MARK}end {name}"
    starts = [number for number, line in enumerate(lines) if line.strip() == begin]
    ends = [number for number, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise FlowError(f"the timing report has no whole section {name}")
    return [line.strip() for line in lines[starts[0] + 1:ends[0]]]


def read_timing(text, corner):
    """Setup and hold slack, unconstrained endpoints and input clocks of one corner's report."""
    if f"{MARK}corner {corner}" not in text.splitlines():
        raise FlowError(f"the timing report is not of corner {corner}")

    slacks = {}
    for kind in ("max", "min"):
        lines = [line for line in section(text, f"slack_{kind}") if line]
        matches = [SLACK.match(line) for line in lines]
        if len(lines) != 1 or not matches[0] or matches[0].group(1) != kind:
            raise FlowError(f"corner {corner}: garbled worst {kind} slack: {lines}")
        slacks[kind] = float(matches[0].group(2))

    lines = [line for line in section(text, "unconstrained") if line.startswith("Warning:")]
    if len(lines) > 1:
        raise FlowError(f"corner {corner}: more than one count of unconstrained endpoints")
    unconstrained = 0
    if lines:
        match = UNCONSTRAINED.match(lines[0])
        if not match:
            raise FlowError(f"corner {corner}: garbled count of unconstrained endpoints: {lines[0]}")
        unconstrained = int(match.group(1))

    clocks = {}
    for line in section(text, "input_clocks"):
        if not line:
            continue
        match = INPUT_CLOCK.match(line)
        if not match:
            raise FlowError(f"corner {corner}: garbled input clock line: {line}")
        clocks[match.group(1)] = float(match.group(2))
    if not clocks:
        raise FlowError(f"corner {corner}: no clock reaches the input stage")

    return {"setup": slacks["max"], "hold": slacks["min"], "unconstrained": unconstrained, "input_clocks": clocks}


def read_derate(sdc_text):
    """Early and late derate in percent from the SDC that the timer wrote back."""
    factors = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line)
        if not match:
            raise FlowError(f"a derate that is not one factor for every path: {line.strip()}")
        factors[match.group(1)] = float(match.group(2))
    if set(factors) != {"-early", "-late"}:
        raise FlowError(f"the timer holds no early and late derate (found {sorted(factors) or 'none'})")
    return min(1 - factors["-early"], factors["-late"] - 1) * 100


def read_route(path):
    """Detailed routing's DRC count from the route stage's metrics."""
    try:
        metrics = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"cannot read the route metrics {path}: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowError(f"{path} holds no count of routing violations")
    return value


def figures(reports, derate, route_violations=None):
    """The bench's figures from both corners' reports: each slack and count is the worse corner's.

    route_violations is None where the flow stopped before detailed routing.
    """
    if set(reports) != set(CORNER_LIBERTY):
        raise FlowError(f"timing reports of {sorted(reports)}, not of {sorted(CORNER_LIBERTY)}")
    result = {
        "setup_slack_ps":          min(report["setup"] for report in reports.values()),
        "hold_slack_ps":           min(report["hold"] for report in reports.values()),
        "unconstrained_endpoints": max(report["unconstrained"] for report in reports.values()),
        "derate_pct":              derate,
        "input_period_ps":         max(period for report in reports.values()
                                       for period in report["input_clocks"].values()),
    }
    if route_violations is not None:
        result["route_violations"] = route_violations
    return result


# ----------------------------------------------------------------------
# Running the flow
# ----------------------------------------------------------------------

def run(command, log, environment=None, cwd=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd,
                                    env=environment, text=True)
        except FileNotFoundError as error:
            raise FlowError(f"{error.filename} is not installed") from error
    if result.returncode != 0:
        tail = "".join(pathlib.Path(log).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"{' '.join(map(str, command[:3]))} failed with exit code {result.returncode} "
                        f"(log {log}):\n{tail}")


def platform_variable(flow_home, work, name):
    """A variable of the platform's config, as the flow's Makefile sets it."""
    command = ["make", "-s", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"print-{name}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    except FileNotFoundError as error:
        raise FlowError(f"{error.filename} is not installed") from error
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name}: ")]
    if result.returncode != 0 or len(lines) != 1 or not lines[0][len(name) + 2:].split():
        raise FlowError(f"the flow does not give {name}: {result.stdout}{result.stderr}")
    return lines[0][len(name) + 2:].split()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--stage", choices=STAGES, default="global",
                        help="global routing (default) or the final, detail-routed block")
    parser.add_argument("--work", type=pathlib.Path, help="flow folder (default $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--cores", type=int, default=1, help="cores the flow may use (default 1)")
    args = parser.parse_args(argv)

    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set, so the stock flow cannot be found")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no flow Makefile")

    signoff = os.environ.get("SIGNOFF_DIR")
    work = (args.work or (pathlib.Path(signoff) / "flow" if signoff else ROOT / "build" / "flow")).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Verilog to routed block
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={args.cores}"]
    # The final report is the last step that the figures need, so the GDS
    # is not streamed out
    base = f"asap7/{DESIGN}/base"
    target, database = STAGES[args.stage]
    print(f"flow: running the stock flow to {args.stage} in {work}", flush=True)
    run(make + [str(work / target.format(base=base))], work / "flow.log", cwd=work)

    results = work / "results" / base
    route_violations = read_route(work / "logs" / base / "5_2_route.json") if args.stage == "final" else None

    # One corner at a time
    reports = {}
    for corner, variable in CORNER_LIBERTY.items():
        environment = dict(os.environ,
                           KIEBITZ_CORNER=corner,
                           KIEBITZ_RESULTS=str(results),
                           KIEBITZ_ODB=database,
                           KIEBITZ_LIBERTY=" ".join(platform_variable(flow_home, work, variable)),
                           KIEBITZ_SDC=str(FLOW / "constraint.sdc"),
                           KIEBITZ_SDC_OUT=str(work / f"timed_{corner}.sdc"),
                           PLATFORM_DIR=str(flow_home / "platforms" / "asap7"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")], log, environment, cwd=work)
        reports[corner] = read_timing(log.read_text(), corner)
        print(f"flow: {corner}: setup {reports[corner]['setup']} ps, hold {reports[corner]['hold']} ps, "
              f"{reports[corner]['unconstrained']} unconstrained endpoints", flush=True)

    derates = {read_derate((work / f"timed_{corner}.sdc").read_text()) for corner in CORNER_LIBERTY}
    if len(derates) != 1:
        raise FlowError(f"the corners hold different derates: {sorted(derates)}")

    for name, value in figures(reports, derates.pop(), route_violations).items():
        print(f"{name} = {value:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow CPU {usage.ru_utime + usage.ru_stime:.1f} s at stage {args.stage}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench")
        folder.mkdir(parents=True, exist_ok=True)
        cornerlib.log_total(folder)
