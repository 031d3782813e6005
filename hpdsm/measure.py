"""Measurements on records from the benches and the model."""

import numpy as np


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


def average(time, values, start, stop):
    """Time average of a sampled waveform between start and stop (trapezoidal)."""
    time = _finite(time, "times", least=2)
    values = _finite(values, "values", least=2)
    if time.size != values.size or not (time[0] <= start < stop <= time[-1]):
        raise BadRecord("the window lies outside the record or the record is garbled")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))
