#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossed.py   Block benches at the crossed corners
# ----------------------------------------------------------------------
"""Runs the block benches, and the lane at ss cold, at corners the locked table does not cross.

    crossed.py [--jobs 4] [--out results/crossed_corners.txt] [--bench ctle ...]

The specification's ranges allow slow devices cold, fast devices hot at
the low supply, and passives that spread against the transistors. Each
crossing is a locked corner with some of its settings moved, run through
signoff sim, and every row's verdict and every printed figure is
recorded, failures too.
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/kiebitz_rx.toml"
BENCHES = ("ctle", "select", "loop", "dac", "offset", "reach", "model", "lane")

# The lane bench, model stage included, runs at the crossings named here
# only: it takes about 20 CPU minutes a run.
LANE_CROSSINGS = ("ss_cold",)

# name: (locked corner, moved settings)
CROSSINGS = {
    "ss_cold":          ("ss",     (("temp", "-20"),)),
    "ff_hot_low":       ("ff_hot", (("vdd", "0.665"),)),
    "ss_low_passives":  ("ss",     (("rscale", "0.8"), ("cscale", "0.8"))),
    "ff_high_passives": ("ff",     (("rscale", "1.2"), ("cscale", "1.2"))),
}

ROW = re.compile(r"^row \S+, (met|missed)\b")
# signoff sim cuts a long figure line after its first figures
FIGURES = re.compile(r"^(\S+) (\S+)(?: \S+=\S+)*: (\S+=\S+(?:, \S+=\S+)*)(?: and \d+ more)?$")


class CrossedError(Exception):
    pass


def command(bench, crossing, out):
    corner, moved = CROSSINGS[crossing]
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for name, value in moved:
        words += ["--at", f"{name}={value}"]
    return words


def summary(output):
    """Rows and figure lines of one signoff sim, or an error when it shows none."""
    lines = [line.strip() for line in output.splitlines()]
    kept = [line for line in lines if ROW.match(line) or FIGURES.match(line)]
    if not any(ROW.match(line) for line in kept):
        raise CrossedError("signoff sim printed no row")
    return kept


def run(bench, crossing, folder):
    out = folder / f"{crossing}.{bench}"
    environment = dict(os.environ, PATH=f"{ROOT / 'build' / 'venv' / 'bin'}{os.pathsep}{os.environ['PATH']}")
    words = command(bench, crossing, out)
    try:
        done = subprocess.run(words, cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    except OSError as error:
        return [f"failed: cannot start signoff ({error.strerror})"]
    try:
        lines = summary(done.stdout)
    except CrossedError as error:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        return [f"failed: {error} (exit {done.returncode})"] + [f"  {line}" for line in tail]
    if done.returncode != 0:
        lines.append(f"failed: signoff sim exited {done.returncode}")
    return lines


def report(results, benches=BENCHES):
    lines = ["# Written by make crossed (benches/crossed.py); do not edit.",
             "# Block benches on the schematic at corners the locked table does not cross.",
             f"# Benches run: {', '.join(benches)}."]
    for crossing, (corner, moved) in CROSSINGS.items():
        settings = ", ".join(f"{name} {value}" for name, value in moved)
        lines += ["", f"[{crossing}] {corner} with {settings}"]
        for bench in benches:
            if (crossing, bench) in results:
                lines += [f"{bench}:"] + [f"  {line}" for line in results[(crossing, bench)]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "results" / "crossed_corners.txt"))
    parser.add_argument("--bench", nargs="+", choices=BENCHES, default=list(BENCHES))
    args = parser.parse_args(argv)
    folder = ROOT / "build" / "crossed"
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, crossing) for crossing in CROSSINGS for bench in args.bench
            if bench != "lane" or crossing in LANE_CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {job: pool.submit(run, *job, folder) for job in jobs}
        results = {(crossing, bench): future.result() for (bench, crossing), future in futures.items()}
    text = report(results, args.bench)
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.out).write_text(text)
    print(text, end="")
    failed = [job for job, lines in results.items() if any(line.startswith("failed") for line in lines)]
    if failed:
        sys.exit(f"crossed: {len(failed)} runs failed; see {args.out}")


if __name__ == "__main__":
    main()
