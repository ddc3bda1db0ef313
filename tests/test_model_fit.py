import numpy as np
import pytest

from measure import harmonics
from model import fit
from model.stage import ModelError, Stage

TONE = 1.6e9
GRID = np.linspace(0.2e9, 5.0e9, 241)
HARMONICS = 10


def response(frequency):
    # a pole and a delay, so that H(f) and H(3f) differ in gain and in phase
    return 3.2 / (1 + 1j * frequency / 2.5e9) * np.exp(-2j * np.pi * frequency * 60e-12)


def synthetic_stage(cubic, amplitude=0.1, own_third_dbc=-66.0, cycles=32, points=6000, seed=3):
    """Input and output of y = H (x + c3 x^3) at the tone, sampled on a non-uniform time grid."""
    random = np.random.default_rng(seed)
    steps = random.uniform(0.5, 1.5, points) * (cycles / TONE / points)
    time = np.concatenate([[0], np.cumsum(steps)])

    # input phasors
    tones = np.zeros(HARMONICS, dtype=complex)
    tones[1] = amplitude * np.exp(0.4j)
    if own_third_dbc is not None:
        tones[3] = amplitude * 10 ** (own_third_dbc / 20) * np.exp(-1.1j)

    # x^3 from one period on a uniform grid, exact up to the ninth harmonic
    phase = 2 * np.pi * np.arange(64) / 64
    cubed = np.fft.rfft(synthesize(tones, phase) ** 3)[:HARMONICS] * 2 / 64
    cubed[0] = 0

    # the complex c3 scales the cubic's phasors, and H acts on each harmonic
    output = response(np.arange(HARMONICS) * TONE) * (tones + cubic * cubed)
    theta = 2 * np.pi * TONE * time
    return time, synthesize(tones, theta), synthesize(output, theta)


def synthesize(phasors, theta):
    return np.real(sum(phasor * np.exp(1j * order * theta) for order, phasor in enumerate(phasors)))


def fitted_cubic(cubic, **options):
    time, stage_input, stage_output = synthetic_stage(cubic, **options)
    input_tones = harmonics.harmonics(time, stage_input, TONE, 16)
    output_tones = harmonics.harmonics(time, stage_output, TONE, 16)
    drive = 0.5 * np.exp(1j * GRID / 1e9)
    stage = fit.stage("synthetic", GRID, drive, drive * response(GRID), input_tones, output_tones, TONE)
    return stage.cubic


# |c3| A^2 / 4 at A = 0.1 V gives -80 dBc for 0.04 and -60 dBc for 0.4
@pytest.mark.parametrize("magnitude", [0.04, 0.4])
@pytest.mark.parametrize("degrees", [150.0, -30.0, 20.0, -160.0])
def test_fitted_cubic_keeps_magnitude_and_sign(magnitude, degrees):
    true = magnitude * np.exp(1j * np.radians(degrees))
    found = fitted_cubic(true)
    assert 20 * np.log10(abs(found / true)) == pytest.approx(0, abs=0.5)
    assert np.sign(found.real) == np.sign(true.real)
    assert abs(np.degrees(np.angle(found / true))) < 3


def test_input_third_harmonic_is_taken_out():
    # the input's own third at -66 dBc is five times the cubic's at -80 dBc
    true = 0.04 * np.exp(1j * np.radians(150))
    clean = fitted_cubic(true, own_third_dbc=None)
    dirty = fitted_cubic(true)
    assert abs(dirty / clean - 1) < 0.02


def test_input_level_off_by_two_moves_c3_by_eight():
    time, stage_input, stage_output = synthetic_stage(0.4, own_third_dbc=None)
    input_tones = harmonics.harmonics(time, stage_input, TONE, 16)
    output_tones = harmonics.harmonics(time, stage_output, TONE, 16)
    right = fit.cubic(input_tones, output_tones, response(3 * TONE))
    wrong = fit.cubic(2 * input_tones, output_tones, response(3 * TONE))
    assert 20 * np.log10(abs(right / wrong)) == pytest.approx(20 * np.log10(8), abs=0.01)
    assert right.real > 0 and wrong.real > 0


# in-band cubic from the fundamentals at two levels
def memory_stage(level, ahead, behind, third_behind, cubic):
    """Input and output phasors (fundamental and third) of a filter ahead of a memoryless cubic and one behind it."""
    inner = ahead * level
    output = [behind * (inner + 0.75 * cubic * abs(inner) ** 2 * inner), 0, third_behind * cubic * inner ** 3 / 4]
    return np.array([level, 0, 0], dtype=complex), np.array(output, dtype=complex)


