#!/usr/bin/env python3
# ----------------------------------------------------------------------
# timestep.py   Lane figures at the sign-off and reference time steps
# ----------------------------------------------------------------------
"""The lane bench at each corner with its own settings and the reference ones.

    timestep.py [--corners tt,ss,ff,ff_hot] [--jobs 4] [--out results/timestep.txt]

The reference runs the pulse and lane decks at 1 ps, the clock deck at
0.5 ps, 60 settling bits and 270 compared bits, as the lane bench did
before its CPU budget was cut. Every figure is held to a stated
tolerance, and a corner outside one keeps the reference step.
"""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiebitz import corner as cornerlib    # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import lane as lanebench                    # noqa: E402

CORNERS = ("tt", "ss", "ff", "ff_hot")
RESULTS = ROOT / "results" / "timestep.txt"
MINUTES = 120

# Figure, tolerance and its kind: "abs" in the figure's unit, "rel" as a
# fraction of the reference, "same" for exact equality.
TOLERANCES = (
    ("bit_errors",             0,     "same"),
    ("inner_eye_mv",           0.03,  "rel"),
    ("eye_width_ui",           0.02,  "abs"),
    ("energy_pj_per_bit",      0.02,  "rel"),
    ("sampled_instant_ps",     0.5,   "abs"),
    ("model_eye_error_pct",    3.0,   "abs"),
    ("pad_offset_mv",          0.5,   "abs"),
    ("h0_mv",                  1.0,   "abs"),
    ("h1_mv",                  1.0,   "abs"),
    ("clock_delay_ps",         0.5,   "abs"),
    ("model_instant_ps",       0.5,   "abs"),
    ("logic_h1_code",          1,     "abs"),
    ("logic_dlev_code",        1,     "abs"),
    ("logic_model_eye_mv",     0.02,  "rel"),
)


class TimestepError(Exception):
    pass


def run(corner, reference):
    command = [sys.executable, str(ROOT / "benches" / "lane.py"), "lane", "--corner", corner]
    if reference:
        command.append("--reference")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        return None, f"ran past {MINUTES} minutes"
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        return None, f"exit {result.returncode}: {last}"
    return cornerlib.printed_figures(result.stdout), None


def judge(name, reference, new, tolerance, kind):
    """'within' or 'outside' for one figure; a figure missing from either run is outside."""
    if reference is None or new is None:
        return "outside"
    difference = abs(new - reference)
    if kind == "same":
        return "within" if difference == 0 else "outside"
    if kind == "rel":
        return "within" if difference <= tolerance * abs(reference) else "outside"
    if kind == "abs":
        return "within" if difference <= tolerance else "outside"
    raise TimestepError(f"{name}: unknown tolerance kind {kind}")


def settings_line(name, settings):
    return (f"{name}: pulse runs at {settings.pulse_step * 1e12:g} ps, lane at {settings.max_step * 1e12:g} ps, "
            f"clock deck at "
            f"{settings.clock_step * 1e12:g} ps, {settings.settle_bits} settling and {settings.compare_bits} compared bits"
            + (f", abstol {settings.abstol * 1e12:g} pA" if settings.abstol else "")
            + (", KLU in the lane deck" if settings.klu else "")
            + (", KLU in the pulse decks" if settings.pulse_klu else ""))


def corner_block(corner, reference, new):
    lines = [f"[{corner}]", settings_line("reference", lanebench.settings_for(corner, reference=True)),
             settings_line("sign-off", lanebench.settings_for(corner))]
    failed = [text for text in (reference[1], new[1]) if text]
    if failed:
        lines += [f"reference run: {reference[1] or 'ended'}", f"sign-off run: {new[1] or 'ended'}",
                  f"verdict {corner} = outside (a run failed)"]
        return lines, False
    verdicts = []
    lines.append(f"{'figure':<24} {'reference':>12} {'sign-off':>12} {'tolerance':>12}  verdict")
    for name, tolerance, kind in TOLERANCES:
        old, now = reference[0].get(name), new[0].get(name)
        verdict = judge(name, old, now, tolerance, kind)
        verdicts.append(verdict)
        bound = "equal" if kind == "same" else (f"{100 * tolerance:g} %" if kind == "rel" else f"{tolerance:g}")
        show = [f"{value:.3f}" if value is not None else "missing" for value in (old, now)]
        lines.append(f"{name:<24} {show[0]:>12} {show[1]:>12} {bound:>12}  {verdict}")
    for name in ("bits_compared", "lane_cpu_s_per_bit"):
        show = [f"{figures.get(name, float('nan')):.3f}" for figures in (reference[0], new[0])]
        lines.append(f"{name:<24} {show[0]:>12} {show[1]:>12} {'printed':>12}")
    ok = all(verdict == "within" for verdict in verdicts)
    lines.append(f"verdict {corner} = {'within' if ok else 'outside'}")
    return lines, ok


def commit():
    """The checkout's commit, or a plain statement that there is none."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "no commit (git did not answer)"
    return f"commit {done.stdout.strip()}" if done.returncode == 0 else "no commit (not a git checkout)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(RESULTS))
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners or any(corner not in CORNERS for corner in corners):
        sys.exit(f"timestep: corners must come from {', '.join(CORNERS)}")
    calls = [(corner, reference) for corner in corners for reference in (True, False)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = dict(zip(calls, pool.map(lambda call: run(*call), calls)))
    lines = ["# Written by make timestep (benches/timestep.py); do not edit.",
             "# The lane bench (benches/lane.py lane) at each corner, schematic netlists, with the reference",
             "# settings and with the sign-off settings that each corner's block names. Each run has its",
             "# own model stage, so the codes are those the logic found on that run's model.",
             f"# Run on {commit()}."]
    every = True
    for corner in corners:
        block, ok = corner_block(corner, outcomes[corner, True], outcomes[corner, False])
        lines += [""] + block
        every &= ok
    text = "\n".join(lines) + "\n"
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")
    if not every:
        sys.exit("timestep: a corner is outside its tolerances; see " + str(path))


if __name__ == "__main__":
    main()
