import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=1):
    """count bits of PRBS7 or PRBS31 from a Fibonacci register started at seed (non-zero)."""
    width = TAPS[order][0]
    state = seed & ((1 << width) - 1)
    if state == 0:
        raise ValueError("a PRBS register started at zero stays at zero")
    first, second = TAPS[order]
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & ((1 << width) - 1)
        bits[index] = bit
    return bits
