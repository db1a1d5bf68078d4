import math
import os
import shutil

import numpy as np
import pytest
from scipy import integrate, optimize

from calquad import dsplots, model
from calquad.datasheet import DatasheetError
from calquad.dsplots import PlotError

CASE = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RATE = model.SYMBOL_RATE


def frank_qpsk(repeats):
    # the 16-symbol Frank sequence turned onto the QPSK points: its periodic autocorrelation is a
    # single peak, so its spectrum is exactly that of one square pulse
    a, b = np.meshgrid(range(4), range(4), indexing="ij")
    return np.tile((np.exp(2j * np.pi * a * b / 4) * (1 + 1j)).ravel(), repeats)


def sinc_band(fraction):
    # two-sided width, in symbol rates, that holds this share of a square pulse's power
    def inside(half):
        return 2 * integrate.quad(lambda x: np.sinc(x) ** 2, 0, half, limit=500)[0]
    return 2 * optimize.brentq(lambda half: inside(half) - fraction, 0.01, 50)


def test_occupied_bandwidth_of_square_pulse_qpsk():
    per_symbol = 256
    samples = np.repeat(frank_qpsk(16), per_symbol)
    freqs, power = dsplots.spectrum(samples, 1 / RATE / per_symbol)
    low, high = dsplots.occupied_band(freqs, power)
    assert sinc_band(0.99) == pytest.approx(20.57, abs=0.01)
    assert (high - low) / RATE == pytest.approx(sinc_band(0.99), rel=0.02)
    assert low == pytest.approx(-high, rel=0.02)
    # the main lobe holds 90 % of the power
    low, high = dsplots.occupied_band(freqs, power, 0.90)
    assert (high - low) / RATE == pytest.approx(sinc_band(0.90), rel=0.05)


def tones(entries, rate=64e6, count=64000):
    t = np.arange(count) / rate
    return sum(amplitude * np.exp(2j * np.pi * freq * t) for freq, amplitude in entries), 1 / rate


@pytest.mark.parametrize("entries, band", [
    ([(-5e6, 1.0), (3e6, 1.0)], (-5e6, 3e6)),
    ([(-3e6, 1.0), (5e6, 1.0)], (-3e6, 5e6)),
])
def test_occupied_band_of_two_tones(entries, band):
    freqs, power = dsplots.spectrum(*tones(entries))
    assert np.sum(power) == pytest.approx(2.0, rel=1e-9)
    assert dsplots.occupied_band(freqs, power) == pytest.approx(band, abs=1.0)


@pytest.mark.parametrize("upper_first", [True, False])
def test_adjacent_channel_level_of_a_tone_set(upper_first):
    # carrier channel 1 + 0.25 of power; -20 dBc on one side, -40 dBc on the other
    strong, weak = (4.3e6, -3.8e6) if upper_first else (-4.3e6, 3.8e6)
    main = 1.25
    entries = [(0.25e6, 1.0), (-0.6e6, 0.5), (strong, math.sqrt(main) * 0.1), (weak, math.sqrt(main) * 0.01),
               (9e6, 1.0)]
    freqs, power = dsplots.spectrum(*tones(entries))
    lower, upper = dsplots.adjacent_dbc(freqs, power)
    expected = (-40.0, -20.0) if upper_first else (-20.0, -40.0)
    assert (lower, upper) == pytest.approx(expected, abs=0.01)


def test_adjacent_channel_needs_power_and_room():
    freqs, power = dsplots.spectrum(*tones([(8e6, 1.0)]))
    with pytest.raises(PlotError, match="no power in the carrier"):
        dsplots.adjacent_dbc(freqs, power)
    freqs, power = dsplots.spectrum(*tones([(0.1e6, 1.0)], rate=8e6, count=8000))
    with pytest.raises(PlotError, match="past the spectrum"):
        dsplots.adjacent_dbc(freqs, power)


@pytest.mark.parametrize("record", [np.zeros(8, dtype=complex), np.ones((64, 2), dtype=complex)])
def test_spectrum_refuses_a_bad_record(record):
    with pytest.raises(PlotError):
        dsplots.spectrum(record, 1e-9)


