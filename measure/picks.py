"""Figures taken over the eight gain codes."""

import numpy as np

from .harmonics import MeasurementError


def _by_code(values, count=8):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need {count} finite values, one a code, got {values.tolist()}")
    return values


def span_db(gains_db):
    """Gain at the top code over gain at code 0."""
    gains = _by_code(gains_db)
    return gains[-1] - gains[0]


def min_step_db(gains_db):
    """Smallest step between neighbouring codes; negative where the gain falls."""
    return float(np.min(np.diff(_by_code(gains_db))))


def largest_change_db(gains_db):
    """Largest change between neighbouring codes, either way."""
    return float(np.max(np.abs(np.diff(_by_code(gains_db)))))


def largest(values):
    """The worst (largest) value over the codes, and the code that gives it."""
    values = _by_code(values)
    code = int(np.argmax(values))
    return float(values[code]), code


def steps_up(levels):
    """How many neighbouring pairs rise, for a sequence of output levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or not np.all(np.isfinite(levels)):
        raise MeasurementError("need two or more finite levels")
    return int(np.sum(np.diff(levels) > 0))
