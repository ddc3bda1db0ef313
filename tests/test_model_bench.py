import importlib.util

import numpy as np
import pytest

from conftest import ROOT, write_raw
from measure.harmonics import MeasurementError
from measure.rawfile import RawFileError
from model.stage import ModelError, Stage

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TONE = 1.6e9


def flat_stage(name, gain, cubic):
    frequency = np.linspace(1e8, 6e9, 60)
    return Stage(name, frequency, np.full(len(frequency), gain, dtype=complex), cubic)


def high_tones(level, gain, cubic, third_gain=None):
    """Input and output harmonics of y = H (x + cubic x^3) at a level, H being gain at f and third_gain at 3f."""
    third_gain = gain if third_gain is None else third_gain
    return [np.array([level, 0, 0], dtype=complex),
            np.array([gain * (level + 0.75 * cubic * level ** 3), 0, third_gain * cubic * level ** 3 / 4], dtype=complex)]


# group delay of a sweep
def test_pure_delay_gives_its_delay():
    frequency = np.linspace(1.5e9, 1.7e9, 21)
    delay = bench.delay_of(frequency, np.exp(-2j * np.pi * frequency * 60e-12))
    assert np.allclose(delay, 60e-12, rtol=1e-9)
    assert np.allclose(bench.delay_of(frequency, np.exp(2j * np.pi * frequency * 30e-12)), -30e-12, rtol=1e-9)


# sign check at twice the amplitude
@pytest.mark.parametrize("fitted, measured, agreeing", [(-3.0, -3.0, 1), (-3.0, 3.0, 0), (3.0, -3.0, 0), (3.0, 3.0, 1),
                                                         (-3.0, -3.0 * np.exp(1.4j), 1), (-3.0, -3.0 * np.exp(1.7j), 0)])
def test_sign_check_counts_agreement(fitted, measured, agreeing):
    stages = [flat_stage("one", 2.0, fitted)]
    assert bench.sign_checks(stages, high_tones(0.1, 2.0, measured)) == (agreeing, 1)


def test_sign_check_divides_out_the_third_harmonic_response():
    # H(3f) two radians from H(f): taken at f, the cubic would turn by 115 degrees and fail
    frequency = np.linspace(1e8, 6e9, 60)
    stage = Stage("lagging", frequency, np.where(frequency > 3e9, 2.0 * np.exp(-2j), 2.0), -3.0)
    assert bench.sign_checks([stage], high_tones(0.1, 2.0, -3.0, 2.0 * np.exp(-2j))) == (1, 1)


def test_sign_check_ignores_the_compression():
    # a filter ahead of the cubic: the fundamental compresses 98 degrees away from the third-harmonic cubic
    stages = [flat_stage("memory", 2.0, -3.0)]
    tones = high_tones(0.1, 2.0, -3.0)
    tones[1][0] = 2.0 * (0.1 + 0.75 * -3.0 * np.exp(1.71j) * 0.1 ** 3)
    assert bench.sign_checks(stages, tones) == (1, 1)


def test_sign_check_skips_stages_far_below():
    stages = [flat_stage("quiet", 2.0, 1e-9), flat_stage("loud", 1.0, -3.0)]
    high = [np.array([0.1, 0, 0]), np.array([0.2, 0, 2e-9 * 0.001 / 4]), np.array([0.2 * (1 - 0.75 * 3 * 0.04), 0, -3.0 * 0.008 / 4])]
    assert bench.sign_checks(stages, high) == (1, 1)


def test_sign_check_without_a_third_harmonic_fails():
    stages = [flat_stage("one", 2.0, -3.0)]
    with pytest.raises(ModelError, match="third harmonics"):
        bench.sign_checks(stages, [np.array([0.1]), np.array([0.2])])
    with pytest.raises(ModelError, match="no input fundamental"):
        bench.sign_checks(stages, [np.array([0.0, 0, 0]), np.array([0.2, 0, 1e-4])])


@pytest.mark.parametrize("output, high_output, twice", [(0.2, 0.4, True), (0.199 * np.exp(1j), 0.398, True),
                                                        (0.2, 0.2, False), (0.2, 0.8, False), (0.2, 0.387, False)])
def test_second_transient_at_twice_the_level(output, high_output, twice):
    assert bench.check_levels(output, high_output) is twice


def test_fitting_transient_off_its_level_fails():
    with pytest.raises(MeasurementError, match="not 400 mVpp"):
        bench.check_levels(0.1, 0.2)


