"""Uniform resampling and carrier phasors of ngspice transients.

ngspice steps unevenly, so a waveform is first interpolated onto a uniform
grid of SAMPLES points a carrier period. The phasor of y over M whole periods
from t0 is A = (2 / (M N)) sum_k y(t_k) exp(-j w t_k): for y = a cos(w t + p)
it gives a exp(j p), so |A| is the peak amplitude and arg A the phase against
cos(w t) at absolute time.
"""
import numpy as np

F_LO = 2.44e9
SAMPLES = 64


class WindowError(Exception):
    """A measuring window is not whole: it starts before or ends after the data."""


def uniform(t, y, start, stop, count):
    """y interpolated at count evenly spaced times from start (inclusive) to stop (exclusive)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise WindowError("time and signal must be one-dimensional and of one length")
    if np.any(np.diff(t) < 0):
        raise WindowError("time runs backwards")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or stop <= start:
        raise WindowError(f"window {start * 1e9:.3f}..{stop * 1e9:.3f} ns is not inside the data "
                          f"({t[0] * 1e9:.3f}..{t[-1] * 1e9:.3f} ns)")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, t, y)


def phasor(t, y, start, periods, freq=F_LO):
    """Complex peak amplitude of y at freq over a whole number of periods from start."""
    if periods < 1 or int(periods) != periods:
        raise WindowError("a phasor takes a whole number of periods, one or more")
    periods = int(periods)
    count = periods * SAMPLES
    grid, values = uniform(t, y, start, start + periods / freq, count)
    return 2.0 / count * np.sum(values * np.exp(-2j * np.pi * freq * grid))


def envelope(t, y, start, stop, freq=F_LO):
    """One-period phasor magnitudes from start to stop: (period centres, magnitudes)."""
    periods = int(np.floor((stop - start) * freq + 1e-9))
    if periods < 1:
        raise WindowError("the envelope window is shorter than one period")
    count = periods * SAMPLES
    grid, values = uniform(t, y, start, start + periods / freq, count)
    rotor = np.exp(-2j * np.pi * freq * grid) * values
    magnitudes = 2.0 / SAMPLES * np.abs(rotor.reshape(periods, SAMPLES).sum(axis=1))
    centres = start + (np.arange(periods) + 0.5) / freq
    return centres, magnitudes


def rising_edges(t, y, level):
    """Times where y rises through level, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float) - level
    index = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    return t[index] - y[index] * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


def mean_between(t, y, start, stop):
    """Time average of y from start to stop (trapezoidal on the simulator's own points)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or stop <= start:
        raise WindowError(f"window {start * 1e9:.3f}..{stop * 1e9:.3f} ns is not inside the data")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, y)
    return np.trapezoid(values, grid) / (stop - start)
