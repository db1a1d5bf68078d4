import os
import shutil
import subprocess

import numpy as np
import pytest

from calquad import raw
from rawfile import write

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("name", ["tone_ascii.raw", "tone_binary.raw"])
def test_reads_both_formats(name):
    plot = raw.read_one(os.path.join(CASES, name))
    assert plot.names == ["time", "v(a)", "v(b)"]
    assert plot.time[-1] == pytest.approx(1e-9)
    assert plot["v(b)"] == pytest.approx(np.full(11, 0.5))
    assert plot["V(A)"][5] == pytest.approx(np.sin(2 * np.pi * 0.5), abs=1e-12)


@pytest.mark.parametrize("name", ["truncated.raw", "garbled_header.raw", "garbled_value.raw", "wrong_count.raw",
                                  "misnumbered.raw", "empty.raw", "no_such_file.raw"])
def test_refuses_broken_files(name):
    with pytest.raises(raw.RawError):
        raw.read(os.path.join(CASES, name))


def test_missing_vector_raises():
    plot = raw.read_one(os.path.join(CASES, "tone_binary.raw"))
    with pytest.raises(raw.RawError):
        plot["v(load)"]


def test_non_finite_value_raises(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    write(tmp_path / "nan.raw", {"time": t, "v(a)": [0, 1, np.nan, 1, 0]})
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "nan.raw")


def test_reads_ngspice_output(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "t.sp"
    deck.write_text("* t\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\ntran 10p 2n\n"
                    "set filetype=binary\nwrite b.raw v(a) v(b) i(v1)\nset filetype=ascii\nwrite a.raw v(a) v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    binary, ascii_ = raw.read_one(tmp_path / "b.raw"), raw.read_one(tmp_path / "a.raw")
    assert np.allclose(binary["v(b)"], ascii_["v(b)"], rtol=1e-9, atol=1e-15)
    assert "i(v1)" in binary
