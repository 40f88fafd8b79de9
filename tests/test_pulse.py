"""Pulse response measurement"""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from catrx import pulse  # noqa: E402

TAU_S = 150e-12


def rc_s21(frequency):
    return 1 / (1 + 2j * np.pi * frequency * TAU_S)


def rc_pulse(time, width=pulse.UI_S, ramp=pulse.RAMP_S, tau=TAU_S):
    """Analytic response of a first-order RC low-pass to the unit trapezoid bit centred on t = 0."""
    def ramp_response(t):
        t = np.maximum(t, 0.0)
        return (t - tau + tau * np.exp(-t / tau)) / ramp

    rise = -(width + ramp) / 2
    fall = rise + width
    return (ramp_response(time - rise) - ramp_response(time - rise - ramp)
            - ramp_response(time - fall) + ramp_response(time - fall - ramp))


def write_wrdata(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def test_bit_shape():
    print("checking the bit: 500 ps at 50 %, 60 ps from 20 to 80 %")
    time = np.linspace(-1e-9, 0, 200001)
    bit = pulse.bit_waveform(time)
    crossing = {level: np.interp(level, bit, time) for level in (0.2, 0.5, 0.8)}
    assert -2 * crossing[0.5] == pytest.approx(500e-12, abs=0.02e-12)
    assert crossing[0.8] - crossing[0.2] == pytest.approx(60e-12, abs=0.02e-12)
    assert pulse.bit_spectrum(np.array([0.0]))[0] == pytest.approx(500e-12)


def test_rc_known_answer():
    print("checking the IFFT pulse of a 150 ps RC low-pass against its analytic response")
    computed = pulse.pulse_response(rc_s21, dt=1e-12, points=2 ** 16)
    expected = rc_pulse(computed.time)
    peak = expected.max()
    error = np.max(np.abs(computed.value - expected)) / peak
    print(f"  peak {computed.main_cursor:.5f} (analytic {peak:.5f}), worst error {100 * error:.4f} %")
    assert error < 1e-3

    # the RC delays the bit, never advances it
    assert 0 < computed.peak_time < 300e-12
    assert computed.main_cursor == pytest.approx(peak, rel=1e-3)


def test_pad_on_a_thru():
    print("checking the RX pad added to a matched thru")
    frequency = np.array([1e8, 1e9, 5e9])
    thru = np.zeros((3, 2, 2), dtype=complex)
    thru[:, 0, 1] = thru[:, 1, 0] = 1
    expected = 2 / (2 + 2j * np.pi * frequency * 200e-15 * 50)
    assert np.allclose(pulse.s21_with_pad(thru, frequency), expected, rtol=1e-12)


def test_compare_passes_same_pulse_from_file(tmp_path):
    print("checking a transient record of the analytic RC pulse against the IFFT")
    reference = pulse.pulse_response(rc_s21, dt=1e-12, points=2 ** 16)

    # uneven steps and a bit centre at 1.3 ns, as in an ngspice record
    steps = np.tile([0.7e-12, 1.3e-12, 1.0e-12], 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    center = 1.3e-9
    path = tmp_path / "rc.txt"
    write_wrdata(path, time, rc_pulse(time - center))

    result = pulse.compare(reference, pulse.read_ngspice_pulse(path, center))
    print(f"  worst {result['worst_percent']:.4f} %, shift {result['shift_s'] * 1e12:+.2f} ps")
    assert result["worst_percent"] < 0.1
    assert abs(result["shift_s"]) < 0.5e-12


@pytest.mark.parametrize("delay_ps", [10.0, -10.0])
def test_compare_does_not_hide_delay(delay_ps):
    print(f"checking that a {delay_ps:+.0f} ps delay error shows up")
    reference = pulse.pulse_response(rc_s21, dt=1e-12, points=2 ** 16)
    time = np.arange(-2e-9, 20e-9, 1e-12)
    late = pulse.Pulse(time, rc_pulse(time - delay_ps * 1e-12))
    result = pulse.compare(reference, late)
    print(f"  worst {result['worst_percent']:.2f} %")
    assert result["worst_percent"] > 2.0


def test_compare_catches_gain_and_sign():
    print("checking that a factor of two and an inverted pulse fail")
    reference = pulse.pulse_response(rc_s21, dt=1e-12, points=2 ** 16)
    time = np.arange(-2e-9, 20e-9, 1e-12)
    assert pulse.compare(reference, pulse.Pulse(time, 2 * rc_pulse(time)))["worst_percent"] > 50
    assert pulse.compare(reference, pulse.Pulse(time, -rc_pulse(time)))["worst_percent"] > 150


def test_missing_file_fails(tmp_path):
    print("checking a missing record")
    with pytest.raises(FileNotFoundError, match="missing"):
        pulse.read_ngspice_pulse(tmp_path / "absent.txt", 1.3e-9)


def test_garbled_file_fails(tmp_path):
    print("checking garbled records")
    text = tmp_path / "text.txt"
    text.write_text("0 0\n1e-12 0.1\nsimulation interrupted\n")
    with pytest.raises(ValueError, match="text.txt"):
        pulse.read_ngspice_pulse(text, 1.3e-9)

    columns = tmp_path / "columns.txt"
    np.savetxt(columns, np.zeros((10, 4)))
    with pytest.raises(ValueError, match="two-column"):
        pulse.read_ngspice_pulse(columns, 1.3e-9)

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        pulse.read_ngspice_pulse(empty, 1.3e-9)

    nan = tmp_path / "nan.txt"
    np.savetxt(nan, np.column_stack([np.arange(10) * 1e-12, np.full(10, np.nan)]))
    with pytest.raises(ValueError, match="NaN"):
        pulse.read_ngspice_pulse(nan, 1.3e-9)


def test_compare_without_overlap_fails():
    print("checking records that share no time span")
    early = pulse.Pulse(np.linspace(0, 1e-9, 100), np.ones(100))
    late = pulse.Pulse(np.linspace(2e-9, 3e-9, 100), np.ones(100))
    with pytest.raises(ValueError, match="share no time"):
        pulse.compare(early, late)


def test_bad_s21_fails():
    print("checking an S21 callable that returns the wrong shape or NaN")
    with pytest.raises(ValueError, match="one complex value"):
        pulse.pulse_response(lambda f: np.ones(3), dt=1e-12, points=2 ** 10)
    with pytest.raises(ValueError, match="NaN"):
        pulse.pulse_response(lambda f: np.full(len(f), np.nan), dt=1e-12, points=2 ** 10)
