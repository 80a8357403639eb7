# ----------------------------------------------------------------------
# prbs_cases.py   rx_prbs_gen against kiebitz.prbs
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from drivers import release_reset, samples
from kiebitz.prbs import prbs7, prbs31

WORDS = 12


def words_of(bits):
    return [sum(int(bit) << index for index, bit in enumerate(bits[32 * word:32 * word + 32]))
            for word in range(len(bits) // 32)]


async def start(dut, prbs31_mode=0):
    dut.rst_n.value = 0
    dut.prbs31.value = prbs31_mode
    await release_reset(dut)


async def collect(dut, count):
    return await samples(dut.data, RisingEdge(dut.clk), count)


@cocotb.test()
async def prbs7_from_reset(dut):
    await start(dut)
    assert await collect(dut, WORDS) == words_of(prbs7(32 * WORDS))


@cocotb.test()
async def prbs31_after_switch_and_back(dut):
    await start(dut)
    await FallingEdge(dut.clk)
    dut.prbs31.value = 1
    await RisingEdge(dut.clk)
    assert await collect(dut, WORDS) == words_of(prbs31(32 * WORDS))

    await FallingEdge(dut.clk)
    dut.prbs31.value = 0
    await RisingEdge(dut.clk)
    assert await collect(dut, WORDS) == words_of(prbs7(32 * WORDS))
