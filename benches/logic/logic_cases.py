# ----------------------------------------------------------------------
# logic_cases.py   Self-checking cases of rx_logic on the lane model
# ----------------------------------------------------------------------

import os
import pathlib

import cocotb

from logic_lane import (ADAPT_LIMIT, CAL_LIMIT, CHECK_LIMIT, CTRL, DISCARD, DLEV_MIN, FREEZE, H1_DLEV, LIVE_LIMIT,
                        LOOPBACK, MINUS_FIRST, OVERRIDE, PLANTED, PRBS31, PRBS_ERRORS, PS, SLICERS, START,
                        STATUS, TRAIN_CLOCKS, TRIMS, Bench, LaneModel, bring_up, err_threshold,
                        factor_for_error_code, level_one, load_case, scaled_case)
from logic_results import raised, to_twos_complement, verdict, write_result

SYNTHETIC        = "lane_synthetic"
SEED             = 1
DELAY_SEED       = 2
TRAINING_LIMIT   = 50_000
BEYOND_REACH     = 0.200          # volts, past the data DAC's reach
TOP_CODE         = 120
BEYOND_CODE      = 135
FROZEN_CLOCKS    = 1000
LATE_CLOCKS      = 5000
LIVE_LIMIT_SHORT = 2000
PRBS_CLOCKS      = 500
LOCK_CLOCKS      = 400
FLOOD_ERRORS     = 70_000
COUNT_LIMIT      = 65535

# Reset values from the register table of the logic's design note
RESET_VALUES = {CTRL: 0, STATUS: 0, CAL_LIMIT: 4096, ADAPT_LIMIT: 32768, H1_DLEV: 0, **{TRIMS[s]: 0 for s in SLICERS},
                PRBS_ERRORS: 0, TRAIN_CLOCKS: 0, LIVE_LIMIT: 16384, DISCARD: 12, DLEV_MIN: 16, CHECK_LIMIT: 1024}

# Read-write fields other than CTRL's and the codes'
RW_MASKS = {CAL_LIMIT: 0xFFFF, ADAPT_LIMIT: 0xFFFF, LIVE_LIMIT: 0xFFFF, CHECK_LIMIT: 0xFFFF,
            DISCARD: 0xFF, DLEV_MIN: 0xFF}
CTRL_FIELDS = 0x7E
UNMAPPED    = range(0x40, 0x100, 4)


def corners():
    names = os.environ.get("LOGIC_CORNERS", "")
    if not names:
        raise RuntimeError("LOGIC_CORNERS names no corner case")
    return tuple(names.split(","))


CORNERS = corners()


def results_folder():
    folder = os.environ.get("LOGIC_RESULTS")
    if not folder:
        raise RuntimeError("LOGIC_RESULTS names no folder for the case results")
    return pathlib.Path(folder)


def record(name, figures, misses):
    write_result(results_folder(), verdict(name, figures, misses))


def versus(code, best):
    return f"{code} (best {best:.2f})"


def check_codes(outcome, best, names, misses):
    for name in names:
        code = outcome["codes"][name]
        if abs(code - best[name]) > 1:
            misses.append(f"{name} {code} is more than one code from the best {best[name]:.2f}")


def check_levels(outcome, ranges, misses):
    """Both error thresholds within one code of their equilibrium ranges."""
    codes = outcome["codes"]
    thresholds = {"above": codes["err"] + codes["dlev"] + codes["h1"],
                  "below": codes["err"] + codes["dlev"] - codes["h1"]}
    for name, code in thresholds.items():
        low, high = ranges[name]
        if not low - 1 <= code <= high + 1:
            misses.append(f"error threshold {name} at code {code} is more than one code outside "
                          f"its equilibrium range {low:.2f} to {high:.2f}")


def check_end(outcome, state, flags, misses):
    """The bring-up ended in `state` with exactly `flags` raised."""
    status = outcome["status"]
    if not outcome["ended"]:
        misses.append(f"no end after {outcome['clocks']} word clocks, state {status['state']}")
    elif status["state"] != state:
        misses.append(f"state {status['state']}, not {state}")
    if status["ready"] != (state == "READY"):
        misses.append(f"ready is {status['ready']} in {status['state']}")
    if raised(status) != list(flags):
        misses.append(f"flags {','.join(raised(status)) or 'none'}, not {','.join(flags) or 'none'}")


def end_figures(outcome):
    return {"state": outcome["status"]["state"], "flags": raised(outcome["status"]) or "none"}


