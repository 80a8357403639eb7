#!/usr/bin/env python3
# ----------------------------------------------------------------------
# lane.py   Model and lane benches of kiebitz-rx
# ----------------------------------------------------------------------
"""Model and lane benches of kiebitz-rx at one corner.

    lane.py model [--corner tt]      block simulations, model figures
    lane.py lane  [--corner tt]      the same, then the whole transistor lane

Under signoff the corner, models and netlists come from SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR. Behavioural views of some or all blocks
(--behavioural dfe,deser or all) prove the bench itself and are refused
under signoff.
"""

import argparse
import dataclasses
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiebitz import bits as bitcheck                    # noqa: E402
from kiebitz import corner as cornerlib                 # noqa: E402
from kiebitz import energy, eye, prbs, pulse, waves     # noqa: E402
from kiebitz import model as lanemodel                  # noqa: E402

# ----------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------
UI              = 62.5e-12
DRIVE_V         = 0.225      # open-circuit volts per side: 450 mVppd launched
DRIVE_EDGE      = 20e-12     # 20 to 80 percent
CLOCK_EDGE      = 15e-12
PREAMBLE_BITS   = 4
START           = 50e-12     # first bit edge after the operating point
PULSE_BITS      = 40         # pulse response window after the pulse
SETTLE_BITS     = 60
COMPARE_BITS    = 270        # at least two PRBS7 periods after settling
TAIL_BITS       = 40         # deserialiser latency and word alignment
PRBS_SEED       = 0x7F
CODE_LOAD       = 20e-12     # codes step from zero after the operating point
LANE_MINUTES    = 75         # about 4 CPU seconds a bit on transistors
DATA_CODE_BITS  = 7
ERR_CODE_BITS   = 8
LOOP_SUBSET     = ("even_up", "even_lo", "odd_up", "odd_lo")

IREF_UA         = 20.0
ZERO_CODES      = {"even_up": 0, "even_lo": 0, "odd_up": 0, "odd_lo": 0, "err": 0}

WORD_SAMPLE     = 25e-12     # after clk2g rises


class LaneError(Exception):
    pass


# ----------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------
def code_bits(value, width):
    """Sign and magnitude, sign in the top bit, most significant first."""
    limit = 2 ** (width - 1) - 1
    if not -limit <= value <= limit:
        raise LaneError(f"code {value} is beyond +-{limit}")
    magnitude = abs(int(value))
    sign = 1 if value < 0 else 0
    return [sign] + [(magnitude >> bit) & 1 for bit in range(width - 2, -1, -1)]


def code_level(bit, sign=False):
    """A code bit; magnitude bits are loaded after the operating point.

    The operating point is found with every magnitude at zero. With a
    phase's StrongARMs evaluating at t = 0 and their DAC currents unequal,
    the latches had to regenerate inside the operating point, which
    failed. The sign bits stand at their value from the start, because a
    sign change moves the DAC's steering bias, which settles in about
    15 ns, and with no magnitude they draw no current.
    """
    if not bit:
        return "0"
    if sign:
        return "{vdd}"
    return f"pwl(0 0 {CODE_LOAD * 1e12:.0f}p 0 {(CODE_LOAD + 20e-12) * 1e12:.0f}p {{vdd}})"


def code_sources(codes):
    lines, ports = [], []
    for name, width in [(name, DATA_CODE_BITS) for name in LOOP_SUBSET] + [("err", ERR_CODE_BITS)]:
        for index, bit in zip(range(width - 1, -1, -1), code_bits(codes[name], width)):
            lines.append(f"vcode_{name}{index} {name}{index} 0 {code_level(bit, sign=index == width - 1)}")
            ports.append(f"{name}{index}")
    return lines, ports


def driver_pwl(symbols):
    """Open-circuit PWL of the p side; symbols are +1, -1 or 0 per UI."""
    ramp = DRIVE_EDGE / 0.6
    points = [(0.0, 0.0)]
    level = 0.0
    for index, symbol in enumerate(symbols):
        edge = START + index * UI
        new = DRIVE_V * symbol
        if new != level:
            points.append((edge - ramp / 2, level))
            points.append((edge + ramp / 2, new))
            level = new
    return " ".join(f"{time * 1e12:.3f}p {value:.4f}" for time, value in points)


