# ----------------------------------------------------------------------
# bits.py   Received bits against the sent pattern
# ----------------------------------------------------------------------

import operator
from dataclasses import dataclass

import numpy as np


class BitsError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    errors:   int
    compared: int
    latency:  int
    inverted: bool = False


def bit_array(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise BitsError(f"{name} must be a flat sequence of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise BitsError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int64)


def compare(received, sent, max_latency=256, min_compared=64):
    """Bit errors of the received stream at its best alignment with the sent one.

    received[i] is compared with sent[i + latency], for every latency from
    0 to max_latency at which sent covers the whole received stream.
    Alignment takes the polarity that fits better, but errors are always
    counted against the sent bits as they are, so an inverted stream
    reports nearly every bit in error and sets inverted.
    """
    received = bit_array(received, "received")
    sent = bit_array(sent, "sent")
    compared = received.size
    if compared < min_compared:
        raise BitsError(f"{compared} bits received, at least {min_compared} must be compared")
    latencies = np.arange(min(max_latency, sent.size - compared) + 1)
    if not latencies.size:
        raise BitsError(f"{sent.size} bits sent cannot cover {compared} bits received")

    # errors at every latency
    windows = np.lib.stride_tricks.sliding_window_view(sent, compared)[latencies]
    errors = np.count_nonzero(windows != received, axis=1)
    misfit = np.minimum(errors, compared - errors)
    best = int(misfit.min())
    candidates = np.flatnonzero(misfit == best)
    latency = int(candidates[0])

    # Two latencies at the same count are one alignment when they expect the
    # same bits, as PRBS7 does one period apart.
    if best > 0:
        expected = {tuple(windows[index] ^ int(errors[index] > compared - errors[index])) for index in candidates}
        if len(expected) > 1:
            raise BitsError(f"ambiguous alignment: latencies {', '.join(str(int(index)) for index in candidates[:8])} "
                            f"all fit with {best} errors")

    inverted = bool(errors[latency] > compared - errors[latency])
    return Comparison(int(errors[latency]), compared, latency, inverted)


def serialise_words(words, width):
    """Bit stream in time order from words whose bit 0 is the earliest."""
    try:
        width = operator.index(width)
        words = [operator.index(word) for word in words]
    except TypeError as error:
        raise BitsError(f"words and width must be integers ({error})") from error
    if width < 1:
        raise BitsError(f"width must be positive, got {width}")
    for index, word in enumerate(words):
        if not 0 <= word < 1 << width:
            raise BitsError(f"word {index} is {word}, outside {width} bits")
    return np.array([(word >> bit) & 1 for word in words for bit in range(width)], dtype=np.int64)
