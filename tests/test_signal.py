import numpy as np
import pytest

from calquad import signal
from calquad.signal import F_LO


def tone(amplitude, phase, stop=20e-9, step=2e-12, jitter=False):
    t = np.arange(0, stop, step)
    if jitter:  # uneven steps, as ngspice takes them
        t = np.sort(np.concatenate((t, t[:-1] + step * np.random.default_rng(1).random(t.size - 1))))
    return t, amplitude * np.cos(2 * np.pi * F_LO * t + phase)


@pytest.mark.parametrize("jitter", [False, True])
def test_phasor_amplitude_and_phase(jitter):
    t, y = tone(0.3, 0.7, jitter=jitter)
    a = signal.phasor(t, y, 1e-9, 20)
    assert abs(a) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(a) == pytest.approx(0.7, abs=1e-3)


def test_phase_sign():
    # a sine lags a cosine by 90 degrees
    t = np.arange(0, 10e-9, 2e-12)
    a = signal.phasor(t, np.sin(2 * np.pi * F_LO * t), 0, 10)
    assert np.degrees(np.angle(a)) == pytest.approx(-90, abs=0.1)


def test_peak_not_rms():
    t, y = tone(1.0, 0)
    assert abs(signal.phasor(t, y, 0, 10)) == pytest.approx(1.0, rel=1e-3)
    assert abs(signal.phasor(t, y, 0, 10)) != pytest.approx(1 / np.sqrt(2), rel=0.05)


def test_swapped_lines_turn_the_phase():
    t, y = tone(0.2, 0.3)
    a, b = signal.phasor(t, y, 0, 10), signal.phasor(t, -y, 0, 10)
    assert np.degrees(np.angle(b / a)) % 360 == pytest.approx(180, abs=0.1)


def test_window_outside_raises():
    t, y = tone(0.2, 0, stop=5e-9)
    with pytest.raises(signal.WindowError):
        signal.phasor(t, y, 4e-9, 10)
    with pytest.raises(signal.WindowError):
        signal.phasor(t, y, -1e-9, 2)
    with pytest.raises(signal.WindowError):
        signal.phasor(t, y, 0, 2.5)


def test_envelope_follows_a_step():
    t = np.arange(0, 40e-9, 2e-12)
    y = np.where(t > 20e-9, 0.4, 0.1) * np.cos(2 * np.pi * F_LO * t)
    centres, magnitudes = signal.envelope(t, y, 0, 40e-9)
    assert magnitudes[centres < 19e-9] == pytest.approx(0.1, rel=1e-3)
    assert magnitudes[centres > 21e-9] == pytest.approx(0.4, rel=1e-3)


def test_rising_edges():
    t = np.linspace(0, 10.5, 1051)
    y = np.where((t % 4) < 2, 0.0, 1.0)
    edges = signal.rising_edges(t, y, 0.5)
    assert edges == pytest.approx([2.0, 6.0, 10.0], abs=0.011)


def test_mean_between():
    t = np.array([0, 1, 3, 4.0])
    y = np.array([0, 1, 1, 0.0])
    assert signal.mean_between(t, y, 1, 3) == pytest.approx(1.0)
    assert signal.mean_between(t, y, 0, 4) == pytest.approx(3.0 / 4)


# on a 10 ps step the trapezoidal phasor is within 2e-6 of the tone (resampling: 2e-3)
@pytest.mark.parametrize("jitter", [False, True])
def test_phasor_on_points(jitter):
    t, y = tone(0.3, 0.7, step=10e-12, jitter=jitter)
    a = signal.phasor_on_points(t, y, 1e-9, 12)
    assert abs(a - 0.3 * np.exp(0.7j)) < (2e-4 if jitter else 2e-6) * 0.3
    assert np.angle(a) == pytest.approx(0.7, abs=1e-3)
    b = signal.phasor_on_points(t, np.sin(2 * np.pi * F_LO * t), 0, 10)
    assert np.degrees(np.angle(b)) == pytest.approx(-90, abs=0.1)
    assert abs(b) != pytest.approx(1 / np.sqrt(2), rel=0.05)


def test_phasor_on_points_refuses_bad_windows():
    t, y = tone(0.2, 0, stop=5e-9)
    with pytest.raises(signal.WindowError):
        signal.phasor_on_points(t, y, 4e-9, 10)
    with pytest.raises(signal.WindowError):
        signal.phasor_on_points(t, y, 0, 2.5)
    with pytest.raises(signal.WindowError):
        signal.phasor_on_points(t[::40], y[::40], 0, 4)