def clock_source(phase):
    """Bench 8 GHz clock; ckp rises through the crossing at `phase`.

    ckp starts high, so ck0 is high at the operating point. With ck180
    high there instead, the deserialiser's operating point failed at tt
    even with the dividers' state given.
    """
    delay = (phase - UI - CLOCK_EDGE / 2) % (2 * UI)
    high = UI - CLOCK_EDGE
    timing = f"{delay * 1e12:.3f}p {CLOCK_EDGE * 1e12:.1f}p {CLOCK_EDGE * 1e12:.1f}p {high * 1e12:.3f}p {2 * UI * 1e12:.1f}p"
    return (f"vckp ckps 0 pulse({{vdd}} 0 {timing})\n"
            f"vckn ckns 0 pulse(0 {{vdd}} {timing})\n"
            "rckp ckps clk8p 50\n"
            "rckn ckns clk8n 50\n")


# The dividers have no reset, and with both free the operating point
# settles them at their metastable point and fails, so one state is set.
DIVIDER_STATE = ".ic v(xlane.xdeser.xdiv4.s)=0 v(xlane.xdeser.xdiv2.s)=0"

LANE_PORTS = ("padp padn clk8p clk8n iref cal {codes} "
              "dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout3 eout2 eout1 eout0 clk2g vdd 0")


def lane_deck(title, symbols, codes, clock_phase, stop, vectors, initial=""):
    code_lines, code_ports = code_sources(codes)
    pwl = driver_pwl(symbols)
    return f"""kiebitz-rx lane: {title}
.include header.spice
.include cells.spice
.include levels.spice
.include {ROOT / 'benches' / 'channel.spice'}

* supply, reference and calibration
vdd  vdd 0 {{vdd}}
iref vdd iref {IREF_UA}u
vcal cal 0 0

* codes
{chr(10).join(code_lines)}

* far-end driver, AC-coupled at the board
vdrvp drvp 0 pwl({pwl})
edrvn drvn 0 drvp 0 -1
rdrvp drvp txsp 50
rdrvn drvn txsn 50
cacp  txsp txp 10n
cacn  txsn txn 10n
xchannel txp txn padp padn channel

* bench clock
{clock_source(clock_phase)}
xlane {LANE_PORTS.format(codes=' '.join(code_ports))} rx_lane

{initial}

.save {' '.join(vectors)}
.options method=gear maxord=2
.tran 0.5p {stop * 1e12:.1f}p 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt {' '.join(vectors)}
echo run_end
.endc
.end
"""


# ----------------------------------------------------------------------
# Run set-up
# ----------------------------------------------------------------------
@dataclasses.dataclass
class Bench:
    corner: cornerlib.Corner
    view: str
    folder: pathlib.Path
    initial: str

    def simulate(self, name, deck, marker="run_end", minutes=20):
        try:
            return cornerlib.run_ngspice(self.folder, name, deck, minutes=minutes, marker=marker)
        except cornerlib.SimulationError as error:
            raise LaneError(str(error)) from error

    def read(self, names, file="waves.txt"):
        try:
            return waves.read_wrdata(self.folder / file, names)
        except waves.WaveError as error:
            raise LaneError(f"waveforms: {error}") from error


def setup(stage, corner_name, behavioural):
    try:
        corner = cornerlib.from_environment(stage, corner_name, need_cells=cornerlib.cells_for(behavioural))
        if behavioural and corner.under_signoff:
            raise LaneError("behavioural views are bench checks and never run under signoff")
        cornerlib.prepare_folder(corner.folder, corner, cornerlib.lane_levels(behavioural))
    except cornerlib.CornerError as error:
        raise LaneError(str(error)) from error
    initial = "" if "deser" in behavioural else DIVIDER_STATE
    return Bench(corner, "behavioural" if behavioural else "transistor", corner.folder, initial)


# ----------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------
def pulse_response(bench):
    """Differential CTLE output for a one-UI pulse, both signs differenced."""
    index = PREAMBLE_BITS
    symbols = [0] * (index + 1 + PULSE_BITS)
    stop = START + len(symbols) * UI
    responses = []
    for sign, name in ((1, "pulse_pos"), (-1, "pulse_neg")):
        symbols[index] = sign
        deck = lane_deck(name, symbols, ZERO_CODES, 0.0, stop, ["v(xlane.ctlep)", "v(xlane.ctlen)"], bench.initial)
        bench.simulate(name, deck)
        time, vectors = bench.read(["v(xlane.ctlep)", "v(xlane.ctlen)"])
        responses.append((time, vectors["v(xlane.ctlep)"] - vectors["v(xlane.ctlen)"]))
    grid = np.arange(0.0, stop, 0.25e-12)
    differential = 0.5 * (np.interp(grid, *responses[0]) - np.interp(grid, *responses[1]))
    launch = START + index * UI
    keep = grid >= launch - 4 * UI
    return grid[keep] - launch, differential[keep]


