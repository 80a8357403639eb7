# ----------------------------------------------------------------------
# offset_cal_run.py   rx_offset_cal on the slicers' measured decisions
# ----------------------------------------------------------------------

import json
import os
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

SLICERS   = ("even_up", "even_lo", "odd_up", "odd_lo", "err")
WORD_PS   = 2000
CAL_LIMIT = 4096
ALL_ONES  = 0xFFFF


def signed8(value):
    return value - 256 if value >= 128 else value


def spread(bits, odd):
    """16 stream bits placed on the even (odd=False) or odd positions of a 32-bit word."""
    word = 0
    for i in range(16):
        if bits >> i & 1:
            word |= 1 << (2 * i + (1 if odd else 0))
    return word


def words_for(slicer, decision, force_ones):
    """word_data and word_err while `slicer` is trimmed and decides `decision` on every bit."""
    stream = ALL_ONES if decision else 0
    forced = ALL_ONES if force_ones else 0
    if slicer.startswith("even"):
        return spread(stream, False) | spread(forced, True), 0
    if slicer.startswith("odd"):
        return spread(stream, True) | spread(forced, False), 0
    return 0, stream


async def calibrate(dut, tables, word_limit):
    """One begin_run over the five slicers; the codes applied at the end and what the search saw."""
    applied = dict.fromkeys(SLICERS, 0)
    visited = {slicer: [0] for slicer in SLICERS}
    missing = None

    dut.begin_run.value = 1
    await FallingEdge(dut.clk)
    dut.begin_run.value = 0

    words = 0
    while words < word_limit:
        slicer = SLICERS[int(dut.trim_select.value)]
        code = applied[slicer]
        if code not in tables[slicer]:
            missing = {"slicer": slicer, "code": code}
            break
        data, err = words_for(slicer, tables[slicer][code], int(dut.force_ones.value))
        dut.word_data.value = data
        dut.word_err.value = err

        await ReadOnly()
        write = int(dut.trim_write.value)
        value = signed8(int(dut.trim_value.value))
        await RisingEdge(dut.clk)
        if write:
            applied[slicer] = value
            visited[slicer].append(value)
        await FallingEdge(dut.clk)
        words += 1
        if int(dut.done.value) or int(dut.timeout.value) or int(dut.force_fail_even.value) \
                or int(dut.force_fail_odd.value):
            break

    return {"trims": applied, "visited": visited, "missing": missing, "words": words,
            "done": int(dut.done.value), "timeout": int(dut.timeout.value),
            "force_fail_even": int(dut.force_fail_even.value), "force_fail_odd": int(dut.force_fail_odd.value)}


@cocotb.test()
async def trims_from_tables(dut):
    request = json.loads(pathlib.Path(os.environ["OFFSET_TABLES"]).read_text())
    out = pathlib.Path(os.environ["OFFSET_TRIMS"])

    dut.rst_n.value = 0
    dut.enable.value = 1
    dut.begin_run.value = 0
    dut.settled.value = 1
    dut.word_data.value = 0
    dut.word_err.value = 0
    dut.cal_limit.value = CAL_LIMIT
    cocotb.start_soon(Clock(dut.clk, WORD_PS, unit="ps").start())
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)

    results = []
    for case in request["cases"]:
        tables = {slicer: {int(code): int(decision) for code, decision in case["tables"][slicer].items()}
                  for slicer in SLICERS}
        result = await calibrate(dut, tables, request["word_limit"])
        results.append({"seed": case["seed"], **result})
        await FallingEdge(dut.clk)
    out.write_text(json.dumps({"results": results}, indent=1))
