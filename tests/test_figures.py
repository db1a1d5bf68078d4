import math

import numpy as np
import pytest

from calquad import figures
from calquad.figures import FigureError
from calquad.signal import F_LO, WindowError

QPSK = [(7, 7), (0, 7), (0, 0), (7, 0), (0, 0), (7, 7), (7, 0), (0, 7)]


def ideal(codes, gain=0.01, turn=0.0):
    return [gain * figures.ideal_point(c) * np.exp(1j * turn) for c in codes]


def test_dbm_of_a_known_sine():
    # 0.2 V peak across 50 ohm is 0.4 mW, so an rms reading would be 3 dB off
    assert figures.dbm(0.2) == pytest.approx(10 * math.log10(0.4), abs=1e-9)
    with pytest.raises(FigureError):
        figures.dbm(0)


def test_symbol_errors_clean_and_rotated():
    assert figures.symbol_errors(ideal(QPSK), QPSK, 1e-3) == 0
    assert figures.symbol_errors(ideal(QPSK, turn=2.0), QPSK, 1e-3) == 0


def test_symbol_errors_swapped_rail_shows():
    # a swap of I and Q is a mirror, which no rotation undoes
    swapped = [figures.ideal_point(c).imag + 1j * figures.ideal_point(c).real for c in QPSK]
    assert figures.symbol_errors(swapped, QPSK, 1e-3) >= 4


def test_symbol_errors_one_weak_symbol_either_place():
    for place in (0, 7):
        s = ideal(QPSK)
        s[place] *= 10 ** (-4 / 20)
        assert figures.symbol_errors(s, QPSK, 1e-3) == 1


def test_symbol_errors_dead_circuit():
    assert figures.symbol_errors(ideal(QPSK, gain=1e-5), QPSK, 0.01) == 8


def envelope_of(shape, t_en=50e-9, span=300e-9):
    centres = t_en + (np.arange(int((span + 2e-9) * F_LO)) + 0.5) / F_LO
    return centres, shape(centres - t_en)


def test_wake_clean_step_known_time():
    centres, envelope = envelope_of(lambda t: np.where(t < 100e-9, 0.0, 1.0))
    assert figures.wake_time(centres, envelope, 50e-9, 1.0) * 1e9 == pytest.approx(100, abs=0.5)


def test_wake_rising_and_falling_edge():
    rise = envelope_of(lambda t: 1 - np.exp(-t / 20e-9))
    fall = envelope_of(lambda t: 1 + 2 * np.exp(-t / 20e-9))
    # 1 dB low is 0.891 and 1 dB high is 1.122
    assert figures.wake_time(*rise, 50e-9, 1.0) * 1e9 == pytest.approx(20 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=0.5)
    assert figures.wake_time(*fall, 50e-9, 1.0) * 1e9 == pytest.approx(20 * math.log(2 / (10 ** (1 / 20) - 1)), abs=0.5)


def test_wake_slow_tail_reads_300_or_more():
    # design review R5, within 1 dB only at 537 ns
    centres, envelope = envelope_of(lambda t: 10 ** (-6 * np.exp(-t / 300e-9) / 20))
    assert figures.wake_time(centres, envelope, 50e-9, 1.0) * 1e9 >= 300


def test_wake_against_a_settled_final():
    # design review S2, still over 1 dB low at 250 ns against the true final
    centres, envelope = envelope_of(lambda t: np.where(t < 30e-9, 0.0, 10 ** (-1.6 * np.exp(-t / 1e-6) / 20)))
    assert figures.wake_time(centres, envelope, 50e-9, 1.0) * 1e9 > 250


def test_wake_window_must_be_whole():
    centres, envelope = envelope_of(lambda t: np.ones_like(t), span=100e-9)
    with pytest.raises(WindowError):
        figures.wake_time(centres, envelope, 50e-9, 1.0)


def lines_case(change_at):
    t = np.linspace(0, 100e-9, 10001)
    line = np.clip((t - change_at) / 100e-12, 0, 1) * 1.8
    return t, {"v(ti0)": line, "v(ti1)": np.zeros_like(t)}


def test_lines_at_rails_pass():
    t, lines = lines_case(20e-9)
    figures.check_lines(t, lines, [(30e-9, 60e-9)], 1.8)


