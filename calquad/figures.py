"""The figures of the specification, as functions of phasors and waveforms.

Conventions (the plan's): code k gives rail level 2k - 7; a QPSK symbol (i, q)
uses codes 7 or 0; the ideal output is proportional to L_I + j L_Q. Power is
into the 50 ohm load, from the peak phasor of the load voltage.
"""
import math

import numpy as np

from .signal import WindowError

LOAD_OHM = 50.0


class FigureError(Exception):
    """The waveform cannot give the figure: the run is not valid."""


def dbm(amplitude, ohms=LOAD_OHM):
    """Power in dBm of a sine of this peak amplitude (volts) across ohms."""
    power = abs(amplitude) ** 2 / (2.0 * ohms)
    if power <= 0:
        raise FigureError("zero output: no power to express in dBm")
    return 10.0 * math.log10(power / 1e-3)


def level(code):
    """Rail level of a code, -7..+7 in steps of 2."""
    if not 0 <= code <= 7:
        raise FigureError(f"code {code} is outside 0..7")
    return 2 * code - 7


def ideal_point(codes):
    return complex(level(codes[0]), level(codes[1]))


def symbol_errors(phasors, codes, floor_v, max_deg=45.0, max_db=3.0):
    """Symbols off their ideal point by more than max_deg or max_db after the best
    common rotation (the rotation that best maps the ideal points onto the
    measured ones; no mirror, so a swapped rail shows). The magnitude reference
    is the mean measured magnitude scaled to each point; a symbol below floor_v
    counts as an error whatever its angle."""
    s = np.asarray(phasors, dtype=complex)
    p = np.array([ideal_point(c) for c in codes])
    if s.size != p.size or s.size == 0:
        raise FigureError("one phasor a symbol is needed")
    rotation = np.angle(np.sum(s * np.conj(p)))
    scale = np.mean(np.abs(s)) / np.mean(np.abs(p))
    turned = s * np.exp(-1j * rotation)
    errors = 0
    for value, point in zip(turned, p):
        if abs(value) < floor_v:
            errors += 1
            continue
        off_deg = abs(math.degrees(np.angle(value / point)))
        off_db = abs(20.0 * math.log10(abs(value) / (scale * abs(point))))
        errors += off_deg > max_deg or off_db > max_db
    return errors


