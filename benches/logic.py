#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic.py   Self-checking bench of the logic on the lane model
# ----------------------------------------------------------------------
"""rx_logic in Icarus through cocotb, its loops closed around the lane model.

    logic.py cases                                             every case, then failures and cases
    logic.py train --case PATH [--seed N] [--planted] --out DIR   one traced bring-up into DIR/training.json
    logic.py plot TRAINING_JSON PNG                            training trace plot

The cases are built and run in $SIGNOFF_DIR/logic under signoff and in
build/logic/ from a shell, and a training run in its own output folder.
A failed case is counted and printed; a build failure, a crash or a case
without a result exits non-zero.

The model stage of the lane bench calls train() with benches/ on its
path:

    import logic
    result = logic.train(case_path, out_dir, seed=1)

which returns the content of out_dir/training.json and raises
LogicBenchError unless the bring-up ran to READY or FAILED.
"""

import argparse
import json
import os
import pathlib
import shutil
import sys

ROOT    = pathlib.Path(__file__).resolve().parent.parent
HERE    = ROOT / "benches" / "logic"
RTL     = ROOT / "rtl"
CASES   = ROOT / "tests" / "cases"
LISTED_MISSES = CASES / "logic_listed_misses.txt"
TOP     = "rx_logic"
CORNERS = ("tt", "ss", "ff")

for path in (ROOT, HERE):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from kiebitz import corner as cornerlib                                                     # noqa: E402
from logic_results import ResultError, collect, read_listed_misses, summary, verdict_line    # noqa: E402

FIXED_CASES = ("cal_out_of_reach", "force_out_of_reach", "err_reach_top", "err_reach_beyond", "late_far_end",
               "quiet_far_end", "no_far_end", "prbs_loopback", "prbs_count", "registers", "code_override")


class LogicBenchError(Exception):
    pass


def case_names(corners=CORNERS):
    names = [f"bringup_{corner}" for corner in corners]
    names += [f"code_delay_{corner}_{order}_first" for corner in corners for order in ("plus", "minus")]
    return names + list(FIXED_CASES)


# ----------------------------------------------------------------------
# Simulator
# ----------------------------------------------------------------------

def work_folder():
    signoff = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(signoff) / "logic" if signoff else ROOT / "build" / "logic"


