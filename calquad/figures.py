import math

import numpy as np

from .signal import F_LO, WindowError, uniform

LOAD_OHM = 50.0


class FigureError(Exception):
    pass


# amplitude is the peak, not rms
def dbm(amplitude, ohms=LOAD_OHM):
    power = abs(amplitude) ** 2 / (2.0 * ohms)
    if power <= 0:
        raise FigureError("zero output: no power to express in dBm")
    return 10.0 * math.log10(power / 1e-3)


def level(code):
    if not 0 <= code <= 7:
        raise FigureError(f"code {code} is outside 0..7")
    return 2 * code - 7


def ideal_point(codes):
    return complex(level(codes[0]), level(codes[1]))


def rail_ratio(phasors, codes):
    s = np.asarray(phasors, dtype=complex)
    levels = np.array([[level(i), level(q)] for i, q in codes], dtype=float)
    if s.size != len(codes):
        raise FigureError("one phasor a symbol is needed")

    # least-squares fit s = a_i I + a_q Q + c
    design = np.column_stack((levels, np.ones(len(codes))))
    if np.linalg.matrix_rank(design) < 3:
        raise FigureError("the codes do not move both rails apart")
    (a_i, a_q, _), *_ = np.linalg.lstsq(design.astype(complex), s, rcond=None)
    if abs(a_i) == 0:
        return math.inf if abs(a_q) else math.nan
    return a_q / a_i


# Q leads I, of equal size
def rails_in_quadrature(ratio, max_deg=45.0, max_db=3.0):
    if not np.isfinite(ratio) or abs(ratio) == 0:
        return False
    off_db = abs(20.0 * math.log10(abs(ratio)))
    off_deg = abs((math.degrees(np.angle(ratio)) - 90.0 + 180.0) % 360.0 - 180.0)
    return off_db <= max_db and off_deg <= max_deg


def symbol_misses(phasors, codes, floor_v, max_deg=45.0, max_db=3.0):
    s = np.asarray(phasors, dtype=complex)
    p = np.array([ideal_point(c) for c in codes])
    if s.size != p.size or s.size == 0:
        raise FigureError("one phasor a symbol is needed")

    # best common rotation, never a mirror, so a swapped rail shows
    rotation = np.angle(np.sum(s * np.conj(p)))
    scale = np.mean(np.abs(s)) / np.mean(np.abs(p))
    turned = s * np.exp(-1j * rotation)

    # a symbol under the floor is an error whatever its angle
    misses = np.zeros(s.size, dtype=bool)
    for k, (value, point) in enumerate(zip(turned, p)):
        if abs(value) < floor_v:
            misses[k] = True
            continue
        off_deg = abs(math.degrees(np.angle(value / point)))
        off_db = abs(20.0 * math.log10(abs(value) / (scale * abs(point))))
        misses[k] = off_deg > max_deg or off_db > max_db

    # A collapsed or swapped rail passes the rotation and scale fit (a Q rail at
    # 20 % leaves every symbol 33.7 degrees off), so a failed rail fit misses
    # every symbol.
    if not rails_in_quadrature(rail_ratio(s, codes), max_deg, max_db):
        misses[:] = True
    return misses


def symbol_errors(phasors, codes, floor_v, max_deg=45.0, max_db=3.0):
    return int(np.count_nonzero(symbol_misses(phasors, codes, floor_v, max_deg, max_db)))


# thermometer lines high against the code sent, at each window's centre
def line_misses(t, lines, windows, codes, vdd):
    if len(windows) != len(codes):
        raise FigureError("one window a code is needed")
    t = np.asarray(t, dtype=float)
    misses = np.zeros(len(codes), dtype=bool)
    for k, ((start, stop), code) in enumerate(zip(windows, codes)):
        centre = (start + stop) / 2
        if not t[0] <= centre <= t[-1]:
            raise WindowError(f"the window at {centre * 1e9:.2f} ns is not inside the data")
        for rail, sent in zip("iq", code):
            names = [f"v(t{rail}{j})" for j in range(7)]
            if missing := [name for name in names if name not in lines]:
                raise FigureError(f"no line {missing[0]}")
            high = sum(np.interp(centre, t, np.asarray(lines[name], dtype=float)) > vdd / 2 for name in names)
            misses[k] |= high != sent
    return misses