def test_line_off_rail_fails():
    # design review R6, an unknown decoder output at mid-rail
    t, lines = lines_case(20e-9)
    lines["v(ti1)"] = np.full_like(t, 0.9)
    with pytest.raises(WindowError):
        figures.check_lines(t, lines, [(30e-9, 60e-9)], 1.8)


def test_window_across_a_code_change_fails():
    # design review R7
    t, lines = lines_case(45e-9)
    with pytest.raises(WindowError):
        figures.check_lines(t, lines, [(30e-9, 60e-9)], 1.8)


def bent_table(bend, rail_step=1.0):
    s = np.array([k + (bend if k == 3 else 0.0) for k in range(8)], dtype=complex) * rail_step
    return s + 5.0 + 5.0j  # the other rail cancels


def test_inl_straight_and_bent():
    straight, quad = figures.inl(bent_table(0))
    assert np.max(np.abs(straight)) == pytest.approx(0, abs=1e-12)
    bent, _ = figures.inl(bent_table(0.3))
    assert bent[3] == pytest.approx(0.3)
    assert np.max(np.abs(quad)) == pytest.approx(0, abs=1e-12)


def test_inl_am_pm_goes_to_quadrature():
    s = bent_table(0).astype(complex)
    s[4] += 0.2j
    inl, quad = figures.inl(s)
    assert np.max(np.abs(inl)) == pytest.approx(0, abs=1e-12)
    assert quad[4] == pytest.approx(0.2)


def test_inl_worst_rail_in_both_orders():
    # design review R8
    a, _ = figures.inl(bent_table(0.1))
    b, _ = figures.inl(bent_table(-0.25))
    assert figures.worst_abs(a, b) == pytest.approx(0.25)
    assert figures.worst_abs(b, a) == pytest.approx(0.25)


def four_states(g_i=1.0, g_q=1.0, phase_q=90.0, carrier=0.0):
    a_i, a_q = g_i, g_q * np.exp(1j * math.radians(phase_q))
    s = {(i, q): (1 if i else -1) * a_i + (1 if q else -1) * a_q + carrier for i in (1, 0) for q in (1, 0)}
    return s[1, 1], s[1, 0], s[0, 1], s[0, 0]


def test_gain_imbalance_both_orders():
    assert figures.gain_imbalance_db(*four_states(g_i=1.0, g_q=10 ** (-0.3 / 20))) == pytest.approx(0.3)
    assert figures.gain_imbalance_db(*four_states(g_i=10 ** (-0.3 / 20), g_q=1.0)) == pytest.approx(0.3)


def test_phase_error_sign():
    assert figures.phase_error_deg(*four_states(phase_q=95)) == pytest.approx(5)
    assert figures.phase_error_deg(*four_states(phase_q=85)) == pytest.approx(-5)


def test_feedthrough_known():
    # carrier against state magnitudes of sqrt(2), with a small spread
    value = figures.feedthrough_dbc(*four_states(carrier=0.01))
    assert value == pytest.approx(20 * math.log10(0.01 / math.sqrt(2)), abs=0.05)
    assert figures.feedthrough_dbc(*four_states()) < -200


def test_lo_levels_of_a_square_pair():
    t = np.arange(0, 20e-9, 1e-12)
    phase = (t * F_LO) % 1
    p = np.where(phase < 0.5, 1.7, 0.1)
    n = np.where(phase < 0.5, 0.1, 1.7)
    high, cross = figures.lo_levels(t, p, n, 1e-9, 19e-9)
    assert high == pytest.approx(1.7, abs=1e-6)
    assert cross == pytest.approx(0.9, abs=0.02)


def test_lo_levels_still_lo_fails():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(FigureError):
        figures.lo_levels(t, np.full_like(t, 1.7), np.full_like(t, 0.1), 1e-9, 19e-9)


def test_ripple_pct():
    t = np.linspace(0, 1e-6, 1001)
    i = 2e-3 * (1 + 0.005 * np.sin(2 * np.pi * t / 100e-9))
    assert figures.ripple_pct(t, i, 0.8e-6, 1e-6) == pytest.approx(1.0, rel=0.01)


def test_symbol_errors_q_rail_turned_180():
    # fault F2, Q LO lines crossed, mirrors the constellation
    flipped = [np.conj(s) for s in ideal(QPSK)]
    assert figures.symbol_errors(flipped, QPSK, 1e-3) >= 4
