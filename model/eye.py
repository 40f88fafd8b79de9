"""Model eye at the slicer inputs"""
import json
import math
import pathlib

import numpy as np

from catrx import measure, prbs
from model import link
from model import tables as table_set

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI_S = table_set.UI_S
# The lanes settle within 16 UI of the first data at tt, slow and fast (their eyes over the 127 bits
# after 16, 32 and 64 UI agree within 2.2 mV), so the window starts after twice that.
WARMUP_UI = 32
PATTERN_BITS = 127
GRID_S = 4e-12


def channel_flight_s(channel="ch14"):
    """The flight time that benches/lane.py takes from the channel's summary."""
    path = ROOT / "channel" / f"{channel}.json"
    if not path.exists():
        raise FileNotFoundError(f"channel description missing: {path}")
    return float(json.loads(path.read_text())["flight_time_s"])


def lane_window(tables, flight_s):
    """Start of the lane bench's eye window: TX start, flight and the warm-up UI."""
    return tables["tx_start_s"] + flight_s + WARMUP_UI * UI_S


def slicer_wave(tables, ctle_code, time, waves=None, samples_per_ui=None):
    """Noiseless slicer input at bench times, the pattern repeated from the TX start."""
    if waves is None:
        waves, samples_per_ui = link.pattern_waves(tables)
    row = waves[ctle_code]
    position = ((np.asarray(time) - tables["tx_start_s"]) / tables["ui_s"] * samples_per_ui) % row.size
    return np.interp(position, np.arange(row.size + 1), np.append(row, row[0]))


def data_sample_times(tables, pi_code, start, stop):
    """ckd and ckdb rising edges of an interpolator code inside [start, stop)."""
    # a negative code would index the tables from their end
    if isinstance(pi_code, (bool, np.bool_)) or not isinstance(pi_code, (int, np.integer)) \
            or not 0 <= pi_code < table_set.PI_CODES:
        raise ValueError(f"interpolator code must be an integer in 0..{table_set.PI_CODES - 1}, got {pi_code!r}")
    if not start < stop:
        raise ValueError(f"sampling window [{start}, {stop}) is empty")
    first = tables["i_clock_rise_s"] + tables["pi_delay_s"][pi_code]
    second = tables["i_clock_rise_s"] + tables["pi_ckb_delay_s"][pi_code]
    times = []
    for edge in (first, second):
        n = np.arange(math.ceil((start - edge) / table_set.CLOCK_PERIOD_S),
                      math.floor((stop - edge) / table_set.CLOCK_PERIOD_S) + 1)
        times.append(edge + n * table_set.CLOCK_PERIOD_S)
    times = np.sort(np.concatenate(times))
    return times[(times >= start) & (times < stop)]


def model_eye(tables, ctle_code, pi_code, flight_s):
    """Eye of the model's slicer input over the lane bench's window, and the margin at the data samples.

    Returns measure.eye's dict with sample_margin (V), the inner eye at the data slicers' own
    sampling instants of pi_code, and window (s).
    """
    tables = table_set.validate(tables)
    if not 0 <= ctle_code < table_set.CTLE_CODES or not 0 <= pi_code < table_set.PI_CODES:
        raise ValueError(f"codes out of range: ctle {ctle_code}, pi {pi_code}")
    start = lane_window(tables, flight_s)
    stop = start + PATTERN_BITS * UI_S
    time = np.arange(start - 4 * UI_S, stop + 4 * UI_S, GRID_S)
    wave = slicer_wave(tables, ctle_code, time)
    bits = prbs.prbs7(int(math.ceil((stop + 4 * UI_S) / UI_S)) + 2)
    result = measure.eye(time, wave, bits, UI_S, start, PATTERN_BITS)

    # margin at the data slicers' instants, labelled with the eye's latency
    samples = data_sample_times(tables, pi_code, start, stop)
    values = slicer_wave(tables, ctle_code, samples)
    labels = bits[np.floor((samples - result["latency_s"]) / UI_S).astype(int)]
    result["sample_margin"] = float(values[labels == 1].min() - values[labels == 0].max())
    result["window"] = (start, stop)
    return result


def sampling_margins(result, instants, ui=UI_S):
    """Where sampling instants fall in an eye from measure.eye: each one's offset from the eye's centre
    (s) and its margin to the early and the late edge of the open eye (UI), NaN for a closed eye."""
    instants = np.asarray(instants, dtype=float)
    if result["centre_time"] is None:
        nan = np.full(instants.shape, np.nan)
        return {"offset_s": nan, "early_ui": nan, "late_ui": nan}
    offset = (instants - result["centre_time"] + ui / 2) % ui - ui / 2
    half = result["width_ui"] / 2
    return {"offset_s": offset, "early_ui": half + offset / ui, "late_ui": half - offset / ui}


def centre_code(tables, ctle_code, flight_s=0.0):
    """Data interpolator code whose ckd edge lies nearest the centre of the open eye."""
    tables = table_set.validate(tables)
    result = model_eye(tables, ctle_code, 0, flight_s)
    centre = result["centre_time"] if result["centre_time"] is not None else result["best_time"]
    edges = tables["i_clock_rise_s"] + tables["pi_delay_s"]
    distance = (edges - centre + UI_S / 2) % UI_S - UI_S / 2
    return int(np.argmin(np.abs(distance)))


def model_error_pct(model_value, transistor_value):
    if not transistor_value or not math.isfinite(transistor_value):
        raise ValueError(f"transistor figure {transistor_value!r} can't be compared")
    return 100 * abs(model_value - transistor_value) / abs(transistor_value)
