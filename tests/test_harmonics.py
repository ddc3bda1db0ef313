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


# two tones
FIRST, SECOND = 1.5e9, 1.6e9


def two_tones(lower_dbc=-70.0, upper_dbc=-66.0, first=FIRST, second=SECOND, amplitude=0.1, points=6000, seed=2):
    """Two tones with known third-order products, second-order products and harmonics, on a non-uniform grid."""
    random = np.random.default_rng(seed)
    steps = random.uniform(0.5, 1.5, points) * (30e-9 / points)
    time = np.concatenate([[0], np.cumsum(steps)])
    components = [(first, amplitude, 0.0), (second, amplitude, 0.7),
                  (2 * first - second, amplitude * 10 ** (lower_dbc / 20), 1.1),
                  (2 * second - first, amplitude * 10 ** (upper_dbc / 20), -2.0),
                  (second - first, 3e-3, 0.2), (first + second, 2e-3, 0.4), (2 * first, 1e-3, 0.0), (3 * second, 1e-4, 0.0)]
    signal = sum(level * np.cos(2 * np.pi * frequency * time + phase) for frequency, level, phase in components) + 0.02
    return time, signal


def test_two_tones_and_their_products():
    time, signal = two_tones()
    amplitudes = harmonics.two_tone(time, signal, FIRST, SECOND)
    assert np.abs(amplitudes[:2]) == pytest.approx([0.1, 0.1], rel=1e-4)
    assert np.angle(amplitudes[1]) == pytest.approx(0.7, abs=0.01)
    assert 20 * np.log10(abs(amplitudes[2]) / 0.1) == pytest.approx(-70, abs=0.1)
    assert 20 * np.log10(abs(amplitudes[3]) / 0.1) == pytest.approx(-66, abs=0.1)
    assert np.angle(amplitudes[2]) == pytest.approx(1.1, abs=0.01)
    assert harmonics.im3_dbc(amplitudes) == pytest.approx(-66, abs=0.1)


@pytest.mark.parametrize("lower, upper, worst", [(-64.0, -71.0, -64.0), (-71.0, -64.0, -64.0)])
def test_im3_takes_the_larger_product_in_either_order(lower, upper, worst):
    time, signal = two_tones(lower, upper)
    assert harmonics.im3_dbc(harmonics.two_tone(time, signal, FIRST, SECOND)) == pytest.approx(worst, abs=0.1)


def test_im3_refers_each_product_to_the_tone_next_to_it():
    # the tone at f2 twice the one at f1: the product at 2 f2 - f1 is 6 dB lower in dBc than in volts over f1
    amplitudes = [0.1, 0.2, 0.1 * 10 ** (-80 / 20), 0.1 * 10 ** (-70 / 20)]
    assert harmonics.im3_dbc(amplitudes) == pytest.approx(-76.02, abs=0.01)


def test_tones_two_hundred_megahertz_apart():
    time, signal = two_tones(-75, -68, 1.5e9, 1.7e9)
    amplitudes = harmonics.two_tone(time, signal, 1.5e9, 1.7e9)
    assert harmonics.im3_dbc(amplitudes) == pytest.approx(-68, abs=0.1)
    assert 20 * np.log10(abs(amplitudes[2]) / 0.1) == pytest.approx(-75, abs=0.1)


def test_two_tones_outside_the_run_or_garbled_fail():
    time, signal = two_tones(points=2000)
    short = time < 8e-9
    with pytest.raises(harmonics.MeasurementError, match="not inside"):
        harmonics.two_tone(time[short], signal[short], FIRST, SECOND)
    # tones 1 Hz off the grid would need a window of a second at 4096 points
    with pytest.raises(harmonics.MeasurementError, match="out of range"):
        harmonics.two_tone(time, signal, FIRST + 1, SECOND)
    with pytest.raises(harmonics.MeasurementError, match="rise"):
        harmonics.two_tone(time, signal, SECOND, FIRST)
    with pytest.raises(harmonics.MeasurementError, match="above 0"):
        harmonics.two_tone(time, signal, 0.5e9, 1.6e9)
    with pytest.raises(harmonics.MeasurementError):
        harmonics.two_tone(time[::-1], signal, FIRST, SECOND)
    with pytest.raises(harmonics.MeasurementError, match="a tone is missing"):
        harmonics.im3_dbc([0.1, 0.0, 1e-5, 1e-5])
    with pytest.raises(harmonics.MeasurementError, match="3 amplitudes"):
        harmonics.im3_dbc([0.1, 0.1, 1e-5])