def trained_figures(outcome, best):
    trims = {slicer: abs(outcome["codes"][slicer] - best[slicer]) for slicer in SLICERS}
    worst = max(trims, key=trims.get)
    return {**end_figures(outcome), "train_clocks": outcome["train_clocks"],
            "h1": versus(outcome["codes"]["h1"], best["h1"]),
            "dlev": versus(outcome["codes"]["dlev"], best["dlev"]),
            "error ranges": ", ".join(f"{name} {low:.1f} to {high:.1f}"
                                      for name, (low, high) in outcome["ranges"].items()),
            "worst trim error": f"{trims[worst]:.2f} ({worst})"}


# ----------------------------------------------------------------------
# 1 Bring-up at each corner
# ----------------------------------------------------------------------

async def trained_run(dut, case, seed, control=0, offsets=PLANTED, **timing):
    model = LaneModel(case, offsets=offsets, seed=seed)
    best = model.best_codes()
    bench = Bench(dut, model)
    await bench.start()
    outcome = await bring_up(bench, control=control | FREEZE, **timing)
    outcome["discard"] = await bench.apb.read(DISCARD)
    misses = []
    check_end(outcome, "READY", [], misses)
    outcome["ranges"] = model.error_ranges()
    check_levels(outcome, outcome["ranges"], misses)
    return outcome, best, misses


async def bringup(dut, corner):
    name = f"bringup_{corner}"
    outcome, best, misses = await trained_run(dut, load_case(f"lane_{corner}"), SEED)
    check_codes(outcome, best, SLICERS, misses)
    if not 0 < outcome["train_clocks"] < TRAINING_LIMIT:
        misses.append(f"TRAIN_CLOCKS reads {outcome['train_clocks']}, not a count from 1 to {TRAINING_LIMIT - 1}")
    record(name, trained_figures(outcome, best), misses)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def bringup_corner(dut, corner):
    await bringup(dut, corner)


# ----------------------------------------------------------------------
# 2 and 3 Offsets beyond reach
# ----------------------------------------------------------------------

async def unreachable(dut, name, slicer, flag):
    model = LaneModel(load_case(SYNTHETIC), offsets={**PLANTED, slicer: BEYOND_REACH}, seed=SEED)
    bench = Bench(dut, model)
    await bench.start()
    outcome = await bring_up(bench)
    misses = []
    check_end(outcome, "FAILED", [flag], misses)
    record(name, {**end_figures(outcome), "offset": f"{slicer} {BEYOND_REACH * 1e3:+.0f} mV",
                  "clocks": outcome["clocks"]}, misses)


@cocotb.test()
async def cal_out_of_reach(dut):
    # even_up is trimmed first, while the odd phase is forced
    await unreachable(dut, "cal_out_of_reach", "even_up", "cal_timeout_even_up")


@cocotb.test()
async def force_out_of_reach(dut):
    # odd_lo cannot be forced to ones while even_up is trimmed
    await unreachable(dut, "force_out_of_reach", "odd_lo", "force_odd")


# ----------------------------------------------------------------------
# 4 Error slicer near and beyond its reach
# ----------------------------------------------------------------------

@cocotb.test()
async def err_reach_top(dut):
    base = load_case(SYNTHETIC)
    factor = factor_for_error_code(base, PLANTED, TOP_CODE)
    outcome, best, misses = await trained_run(dut, scaled_case(base, factor), SEED)
    check_codes(outcome, best, SLICERS, misses)
    error_code = outcome["codes"]["err"] + outcome["codes"]["dlev"] + outcome["codes"]["h1"]
    record("err_reach_top", {**trained_figures(outcome, best), "cursor scale": factor,
                             "plus epoch error code": versus(error_code, best["err"] + best["dlev"] + best["h1"])},
           misses)


