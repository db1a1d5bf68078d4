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


def rails(gain_i=1.0, gain_q=1.0, turn_deg=0.0, swap=False, gain=0.01):
    points = []
    for code in QPSK:
        i, q = figures.level(code[0]), figures.level(code[1])
        if swap:
            i, q = q, i
        points.append(gain * (gain_i * i + 1j * gain_q * q) * np.exp(1j * math.radians(turn_deg)))
    return points


@pytest.mark.parametrize("gains", [(1.0, 0.2), (0.2, 1.0), (1.0, 0.0), (0.0, 1.0)])
def test_symbol_errors_collapsed_rail(gains):
    # Q at 20 % leaves every symbol 33.7 degrees off and 0 dB, which the rotation fit passes
    assert figures.symbol_errors(rails(*gains), QPSK, 1e-3) == 8


@pytest.mark.parametrize("gains", [(1.0, 10 ** (-2.5 / 20)), (10 ** (-2.5 / 20), 1.0)])
def test_symbol_errors_rail_gain_inside(gains):
    assert figures.symbol_errors(rails(*gains), QPSK, 1e-3) == 0


@pytest.mark.parametrize("gains", [(1.0, 10 ** (-3.5 / 20)), (10 ** (-3.5 / 20), 1.0)])
def test_symbol_errors_rail_gain_outside(gains):
    assert figures.symbol_errors(rails(*gains), QPSK, 1e-3) == 8


@pytest.mark.parametrize("turn_deg", [90, -90, 180])
@pytest.mark.parametrize("gains", [(1.0, 0.9), (0.9, 1.0)])
def test_symbol_errors_turned_constellation_passes(turn_deg, gains):
    assert figures.symbol_errors(rails(*gains, turn_deg=turn_deg), QPSK, 1e-3) == 0


@pytest.mark.parametrize("turn_deg", [0, 90, 180])
@pytest.mark.parametrize("gains", [(1.0, 0.9), (0.9, 1.0)])
def test_symbol_errors_swap_fails(turn_deg, gains):
    assert figures.symbol_errors(rails(*gains, turn_deg=turn_deg, swap=True), QPSK, 1e-3) == 8


@pytest.mark.parametrize("lead_deg", [40, 140])
def test_symbol_errors_rail_phase(lead_deg):
    points = [0.01 * (figures.level(i) + figures.level(q) * np.exp(1j * math.radians(lead_deg))) for i, q in QPSK]
    assert figures.symbol_errors(points, QPSK, 1e-3) == 8


@pytest.mark.parametrize("lead_deg, db, inside", [(46, 0, True), (44, 0, False), (134, 0, True), (136, 0, False),
                                                  (90, 2.9, True), (90, 3.1, False), (90, -2.9, True),
                                                  (90, -3.1, False), (-90, 0, False)])
def test_rails_in_quadrature_limits(lead_deg, db, inside):
    ratio = 10 ** (db / 20) * np.exp(1j * math.radians(lead_deg))
    assert figures.rails_in_quadrature(ratio) is inside


def test_rail_ratio_known():
    points = [s + 0.003 - 0.002j for s in rails(gain_q=0.5, turn_deg=30)]
    assert figures.rail_ratio(points, QPSK) == pytest.approx(0.5j, abs=1e-12)


def test_rail_ratio_needs_both_rails_moving():
    with pytest.raises(FigureError):
        figures.rail_ratio(ideal([(7, 7), (0, 7), (7, 7)]), [(7, 7), (0, 7), (7, 7)])


def line_windows(codes, lines_of=None):
    t = np.arange(len(codes) + 1) * 10e-9
    lines_of = lines_of or codes
    lines = {f"v(t{rail}{j})": np.array([1.8 * (code[r] > j) for code in lines_of] + [0.0])
             for r, rail in enumerate("iq") for j in range(7)}
    windows = [(t[k] + 1e-9, t[k] + 9e-9) for k in range(len(codes))]
    return np.repeat(t, 2)[1:-1], {name: np.repeat(v, 2)[:-2] for name, v in lines.items()}, windows


