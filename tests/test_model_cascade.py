import numpy as np
import pytest

from model import cascade
from model.stage import ModelError, Stage

TONE = 1.6e9
PEAK = 0.2
SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 200
BAND_GRID = np.linspace(1.0e9, 2.2e9, 1201)


def flat(name, gain, cubic=0j, noise=0.0):
    return Stage(name, [0.1e9, 6e9], [gain, gain], cubic, noise)


def shaped(name, response, cubic=0j):
    return Stage(name, BAND_GRID, response(BAND_GRID), cubic)


def db(value):
    return 20 * np.log10(abs(value))


# two memoryless stages a1 (x + ca x^3), then b1 (y + cb y^3), driven by X cos(wt):
# the first adds a1 ca X^3 / 4 at 3f, the second sees a1 X and adds b1 cb (a1 X)^3 / 4, so with
# a1 b1 X at the fundamental
#     HD3 = (ca X^2 + cb (a1 X)^2) / 4,   X = peak / |a1 b1|
# and for two tones of X each the product at 2 f1 - f2 is 3 times that.
def closed_form_hd3(ca, cb, a1, b1, peak):
    level = peak / abs(a1 * b1)
    return (ca * level ** 2 + cb * (a1 * level) ** 2) / 4


@pytest.mark.parametrize("a1", [4.0, -4.0])
@pytest.mark.parametrize("cb", [0.05, -0.05])
def test_two_stages_give_the_closed_form_hd3(a1, cb):
    ca, b1 = 0.5, 2.5
    stages = [flat("a", a1, ca), flat("b", b1, cb)]
    level = PEAK / abs(a1 * b1)
    shares = [ca * level ** 2 / 4, cb * (a1 * level) ** 2 / 4]
    assert cascade.hd3_terms(stages, TONE, PEAK) == pytest.approx(shares, rel=1e-9)
    assert cascade.hd3_dbc(stages, TONE, PEAK) == pytest.approx(db(closed_form_hd3(ca, cb, a1, b1, PEAK)), abs=0.01)


def test_swapped_cubic_sign_is_caught():
    # 5e-5 and 8e-5 add to -77.72 dBc with equal signs and leave -90.46 dBc with opposite signs
    same = [flat("a", 4.0, 0.5), flat("b", 2.5, 0.05)]
    opposite = [flat("a", 4.0, 0.5), flat("b", 2.5, -0.05)]
    assert cascade.hd3_dbc(same, TONE, PEAK) == pytest.approx(-77.72, abs=0.01)
    assert cascade.hd3_dbc(opposite, TONE, PEAK) == pytest.approx(-90.46, abs=0.01)


def test_factor_two_in_cubic_or_level_is_caught():
    single = cascade.hd3_dbc([flat("a", 3.0, 0.5)], TONE, PEAK)
    assert single == pytest.approx(db(0.5 * (PEAK / 3) ** 2 / 4), abs=0.01)
    assert cascade.hd3_dbc([flat("a", 3.0, 1.0)], TONE, PEAK) - single == pytest.approx(6.02, abs=0.05)

    # HD3 of a cubic goes with the square of the amplitude: +6.02 dB for twice the power, +12.04 dB for twice the amplitude
    assert cascade.hd3_dbc([flat("a", 3.0, 0.5)], TONE, np.sqrt(2) * PEAK) - single == pytest.approx(6.02, abs=0.05)
    assert cascade.hd3_dbc([flat("a", 3.0, 0.5)], TONE, 2 * PEAK) - single == pytest.approx(12.04, abs=0.05)


