import numpy as np
import pytest

from conftest import write_raw
from model import post
from model.harmonics import MeasurementError

BOLTZMANN_T0_200 = 1.380649e-23 * 290 * 200


def test_noise_figure_known_answers():
    # added noise equal to the source's own gives 3.01 dB; a quarter of it gives 0.97 dB
    assert post.noise_figure_db(np.sqrt(BOLTZMANN_T0_200)) == pytest.approx(3.0103, abs=1e-3)
    assert post.noise_figure_db(np.sqrt(BOLTZMANN_T0_200 / 4)) == pytest.approx(0.9691, abs=1e-3)
    assert post.noise_figure_db(0.0) == 0.0


def test_impedances_of_a_known_load():
    voltage_p = np.array([0.5, 0.5])
    voltage_n = -voltage_p
    resistance = np.array([100.0, -30.0])
    current_p, current_n = voltage_p / resistance, voltage_n / resistance
    assert np.allclose(post.dm_impedance(voltage_p, voltage_n, current_p, current_n), 2 * resistance)
    common = np.array([1.0, 1.0])
    assert np.allclose(post.cm_impedance(common, common, common / resistance, common / resistance), resistance / 2)


def test_peaking_and_group_delay():
    frequency = np.logspace(7, 11, 401)
    flat = np.ones_like(frequency)
    assert post.peaking_db(flat) == pytest.approx(0.0)
    bump = flat * 10 ** (2.0 / 20 * np.exp(-((np.log10(frequency) - 10) ** 2) / 0.01))
    assert post.peaking_db(bump) == pytest.approx(2.0, abs=0.01)
    assert post.peaking_db(bump[::-1]) == pytest.approx(2.0, abs=0.01)
    delay = np.exp(-2j * np.pi * frequency * 80e-12)
    assert post.group_delay(frequency, delay) * 1e12 == pytest.approx(80, rel=1e-3)
    assert post.group_delay(frequency, -delay) * 1e12 == pytest.approx(80, rel=1e-3)


def _ac_plots(path, gains_db, delay=70e-12):
    frequency = np.linspace(1.5e9, 1.7e9, 21)
    blob = b""
    for gain in gains_db:
        response = 10 ** (gain / 20) * np.exp(-2j * np.pi * frequency * delay)
        data = np.column_stack([frequency, response / 2, -response / 2])
        write_raw(path, "AC Analysis", ["frequency", "v(outp)", "v(outn)"], data, "complex")
        blob += path.read_bytes()
    path.write_bytes(blob)


def test_codes_from_a_synthetic_sweep(tmp_path):
    gains = [17.0, 17.8, 18.6, 19.3, 20.0, 20.7, 21.3, 23.1]
    _ac_plots(tmp_path / "codes.raw", gains)
    figures = post.codes(tmp_path)
    assert figures["span_db"] == pytest.approx(6.1, abs=1e-6)
    assert figures["min_step_db"] == pytest.approx(0.6, abs=1e-6)
    assert figures["gd_max_ps"] == pytest.approx(70, rel=1e-3)
    _ac_plots(tmp_path / "codes.raw", gains[:7])
    with pytest.raises(MeasurementError, match="7 AC plots"):
        post.codes(tmp_path)


def _transient(path, output_peak, hd3_dbc=-65.0, cycles=32):
    time = np.arange(cycles * 256 + 1) / (256 * post.TONE)
    phase = 2 * np.pi * post.TONE * time
    output = output_peak * (np.cos(phase) + 10 ** (hd3_dbc / 20) * np.cos(3 * phase))
    names = ["time", "v(outp)", "v(outn)", "vcc", "xdut.loadp", "xdut.loadn", "xdut.c1", "xdut.e1"]
    data = np.column_stack([time, output / 2, -output / 2, np.full_like(time, 2.5), 1.9 + output / 2,
                            1.9 - output / 2, 1.2 + output, np.full_like(time, 0.1)])
    write_raw(path / "hd.raw", "Transient Analysis", names, data)
    (path / "run.sp").write_text("* run\nxdut a b emblin\n.end\n")
    (path / "cells.spice").write_text(".subckt emblin A B\nxq1 c1 b1 e1 0 npn13G2 Nx=1\n.ends\n")


def test_hd_known_answer_and_level_check(tmp_path):
    _transient(tmp_path, 0.2)
    figures = post.hd(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-65, abs=0.1)
    assert figures["hd2_dbc"] < -150
    assert figures["vce_max_v"] == pytest.approx(1.1 + 0.2 * (1 + 10 ** (-65 / 20)), abs=2e-3)
    assert figures["bleed_vsd_min_v"] == pytest.approx(0.5, abs=2e-3)
    _transient(tmp_path, 0.21)
    with pytest.raises(MeasurementError, match="within 2 %"):
        post.hd(tmp_path)


def test_hd_with_a_truncated_raw_fails(tmp_path):
    _transient(tmp_path, 0.2)
    blob = (tmp_path / "hd.raw").read_bytes()
    (tmp_path / "hd.raw").write_bytes(blob[:-100])
    assert post.main(["hd", str(tmp_path)]) == 1


def test_function_counts_rising_codes(tmp_path):
    settle, dwell = 25e-9, 6.25e-9
    (tmp_path / "run.sp").write_text("* run\n.param ramp=1n settle=25n dwell=6.25n\n.end\n")
    end = settle + 8 * dwell
    time = np.arange(int(end * post.TONE * 256) + 1) / (256 * post.TONE)
    code = np.clip(np.floor((time - settle) / dwell), 0, 7)
    levels = np.array([1, 1.2, 1.4, 1.3, 2.0, 2.3, 2.6, 3.0])
    emf = 0.01 * np.cos(2 * np.pi * post.TONE * time)
    output = levels[code.astype(int)] * 0.1 * np.cos(2 * np.pi * post.TONE * time)
    names = ["time", "v(outp)", "v(outn)", "v(srcp)", "v(srcn)"]
    write_raw(tmp_path / "function.raw", "Transient Analysis", names,
              np.column_stack([time, output / 2, -output / 2, emf / 2, -emf / 2]))
    figures = post.function(tmp_path)
    assert figures["code_steps_up"] == 6
    assert figures["gain_db"] == pytest.approx(20 * np.log10(30), abs=1e-3)


def test_code_timing_must_be_given():
    assert post.code_timing(".param ramp=1n settle=140n dwell=6.25n") == pytest.approx((140e-9, 6.25e-9))
    with pytest.raises(MeasurementError, match="settle and dwell"):
        post.code_timing(".param ramp=1n dwell=6.25n")
