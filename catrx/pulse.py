"""Single-bit pulse responses"""
import dataclasses
import pathlib

import numpy as np

UI_S = 500e-12
EDGE_20_80_S = 60e-12
RX_PAD_F = 200e-15
PORT_OHM = 50.0

# 0-100 % ramp of a linear edge whose 20-80 % time is EDGE_20_80_S
RAMP_S = EDGE_20_80_S / 0.6


@dataclasses.dataclass
class Pulse:
    """Pulse response sampled against time from the centre of the driving bit."""
    time: np.ndarray
    value: np.ndarray

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.value = np.asarray(self.value, dtype=float)
        if self.time.ndim != 1 or self.time.shape != self.value.shape or len(self.time) < 3:
            raise ValueError("a pulse needs matching 1-D time and value arrays of 3 or more samples")
        if not np.all(np.isfinite(self.time)) or not np.all(np.isfinite(self.value)):
            raise ValueError("pulse samples contain NaN or infinity")
        if np.any(np.diff(self.time) <= 0):
            raise ValueError("pulse time axis is not strictly increasing")

    @property
    def main_cursor(self):
        return float(self.value.max())

    @property
    def peak_time(self):
        """Time of the maximum, refined by a parabola through the three samples around it."""
        k = int(np.argmax(self.value))
        if k == 0 or k == len(self.value) - 1:
            return float(self.time[k])
        t0, t1, t2 = self.time[k - 1:k + 2]
        v0, v1, v2 = self.value[k - 1:k + 2]
        # fit v = a t^2 + b t + c through the three samples
        coefficients = np.polyfit([t0 - t1, 0.0, t2 - t1], [v0, v1, v2], 2)
        if coefficients[0] >= 0:
            return float(t1)
        return float(t1 - coefficients[1] / (2 * coefficients[0]))

    def at(self, time):
        return np.interp(time, self.time, self.value)


def bit_spectrum(frequency, width=UI_S, ramp=RAMP_S):
    """Fourier transform of a unit trapezoid bit centred on t = 0.

    The bit is `width` wide at 50 % and has linear edges `ramp` long (0-100 %).
    """
    frequency = np.asarray(frequency, dtype=float)
    return width * np.sinc(frequency * width) * np.sinc(frequency * ramp)


def bit_waveform(time, width=UI_S, ramp=RAMP_S):
    """The same unit trapezoid in time, centred on t = 0."""
    time = np.abs(np.asarray(time, dtype=float))
    edge = (width / 2 + ramp / 2 - time) / ramp
    return np.clip(edge, 0.0, 1.0)


def s21_with_pad(s, frequency, capacitance=RX_PAD_F, port_ohm=PORT_OHM):
    """S21 of a two-port (S-parameters of shape (n, 2, 2)) with a shunt pad capacitor on port 2.

    With a 50 ohm source and load this is the pad voltage for a unit bit in a matched load.
    """
    s = np.asarray(s, dtype=complex)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]

    # convert to ABCD, add the shunt admittance and convert back
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = port_ohm * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * port_ohm)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    y = 1j * omega * capacitance
    a, c = a + b * y, c + d * y
    return 2 / (a + b / port_ohm + c * port_ohm + d)


def pulse_response(s21, dt=5e-12, points=2 ** 19, center=1e-9, width=UI_S, ramp=RAMP_S):
    """Response of a linear channel to one unit bit, by inverse FFT of its S21.

    `s21` is a callable returning the complex S21 for an array of frequencies in Hz
    (all above zero), between 50 ohm ports and with the RX pad included (see
    s21_with_pad), so the result is the pad voltage for a 1 V bit into a matched load.
    The DC bin takes the real part of S21 at a thousandth of the bin spacing.
    The record is one period of points * dt seconds. It must be long enough for the
    response to settle, because a tail that has not died out folds back as an offset.
    """
    if points < 16 or points % 2:
        raise ValueError("points must be even and at least 16")
    period = points * dt
    frequency = np.arange(points // 2 + 1) / period

    # sample S21 on the FFT grid
    above_dc = np.asarray(s21(frequency[1:]), dtype=complex)
    near_dc = np.asarray(s21(np.array([frequency[1] * 1e-3])), dtype=complex)
    if above_dc.shape != frequency[1:].shape or near_dc.shape != (1,):
        raise ValueError("S21 must return one complex value per frequency")
    response = np.concatenate([near_dc.real, above_dc])
    if not np.all(np.isfinite(response)):
        raise ValueError("S21 contains NaN or infinity")

    # delay the bit to `center` so that a causal response stays inside the record
    spectrum = response * bit_spectrum(frequency, width, ramp) * np.exp(-2j * np.pi * frequency * center)
    value = np.fft.irfft(spectrum / dt, n=points)
    time = np.arange(points) * dt - center
    return Pulse(time, value)


def read_ngspice_pulse(path, center, column="vd"):
    """Read a pulse response written by ngspice `wrdata` and shift it to the bit centre.

    `center` is the time of the centre of the driving bit in the transient (s).
    Raises FileNotFoundError or ValueError with the file name when the data is unusable.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"ngspice pulse data missing: {path}")
    if not path.read_text(errors="replace").strip():
        raise ValueError(f"{path}: empty wrdata file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise ValueError(f"{path}: not a numeric wrdata table ({err})") from None
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected a two-column wrdata table of time and {column}, "
                         f"got shape {data.shape}")
    time, value = data[:, 0], data[:, 1]

    # drop the repeated time points ngspice writes at breakpoints
    keep = np.concatenate([[True], np.diff(time) > 0])
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time column goes backwards")
    try:
        return Pulse(time[keep] - center, value[keep])
    except ValueError as err:
        raise ValueError(f"{path}: {err}") from None


def compare(reference, simulated, max_shift=2e-12, step=0.1e-12, grid=1e-12):
    """Worst difference between two pulse responses, in percent of the reference main cursor.

    Both pulses carry time from the centre of their own driving bit, so they are aligned by
    their stimuli. Only a residual shift of at most `max_shift` (in `step` increments) is
    searched on top of that, which absorbs sampling and interpolation but lets a wrong
    delay of more than about `max_shift` show up as a difference. The comparison covers
    the time span the two records share.
    """
    start = max(reference.time[0], simulated.time[0]) + max_shift
    stop = min(reference.time[-1], simulated.time[-1]) - max_shift
    if stop - start < 10 * grid:
        raise ValueError("the two pulse responses share no time span to compare")
    time = np.arange(start, stop, grid)
    expected = reference.at(time)
    cursor = reference.main_cursor
    if cursor <= 0:
        raise ValueError("reference pulse has no positive main cursor")

    # search the residual shift
    shifts = np.arange(-max_shift, max_shift + step / 2, step)
    worst = np.array([np.max(np.abs(simulated.at(time + shift) - expected)) for shift in shifts])
    best = int(np.argmin(worst))
    return {
        "worst_percent": float(100 * worst[best] / cursor),
        "shift_s": float(shifts[best]),
        "main_cursor": cursor,
        "simulated_cursor": simulated.main_cursor,
        "peak_time_s": reference.peak_time,
        "simulated_peak_time_s": simulated.peak_time,
        "span_s": (float(start), float(stop)),
    }
