"""A stage of the chain: y = H(f) applied to (x + c3 x^3), plus an input-referred noise density."""

from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    pass


@dataclass
class Stage:
    """One block between two ports of the chain.

    response is H(f) = output / input on the frequency grid, in the stage's own units (V/V, A/V, A/A
    or V/A). cubic is c3 of the input-referred law x + c3 x^3, in 1/input unit squared, and complex so
    that it carries the phase of the third harmonic at the fitted tone. band_cubic is the same law's c3
    for products near the tone (the compression of the fundamental and two-tone IM3). It differs from
    cubic when the stage has memory ahead of its nonlinearity, and None takes cubic for it, as for a
    memoryless stage. noise is the stage's own noise referred to its input, as a power density (input
    unit squared per Hz) at the fitted tone.
    """

    name: str
    frequency: np.ndarray
    response: np.ndarray
    cubic: complex = 0j
    noise: float = 0.0
    input_unit: str = "V"
    output_unit: str = "V"
    band_cubic: complex | None = None

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.response = np.asarray(self.response, dtype=complex)
        if self.frequency.ndim != 1 or self.frequency.shape != self.response.shape or len(self.frequency) < 2:
            raise ModelError(f"{self.name}: frequency and response must be equal one-dimensional arrays")
        if not np.all(np.diff(self.frequency) > 0):
            raise ModelError(f"{self.name}: frequency must rise strictly")
        if not (np.all(np.isfinite(self.response)) and np.isfinite(self.cubic) and np.isfinite(self.noise)
                and (self.band_cubic is None or np.isfinite(self.band_cubic))):
            raise ModelError(f"{self.name}: response, cubics and noise must be finite")
        if self.noise < 0:
            raise ModelError(f"{self.name}: a noise density cannot be negative")

    @property
    def in_band(self):
        """c3 for products near the tone."""
        return self.cubic if self.band_cubic is None else self.band_cubic

    def at(self, frequency):
        """H at any frequency inside the grid, interpolated in real and imaginary parts."""
        wanted = np.asarray(frequency, dtype=float)
        if np.any(wanted < self.frequency[0]) or np.any(wanted > self.frequency[-1]):
            raise ModelError(f"{self.name}: {wanted} Hz is outside the fitted {self.frequency[0]:g} to {self.frequency[-1]:g} Hz")
        return (np.interp(wanted, self.frequency, self.response.real)
                + 1j * np.interp(wanted, self.frequency, self.response.imag))
