import shutil

import numpy as np
import pytest

from conftest import ROOT, write_raw
from measure import post
from measure.harmonics import MeasurementError
from measure.rawfile import RawFileError

LEVELS = [0.1, 0.2, 0.4, 0.6, 0.8]
HD3 = [-91.0, -79.0, -67.0, -59.5, -54.0]


def _levels_case(path, outputs, hd3s=HD3, cycles=32):
    shutil.copy(ROOT / "benches" / "hd_levels.sp", path / "run.sp")
    time = np.arange(cycles * 256 + 1) / (256 * post.TONE)
    phase = 2 * np.pi * post.TONE * time
    blob = b""
    for level, hd3 in zip(outputs, hd3s):
        output = level / 2 * (np.cos(phase + 0.3) + 10 ** (hd3 / 20) * np.cos(3 * phase - 1.1))
        write_raw(path / "hd_levels.raw", "Transient Analysis", ["time", "v(outp)", "v(outn)"],
                  np.column_stack([time, output / 2, -output / 2]))
        blob += (path / "hd_levels.raw").read_bytes()
    (path / "hd_levels.raw").write_bytes(blob)


def test_levels_come_from_the_deck():
    assert post.deck_levels((ROOT / "benches" / "hd_levels.sp").read_text()) == LEVELS
    assert post.deck_levels("* t\n.control\n  COMPOSE levels values 0.05 1\n.endc\n") == [0.05, 1.0]
    for deck in ["* no levels\n", "compose levels values 0.1 x\n", "compose levels values 0.1 -0.2\n",
                 "compose levels values 0.4 0.4\n", "compose levels values 0.1\ncompose levels values 0.2\n"]:
        with pytest.raises(MeasurementError):
            post.deck_levels(deck)


def test_known_answers_at_every_level(tmp_path):
    _levels_case(tmp_path, LEVELS)
    figures = post.hd_levels(tmp_path)
    assert len(figures) == 2 * len(LEVELS)
    for level, hd3 in zip(LEVELS, HD3):
        name = f"{level * 1e3:.0f}mvpp"
        assert figures[f"hd3_{name}_dbc"] == pytest.approx(hd3, abs=0.05)
        assert figures[f"output_{name}_mvpp"] == pytest.approx(level * 1e3, rel=1e-4)


def test_a_level_off_its_target_fails(tmp_path):
    _levels_case(tmp_path, [0.1, 0.2, 0.404, 0.6, 0.8])
    assert post.hd_levels(tmp_path)["output_400mvpp_mvpp"] == pytest.approx(404, rel=1e-4)
    _levels_case(tmp_path, [0.1, 0.2, 0.412, 0.6, 0.8])
    with pytest.raises(MeasurementError, match="not within 2 % of 400mvpp"):
        post.hd_levels(tmp_path)
    _levels_case(tmp_path, LEVELS[::-1], HD3[::-1])
    with pytest.raises(MeasurementError, match="of 100mvpp"):
        post.hd_levels(tmp_path)


def test_a_missing_level_fails(tmp_path):
    _levels_case(tmp_path, LEVELS[:4])
    with pytest.raises(MeasurementError, match="4 Transient plots, 5 expected"):
        post.hd_levels(tmp_path)


def test_a_cut_file_fails(tmp_path, capsys):
    _levels_case(tmp_path, LEVELS)
    blob = (tmp_path / "hd_levels.raw").read_bytes()
    (tmp_path / "hd_levels.raw").write_bytes(blob[:-100])
    with pytest.raises(RawFileError, match="cut off"):
        post.hd_levels(tmp_path)
    assert post.main(["hd_levels", str(tmp_path)]) == 1
    assert "hd3_" not in capsys.readouterr().out


def test_a_missing_deck_fails(tmp_path):
    _levels_case(tmp_path, LEVELS)
    (tmp_path / "run.sp").unlink()
    assert post.main(["hd_levels", str(tmp_path)]) == 1
