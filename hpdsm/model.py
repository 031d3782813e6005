"""Behavioural model of the modulator: the loop equations with the stages' own errors.

    v1[n+1] = -p1 v1[n] + a1 (u[n] - y[n]) - g v2[n] + e1[n]     u[n] = (-1)^n x[n]
    v2[n+1] = -p2 v2[n] + a2 v1[n] + b2 y[n] + e2[n]             y[n] = sign(v2[n] + q[n])
    d[n]    = (-1)^n y[n]

Values are in units of full scale (0.4 V differential). p = 1 - pole error, e is the
noise and offset referred to each stage's output, q the comparator's offset.
"""

import dataclasses

import numpy as np

FS_VOLTS = 0.4
CLOCK_HZ = 1e6
BAND_HZ = 15625.0


@dataclasses.dataclass
class Loop:
    a1: float = 1 / 3
    a2: float = 1 / 2
    b2: float = 1 / 3
    g: float = 0.0064
    pole_error1: float = 0.0
    pole_error2: float = 0.0
    offset1: float = 0.0
    offset2: float = 0.0
    comparator_offset: float = 0.0
    noise1_rms: float = 0.0
    noise2_rms: float = 0.0
    seed: int = 1

    def run(self, x):
        """Demodulated output d[n] for an input x[n] (FS units, baseband)."""
        x = np.asarray(x, dtype=float)
        cycles = x.size
        sign = (-1.0) ** np.arange(cycles)
        u = sign * x
        draw = np.random.default_rng(self.seed)
        e1 = self.offset1 + self.noise1_rms * draw.standard_normal(cycles)
        e2 = self.offset2 + self.noise2_rms * draw.standard_normal(cycles)
        p1, p2 = 1 - self.pole_error1, 1 - self.pole_error2
        v1 = v2 = 0.0
        y = np.empty(cycles)
        for n in range(cycles):
            y[n] = 1.0 if v2 + self.comparator_offset >= 0 else -1.0
            v1, v2 = (-p1 * v1 + self.a1 * (u[n] - y[n]) - self.g * v2 + e1[n],
                      -p2 * v2 + self.a2 * v1 + self.b2 * y[n] + e2[n])
        return sign * y


def tone(cycles, amplitude=0.5, cycle_bin=None, frequency=5000.0):
    """A sine of the given amplitude (FS) on a whole number of periods when cycle_bin is given."""
    n = np.arange(cycles)
    if cycle_bin is not None:
        return amplitude * np.sin(2 * np.pi * cycle_bin * n / cycles)
    return amplitude * np.sin(2 * np.pi * frequency / CLOCK_HZ * n)


def band_bins(cycles):
    return int(BAND_HZ * cycles / CLOCK_HZ)