def bench_deck(bench, name, overrides=None):
    tag = "_".join(f"{key}{value}" for key, value in (overrides or {}).items())
    try:
        return cornerlib.run_deck(bench.folder, ROOT / "benches" / f"{name}.sp", overrides, tag)
    except cornerlib.SimulationError as error:
        raise LaneError(str(error)) from error


def figure(figures, name, deck):
    if name not in figures:
        raise LaneError(f"benches/{deck}.sp printed no {name}")
    return figures[name]


def transistor_blocks(bench):
    clock = bench_deck(bench, "clock")
    trips = {}
    for data_code, err_code in ((16, 64), (-16, -64), (63, 127), (-63, -127)):
        figures = bench_deck(bench, "dac_step", {"thr_code": data_code, "err_code": err_code})
        trips["data", data_code] = figure(figures, "trip_mv", "dac_step") * 1e-3
        trips["err", err_code] = figure(figures, "err_trip_mv", "dac_step") * 1e-3
    return lanemodel.Blocks(
        clock_delay=figure(clock, "clock_delay_ps", "clock") * 1e-12,
        ck0_delay=figure(clock, "ck0_delay_ps", "clock") * 1e-12,
        step_data=(trips["data", 16] - trips["data", -16]) / 32,
        step_err=(trips["err", 64] - trips["err", -64]) / 128,
        data_reach=min(trips["data", 63], -trips["data", -63]),
        err_reach=min(trips["err", 127], -trips["err", -127]))


def behavioural_blocks(bench):
    """The behavioural samplers decide at the ck0 crossing itself."""
    deck = f"""kiebitz-rx behavioural clock path
.include header.spice
.include cells.spice
.include levels.spice
vdd vdd 0 {{vdd}}
{clock_source(100e-12)}
xclock clk8p clk8n ck0 ck180 vdd 0 clk_buf
.tran 0.25p 400p
.control
run
meas tran ck0_cross when v(ck0)={{vdd/2}} rise=1 td=50p
echo "ck0_cross_s = $&ck0_cross"
echo run_end
.endc
.end
"""
    figures = cornerlib.printed_figures(bench.simulate("clock_behavioural", deck))
    delay = figure(figures, "ck0_cross_s", "behavioural clock") - 100e-12
    return lanemodel.Blocks(clock_delay=delay, ck0_delay=delay, step_data=2.5e-3, step_err=2.5e-3,
                            data_reach=63 * 2.5e-3, err_reach=127 * 2.5e-3)