def wake_time(centres, magnitudes, t_en, final, span, limit_db=1.0):
    centres = np.asarray(centres, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if final <= 0:
        raise FigureError("the final envelope is zero")
    inside = (centres >= t_en) & (centres <= t_en + span)
    if not np.any(inside):
        raise WindowError("no envelope sample after the enable edge")
    centres, magnitudes = centres[inside], magnitudes[inside]
    if centres[-1] < t_en + span - 2.0 / F_LO:
        raise WindowError("the envelope does not reach the end of the wake window")
    with np.errstate(divide="ignore"):
        off = np.abs(20.0 * np.log10(np.maximum(magnitudes, 1e-30) / final)) > limit_db

    # an envelope still off at the end of the span reads as the span itself
    if off[-1]:
        return span
    if not np.any(off):
        return 0.0
    last = np.nonzero(off)[0][-1]
    half = (centres[1] - centres[0]) / 2 if centres.size > 1 else 0.0
    return min(centres[last] + half - t_en, span)


def check_lines(t, lines, windows, vdd, tolerance=0.1):
    t = np.asarray(t, dtype=float)
    for name, values in lines.items():
        values = np.asarray(values, dtype=float)
        for start, stop in windows:
            inside = (t >= start) & (t <= stop)
            if not np.any(inside):
                raise WindowError(f"no sample of {name} inside the window {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
            samples = np.concatenate((values[inside], np.interp([start, stop], t, values)))
            low, high = samples <= tolerance * vdd, samples >= (1 - tolerance) * vdd
            if not np.all(low | high):
                worst = samples[~(low | high)][0]
                raise WindowError(f"{name} is off its rail ({worst:.3f} V) inside the window "
                                  f"{start * 1e9:.2f}..{stop * 1e9:.2f} ns")
            if np.any(low) and np.any(high):
                raise WindowError(f"{name} changes state inside the window {start * 1e9:.2f}..{stop * 1e9:.2f} ns")


def lo_levels(t, vp, vn, start, stop):
    t = np.asarray(t, dtype=float)
    periods = int((stop - start) * F_LO)
    if periods < 2:
        raise WindowError("the LO window is shorter than two periods")
    _, line_p = uniform(t, vp, start, start + periods / F_LO, periods * 256)
    _, line_n = uniform(t, vn, start, start + periods / F_LO, periods * 256)

    # high level, the mean of the per-period maxima of both lines
    highs = np.concatenate((line_p.reshape(periods, 256).max(axis=1), line_n.reshape(periods, 256).max(axis=1)))

    # crossing level
    difference = line_p - line_n
    index = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    if index.size < 2:
        raise FigureError("the LO lines never cross: the LO is not running")
    fraction = difference[index] / (difference[index] - difference[index + 1])
    cross = line_p[index] + fraction * (line_p[index + 1] - line_p[index])
    return float(np.mean(highs)), float(np.mean(cross))


# end-point INL of a rail's eight code phasors, and its quadrature part (AM-PM)
def inl(table):
    s = np.asarray(table, dtype=complex)
    if s.size != 8:
        raise FigureError("INL takes eight code phasors")
    span = s[7] - s[0]
    if abs(span) == 0:
        raise FigureError("the rail's full-scale step is zero")
    ratio = 7.0 * (s - s[0]) / span
    return ratio.real - np.arange(8), ratio.imag


def worst_abs(*arrays):
    return max(float(np.max(np.abs(np.asarray(a, dtype=float)))) for a in arrays)


def rail_vectors(s77, s70, s07, s00):
    a_i = (s77 + s70 - s07 - s00) / 4.0
    a_q = (s77 + s07 - s70 - s00) / 4.0
    return a_i, a_q


def gain_imbalance_db(s77, s70, s07, s00):
    a_i, a_q = rail_vectors(s77, s70, s07, s00)
    if abs(a_q) == 0 or abs(a_i) == 0:
        raise FigureError("a rail has no output")
    return abs(20.0 * math.log10(abs(a_i) / abs(a_q)))


# Q leads I
def phase_error_deg(s77, s70, s07, s00):
    a_i, a_q = rail_vectors(s77, s70, s07, s00)
    return math.degrees(np.angle(a_q / a_i)) - 90.0


def feedthrough_dbc(s77, s70, s07, s00):
    states = np.array([s77, s70, s07, s00], dtype=complex)
    mean = abs(np.mean(states))
    scale = np.mean(np.abs(states))
    if scale == 0:
        raise FigureError("the four states have no output")
    if mean == 0:
        return -300.0
    return 20.0 * math.log10(mean / scale)


def ripple_pct(t, current, start, stop):
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3 or t[0] > start or t[-1] < stop:
        raise WindowError("the ripple window is not inside the data")
    values = np.asarray(current, dtype=float)[inside]
    mean = np.mean(values)
    if mean == 0:
        raise FigureError("zero mean current")
    return 100.0 * (values.max() - values.min()) / abs(mean)