# ngspice logs
@pytest.mark.parametrize("log, bad", [
    ("Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\n", False),
    ("Error: no data saved for Noise analysis; analysis not run\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", True),
    ("Too few parameters for subcircuit type \"npn13g2\"\n", True),
    ("Circuit: * emblin\nNo. of Data Rows : 4138\n", False),
])
def test_error_lines(log, bad):
    assert bool(bench.ERRORS.search(log)) == bad


# decks
def test_includes_are_put_in_place(tmp_path):
    (tmp_path / "inc").mkdir()
    (tmp_path / "inc" / "a.inc").write_text("* a\n.include b.inc\nra 1 0 1k\n")
    (tmp_path / "inc" / "b.inc").write_text("rb 2 0 2k\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include inc/a.inc\n.include /abs/kept.lib\n.end\n")
    assert bench.inline(tmp_path / "deck.sp") == ["* deck", "* a", "rb 2 0 2k", "ra 1 0 1k", ".include /abs/kept.lib", ".end"]
    (tmp_path / "deck.sp").write_text("* deck\n.include inc/missing.inc\n")
    with pytest.raises(OSError):
        bench.inline(tmp_path / "deck.sp")


def test_runs_only_under_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2
    assert "not set" in capsys.readouterr().err


# transistor two-tone run beside the model
def write_two_tones(path, levels, lower_dbc=-72.0, upper_dbc=-70.0):
    """A twotone.raw with one plot a pair, each pair's tones at the given peak levels with both products."""
    blobs = []
    for (first, second), level in zip(bench.PAIRS, levels):
        time = np.linspace(0, 20e-9, 8001)
        signal = (level * np.cos(2 * np.pi * first * time) + level * np.cos(2 * np.pi * second * time + 1.0)
                  + level * 10 ** (lower_dbc / 20) * np.cos(2 * np.pi * (2 * first - second) * time)
                  + level * 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * (2 * second - first) * time + 0.5))
        part = path.parent / f"part{len(blobs)}.raw"
        write_raw(part, "Transient Analysis", ["time", "v(outp)", "v(outn)"], np.column_stack([time, signal / 2, -signal / 2]))
        blobs.append(part.read_bytes())
    path.write_bytes(b"".join(blobs))


def test_chain_im3_of_each_pair(tmp_path):
    write_two_tones(tmp_path / "twotone.raw", [0.1, 0.1])
    assert bench.chain_im3(tmp_path) == pytest.approx([-70.0, -70.0], abs=0.05)
    write_two_tones(tmp_path / "twotone.raw", [0.1, 0.1], -66.0, -74.0)
    assert bench.chain_im3(tmp_path) == pytest.approx([-66.0, -66.0], abs=0.05)


def test_chain_im3_off_its_level_or_short_fails(tmp_path):
    write_two_tones(tmp_path / "twotone.raw", [0.1, 0.05])
    with pytest.raises(MeasurementError, match="not 100 mV"):
        bench.chain_im3(tmp_path)
    write_two_tones(tmp_path / "twotone.raw", [0.1])
    with pytest.raises(MeasurementError, match="1 Transient plots, 2 expected"):
        bench.chain_im3(tmp_path)
    (tmp_path / "twotone.raw").unlink()
    with pytest.raises(RawFileError):
        bench.chain_im3(tmp_path)


def test_model_beside_the_chain():
    # one flat stage of gain 10 and cubic -4 per V^2: 100 mV a tone out is 10 mV a tone in, and IM3 is
    # 3/4 * 4 * 1e-4, -70.46 dBc at every pair
    stages = [flat_stage("one", 10.0, -4.0)]
    model = 20 * np.log10(3e-4)
    figures = bench.im3_comparison(stages, [-69.0, -71.0])
    assert figures["im3_1500_1600_dbc"] == pytest.approx(model, abs=1e-6)
    assert figures["chain_im3_1600_1700_dbc"] == -71.0
    assert figures["im3_1500_1600_difference_db"] == pytest.approx(model + 69.0, abs=1e-6)
    assert figures["im3_1600_1700_difference_db"] == pytest.approx(model + 71.0, abs=1e-6)
    assert figures["im3_error_db"] == pytest.approx(-69.0 - model, abs=1e-6)
    assert bench.im3_comparison(stages, [-71.0, -69.0])["im3_error_db"] == pytest.approx(-69.0 - model, abs=1e-6)
    with pytest.raises(MeasurementError, match="for 2 pairs"):
        bench.im3_comparison(stages, [-69.0])