# ----------------------------------------------------------------------
# Lane run
# ----------------------------------------------------------------------
def crossings(time, values, level):
    """Rising crossings of `level`, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero(above[1:] & ~above[:-1])
    return time[edges] + (level - values[edges]) * (time[edges + 1] - time[edges]) / (values[edges + 1] - values[edges])


@dataclasses.dataclass
class LaneResult:
    comparison: bitcheck.Comparison
    inner: eye.InnerEye
    width: float
    energy_pj: float
    pad_offset: float
    sampled_instant: float


def run_lane(bench, choice, blocks):
    sent = prbs.prbs7(SETTLE_BITS + COMPARE_BITS + TAIL_BITS, seed=PRBS_SEED)
    symbols = [0] * PREAMBLE_BITS + [1 if bit else -1 for bit in sent]
    first = START + PREAMBLE_BITS * UI
    stop = first + len(sent) * UI
    vectors = ["v(padp)", "v(padn)", "v(xlane.ctlep)", "v(xlane.ctlen)", "v(xlane.ck0)", "v(xlane.ck180)",
               "v(clk2g)", *[f"v(dout{bit})" for bit in range(8)], "i(vdd)"]
    deck = lane_deck("PRBS7", symbols, choice.codes, first + choice.bench_clock_phase, stop, vectors, bench.initial)
    bench.simulate("lane", deck, minutes=LANE_MINUTES)
    time, data = bench.read(vectors)
    vdd = bench.corner.vdd

    # received words after settling
    word_edges = crossings(time, data["v(clk2g)"], vdd / 2)
    word_times = word_edges[word_edges > first + SETTLE_BITS * UI] + WORD_SAMPLE
    word_times = word_times[word_times < time[-1]]
    words = []
    for instant in word_times:
        levels = [eye.sample(time, data[f"v(dout{bit})"], [instant])[0] for bit in range(8)]
        words.append(sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2))
    received = bitcheck.serialise_words(words, 8)
    try:
        comparison = bitcheck.compare(received, sent, max_latency=len(sent), min_compared=254)
    except bitcheck.BitsError as error:
        raise LaneError(f"bit comparison: {error}") from error

    # CTLE output at the slicers' own sampling instants
    ctle = data["v(xlane.ctlep)"] - data["v(xlane.ctlen)"]
    edges = np.sort(np.concatenate([crossings(time, data["v(xlane.ck0)"], vdd / 2),
                                    crossings(time, data["v(xlane.ck180)"], vdd / 2)]))
    instants = edges + blocks.aperture
    index = np.rint((instants - first - choice.instant) / UI).astype(int)
    span = np.arange(SETTLE_BITS - 1, SETTLE_BITS + COMPARE_BITS)
    keep = (index >= span[0]) & (index <= span[-1])
    instants, index = instants[keep], index[keep]
    if not np.array_equal(index, span):
        raise LaneError("the slicers' clock edges do not fall once in every UI of the compared window")
    sampled = float(np.mean(instants - (first + index * UI)))
    try:
        inner = eye.inner_eye(eye.sample(time, ctle, instants), sent[span], choice.threshold_up, choice.threshold_lo)
        width = eye.eye_width(time, ctle, first + span[0] * UI + sampled, UI, sent[span],
                              choice.threshold_up, choice.threshold_lo)
    except eye.EyeError as error:
        raise LaneError(f"eye: {error}") from error

    (bench.folder / "lane_eye.json").write_text(json.dumps({
        "ui": UI, "first_bit": first, "sampled_instant": sampled, "bits": [int(bit) for bit in sent],
        "settle_bits": SETTLE_BITS, "compare_bits": COMPARE_BITS,
        "threshold_up": choice.threshold_up, "threshold_lo": choice.threshold_lo, "corner": bench.corner.name,
        "view": bench.view}))

    start, end = first + SETTLE_BITS * UI, first + (SETTLE_BITS + COMPARE_BITS) * UI
    try:
        energy_pj = energy.energy_per_bit(time, -data["i(vdd)"], vdd, start, end, 1 / UI)
    except energy.EnergyError as error:
        raise LaneError(f"energy: {error}") from error
    pad_offset = eye.mean_over(time, data["v(padp)"] - data["v(padn)"], start + choice.instant, end + choice.instant)
    return LaneResult(comparison, inner, width, energy_pj, pad_offset, sampled)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("stage", choices=("model", "lane"))
    parser.add_argument("--corner", help="corner when signoff does not set one (default tt)")
    parser.add_argument("--behavioural", default="", metavar="BLOCKS",
                        help=f"comma-separated blocks to run as behavioural views ({', '.join(cornerlib.BLOCKS)}, or all)")
    args = parser.parse_args(argv)
    behavioural = tuple(cornerlib.BLOCKS) if args.behavioural == "all" else \
        tuple(block for block in args.behavioural.split(",") if block)
    try:
        bench = setup(args.stage, args.corner, behavioural)
        blocks = behavioural_blocks(bench) if "dfe" in behavioural else transistor_blocks(bench)
        time, response = pulse_response(bench)
        try:
            choice = lanemodel.choose(time, response, blocks, UI)
        except (lanemodel.ModelError, eye.EyeError) as error:
            raise LaneError(f"model: {error}") from error
        print(lanemodel.report(choice, blocks), flush=True)
        if args.stage == "model":
            return
        result = run_lane(bench, choice, blocks)
        error_pct = 100 * abs(choice.model_eye - result.inner.height) / max(abs(result.inner.height), 1e-6)
        for name, value in (
                ("bit_errors", result.comparison.errors),
                ("bits_compared", result.comparison.compared),
                ("latency_bits", result.comparison.latency),
                ("inner_eye_mv", f"{result.inner.height * 1e3:.2f}"),
                ("eye_width_ui", f"{result.width:.3f}"),
                ("energy_pj_per_bit", f"{result.energy_pj:.4f}"),
                ("sampled_instant_ps", f"{result.sampled_instant * 1e12:.2f}"),
                ("chosen_instant_ps", f"{choice.instant * 1e12:.2f}"),
                ("sampling_error_ps", f"{abs(result.sampled_instant - choice.instant) * 1e12:.2f}"),
                ("pad_offset_mv", f"{abs(result.pad_offset) * 1e3:.3f}"),
                ("model_eye_error_pct", f"{error_pct:.2f}")):
            print(f"{name} = {value}")
    except LaneError as error:
        sys.exit(f"lane: {error}")


if __name__ == "__main__":
    main()
