# ----------------------------------------------------------------------
# logic_results.py   Codes, STATUS fields and case verdicts
# ----------------------------------------------------------------------

import json
import math
import pathlib

STATES = ("IDLE", "CAL", "LIVE_WAIT", "ADAPT", "CHECK", "READY", "FAILED")

# STATUS bits 5 to 15, in order
FLAGS = ("cal_timeout_even_up", "cal_timeout_even_lo", "cal_timeout_odd_up", "cal_timeout_odd_lo",
         "cal_timeout_err", "force_even", "force_odd", "live_timeout", "adapt_timeout", "saturation",
         "check_timeout")

FLAG_BIT   = 5
READY_BIT  = 4
LOCK_BIT   = 16
STATE_MASK = 0x7


class ResultError(Exception):
    pass


# ----------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------

def from_sign_magnitude(value, width):
    """Signed integer of a code whose top bit is the sign (1 negative)."""
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
        raise ResultError(f"code {value!r} is not a {width}-bit word")
    magnitude = value & ((1 << (width - 1)) - 1)
    return -magnitude if value >> (width - 1) else magnitude


def from_twos_complement(value, width):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
        raise ResultError(f"register field {value!r} is not a {width}-bit word")
    return value - (1 << width) if value >> (width - 1) else value


def to_twos_complement(value, width):
    if not -(1 << (width - 1)) <= value < 1 << (width - 1):
        raise ResultError(f"{value} does not fit {width} bits")
    return value & ((1 << width) - 1)


# ----------------------------------------------------------------------
# STATUS
# ----------------------------------------------------------------------

def decode_status(value):
    """State name, ready, flags by name and PRBS lock of a STATUS word."""
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << 32:
        raise ResultError(f"STATUS {value!r} is not a 32-bit word")
    state = value & STATE_MASK
    return {
        "state": STATES[state] if state < len(STATES) else f"unknown {state}",
        "ready": bool(value >> READY_BIT & 1),
        "flags": {name: bool(value >> (FLAG_BIT + index) & 1) for index, name in enumerate(FLAGS)},
        "prbs_lock": bool(value >> LOCK_BIT & 1),
    }


def raised(status):
    """Names of the flags set in a decoded STATUS."""
    return [name for name, value in status["flags"].items() if value]


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

def verdict(name, figures, misses):
    """Result of one case: its figures and the list of checks it missed."""
    return {"case": name, "passed": not misses, "figures": figures, "misses": list(misses)}


def write_result(folder, result):
    path = pathlib.Path(folder) / f"{result['case']}.json"
    path.write_text(json.dumps(result, indent=1) + "\n")


def format_figure(value):
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.2f}" if math.isfinite(value) else str(value)
    if isinstance(value, (list, tuple)):
        return ",".join(format_figure(item) for item in value) or "none"
    return str(value)


def verdict_line(result):
    """One printed line: case, pass or fail, figures, then any misses."""
    figures = ", ".join(f"{key} {format_figure(value)}" for key, value in result["figures"].items())
    line = f"case {result['case']}: {'pass' if result['passed'] else 'fail'}"
    if figures:
        line += f", {figures}"
    if result["misses"]:
        line += ". Missed: " + "; ".join(result["misses"])
    return line


def read_result(path, name):
    """A case's result file, checked; ResultError when absent or garbled."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultError(f"case {name} left no result")
    try:
        result = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ResultError(f"case {name} left a garbled result: {error}") from error
    if (not isinstance(result, dict) or result.get("case") != name
            or not isinstance(result.get("passed"), bool)
            or not isinstance(result.get("figures"), dict)
            or not isinstance(result.get("misses"), list)):
        raise ResultError(f"case {name} left a result without its case, verdict, figures and misses")
    if result["passed"] == bool(result["misses"]):
        raise ResultError(f"case {name} has a verdict that contradicts its misses")
    return result


def collect(folder, names):
    """Results of every named case, and the errors of those without one."""
    results, errors = [], []
    for name in names:
        try:
            results.append(read_result(pathlib.Path(folder) / f"{name}.json", name))
        except ResultError as error:
            errors.append(str(error))
    return results, errors


def read_listed_misses(path):
    """Failing cases kept in the bench, as {name: reason}, from a 'name  reason' file."""
    listed = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if not reason.strip():
            raise ResultError(f"{path}:{number}: a listed miss needs its reason")
        listed[name] = reason.strip()
    return listed


def summary(results, listed=None):
    """Failures, listed misses and cases; a listed case that passes counts as a failure.

    A listed miss is a failing case kept in the bench with its reason, so
    it is printed but does not count. Once it passes, its entry is stale
    and the bench fails until the entry is removed.
    """
    listed = listed or {}
    lines, failures, misses = [], 0, 0
    for result in results:
        name = result["case"]
        if name not in listed:
            failures += not result["passed"]
        elif result["passed"]:
            failures += 1
            lines.append(f"case {name} passes but is listed as a miss ({listed[name]})")
        else:
            misses += 1
            lines.append(f"case {name} is a listed miss: {listed[name]}")
    unknown = sorted(set(listed) - {result["case"] for result in results})
    for name in unknown:
        failures += 1
        lines.append(f"listed miss {name} is no case of the bench")
    return lines + [f"failures = {failures}", f"listed_misses = {misses}", f"cases = {len(results)}"]
