# ----------------------------------------------------------------------
# channel.py   Board and package channel of the lane testbench
# ----------------------------------------------------------------------
"""Writes the channel's RLGC ladder and checks it against its line model."""

import argparse
import dataclasses
import functools
import math
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import brentq, nnls

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
SPICE_PATH = REPOSITORY / "benches" / "channel.spice"

# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------
SPEED_OF_LIGHT = 299792458.0
Z0             = 50.0
F_NYQUIST      = 8e9
LOSS_DB        = 14.0
UI             = 62.5e-12
EDGE           = 20e-12
PULSE_START    = 20e-12

# The segments are far shorter than a board of this loss, to keep the
# lane short, so Rs and tan_delta are effective values and not material
# data. Rdc is the whole segment's.
#                name       length  eps_eff  Rdc  loss dB  conductor  sections
SEGMENT_PLAN = (("board",   36e-3,  3.8,     2.0, 11.0,    0.45,      12),
                ("package", 10e-3,  3.4,     1.0,  3.0,    0.70,       4))

# The ladder keeps a fifth of each segment's delay and the T line the
# rest. At 0.15 the board's fit is left with almost no C above the band,
# because the causal C keeps falling, and a longer ladder needs more
# sections for the same accuracy.
LADDER_DELAY_SHARE = 0.2
FIT_BAND           = (10e6, 50e9)
FIT_POINTS         = 300
POLES              = 2 * np.pi * np.logspace(math.log10(3e6), math.log10(200e9), 8)


class ChannelError(Exception):
    pass


# ----------------------------------------------------------------------
# Continuous line model
# ----------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Segment:
    name: str
    length: float
    eps_eff: float
    rdc: float
    rs: float
    tan_delta: float
    sections: int

    @property
    def inductance(self):
        return Z0 * math.sqrt(self.eps_eff) / SPEED_OF_LIGHT

    @property
    def capacitance(self):
        return math.sqrt(self.eps_eff) / (SPEED_OF_LIGHT * Z0)

    @property
    def delay(self):
        return self.length * math.sqrt(self.inductance * self.capacitance)

    def series_impedance(self, f):
        f = np.asarray(f, dtype=float)
        return self.rdc + self.rs * np.sqrt(f) * (1 + 1j) + 2j * np.pi * f * self.inductance

    def shunt_admittance(self, f):
        # C falls slowly with frequency, as Kramers-Kronig requires of a
        # constant loss tangent. A fixed C would make the model acausal
        # and its pulse would not match any RC ladder.
        f = np.asarray(f, dtype=float)
        exponent = 2 * math.atan(self.tan_delta) / math.pi
        ratio = np.where(f > 0, f, 1.0) / F_NYQUIST
        capacitance = self.capacitance * ratio ** -exponent
        return np.where(f > 0, 2 * np.pi * f * capacitance * (self.tan_delta + 1j), 0)

    def electrical_length(self, f):
        return np.sqrt(self.series_impedance(f) * self.shunt_admittance(f)) * self.length

    def abcd(self, f):
        theta = self.electrical_length(f)
        sinhc = np.where(theta == 0, 1, np.sinh(theta) / np.where(theta == 0, 1, theta))
        a = np.cosh(theta)
        b = self.series_impedance(f) * self.length * sinhc
        c = self.shunt_admittance(f) * self.length * sinhc
        return np.array([[a, b], [c, a]])


def cascade(*matrices):
    out = matrices[0]
    for matrix in matrices[1:]:
        out = np.einsum("ij...,jk...->ik...", out, matrix)
    return out


def s21_from_abcd(abcd, z0=Z0):
    (a, b), (c, d) = abcd
    return 2 / (a + b / z0 + c * z0 + d)


def planned_segment(name, length, eps_eff, rdc, loss_db, conductor_share, sections):
    # low-loss split at 8 GHz
    loss_np = loss_db / (20 / math.log(10))
    alpha_conductor = conductor_share * loss_np / length
    alpha_dielectric = (1 - conductor_share) * loss_np / length
    rdc_per_m = rdc / length
    rs = (2 * Z0 * alpha_conductor - rdc_per_m) / math.sqrt(F_NYQUIST)
    tan_delta = alpha_dielectric * SPEED_OF_LIGHT / (math.pi * F_NYQUIST * math.sqrt(eps_eff))
    return Segment(name, length, eps_eff, rdc_per_m, rs, tan_delta, sections)