def test_silent_record_has_no_band():
    with pytest.raises(PlotError, match="no power"):
        dsplots.occupied_band(*dsplots.spectrum(np.zeros(64, dtype=complex), 1e-9))


def tables():
    levels = (2 * np.arange(8) - 7) / 7
    return 0.15 * levels + 0.002, 0.15j * levels


def test_waveform_means_are_the_burst_symbols():
    table_i, table_q = tables()
    codes = model.qpsk_record(50)
    times = (np.arange(200) + 0.5) * model.PERIOD
    gains = 1 - np.exp(-times / 20e-9)
    samples, step = model.waveform(table_i, table_q, codes, 1.7e-9, 0.3e-9, times, gains, per_symbol=128)
    assert step == pytest.approx(1 / RATE / 128)
    assert samples.size == 50 * 128
    held = model.burst(table_i, table_q, codes, 1.7e-9, 0.3e-9, times, gains, 0.0, 0.0)
    means = samples.reshape(50, 128).mean(axis=1)
    assert means[1:] == pytest.approx(held[1:], abs=1e-12)
    assert means[0] == pytest.approx(held[0], rel=0.01)


def test_waveform_of_instant_steps_is_square():
    table_i, table_q = tables()
    codes = [(7, 0), (0, 7), (7, 7)]
    samples, _ = model.waveform(table_i, table_q, codes, 0.0, 1e-15, np.array([0.0]), np.array([1.0]), per_symbol=8)
    expected = np.repeat([model.state(table_i, table_q, i, q) for i, q in codes], 8)
    assert samples == pytest.approx(expected, abs=1e-7)


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def test_pout_corners_from_the_case(case, tmp_path):
    path, pairs = dsplots.pout_plot(str(case / "run"), [str(case / "schematic" / "spec" / "values.csv")],
                                    "the test run", str(tmp_path / "plots"), root=str(case))
    assert os.path.getsize(path) < dsplots.MAX_BYTES
    assert pairs["ss_hot"] == pytest.approx((-5.23, -5.10263))
    assert pairs["tt"] == pytest.approx((-3.69, -3.50206))


def test_pout_limits_come_from_the_rows(case):
    assert dsplots.pout_limits(str(case)) == [("pout", -12, ["tt", "ss_cold", "ss_hot", "ff_hot"])]
    project = dict((name, (low, corners)) for name, low, corners in dsplots.pout_limits(ROOT))
    assert project["pout_typical"] == (-9, ["tt"])


def test_pout_corners_fails_without_the_schematic_run(case, tmp_path):
    with pytest.raises(PlotError, match="tx --schematic"):
        dsplots.pout_plot(str(case / "run"), [], "the test run", str(tmp_path / "plots"), root=str(case))
    assert not (tmp_path / "plots" / "pout_corners.png").exists()


def test_pout_corners_fails_on_an_extracted_schematic_file(case, tmp_path):
    shutil.copy(case / "run" / "calquad" / "spec" / "tx" / "tt" / "cells.spice",
                case / "schematic" / "spec" / "tx" / "tt" / "cells.spice")
    with pytest.raises(PlotError, match="not the schematic"):
        dsplots.pout_plot(str(case / "run"), [str(case / "schematic" / "spec" / "values.csv")], "run", str(tmp_path),
                          root=str(case))


def test_pout_corners_fails_on_a_missing_corner(case, tmp_path):
    values = case / "schematic" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "ss_hot" not in line))
    with pytest.raises(PlotError, match="ss_hot"):
        dsplots.pout_plot(str(case / "run"), [str(values)], "run", str(tmp_path), root=str(case))


def test_pout_corners_fails_on_an_unreadable_netlist(case, tmp_path):
    os.remove(case / "schematic" / "spec" / "tx" / "ff_hot" / "cells.spice")
    with pytest.raises(DatasheetError, match="cannot read"):
        dsplots.pout_plot(str(case / "run"), [str(case / "schematic" / "spec" / "values.csv")], "run", str(tmp_path),
                          root=str(case))


def test_main_fails_without_model_runs(case, tmp_path, capsys):
    assert dsplots.main([str(case / "run"), str(tmp_path / "plots"), "run"]) == 1
    assert "FAILED" in capsys.readouterr().err