def test_two_stages_give_the_closed_form_im3():
    ca, cb, a1, b1 = 0.5, 0.05, 4.0, 2.5
    stages = [flat("a", a1, ca), flat("b", b1, cb)]
    first, second = 1.55e9, 1.65e9
    tone = PEAK / 2
    level = tone / abs(a1 * b1)
    shares = [0.75 * ca * level ** 2, 0.75 * cb * (a1 * level) ** 2]
    assert cascade.im3_terms(stages, first, second, tone) == pytest.approx(shares, rel=1e-9)
    expected = db(3 * closed_form_hd3(ca, cb, a1, b1, tone))
    assert cascade.im3_dbc(stages, first, second, PEAK) == pytest.approx(expected, abs=0.01)

    # equal tone level: 20 log10 3 above HD3; same envelope peak: 20 log10 (3/4)
    hd3 = cascade.hd3_dbc(stages, TONE, PEAK)
    assert cascade.im3_dbc(stages, first, second, 2 * PEAK) - hd3 == pytest.approx(9.54, abs=0.01)
    assert cascade.im3_dbc(stages, first, second, PEAK) - hd3 == pytest.approx(-2.50, abs=0.01)


def test_im3_takes_the_in_band_cubic_and_hd3_the_third_harmonic_one():
    ca, band, cb, a1, b1 = 0.5, -0.4j, 0.05, 4.0, 2.5
    stages = [Stage("a", [0.1e9, 6e9], [a1, a1], ca, band_cubic=band), flat("b", b1, cb)]
    assert cascade.hd3_dbc(stages, TONE, PEAK) == pytest.approx(db(closed_form_hd3(ca, cb, a1, b1, PEAK)), abs=0.01)
    im3 = 3 * closed_form_hd3(band, cb, a1, b1, PEAK / 2)
    assert cascade.im3_dbc(stages, 1.55e9, 1.65e9, PEAK) == pytest.approx(db(im3), abs=0.01)
    assert abs(db(im3) - db(3 * closed_form_hd3(ca, cb, a1, b1, PEAK / 2))) > 1


def test_shares_add_as_phasors_through_a_delay():
    # a delay inside the first stage delays both shares alike, so the memoryless closed forms still hold
    grid = np.linspace(0.1e9, 6e9, 591)
    delayed = Stage("a", grid, 4.0 * np.exp(-2j * np.pi * grid * 100e-12), 0.5)
    stages = [delayed, flat("b", 2.5, 0.05)]
    hd3 = closed_form_hd3(0.5, 0.05, 4.0, 2.5, PEAK)
    im3 = 3 * closed_form_hd3(0.5, 0.05, 4.0, 2.5, PEAK / 2)
    assert cascade.hd3_dbc(stages, TONE, PEAK) == pytest.approx(db(hd3), abs=0.01)
    assert cascade.im3_dbc(stages, 1.55e9, 1.65e9, PEAK) == pytest.approx(db(im3), abs=0.01)


# A single stage with gain exp(-b u^2) and a cubic c: holding each output tone at P, the product at
# p = 2 f1 - f2 is 3/4 c P^2 H(p) / (H(f1)^2 H(f2)), whose log is 2 b u1 (2 u2 - u1) plus a constant.
# Over a grid of tones that is largest, and by a clear margin, for u2 the highest and u1 the next.
def falling(frequency):
    return np.exp(-2.0 * (frequency / 1e9) ** 2)


def rising(frequency):
    return falling(3.2e9 - frequency)


def single_stage_im3(response, first, second, envelope):
    tone = envelope / 2
    return db(0.75 * 0.3 * tone ** 2 * response(2 * first - second) / (response(first) ** 2 * response(second)))


@pytest.mark.parametrize("response, pair, worst_order", [
    (falling, (1.65e9, 1.7e9), (1.65e9, 1.7e9)),
    (rising, (1.5e9, 1.55e9), (1.55e9, 1.5e9)),
])
def test_im3_band_returns_the_worst_pair(response, pair, worst_order):
    stages = [shaped("shaped", response, 0.3)]
    worst, found = cascade.im3_band(stages, 1.5e9, 1.7e9, 50e6, PEAK)
    assert found == pytest.approx(pair, rel=1e-9)
    assert worst == pytest.approx(single_stage_im3(response, *worst_order, PEAK), abs=0.01)

    # the larger of the two products, whichever tone comes first
    other = single_stage_im3(response, *worst_order[::-1], PEAK)
    assert other < worst - 1
    assert cascade.im3_dbc(stages, *pair, PEAK) == pytest.approx(worst, abs=1e-9)
    assert cascade.im3_dbc(stages, *pair[::-1], PEAK) == pytest.approx(worst, abs=1e-9)