@cocotb.test()
async def err_reach_beyond(dut):
    base = load_case(SYNTHETIC)
    factor = factor_for_error_code(base, PLANTED, BEYOND_CODE)
    case = scaled_case(base, factor)
    model = LaneModel(case, offsets=PLANTED, seed=SEED)

    # The + epoch code lies past the DAC, so h1 is carried on from its top segment
    level_zero = level_one(case) - 2 * case.h1
    below = case.err_dac.code_at(level_zero - PLANTED["err"])
    best_h1 = (BEYOND_CODE - below) / 2
    top_threshold = err_threshold(case, BEYOND_CODE)

    bench = Bench(dut, model)
    await bench.start()
    outcome = await bring_up(bench)
    misses = []
    check_end(outcome, "FAILED", ["saturation"], misses)

    changes = bench.lane.code_changes
    outputs = dict(bench.lane.codes)
    await bench.clocks(FROZEN_CLOCKS)
    later = await bench.registers()
    if bench.lane.code_changes != changes or bench.lane.codes != outputs:
        misses.append(f"the code outputs changed in the {FROZEN_CLOCKS} word clocks after the end")
    if later != outcome["codes"]:
        misses.append(f"h1, dLev or a trim changed in the {FROZEN_CLOCKS} word clocks after the end")
    h1 = outcome["codes"]["h1"]
    if abs(h1) > abs(best_h1) + 1:
        misses.append(f"h1 ran away to {h1}, against a best of {best_h1:.2f}")
    record("err_reach_beyond", {**end_figures(outcome), "cursor scale": factor,
                                "h1": versus(h1, best_h1), "dlev": outcome["codes"]["dlev"],
                                "error code": outputs["err"], "needed threshold mV": top_threshold * 1e3,
                                "frozen clocks": FROZEN_CLOCKS}, misses)


# ----------------------------------------------------------------------
# 5 Far end late, quiet or absent
# ----------------------------------------------------------------------

@cocotb.test()
async def late_far_end(dut):
    outcome, best, misses = await trained_run(dut, load_case(SYNTHETIC), SEED,
                                             data_after=LATE_CLOCKS, live_after=LATE_CLOCKS)
    record("late_far_end", {**trained_figures(outcome, best), "late clocks": LATE_CLOCKS}, misses)


@cocotb.test()
async def quiet_far_end(dut):
    outcome, best, misses = await trained_run(dut, load_case(SYNTHETIC), SEED,
                                             data_after=LATE_CLOCKS, live_after=0)
    record("quiet_far_end", {**trained_figures(outcome, best), "quiet clocks": LATE_CLOCKS}, misses)


@cocotb.test()
async def no_far_end(dut):
    model = LaneModel(load_case(SYNTHETIC), offsets=PLANTED, seed=SEED)
    bench = Bench(dut, model)
    await bench.start()
    await bench.apb.write(LIVE_LIMIT, LIVE_LIMIT_SHORT)
    outcome = await bring_up(bench, data_after=None, live_after=None)
    misses = []
    check_end(outcome, "FAILED", ["live_timeout"], misses)
    record("no_far_end", {**end_figures(outcome), "live limit": LIVE_LIMIT_SHORT, "clocks": outcome["clocks"]},
           misses)


# ----------------------------------------------------------------------
# 6 Code-change delay in both epoch orders
# ----------------------------------------------------------------------

async def code_delay(dut, corner, minus_first):
    name = f"code_delay_{corner}_{'minus' if minus_first else 'plus'}_first"
    case = load_case(f"lane_{corner}")
    control = MINUS_FIRST if minus_first else 0
    outcome, best, misses = await trained_run(dut, case, DELAY_SEED, control=control)
    figures = {**end_figures(outcome), "h1": versus(outcome["codes"]["h1"], best["h1"]),
               "dlev": versus(outcome["codes"]["dlev"], best["dlev"]),
               "settle ns": case.settle_s * 1e9, "latency ns": case.deser_latency_s * 1e9,
               "discard": outcome["discard"]}
    record(name, figures, misses)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, minus_first=(False, True))
async def code_delay_corner(dut, corner, minus_first):
    await code_delay(dut, corner, minus_first)


# ----------------------------------------------------------------------
# 7 PRBS generator, checker and error count
# ----------------------------------------------------------------------

async def wait_lock(bench, misses, what):
    """Poll STATUS until the checker locks; False after LOCK_CLOCKS."""
    begin = bench.now_ps
    while (bench.now_ps - begin) * PS < LOCK_CLOCKS * 2e-9:
        if (await bench.status())["prbs_lock"]:
            return True
    misses.append(f"{what}: no PRBS lock in {LOCK_CLOCKS} word clocks")
    return False


@cocotb.test()
async def prbs_loopback(dut):
    bench = Bench(dut, LaneModel(load_case(SYNTHETIC), seed=SEED))
    await bench.start()
    misses, figures = [], {}
    for pattern, bits in (("prbs7", 0), ("prbs31", PRBS31)):
        await bench.control_write(LOOPBACK | bits)
        if not await wait_lock(bench, misses, pattern):
            continue
        await bench.clocks(PRBS_CLOCKS)
        errors = await bench.apb.read(PRBS_ERRORS)
        locked = (await bench.status())["prbs_lock"]
        figures[f"{pattern} errors"] = errors
        if errors:
            misses.append(f"{pattern}: {errors} errors counted in loopback")
        if not locked:
            misses.append(f"{pattern}: lock lost in loopback")
    figures["clocks each"] = PRBS_CLOCKS
    record("prbs_loopback", figures, misses)


