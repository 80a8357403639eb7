# ----------------------------------------------------------------------
# prbs.py   PRBS7 and PRBS31 pattern generators
# ----------------------------------------------------------------------

import numpy as np


class PrbsError(Exception):
    pass


def fibonacci_lfsr(count, order, tap, seed):
    """Bits of the Fibonacci LFSR b[n] = b[n - order] xor b[n - tap].

    The register is loaded with the seed, whose most significant bit leaves
    first, so the first `order` bits of the pattern are the seed itself.
    """
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise PrbsError(f"count must be a non-negative integer, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise PrbsError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < 1 << order:
        raise PrbsError(f"seed {seed:#x} is outside 1 to {(1 << order) - 1:#x}")

    bits = np.zeros(max(count, order), dtype=np.int64)
    bits[:order] = [(seed >> (order - 1 - index)) & 1 for index in range(order)]
    for n in range(order, count):
        bits[n] = bits[n - order] ^ bits[n - tap]
    return bits[:count]


def prbs7(count, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1, period 127."""
    return fibonacci_lfsr(count, 7, 6, seed)


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31, x^31 + x^28 + 1, period 2^31 - 1."""
    return fibonacci_lfsr(count, 31, 28, seed)
