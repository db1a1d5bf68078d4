import cmath
import math
import os

import numpy as np
import pytest

from calquad import raw, trim, trimbench
from calquad.signal import F_LO
from rawfile import write

G_I = 3.3e-4 * cmath.exp(1j * math.radians(20))
G_Q = 3.3e-4 * cmath.exp(1j * math.radians(110))


def feedthrough_at(target_i, target_q, g_i=G_I, g_q=G_Q):
    return -(g_i * (target_i - trim.START) + g_q * (target_q - trim.START))


@pytest.mark.parametrize("target", [(40.3, 25.7), (25.7, 40.3), (12.2, 50.9)])
def test_solve_gives_known_codes(target):
    d_i, d_q = trim.solve(feedthrough_at(*target), G_I, G_Q)
    assert trim.START + d_i == pytest.approx(target[0], abs=1e-9)
    assert trim.START + d_q == pytest.approx(target[1], abs=1e-9)
    codes, out_of_range = trim.roundings(d_i, d_q)
    low = (math.floor(target[0]), math.floor(target[1]))
    assert codes == [low, (low[0], low[1] + 1), (low[0] + 1, low[1]), (low[0] + 1, low[1] + 1)]
    assert not out_of_range


# swapping the rails' gains swaps the codes
def test_solve_both_orders():
    f = feedthrough_at(40.3, 25.7)
    d_i, d_q = trim.solve(f, G_I, G_Q)
    e_i, e_q = trim.solve(f, G_Q, G_I)
    assert (e_i, e_q) == pytest.approx((d_q, d_i), abs=1e-9)


# a target at the mid-scale carry measures both sides of it
def test_roundings_at_the_carry():
    d_i, d_q = trim.solve(feedthrough_at(31.6, 32.4), G_I, G_Q)
    codes, _ = trim.roundings(d_i, d_q)
    assert codes == [(31, 32), (31, 33), (32, 32), (32, 33)]
    measured = {c: trim.predict(feedthrough_at(31.6, 32.4), G_I, G_Q, c) for c in codes}
    assert trim.best(measured) == (32, 32)


def test_roundings_clamped_at_the_ends():
    codes, out_of_range = trim.roundings(40.0, -40.0)
    assert out_of_range
    assert codes == [(63, 0)]
    codes, out_of_range = trim.roundings(31.0, 0.5)
    assert not out_of_range
    assert codes == [(63, 32), (63, 33)]


@pytest.mark.parametrize("gains", [(0j, G_Q), (G_I, 0j), (G_I, 0.05 * G_Q), (0.05 * G_I, G_Q), (G_I, 2 * G_I),
                                   (G_I, float("nan") + 0j)])
def test_solve_refuses_zero_or_parallel_gains(gains):
    with pytest.raises(trim.TrimError):
        trim.solve(feedthrough_at(40, 25), *gains)


def test_best_in_both_orders():
    assert trim.best({(1, 1): 2e-5, (1, 2): 1e-5}) == (1, 2)
    assert trim.best({(1, 2): 1e-5, (1, 1): 2e-5}) == (1, 2)
    with pytest.raises(trim.TrimError):
        trim.best({})


def test_feedthrough_and_dbc():
    states = [1 + 1j, 1 - 1j, -1 + 1j, -1 - 1j]
    f, scale = trim.feedthrough([s + 0.01 for s in states])
    assert f == pytest.approx(0.01)
    assert scale == pytest.approx(math.sqrt(2), rel=1e-3)
    assert trim.dbc(f, scale) == pytest.approx(20 * math.log10(0.01 / math.sqrt(2)), abs=0.01)
    with pytest.raises(trim.TrimError):
        trim.feedthrough(states[:3])


# one trim code is 2 It against a rail code of 2 Iu, a seventh of the rail vector
def test_trim_gain_scale():
    rail = 0.3 * cmath.exp(0.4j)
    g = rail * 2 / 7 / 600
    assert trim.trim_gain(g, rail) == pytest.approx(1.0)
    assert trim.trim_gain(2 * g, rail) == pytest.approx(2.0)
    with pytest.raises(trim.TrimError):
        trim.trim_gain(g, 0j)


def test_prediction_miss_is_reported():
    scale = 0.45
    assert trim.miss_note(trim.prediction_miss_db(1e-4, 1e-4 * 1.2, scale)) is None
    assert "missed" in trim.miss_note(trim.prediction_miss_db(1e-4, 1e-4 / 2.5, scale))
    assert "missed" in trim.miss_note(trim.prediction_miss_db(1e-4 / 2.5, 1e-4, scale))


def test_held_header(tmp_path):
    header = tmp_path / "in.spice"
    header.write_text("* tt\n.option seed=3 klu\n.temp 25.0\n.param vdd=1.8\n")
    text = open(trimbench.held_header(str(header), str(tmp_path), -20, 1.98)).read()
    assert ".temp -20\n" in text and ".param vdd=1.98\n" in text and "seed=3" in text
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(trimbench.BenchError):
        trimbench.held_header(str(header), str(tmp_path), -20, 1.98)


STATES = trimbench.timeline([trimbench.full_states((32, 32)), [trimbench.State((7, 7), (48, 32))]])