def test_im3_band_needs_two_tones():
    stages = [flat("a", 4.0, 0.5)]
    with pytest.raises(ModelError, match="two tones"):
        cascade.im3_band(stages, 1.7e9, 1.5e9, 50e6, PEAK)
    with pytest.raises(ModelError, match="two tones"):
        cascade.im3_band(stages, 1.6e9, 1.6e9, 50e6, PEAK)


def test_noise_figure_by_friis():
    # added noise equal to the source's gives 3.01 dB; behind 10 V/V a second stage counts 1/100
    first = flat("first", 10.0, noise=SOURCE_NOISE)
    assert cascade.noise_figure_db([first], TONE, 200.0) == pytest.approx(3.0103, abs=1e-3)
    second = flat("second", 5.0, noise=20 * SOURCE_NOISE)
    assert cascade.noise_terms([first, second], TONE, 200.0) == pytest.approx([1.0, 0.2], rel=1e-9)
    assert cascade.noise_figure_db([first, second], TONE, 200.0) == pytest.approx(10 * np.log10(2.2), abs=1e-3)

    # a factor of 2 in a density or in the source resistance
    doubled = flat("first", 10.0, noise=2 * SOURCE_NOISE)
    assert cascade.noise_figure_db([doubled], TONE, 200.0) == pytest.approx(10 * np.log10(3), abs=1e-3)
    assert cascade.noise_figure_db([first], TONE, 400.0) == pytest.approx(10 * np.log10(1.5), abs=1e-3)
    assert cascade.noise_figure_db([flat("quiet", 10.0)], TONE, 200.0) == 0.0


def test_group_delay_of_a_pure_delay():
    delay = [shaped("delay", lambda frequency: np.exp(-2j * np.pi * frequency * 80e-12))]
    assert cascade.group_delay(delay, BAND_GRID) == pytest.approx(np.full(len(BAND_GRID), 80e-12), rel=1e-9)
    second = shaped("second", lambda frequency: -np.exp(-2j * np.pi * frequency * 30e-12))
    assert cascade.group_delay(delay + [second], BAND_GRID) == pytest.approx(np.full(len(BAND_GRID), 110e-12), rel=1e-9)
    advance = [shaped("advance", lambda frequency: np.exp(2j * np.pi * frequency * 80e-12))]
    assert cascade.group_delay(advance, BAND_GRID) == pytest.approx(np.full(len(BAND_GRID), -80e-12), rel=1e-9)
    assert cascade.group_delay_ripple(delay, 1.5e9, 1.7e9) == pytest.approx(0, abs=1e-16)


def test_group_delay_ripple_known_peak_to_peak():
    # phase -2 pi tau f - D P sin(2 pi f / P) gives a delay of tau + D cos(2 pi f / P), 2 D peak to peak
    tau, swing, period = 80e-12, 5e-12, 0.1e9

    def rippled(frequency):
        return np.exp(-1j * (2 * np.pi * tau * frequency + swing * period * np.sin(2 * np.pi * frequency / period)))

    stages = [shaped("ripple", rippled)]
    assert cascade.group_delay_ripple(stages, 1.5e9, 1.7e9) == pytest.approx(2 * swing, rel=2e-3)
    delay = cascade.group_delay(stages, BAND_GRID)
    assert np.max(delay) == pytest.approx(tau + swing, rel=1e-4)
    assert np.min(delay) == pytest.approx(tau - swing, rel=1e-4)


def test_group_delay_needs_a_rising_grid():
    delay = [shaped("delay", lambda frequency: np.exp(-2j * np.pi * frequency * 80e-12))]
    with pytest.raises(ModelError, match="three or more"):
        cascade.group_delay(delay, [1.5e9, 1.6e9])
    with pytest.raises(ModelError, match="three or more"):
        cascade.group_delay(delay, [1.7e9, 1.6e9, 1.5e9])
    with pytest.raises(ModelError, match="three"):
        cascade.group_delay_ripple(delay, 1.6e9, 1.601e9)
    with pytest.raises(ModelError, match="outside"):
        cascade.group_delay(delay, [0.9e9, 1.6e9, 1.7e9])