@functools.lru_cache(maxsize=None)
def segments():
    """Board then package, with Rs and tan_delta scaled to 14 dB at 8 GHz."""
    planned = [planned_segment(*row) for row in SEGMENT_PLAN]

    def scaled(k):
        return [dataclasses.replace(s, rs=k * s.rs, tan_delta=k * s.tan_delta) for s in planned]

    def excess(k):
        return -20 * math.log10(abs(line_s21([F_NYQUIST], scaled(k))[0])) - LOSS_DB

    return tuple(scaled(brentq(excess, 0.5, 2.0, xtol=1e-12)))


def line_s21(f, line=None):
    f = np.asarray(f, dtype=float)
    line = segments() if line is None else line
    return s21_from_abcd(cascade(*[segment.abcd(f) for segment in line]))


def total_delay():
    return sum(segment.delay for segment in segments())


# ----------------------------------------------------------------------
# Ladder fit
# ----------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Branches:
    """s*reactive + sum of weight*s/(s+pole) over POLES."""
    reactive: float
    weights: tuple


@dataclasses.dataclass(frozen=True)
class LadderSegment:
    segment: Segment
    series: Branches
    shunt: Branches

    @property
    def rdc(self):
        return self.segment.rdc * self.segment.length


def ladder_targets(segment, f):
    """Totals of series Z and shunt Y of the ladder part, delay taken out.

    The ladder keeps the line's own characteristic impedance and its
    propagation less the T line's delay, so that the two in cascade
    match the whole segment.
    """
    theta = segment.electrical_length(f)
    impedance = np.sqrt(segment.series_impedance(f) / segment.shunt_admittance(f))
    remaining = theta - 2j * np.pi * f * (1 - LADDER_DELAY_SHARE) * segment.delay
    return impedance * remaining, remaining / impedance


def fit_branches(target, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    basis = np.column_stack([s] + [s / (s + pole) for pole in POLES])
    weight = 1 / np.abs(target)
    weighted = basis * weight[:, None]
    matrix = np.vstack([weighted.real, weighted.imag])
    goal = np.concatenate([(target * weight).real, (target * weight).imag])
    norm = np.linalg.norm(matrix, axis=0)
    solution, _ = nnls(matrix / norm, goal, maxiter=20 * matrix.shape[1])
    solution = solution / norm
    return Branches(float(solution[0]), tuple(float(w) for w in solution[1:]))


@functools.lru_cache(maxsize=None)
def ladder():
    f = np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), FIT_POINTS)
    out = []
    for segment in segments():
        series, shunt = ladder_targets(segment, f)
        series = series - segment.rdc * segment.length
        out.append(LadderSegment(segment, fit_branches(series, f), fit_branches(shunt, f)))
    return tuple(out)


def tline_delay():
    return (1 - LADDER_DELAY_SHARE) * total_delay()


# ----------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------
def number(value):
    return f"{value:.6g}"


def series_subckt(part):
    name = f"channel_{part.segment.name}_series"
    sections = part.segment.sections
    skin = [(pole, weight / sections) for pole, weight in zip(POLES, part.series.weights) if weight > 0]
    nodes = ["a"] + [f"s{index}" for index in range(len(skin) + 1)] + ["b"]
    lines = [f".subckt {name} a b",
             f"rdc  {nodes[0]:<4} {nodes[1]:<4} {number(part.rdc / sections)}",
             f"l0   {nodes[1]:<4} {nodes[2]:<4} {number(part.series.reactive / sections)}"]
    for index, (pole, resistance) in enumerate(skin, start=1):
        first, second = nodes[index + 1], nodes[index + 2]
        lines.append(f"r{index:<3} {first:<4} {second:<4} {number(resistance)}")
        lines.append(f"l{index:<3} {first:<4} {second:<4} {number(resistance / pole)}")
    lines.append(f".ends {name}")
    return lines


