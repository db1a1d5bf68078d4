import math
import os

import numpy as np
import pytest

from calquad import figures, post
from calquad.signal import F_LO
from rawfile import CORE_STOP, core_codes, core_lines, write

VDD = 1.8
QPSK = post.QPSK


# codes change 0.2 ns after each capture edge
def code_at(t, captures, codes, before=(0, 0), after=(0, 0)):
    index = np.searchsorted(np.asarray(captures) + 0.2e-9, t, side="right") - 1
    table = np.array([before] + list(codes) + [after])
    return table[np.clip(index + 1, 0, len(table) - 1)]


def thermometer(codes_1d):
    return {j: np.where(codes_1d > j, VDD, 0.0) for j in range(7)}


# 10 mA over the first four symbols and 14 mA over the last four; other values outside
def supply(t, captures):
    return np.select([t < captures[0], t < captures[4], t < captures[8]], [-4e-3, -10e-3, -14e-3], -30e-3)


def tx_files(folder, gains=None, tau=20e-9, step=4e-12, final_gain=1.0, line_fault=False, span=260e-9,
             complement=False, swapped=False):
    gains = gains or [1.0] * 8
    en_up = 10e-9
    captures = [en_up + span + 50e-9 * k for k in range(9)]
    t = np.arange(0, captures[7] + 52e-9, step)
    codes = code_at(t, captures, QPSK + [(0, 0)])
    if complement:
        codes = 7 - codes
    unit = 0.1 / 7  # load volts a level step
    point = (2 * codes[:, 0] - 7) + 1j * (2 * codes[:, 1] - 7)
    if swapped:
        codes = codes[:, ::-1]
        point = point * 1j
    gain = np.ones_like(t)
    for k in range(8):
        gain[(t >= captures[k] + 0.2e-9) & (t < captures[k] + 50.2e-9)] = gains[k]
    wake = np.where(t < en_up, 0.0, 1 - np.exp(-(t - en_up) / tau))
    load = np.real(unit * final_gain * gain * wake * point * np.exp(2j * np.pi * F_LO * t))
    first = captures[0] % 50e-9
    clock = np.where(((t - first) % 50e-9) < 25e-9, VDD, 0.0)
    clock[t < first - 1e-9] = 0.0
    enable = np.where(t > en_up, VDD, 0.0)
    lines = {}
    for rail, column in (("i", 0), ("q", 1)):
        for j, line in thermometer(codes[:, column]).items():
            lines[f"v(t{rail}{j})"] = line
    if line_fault:
        lines["v(tq3)"] = np.where((t > captures[3]) & (t < captures[3] + 20e-9), VDD / 2, lines["v(tq3)"])
    phase = (t * F_LO) % 1
    lo_p = np.where(phase < 0.5, 1.75, 0.05)
    vectors = {"time": t, "v(load)": load, "v(lo_ref)": 0.4 * np.sin(2 * np.pi * F_LO * t), "v(sclk)": clock, "v(en)": enable,
               "v(vdd)": np.full_like(t, VDD), "i(vdd)": supply(t, captures), **lines,
               "v(xdut.loi_p)": lo_p, "v(xdut.loi_n)": 1.8 - lo_p, "v(xdut.loq_p)": lo_p, "v(xdut.loq_n)": 1.8 - lo_p}
    write(os.path.join(folder, "tx.raw"), vectors)
    t_ref = np.arange(0, 80e-9, step)
    write(os.path.join(folder, "tx_ref.raw"), {
        "time": t_ref, "v(lo_ref)": 0.4 * np.sin(2 * np.pi * F_LO * t_ref),
        "v(load)": np.real(unit * (-7 - 7j) * np.exp(2j * np.pi * F_LO * t_ref))})
    return unit


def test_tx_clean(tmp_path):
    unit = tx_files(tmp_path)
    values = post.tx(tmp_path)
    assert values["pout_dbm"] == pytest.approx(figures.dbm(unit * abs(7 + 7j)), abs=0.01)
    assert values["symbol_errors"] == 0
    assert values["power_mw"] == pytest.approx(1.8 * 12.0, rel=1e-3)
    # 1 dB below final: t = 20 ns ln(1 / (1 - 10^(-1/20)))
    assert values["wake_ns"] == pytest.approx(20 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=0.6)
    assert values["lo_high_v"] == pytest.approx(1.75, abs=1e-3)
    assert values["lo_cross_v"] == pytest.approx(0.9, abs=0.05)


@pytest.mark.parametrize("place", [0, 7])
def test_tx_weakest_symbol_either_place(tmp_path, place):
    gains = [1.0] * 8
    gains[place] = 10 ** (-2 / 20)
    unit = tx_files(tmp_path, gains=gains)
    values = post.tx(tmp_path)
    assert values["pout_dbm"] == pytest.approx(figures.dbm(unit * abs(7 + 7j)) - 2, abs=0.01)


