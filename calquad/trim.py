"""Carrier-feedthrough trim: the solve for the codes, their roundings and the figures"""
import math

import numpy as np

CODES = 64
START = 32
STEP = 16
# It = Iu/600 by design; one code moves the rail's differential tail current by 2 It
IT_OVER_IU = 1.0 / 600.0
PREDICTION_MISS_DB = 6.0
# the two gains must be this far from parallel for the solve to mean anything
MIN_SINE = 0.05
# a gain under a tenth of the other's is an array that carries no current
MIN_RATIO = 0.1


class TrimError(Exception):
    pass


def feedthrough(states):
    states = np.asarray(states, dtype=complex)
    if states.shape != (4,) or not np.all(np.isfinite(states)):
        raise TrimError("a feedthrough takes the four full-code phasors")
    scale = float(np.mean(np.abs(states)))
    if scale == 0:
        raise TrimError("the four states have no output")
    return complex(np.mean(states)), scale


def dbc(value, scale):
    if scale <= 0 or not math.isfinite(scale):
        raise TrimError("no full-code output to refer the feedthrough to")
    if abs(value) == 0:
        return -300.0
    return 20.0 * math.log10(abs(value) / scale)


# per code, from the full-code state read at the start code and STEP codes up
def gain(base, up, step=STEP):
    if step == 0:
        raise TrimError("a gain needs two different codes")
    return complex(up - base) / step


# F + gI dI + gQ dQ = 0 in its real and imaginary parts
def solve(f, g_i, g_q):
    values = (f, g_i, g_q)
    if not all(math.isfinite(v.real) and math.isfinite(v.imag) for v in map(complex, values)):
        raise TrimError("the feedthrough or a gain is not finite")
    if min(abs(g_i), abs(g_q)) <= MIN_RATIO * max(abs(g_i), abs(g_q)):
        raise TrimError("a trim gain is zero: its array carries no current")
    det = g_i.real * g_q.imag - g_q.real * g_i.imag
    if abs(det) < MIN_SINE * abs(g_i) * abs(g_q):
        raise TrimError("the two trims move the output along one line")
    d_i = (-f.real * g_q.imag + g_q.real * f.imag) / det
    d_q = (-g_i.real * f.imag + g_i.imag * f.real) / det
    return d_i, d_q


def clamp(code):
    return min(CODES - 1, max(0, code))


# the four roundings of the real solution, each code held inside 0..63
def roundings(d_i, d_q, start=START):
    target_i, target_q = start + d_i, start + d_q
    out_of_range = not (0 <= target_i <= CODES - 1 and 0 <= target_q <= CODES - 1)
    codes_i = [clamp(math.floor(target_i)), clamp(math.floor(target_i) + 1)]
    codes_q = [clamp(math.floor(target_q)), clamp(math.floor(target_q) + 1)]
    found = []
    for code_i in codes_i:
        for code_q in codes_q:
            if (code_i, code_q) not in found:
                found.append((code_i, code_q))
    return found, out_of_range


def predict(f, g_i, g_q, codes, start=START):
    return f + g_i * (codes[0] - start) + g_q * (codes[1] - start)


def best(measured):
    if not measured:
        raise TrimError("no rounding was measured")
    return min(measured, key=lambda codes: abs(measured[codes]))


# the trim's gain per code against the rail's own code step scaled by It/Iu;
# the rail vector is (s7 - s0) / 2, so one rail code is 2/7 of it
def trim_gain(g, rail_vector):
    if abs(rail_vector) == 0:
        raise TrimError("the rail has no output")
    return abs(g) / (abs(rail_vector) * 2.0 / 7.0 * IT_OVER_IU)


def prediction_miss_db(measured, predicted, scale):
    return dbc(measured, scale) - dbc(predicted, scale)


def miss_note(miss_db):
    if abs(miss_db) > PREDICTION_MISS_DB:
        return f"the prediction missed the measured feedthrough by {miss_db:+.1f} dB"
    return None
