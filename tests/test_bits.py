# ----------------------------------------------------------------------
# test_bits.py   Bit comparison and word serialisation
# ----------------------------------------------------------------------

import numpy as np
import pytest

from kiebitz.bits import BitsError, Comparison, compare, serialise_words
from kiebitz.prbs import prbs7


@pytest.fixture(scope="module")
def sent():
    return prbs7(4 + 60 + 254 + 100)


def test_known_latency(sent):
    received = sent[77:77 + 254]
    assert compare(received, sent) == Comparison(errors=0, compared=254, latency=77)


def test_latency_one_period_apart_is_one_alignment(sent):
    received = sent[140:140 + 254].copy()
    received[[3, 100, 200]] ^= 1
    result = compare(received, sent)
    assert (result.errors, result.compared, result.latency, result.inverted) == (3, 254, 13, False)


def test_inverted_stream_counts_every_bit(sent):
    received = 1 - sent[30:30 + 254]
    result = compare(received, sent)
    assert (result.errors, result.latency, result.inverted) == (254, 30, True)


def test_ambiguous_alignment():
    sent = np.tile([1, 0, 0, 0, 0, 0, 0, 0], 20)
    received = np.zeros(64, dtype=int)
    with pytest.raises(BitsError, match="ambiguous"):
        compare(received, sent, max_latency=16)


def test_bad_input(sent):
    with pytest.raises(BitsError, match="at least 64"):
        compare(sent[:63], sent)
    with pytest.raises(BitsError, match="cannot cover"):
        compare(sent[:254], sent[:200])
    with pytest.raises(BitsError, match="other than 0 and 1"):
        compare(2 * sent[:100], sent)


def test_serialise_words():
    assert serialise_words([0b00000001, 0b10000000, 0xA5], 8).tolist() == [
        1, 0, 0, 0, 0, 0, 0, 0,
        0, 0, 0, 0, 0, 0, 0, 1,
        1, 0, 1, 0, 0, 1, 0, 1,
    ]
    bits = prbs7(48)
    words = [sum(int(bits[4 * index + bit]) << bit for bit in range(4)) for index in range(12)]
    assert np.array_equal(serialise_words(words, 4), bits)


def test_serialise_bad_words():
    with pytest.raises(BitsError, match="outside 8 bits"):
        serialise_words([3, 256], 8)
    with pytest.raises(BitsError, match="outside 4 bits"):
        serialise_words([-1], 4)
    with pytest.raises(BitsError, match="integers"):
        serialise_words([1.5], 4)
