import pytest

from measure import picks
from measure.harmonics import MeasurementError


def test_largest_in_both_orders():
    rising = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 9.5]
    assert picks.largest(rising) == (9.5, 7)
    assert picks.largest(rising[::-1]) == (9.5, 0)
    middle = [1.0, 2.0, 8.0, 4.0, 5.0, 6.0, 7.0, 3.0]
    assert picks.largest(middle) == (8.0, 2)


def test_span_and_steps_keep_their_sign():
    gains = [17.0, 17.8, 18.6, 19.3, 20.0, 20.7, 21.3, 23.1]
    assert picks.span_db(gains) == pytest.approx(6.1)
    assert picks.span_db(gains[::-1]) == pytest.approx(-6.1)
    assert picks.min_step_db(gains) == pytest.approx(0.6)
    dip = [17.0, 17.8, 18.6, 18.2, 20.0, 20.7, 21.3, 23.1]
    assert picks.min_step_db(dip) == pytest.approx(-0.4)
    assert picks.min_step_db(dip[::-1]) == pytest.approx(-1.8)


def test_largest_change_either_way_in_both_orders():
    flat = [3.0, 3.0, 3.0, 3.0, 3.0, 3.0, 3.0, 3.0]
    assert picks.largest_change_db(flat) == 0
    rise_early = [3.0, 3.4, 3.4, 3.5, 3.5, 3.5, 3.5, 3.5]
    assert picks.largest_change_db(rise_early) == pytest.approx(0.4)
    assert picks.largest_change_db(rise_early[::-1]) == pytest.approx(0.4)
    fall_late = [3.0, 3.1, 3.1, 3.1, 3.1, 3.1, 3.1, 2.5]
    assert picks.largest_change_db(fall_late) == pytest.approx(0.6)
    assert picks.largest_change_db(fall_late[::-1]) == pytest.approx(0.6)


def test_steps_up_counts_rises_only():
    assert picks.steps_up([1, 2, 3, 4, 5, 6, 7, 8]) == 7
    assert picks.steps_up([1, 2, 4, 3, 5, 6, 7, 8]) == 6
    assert picks.steps_up([8, 7, 6, 5, 4, 3, 2, 1]) == 0


def test_wrong_count_or_missing_value_fails():
    with pytest.raises(MeasurementError):
        picks.largest([1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        picks.span_db([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, float("nan")])
    with pytest.raises(MeasurementError):
        picks.steps_up([1.0])
    with pytest.raises(MeasurementError):
        picks.largest_change_db([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
