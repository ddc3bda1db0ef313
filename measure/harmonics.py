"""Harmonics of a periodic transient by a coherent FFT over whole cycles."""

import math

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(ValueError):
    pass


def harmonics(time, signal, frequency, cycles, count=5, samples_per_cycle=256, end=None):
    """Complex peak amplitudes of harmonics 1 to count over the last whole cycles before end.

    The simulator's time points are not uniform, so the window is resampled by a cubic spline onto
    samples_per_cycle points a cycle before the FFT. Cosine phase: x = |H| cos(w t + angle(H)).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 4:
        raise MeasurementError("time and signal must be equal one-dimensional arrays")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time must rise strictly")
    if frequency <= 0 or cycles < 1 or count * 2 >= samples_per_cycle:
        raise MeasurementError("frequency, cycles or harmonic count out of range")
    stop = time[-1] if end is None else end
    start = stop - cycles / frequency
    # a run saved from tstart begins a rounding error after it
    slack = 1e-6 / frequency
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    points = int(cycles * samples_per_cycle)
    grid = np.clip(start + np.arange(points) / (frequency * samples_per_cycle), time[0], time[-1])
    inside = (time >= start - 2 / frequency) & (time <= stop + slack)
    spline = CubicSpline(time[inside], signal[inside])
    spectrum = np.fft.rfft(spline(grid)) * 2 / points
    bins = [int(cycles * harmonic) for harmonic in range(1, count + 1)]
    # rfft phases are for t = start; refer them to t = 0
    shift = np.exp(2j * np.pi * frequency * start * np.arange(1, count + 1))
    return spectrum[bins] / shift


def two_tone(time, signal, first, second, end=None, samples=4096):
    """Complex peak amplitudes at f1, f2, 2 f1 - f2 and 2 f2 - f1, in that order, for f1 < f2.

    The window is one period of the largest frequency that both tones are whole multiples of (to 1 Hz),
    such as 10 ns for 1.5 and 1.6 GHz, so every product of the two falls on a bin of its own.
    """
    if not 0 < first < second:
        raise MeasurementError(f"tones {first:g} and {second:g} Hz must be positive and rise")
    if 2 * first - second <= 0:
        raise MeasurementError(f"2 f1 - f2 of {first:g} and {second:g} Hz is not above 0 Hz")
    spacing = math.gcd(round(first), round(second))
    multiples = [round(frequency / spacing) for frequency in (first, second, 2 * first - second, 2 * second - first)]
    return harmonics(time, signal, spacing, 1, max(multiples), samples, end)[np.array(multiples) - 1]


def im3_dbc(amplitudes):
    """The larger of the two third-order products of two_tone, each over the tone next to it, in dBc."""
    if len(amplitudes) != 4:
        raise MeasurementError(f"{len(amplitudes)} amplitudes, not two tones and two products")
    first, second, lower, upper = (abs(amplitude) for amplitude in amplitudes)
    if first == 0 or second == 0:
        raise MeasurementError("a tone is missing")
    return 20 * np.log10(max(lower / first, upper / second, 1e-30))


def distortion_dbc(amplitudes, order):
    """HDn in dBc from complex harmonic amplitudes, the fundamental first."""
    fundamental = abs(amplitudes[0])
    if fundamental == 0:
        raise MeasurementError("no fundamental")
    level = abs(amplitudes[order - 1])
    return 20 * np.log10(max(level, 1e-30) / fundamental)


def cubic_sign(amplitudes):
    """Sign of the cubic term of a memoryless odd law y = a1 x + a3 x^3 (+1 expanding, -1 compressing).

    For x = A cos(w t) the third harmonic is a3 A^3 / 4 in phase with H1^3 / |H1|^2 when a3/a1 > 0.
    """
    first, third = amplitudes[0], amplitudes[2]
    projection = (third * np.conj(first) ** 3).real
    return 1 if projection > 0 else -1
