"""Stage fits from testbench results: response, complex cubic and input noise."""

import numpy as np

from .stage import ModelError, Stage


def response(stage_input, stage_output):
    """H = output / input, point by point, from an AC run that drives the chain in front of the stage."""
    stage_input = np.asarray(stage_input, dtype=complex)
    stage_output = np.asarray(stage_output, dtype=complex)
    if stage_input.shape != stage_output.shape or not np.all(np.abs(stage_input) > 0):
        raise ModelError("the stage input must be non-zero at every point and as long as the output")
    return stage_output / stage_input


def cubic(input_tones, output_tones, third_response):
    """c3 of y = H (x + c3 x^3) from the complex harmonics of the stage's input and output.

    For x = Re(X1 exp(jwt)) the cubic adds c3 X1^3 / 4 at 3w, and the input's own third harmonic X3
    passes linearly, so Y3 = H(3f) (X3 + c3 X1^3 / 4) and

        c3 = 4 (Y3 / H(3f) - X3) / X1^3

    which, with Y1 = H(f) X1, is the output's own third harmonic over Y1^3 times H(f)^3 / H(3f).
    """
    input_tones = np.asarray(input_tones, dtype=complex)
    output_tones = np.asarray(output_tones, dtype=complex)
    if len(input_tones) < 3 or len(output_tones) < 3:
        raise ModelError("need the fundamental, second and third harmonics of input and output")
    first, third = input_tones[0], input_tones[2]
    if abs(first) == 0 or third_response == 0:
        raise ModelError("no input fundamental, or no response at the third harmonic")
    return complex(4 * (output_tones[2] / third_response - third) / first ** 3)


def band_cubic(input_tone, output_tone, high_input_tone, high_output_tone):
    """In-band c3 of y = H (x + c3 x^3) from the stage's fundamentals at two levels.

    Near the tone the law gives Y1 = H X1 (1 + 3/4 c3 |X1|^2), so the gain G = Y1 / X1 of the run at the
    higher level over that of the lower one is 1 + 3/4 c3 (|X1'|^2 - |X1|^2) to first order, and H drops
    out:

        c3 = 4/3 (G' / G - 1) / (|X1'|^2 - |X1|^2)
    """
    spread = abs(high_input_tone) ** 2 - abs(input_tone) ** 2
    if input_tone == 0 or high_input_tone == 0 or output_tone == 0 or spread <= 0:
        raise ModelError("the in-band cubic needs two runs with the second at the higher level")
    ratio = (high_output_tone / high_input_tone) / (output_tone / input_tone)
    return complex(4 / 3 * (ratio - 1) / spread)


def input_noise(output_density, gain_to_output):
    """The stage's own output noise (V/sqrt(Hz) at the chain output) referred to its input, as a power density."""
    if not np.all(np.abs(gain_to_output) > 0):
        raise ModelError("no gain from the stage input to the output")
    return float(np.abs(output_density) ** 2 / np.abs(gain_to_output) ** 2)


def stage(name, frequency, stage_input, stage_output, input_tones=None, output_tones=None, tone=None,
          noise=0.0, input_unit="V", output_unit="V"):
    """A Stage from an AC sweep of its ports and, where given, the harmonics of a transient at the tone."""
    fitted = Stage(name, frequency, response(stage_input, stage_output), 0j, noise, input_unit, output_unit)
    if input_tones is not None:
        fitted.cubic = cubic(input_tones, output_tones, fitted.at(3 * tone))
    return fitted
