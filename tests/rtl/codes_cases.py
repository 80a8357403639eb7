# ----------------------------------------------------------------------
# codes_cases.py   Sums, saturation, forcing and discard of rx_codes
# ----------------------------------------------------------------------

import random

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge

from drivers import release_reset, samples

TRIMS = ("trim_even_up", "trim_even_lo", "trim_odd_up", "trim_odd_lo", "trim_err")
CODES = ("code_even_up", "code_even_lo", "code_odd_up", "code_odd_lo", "code_err")


def clamp(value, limit):
    return max(-limit, min(limit, value))


def sign_magnitude(value, bits):
    return (1 << (bits - 1)) | -value if value < 0 else value


def expected(trims, h1, dlev, minus, calibrating=False):
    """Codes and saturation flags as the lane's ports take them."""
    if calibrating:
        h1 = dlev = 0
    sums = [trims[0] + h1, trims[1] - h1, trims[2] + h1, trims[3] - h1,
            trims[4] + dlev + (-h1 if minus else h1)]
    limits = [63, 63, 63, 63, 127]
    codes = [sign_magnitude(clamp(total, limit), 8 if limit == 127 else 7) for total, limit in zip(sums, limits)]
    flags = sum(1 << index for index, (total, limit) in enumerate(zip(sums, limits)) if abs(total) > limit)
    return codes, flags


async def start(dut, discard=12):
    for name in TRIMS:
        getattr(dut, name).value = 0
    dut.h1.value = 0
    dut.dlev.value = 0
    dut.epoch_minus.value = 0
    dut.calibrating.value = 0
    dut.force_even.value = 0
    dut.force_odd.value = 0
    dut.force_ones.value = 0
    dut.restart.value = 0
    dut.discard.value = discard
    dut.rst_n.value = 0
    await release_reset(dut)


async def apply(dut, trims, h1, dlev, minus, calibrating=False):
    for name, value in zip(TRIMS, trims):
        getattr(dut, name).value = value & 0xFF
    dut.h1.value = h1 & 0xFF
    dut.dlev.value = dlev & 0xFF
    dut.epoch_minus.value = int(minus)
    dut.calibrating.value = int(calibrating)
    await FallingEdge(dut.clk)
    return [int(getattr(dut, name).value) for name in CODES], int(dut.saturation.value)


@cocotb.test()
async def sums_and_sign_magnitude(dut):
    await start(dut)
    vectors = [
        ((0, 0, 0, 0, 0), 0, 0, False),
        ((5, -7, 12, -1, 30), 9, 40, False),
        ((5, -7, 12, -1, 30), 9, 40, True),
        ((-20, 20, -3, 3, -50), -11, 60, False),
        ((-20, 20, -3, 3, -50), -11, 60, True),
        ((63, -63, 0, 0, 127), 0, 0, False),
    ]
    generator = random.Random(3)
    for _ in range(40):
        trims = tuple(generator.randint(-40, 40) for _ in range(4)) + (generator.randint(-60, 60),)
        vectors.append((trims, generator.randint(-30, 30), generator.randint(-40, 80), generator.random() < 0.5))
    for trims, h1, dlev, minus in vectors:
        codes, flags = await apply(dut, trims, h1, dlev, minus)
        assert (codes, flags) == expected(trims, h1, dlev, minus), (trims, h1, dlev, minus)


@cocotb.test()
async def saturation_each_way(dut):
    await start(dut)
    cases = [
        ((60, 0, 0, 0, 0), 4, 0, False, 0b00001, [63, 0x44, 4, 0x44, 4]),
        ((0, -60, 0, 0, 0), 4, 0, False, 0b00010, [4, 0x7F, 4, 0x44, 4]),
        ((0, 0, -60, 0, 0), -4, 0, False, 0b00100, [0x44, 4, 0x7F, 4, 0x84]),
        ((0, 0, 0, 60, 0), -4, 0, False, 0b01000, [0x44, 4, 0x44, 63, 0x84]),
        ((0, 0, 0, 0, 120), 5, 5, False, 0b10000, [5, 0x45, 5, 0x45, 127]),
        ((0, 0, 0, 0, -120), 5, -5, True, 0b10000, [5, 0x45, 5, 0x45, 0xFF]),
        ((0, 0, 0, 0, 120), 5, 5, True, 0b00000, [5, 0x45, 5, 0x45, 120]),
    ]
    for trims, h1, dlev, minus, flags_expected, codes_expected in cases:
        codes, flags = await apply(dut, trims, h1, dlev, minus)
        assert flags == flags_expected, (trims, h1, dlev, minus)
        assert codes == codes_expected, (trims, h1, dlev, minus)


@cocotb.test()
async def calibration_sees_trims_alone(dut):
    await start(dut)
    trims = (7, -9, 11, -13, -40)
    codes, flags = await apply(dut, trims, 20, 70, False, calibrating=True)
    assert (codes, flags) == ([7, 0x49, 11, 0x4D, 0xA8], 0)
    codes, _ = await apply(dut, trims, 20, 70, False)
    assert codes == [27, 0x5D, 31, 0x61, 50]


@cocotb.test()
async def forcing_a_phase(dut):
    await start(dut)
    trims = (7, -9, 11, -13, -40)
    for even, odd, ones, expected_codes in [
        (0, 1, 1, [7, 0x49, 0x7F, 0x7F, 0xA8]),
        (0, 1, 0, [7, 0x49, 63, 63, 0xA8]),
        (1, 0, 1, [0x7F, 0x7F, 11, 0x4D, 0xA8]),
        (1, 0, 0, [63, 63, 11, 0x4D, 0xA8]),
        (0, 0, 1, [7, 0x49, 11, 0x4D, 0xA8]),
    ]:
        dut.force_even.value, dut.force_odd.value, dut.force_ones.value = even, odd, ones
        codes, _ = await apply(dut, trims, 0, 0, False, calibrating=True)
        assert codes == expected_codes, (even, odd, ones)


async def settled_run(dut, cycles):
    """settled in each of the next cycles, read before each rising edge."""
    return await samples(dut.settled, FallingEdge(dut.clk), cycles)


@cocotb.test()
async def discard_after_change(dut):
    for discard in (12, 3):
        await start(dut, discard)
        await ClockCycles(dut.clk, discard + 2)
        await FallingEdge(dut.clk)
        assert int(dut.settled.value) == 1

        # The outputs change on the next edge, and the count starts there:
        # that cycle and the next DISCARD are dropped.
        dut.trim_odd_up.value = 1
        states = await settled_run(dut, discard + 4)
        assert int(dut.code_odd_up.value) == 1
        assert states == [0] * (discard + 1) + [1] * 3

        dut.restart.value = 1
        await FallingEdge(dut.clk)
        dut.restart.value = 0
        assert await settled_run(dut, discard + 2) == [0] * discard + [1] * 2

        # A change that leaves every code as it was drops nothing
        dut.h1.value = 0
        dut.epoch_minus.value = 1
        assert await settled_run(dut, 3) == [1, 1, 1]
