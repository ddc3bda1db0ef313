import shutil

import pytest

from measure import spread
from measure.harmonics import MeasurementError


@pytest.fixture
def run(cases, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(cases / "spread", folder)
    return folder


def post_log(run, seed):
    return run / "spec" / "hd" / f"fast_sample_{seed}" / "post.log"


# known answer
def test_rms_of_the_amplitudes(cases):
    result = spread.summary(spread.seed_figures(cases / "spread", "fast"))
    # 10 log10((1e-4 + 3e-6) / 4); an rms of the dB values or of 20 log10 amplitudes is off by dBs
    assert result["rms_dbc"] == pytest.approx(-45.8922, abs=0.005)
    assert result["median_dbc"] == pytest.approx(-60)
    assert result["seeds"] == 4 and result["failed"] == []


def test_rms_of_equal_values_is_that_value():
    assert spread.rms_dbc([-62.0] * 5) == pytest.approx(-62.0)
    assert spread.rms_dbc([-50.0, -56.0]) == pytest.approx(-52.03, abs=0.01)


def test_nominal_run_is_not_a_seed(cases):
    assert sorted(spread.seed_figures(cases / "spread", "fast")) == [1, 2, 3, 4]


# worst seeds
@pytest.mark.parametrize("figures, worst", [({1: -55.0, 2: -48.0}, 2), ({1: -48.0, 2: -55.0}, 1)])
def test_worst_in_both_orders(figures, worst):
    result = spread.summary(figures)
    assert result["worst_seed"] == worst and result["worst_dbc"] == -48.0


def test_three_worst_largest_first_lower_seed_on_a_tie(cases):
    result = spread.summary(spread.seed_figures(cases / "spread", "fast"))
    assert result["worst"] == [(2, -40.0), (1, -60.0), (3, -60.0)]


# failed seeds
def test_missing_post_log_is_a_failed_seed(run, capsys):
    post_log(run, 3).unlink()
    (run / "spec" / "values.csv").write_text((run / "spec" / "values.csv").read_text().replace("fast sample 3,-60", "fast sample 3,"))
    assert spread.main([str(run), "--corner", "fast"]) == 1
    printed = capsys.readouterr().out
    assert "failed = 1" in printed and "failed_seeds = 3" in printed and "seeds = 4" in printed


def test_empty_post_log_is_a_failed_seed(run):
    post_log(run, 2).write_text("")
    (run / "spec" / "values.csv").write_text((run / "spec" / "values.csv").read_text().replace("fast sample 2,-40", "fast sample 2,"))
    result = spread.summary(spread.seed_figures(run, "fast"))
    assert result["failed"] == [2] and result["worst_seed"] == 1


def test_garbled_post_log_fails(run):
    post_log(run, 1).write_text("hd2_dbc = -6o.3\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        spread.seed_figures(run, "fast")


def test_figure_printed_twice_fails(run):
    post_log(run, 1).write_text("hd2_dbc = -60\nhd2_dbc = -61\n")
    with pytest.raises(MeasurementError, match="2 times"):
        spread.seed_figures(run, "fast")


@pytest.mark.parametrize("text", [None, "", "row,where,value\nhd2_mismatch,fast sample 1,-60\n",
                                  "row,where,value,unit,netlist\nhd2_mismatch,fast sample 1,-60,dBc\n"])
def test_missing_empty_or_garbled_values_csv_fails(run, text):
    values = run / "spec" / "values.csv"
    if text is None:
        values.unlink()
    else:
        values.write_text(text)
    assert spread.main([str(run), "--corner", "fast"]) == 1


def test_post_log_and_values_csv_must_agree(run):
    post_log(run, 4).write_text("hd2_dbc = -59\n")
    with pytest.raises(MeasurementError, match="seed 4"):
        spread.seed_figures(run, "fast")


def test_no_sample_of_the_corner_fails(cases):
    with pytest.raises(MeasurementError, match="no sample"):
        spread.seed_figures(cases / "spread", "tt")
