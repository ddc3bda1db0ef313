import importlib.util
import json
import re
import struct

import numpy as np
import pytest

from conftest import ROOT, write_raw

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

TONE = 1.6e9
BOLTZMANN_T0_200 = 4 * 1.380649e-23 * 290 * 200
STAGE_DELAY = 10e-12
# flat gains of 0.5 V/V, 40 mS, 2 A/A, 1 to 2 A/A by code and 250 ohm: 20 to 26.02 dB in all
STAGE_GAINS = [0.5, 0.04, 2.0, None, 250.0]
UNITS = [("V", "V"), ("V", "A"), ("A", "A"), ("A", "A"), ("A", "V")]
NAMES = ["ef_in", "gm", "gain_fixed", "vga", "ef_out"]
# ef_out's cubic gives -60 dBc at 400 mVpp: c3 (0.2 V / 250 ohm)^2 / 4 = 1e-3
CUBIC = 4e-3 / (0.2 / 250) ** 2
LEVEL_HD3 = {100: -84.2, 200: -72.1, 400: -60.0, 800: -48.3}


def vga_gain(code):
    return 1 + code / 7


def _model(path, corner="tt"):
    frequency = np.arange(1, 601) * 10e6
    chains = []
    for code in range(8):
        stages = []
        for index, (name, (input_unit, output_unit)) in enumerate(zip(NAMES, UNITS)):
            gain = STAGE_GAINS[index] if STAGE_GAINS[index] is not None else vga_gain(code)
            response = gain * np.exp(-2j * np.pi * frequency * STAGE_DELAY)
            stages.append({"name": name, "input_unit": input_unit, "output_unit": output_unit,
                           "frequency": frequency.tolist(), "response_re": response.real.tolist(),
                           "response_im": response.imag.tolist(), "cubic": [CUBIC if name == "ef_out" else 0.0, 0.0],
                           "noise": (code + 1) * BOLTZMANN_T0_200 if name == "ef_in" else 0.0})
        chains.append(stages)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner, "tone": TONE, "output_peak": 0.2, "source_ohms": 200.0,
                                "chains": chains, "noise_shares": [], "figures": {}, "chain_gain_code_db": []}))


def _log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def _run(root):
    spec_folder = root / "spec"
    for offset, corner in enumerate(plots.CORNERS):
        _log(spec_folder / "codes" / corner / "post.log", {f"gain_code{code}_db": 18 + offset + 0.7 * code for code in range(8)})
        _log(spec_folder / "noise" / corner / "post.log", {f"nf_code{code}_db": 9.5 + offset - 0.15 * code for code in range(8)})
    frequency = np.linspace(1.5e9, 1.7e9, 21)
    blob = b""
    for code in range(8):
        response = 10 ** (1 + 0.03 * code) * np.exp(-2j * np.pi * frequency * (55e-12 + code * 1e-12))
        write_raw(root / "codes.raw", "AC Analysis", ["frequency", "v(outp)", "v(outn)"],
                  np.column_stack([frequency, response / 2, -response / 2]), "complex")
        blob += (root / "codes.raw").read_bytes()
    (spec_folder / "codes" / "tt" / "codes.raw").write_bytes(blob)
    # hd_levels prints its levels in the deck's order; these come out of order on purpose
    levels = {}
    for target in (400, 100, 800, 200):
        levels |= {f"hd3_{target}mvpp_dbc": LEVEL_HD3[target], f"output_{target}mvpp_mvpp": target * 0.999}
    _log(spec_folder / "hd_levels" / "tt" / "post.log", levels)
    _model(spec_folder / "model" / "tt" / "model.json")
    return [root]


def test_model_known_answers(tmp_path):
    folders = _run(tmp_path)
    model = plots.Model.of_run(folders)
    expected_gains = [20 + 20 * np.log10(vga_gain(code)) for code in range(8)]
    assert model.gains_db() == pytest.approx(expected_gains, abs=1e-6)
    assert model.noise_figures_db() == pytest.approx([10 * np.log10(code + 2) for code in range(8)], abs=1e-6)
    assert model.hd3_dbc([400, 800, 100]) == pytest.approx([-60.0, -60 + 40 * np.log10(2), -60 - 40 * np.log10(4)], abs=1e-6)
    frequency, delay = model.group_delay_ps()
    assert frequency[0] == pytest.approx(1.5e9) and frequency[-1] == pytest.approx(1.7e9)
    assert delay == pytest.approx(np.full(len(frequency), 5 * STAGE_DELAY * 1e12), rel=1e-6)


