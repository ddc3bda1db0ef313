"""The chain as a cascade of stages: gain, HD3, two-tone IM3, noise figure and group delay."""

import numpy as np

from .stage import ModelError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def gain(stages, frequency):
    """Product of the stage responses, from the chain input to its output."""
    total = np.ones_like(np.asarray(frequency, dtype=float), dtype=complex)
    for stage in stages:
        total = total * stage.at(frequency)
    return total


def _in_front(stages, index, frequency):
    return gain(stages[:index], frequency)


def _behind(stages, index, frequency):
    """Response from the input of stage index (its own H included) to the chain output."""
    return gain(stages[index:], frequency)


def hd3_terms(stages, tone, output_peak):
    """Each stage's share of the output third harmonic, over the output fundamental (complex).

    The chain input is set for output_peak at the tone. Stage k sees X_k = X G_<k(f) and adds
    c3_k X_k^3 / 4 at its input at 3f, which reaches the output through H_k(3f) and every stage
    behind it. The shares add as phasors.
    """
    chain_input = output_peak / abs(gain(stages, tone))
    fundamental = chain_input * gain(stages, tone)
    terms = []
    for index, stage in enumerate(stages):
        level = chain_input * _in_front(stages, index, tone)
        terms.append(complex(stage.cubic * level ** 3 / 4 * _behind(stages, index, 3 * tone) / fundamental))
    return terms


def hd3_dbc(stages, tone, output_peak):
    return 20 * np.log10(max(abs(sum(hd3_terms(stages, tone, output_peak))), 1e-30))


def im3_terms(stages, first, second, tone_peak):
    """Each stage's share of the product at 2 f1 - f2, over the output tone at f1 (complex).

    Both tones leave the chain at tone_peak. The cubic of two tones X1, X2 gives 3/4 c3 X1^2 conj(X2)
    at 2 f1 - f2, with the stage's in-band c3. For a filter G ahead of a memoryless cubic a3, that c3 is
    a3 |G(f)|^2 near the tone, where the one fitted at 3f is a3 G(f)^3 / G(3f).
    """
    product = 2 * first - second
    inputs = [tone_peak / abs(gain(stages, frequency)) for frequency in (first, second)]
    fundamental = inputs[0] * gain(stages, first)
    terms = []
    for index, stage in enumerate(stages):
        one = inputs[0] * _in_front(stages, index, first)
        two = inputs[1] * _in_front(stages, index, second)
        terms.append(complex(0.75 * stage.in_band * one ** 2 * np.conj(two) * _behind(stages, index, product) / fundamental))
    return terms


def im3_dbc(stages, first, second, envelope_peak):
    """The larger of the two third-order products, in dBc of one tone, for two equal tones whose sum peaks at envelope_peak."""
    worst = -np.inf
    for one, two in ((first, second), (second, first)):
        level = abs(sum(im3_terms(stages, one, two, envelope_peak / 2)))
        worst = max(worst, 20 * np.log10(max(level, 1e-30)))
    return worst


def im3_band(stages, low, high, step, envelope_peak):
    """Worst IM3 over every pair of tones on a grid across the band, with the pair that gives it."""
    grid = np.arange(low, high + step / 2, step)
    if len(grid) < 2:
        raise ModelError("the band holds fewer than two tones")
    worst, pair = -np.inf, None
    for index, first in enumerate(grid):
        for second in grid[index + 1:]:
            level = im3_dbc(stages, first, second, envelope_peak)
            if level > worst:
                worst, pair = level, (float(first), float(second))
    return worst, pair


def noise_terms(stages, frequency, source_ohms, temperature=T0):
    """Each stage's added noise over the source's, the terms of Friis's sum.

    Friis's (F_k - 1) / G_1...G_k-1 is the stage's input-referred noise carried back to the source
    through the stages in front, over 4 k T R of the source. The first stage's input is the source EMF.
    """
    source = 4 * BOLTZMANN * temperature * source_ohms
    return [float(stage.noise / abs(_in_front(stages, index, frequency)) ** 2 / source) for index, stage in enumerate(stages)]


def noise_figure_db(stages, frequency, source_ohms, temperature=T0):
    return float(10 * np.log10(1 + sum(noise_terms(stages, frequency, source_ohms, temperature))))


def group_delay(stages, frequency):
    """-d(phase)/d(omega) of the chain on a frequency grid, from the unwrapped phase."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3 or not np.all(np.diff(frequency) > 0):
        raise ModelError("group delay needs three or more rising frequencies")
    phase = np.unwrap(np.angle(gain(stages, frequency)))
    return -np.gradient(phase, 2 * np.pi * frequency)


def group_delay_ripple(stages, low, high):
    """Largest less smallest group delay over the band, on the stages' own grid."""
    grid = stages[0].frequency
    band = grid[(grid >= low) & (grid <= high)]
    if len(band) < 3:
        raise ModelError("the band holds fewer than three grid points")
    delay = group_delay(stages, band)
    return float(np.max(delay) - np.min(delay))