def wake_time(centres, magnitudes, t_en, final, span=300e-9, limit_db=1.0):
    """Seconds from t_en to the end of the last one-period envelope sample in
    t_en..t_en+span that lies more than limit_db from final. When the envelope
    is still outside at the end of the span, the span itself is returned (the
    figure then reads 300 ns or more)."""
    centres = np.asarray(centres, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if final <= 0:
        raise FigureError("the final envelope is zero")
    inside = (centres >= t_en) & (centres <= t_en + span)
    if not np.any(inside):
        raise WindowError("no envelope sample after the enable edge")
    c, m = centres[inside], magnitudes[inside]
    if c[-1] < t_en + span - 2.0 / 2.44e9:
        raise WindowError("the envelope does not reach the end of the wake window")
    with np.errstate(divide="ignore"):
        off = np.abs(20.0 * np.log10(np.maximum(m, 1e-30) / final)) > limit_db
    if off[-1]:
        return span
    if not np.any(off):
        return 0.0
    last = np.nonzero(off)[0][-1]
    half = (c[1] - c[0]) / 2 if c.size > 1 else 0.0
    return min(c[last] + half - t_en, span)


def check_lines(t, lines, windows, vdd, tolerance=0.1):
    """Raise WindowError when a thermometer line is off its rail, or changes
    state, inside any window (start, stop)."""
    t = np.asarray(t, dtype=float)
    for name, values in lines.items():
        values = np.asarray(values, dtype=float)
        for start, stop in windows:
            inside = (t >= start) & (t <= stop)
            if not np.any(inside):
                raise WindowError(f"no sample of {name} inside the window {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
            v = np.concatenate((values[inside], np.interp([start, stop], t, values)))
            low, high = v <= tolerance * vdd, v >= (1 - tolerance) * vdd
            if not np.all(low | high):
                worst = v[~(low | high)][0]
                raise WindowError(f"{name} is off its rail ({worst:.3f} V) inside the window "
                                  f"{start * 1e9:.2f}..{stop * 1e9:.2f} ns")
            if np.any(low) and np.any(high):
                raise WindowError(f"{name} changes state inside the window {start * 1e9:.2f}..{stop * 1e9:.2f} ns")


def lo_levels(t, vp, vn, start, stop):
    """(high level, crossing level) of a complementary LO pair between start and
    stop: the mean of the per-period maxima of both lines, and the mean
    voltage at which they cross."""
    t = np.asarray(t, dtype=float)
    periods = int((stop - start) * 2.44e9)
    if periods < 2:
        raise WindowError("the LO window is shorter than two periods")
    from .signal import uniform
    grid, p = uniform(t, vp, start, start + periods / 2.44e9, periods * 256)
    _, n = uniform(t, vn, start, start + periods / 2.44e9, periods * 256)
    highs = np.concatenate((p.reshape(periods, 256).max(axis=1), n.reshape(periods, 256).max(axis=1)))
    d = p - n
    index = np.nonzero(np.sign(d[:-1]) * np.sign(d[1:]) < 0)[0]
    if index.size < 2:
        raise FigureError("the LO lines never cross: the LO is not running")
    w = d[index] / (d[index] - d[index + 1])
    cross = p[index] + w * (p[index + 1] - p[index])
    return float(np.mean(highs)), float(np.mean(cross))


def inl(table):
    """Endpoint INL of a rail's eight code phasors s_0..s_7 (the other rail held):
    INL_k = 7 Re{(s_k - s_0) / (s_7 - s_0)} - k, and its Im part (AM-PM)."""
    s = np.asarray(table, dtype=complex)
    if s.size != 8:
        raise FigureError("INL takes eight code phasors")
    span = s[7] - s[0]
    if abs(span) == 0:
        raise FigureError("the rail's full-scale step is zero")
    ratio = 7.0 * (s - s[0]) / span
    return ratio.real - np.arange(8), ratio.imag


def worst_abs(*arrays):
    """Largest magnitude over every array given."""
    return max(float(np.max(np.abs(np.asarray(a, dtype=float)))) for a in arrays)


def rail_vectors(s77, s70, s07, s00):
    """(a_I, a_Q): each rail's phasor from the four full-code states."""
    a_i = (s77 + s70 - s07 - s00) / 4.0
    a_q = (s77 + s07 - s70 - s00) / 4.0
    return a_i, a_q


def gain_imbalance_db(s77, s70, s07, s00):
    a_i, a_q = rail_vectors(s77, s70, s07, s00)
    if abs(a_q) == 0 or abs(a_i) == 0:
        raise FigureError("a rail has no output")
    return abs(20.0 * math.log10(abs(a_i) / abs(a_q)))


def phase_error_deg(s77, s70, s07, s00):
    """Angle of a_Q from a_I less 90 degrees (Q leads I)."""
    a_i, a_q = rail_vectors(s77, s70, s07, s00)
    return math.degrees(np.angle(a_q / a_i)) - 90.0


def feedthrough_dbc(s77, s70, s07, s00):
    """Mean phasor of the four full-code states over the mean of their magnitudes."""
    states = np.array([s77, s70, s07, s00], dtype=complex)
    mean = abs(np.mean(states))
    scale = np.mean(np.abs(states))
    if scale == 0:
        raise FigureError("the four states have no output")
    if mean == 0:
        return -300.0
    return 20.0 * math.log10(mean / scale)


def ripple_pct(t, current, start, stop):
    """Peak-to-peak of current between start and stop over its mean, in percent."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3 or t[0] > start or t[-1] < stop:
        raise WindowError("the ripple window is not inside the data")
    values = np.asarray(current, dtype=float)[inside]
    mean = np.mean(values)
    if mean == 0:
        raise FigureError("zero mean current")
    return 100.0 * (values.max() - values.min()) / abs(mean)
