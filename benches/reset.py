#!/usr/bin/env python3
# ----------------------------------------------------------------------
# reset.py   Reset bench of the logic in Icarus
# ----------------------------------------------------------------------
"""Compiles rtl/*.sv with benches/reset_tb.sv in Icarus, runs it from an
all-unknown start through reset, and prints unknown_outputs, the count of
output bits and register bits read over APB that are X or Z."""

import os
import pathlib
import re
import subprocess
import sys

ROOT       = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH  = ROOT / "benches" / "reset_tb.sv"
BUILD      = ROOT / "build" / "reset"
GUARD_S    = 300         # wall-clock guard only; the bench ends on its own
FINISHED   = "reset bench finished"
TOTAL_LINE = re.compile(r"^unknown_outputs = (\d+)$")
PART_LINE  = re.compile(r"^unknown bits: (\d+) in (.+)$")

sys.path.insert(0, str(ROOT))
from kiebitz import corner as cornerlib    # noqa: E402


class ResetBenchError(Exception):
    pass


def parse_log(text):
    """(total, parts) from the bench's log, parts as (bits, name) pairs.

    The log must end the run, print the total exactly once, and print
    parts that add up to it; anything else is an error.
    """
    lines = [line.strip() for line in text.splitlines()]
    if FINISHED not in lines:
        raise ResetBenchError("the reset bench did not finish")

    totals = [match for match in map(TOTAL_LINE.match, lines) if match]
    if len(totals) != 1:
        raise ResetBenchError(f"expected one unknown_outputs line, found {len(totals)}")
    if any(line.startswith("unknown_outputs") and not TOTAL_LINE.match(line) for line in lines):
        raise ResetBenchError("garbled unknown_outputs line")

    parts = [(int(match.group(1)), match.group(2)) for match in map(PART_LINE.match, lines) if match]
    if any(line.startswith("unknown bits") and not PART_LINE.match(line) for line in lines):
        raise ResetBenchError("garbled line of unknown bits")

    total = int(totals[0].group(1))
    if sum(bits for bits, _ in parts) != total:
        raise ResetBenchError(f"unknown bits listed add up to {sum(bits for bits, _ in parts)}, "
                              f"not to the total of {total}")
    return total, parts


def run(command, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=GUARD_S)
    except FileNotFoundError as error:
        raise ResetBenchError(f"{what}: {error.filename} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ResetBenchError(f"{what} did not end within {GUARD_S} s") from error
    if result.returncode != 0:
        raise ResetBenchError(f"{what} failed with exit code {result.returncode}:\n"
                              f"{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def main():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetBenchError("no sources in rtl/")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "reset.vvp"
    log = BUILD / "reset.log"
    image.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), *map(str, sources)], "compile")
    text = run(["vvp", "-n", str(image)], "simulation")
    log.write_text(text)

    total, parts = parse_log(text)
    for bits, name in parts:
        print(f"unknown: {bits} bits in {name}")
    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    try:
        main()
    except ResetBenchError as error:
        print(f"reset bench: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or BUILD)
        folder.mkdir(parents=True, exist_ok=True)
        cornerlib.log_total(folder)
