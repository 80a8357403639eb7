#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cpu_report.py   CPU seconds of every bench in a sign-off run
# ----------------------------------------------------------------------
"""Sums the CPU logs that the benches leave in a sign-off run's folders.

    cpu_report.py build/signoff/kiebitz_rx

Each bench process ends its log with a 'bench total' line: its own CPU
and that of every child it waited for. A run is named by its folder's
path from the run's root down to the corner (spec/lane/tt, say), and a
run whose log holds no such line is printed as unlogged, never as zero.
"""

import pathlib
import sys
from collections import defaultdict

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiebitz.corner import TOTAL    # noqa: E402


class ReportError(Exception):
    pass


def run_name(root, log):
    """The first three folders below the root, or fewer where the log lies higher."""
    parts = log.parent.relative_to(root).parts
    return "/".join(parts[:3]) if parts else "."


def read_totals(path):
    """Every 'bench total' figure of one log; a line that names it but holds no number fails."""
    totals = []
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.startswith(TOTAL):
            continue
        try:
            totals.append(float(line[len(TOTAL):].strip()))
        except ValueError as error:
            raise ReportError(f"{path}: garbled line: {line.strip()}") from error
    return totals


def collect(root):
    """Run name to (CPU seconds, logs read, logs with a total)."""
    root = pathlib.Path(root)
    if not root.is_dir():
        raise ReportError(f"{root} is not a folder")
    runs = defaultdict(lambda: [0.0, 0, 0])
    for log in sorted(root.rglob("cpu_seconds.txt")):
        entry = runs[run_name(root, log)]
        totals = read_totals(log)
        entry[0] += sum(totals)
        entry[1] += 1
        entry[2] += bool(totals)
    if not runs:
        raise ReportError(f"no CPU log under {root}")
    return runs


def report(runs):
    lines, benches = [], defaultdict(float)
    logged = 0.0
    for name, (seconds, logs, totalled) in sorted(runs.items()):
        if totalled == 0:
            lines.append(f"cpu {name:<40} unlogged ({logs} logs without a bench total)")
            continue
        lines.append(f"cpu {name:<40} {seconds:9.1f} s")
        bench = "/".join(name.split("/")[:2])
        benches[bench] += seconds
        logged += seconds
    lines += [f"cpu bench {bench:<34} {seconds / 60:7.1f} min" for bench, seconds in sorted(benches.items())]
    lines.append(f"cpu logged by the benches {logged / 60:.1f} min")
    return "\n".join(lines)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        sys.exit("usage: cpu_report.py RUN_FOLDER")
    try:
        print(report(collect(args[0])))
    except (OSError, ReportError) as error:
        sys.exit(f"cpu_report: {error}")


if __name__ == "__main__":
    main()