def shunt_subckt(part, share, suffix):
    name = f"channel_{part.segment.name}_{suffix}"
    scale = share / part.segment.sections
    lines = [f".subckt {name} a", f"c0   a    0    {number(part.shunt.reactive * scale)}"]
    index = 0
    for pole, weight in zip(POLES, part.shunt.weights):
        if weight == 0:
            continue
        index += 1
        conductance = weight * scale
        lines.append(f"r{index:<3} a    {f'd{index}':<4} {number(1 / conductance)}")
        lines.append(f"c{index:<3} {f'd{index}':<4} 0    {number(conductance / pole)}")
    lines.append(f".ends {name}")
    return lines


def side_subckt():
    lines = [".subckt channel_side in out",
             f"t1 in 0 n0 0 z0={number(Z0)} td={number(tline_delay())} rel=10"]
    count = sum(part.segment.sections for part in ladder())
    nodes = [f"n{index}" for index in range(count)] + ["out"]
    node = 0
    for part in ladder():
        name = part.segment.name
        lines.append(f"* {name}")
        lines.append(f"{'x' + name + '_in':<14} {nodes[node]:<4} {'':<4} channel_{name}_end")
        for section in range(1, part.segment.sections + 1):
            lines.append(f"{f'x{name}_ser{section}':<14} {nodes[node]:<4} {nodes[node + 1]:<4} "
                         f"channel_{name}_series")
            node += 1
            if section < part.segment.sections:
                lines.append(f"{f'x{name}_sh{section}':<14} {nodes[node]:<4} {'':<4} channel_{name}_shunt")
        lines.append(f"{'x' + name + '_out':<14} {nodes[node]:<4} {'':<4} channel_{name}_end")
    lines.append(".ends channel_side")
    return lines


def spice_text():
    rule = "* " + "-" * 70
    lines = ["* channel.spice: generated by kiebitz.channel, do not edit",
             rule,
             "* channel.spice   Board and package channel of the lane testbench",
             rule,
             "* Regenerate with python3 -m kiebitz.channel --spice benches/channel.spice",
             f"* Loss {number(LOSS_DB)} dB at {number(F_NYQUIST / 1e9)} GHz a side, 50 ohm lines to node 0.",
             "* The T line carries most of the delay, the RLGC ladder the loss.",
             "*",
             "* segment   sections  delay ps  Rdc ohm  Rs ohm/m/sqrt(Hz)  tan_delta"]
    for segment in segments():
        lines.append(f"* {segment.name:<9} {segment.sections:<9} {segment.delay * 1e12:<9.1f} "
                     f"{segment.rdc * segment.length:<8.3g} {segment.rs:<18.4g} {segment.tan_delta:.4g}")
    lines += ["", ".subckt channel txp txn rxp rxn",
              "xp txp rxp channel_side",
              "xn txn rxn channel_side",
              ".ends channel", ""]
    lines += side_subckt() + [""]
    for part in ladder():
        lines += series_subckt(part) + [""]
        lines += shunt_subckt(part, 1.0, "shunt") + [""]
        lines += shunt_subckt(part, 0.5, "end") + [""]
    return "\n".join(lines)


def write_spice(path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice_text())


