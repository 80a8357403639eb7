# ----------------------------------------------------------------------
# logic_lane.py   Lane model, APB3 master and bring-up of rx_logic
# ----------------------------------------------------------------------

import dataclasses
import json
import pathlib
import sys

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kiebitz.lanemodel import PRBS7_BITS, SLICERS, Case, LaneModel     # noqa: E402
from kiebitz.model import pattern_samples                   # noqa: E402
from logic_results import (decode_status, from_sign_magnitude, from_twos_complement,   # noqa: E402
                           to_twos_complement)

# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

CLK2G_PS   = 500
WORD_PS    = 4 * CLK2G_PS
PS         = 1e-12
CODE_WIDTH = {"even_up": 7, "even_lo": 7, "odd_up": 7, "odd_lo": 7, "err": 8}

# ----------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------

CTRL         = 0x00
STATUS       = 0x04
CAL_LIMIT    = 0x08
ADAPT_LIMIT  = 0x0C
H1_DLEV      = 0x10
TRIM0        = 0x14
PRBS_ERRORS  = 0x28
TRAIN_CLOCKS = 0x2C
LIVE_LIMIT   = 0x30
DISCARD      = 0x34
DLEV_MIN     = 0x38
CHECK_LIMIT  = 0x3C

TRIMS = {slicer: TRIM0 + 4 * index for index, slicer in enumerate(SLICERS)}

START       = 1 << 0
PRBS31      = 1 << 1
OVERRIDE    = 1 << 2
FREEZE      = 1 << 3
LOOPBACK    = 1 << 4
DATA_LIVE   = 1 << 5
MINUS_FIRST = 1 << 6

# Planted input-referred offsets in volts, inside the 46 mV that 3 sigma of
# slicer and CTLE offset reaches, both signs and unequal.
PLANTED = {"even_up": 0.031, "even_lo": -0.024, "odd_up": -0.042, "odd_lo": 0.013, "err": 0.036}

CASES = ROOT / "tests" / "cases"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------
# Lane model on the deserialiser port
# ----------------------------------------------------------------------

