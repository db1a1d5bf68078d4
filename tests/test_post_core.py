import math
import os

import numpy as np
import pytest

from calquad import post
from calquad.signal import F_LO
from rawfile import write

VDD = 1.8


def core_file(folder, rail_i, rail_q, line_fault=False):
    t = np.arange(0, 52.5e-9, 4e-12)
    q_code = np.where(t < 36.5e-9, 1.0, -1.0)
    phasor = rail_i + 1j * rail_q * q_code
    output = np.real(phasor * np.exp(2j * np.pi * F_LO * t))
    vectors = {"time": t, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2,
               "v(lo_ref)": 0.4 * np.cos(2 * np.pi * F_LO * t), "v(vdd)": np.full_like(t, VDD)}
    lo = np.where((t * F_LO) % 1 < 0.5, VDD, 0.0)
    vectors |= {"v(loi_p)": lo, "v(loi_n)": VDD - lo, "v(loq_p)": lo, "v(loq_n)": VDD - lo}
    vectors |= {f"v(ti{j})": np.full_like(t, VDD) for j in range(7)}
    vectors |= {f"v(tq{j})": np.where(t < 36.6e-9, VDD, 0.0) for j in range(7)}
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
