import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from model.stage import Stage

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TONE = 1.6e9


def flat_stage(name, gain, cubic):
    frequency = np.linspace(1e8, 6e9, 60)
    return Stage(name, frequency, np.full(len(frequency), gain, dtype=complex), cubic)


def tones(level, gain, cubic, factor):
    """Input and output fundamentals of y = gain (x + cubic x^3) at a level, with the cubic's compression."""
    level = level * factor
    return [np.array([level, 0, 0])], [np.array([gain * (level + 0.75 * cubic * level ** 3), 0, 0])]


# group delay of a sweep
def test_pure_delay_gives_its_delay():
    frequency = np.linspace(1.5e9, 1.7e9, 21)
    delay = bench.delay_of(frequency, np.exp(-2j * np.pi * frequency * 60e-12))
    assert np.allclose(delay, 60e-12, rtol=1e-9)
    assert np.allclose(bench.delay_of(frequency, np.exp(2j * np.pi * frequency * 30e-12)), -30e-12, rtol=1e-9)


# sign check against the compression
@pytest.mark.parametrize("fitted, compressed, agreeing", [(-3.0, -3.0, 1), (-3.0, 3.0, 0), (3.0, -3.0, 0), (3.0, 3.0, 1)])
def test_sign_check_counts_agreement(fitted, compressed, agreeing):
    stages = [flat_stage("one", 2.0, fitted)]
    low_in, low_out = tones(0.05, 2.0, compressed, 1)
    high_in, high_out = tones(0.05, 2.0, compressed, 2)
    found = bench.sign_checks(stages, [low_in[0], low_out[0]], [high_in[0], high_out[0]])
    assert found == (agreeing, 1)


def test_sign_check_skips_stages_far_below():
    stages = [flat_stage("quiet", 2.0, 1e-9), flat_stage("loud", 1.0, -3.0)]
    low = [np.array([0.05, 0, 0]), np.array([0.1, 0, 0]), np.array([0.1 * (1 - 0.75 * 3 * 0.01), 0, 0])]
    high = [np.array([0.1, 0, 0]), np.array([0.2, 0, 0]), np.array([0.2 * (1 - 0.75 * 3 * 0.04), 0, 0])]
    assert bench.sign_checks(stages, low, high) == (1, 1)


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
