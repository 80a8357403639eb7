# ----------------------------------------------------------------------
# regs_cases.py   APB3 registers of rx_logic
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, Timer

from drivers import linear_case, started_bench
from logic_lane import (ADAPT_LIMIT, CAL_LIMIT, CHECK_LIMIT, CTRL, DATA_LIVE, DISCARD, DLEV_MIN, FREEZE, H1_DLEV,
                        LIVE_LIMIT, LOOPBACK, MINUS_FIRST, OVERRIDE, PRBS31, PRBS_ERRORS, PS, SLICERS, START, STATUS,
                        TRAIN_CLOCKS, TRIM0, TRIMS)

RESET_VALUES = {
    CTRL: 0, STATUS: 0, CAL_LIMIT: 4096, ADAPT_LIMIT: 32768, H1_DLEV: 0, **{address: 0 for address in TRIMS.values()},
    PRBS_ERRORS: 0, TRAIN_CLOCKS: 0, LIVE_LIMIT: 16384, DISCARD: 12, DLEV_MIN: 16, CHECK_LIMIT: 1024,
}
UNMAPPED = (0x01, 0x06, 0x40, 0x44, 0x80, 0xFC)
WIDTHS   = {CAL_LIMIT: 16, ADAPT_LIMIT: 16, LIVE_LIMIT: 16, CHECK_LIMIT: 16, DISCARD: 8, DLEV_MIN: 8}


async def start(dut):
    return await started_bench(dut, linear_case(noise=0.0))


@cocotb.test()
async def reset_values_and_unmapped(dut):
    bench = await start(dut)
    apb = bench.apb
    for address, value in RESET_VALUES.items():
        assert await apb.read(address) == value, hex(address)
    for address in UNMAPPED:
        assert await apb.read(address) == 0, hex(address)


@cocotb.test()
async def read_write_fields(dut):
    bench = await start(dut)
    apb = bench.apb
    for address, width in WIDTHS.items():
        for pattern in (0xFFFF_FFFF, 0x1234_5A5A, 0):
            await apb.write(address, pattern)
            assert await apb.read(address) == pattern & ((1 << width) - 1), hex(address)

    # start reads 0, and CTRL keeps no other bits
    await apb.write(CTRL, 0xFFFF_FF80 | PRBS31 | FREEZE | LOOPBACK | DATA_LIVE | MINUS_FIRST)
    assert await apb.read(CTRL) == PRBS31 | FREEZE | LOOPBACK | DATA_LIVE | MINUS_FIRST
    await apb.write(CTRL, 0)

    # read-only registers ignore writes
    for address in (STATUS, TRAIN_CLOCKS):
        await apb.write(address, 0xFFFF_FFFF)
        assert await apb.read(address) == 0, hex(address)


@cocotb.test()
async def codes_only_under_override(dut):
    bench = await start(dut)
    apb = bench.apb
    await apb.write(H1_DLEV, 0x0028_00FB)
    await apb.write(TRIM0, 0x05)
    assert await apb.read(H1_DLEV) == 0
    assert await apb.read(TRIM0) == 0

    await apb.write(CTRL, OVERRIDE)
    await apb.write(H1_DLEV, 0xFF28_FFFB)
    for index, trim in enumerate((5, 0xF9, 12, 0xF0, 0xE2)):
        await apb.write(TRIM0 + 4 * index, 0xFFFF_FF00 | trim)
    assert await apb.read(H1_DLEV) == 0x0028_00FB
    assert [await apb.read(TRIM0 + 4 * index) for index in range(5)] == [5, 0xF9, 12, 0xF0, 0xE2]

    # h1 = -5, dLev = 40, + epoch after reset
    await ClockCycles(dut.clk_word, 2)
    codes = [bench.lane.codes[slicer] for slicer in SLICERS]
    assert codes == [5 - 5, -7 + 5, 12 - 5, -16 + 5, -30 + 40 - 5]

    # a start under override is ignored, so the codes stay
    await apb.write(CTRL, OVERRIDE | START)
    await ClockCycles(dut.clk_word, 4)
    assert (await bench.status())["state"] == "IDLE"
    assert await apb.read(H1_DLEV) == 0x0028_00FB

    await apb.write(CTRL, 0)
    assert await apb.read(H1_DLEV) == 0x0028_00FB


@cocotb.test()
async def error_count_and_clear(dut):
    bench = await start(dut)
    apb = bench.apb

    # eight bits every 0.5 ns: four errors near 0.6 us, one at 1 us
    first = bench.lane.words
    bench.model.set_far_end(bench.now_ps * PS, "prbs7")
    for bit in (9000, 9001, 9600, 10400, 16000):
        bench.lane.flip(first + bit // 8, 1 << bit % 8)

    await Timer(400, unit="ns")
    assert (await bench.status())["prbs_lock"]
    assert await apb.read(PRBS_ERRORS) == 0

    await Timer(400, unit="ns")
    assert await apb.read(PRBS_ERRORS) == 4
    await apb.write(PRBS_ERRORS, 0)
    assert await apb.read(PRBS_ERRORS) == 0
    await Timer(300, unit="ns")
    assert await apb.read(PRBS_ERRORS) == 1
