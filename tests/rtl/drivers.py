# ----------------------------------------------------------------------
# drivers.py   Lane case and start-up of the logic's unit tests
# ----------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly

from kiebitz.lanemodel import Case, LaneModel
from logic_lane import WORD_PS, Apb, Bench

STEP    = 0.0024
CURSORS = [0.0015, -0.006, 0.120, 0.020, 0.007, -0.003, 0.0025]

# ----------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------

def linear_case(noise):
    """A lane with linear DACs of STEP, CURSORS and `noise` volts rms on the CTLE and each slicer.

    Without noise its worst ISI (40 mV) stays far below h0, so slicers at
    code 0 pass the far end's pattern bit for bit.
    """
    return Case.from_dict({
        "generated":          "tests/rtl/drivers.py, linear DACs for the unit tests",
        "corner":             "linear",
        "ui_s":               62.5e-12,
        "instant_s":          0.0,
        "pre_cursors":        2,
        "cursors_v":          CURSORS,
        "data_dac_trips_v":   {str(code): code * STEP for code in (-63, -16, 16, 63)},
        "err_dac_trips_v":    {str(code): code * STEP for code in (-127, -64, 64, 127)},
        "ctle_noise_v_rms":   noise,
        "slicer_noise_v_rms": noise,
        "settle_s":           8e-9,
        "deser_latency_s":    1e-9,
    })


# ----------------------------------------------------------------------
# rx_logic
# ----------------------------------------------------------------------

class PromptApb(Apb):
    """pready is tied high, so a transfer fails unless it is high on its first access edge."""

    WAIT_LIMIT = 1


async def started_bench(dut, case, offsets=None, seed=1):
    """rx_logic out of reset, its deserialiser port driven by the lane model of `case`."""
    bench = Bench(dut, LaneModel(case, offsets=offsets, seed=seed))
    bench.apb = PromptApb(dut)
    await bench.start()
    return bench


# ----------------------------------------------------------------------
# Word-clock modules
# ----------------------------------------------------------------------

async def release_reset(dut):
    """Clock clk at the word rate and release rst_n on a falling edge, inputs already set."""
    cocotb.start_soon(Clock(dut.clk, WORD_PS, unit="ps").start())
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def samples(signal, edge, count):
    """`count` values of `signal`, each read in the read-only phase ahead of waiting for `edge`."""
    values = []
    for _ in range(count):
        await ReadOnly()
        values.append(int(signal.value))
        await edge
    return values