# ----------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------
def trapezoid_spectrum(f, ui, edge, start):
    """One-UI pulse of unit height, 50% points one UI apart."""
    centre = start + (ui + edge) / 2
    return ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_from_s21(f, s21, ui=UI, edge=EDGE, start=PULSE_START, step=0.25e-12, taper=0.75):
    """Pulse response of a unit one-UI pulse through S21, by inverse FFT.

    f must run from DC in equal steps, and 1/df sets the time window,
    which must hold the whole response. A raised-cosine taper over the
    top of the band keeps the truncation from ringing.
    """
    f = np.asarray(f, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if f.ndim != 1 or f.shape != s21.shape or len(f) < 3:
        raise ValueError("f and s21 must be equal 1-D arrays")
    df = f[1] - f[0]
    if f[0] != 0 or df <= 0 or not np.allclose(np.diff(f), df, rtol=1e-6, atol=0):
        raise ValueError("f must start at DC and rise in equal steps")
    if not np.all(np.isfinite(s21)):
        raise ValueError("s21 holds a value that is not finite")

    window = np.ones_like(f)
    top = f > taper * f[-1]
    window[top] = 0.5 * (1 + np.cos(np.pi * (f[top] - taper * f[-1]) / ((1 - taper) * f[-1])))
    spectrum = s21 * trapezoid_spectrum(f, ui, edge, start) * window
    spectrum[0] = spectrum[0].real

    points = 2 * math.ceil(0.5 / (step * df))
    voltage = np.fft.irfft(spectrum, points) * points * df
    time = np.arange(points) / (points * df)

    # An acausal S21 or a short window shows up at the end of the window.
    tail = np.max(np.abs(voltage[-points // 10:]))
    if tail > 1e-3 * np.max(np.abs(voltage)):
        raise ValueError(f"response is not settled at the end of the window ({tail:.3g} V)")
    return time, voltage


@dataclasses.dataclass(frozen=True)
class Cursors:
    peak: float
    peak_time: float
    pre: float
    post: float


def cursors(time, voltage, ui=UI):
    index = int(np.argmax(voltage))
    peak_time = time[index]
    return Cursors(peak=float(voltage[index]), peak_time=float(peak_time),
                   pre=float(np.interp(peak_time - ui, time, voltage)),
                   post=float(np.interp(peak_time + ui, time, voltage)))


def model_pulse(df=20e6, f_max=100e9):
    f = np.arange(0, f_max + df / 2, df)
    return pulse_from_s21(f, line_s21(f))


# ----------------------------------------------------------------------
# ngspice run of the ladder
# ----------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class LadderRun:
    time: np.ndarray
    voltage: np.ndarray
    frequency: np.ndarray
    s21: np.ndarray
    loss_db: float


DONE = "channel run complete"
STOP_TIME = 3e-9


def ladder_deck(spice_path, ui=UI, edge=EDGE, start=PULSE_START):
    # The source is 2 V behind 50 ohm, so v(rxp) is S21 times a 1 V pulse.
    corners = [0, start, start + edge, start + ui, start + ui + edge]
    levels = [0, 0, 2, 2, 0]
    pwl = " ".join(f"{number(t)} {number(v)}" for t, v in zip(corners, levels))
    return "\n".join([
        "* channel ladder, pulse and loss",
        f".include {pathlib.Path(spice_path).resolve()}",
        f"vsrc src 0 dc 0 ac 2 pwl({pwl})",
        "rsrc src txp 50",
        "rtxn txn 0 50",
        "rrxp rxp 0 50",
        "rrxn rxn 0 50",
        "xchannel txp txn rxp rxn channel",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 401 0 20e9",
        f"meas ac s21_nyquist find vdb(rxp) at={number(F_NYQUIST)}",
        "wrdata ac.dat v(rxp)",
        f"tran 0.5p {number(STOP_TIME)} 0 0.5p",
        "meas tran peak max v(rxp)",
        "wrdata tran.dat v(rxp)",
        f"echo {DONE}",
        ".endc",
        ".end", ""])


def read_measure(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if match is None:
        raise ChannelError(f"ngspice log has no measure {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise ChannelError(f"ngspice measure {name} is garbled: {match.group(1)}") from None


def read_table(path, columns):
    if not path.is_file():
        raise ChannelError(f"ngspice wrote no {path.name}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"{path.name} is garbled: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise ChannelError(f"{path.name} is garbled: {table.shape[0]} rows of {table.shape[1]} columns")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ChannelError(f"{path.name} is garbled: its first column does not rise")
    return table


def read_ladder_run(run_dir, log):
    run_dir = pathlib.Path(run_dir)
    if DONE not in log:
        raise ChannelError("ngspice stopped before the end of the run")
    s21_db = read_measure(log, "s21_nyquist")
    peak = read_measure(log, "peak")

    ac = read_table(run_dir / "ac.dat", 3)
    tran = read_table(run_dir / "tran.dat", 2)
    if abs(tran[-1, 0] - STOP_TIME) > 1e-12:
        raise ChannelError(f"tran.dat ends at {tran[-1, 0]:.4g} s, not {STOP_TIME:.4g} s")
    if abs(np.max(tran[:, 1]) - peak) > 1e-6:
        raise ChannelError("tran.dat does not hold the measured peak")

    step = 0.25e-12
    time = np.arange(0, STOP_TIME + step / 2, step)
    voltage = np.interp(time, tran[:, 0], tran[:, 1])
    return LadderRun(time, voltage, ac[:, 0], ac[:, 1] + 1j * ac[:, 2], -s21_db)


def simulate_ladder(spice_path=SPICE_PATH, run_dir=None, ngspice="ngspice"):
    """Runs the ladder in ngspice between 50 ohm ports, one side driven."""
    with tempfile.TemporaryDirectory(prefix="channel_") as scratch:
        run_dir = pathlib.Path(run_dir or scratch)
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / ".spiceinit").write_text("set num_threads=1\n")
        (run_dir / "channel_ladder.cir").write_text(ladder_deck(spice_path))
        for stale in ("ac.dat", "tran.dat"):
            (run_dir / stale).unlink(missing_ok=True)
        try:
            result = subprocess.run([ngspice, "-b", "channel_ladder.cir"], cwd=run_dir,
                                    capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ChannelError(f"ngspice did not run: {error}") from None
        log = result.stdout + result.stderr
        (run_dir / "channel_ladder.log").write_text(log)
        if result.returncode != 0:
            raise ChannelError(f"ngspice exited with {result.returncode}, see {run_dir}/channel_ladder.log")
        return read_ladder_run(run_dir, log)


# ----------------------------------------------------------------------
# Plot and command line
# ----------------------------------------------------------------------
def plot_loss(run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(0, 20e9, 801)
    model_db = 20 * np.log10(np.abs(line_s21(f)))
    ladder_db = 20 * np.log10(np.abs(run.s21))

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(f / 1e9, model_db, label="continuous RLGC line model")
    axes.plot(run.frequency / 1e9, ladder_db, "--", label="ladder and T line, ngspice .ac")
    axes.axvline(F_NYQUIST / 1e9, color="grey", linewidth=0.8)
    axes.annotate(f"8 GHz: model {20 * math.log10(abs(line_s21([F_NYQUIST])[0])):.2f} dB,"
                  f" ladder {-run.loss_db:.2f} dB",
                  (F_NYQUIST / 1e9, -LOSS_DB), xytext=(9, -6), fontsize=8,
                  arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axes.set_xlim(0, 20)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB), 50 ohm ports")
    axes.set_title("Channel loss, one side (board and package)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.text(0.99, 0.01, "python3 -m kiebitz.channel: line model in numpy, ladder in ngspice",
                ha="right", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(run):
    model = cursors(*model_pulse())
    spice = cursors(run.time, run.voltage)
    rows = [("loss at 8 GHz (dB)", -20 * math.log10(abs(line_s21([F_NYQUIST])[0])), run.loss_db),
            ("main cursor (mV)", model.peak * 1e3, spice.peak * 1e3),
            ("peak time (ps)", model.peak_time * 1e12, spice.peak_time * 1e12),
            ("pre-cursor (mV)", model.pre * 1e3, spice.pre * 1e3),
            ("first post-cursor (mV)", model.post * 1e3, spice.post * 1e3)]
    print(f"{'figure':<24}{'model':>10}{'ladder':>10}")
    for name, first, second in rows:
        print(f"{name:<24}{first:>10.2f}{second:>10.2f}")
    print(f"T line delay {tline_delay() * 1e12:.1f} ps, total delay {total_delay() * 1e12:.1f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=pathlib.Path, help="write the ladder here")
    parser.add_argument("--plot", type=pathlib.Path, help="run ngspice and plot the loss here")
    parser.add_argument("--check", action="store_true",
                        help="fail if the committed SPICE (--spice or benches/channel.spice) is stale")
    args = parser.parse_args(argv)

    if args.check:
        committed = args.spice or SPICE_PATH
        with tempfile.TemporaryDirectory(prefix="channel_") as scratch:
            fresh = pathlib.Path(scratch) / "channel.spice"
            write_spice(fresh)
            if not committed.is_file() or committed.read_text() != fresh.read_text():
                sys.exit(f"channel: {committed} differs from what kiebitz.channel writes")
        print(f"channel: {committed} is up to date")
        return

    if args.spice is None and args.plot is None:
        parser.error("give --spice, --plot or --check")
    if args.spice:
        write_spice(args.spice)
    if args.plot:
        try:
            run = simulate_ladder(args.spice or SPICE_PATH)
        except ChannelError as error:
            sys.exit(f"channel: {error}")
        plot_loss(run, args.plot)
        report(run)


if __name__ == "__main__":
    main()
