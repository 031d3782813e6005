"""Measurements on records from the benches and the model."""

import numpy as np
from scipy import optimize


class BadRecord(ValueError):
    """A record that can't give the figure asked of it."""


def _finite(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise BadRecord(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise BadRecord(f"{name} holds a value that is not finite")
    return array


def demodulate(bits, chops):
    """d = (2y - 1)(1 - 2 chop) from registered bits and their paired chop bits (0 or 1)."""
    bits = _finite(bits, "bits")
    chops = _finite(chops, "chops")
    if bits.size != chops.size:
        raise BadRecord(f"{bits.size} bits against {chops.size} chop bits")
    if not (np.isin(bits, (0, 1)).all() and np.isin(chops, (0, 1)).all()):
        raise BadRecord("bits and chop bits must be 0 or 1")
    return (2 * bits - 1) * (1 - 2 * chops)


def logic_levels(volts, vdd):
    """Samples of a logic net as 0 and 1; a sample between 20 % and 80 % of vdd is no level."""
    volts = _finite(volts, "logic samples")
    if vdd <= 0:
        raise BadRecord("vdd must be positive")
    if np.any((volts > 0.2 * vdd) & (volts < 0.8 * vdd)):
        raise BadRecord("a logic sample lies between 20 % and 80 % of vdd")
    return (volts >= 0.5 * vdd).astype(int)


def rising_crossings(time, values, level):
    """Times at which values rise through level, by linear interpolation between samples."""
    time = _finite(time, "times", least=2)
    values = _finite(values, "values", least=2)
    if time.size != values.size or np.any(np.diff(time) < 0):
        raise BadRecord("times must not fall and must match the values")
    below = values < level
    starts = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - values[starts]) / (values[starts + 1] - values[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def triangular_mean(values, length=256):
    """Mean through a triangular window of the given length, taken from the start of the record."""
    values = _finite(values, "triangular mean", least=length)
    window = np.bartlett(length + 2)[1:-1]
    return float(np.sum(window * values[:length]) / np.sum(window))


def sndr(record, signal_bin, band_bins, skip_bins=3):
    """SNDR in dB through a Hann window.

    The signal takes signal_bin and the two bins either side, DC takes the first skip_bins,
    and noise plus distortion is every other bin up to band_bins.
    """
    record = _finite(record, "sndr record", least=16)
    spectrum = np.abs(np.fft.rfft(record * np.hanning(record.size))) ** 2
    if not (skip_bins + 2 <= signal_bin <= band_bins - 2 and band_bins < spectrum.size):
        raise BadRecord(f"signal bin {signal_bin} does not lie inside the band of {band_bins} bins")
    signal = spectrum[signal_bin - 2:signal_bin + 3].sum()
    band = spectrum[skip_bins:band_bins + 1].sum()
    noise = band - signal
    if noise <= 0 or signal <= 0:
        raise BadRecord("no noise or no signal in the band")
    return float(10 * np.log10(signal / noise))


def pole(held):
    """Pole p of a held-state response v[n+1] - v[n+1]' = p (v[n] - ...), fitted on successive differences."""
    held = _finite(held, "held states", least=4)
    steps = np.diff(held)
    if np.dot(steps[:-1], steps[:-1]) == 0:
        raise BadRecord("the held states do not move")
    return float(np.dot(steps[1:], steps[:-1]) / np.dot(steps[:-1], steps[:-1]))


def pole_error_pct(held):
    return 100 * abs(1 + pole(held))


def _second_order_step(time, final, start, zeta, omega, delay):
    t = np.clip(time - delay, 0, None)
    if zeta < 1:
        damped = omega * np.sqrt(1 - zeta ** 2)
        shape = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta * omega / damped * np.sin(damped * t))
    elif zeta == 1:
        shape = 1 - np.exp(-omega * t) * (1 + omega * t)
    else:
        fast, slow = -omega * (zeta + np.sqrt(zeta ** 2 - 1)), -omega * (zeta - np.sqrt(zeta ** 2 - 1))
        shape = 1 - (fast * np.exp(slow * t) - slow * np.exp(fast * t)) / (fast - slow)
    return start + (final - start) * shape


def phase_margin(zeta):
    """Phase margin in degrees of a two-pole loop whose closed-loop damping is zeta."""
    if zeta <= 0:
        raise BadRecord("a damping of zero or less has no phase margin")
    crossing = np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return float(np.degrees(np.arctan2(2 * zeta, crossing)))


def step_damping(time, response):
    """Damping and natural frequency of a step response that starts at time[0], from a second-order least-squares fit."""
    time = _finite(time, "step times", least=20)
    response = _finite(response, "step response", least=20)
    if time.size != response.size or np.any(np.diff(time) <= 0):
        raise BadRecord("step times must rise and match the response")
    start, final = response[0], np.mean(response[-max(3, response.size // 20):])
    if abs(final - start) < 1e-9:
        raise BadRecord("the response has no step")
    crossing = time[np.argmax(np.abs(response - start) > 0.5 * abs(final - start))] - time[0]
    guess = [final, start, 0.6, 2.0 / max(crossing, 1e-12)]
    span = time[-1] - time[0]
    fit = optimize.least_squares(
        lambda p: _second_order_step(time - time[0], *p, 0.0) - response, guess,
        bounds=([-np.inf, -np.inf, 0.02, 0.1 / span], [np.inf, np.inf, 5, 1e4 / span]), x_scale="jac")
    if not fit.success:
        raise BadRecord(f"the step fit failed: {fit.message}")
    return float(fit.x[2]), float(fit.x[3])


def average(time, values, start, stop):
    """Time average of a sampled waveform between start and stop (trapezoidal)."""
    time = _finite(time, "times", least=2)
    values = _finite(values, "values", least=2)
    if time.size != values.size or not (time[0] <= start < stop <= time[-1]):
        raise BadRecord("the window lies outside the record or the record is garbled")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))
