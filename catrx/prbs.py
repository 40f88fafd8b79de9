"""PRBS7 pattern"""
import numpy as np

PERIOD = 127
DEFAULT_SEED = 0b1111111


def prbs7(n_bits, seed=DEFAULT_SEED):
    """Return n_bits of PRBS7 (x^7 + x^6 + 1) as an int array of 0 and 1.

    The Fibonacci register holds the last seven bits, the newest in bit 0 of
    seed and the oldest in bit 6. Each new bit is x[n] = x[n-6] ^ x[n-7] and is
    emitted as it is shifted in, so the seed bits themselves are never emitted.
    """
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"PRBS7 seed must be an integer, got {seed!r}")
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be a non-zero 7-bit value (1..127), got {seed}")
    if isinstance(n_bits, (bool, np.bool_)) or not isinstance(n_bits, (int, np.integer)) or n_bits < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n_bits!r}")

    state = int(seed)
    out = np.empty(int(n_bits), dtype=int)
    for k in range(int(n_bits)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[k] = bit
    return out


def prbs7_period(seed=DEFAULT_SEED):
    """Return one full period (127 bits) of PRBS7 from seed."""
    return prbs7(PERIOD, seed)
