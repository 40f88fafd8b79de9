"""Eye of the link model's pattern, in interpolator codes"""
import numpy as np

from catrx import prbs
from model import link

CODES_PER_UI = 32


def _pattern(tables, ctle_code):
    waves, samples_per_ui = link.pattern_waves(tables)
    bits = prbs.prbs7_period()
    return waves[ctle_code], samples_per_ui, bits


def _sample(wave, positions):
    whole = np.floor(positions).astype(int)
    fraction = positions - whole
    return wave[whole % wave.size] * (1 - fraction) + wave[(whole + 1) % wave.size] * fraction


def openings(tables, ctle_code, steps_per_ui=CODES_PER_UI):
    """Worst signed level over the pattern at each phase step k / steps_per_ui UI into the bit."""
    wave, samples_per_ui, bits = _pattern(tables, ctle_code)
    signs = 2 * bits - 1
    result = np.empty(steps_per_ui)
    for step in range(steps_per_ui):
        positions = (np.arange(bits.size) + step / steps_per_ui) * samples_per_ui
        result[step] = np.min(signs * _sample(wave, positions))
    return result


def crossing(tables, ctle_code):
    """Median zero crossing of the pattern's transitions, in UI after the nominal bit boundary."""
    wave, samples_per_ui, bits = _pattern(tables, ctle_code)
    times = []
    fine = np.linspace(-0.5, 0.5, 201)
    for k in range(bits.size):
        following = (k + 1) % bits.size
        if bits[k] == bits[following]:
            continue
        levels = _sample(wave, (following + fine) * samples_per_ui) * (2 * bits[following] - 1)
        above = np.nonzero(levels > 0)[0]
        if above.size == 0 or above[0] == 0:
            continue
        i = above[0]
        times.append(fine[i - 1] + (fine[i] - fine[i - 1]) * -levels[i - 1] / (levels[i] - levels[i - 1]))
    if not times:
        raise ValueError(f"no crossing found at CTLE code {ctle_code}")
    return float(np.median(times))


def open_span(tables, ctle_code, margin_v):
    """(first, last, width) of the widest run of phase steps (codes) whose opening exceeds margin_v."""
    good = openings(tables, ctle_code) > margin_v
    if good.all():
        return 0, CODES_PER_UI - 1, CODES_PER_UI
    best = (0, -1, 0)
    start = int(np.argmin(good))
    run_first = None
    for shift in range(1, CODES_PER_UI + 1):
        step = (start + shift) % CODES_PER_UI
        if good[step] and run_first is None:
            run_first = start + shift
        if (not good[step] or shift == CODES_PER_UI) and run_first is not None:
            last = start + shift - 1
            if last - run_first + 1 > best[2]:
                best = (run_first, last, last - run_first + 1)
            run_first = None
    return best


def centre_offset(tables, ctle_code, margin_v):
    """Eye centre in codes from the data sample that the locked loop gives (edge crossing - 16 codes)."""
    first, last, width = open_span(tables, ctle_code, margin_v)
    if width == 0:
        raise ValueError(f"the eye at CTLE code {ctle_code} is closed")
    centre = (first + last) / 2
    locked = (crossing(tables, ctle_code) - 0.5) * CODES_PER_UI
    return (centre - locked + CODES_PER_UI / 2) % CODES_PER_UI - CODES_PER_UI / 2


def widths(tables, margin_v):
    return [open_span(tables, code, margin_v)[2] for code in range(len(tables["pulse_v"]))]