def build(folder):
    """The simulator of rx_logic, compiled in folder/sim so that runs side by side never share one."""
    from cocotb_tools.runner import get_runner

    sources = sorted(RTL.glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise LogicBenchError(f"there is no {TOP}.sv in {RTL}")
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder / "sim",
                     always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise LogicBenchError(f"the build of {TOP} failed ({error}); see {folder / 'build.log'}") from error
    return runner


def simulate(runner, folder, module, environment):
    """Runs a cocotb test module in `folder`; its log is folder/sim.log."""
    log = folder / "sim.log"
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder, seed=1,
                    extra_env=environment, log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise LogicBenchError(f"the simulation of {module} crashed ({error}); see {log}") from error


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def report(folder, names, listed_path=LISTED_MISSES):
    """Printed lines and whether every case left a result."""
    results, errors = collect(folder, names)
    lines = [verdict_line(result) for result in results]
    if errors:
        return lines + errors, False
    try:
        listed = read_listed_misses(listed_path)
    except (OSError, ResultError) as error:
        return lines + [f"listed misses: {error}"], False
    return lines + summary(results, listed), True


def run_cases():
    folder = work_folder() / "cases"
    results = folder / "results"
    if results.exists():
        shutil.rmtree(results)
    results.mkdir(parents=True)
    runner = build(folder)
    crash = None
    try:
        simulate(runner, folder, "logic_cases",
                 {"LOGIC_RESULTS": str(results), "LOGIC_CORNERS": ",".join(CORNERS)})
    except LogicBenchError as error:
        crash = error
    lines, complete = report(results, case_names())
    print("\n".join(lines))
    if crash:
        raise crash
    if not complete:
        raise LogicBenchError("some cases left no result")


# ----------------------------------------------------------------------
# Training
# ----------------------------------------------------------------------

def train(case, out_dir, seed=1, planted=False):
    """One bring-up on the case file `case`; the content of out_dir/training.json.

    planted adds the bench's planted slicer offsets, as in the bring-up
    case. The result names the state, the flags, TRAIN_CLOCKS, the codes
    found, the model's best codes and a trace of h1, dLev and the trims.
    """
    case = pathlib.Path(case).resolve()
    if not case.is_file():
        raise LogicBenchError(f"there is no case file {case}")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise LogicBenchError(f"the seed must be an integer, got {seed!r}")
    out_dir = pathlib.Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / "training.json"
    if out.exists():
        out.unlink()
    request = out_dir / "request.json"
    request.write_text(json.dumps({"case": str(case), "seed": seed, "planted": bool(planted), "out": str(out)}))

    runner = build(out_dir)
    simulate(runner, out_dir, "logic_train", {"LOGIC_TRAIN": str(request)})
    if not out.is_file():
        raise LogicBenchError(f"the bring-up on {case.name} left no {out.name}")
    try:
        result = json.loads(out.read_text())
    except json.JSONDecodeError as error:
        raise LogicBenchError(f"{out} is garbled: {error}") from error
    if not result.get("ended"):
        raise LogicBenchError(f"the bring-up on {case.name} did not end, state {result.get('state')} "
                              f"after {result.get('end_clock')} word clocks")
    return result


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

def plot_training(training, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        result = json.loads(pathlib.Path(training).read_text())
        columns = result["trace"]["columns"]
        rows = result["trace"]["rows"]
        case = pathlib.Path(result["case"]).stem
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LogicBenchError(f"cannot read the training result {training}: {error}") from error
    if not rows or any(len(row) != len(columns) for row in rows):
        raise LogicBenchError(f"{training} holds no complete trace")

    trace = {name: [row[index] for row in rows] for index, name in enumerate(columns)}
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name in columns[1:]:
        axes.step(trace["word_clock"], trace[name], where="post", linewidth=1.2, label=name)
    axes.set_xlabel("word clocks from start")
    axes.set_ylabel("code")
    planted = ", planted offsets" if result.get("planted_offsets_v") else ""
    axes.set_title(f"{case}{planted}: rx_logic RTL on the lane model, {result['state']} "
                   f"after {result['end_clock']} word clocks", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(ncol=4, fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "benches/logic.py plot (make training-plot)",
                                     "Description": f"Generated from {case} by make training-plot"})
    plt.close(figure)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("cases", help="run every case")
    training = commands.add_parser("train", help="one traced bring-up")
    training.add_argument("--case", required=True, help="case file, e.g. tests/cases/lane_tt.json")
    training.add_argument("--seed", type=int, default=1, help="noise seed of the model (default 1)")
    training.add_argument("--planted", action="store_true", help="plant the bring-up case's slicer offsets")
    training.add_argument("--out", required=True, help="folder for training.json")
    plotting = commands.add_parser("plot", help="plot a training result")
    plotting.add_argument("training", help="training.json")
    plotting.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)

    try:
        if args.command == "cases":
            try:
                run_cases()
            finally:
                work_folder().mkdir(parents=True, exist_ok=True)
                cornerlib.log_total(work_folder())
        elif args.command == "train":
            result = train(args.case, args.out, seed=args.seed, planted=args.planted)
            flags = [name for name, value in result["flags"].items() if value]
            print(f"state {result['state']}, flags {','.join(flags) or 'none'}, "
                  f"TRAIN_CLOCKS {result['train_clocks']}, written to {pathlib.Path(args.out) / 'training.json'}")
        else:
            plot_training(args.training, args.output)
    except (LogicBenchError, ResultError) as error:
        sys.exit(f"logic: {error}")


if __name__ == "__main__":
    main()
