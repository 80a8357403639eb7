# ----------------------------------------------------------------------
# check_cases.py   Seeding, lock and error count of rx_prbs_check
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import FallingEdge

from drivers import release_reset
from kiebitz.prbs import prbs7, prbs31

LOCK_RUN = 16
LOSE_RUN = 8
FULL     = 65535


class Stream:
    """Words of a pattern from any bit on, bit 0 earliest."""

    def __init__(self, bits, first_bit):
        self.bits = bits
        self.position = first_bit

    def next(self):
        period = len(self.bits)
        word = sum(int(self.bits[(self.position + index) % period]) << index for index in range(32))
        self.position += 32
        return word


async def start(dut, prbs31_mode=0):
    dut.rst_n.value = 0
    dut.prbs31.value = prbs31_mode
    dut.data.value = 0
    dut.restart.value = 0
    dut.clear.value = 0
    await release_reset(dut)


async def clock_in(dut, word):
    """Present a word for one rising edge, then read lock and count.

    The count takes a word's errors one clock after the word, so it
    holds the words before this one.
    """
    dut.data.value = word
    await FallingEdge(dut.clk)
    return int(dut.lock.value), int(dut.errors.value)


async def lock_on(dut, stream, words=LOCK_RUN + 1):
    """Send clean words; lock must come with exactly the last of them.

    From reset the first word only seeds the history, so lock takes
    LOCK_RUN + 1 words.
    """
    for sent in range(1, words + 1):
        lock, errors = await clock_in(dut, stream.next())
        assert lock == (sent == words)
        assert errors == 0


@cocotb.test()
async def prbs7_counts_planted_errors(dut):
    await start(dut)
    stream = Stream(prbs7(127), 45)
    await lock_on(dut, stream)

    planted = [(1 << 3,), (1 << 0, 1 << 31), (1 << 5, 1 << 6, 1 << 7, 1 << 20, 1 << 30)]
    expected = 0
    for flips in planted:
        mask = sum(flips)
        lock, errors = await clock_in(dut, stream.next() ^ mask)
        assert (lock, errors) == (1, expected)
        expected += len(flips)
        lock, errors = await clock_in(dut, stream.next())
        assert (lock, errors) == (1, expected)

    # The word presented with clear is not counted
    dut.clear.value = 1
    lock, errors = await clock_in(dut, stream.next() ^ 0xF)
    dut.clear.value = 0
    assert (lock, errors) == (1, 0)
    assert await clock_in(dut, stream.next()) == (1, 0)


@cocotb.test()
async def lock_lost_after_bad_run(dut):
    await start(dut)
    stream = Stream(prbs7(127), 3)
    await lock_on(dut, stream)

    for index in range(LOSE_RUN - 1):
        assert await clock_in(dut, stream.next() ^ 1) == (1, index)
    assert await clock_in(dut, stream.next()) == (1, LOSE_RUN - 1)

    for index in range(LOSE_RUN):
        lock, errors = await clock_in(dut, stream.next() ^ (1 << 9))
        assert lock == (index < LOSE_RUN - 1)
        assert errors == LOSE_RUN - 1 + index

    # The word that lost the lock still counts, the next does not
    assert await clock_in(dut, stream.next() ^ (1 << 9)) == (0, 2 * LOSE_RUN - 1)
    assert await clock_in(dut, stream.next() ^ (1 << 9)) == (0, 2 * LOSE_RUN - 1)


@cocotb.test()
async def count_saturates(dut):
    await start(dut)
    stream = Stream(prbs7(127), 100)
    await lock_on(dut, stream)

    planted = 0
    while planted < FULL + 1000:
        for _ in range(LOSE_RUN - 1):
            lock, errors = await clock_in(dut, stream.next() ^ 0xFFFF_FFFF)
            assert lock == 1
            assert errors == min(planted, FULL)
            planted += 32
        lock, errors = await clock_in(dut, stream.next())
        assert errors == min(planted, FULL)
    assert errors == FULL


@cocotb.test()
async def quiet_input_never_locks(dut):
    await start(dut)
    for _ in range(3 * LOCK_RUN):
        assert await clock_in(dut, 0) == (0, 0)


@cocotb.test()
async def prbs31_seeds_from_any_bit(dut):
    await start(dut, prbs31_mode=1)
    stream = Stream(prbs31(40_000), 12_345)
    await lock_on(dut, stream)
    assert await clock_in(dut, stream.next() ^ (1 << 17)) == (1, 0)
    assert await clock_in(dut, stream.next()) == (1, 1)
    assert await clock_in(dut, stream.next()) == (1, 1)


@cocotb.test()
async def restart_and_mode_change_unlock(dut):
    await start(dut)
    stream = Stream(prbs7(127), 0)
    await lock_on(dut, stream)
    assert await clock_in(dut, stream.next() ^ 1) == (1, 0)
    assert await clock_in(dut, stream.next()) == (1, 1)

    dut.restart.value = 1
    lock, errors = await clock_in(dut, stream.next())
    dut.restart.value = 0
    assert (lock, errors) == (0, 0)
    await lock_on(dut, stream, words=LOCK_RUN)

    dut.prbs31.value = 1
    assert await clock_in(dut, stream.next()) == (0, 0)