@pytest.mark.parametrize("tau", [20e-9, 60e-9])
def test_tx_wake_known_time(tmp_path, tau):
    tx_files(tmp_path, tau=tau)
    values = post.tx(tmp_path)
    assert values["wake_ns"] == pytest.approx(tau * 1e9 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=1.0)


def test_tx_reference_timeline(tmp_path):
    tx_files(tmp_path, tau=60e-9, span=300e-9)
    values = post.BENCHES["tx_wake300"](tmp_path)
    assert values["wake_ns"] == pytest.approx(60 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=1.0)
    assert values["symbol_errors"] == 0


@pytest.mark.parametrize("bench, span", [("tx", 300e-9), ("tx_wake300", 260e-9)])
def test_tx_other_timeline_fails(tmp_path, bench, span):
    tx_files(tmp_path, span=span)
    assert post.main([bench, str(tmp_path)]) == 1


def test_tx_complemented_lines_fail(tmp_path):
    # complemented codes on both rails turn the constellation by 180 degrees, so only the lines show them
    tx_files(tmp_path, complement=True)
    assert post.tx(tmp_path)["symbol_errors"] == 8


def test_tx_swapped_lines_fail(tmp_path):
    # I/Q swapped with one rail inverted is a 90 degree turn; the lines differ on the four symbols with I unlike Q
    tx_files(tmp_path, swapped=True)
    assert post.tx(tmp_path)["symbol_errors"] == 4


def test_tx_short_reference_fails(tmp_path):
    tx_files(tmp_path)
    t_ref = np.arange(0, 40e-9, 4e-12)
    write(tmp_path / "tx_ref.raw", {"time": t_ref, "v(lo_ref)": 0.4 * np.sin(2 * np.pi * F_LO * t_ref),
                                    "v(load)": np.real(0.1 * np.exp(2j * np.pi * F_LO * t_ref))})
    assert post.main(["tx", str(tmp_path)]) == 1


def rewake_file(folder, tau=20e-9, active_gain=1.0, step=4e-12, fall=76e-9, rise=176e-9, drop_edge=False, span=260e-9):
    t = np.arange(0, rise + span + 1e-9, step)
    unit = 0.1 / 7
    envelope = np.where(t < fall, active_gain, np.where(t < rise, 0.0, 1 - np.exp(-(t - rise) / tau)))
    load = np.real(unit * envelope * (-7 - 7j) * np.exp(2j * np.pi * F_LO * t))
    enable = np.where((t < fall) | (t > rise), VDD, 0.0)
    if drop_edge:
        enable = np.where(t < fall, VDD, 0.0)
    vectors = {"time": t, "v(load)": load, "v(lo_ref)": 0.4 * np.sin(2 * np.pi * F_LO * t), "v(en)": enable,
               "v(vdd)": np.full_like(t, VDD)}
    vectors |= {name: np.zeros_like(t) for name in post.LINES}
    write(os.path.join(folder, "rewake.raw"), vectors)


@pytest.mark.parametrize("tau", [20e-9, 60e-9])
def test_rewake_known_time(tmp_path, tau):
    rewake_file(tmp_path, tau=tau)
    values = post.rewake(tmp_path)
    assert values["wake_ns"] == pytest.approx(tau * 1e9 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=1.0)
    assert values["sleep_ns"] == pytest.approx(100, abs=0.1)


def test_rewake_final_from_the_active_period(tmp_path):
    # a re-wake that settles 1.5 dB under the active envelope never arrives
    rewake_file(tmp_path, active_gain=10 ** (1.5 / 20))
    assert post.rewake(tmp_path)["wake_ns"] == pytest.approx(260)


def test_rewake_reference_timeline(tmp_path):
    rewake_file(tmp_path, tau=60e-9, rise=276e-9, span=300e-9)
    values = post.BENCHES["rewake_sleep200"](tmp_path)
    assert values["wake_ns"] == pytest.approx(60 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=1.0)
    assert values["sleep_ns"] == pytest.approx(200, abs=0.1)


@pytest.mark.parametrize("bench, rise", [("rewake", 276e-9), ("rewake_sleep200", 176e-9)])
def test_rewake_other_sleep_fails(tmp_path, bench, rise):
    rewake_file(tmp_path, rise=rise, span=300e-9)
    assert post.main([bench, str(tmp_path)]) == 1


def test_rewake_missing_edge_fails(tmp_path):
    rewake_file(tmp_path, drop_edge=True)
    assert post.main(["rewake", str(tmp_path)]) == 1