@pytest.mark.parametrize("true", [-3.0, 3.0, 2.0 - 5.0j, -4.0j])
def test_band_cubic_known_answer(true):
    low, high = 0.01 * np.exp(0.3j), 0.02 * np.exp(0.3j)
    gain = 2.5 * np.exp(-1.2j)
    found = fit.band_cubic(low, gain * low * (1 + 0.75 * true * abs(low) ** 2), high, gain * high * (1 + 0.75 * true * abs(high) ** 2))
    assert abs(found / true - 1) < 2e-3


def test_band_and_third_harmonic_cubics_of_a_stage_with_memory():
    # G ahead of a3 x^3 and B behind: the third harmonic gives a3 G(f)^3 / G(3f), the compression a3 |G(f)|^2
    ahead, third_ahead, behind, third_behind, cubic = 0.8 * np.exp(-0.9j), 0.5 * np.exp(-2.1j), 1.5 * np.exp(0.4j), 1.2, -3.0
    low_in, low_out = memory_stage(0.01, ahead, behind, third_behind, cubic)
    high_in, high_out = memory_stage(0.02, ahead, behind, third_behind, cubic)
    band = fit.band_cubic(low_in[0], low_out[0], high_in[0], high_out[0])
    third = fit.cubic(low_in, low_out, third_behind * third_ahead)
    assert abs(band / (cubic * abs(ahead) ** 2) - 1) < 2e-3
    assert third == pytest.approx(cubic * ahead ** 3 / third_ahead, rel=1e-9)
    # apart by 3 arg G(f) - arg G(3f)
    assert np.angle(third / band) == pytest.approx(3 * np.angle(ahead) - np.angle(third_ahead), abs=2e-3)


def test_band_cubic_needs_two_levels():
    with pytest.raises(ModelError, match="higher level"):
        fit.band_cubic(0.02, 0.05, 0.01, 0.025)
    with pytest.raises(ModelError, match="higher level"):
        fit.band_cubic(0.01, 0.025, 0.01, 0.025)
    with pytest.raises(ModelError, match="higher level"):
        fit.band_cubic(0.0, 0.025, 0.02, 0.05)


def test_input_noise_known_answer():
    assert fit.input_noise(2e-9, 10.0) == pytest.approx(4e-20, rel=1e-12)
    assert fit.input_noise(2e-9, -10j) == pytest.approx(4e-20, rel=1e-12)
    with pytest.raises(ModelError):
        fit.input_noise(2e-9, 0.0)


def test_response_and_cubic_reject_missing_input():
    with pytest.raises(ModelError):
        fit.response([1.0, 0.0, 2.0], [1.0, 1.0, 1.0])
    with pytest.raises(ModelError):
        fit.response([1.0, 2.0], [1.0, 1.0, 1.0])
    with pytest.raises(ModelError):
        fit.cubic([0.1, 0.0], [0.3, 0.0], 1.0)
    with pytest.raises(ModelError):
        fit.cubic([0.0, 0.0, 1e-5], [0.3, 0.0, 1e-5], 1.0)
    with pytest.raises(ModelError):
        fit.cubic([0.1, 0.0, 1e-5], [0.3, 0.0, 1e-5], 0.0)


# stage validation

def test_stage_rejects_garbled_arrays():
    frequency = np.array([1e9, 2e9, 3e9])
    gain = np.array([2.0, 2.0, 2.0], dtype=complex)
    with pytest.raises(ModelError, match="equal"):
        Stage("unequal", frequency, gain[:2])
    with pytest.raises(ModelError, match="equal"):
        Stage("single", frequency[:1], gain[:1])
    with pytest.raises(ModelError, match="rise"):
        Stage("falling", frequency[::-1], gain)
    with pytest.raises(ModelError, match="rise"):
        Stage("repeated", [1e9, 1e9, 3e9], gain)
    with pytest.raises(ModelError, match="finite"):
        Stage("nan", frequency, [2.0, np.nan, 2.0])
    with pytest.raises(ModelError, match="finite"):
        Stage("inf", frequency, [2.0, 2.0, np.inf * 1j])
    with pytest.raises(ModelError, match="finite"):
        Stage("cubic", frequency, gain, complex(np.nan, 0))
    with pytest.raises(ModelError, match="finite"):
        Stage("band", frequency, gain, 1j, band_cubic=complex(0, np.inf))
    with pytest.raises(ModelError, match="negative"):
        Stage("noise", frequency, gain, 0j, -1e-18)


def test_stage_at_inside_and_outside_the_grid():
    stage = Stage("ramp", [1e9, 2e9, 3e9], [1.0, 2.0 - 1j, 4.0])
    assert stage.at(1.5e9) == pytest.approx(1.5 - 0.5j)
    assert stage.at(3e9) == pytest.approx(4.0)
    with pytest.raises(ModelError, match="outside"):
        stage.at(0.99e9)
    with pytest.raises(ModelError, match="outside"):
        stage.at([2e9, 3.01e9])
