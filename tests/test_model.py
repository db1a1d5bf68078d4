import math
import os
import shutil

import numpy as np
import pytest

import rawfile
from calquad import model, raw
from calquad.signal import F_LO

UNIT = 300e-6
BALUN_DB = 1.08


def ideal_tables(unit=UNIT, balun_db=BALUN_DB):
    # peak load voltage of one rail at full code: 1/2 V^2 / 50 = 1/2 ((2/pi) 7 Iu)^2 200 ohm less the balun
    primary_w = 0.5 * (2 / math.pi * 7 * unit) ** 2 * 200.0
    peak = math.sqrt(2 * 50.0 * primary_w * 10 ** (-balun_db / 10))
    levels = (2 * np.arange(8) - 7) / 7
    return peak * levels + 0j, 1j * peak * levels


def full_code_dbm(table_i, table_q):
    return model.to_dbm(model.full_code_power_w([model.state(table_i, table_q, i, q) for i, q in model.FULL_CODE]))


def test_ideal_tables_give_the_closed_form_power():
    closed = 10 * math.log10((2 / math.pi) ** 2 * (7 * UNIT) ** 2 * 200.0 / 1e-3) - BALUN_DB
    assert full_code_dbm(*ideal_tables()) == pytest.approx(closed, abs=0.01)
    assert closed == pytest.approx(-4.47 - 1.08, abs=0.01)


def test_one_rail_up_3_db_moves_power_by_the_closed_form_amount():
    table_i, table_q = ideal_tables()
    gain = 10 ** (3 / 20)
    moved = full_code_dbm(table_i * gain, table_q) - full_code_dbm(table_i, table_q)
    assert moved == pytest.approx(10 * math.log10((gain ** 2 + 1) / 2), abs=0.01)
    assert moved == pytest.approx(1.76, abs=0.01)
    # the other rail, the same
    assert full_code_dbm(table_i, table_q * gain) - full_code_dbm(table_i, table_q) == pytest.approx(moved, abs=1e-9)


def test_feedthrough_adds_to_power_and_shows_in_its_figure():
    table_i, table_q = ideal_tables()
    offset = 0.1 * abs(table_i[7])
    states = [model.state(table_i + offset, table_q, i, q) for i, q in model.FULL_CODE]
    # mean of the four states 0.1, mean magnitude (|1.1 + j| + |0.9 + j|) / 2
    magnitude = (abs(1.1 + 1j) + abs(0.9 + 1j)) / 2
    assert model.feedthrough_dbc(states) == pytest.approx(20 * math.log10(0.1 / magnitude), abs=0.001)


def test_q_turned_by_180_degrees_moves_iq_phase_by_180():
    table_i, table_q = ideal_tables()
    assert model.iq_phase_deg(table_i, table_q) == pytest.approx(90.0, abs=1e-9)
    assert model.iq_phase_deg(table_i, -table_q) == pytest.approx(-90.0, abs=1e-9)
    turned = table_q * np.exp(1j * math.radians(30))
    assert model.iq_phase_deg(table_i, turned) == pytest.approx(120.0, abs=1e-9)


def test_evm_of_ideal_tables_and_of_a_gain_imbalance():
    table_i, table_q = ideal_tables()
    codes = model.qpsk_record(400)
    points = model.ideal(codes)
    times, gains = np.array([0.0]), np.array([1.0])
    clean = model.burst(table_i, table_q, codes, 0.0, 1e-12, times, gains, 0.0, 0.0)
    assert model.evm_pct(clean, points) == pytest.approx(0.0, abs=1e-3)

    # Q 10 % high: EVM = (e/2) / (1 + e/2)
    skewed = model.burst(table_i, table_q * 1.1, codes, 0.0, 1e-12, times, gains, 0.0, 0.0)
    assert model.evm_pct(skewed, points) == pytest.approx(100 * 0.05 / 1.05, abs=0.01)


def test_evm_shows_a_mirrored_rail():
    table_i, table_q = ideal_tables()
    codes = model.qpsk_record(400)
    points = model.ideal(codes)
    times, gains = np.array([0.0]), np.array([1.0])
    mirrored = model.burst(table_i, -table_q, codes, 0.0, 1e-12, times, gains, 0.0, 0.0)
    assert model.evm_pct(mirrored, points) > 90


