import numpy as np
import pytest

from measure import settling
from measure.harmonics import MeasurementError

TONE = 1.6e9
PERIOD = 1 / TONE


def stepped_tone(segments, cycles=24, points=256):
    """Source and output of a gain that holds each (gain in dB, from cycle) segment from its cycle on."""
    time = np.arange(cycles * points + 1) * PERIOD / points
    gain = np.zeros_like(time)
    for gain_db, start in segments:
        gain[time >= start * PERIOD - 1e-18] = 10 ** (gain_db / 20)
    source = 0.01 * np.cos(2 * np.pi * TONE * time)
    # the output lags by 60 ps, so only magnitudes may be compared
    output = gain * 0.01 * np.cos(2 * np.pi * TONE * (time - 60e-12))
    return time, output, source


def test_dip_and_settling_of_a_known_step():
    # 20 dB, a 6 dB dip for two cycles from the edge at cycle 8, then 21.58 dB
    time, output, source = stepped_tone([(20.0, 0), (20.0 - 6.0206, 8), (21.58, 10)])
    edge = 8 * PERIOD
    ends, gains = settling.cycle_gains_db(time, output, source, TONE, edge, edge + 12 * PERIOD)
    assert len(ends) == 11 * 8 + 1
    assert ends[0] == pytest.approx(edge + PERIOD)
    assert (settling.settled_at(ends, gains, 21.58) - edge) * 1e9 == pytest.approx(3 * PERIOD * 1e9, abs=1e-6)
    assert settling.dip_db(gains, 20.0, 21.58) == pytest.approx(6.02, abs=0.01)
    assert np.max(gains) == pytest.approx(21.58, abs=1e-3)


def test_settled_at_takes_the_last_excursion_either_way():
    ends = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    assert settling.settled_at(ends, [0.5, 0.0, 0.05, 0.2, 0.0, 0.01], 0.0) == 5.0
    assert settling.settled_at(ends, [0.0, 0.01, -0.2, -0.05, 0.0, 0.01], 0.0) == 4.0
    assert settling.settled_at(ends, [0.05, -0.05, 0.0, 0.0, 0.0, 0.0], 0.0) == 1.0
    assert settling.settled_at(ends, [20.5, 20.0, 20.0, 20.0, 20.0, 20.0], 20.0) == 2.0


def test_dip_is_below_the_lower_code_in_both_directions():
    rising = [20.0, 14.0, 21.0, 21.58]
    assert settling.dip_db(rising, 20.0, 21.58) == pytest.approx(6.0)
    assert settling.dip_db(rising[::-1], 21.58, 20.0) == pytest.approx(6.0)
    assert settling.dip_db([20.0, 20.6, 21.58], 20.0, 21.58) == pytest.approx(0.0)
    assert settling.dip_db([20.0, 20.3, 20.6], 20.0, 20.6) == pytest.approx(0.0)


def test_worst_step_in_both_orders():
    settle_times = [0.7, 2.8, 0.7, 0.8, 0.7, 0.6, 0.7]
    assert settling.worst(settle_times) == (2.8, 1)
    assert settling.worst(settle_times[::-1]) == (2.8, 5)


def test_longest_step_inside_the_span():
    time = np.array([0.0, 1.0, 1.5, 1.75, 3.75, 4.0])
    assert settling.longest_step(time, 1.0, 1.75) == pytest.approx(0.5)
    assert settling.longest_step(time, 1.5, 4.0) == pytest.approx(2.0)


def test_unsettled_missing_or_garbled_input_fails():
    with pytest.raises(MeasurementError, match="not within"):
        settling.settled_at([1.0, 2.0, 3.0], [0.0, 0.0, 0.3], 0.0)
    with pytest.raises(MeasurementError):
        settling.settled_at([1.0, 2.0, 3.0], [0.0, float("nan"), 0.0], 0.0)
    with pytest.raises(MeasurementError):
        settling.settled_at([1.0, 2.0], [0.0, 0.0, 0.0], 0.0)
    with pytest.raises(MeasurementError):
        settling.dip_db([], 20.0, 21.0)
    with pytest.raises(MeasurementError):
        settling.worst([0.7, float("nan")])
    with pytest.raises(MeasurementError, match="no steps"):
        settling.longest_step(np.array([0.0, 1.0, 2.0]), 2.5, 3.0)
    time, output, source = stepped_tone([(20.0, 0)])
    with pytest.raises(MeasurementError, match="no tone"):
        settling.cycle_gains_db(time, output, 0 * source, TONE, 4 * PERIOD, 8 * PERIOD)
    with pytest.raises(MeasurementError, match="not inside the run"):
        settling.cycle_gains_db(time, output, source, TONE, 20 * PERIOD, 30 * PERIOD)
    with pytest.raises(MeasurementError, match="no whole cycle"):
        settling.cycle_gains_db(time, output, source, TONE, 4 * PERIOD, 4.5 * PERIOD)