# a main run that settles 0.8 dB off the reference run would read its wake early
@pytest.mark.parametrize("offset_db", [-0.8, 0.8, -1.5])
def test_tx_settled_off_the_reference_fails(tmp_path, offset_db):
    tx_files(tmp_path, final_gain=10 ** (offset_db / 20))
    with pytest.raises(post.PostError, match="off the reference"):
        post.tx(tmp_path)


@pytest.mark.parametrize("offset_db", [-0.05, 0.05])
def test_tx_settled_near_the_reference_passes(tmp_path, offset_db):
    tx_files(tmp_path, final_gain=10 ** (offset_db / 20))
    assert post.tx(tmp_path)["final_dbm"] == pytest.approx(figures.dbm(0.1 * math.sqrt(2)), abs=0.01)


def test_tx_symbols_3_and_5_must_agree(tmp_path):
    gains = [1.0] * 8
    gains[4] = 10 ** (-0.2 / 20)
    tx_files(tmp_path, gains=gains)
    with pytest.raises(post.PostError):
        post.tx(tmp_path)


def test_tx_line_off_rail_fails(tmp_path):
    tx_files(tmp_path, line_fault=True)
    assert post.main(["tx", str(tmp_path)]) == 1


def test_tx_missing_reference_fails(tmp_path):
    tx_files(tmp_path)
    os.remove(tmp_path / "tx_ref.raw")
    assert post.main(["tx", str(tmp_path)]) == 1