# Deserialiser words after the start of planting, and the dout bits inverted
PLANTED_FLIPS = ((0, 0x01), (12, 0x80), (25, 0x24), (40, 0xFF), (52, 0x10), (61, 0x03), (77, 0x5A), (90, 0x40))


async def planted_count(bench, pattern, misses, figures):
    """Plant PLANTED_FLIPS once the checker has locked and compare the count."""
    if not await wait_lock(bench, misses, pattern):
        return
    await bench.apb.write(PRBS_ERRORS, 0)
    before = await bench.apb.read(PRBS_ERRORS)
    planted = bench.lane.planted_errors
    first = bench.lane.words + 8
    for offset, mask in PLANTED_FLIPS:
        bench.lane.flip(first + offset, mask)
    await bench.clocks(PRBS_CLOCKS)
    planted = bench.lane.planted_errors - planted
    errors = await bench.apb.read(PRBS_ERRORS)
    figures[f"{pattern} planted"] = planted
    figures[f"{pattern} counted"] = errors
    if before:
        misses.append(f"{pattern}: the count read {before} just after a clear")
    if errors != planted:
        misses.append(f"{pattern}: {errors} errors counted against {planted} planted")


@cocotb.test()
async def prbs_count(dut):
    model = LaneModel(load_case(SYNTHETIC), offsets=PLANTED, seed=SEED)
    best = model.best_codes()
    codes = {name: round(value) for name, value in best.items()}
    bench = Bench(dut, model)
    await bench.start()
    await bench.override(codes)
    misses, figures = [], {"codes": ",".join(str(codes[name]) for name in (*SLICERS, "h1", "dlev"))}

    model.set_far_end(bench.now_ps * PS, "prbs7")
    await planted_count(bench, "prbs7", misses, figures)

    await bench.control_write(bench.control | PRBS31)
    model.set_far_end(bench.now_ps * PS, "prbs31")
    await planted_count(bench, "prbs31", misses, figures)

    # Flood in runs of 16 deserialiser words with 8 clean ones after each,
    # so that no run of eight wrong 32-bit words can cost the lock.
    first = bench.lane.words + 8
    words = 0
    while 8 * (words // 24 * 16 + min(words % 24, 16)) < FLOOD_ERRORS:
        if words % 24 < 16:
            bench.lane.flip(first + words, 0xFF)
        words += 1
    await bench.clocks(words // 4 + PRBS_CLOCKS)
    flooded = await bench.apb.read(PRBS_ERRORS)
    await bench.apb.write(PRBS_ERRORS, 0)
    cleared = await bench.apb.read(PRBS_ERRORS)
    figures["flood planted"] = FLOOD_ERRORS
    figures["flood counted"] = flooded
    figures["after clear"] = cleared
    if flooded != COUNT_LIMIT:
        misses.append(f"a flood of {FLOOD_ERRORS} errors counted {flooded}, not {COUNT_LIMIT}")
    if cleared:
        misses.append(f"the count read {cleared} after a write")
    record("prbs_count", figures, misses)


# ----------------------------------------------------------------------
# 8 Registers and code override
# ----------------------------------------------------------------------

async def read_all(bench):
    return {address: await bench.apb.read(address) for address in RESET_VALUES}


@cocotb.test()
async def registers(dut):
    bench = Bench(dut, LaneModel(load_case(SYNTHETIC), seed=SEED))
    await bench.start()
    misses = []

    # reset values
    values = await read_all(bench)
    wrong = [f"{address:#04x} reads {value:#x}, not {RESET_VALUES[address]:#x}"
             for address, value in values.items() if value != RESET_VALUES[address]]
    misses += [f"reset {text}" for text in wrong]

    # read-write fields
    checked = 0
    for address, mask in RW_MASKS.items():
        for pattern in (0x5A5A_A5A5, 0xA5A5_5A5A):
            await bench.apb.write(address, pattern)
            value = await bench.apb.read(address)
            checked += 1
            if value != pattern & mask:
                misses.append(f"{address:#04x} reads {value:#x} after {pattern:#x}, not {pattern & mask:#x}")
        await bench.apb.write(address, RESET_VALUES[address])
    for pattern in (0x2A, 0x54, CTRL_FIELDS, 0):
        await bench.apb.write(CTRL, pattern)
        value = await bench.apb.read(CTRL)
        checked += 1
        if value != pattern:
            misses.append(f"CTRL reads {value:#x} after {pattern:#x}")

    # read-only fields and unmapped addresses
    for address in (STATUS, TRAIN_CLOCKS, PRBS_ERRORS):
        await bench.apb.write(address, 0xFFFF_FFFF)
    for address in UNMAPPED:
        await bench.apb.write(address, 0xFFFF_FFFF)
        value = await bench.apb.read(address)
        if value:
            misses.append(f"unmapped {address:#04x} reads {value:#x}")
    values = await read_all(bench)
    misses += [f"after writes to read-only and unmapped addresses {text}"
               for text in (f"{address:#04x} reads {value:#x}, not {RESET_VALUES[address]:#x}"
                            for address, value in values.items() if value != RESET_VALUES[address])]

    # start reads 0, and STATUS keeps CAL through writes
    await bench.apb.write(CTRL, START)
    control = await bench.apb.read(CTRL)
    if control != 0:
        misses.append(f"CTRL reads {control:#x} after a start")
    for pattern in (0, 0xFFFF_FFFF):
        await bench.apb.write(STATUS, pattern)
        status = await bench.status()
        if status["state"] != "CAL" or raised(status):
            misses.append(f"STATUS reads {status['state']} with flags {raised(status) or 'none'} "
                          f"after a start and a write of {pattern:#x}")

    record("registers", {"registers": len(RESET_VALUES), "fields written": checked,
                         "unmapped read": len(UNMAPPED)}, misses)


OVERRIDE_SETS = (
    {"h1": 5, "dlev": 40, "even_up": 3, "even_lo": -4, "odd_up": 7, "odd_lo": -2, "err": 10},
    {"h1": -12, "dlev": 90, "even_up": -30, "even_lo": 25, "odd_up": 0, "odd_lo": -51, "err": -20},
)
IGNORED_SET = {"h1": 9, "dlev": 33, "even_up": -8, "even_lo": 14, "odd_up": -1, "odd_lo": 6, "err": 21}


def expected_outputs(codes):
    """Code outputs for the registers, and both error codes (+ and - epoch)."""
    h1 = codes["h1"]
    return ({"even_up": codes["even_up"] + h1, "even_lo": codes["even_lo"] - h1,
             "odd_up": codes["odd_up"] + h1, "odd_lo": codes["odd_lo"] - h1},
            {codes["err"] + codes["dlev"] + h1, codes["err"] + codes["dlev"] - h1})


async def write_codes(bench, codes):
    await bench.apb.write(H1_DLEV, to_twos_complement(codes["dlev"], 8) << 16 | to_twos_complement(codes["h1"], 8))
    for slicer, address in TRIMS.items():
        await bench.apb.write(address, to_twos_complement(codes[slicer], 8))


def compare_outputs(bench, codes, misses, what):
    data, errors = expected_outputs(codes)
    seen = bench.lane.codes
    for slicer, code in data.items():
        if seen[slicer] != code:
            misses.append(f"{what}: code_{slicer} is {seen[slicer]}, not {code}")
    if seen["err"] not in errors:
        misses.append(f"{what}: code_err is {seen['err']}, not {' or '.join(map(str, sorted(errors)))}")


@cocotb.test()
async def code_override(dut):
    bench = Bench(dut, LaneModel(load_case(SYNTHETIC), seed=SEED))
    await bench.start()
    misses = []

    await bench.control_write(OVERRIDE)
    for index, codes in enumerate(OVERRIDE_SETS):
        await write_codes(bench, codes)
        await bench.clocks(4)
        if (read := await bench.registers()) != codes:
            misses.append(f"set {index + 1}: registers read {read}")
        compare_outputs(bench, codes, misses, f"set {index + 1}")

    await bench.control_write(0)
    await write_codes(bench, IGNORED_SET)
    await bench.clocks(4)
    if (read := await bench.registers()) != OVERRIDE_SETS[-1]:
        misses.append(f"without override the registers read {read}")
    compare_outputs(bench, OVERRIDE_SETS[-1], misses, "without override")

    record("code_override", {"sets": len(OVERRIDE_SETS), "outputs": ",".join(
        str(bench.lane.codes[slicer]) for slicer in SLICERS)}, misses)
