import numpy as np
import pytest

from measure import harmonics

TONE = 1.6e9


def tone(amplitude=0.2, hd2_dbc=-60.0, hd3_dbc=-75.0, phase3=0.0, points=4000, seed=1):
    """A tone with known harmonics on a non-uniform time grid, as a simulator gives it."""
    random = np.random.default_rng(seed)
    steps = random.uniform(0.5, 1.5, points) * (20e-9 / points)
    time = np.concatenate([[0], np.cumsum(steps)])
    second = amplitude * 10 ** (hd2_dbc / 20)
    third = amplitude * 10 ** (hd3_dbc / 20)
    omega = 2 * np.pi * TONE
    signal = (amplitude * np.cos(omega * time) + second * np.cos(2 * omega * time + 0.3)
              + third * np.cos(3 * omega * time + phase3) + 0.01)
    return time, signal


def test_known_harmonics_within_half_a_db():
    time, signal = tone()
    amplitudes = harmonics.harmonics(time, signal, TONE, 16)
    assert abs(amplitudes[0]) == pytest.approx(0.2, rel=1e-4)
    assert harmonics.distortion_dbc(amplitudes, 2) == pytest.approx(-60, abs=0.5)
    assert harmonics.distortion_dbc(amplitudes, 3) == pytest.approx(-75, abs=0.5)
    assert np.angle(amplitudes[1]) == pytest.approx(0.3, abs=0.01)


def test_other_levels_are_not_mixed_up():
    time, signal = tone(hd2_dbc=-72, hd3_dbc=-58)
    amplitudes = harmonics.harmonics(time, signal, TONE, 16)
    assert harmonics.distortion_dbc(amplitudes, 2) == pytest.approx(-72, abs=0.5)
    assert harmonics.distortion_dbc(amplitudes, 3) == pytest.approx(-58, abs=0.5)


def test_scaling_by_two_doubles_the_amplitude_only():
    time, signal = tone()
    single = harmonics.harmonics(time, signal, TONE, 16)
    double = harmonics.harmonics(time, 2 * signal, TONE, 16)
    assert abs(double[0]) == pytest.approx(2 * abs(single[0]), rel=1e-6)
    assert harmonics.distortion_dbc(double, 3) == pytest.approx(harmonics.distortion_dbc(single, 3), abs=1e-6)


def test_cubic_sign_is_caught():
    time = np.linspace(0, 20e-9, 8001)
    x = 0.1 * np.cos(2 * np.pi * TONE * time)
    expanding = harmonics.harmonics(time, x + 2.0 * x ** 3, TONE, 16)
    compressing = harmonics.harmonics(time, x - 2.0 * x ** 3, TONE, 16)
    assert harmonics.cubic_sign(expanding) == 1
    assert harmonics.cubic_sign(compressing) == -1
    inverted = harmonics.harmonics(time, -(x - 2.0 * x ** 3), TONE, 16)
    assert harmonics.cubic_sign(inverted) == -1


def test_window_outside_the_run_fails():
    time, signal = tone(points=400)
    with pytest.raises(harmonics.MeasurementError, match="not inside"):
        harmonics.harmonics(time[: len(time) // 4], signal[: len(time) // 4], TONE, 16)


def test_garbled_input_fails():
    time, signal = tone(points=400)
    with pytest.raises(harmonics.MeasurementError):
        harmonics.harmonics(time[::-1], signal, TONE, 4)
    with pytest.raises(harmonics.MeasurementError):
        harmonics.harmonics(time, signal[:-1], TONE, 4)
    with pytest.raises(harmonics.MeasurementError, match="no fundamental"):
        harmonics.distortion_dbc(np.zeros(3), 3)