def test_noise_moves_evm_by_its_rms():
    table_i, table_q = ideal_tables()
    codes = model.qpsk_record(1000)
    points = model.ideal(codes)
    times, gains = np.array([0.0]), np.array([1.0])

    # own noise along each axis of 5 % of the half span: 5 % EVM, to the draw's spread
    own = model.burst(table_i, table_q, codes, 0.0, 1e-12, times, gains, 0.05, 0.0)
    assert model.evm_pct(own, points) == pytest.approx(5.0, abs=0.4)

    # a common 5 % change of every tail current: 5 % EVM
    common = model.burst(table_i, table_q, codes, 0.0, 1e-12, times, gains, 0.0, 0.05)
    assert model.evm_pct(common, points) == pytest.approx(5.0, abs=0.4)

    both = model.burst(table_i, table_q, codes, 0.0, 1e-12, times, gains, 0.05, 0.05)
    assert model.evm_pct(both, points) == pytest.approx(5.0 * math.sqrt(2), abs=0.5)


def test_bias_noise_is_one_draw_on_both_rails_along_the_symbol():
    table_i, table_q = ideal_tables()
    codes = model.qpsk_record(1000)
    times, gains = np.array([0.0]), np.array([1.0])
    clean = model.burst(table_i, table_q, codes, 0.0, 1e-12, times, gains, 0.0, 0.0)
    common = model.burst(table_i, table_q, codes, 0.0, 1e-12, times, gains, 0.0, 0.05)

    # every symbol scaled by a real factor, so I and Q move together, code 0 included
    ratio = (common - clean) / clean
    assert np.max(np.abs(ratio.imag)) < 1e-5
    assert np.std(ratio.real) == pytest.approx(0.05, rel=0.1)

    # own noise is not along the symbol
    own = model.burst(table_i, table_q, codes, 0.0, 1e-12, times, gains, 0.05, 0.0)
    assert np.std(((own - clean) / clean).imag) > 0.02


def test_step_mean_of_a_first_order_step():
    assert model.step_mean(0.0, 500e-9, 0.0, 1e-9) == pytest.approx(1 - 1e-9 / 500e-9, rel=1e-9)
    assert model.step_mean(0.0, 1e-9, 2e-9, 0.3e-9) == 0.0
    assert model.step_mean(0.0, 1e-9, 0.0, 1e-15) == pytest.approx(1.0, abs=1e-6)


def test_rail_noise_with_no_bias_share_is_the_power_sum():
    own, bias = model.rail_noise(300e-6, 200e-9, 0.0)
    assert own == pytest.approx(math.sqrt(7) * 200e-9 / (7 * 300e-6), rel=1e-12)
    assert bias == 0.0


def test_rail_noise_from_the_bias_alone_adds_in_amplitude():
    own, bias = model.rail_noise(300e-6, 0.0, 200e-9)
    assert own == 0.0
    assert bias == pytest.approx(7 * 200e-9 / (7 * 300e-6), rel=1e-12)
    power_sum = math.sqrt(7) * 200e-9 / (7 * 300e-6)
    assert 20 * math.log10(math.hypot(own, bias) / power_sum) == pytest.approx(8.45, abs=0.01)


CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def noise_case(name):
    return model.read_noise(os.path.join(CASES, name))


def test_the_bias_share_is_the_difference_of_the_two_noise_runs():
    # 250 nA on the real bias, 200 nA on held lines: 150 nA from the bias
    unit, own, bias = model.split_noise(noise_case("noise_real.log"), noise_case("noise_held.log"))
    assert unit == pytest.approx(300e-6, rel=1e-6)
    assert own == pytest.approx(200e-9, rel=1e-6)
    assert bias == pytest.approx(150e-9, rel=1e-6)


