import numpy as np

F_LO = 2.44e9
SAMPLES = 64


class WindowError(Exception):
    pass


# ngspice steps unevenly, so every measurement resamples onto a uniform grid
def uniform(t, y, start, stop, count):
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


# peak amplitude, with the phase against cos(w t) at absolute time
def phasor(t, y, start, periods, freq=F_LO):
    if periods < 1 or int(periods) != periods:
        raise WindowError("a phasor takes a whole number of periods, one or more")
    periods = int(periods)
    count = periods * SAMPLES
    grid, values = uniform(t, y, start, start + periods / freq, count)
    return 2.0 / count * np.sum(values * np.exp(-2j * np.pi * freq * grid))


# the same phasor by the trapezoidal rule on the simulator's own points: linear
# interpolation onto a grid that beats with ngspice's steps leaves an error
# near 1e-4 of the amplitude, which this avoids
def phasor_on_points(t, y, start, periods, freq=F_LO):
    if periods < 1 or int(periods) != periods:
        raise WindowError("a phasor takes a whole number of periods, one or more")
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    stop = start + int(periods) / freq
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise WindowError("time and signal must be one-dimensional and of one length")
    if np.any(np.diff(t) < 0):
        raise WindowError("time runs backwards")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise WindowError(f"window {start * 1e9:.3f}..{stop * 1e9:.3f} ns is not inside the data "
                          f"({t[0] * 1e9:.3f}..{t[-1] * 1e9:.3f} ns)")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 8 * periods:
        raise WindowError("fewer than eight points a period inside the window")
    points = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return 2.0 / (stop - start) * np.trapezoid(values * np.exp(-2j * np.pi * freq * points), points)


# one-period phasor magnitudes at the period centres
def envelope(t, y, start, stop, freq=F_LO):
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
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float) - level
    index = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    return t[index] - y[index] * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


# trapezoidal on the simulator's own points
def mean_between(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or stop <= start:
        raise WindowError(f"window {start * 1e9:.3f}..{stop * 1e9:.3f} ns is not inside the data")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, y)
    return np.trapezoid(values, grid) / (stop - start)
