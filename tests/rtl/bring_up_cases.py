# ----------------------------------------------------------------------
# bring_up_cases.py   Bring-up of rx_logic on a small lane
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import Timer

from drivers import linear_case, started_bench
from logic_lane import ADAPT_LIMIT, DATA_LIVE, FREEZE, LIVE_LIMIT, PRBS_ERRORS, PS, SLICERS, bring_up, scaled_case
from logic_results import raised

NOISE   = 0.0015
OFFSETS = {"even_up": 0.012, "even_lo": -0.020, "odd_up": 0.030, "odd_lo": -0.005, "err": 0.010}

# A bring-up still running after 24 us fails
LIMIT_CLOCKS = 12_000


async def bring_up_on(dut, case, offsets=None, seed=1, control=DATA_LIVE | FREEZE, limits=(), far_end=True):
    """Far end and limits set, then start with `control` and wait for READY or FAILED."""
    bench = await started_bench(dut, case, offsets, seed)
    if far_end:
        bench.model.set_far_end(bench.now_ps * PS, "prbs7")
    for address, value in limits:
        await bench.apb.write(address, value)

    outcome = await bring_up(bench, control=control, data_after=None, live_after=None, limit=LIMIT_CLOCKS)
    status = outcome["status"]
    assert outcome["ended"], f"bring-up neither ready nor failed, state {status['state']}, flags {raised(status)}"
    return bench, outcome


def assert_failed(outcome, flag):
    """FAILED with exactly `flag` raised, and no training figure."""
    status = outcome["status"]
    assert (status["state"], raised(status)) == ("FAILED", [flag]), status
    assert outcome["train_clocks"] == 0


@cocotb.test()
async def trains_to_the_equilibrium(dut):
    bench, outcome = await bring_up_on(dut, linear_case(NOISE), OFFSETS, seed=2)
    status = outcome["status"]
    assert (status["state"], status["ready"], raised(status)) == ("READY", True, []), status
    assert status["prbs_lock"]

    # each trim within one code of its trip
    codes = outcome["codes"]
    best = bench.model.best_codes()
    for slicer in SLICERS:
        assert abs(codes[slicer] - best[slicer]) <= 1.0, (slicer, codes[slicer], best[slicer])

    # dLev + h1 and dLev - h1 reach the medians of their conditions, on the error trim found
    dlev_best = best["dlev"] + best["err"] - codes["err"]
    assert abs(codes["dlev"] - dlev_best) <= 1.0, (codes["dlev"], dlev_best)
    assert abs(codes["h1"] - best["h1"]) <= 1.0, (codes["h1"], best["h1"])

    train_clocks = outcome["train_clocks"]
    dut._log.info(f"trims {[codes[slicer] for slicer in SLICERS]}, h1 {codes['h1']}, dLev {codes['dlev']}, "
                  f"equilibrium h1 {best['h1']:.2f}, dLev {dlev_best:.2f}, {train_clocks} word clocks "
                  f"from start to ready")
    assert 1000 < train_clocks < 8000

    await bench.apb.write(PRBS_ERRORS, 0)
    await Timer(2, unit="us")
    assert await bench.apb.read(PRBS_ERRORS) == 0


@cocotb.test()
async def unforceable_phase_sets_its_force_flag(dut):
    _, outcome = await bring_up_on(dut, linear_case(NOISE), {"odd_lo": 0.160}, seed=3)
    assert_failed(outcome, "force_odd")


@cocotb.test()
async def offset_beyond_reach_times_out(dut):
    _, outcome = await bring_up_on(dut, linear_case(NOISE), {"even_lo": -0.170}, seed=4)
    assert_failed(outcome, "cal_timeout_even_lo")


@cocotb.test()
async def no_data_live_times_out(dut):
    _, outcome = await bring_up_on(dut, linear_case(NOISE), seed=5, control=FREEZE, limits=[(LIVE_LIMIT, 300)])
    assert_failed(outcome, "live_timeout")


@cocotb.test()
async def quiet_far_end_never_converges(dut):
    _, outcome = await bring_up_on(dut, linear_case(NOISE), seed=6, far_end=False, limits=[(ADAPT_LIMIT, 3000)])
    assert_failed(outcome, "adapt_timeout")
    assert abs(outcome["codes"]["dlev"]) < 16


@cocotb.test()
async def error_threshold_beyond_reach_saturates(dut):
    _, outcome = await bring_up_on(dut, scaled_case(linear_case(NOISE), 2.6), seed=7)
    assert_failed(outcome, "saturation")
