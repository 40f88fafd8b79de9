"""PRBS7 tests"""
import numpy as np
import pytest

from catrx.prbs import PERIOD, prbs7, prbs7_period


def test_period_is_127_with_64_ones():
    bits = prbs7(3 * PERIOD, seed=0b1010011)
    period = bits[:PERIOD]
    print(f"ones per period: {period.sum()}")
    assert PERIOD == 127
    assert len(prbs7_period()) == 127
    assert period.sum() == 64
    assert np.array_equal(bits[PERIOD:2 * PERIOD], period)
    assert np.array_equal(bits[2 * PERIOD:], period)
    for shift in range(1, PERIOD):
        assert not np.array_equal(np.roll(period, shift), period), f"repeats after {shift} bits"


def test_first_bits_from_all_ones_seed():
    # x[n] = x[n-6] ^ x[n-7] with x[-7..-1] = 1:
    # x0..x5 = 1^1 = 0, x6 = x0^x[-1] = 1, x7..x11 = 0, x12 = x6^x5 = 1,
    # x13 = x7^x6 = 1, x14 = x8^x7 = 0, x15 = x9^x8 = 0
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs7(16, seed=0b1111111).tolist() == expected
    assert prbs7_period()[:16].tolist() == expected


def test_recurrence_holds_for_another_seed():
    bits = prbs7(200, seed=0b0000001)
    for n in range(7, len(bits)):
        assert bits[n] == bits[n - 6] ^ bits[n - 7], f"recurrence broken at bit {n}"


def test_bad_seed_or_length_is_rejected():
    with pytest.raises(ValueError, match="non-zero"):
        prbs7(10, seed=0)
    with pytest.raises(ValueError, match="non-zero"):
        prbs7(10, seed=128)
    with pytest.raises(ValueError, match="integer"):
        prbs7(10, seed=1.5)
    with pytest.raises(ValueError, match="bit count"):
        prbs7(-1)