def test_line_misses_clean():
    t, lines, windows = line_windows(QPSK)
    assert not np.any(figures.line_misses(t, lines, windows, QPSK, 1.8))


@pytest.mark.parametrize("place", [0, 7])
def test_line_misses_one_wrong_count_either_place(place):
    sent = list(QPSK)
    sent[place] = (sent[place][0], 3)
    t, lines, windows = line_windows(QPSK, lines_of=sent)
    assert list(np.nonzero(figures.line_misses(t, lines, windows, QPSK, 1.8))[0]) == [place]


def test_line_misses_complemented_codes():
    t, lines, windows = line_windows(QPSK, lines_of=[(7 - i, 7 - q) for i, q in QPSK])
    assert np.all(figures.line_misses(t, lines, windows, QPSK, 1.8))


def test_line_misses_missing_line_fails():
    t, lines, windows = line_windows(QPSK)
    del lines["v(tq6)"]
    with pytest.raises(FigureError):
        figures.line_misses(t, lines, windows, QPSK, 1.8)


def test_symbol_errors_dead_circuit():
    assert figures.symbol_errors(ideal(QPSK, gain=1e-5), QPSK, 0.01) == 8


def envelope_of(shape, t_en=50e-9, span=300e-9):
    centres = t_en + (np.arange(int((span + 2e-9) * F_LO)) + 0.5) / F_LO
    return centres, shape(centres - t_en)


def test_wake_clean_step_known_time():
    centres, envelope = envelope_of(lambda t: np.where(t < 100e-9, 0.0, 1.0))
    assert figures.wake_time(centres, envelope, 50e-9, 1.0, 300e-9) * 1e9 == pytest.approx(100, abs=0.5)


def test_wake_rising_and_falling_edge():
    rise = envelope_of(lambda t: 1 - np.exp(-t / 20e-9))
    fall = envelope_of(lambda t: 1 + 2 * np.exp(-t / 20e-9))
    # 1 dB low is 0.891 and 1 dB high is 1.122
    assert figures.wake_time(*rise, 50e-9, 1.0, 300e-9) * 1e9 == pytest.approx(20 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=0.5)
    assert figures.wake_time(*fall, 50e-9, 1.0, 300e-9) * 1e9 == pytest.approx(20 * math.log(2 / (10 ** (1 / 20) - 1)), abs=0.5)


def test_wake_slow_tail_reads_300_or_more():
    # design review R5, within 1 dB only at 537 ns
    centres, envelope = envelope_of(lambda t: 10 ** (-6 * np.exp(-t / 300e-9) / 20))
    assert figures.wake_time(centres, envelope, 50e-9, 1.0, 300e-9) * 1e9 >= 300


def test_wake_against_a_settled_final():
    # design review S2, still over 1 dB low at 250 ns against the true final
    centres, envelope = envelope_of(lambda t: np.where(t < 30e-9, 0.0, 10 ** (-1.6 * np.exp(-t / 1e-6) / 20)))
    assert figures.wake_time(centres, envelope, 50e-9, 1.0, 300e-9) * 1e9 > 250


def test_wake_still_off_reads_the_span():
    centres, envelope = envelope_of(lambda t: np.full_like(t, 0.5), span=260e-9)
    assert figures.wake_time(centres, envelope, 50e-9, 1.0, 260e-9) * 1e9 == pytest.approx(260)


def test_wake_is_the_last_time_outside():
    # inside from 40 ns, 1.5 dB low again from 120 to 140 ns; a first entry would read 40
    dip = 10 ** (-1.5 / 20)
    centres, envelope = envelope_of(lambda t: np.where(t < 40e-9, 0.0, np.where((t >= 120e-9) & (t < 140e-9), dip, 1.0)),
                                    span=260e-9)
    assert figures.wake_time(centres, envelope, 50e-9, 1.0, 260e-9) * 1e9 == pytest.approx(140, abs=0.5)


def test_wake_window_must_be_whole():
    centres, envelope = envelope_of(lambda t: np.ones_like(t), span=100e-9)
    with pytest.raises(WindowError):
        figures.wake_time(centres, envelope, 50e-9, 1.0, 300e-9)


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
