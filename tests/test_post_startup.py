import os

import numpy as np
import pytest

from calquad import post
from rawfile import write


# sleep current of case d: 3 uA over 1.795..1.995 us, other values from half a sample outside
def supply(t):
    sleep = np.select([t < 1.7945e-6, t < 1.9955e-6], [-5e-6, -3e-6], -8e-6)
    return np.where((t > 1e-6) & (t < 2e-6), sleep, -10e-3)


def startup_file(folder, tails, ripple=None, inject=(0.0, 0.0, 0.0), drop=None, cut=None, mid_line=None):
    stops = {"a": 11e-6, "b": 4e-6, "c": 2e-6, "d": 4e-6} | (cut or {})
    injects = dict(zip("abd", inject)) | {"c": 0.0}
    for case, level in zip("abcd", tails):
        t = np.linspace(0, stops[case], int(stops[case] / 1e-9) + 1)
        # 10 % lower until 250 ns before the end, outside the 200 ns window
        current = np.where(t < t[-1] - 250e-9, 0.9 * level, level)
        if ripple and case in ripple:
            current = current * (1 + ripple[case] / 200 * np.sin(2 * np.pi * t / 50e-9))
        vectors = {"time": t, "v(vdd)": np.full_like(t, 1.8), "i(vct)": current, "i(vdd)": supply(t),
                   "i(i_inj)": np.full_like(t, injects[case]), "i(i_ref)": np.full_like(t, -80e-6)}
        vectors |= {name: np.zeros_like(t) for name in post.LINES}
        if mid_line == case:
            vectors["v(ti5)"] = np.full_like(t, 0.9)
        if drop and drop[0] == case:
            del vectors[drop[1]]
        write(os.path.join(folder, f"startup_{case}.raw"), vectors)


@pytest.mark.parametrize("low", ["a", "b", "d"])
def test_lowest_start_is_taken(tmp_path, low):
    tails = {case: 4.4e-3 for case in "abcd"}
    tails[low] = 4.0e-3
    startup_file(tmp_path, [tails[c] for c in "abcd"])
    values = post.startup(tmp_path)
    assert values["iref_ratio"] == pytest.approx(4.0 / 4.4)
    assert values["itail_ma"] == pytest.approx(2.2)
    assert values["idd_sleep_after_ua"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("ripple", [{"a": 2.0, "b": 0.5}, {"a": 0.5, "b": 2.0}])
def test_worst_ripple_either_order(tmp_path, ripple):
    startup_file(tmp_path, [4e-3] * 4, ripple=ripple)
    assert post.startup(tmp_path)["ripple_pct"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("inject", [(8e-7, 0, 0), (0, 0, 8e-7)])
def test_larger_injector_either_order(tmp_path, inject):
    startup_file(tmp_path, [4e-3] * 4, inject=inject)
    assert post.startup(tmp_path)["inject_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("cut", [{"a": 5e-6}, {"d": 3e-6}, {"c": 2.5e-6}])
def test_run_off_its_timeline_fails(tmp_path, cut):
    # case a cut at 5 us still reads iref_ratio 1.000 without the length check
    startup_file(tmp_path, [4e-3] * 4, cut=cut)
    assert post.main(["startup", str(tmp_path)]) == 1


# four starts at leakage read ratios of 1.000 without the floor
@pytest.mark.parametrize("tail", [2e-9, 1.7e-3])
def test_dead_bias_fails(tmp_path, tail):
    startup_file(tmp_path, [tail] * 4)
    with pytest.raises(post.FigureError, match="did not start"):
        post.startup(tmp_path)


def test_floor_is_half_the_window_per_rail(tmp_path):
    startup_file(tmp_path, [1.9e-3] * 4)
    assert post.startup(tmp_path)["itail_ma"] == pytest.approx(0.95)


def test_missing_probe_fails(tmp_path):
    startup_file(tmp_path, [4e-3] * 4, drop=("b", "i(i_inj)"))
    assert post.main(["startup", str(tmp_path)]) == 1


def sleep_file(folder, t, current, line=None):
    vectors = {"time": t, "v(vdd)": np.full_like(t, 1.98), "i(vdd)": current}
    vectors |= {name: np.zeros_like(t) for name in post.LINES}
    if line:
        vectors[line[0]] = np.full_like(t, line[1])
    write(folder / "sleep.raw", vectors)


def test_sleep_current(tmp_path):
    t = np.linspace(0, 1e-6, 1001)
    sleep_file(tmp_path, t, np.where(t > 0.5e-6, -2e-6, -1e-3))
    assert post.sleep(tmp_path)["idd_ua"] == pytest.approx(2.0)


def test_sleep_short_run_fails(tmp_path):
    t = np.linspace(0, 0.5e-6, 101)
    sleep_file(tmp_path, t, np.full_like(t, -1e-6))
    assert post.main(["sleep", str(tmp_path)]) == 1


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["tx"]) == 2
    assert post.main(["nobench", "/tmp"]) == 2


def test_sleep_long_run_fails(tmp_path):
    t = np.linspace(0, 2e-6, 2001)
    sleep_file(tmp_path, t, np.full_like(t, -1e-6))
    assert post.main(["sleep", str(tmp_path)]) == 1


def test_sleep_window_is_the_last_200_ns(tmp_path):
    t = np.linspace(0, 1e-6, 1001)
    current = np.where(t > 0.8e-6, -2e-6, np.where(t > 0.5e-6, -7e-6, -1e-3))
    sleep_file(tmp_path, t, current)
    assert post.sleep(tmp_path)["idd_ua"] == pytest.approx(2.0, abs=0.05)


# an unknown decoder output drives 0.5 V into its cell; a high one sets a code that reset forbids
@pytest.mark.parametrize("line", [("v(ti3)", 0.99), ("v(tq0)", 1.98)])
def test_sleep_line_not_held_low_fails(tmp_path, line):
    t = np.linspace(0, 1e-6, 1001)
    sleep_file(tmp_path, t, np.full_like(t, -1e-6), line=line)
    assert post.main(["sleep", str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["a", "d"])
def test_startup_line_off_rail_fails(tmp_path, case):
    startup_file(tmp_path, [4e-3] * 4, mid_line=case)
    with pytest.raises((post.FigureError, post.WindowError)):
        post.startup(tmp_path)