def states_file(path, carrier, trims=None, drop_output=False):
    stop = trimbench.stop_time(STATES)
    t = np.arange(0, stop, 4e-12)
    index = np.clip((t / trimbench.STATE).astype(int), 0, len(STATES) - 1)
    vdd = 1.8
    rails = np.array([s.rails for s in STATES])[index]
    codes = np.array([s.trims for s in (trims or STATES)])[index]
    phasor = 0.3 * np.where(rails[:, 0] == 7, 1, -1) + 0.3j * np.where(rails[:, 1] == 7, 1, -1) + carrier
    phasor = phasor + 1e-4 * (codes[:, 0] - 32) / 16
    output = np.real(phasor * np.exp(2j * np.pi * F_LO * t))
    vectors = {"time": t, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2,
               "v(lo_ref)": 0.4 * np.cos(2 * np.pi * F_LO * t), "v(vdd)": np.full_like(t, vdd)}
    vectors |= {f"v(t{r}{j})": np.where(rails[:, k] == 7, vdd, 0.0) for k, r in enumerate("iq") for j in range(7)}
    vectors |= {f"v(tr{r}{j})": np.where((codes[:, k] >> j) & 1, vdd, 0.0) for k, r in enumerate("iq")
                for j in range(6)}
    if drop_output:
        del vectors["v(outn)"]
    write(path, vectors)


def test_phasors_of_a_known_run(tmp_path):
    path = os.path.join(tmp_path, "search.raw")
    states_file(path, 0.002 * cmath.exp(0.5j))
    found = trimbench.phasors(path, STATES)
    f, scale = trim.feedthrough(found[:4])
    assert f == pytest.approx(0.002 * cmath.exp(0.5j), abs=2e-6)
    assert scale == pytest.approx(0.3 * math.sqrt(2), rel=1e-3)
    assert trim.gain(found[0], found[4]) == pytest.approx(1e-4 / 16, abs=1e-7)


def test_phasors_refuse_a_wrong_trim_code(tmp_path):
    path = os.path.join(tmp_path, "search.raw")
    wrong = trimbench.timeline([trimbench.full_states((32, 32)), [trimbench.State((7, 7), (40, 32))]])
    states_file(path, 0j, trims=wrong)
    with pytest.raises(trimbench.BenchError):
        trimbench.phasors(path, STATES)


def test_phasors_refuse_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(raw.RawError):
        trimbench.phasors(os.path.join(tmp_path, "none.raw"), STATES)
    path = os.path.join(tmp_path, "garbled.raw")
    open(path, "w").write("Title: x\nNo. Variables: 3\ngarbage\n")
    with pytest.raises(raw.RawError):
        trimbench.phasors(path, STATES)
    states_file(path, 0j, drop_output=True)
    with pytest.raises(raw.RawError):
        trimbench.phasors(path, STATES)


def test_pwl_changes_at_state_edges():
    text = trimbench.pwl([1, 1, 0])
    edge = 2 * trimbench.STATE * 1e9
    assert text == f"pwl(0 {{vdd}} {edge - 0.05:.3f}n {{vdd}} {edge + 0.05:.3f}n 0)"
    for (start, stop), k in zip(trimbench.windows(STATES), range(len(STATES))):
        assert k * trimbench.STATE + 0.5e-9 < start < stop < (k + 1) * trimbench.STATE
    read = [start for (start, _), state in zip(trimbench.windows(STATES), STATES) if state.read]
    assert min(read) > trimbench.SETTLE


# every group waits one unread state, after six cycling ones at the start
def test_timeline_skips_the_waits(tmp_path):
    assert [s.read for s in STATES] == [False] * 7 + [True] * 4 + [False, True]
    assert [s.rails for s in STATES[:7]] == [(0, 7), (0, 0), (7, 7), (7, 0), (0, 7), (0, 0), (7, 7)]
    path = os.path.join(tmp_path, "search.raw")
    states_file(path, 0j)
    found = trimbench.phasors(path, STATES)
    assert len(found) == 5
    assert trim.gain(found[0], found[4]) == pytest.approx(1e-4 / 16, abs=1e-7)


def test_phasors_refuse_an_early_window(tmp_path):
    early = [trimbench.State(s.rails, s.trims) for s in trimbench.full_states((32, 32))]
    path = os.path.join(tmp_path, "early.raw")
    global STATES
    saved, STATES = STATES, early
    try:
        states_file(path, 0j)
        with pytest.raises(trimbench.BenchError):
            trimbench.phasors(path, early)
    finally:
        STATES = saved


# a trim's gain is read from the mean of the four states, whatever each state does
def test_rail_gains_from_the_four_states():
    base = [0.3 + 0.3j, 0.3 - 0.3j, -0.3 + 0.3j, -0.3 - 0.3j]
    spread = [1.2, 0.8, 1.1, 0.9]
    moved_i = [s + 16 * G_I * k for s, k in zip(base, spread)]
    moved_q = [s + 16 * G_Q * k for s, k in zip(base, spread[::-1])]
    g_i, g_q = trimbench.rail_gains(base, moved_i, moved_q, 16)
    assert g_i == pytest.approx(G_I, abs=1e-9)
    assert g_q == pytest.approx(G_Q, abs=1e-9)


def test_away_stays_in_range():
    assert trimbench.away(32) == 4 and trimbench.away(59) == 4 and trimbench.away(60) == -4
