"""PRBS sequences"""

import numpy as np

# Feedback taps of x^n + x^m + 1
TAPS = {7: (7, 6), 9: (9, 5), 15: (15, 14), 31: (31, 28)}


def prbs(order, count, seed=None):
    """Return `count` bits of PRBS`order` as a uint8 array, starting from `seed`."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order} polynomial")
    if count < 0:
        raise ValueError("count must not be negative")
    state = (1 << order) - 1 if seed is None else int(seed)
    if not 0 < state < (1 << order):
        raise ValueError("seed must be a nonzero state of the register")
    high, low = TAPS[order]
    bits = np.empty(count, dtype=np.uint8)
    for k in range(count):
        new = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits[k] = new
    return bits