def test_a_held_run_noisier_than_the_real_bias_fails():
    with pytest.raises(model.ModelError):
        model.split_noise(noise_case("noise_real.log"), noise_case("noise_held_noisier.log"))
    # the two runs the other way round, the same
    with pytest.raises(model.ModelError):
        model.split_noise(noise_case("noise_held.log"), noise_case("noise_real.log"))
    # within the tolerance the bias share reads zero
    _, own, bias = model.split_noise(noise_case("noise_real.log"), noise_case("noise_held_equal.log"))
    assert own == pytest.approx(250.5e-9, rel=1e-6)
    assert bias == 0.0


def test_noise_runs_at_two_operating_points_fail():
    with pytest.raises(model.ModelError):
        model.split_noise(noise_case("noise_real.log"), noise_case("noise_held_other_point.log"))


RAIL_I_STOP = 248.5e-9
RAIL_Q_STOP = 104.5e-9


# a rail run written as the bench writes it: SCLK at 8 + 8k ns, codes changing after each capture
def write_rail_run(path, rail, first, stop, phasors, lo_ref=False):
    step = 1 / F_LO / 64
    t = np.arange(0, stop, step)
    vdd = 1.8
    clock = np.where(((t - 7.5e-9) % 8e-9 < 4e-9) & (t > 7.5e-9), vdd, 0.0)
    captures = first + 8e-9 * np.arange(8)
    code = np.zeros(t.size, dtype=int)
    load = np.zeros(t.size)
    for k, edge in enumerate(captures):
        after = t >= edge + 0.3e-9
        code[after] = k
    for k in range(8):
        at = code == k
        load[at] = abs(phasors[k]) * np.cos(2 * np.pi * F_LO * t[at] + np.angle(phasors[k]))
    vectors = {"time": t, "v(load)": load, "v(sclk)": clock, "v(en)": np.full(t.size, vdd),
               "v(vdd)": np.full(t.size, vdd)}
    for j in range(7):
        for name in "iq":
            high = (code > j) if name == rail else np.zeros(t.size, dtype=bool)
            vectors[f"v(t{name}{j})"] = np.where(high, vdd, 0.0)
    if lo_ref:
        vectors["v(lo_ref)"] = np.zeros(t.size)
    rawfile.write(path, vectors)


def test_a_rail_run_with_the_loip_source_at_rest_gives_the_q_table_its_phase(tmp_path):
    phasors = 0.2 * np.exp(1j * np.radians(np.linspace(-100, 40, 8)))
    path = tmp_path / "rail_q.raw"
    write_rail_run(path, "q", model.RAIL_Q_FIRST, RAIL_Q_STOP, phasors, lo_ref=True)
    table, _ = model.rail_table(raw.read_one(str(path)), "q", model.RAIL_Q_FIRST)
    # the load's cos phase against the LOIP sine: 90 degrees on
    turned = np.degrees(np.angle(table / phasors))
    assert np.allclose(turned, 90.0, atol=0.2)
    assert np.allclose(np.abs(table), 0.2, rtol=2e-3)


def test_a_wrong_code_in_a_window_fails(tmp_path):
    phasors = 0.2 * np.ones(8) * np.exp(1j * np.radians(np.arange(8) * 10))
    path = tmp_path / "rail_q.raw"
    write_rail_run(path, "q", model.RAIL_Q_FIRST, RAIL_Q_STOP, phasors)
    # the I lines carry the sweep, not the Q lines
    with pytest.raises(model.ModelError):
        model.rail_table(raw.read_one(str(path)), "i", model.RAIL_Q_FIRST)


def end_spread_table(spread_db, rail):
    # code 0 spread_db from code 7, the codes between on a line
    top = 0.2 * np.exp(1j * math.radians(30 if rail == "i" else 120))
    bottom = -top * 10 ** (spread_db / 20)
    return bottom + (top - bottom) * np.arange(8) / 7


