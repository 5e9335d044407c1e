"""PRBS generator tests"""

import numpy as np
import pytest

from channel.prbs import prbs


def longest_run(bits, level):
    longest = current = 0
    for bit in bits:
        current = current + 1 if bit == level else 0
        longest = max(longest, current)
    return longest


@pytest.mark.parametrize("order", [7, 9])
def test_period_and_ones(order):
    period = 2**order - 1
    bits = prbs(order, 3 * period)
    ones = int(np.count_nonzero(bits[:period]))
    print(f"PRBS{order}: period {period}, {ones} ones a period")

    # Repeat after exactly one period, and never sooner
    assert np.array_equal(bits[period:], bits[:-period])
    for shift in range(1, period):
        assert not np.array_equal(bits[shift : shift + period], bits[:period]), shift

    # A maximal sequence has one more one than zeros and visits every nonzero state
    assert ones == 2 ** (order - 1)
    windows = {tuple(bits[k : k + order]) for k in range(period)}
    assert len(windows) == period and (0,) * order not in windows

    # Runs reach order ones and order - 1 zeros
    assert longest_run(bits[:period], 1) == order
    assert longest_run(bits[:period], 0) == order - 1


def test_default_start_and_seed():
    # From the all-ones register, x^7 + x^6 + 1 shifts out six zeros and then a one
    bits = prbs(7, 40)
    print(f"PRBS7 from all ones: {''.join(map(str, bits[:16]))}")
    assert list(bits[:7]) == [0, 0, 0, 0, 0, 0, 1]

    # Seven steps on, the register holds 1, so seeding with 1 resumes the sequence
    assert np.array_equal(prbs(7, 33, seed=1), bits[7:])
    assert np.array_equal(prbs(7, 40, seed=0x7F), bits)
    assert not np.array_equal(prbs(7, 40, seed=0x15), bits)
    assert prbs(7, 0).size == 0 and bits.dtype == np.uint8


@pytest.mark.parametrize(
    "order, count, seed",
    [
        (8, 10, None),
        (0, 10, None),
        (7, 10, 0),
        (7, 10, 128),
        (9, 10, 512),
        (7, 10, -1),
        (7, -1, None),
    ],
)
def test_rejects(order, count, seed):
    print(f"PRBS{order}, {count} bits, seed {seed}: expecting ValueError")
    with pytest.raises(ValueError):
        prbs(order, count, seed=seed)
