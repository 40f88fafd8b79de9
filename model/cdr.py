"""Bit-exact CDR loop: phase detector, loop filter and interpolator walk"""
from collections import namedtuple

import numpy as np
from numba import njit

FRACTION_BITS = 12
PHASE_MASK = (1 << (6 + FRACTION_BITS)) - 1
FREQ_MAX = 1 << (FRACTION_BITS - 1)
FREQ_MIN = -FREQ_MAX
KP_SHIFT_DEFAULT = 2
KI_SHIFT_DEFAULT = 9
EDGE_OFFSET = 16

LoopState = namedtuple("LoopState", ["phase", "freq"])

# Per-word state of the whole path, as plain ints for numba
CdrState = namedtuple(
    "CdrState",
    ["phase", "freq", "prev_data", "prev_edge",
     "data_sa", "data_sb", "data_count", "edge_sa", "edge_sb", "edge_count"],
)


@njit(cache=True)
def votes(data_word, edge_word, prev_data, prev_edge):
    """Return early minus late over the 16 edges that close in this word.

    The edge sample after data bit 15 is voted with the next word, so prev_data
    and prev_edge are bit 15 of the previous data and edge words.
    """
    vote = 0
    for k in range(16):
        if k == 0:
            before = prev_data
            sample = prev_edge
        else:
            before = (data_word >> (k - 1)) & 1
            sample = (edge_word >> (k - 1)) & 1
        after = (data_word >> k) & 1
        if before != after:
            if sample == before:
                vote += 1
            else:
                vote -= 1
    return vote


@njit(cache=True)
def sign(value):
    if value > 0:
        return 1
    if value < 0:
        return -1
    return 0


@njit(cache=True)
def clamp_shifts(kp_shift, ki_shift):
    kp_shift = min(max(kp_shift, 0), 2)
    ki_shift = min(max(ki_shift, 6), 12)
    return kp_shift, ki_shift


@njit(cache=True)
def loop_step(phase, freq, vote, kp_shift, ki_shift, freeze, clear=False):
    """Advance (phase, freq) in 6.12 fixed point by one word; clear zeroes the new freq."""
    kp_shift, ki_shift = clamp_shifts(kp_shift, ki_shift)
    direction = 0 if freeze else sign(vote)
    kp = (1 << FRACTION_BITS) >> kp_shift
    ki = (1 << FRACTION_BITS) >> ki_shift
    new_phase = (phase + direction * kp + freq) & PHASE_MASK
    new_freq = 0 if clear else min(max(freq + direction * ki, FREQ_MIN), FREQ_MAX)
    return new_phase, new_freq


def step(state, vote, kp_shift=KP_SHIFT_DEFAULT, ki_shift=KI_SHIFT_DEFAULT, freeze=False, clear=False):
    """Return the LoopState after one word's vote."""
    phase, freq = loop_step(state.phase, state.freq, vote, kp_shift, ki_shift, freeze, clear)
    return LoopState(phase, freq)


@njit(cache=True)
def code_of(phase):
    return phase >> FRACTION_BITS


@njit(cache=True)
def encode(code):
    """Return the canonical (sa, sb, count) of an interpolator code."""
    code &= 63
    quadrant = code >> 4
    offset = code & 15
    count = offset if quadrant in (0, 2) else 16 - offset
    sa = 1 if quadrant in (1, 2) else 0
    sb = 1 if quadrant in (2, 3) else 0
    return sa, sb, count


@njit(cache=True)
def decode(sa, sb, count):
    """Return the code whose phase the lines give, canonical or not."""
    if count == 0:
        return 32 if sa else 0
    if count == 16:
        return 48 if sb else 16
    if sa == 0 and sb == 0:
        return count
    if sa == 1 and sb == 0:
        return 32 - count
    if sa == 1 and sb == 1:
        return 32 + count
    return 64 - count