@pytest.mark.parametrize("rail", ["i", "q"])
@pytest.mark.parametrize("spread_db", [0.19, -0.19])
def test_a_rail_table_with_its_ends_within_0_2_db_passes(tmp_path, rail, spread_db):
    first, stop = (model.RAIL_I_FIRST, RAIL_I_STOP) if rail == "i" else (model.RAIL_Q_FIRST, RAIL_Q_STOP)
    path = tmp_path / f"rail_{rail}.raw"
    write_rail_run(path, rail, first, stop, end_spread_table(spread_db, rail))
    table, _ = model.rail_table(raw.read_one(str(path)), rail, first)
    assert 20 * math.log10(abs(table[0]) / abs(table[7])) == pytest.approx(spread_db, abs=0.005)


@pytest.mark.parametrize("rail", ["i", "q"])
@pytest.mark.parametrize("spread_db", [0.21, -0.21])
def test_a_rail_table_with_its_ends_over_0_2_db_apart_fails(tmp_path, rail, spread_db):
    first, stop = (model.RAIL_I_FIRST, RAIL_I_STOP) if rail == "i" else (model.RAIL_Q_FIRST, RAIL_Q_STOP)
    path = tmp_path / f"rail_{rail}.raw"
    write_rail_run(path, rail, first, stop, end_spread_table(spread_db, rail))
    with pytest.raises(model.ModelError, match="not trusted"):
        model.rail_table(raw.read_one(str(path)), rail, first)


def test_a_window_before_the_lo_buffers_settle_fails(tmp_path):
    path = tmp_path / "rail_q.raw"
    write_rail_run(path, "q", 16e-9, RAIL_Q_STOP, end_spread_table(0.0, "q"))
    with pytest.raises(model.ModelError, match="before the lo buffers settle"):
        model.rail_table(raw.read_one(str(path)), "q", 16e-9)


def test_a_missing_or_garbled_rail_run_fails(tmp_path, capsys):
    for run in ("rail_i", "rail_q", "check", "noise", "noise_held"):
        os.makedirs(tmp_path / run)
    shutil.copy(os.path.join(os.path.dirname(__file__), "cases", "truncated.raw"), tmp_path / "rail_i" / "rail_i.raw")
    assert model.main([str(tmp_path)]) == 1
    assert "FAILED" in capsys.readouterr().err
    os.remove(tmp_path / "rail_i" / "rail_i.raw")
    with pytest.raises(raw.RawError):
        model.run(str(tmp_path))


def test_the_noise_log_is_read_strictly(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("i(vop) = 3.0e-04\ni(von) = 1.0e-11\nonoise_total = 2.0e-04\n")
    unit, cell = model.read_noise(str(log))
    assert unit == pytest.approx(300e-6, rel=1e-6)
    assert cell == pytest.approx(200e-9, rel=1e-9)
    log.write_text("i(vop) = 3.0e-04\ni(von) = 1.0e-11\n")
    with pytest.raises(model.ModelError):
        model.read_noise(str(log))
    log.write_text("i(vop) = 3.0e-04\ni(von) = 1.0e-11\nonoise_total = nan\n")
    with pytest.raises(model.ModelError):
        model.read_noise(str(log))


class Trace:
    def __init__(self, time, load):
        self.time, self.vectors = time, {"v(load)": load}

    def __getitem__(self, name):
        return self.vectors[name]


def test_the_step_fit_finds_a_known_delay_and_time_constant():
    delay, tau = 1.5e-9, 0.25e-9
    captures = 10e-9 + 8e-9 * np.arange(4)
    table = np.array([0.1, -0.05j, 0.2 + 0.1j])
    previous = 0.15 + 0j
    t = np.arange(0, captures[-1] + 1e-9, 1 / F_LO / 128)
    envelope = np.full(t.size, previous, dtype=complex)
    values = [previous] + list(table)
    for k, edge in enumerate(captures[:-1]):
        after = t >= edge + delay
        envelope[after] = values[k + 1] + (values[k] - values[k + 1]) * np.exp(-(t[after] - edge - delay) / tau)
    # the tables are referred to the LOIP source, the load is not
    load = np.real(envelope * model.REFERENCE * np.exp(2j * np.pi * F_LO * t))
    found_delay, found_tau = model.fit_step(Trace(t, load), captures, table, previous)
    assert found_delay == pytest.approx(delay, abs=20e-12)
    assert found_tau == pytest.approx(tau, rel=0.1)
