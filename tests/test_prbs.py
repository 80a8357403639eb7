# ----------------------------------------------------------------------
# test_prbs.py   PRBS7 and PRBS31 generators
# ----------------------------------------------------------------------

import numpy as np
import pytest

from kiebitz.prbs import PrbsError, prbs7, prbs31

# First 32 bits of PRBS7 from the all-ones register, as commonly tabulated
PRBS7_FIRST_BITS = "11111110000001000001100001010001"
PRBS7_FIRST_WORD = 0x8A18207F


def word(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


def test_prbs7_first_word():
    bits = prbs7(32)
    assert "".join(str(bit) for bit in bits) == PRBS7_FIRST_BITS
    assert word(bits) == PRBS7_FIRST_WORD


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert np.count_nonzero(bits[:127]) == 64

    # every non-zero 7-bit state appears once a period
    windows = {tuple(np.roll(bits[:127], -start)[:7]) for start in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_seed_leads_the_pattern():
    bits = prbs7(20, seed=0x41)
    assert bits[:7].tolist() == [1, 0, 0, 0, 0, 0, 1]
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 20))


def test_prbs31_recurrence():
    seed = 0x2345ABCD
    bits = prbs31(200, seed=seed)
    assert word(bits[:31][::-1]) == seed
    assert all(bits[n] == bits[n - 31] ^ bits[n - 28] for n in range(31, 200))
    assert prbs31(40)[:31].tolist() == [1] * 31
    assert prbs31(40)[31:34].tolist() == [0, 0, 0]


@pytest.mark.parametrize("generator, seed", [(prbs7, 0), (prbs7, 0x80), (prbs7, -1), (prbs31, 0), (prbs31, 1 << 31)])
def test_bad_seed(generator, seed):
    with pytest.raises(PrbsError, match="seed"):
        generator(10, seed=seed)


def test_bad_count():
    with pytest.raises(PrbsError, match="count"):
        prbs7(-1)
    with pytest.raises(PrbsError, match="count"):
        prbs7(12.0)