class Lane:
    """Drives dout and eout from the model and hands it every code change."""

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.codes = {slicer: 0 for slicer in SLICERS}
        self.cal = False
        self.code_changes = 0
        self.last_change_ps = None
        self.words = 0
        self.flips = {}
        self.planted_errors = 0
        self.outputs = [(slicer, getattr(dut, f"code_{slicer}"), width) for slicer, width in CODE_WIDTH.items()]

    def flip(self, word, mask):
        """Invert the dout bits of `mask` in deserialiser word `word`."""
        if word <= self.words:
            raise BenchError(f"word {word} has already been driven")
        self.flips[word] = self.flips.get(word, 0) ^ mask

    def read_codes(self, edge_ps):
        codes = {slicer: from_sign_magnitude(output.value.to_unsigned(), width)
                 for slicer, output, width in self.outputs}
        cal = bool(int(self.dut.cal.value))
        if codes != self.codes or cal != self.cal:
            self.model.set_codes(edge_ps * PS, codes, cal)
            if codes != self.codes:
                self.code_changes += 1
                self.last_change_ps = edge_ps
            self.codes, self.cal = codes, cal

    async def run(self):
        dut = self.dut
        falling = FallingEdge(dut.clk2g)
        clk_word, dout_port, eout_port = dut.clk_word, dut.dout, dut.eout
        word_was_high = True
        while True:
            await falling
            now = round(get_sim_time("ps"))

            # Codes change only on clk_word rising, a half clk2g cycle
            # before this edge, so they are read here and dated to it.
            word_high = int(clk_word.value) == 1
            if word_high and not word_was_high:
                self.read_codes(now - CLK2G_PS // 2)
            word_was_high = word_high

            dout, eout = self.model.word(now * PS)
            mask = self.flips.pop(self.words, 0)
            if mask:
                self.planted_errors += bin(mask).count("1")
            dout_port.value = dout ^ mask
            eout_port.value = eout
            self.words += 1


# ----------------------------------------------------------------------
# APB3 master
# ----------------------------------------------------------------------

class Apb:
    """APB3 transfers on clk_word, each starting just after a rising edge."""

    WAIT_LIMIT = 16

    def __init__(self, dut):
        self.dut = dut
        self.edge = RisingEdge(dut.clk_word)
        self.idle()

    def idle(self):
        dut = self.dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def transfer(self, address, write, data=0):
        dut = self.dut
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await self.edge
        dut.penable.value = 1
        await self.edge
        for _ in range(self.WAIT_LIMIT):
            if int(dut.pready.value):
                break
            await self.edge
        else:
            raise BenchError(f"pready stayed low for {self.WAIT_LIMIT} word clocks at {address:#04x}")
        value = dut.prdata.value.to_unsigned()
        if int(dut.pslverr.value):
            raise BenchError(f"pslverr at {address:#04x}")
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def read(self, address):
        return await self.transfer(address, False)

    async def write(self, address, data):
        await self.transfer(address, True, data)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

class Bench:
    """The logic with its lane model, clock, reset and register port."""

    RESET_CYCLES = 8

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.lane = Lane(dut, model)
        self.apb = Apb(dut)
        self.control = 0

    @property
    def now_ps(self):
        return round(get_sim_time("ps"))

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.dout.value = 0
        dut.eout.value = 0
        Clock(dut.clk2g, CLK2G_PS, unit="ps", impl="gpi").start(start_high=False)
        await Timer(self.RESET_CYCLES * CLK2G_PS, "ps")
        dut.rst_n.value = 1
        cocotb.start_soon(self.lane.run())
        for _ in range(4):
            await RisingEdge(dut.clk_word)

    async def clocks(self, count):
        """Wait `count` word clocks, from one rising edge of clk_word to another."""
        if count > 0:
            await Timer(count * WORD_PS - CLK2G_PS, "ps")
            await RisingEdge(self.dut.clk_word)

    async def control_write(self, bits):
        """CTRL with start written only when asked, every other field kept."""
        self.control = bits & ~START
        await self.apb.write(CTRL, bits)

    async def status(self):
        return decode_status(await self.apb.read(STATUS))

    async def registers(self):
        """h1, dLev and the trims as signed codes."""
        h1_dlev = await self.apb.read(H1_DLEV)
        codes = {"h1": from_twos_complement(h1_dlev & 0xFF, 8),
                 "dlev": from_twos_complement(h1_dlev >> 16 & 0xFF, 8)}
        for slicer, address in TRIMS.items():
            codes[slicer] = from_twos_complement(await self.apb.read(address) & 0xFF, 8)
        return codes

    async def override(self, codes):
        """Codes by override: h1, dLev and the five trims as signed integers."""
        await self.control_write(self.control | OVERRIDE)
        await self.apb.write(H1_DLEV, to_twos_complement(codes["dlev"], 8) << 16 | to_twos_complement(codes["h1"], 8))
        for slicer, address in TRIMS.items():
            await self.apb.write(address, to_twos_complement(codes[slicer], 8))


# ----------------------------------------------------------------------
# Bring-up
# ----------------------------------------------------------------------

POLL_CLOCKS = 16


async def bring_up(bench, control=0, data_after=0, live_after=0, far_end="prbs7", limit=200_000, trace=False):
    """Start, wait for the end of calibration, then send data and set data_live.

    data_after and live_after count word clocks from the poll that found
    calibration over; None never starts the far end or never sets
    data_live. The bring-up ends on READY or FAILED, or after `limit`
    word clocks, which is reported as no end. With trace, h1, dLev and
    the trims are read at every poll.
    """
    await bench.control_write(control | START)
    begin = bench.now_ps
    cal_end = None
    data_sent = data_after is None
    live_set = live_after is None
    rows = []

    def clock():
        return (bench.now_ps - begin) // WORD_PS

    while True:
        status = await bench.status()
        if trace:
            codes = await bench.registers()
            rows.append([clock(), codes["h1"], codes["dlev"]] + [codes[slicer] for slicer in SLICERS])

        if cal_end is None and status["state"] in ("LIVE_WAIT", "ADAPT", "CHECK", "READY"):
            cal_end = clock()
        if cal_end is not None and not data_sent and clock() >= cal_end + data_after:
            bench.model.set_far_end(bench.now_ps * PS, far_end)
            data_sent = True
        if cal_end is not None and not live_set and clock() >= cal_end + live_after:
            await bench.control_write(bench.control | DATA_LIVE)
            live_set = True

        if status["state"] in ("READY", "FAILED") or clock() >= limit:
            break

        # A poll is STATUS, two word clocks, and a wait that ends early
        # at the next event, so data and data_live come on time.
        wait = 0 if trace else POLL_CLOCKS - 2
        for pending, after in ((data_sent, data_after), (live_set, live_after)):
            if cal_end is not None and not pending:
                wait = min(wait, max(cal_end + after - clock(), 0))
        await bench.clocks(wait)

    end = clock()
    train_clocks = await bench.apb.read(TRAIN_CLOCKS)
    codes = await bench.registers()
    return {
        "ended": status["state"] in ("READY", "FAILED"),
        "status": status,
        "clocks": end,
        "cal_end": cal_end,
        "train_clocks": train_clocks,
        "codes": codes,
        "trace": rows,
    }


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def load_case(name_or_path):
    path = pathlib.Path(name_or_path)
    if not path.suffix:
        path = CASES / f"{name_or_path}.json"
    return Case.from_json(path)


def scaled_case(case, factor):
    """The case with every cursor scaled by `factor`."""
    return dataclasses.replace(case, cursors_v=case.cursors_v * factor)


def level_one(case):
    """Median noise-free y over the (1, 1) bits of one PRBS7 period."""
    bits = PRBS7_BITS
    samples = pattern_samples(case.cursors_v, 2.0 * bits - 1.0)
    return float(np.median(samples[(bits == 1) & (np.roll(bits, 1) == 1)]))


def err_threshold(case, code):
    """Error DAC threshold, carried on past code 127 along its top segment."""
    dac = case.err_dac
    if code <= dac.limit:
        return dac.threshold(code)
    slope = (dac.trips[-1] - dac.trips[-2]) / (dac.codes[-1] - dac.codes[-2])
    return dac.trips[-1] + slope * (code - dac.codes[-1])


def factor_for_error_code(case, offsets, code):
    """Cursor scale at which the + epoch error code, trim + dLev + h1, equals `code`."""
    return (err_threshold(case, code) + offsets.get("err", 0.0)) / level_one(case)


def write_json(path, data):
    pathlib.Path(path).write_text(json.dumps(data, indent=1) + "\n")
