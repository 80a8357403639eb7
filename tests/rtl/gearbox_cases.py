# ----------------------------------------------------------------------
# gearbox_cases.py   Bit order, alignment and latency of rx_gearbox
# ----------------------------------------------------------------------

import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from logic_lane import CLK2G_PS


async def start(dut):
    dut.rst2g_n.value = 0
    dut.rst_word_n.value = 0
    dut.dout.value = 0
    dut.eout.value = 0
    cocotb.start_soon(Clock(dut.clk2g, CLK2G_PS, unit="ps", impl="gpi").start())
    await ClockCycles(dut.clk2g, 4)
    dut.rst2g_n.value = 1
    await ClockCycles(dut.clk_word, 2)
    dut.rst_word_n.value = 1


async def launch(dut, words, launched):
    """Drive each (dout, eout) on a clk2g falling edge, as the deserialiser does."""
    for dout, eout in words:
        await FallingEdge(dut.clk2g)
        dut.dout.value = dout
        dut.eout.value = eout
        launched.append((get_sim_time("ps"), dout, eout))


@cocotb.test()
async def words_in_time_order(dut):
    """Four deserialiser words make one word, the earliest in bit 0."""
    await start(dut)
    generator = random.Random(7)
    words = []
    for _ in range(160):
        dout = generator.randrange(256)
        eout = sum(((dout >> 2 * i) & 1) << i for i in range(4))
        words.append((dout, eout))
    launched = []
    cocotb.start_soon(launch(dut, words, launched))

    seen = []
    for _ in range(36):
        await RisingEdge(dut.clk_word)
        edge = get_sim_time("ps")
        await ReadOnly()
        seen.append((edge, int(dut.word_data.value), int(dut.word_err.value), int(dut.word_last.value)))

    launched_data = [dout for _, dout, _ in launched]
    matched = 0
    previous_data = None
    previous_first = None
    for edge, data, err, last in seen:
        # error bit i is the sample of data bit 2i, which these words repeat
        assert all((err >> i) & 1 == (data >> 2 * i) & 1 for i in range(16))
        if previous_data is not None:
            assert last == previous_data >> 31
        previous_data = data

        bytes_in_order = [(data >> 8 * slot) & 0xFF for slot in range(4)]
        firsts = [index for index in range(len(launched_data) - 3) if launched_data[index:index + 4] == bytes_in_order]
        if not firsts or launched[firsts[0]][0] > edge:
            continue
        first = firsts[0]
        assert err == sum(launched[first + slot][2] << 4 * slot for slot in range(4))

        # newest word 3.5 and oldest 6.5 clk2g cycles after launch
        assert edge - launched[first + 3][0] == 3.5 * CLK2G_PS
        assert edge - launched[first][0] == 6.5 * CLK2G_PS
        if previous_first is not None:
            assert first == previous_first + 4
        previous_first = first
        matched += 1
    assert matched >= 30


@cocotb.test()
async def word_clock_divides_by_four(dut):
    await start(dut)
    rises = []
    for _ in range(6):
        await RisingEdge(dut.clk_word)
        rises.append(get_sim_time("ps"))
    await FallingEdge(dut.clk_word)
    fall = get_sim_time("ps")
    assert {later - earlier for earlier, later in zip(rises, rises[1:])} == {4 * CLK2G_PS}
    assert fall - rises[-1] == 2 * CLK2G_PS