def test_tx_truncated_fails(tmp_path):
    tx_files(tmp_path)
    blob = (tmp_path / "tx.raw").read_bytes()
    (tmp_path / "tx.raw").write_bytes(blob[: len(blob) // 2])
    assert post.main(["tx", str(tmp_path)]) == 1


def test_post_prints_figures(tmp_path, capsys):
    tx_files(tmp_path)
    assert post.main(["tx", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "pout_dbm = " in out and "symbol_errors = 0" in out


MATCH_CODES = [(k, 7) for k in range(8)] + [(7, k) for k in range(8)] + [(0, 0)]


def match_file(folder, table_i, table_q, carrier=0.0, step=5e-12):
    t = np.arange(0, 212e-9, step)
    captures = [40e-9 + 10e-9 * k for k in range(17)]
    codes = code_at(t, captures, MATCH_CODES, before=(0, 7), after=(0, 0))
    s = np.asarray(table_i)[codes[:, 0]] + np.asarray(table_q)[codes[:, 1]] + carrier
    load = np.real(s * np.exp(2j * np.pi * F_LO * t))
    clock = np.where((t % 10e-9) < 5e-9, VDD, 0.0)
    clock[t < 9e-9] = 0.0
    lines = {}
    for rail, column in (("i", 0), ("q", 1)):
        for j, line in thermometer(codes[:, column]).items():
            lines[f"v(t{rail}{j})"] = line
    write(os.path.join(folder, "match.raw"), {"time": t, "v(load)": load, "v(lo_ref)": np.cos(2 * np.pi * F_LO * t),
                                              "v(sclk)": clock, "v(vdd)": np.full_like(t, VDD), **lines})


# bend and quad in LSB, along and across the rail
def rail(step, bend=0.0, at=3, turn=0.0, quad=0.0):
    values = np.array([(2 * k - 7) * step for k in range(8)], dtype=complex)
    values[at] += (bend + 1j * quad) * 2 * step
    return values * np.exp(1j * turn)


@pytest.mark.parametrize("order", ["i_worse", "q_worse"])
def test_match_known_tables(tmp_path, order):
    bends = (0.2, 0.05) if order == "i_worse" else (0.05, 0.2)
    quads = (0.03, 0.12) if order == "i_worse" else (0.12, 0.03)
    g_q = 10 ** (-0.25 / 20)
    table_i = rail(0.01, bends[0], quad=quads[0])
    table_q = rail(0.01 * g_q, bends[1], at=5, turn=math.pi / 2, quad=quads[1])
    match_file(tmp_path, table_i, table_q, carrier=0.001)
    values = post.match(tmp_path)
    assert values["inl_lsb"] == pytest.approx(0.2, abs=0.005)
    assert values["inl_quad_lsb"] == pytest.approx(0.12, abs=0.005)
    assert values["gain_imb_db"] == pytest.approx(0.25, abs=0.005)
    assert values["phase_err_deg"] == pytest.approx(0.0, abs=0.05)
    # 1 mV of carrier against the four full-code states, each 70 mV a rail
    states = [abs(0.07 * (i + 1j * q * g_q) + 0.001) for i in (1, -1) for q in (1, -1)]
    assert values["ft_dbc"] == pytest.approx(20 * math.log10(0.001 / np.mean(states)), abs=0.05)
    assert values["ft_dbc"] == pytest.approx(-39.7, abs=0.1)


def test_match_bias_not_started(tmp_path):
    match_file(tmp_path, rail(1e-5), rail(1e-5, turn=math.pi / 2))
    with pytest.raises(post.PostError):
        post.match(tmp_path)


# trapezoid lines with ramps of RAMP that start to rise at `rise` and to fall at `fall`
RAMP = 100e-12


def trapezoid(t, rise, fall):
    period = 1 / F_LO
    phase = (t - rise) % period
    top = fall - rise
    return VDD * np.interp(phase, [0, RAMP, top, top + RAMP, period], [0, 1, 1, 0, 0])


# x is how much shorter than half a period a line stays high: it lowers the crossing by VDD x / (2 RAMP)
def lo_pair(t, x_p, x_n):
    period = 1 / F_LO
    p = trapezoid(t, 0.0, period / 2 - x_p)
    n = trapezoid(t, period / 2, period - x_n)
    return p, n


def core_lo_file(folder, shorts_i, shorts_q, drop=None, still=None):
    t = np.arange(0, CORE_STOP, 1e-12)
    i_full, q_full = core_codes(t)
    output = np.real((0.3 * np.where(i_full, 1.0, -1.0) + 0.3j * np.where(q_full, 1.0, -1.0)) * np.exp(2j * np.pi * F_LO * t))
    vectors = {"time": t, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2,
               "v(lo_ref)": 0.4 * np.cos(2 * np.pi * F_LO * t), "v(vdd)": np.full_like(t, VDD)}
    for rail, shorts in (("i", shorts_i), ("q", shorts_q)):
        vectors[f"v(lo{rail}_p)"], vectors[f"v(lo{rail}_n)"] = lo_pair(t, *shorts)
    vectors |= core_lines(t, VDD)
    if still:
        vectors[still] = np.where(t > 20e-9, VDD, 0.0)
    if drop:
        del vectors[drop]
    write(os.path.join(folder, "core.raw"), vectors)


def expected_lo(x_p, x_n):
    period = 1 / F_LO
    cross = VDD / 2 - VDD * (x_p + x_n) / (4 * RAMP)
    return cross, 0.5 - x_p / period, 0.5 - x_n / period


def test_core_lo_lines_complementary(tmp_path):
    core_lo_file(tmp_path, (0.0, 0.0), (0.0, 0.0))
    values = post.core(tmp_path)
    assert values["lo_cross_v"] == pytest.approx(0.9, abs=2e-3)
    for line in ("ip", "in", "qp", "qn"):
        assert values[f"lo_high_{line}"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("order", ["i_worse", "q_worse"])
def test_core_lo_known_crossing_and_duty(tmp_path, order):
    # the worse rail's lines are high 40 % and 38 % of the period and cross at 0.50 V, the better rail's at 0.81 V
    worse, better = (40e-12, 50e-12), (20e-12, 0.0)
    shorts_i, shorts_q = (worse, better) if order == "i_worse" else (better, worse)
    core_lo_file(tmp_path, shorts_i, shorts_q)
    values = post.core(tmp_path)
    for rail, shorts in (("i", shorts_i), ("q", shorts_q)):
        cross, high_p, high_n = expected_lo(*shorts)
        assert values[f"lo_cross_{rail}_v"] == pytest.approx(cross, abs=3e-3)
        assert values[f"lo_high_{rail}p"] == pytest.approx(high_p, abs=1e-3)
        assert values[f"lo_high_{rail}n"] == pytest.approx(high_n, abs=1e-3)
    assert values["lo_cross_v"] == pytest.approx(0.9 - 1.8 * 90 / 400, abs=3e-3)
    assert values["lo_high_min"] == pytest.approx(0.5 - 50e-12 * F_LO, abs=1e-3)
    assert values["amp_mv"] == pytest.approx(300, rel=1e-3)


def test_core_lo_cross_on_sample_points():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    vp = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    vn = np.array([1.0, 0.5, 0.0, 0.5, 1.0])
    assert post.crossing_level(t, vp, vn, [(0.0, 4.0)]) == pytest.approx(0.5)
    assert post.high_fraction(t, vp, [(0.0, 4.0)], 0.75) == pytest.approx(0.25)
    assert post.high_fraction(t, vp, [(0.0, 1.0), (1.0, 2.0)], 0.75) == pytest.approx(0.25)


@pytest.mark.parametrize("line", ["v(loi_p)", "v(loq_n)"])
def test_core_lo_missing_line_fails(tmp_path, line):
    core_lo_file(tmp_path, (0.0, 0.0), (0.0, 0.0), drop=line)
    assert post.main(["core", str(tmp_path)]) == 1


def test_core_lo_still_line_fails(tmp_path):
    # a Q line stuck high never crosses its partner
    core_lo_file(tmp_path, (0.0, 0.0), (0.0, 0.0), still="v(loq_p)")
    with pytest.raises(post.FigureError):
        post.core(tmp_path)
