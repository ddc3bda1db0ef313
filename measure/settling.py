"""Settling of the gain after a code step, from the output fundamental read one cycle at a time."""

import numpy as np

from .harmonics import MeasurementError, harmonics

SLIDES_PER_CYCLE = 8
BAND_DB = 0.1


def cycle_gains_db(time, output, source, frequency, start, stop, slides=SLIDES_PER_CYCLE):
    """Gain of the fundamental over one-cycle windows from start to stop, slid by a fraction of a cycle.

    A window of exactly one cycle reads a steady tone's amplitude at any phase, so sliding it costs no
    accuracy and gives the time to a fraction of a cycle. Returns the window ends and the gains in dB.
    """
    period = 1 / frequency
    count = int(np.floor((stop - start) * frequency * slides + 1e-6)) - slides + 1
    if count < 1:
        raise MeasurementError(f"{start:.4g} to {stop:.4g} s holds no whole cycle")
    ends = start + period + np.arange(count) * period / slides
    gains = []
    for end in ends:
        out = abs(harmonics(time, output, frequency, 1, count=1, end=end)[0])
        emf = abs(harmonics(time, source, frequency, 1, count=1, end=end)[0])
        if emf == 0:
            raise MeasurementError(f"no tone at the source in the cycle ending {end:.4g} s")
        gains.append(20 * np.log10(max(out, 1e-30) / emf))
    return ends, np.array(gains)


def settled_at(ends, gains_db, settled_db, band_db=BAND_DB):
    """End of the first window from which every later window is within band_db of settled_db."""
    ends = np.asarray(ends, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if ends.ndim != 1 or ends.shape != gains.shape or len(ends) == 0 or not np.all(np.isfinite(gains)):
        raise MeasurementError("need equal, non-empty lists of window ends and finite gains")
    outside = np.flatnonzero(np.abs(gains - settled_db) > band_db)
    if len(outside) == 0:
        return float(ends[0])
    if outside[-1] == len(ends) - 1:
        raise MeasurementError(f"the gain is not within {band_db} dB of {settled_db:.3f} dB by {ends[-1]:.4g} s")
    return float(ends[outside[-1] + 1])


def dip_db(gains_db, before_db, after_db):
    """How far the gain falls below the lower of the two codes' settled gains; negative if it never does."""
    gains = np.asarray(gains_db, dtype=float)
    if gains.ndim != 1 or len(gains) == 0 or not np.all(np.isfinite(gains)):
        raise MeasurementError("need a non-empty list of finite gains")
    return float(min(before_db, after_db) - np.min(gains))


def worst(values):
    """The largest value and its index, for the figures of the seven steps."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need finite values, got {values.tolist()}")
    index = int(np.argmax(values))
    return float(values[index]), index


def longest_step(time, start, stop):
    """Longest simulator step that ends inside start to stop."""
    time = np.asarray(time, dtype=float)
    inside = np.flatnonzero((time > start) & (time <= stop))
    if len(inside) == 0 or inside[0] == 0:
        raise MeasurementError(f"the run holds no steps from {start:.4g} to {stop:.4g} s")
    return float(np.max(time[inside] - time[inside - 1]))