def test_figures_from_the_logs(tmp_path):
    folders = _run(tmp_path)
    assert plots.per_code(folders, "codes", "fast", "gain_code{code}_db") == pytest.approx([20 + 0.7 * code for code in range(8)])
    points = np.array(plots.level_points(folders))
    assert points[:, 0] == pytest.approx([99.9, 199.8, 399.6, 799.2])
    assert points[:, 1] == pytest.approx([-84.2, -72.1, -60.0, -48.3])
    frequency, delay = plots.chain_group_delay_ps(folders)
    assert len(frequency) == 21
    assert delay == pytest.approx(np.full(21, 62.0), rel=1e-6)


def test_the_first_folder_that_holds_a_run_is_read(tmp_path):
    first, second = _run(tmp_path / "a")[0], _run(tmp_path / "b")[0]
    _log(second / "spec" / "codes" / "tt" / "post.log", {f"gain_code{code}_db": 30.0 + code for code in range(8)})
    assert plots.per_code([first, second], "codes", "tt", "gain_code{code}_db")[0] == pytest.approx(18.0)
    assert plots.per_code([second, first], "codes", "tt", "gain_code{code}_db")[0] == pytest.approx(30.0)


def test_a_missing_or_garbled_figure_fails(tmp_path):
    folders = _run(tmp_path)
    log = tmp_path / "spec" / "noise" / "slow" / "post.log"
    log.write_text(log.read_text().replace("nf_code3_db", "nf_code3_dbx"))
    with pytest.raises(plots.DatasheetError, match="no figure nf_code3_db"):
        plots.per_code(folders, "noise", "slow", "nf_code{code}_db")
    log.write_text(re.sub(r"nf_code3_dbx = \S+", "nf_code3_db = nan", log.read_text()))
    with pytest.raises(plots.DatasheetError, match="nf_code3_db = nan"):
        plots.per_code(folders, "noise", "slow", "nf_code{code}_db")
    levels = tmp_path / "spec" / "hd_levels" / "tt" / "post.log"
    levels.write_text(levels.read_text().replace("output_800mvpp_mvpp", "output_800_mvpp"))
    with pytest.raises(plots.DatasheetError, match="output_800mvpp_mvpp"):
        plots.level_points(folders)
    levels.write_text("")
    with pytest.raises(plots.DatasheetError, match="no hd3_"):
        plots.level_points(folders)


def test_a_model_of_another_corner_or_cut_fails(tmp_path):
    folders = _run(tmp_path)
    path = tmp_path / "spec" / "model" / "tt" / "model.json"
    _model(path, corner="slow")
    with pytest.raises(plots.DatasheetError, match="corner 'slow'"):
        plots.Model.of_run(folders)
    _model(path)
    path.write_text(path.read_text()[:-200])
    with pytest.raises(plots.DatasheetError, match="not JSON"):
        plots.Model.of_run(folders)


def _png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_main_draws_four_plots_or_none(tmp_path, capsys):
    folders = _run(tmp_path / "run")
    out = tmp_path / "out"
    assert plots.main([str(folders[0]), "--out", str(out)]) == 0
    drawn = sorted(path.name for path in out.glob("*.png"))
    assert drawn == sorted(f"{name}.png" for name in plots.PLOTS)
    for path in out.glob("*.png"):
        assert _png_size(path) == (640, 400)
        path.unlink()

    (tmp_path / "run" / "spec" / "noise" / "cold_high" / "post.log").unlink()
    assert plots.main([str(folders[0]), "--out", str(out)]) == 1
    assert "no such file" in capsys.readouterr().err.lower()
    assert not list(out.glob("*.png"))
    assert plots.main([str(tmp_path / "absent"), "--out", str(out)]) == 1
    assert "not a run folder" in capsys.readouterr().err
