import math
import os

import numpy as np
import pytest

from calquad import post
from calquad.signal import F_LO
from rawfile import CORE_STOP, core_codes, core_lines, write

VDD = 1.8


def core_file(folder, rail_i, rail_q, line_fault=False, carrier=0.0, q_lines_as_i=False):
    t = np.arange(0, CORE_STOP, 4e-12)
    i_full, q_full = core_codes(t)
    phasor = rail_i * np.where(i_full, 1.0, -1.0) + 1j * rail_q * np.where(q_full, 1.0, -1.0) + carrier
    output = np.real(phasor * np.exp(2j * np.pi * F_LO * t))
    vectors = {"time": t, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2,
               "v(lo_ref)": 0.4 * np.cos(2 * np.pi * F_LO * t), "v(vdd)": np.full_like(t, VDD)}
    lo = np.where((t * F_LO) % 1 < 0.5, VDD, 0.0)
    vectors |= {"v(loi_p)": lo, "v(loi_n)": VDD - lo, "v(loq_p)": lo, "v(loq_n)": VDD - lo}
    vectors |= core_lines(t, VDD)
    if q_lines_as_i:
        vectors |= {f"v(tq{j})": vectors[f"v(ti{j})"] for j in range(7)}
    if line_fault:
        vectors["v(ti2)"] = np.where(t > 46e-9, VDD / 2, VDD)
    write(os.path.join(folder, "core.raw"), vectors)


@pytest.mark.parametrize("rails", [(0.30, 0.28), (0.28, 0.30)])
def test_lower_rail_either_order(tmp_path, rails):
    core_file(tmp_path, *rails)
    values = post.core(tmp_path)
    assert values["amp_i_mv"] == pytest.approx(rails[0] * 1e3, rel=1e-3)
    assert values["amp_q_mv"] == pytest.approx(rails[1] * 1e3, rel=1e-3)
    assert values["amp_mv"] == pytest.approx(280, rel=1e-3)
    assert values["iq_phase_deg"] == pytest.approx(90, abs=0.1)


def test_line_off_rail_fails(tmp_path):
    core_file(tmp_path, 0.3, 0.3, line_fault=True)
    assert post.main(["core", str(tmp_path)]) == 1


def test_dead_tail_fails(tmp_path):
    core_file(tmp_path, 0.001, 0.001)
    with pytest.raises(post.FigureError):
        post.core(tmp_path)


# 3 mV of carrier against rails of 300 and 280 mV
def test_core_known_feedthrough(tmp_path):
    core_file(tmp_path, 0.30, 0.28, carrier=0.003)
    values = post.core(tmp_path)
    states = [abs(0.30 * i + 0.28j * q + 0.003) for i in (1, -1) for q in (1, -1)]
    assert values["ft_dbc"] == pytest.approx(20 * math.log10(0.003 / np.mean(states)), abs=0.02)
    assert values["ft_dbc"] == pytest.approx(-42.7, abs=0.1)
    assert values["amp_i_mv"] == pytest.approx(300, rel=1e-3)


def test_core_wrong_code_count_fails(tmp_path):
    # the Q lines follow the I code, so the (7,0) and (0,7) windows count the wrong lines
    core_file(tmp_path, 0.3, 0.3, q_lines_as_i=True)
    with pytest.raises(post.FigureError, match="count"):
        post.core(tmp_path)