@njit(cache=True)
def walk(sa, sb, count, target):
    """Take one step of the lines towards target: one count or one select flip."""
    code = decode(sa, sb, count)
    diff = (target - code) & 63
    if diff == 0:
        if count == 16 and sa == sb:
            sa ^= 1
        elif count == 0 and sa != sb:
            sb ^= 1
        return sa, sb, count
    up = diff <= 32
    if up and sa == sb:
        if count == 16:
            sa ^= 1
        else:
            count += 1
    elif up:
        if count == 0:
            sb ^= 1
        else:
            count -= 1
    elif sa == sb:
        if count == 0:
            sb ^= 1
        else:
            count -= 1
    else:
        if count == 16:
            sa ^= 1
        else:
            count += 1
    return sa, sb, count


@njit(cache=True)
def cdr_word(phase, freq, prev_data, prev_edge, data_sa, data_sb, data_count,
             edge_sa, edge_sb, edge_count, data_word, edge_word,
             kp_shift, ki_shift, data_offset, freeze, clear=False):
    """Advance the whole path by one clk125 edge with this word at the input.

    Both walkers step towards the targets of the old phase, as the RTL's
    registers do, and the loop takes this word's vote.
    """
    code = code_of(phase)
    data_sa, data_sb, data_count = walk(data_sa, data_sb, data_count, (code + data_offset) & 63)
    edge_sa, edge_sb, edge_count = walk(edge_sa, edge_sb, edge_count, (code + EDGE_OFFSET) & 63)
    vote = votes(data_word, edge_word, prev_data, prev_edge)
    phase, freq = loop_step(phase, freq, vote, kp_shift, ki_shift, freeze, clear)
    prev_data = (data_word >> 15) & 1
    prev_edge = (edge_word >> 15) & 1
    return (phase, freq, prev_data, prev_edge, data_sa, data_sb, data_count,
            edge_sa, edge_sb, edge_count)


def reset_state(code=0, data_offset=0):
    """Return the CdrState with the loop at code and the lines settled on it."""
    data_lines = encode((code + data_offset) & 63)
    edge_lines = encode((code + EDGE_OFFSET) & 63)
    return CdrState(code << FRACTION_BITS, 0, 0, 0, *data_lines, *edge_lines)


@njit(cache=True)
def _run(start, data_words, edge_words, kp_shift, ki_shift, data_offset, freeze, clear, out):
    state = start
    for n in range(data_words.shape[0]):
        state = cdr_word(state[0], state[1], state[2], state[3], state[4], state[5],
                         state[6], state[7], state[8], state[9],
                         data_words[n], edge_words[n], kp_shift, ki_shift,
                         data_offset[n], freeze[n], clear[n])
        for i in range(10):
            out[n, i] = state[i]
    return state


def run(data_words, edge_words, state=None, kp_shift=KP_SHIFT_DEFAULT, ki_shift=KI_SHIFT_DEFAULT,
        data_offset=0, freeze=False, clear=False):
    """Run the path over arrays of words; return (final CdrState, trace).

    trace has one row a word with the ten CdrState fields after that word's
    clk125 edge. data_offset, freeze and clear may be scalars or arrays a word.
    """
    data_words = np.asarray(data_words, dtype=np.int64)
    edge_words = np.asarray(edge_words, dtype=np.int64)
    if data_words.shape != edge_words.shape or data_words.ndim != 1:
        raise ValueError("data_words and edge_words must be 1-D arrays of equal length")
    if np.any((data_words < 0) | (data_words > 0xFFFF) | (edge_words < 0) | (edge_words > 0xFFFF)):
        raise ValueError("words must be 16-bit values")
    count = data_words.shape[0]
    offsets = np.broadcast_to(np.asarray(data_offset, dtype=np.int64), (count,)).copy()
    freezes = np.broadcast_to(np.asarray(freeze, dtype=np.bool_), (count,)).copy()
    clears = np.broadcast_to(np.asarray(clear, dtype=np.bool_), (count,)).copy()
    start = reset_state() if state is None else CdrState(*state)
    trace = np.zeros((count, 10), dtype=np.int64)
    final = _run(tuple(int(v) for v in start), data_words, edge_words,
                 int(kp_shift), int(ki_shift), offsets, freezes, clears, trace)
    return CdrState(*(int(v) for v in final)), trace
