import numpy as np
import pytest

from conftest import write_raw
from measure import post
from measure.harmonics import MeasurementError

PROBES = ["i(vprobe_corep)", "i(vprobe_coren)"]


def one_pole(frequency, corner, gain=1.0):
    return gain / (1 + 1j * frequency / corner)


def test_bandwidth_of_one_and_two_poles():
    frequency = np.logspace(7, 11, 401)
    assert post.bandwidth(frequency, one_pole(frequency, 12e9)) == pytest.approx(12e9, rel=2e-3)
    assert post.bandwidth(frequency, -40 * one_pole(frequency, 3e9)) == pytest.approx(3e9, rel=2e-3)
    # two equal poles at p fall 3 dB at p * sqrt(2 ** 0.5 - 1)
    two = one_pole(frequency, 10e9) ** 2
    assert post.bandwidth(frequency, two) == pytest.approx(10e9 * np.sqrt(np.sqrt(2) - 1), rel=2e-3)


def test_bandwidth_takes_the_first_fall():
    frequency = np.logspace(7, 11, 401)
    # a dip below -3 dB at 2 GHz that recovers, and the pole at 20 GHz beyond it
    dip = 1 - 0.5 * np.exp(-((np.log10(frequency) - np.log10(2e9)) ** 2) / 0.002)
    first = post.bandwidth(frequency, dip * one_pole(frequency, 20e9))
    assert 1.5e9 < first < 2e9
    # the reference is the first point, so a peak does not move it
    peak = 1 + 0.5 * np.exp(-((np.log10(frequency) - np.log10(2e9)) ** 2) / 0.002)
    assert post.bandwidth(frequency, peak * one_pole(frequency, 20e9)) == pytest.approx(20e9, rel=2e-3)


def test_bandwidth_rejects_bad_sweeps():
    frequency = np.logspace(7, 11, 401)
    response = one_pole(frequency, 12e9)
    with pytest.raises(MeasurementError, match="rise strictly"):
        post.bandwidth(frequency[::-1], response[::-1])
    with pytest.raises(MeasurementError, match="equal"):
        post.bandwidth(frequency, response[:-1])
    with pytest.raises(MeasurementError, match="within the sweep"):
        post.bandwidth(frequency[:200], response[:200])
    broken = response.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        post.bandwidth(frequency, broken)


def _core_run(folder, hd3_core_dbc=-72.0, hd3_rest_dbc=-66.0, output_peak=0.2, corner=14e9,
              carry=1.2 * np.exp(0.7j), cycles=32):
    """A run folder of the core testbench with a known core current and a known rest of the chain.

    The rest turns the core current into the output with gain rest1 at the tone and rest1 * carry at
    its third harmonic, and adds its own third harmonic in quadrature to the carried one.
    """
    gain_siemens = 0.04
    rest1 = -350 * np.exp(-0.4j)
    frequency = np.logspace(7, 11, 401)
    current = gain_siemens * one_pole(frequency, corner)
    write_raw(folder / "sweep.raw", "AC Analysis", ["frequency", *PROBES, "v(outp)", "v(outn)"],
              np.column_stack([frequency, current / 2, -current / 2, rest1 * current / 2, -rest1 * current / 2]),
              "complex")
    tones = post.TONE * np.arange(1, 4)
    current = gain_siemens * one_pole(tones, corner)
    output = np.array([rest1, rest1, rest1 * carry]) * current
    write_raw(folder / "tone.raw", "AC Analysis", ["frequency", *PROBES, "v(outp)", "v(outn)"],
              np.column_stack([tones, current / 2, -current / 2, output / 2, -output / 2]), "complex")
    (folder / "core_ac.raw").write_bytes((folder / "sweep.raw").read_bytes() + (folder / "tone.raw").read_bytes())

    time = np.arange(cycles * 256 + 1) / (256 * post.TONE)
    omega = 2 * np.pi * post.TONE
    first = output_peak / abs(rest1)
    third = first * 10 ** (hd3_core_dbc / 20) * np.exp(0.3j)
    own = output_peak * 10 ** (hd3_rest_dbc / 20) * 1j * third * rest1 * carry / abs(third * rest1 * carry)
    current_wave = first * np.cos(omega * time) + np.real(third * np.exp(3j * omega * time))
    output_wave = (np.real(first * rest1 * np.exp(1j * omega * time))
                   + np.real((third * rest1 * carry + own) * np.exp(3j * omega * time)))
    write_raw(folder / "core_tran.raw", "Transient Analysis", ["time", *PROBES, "v(outp)", "v(outn)"],
              np.column_stack([time, current_wave / 2 - 3e-3, -current_wave / 2 - 3e-3, output_wave / 2 + 1,
                               -output_wave / 2 + 1]))


def test_core_known_answers(tmp_path):
    _core_run(tmp_path)
    figures = post.core(tmp_path)
    assert figures["gain_dbms"] == pytest.approx(20 * np.log10(40 / abs(1 + 1.6j / 14)), abs=1e-3)
    assert figures["bandwidth_ghz"] == pytest.approx(14, rel=2e-3)
    assert figures["delay_ps"] == pytest.approx(1e12 / (2 * np.pi * 14e9) / (1 + (1.6 / 14) ** 2), rel=1e-2)
    assert figures["hd3_dbc"] == pytest.approx(-72, abs=0.05)
    assert figures["carry_db"] == pytest.approx(20 * np.log10(1.2), abs=1e-3)
    assert figures["rest_hd3_dbc"] == pytest.approx(-66, abs=0.05)
    carried = 10 ** ((-72 + 20 * np.log10(1.2)) / 20)
    assert figures["chain_hd3_dbc"] == pytest.approx(20 * np.log10(np.hypot(carried, 10 ** (-66 / 20))), abs=0.05)
    assert figures["output_mvpp"] == pytest.approx(400, rel=1e-4)
    assert figures["current_ma"] == pytest.approx(0.2 / 350 * 1e3, rel=1e-4)


def test_core_keeps_the_core_and_the_rest_apart(tmp_path):
    _core_run(tmp_path, hd3_core_dbc=-64, hd3_rest_dbc=-75)
    figures = post.core(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-64, abs=0.05)
    assert figures["rest_hd3_dbc"] == pytest.approx(-75, abs=0.05)
    _core_run(tmp_path, hd3_core_dbc=-75, hd3_rest_dbc=-64)
    figures = post.core(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-75, abs=0.05)
    assert figures["rest_hd3_dbc"] == pytest.approx(-64, abs=0.05)


def test_core_output_level_is_checked(tmp_path):
    _core_run(tmp_path, output_peak=0.21)
    with pytest.raises(MeasurementError, match="within 2 %"):
        post.core(tmp_path)


def test_core_missing_or_garbled_input_fails(tmp_path):
    _core_run(tmp_path)
    blob = (tmp_path / "core_tran.raw").read_bytes()
    (tmp_path / "core_tran.raw").write_bytes(blob[:-100])
    assert post.main(["core", str(tmp_path)]) == 1
    (tmp_path / "core_tran.raw").unlink()
    assert post.main(["core", str(tmp_path)]) == 1
    _core_run(tmp_path)
    (tmp_path / "core_ac.raw").write_bytes((tmp_path / "sweep.raw").read_bytes())
    assert post.main(["core", str(tmp_path)]) == 1
    _core_run(tmp_path)
    (tmp_path / "core_ac.raw").write_bytes((tmp_path / "sweep.raw").read_bytes() * 2)
    with pytest.raises(MeasurementError, match="4.8 GHz"):
        post.core(tmp_path)
