import os

import numpy as np
import pytest

from calquad import post
from calquad.signal import F_LO
from rawfile import write

VDD = 1.8


def vdsat_name(cell, device):
    return f"v(@m.{cell}.{device}.msky130_fd_pr__nfet_01v8[vdsat])"


# cascode Vds 0.40 V dipping by `dip` at each crossing, Vdsat 0.10 V; source 0.25 V over a Vdsat of 0.12 V
def headroom_file(folder, dips=None, amplitude=0.2, drop=None):
    dips = dips or {}
    t = np.arange(0, 48.5e-9, 2e-12)
    crossing = np.exp(-((((t * F_LO * 2) + 0.5) % 1 - 0.5) / 0.05) ** 2)
    vectors = {"time": t, "v(load)": amplitude * np.cos(2 * np.pi * F_LO * t),
               "v(lo_ref)": 0.4 * np.sin(2 * np.pi * F_LO * t), "v(vdd)": np.full_like(t, VDD)}
    for cell in post.HEADROOM_CELLS:
        s = np.full_like(t, 0.25)
        vectors[f"v({cell}.s)"] = s
        vectors[f"v({cell}.x)"] = s + 0.40 - dips.get(cell, 0.0) * crossing
        vectors[vdsat_name(cell, "xmc")] = np.full_like(t, 0.10)
        vectors[vdsat_name(cell, "xmsa")] = np.full_like(t, 0.12)
    if drop:
        del vectors[drop]
    write(os.path.join(folder, "headroom.raw"), vectors)


def test_known_margins(tmp_path):
    headroom_file(tmp_path)
    values = post.headroom(tmp_path)
    assert values["cas_margin_v"] == pytest.approx(0.30, abs=1e-6)
    assert values["src_margin_v"] == pytest.approx(0.13, abs=1e-6)
    assert values["cas_vds_min_v"] == pytest.approx(0.40, abs=1e-6)


@pytest.mark.parametrize("cell", [post.HEADROOM_CELLS[0], post.HEADROOM_CELLS[-1]])
def test_worst_cell_either_end(tmp_path, cell):
    dips = {name: 0.05 for name in post.HEADROOM_CELLS} | {cell: 0.20}
    headroom_file(tmp_path, dips=dips)
    values = post.headroom(tmp_path)
    assert values["cas_margin_v"] == pytest.approx(0.10, abs=2e-3)
    assert values["cas_vds_min_v"] == pytest.approx(0.20, abs=2e-3)


def test_dead_tail_fails(tmp_path):
    headroom_file(tmp_path, amplitude=1e-4)
    with pytest.raises(post.FigureError):
        post.headroom(tmp_path)


# an extracted core has no device probes
def test_missing_probe_fails(tmp_path):
    headroom_file(tmp_path, drop=vdsat_name(post.HEADROOM_CELLS[1], "xmc"))
    assert post.main(["headroom", str(tmp_path)]) == 1
