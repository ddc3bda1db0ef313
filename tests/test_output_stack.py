import numpy as np
import pytest

from conftest import write_raw
from measure import post
from measure.harmonics import MeasurementError

NAMES = ["frequency", "i(vprobe_inp)", "i(vprobe_inn)", "i(vprobe_outp)", "i(vprobe_outn)", "v(outp)", "v(outn)"]
GAINS = [-4.0, -2.9, -1.8, -1.0, -0.2, 0.5, 1.15, 1.7]
DELAYS = [8.0, 8.2, 8.4, 8.6, 8.8, 9.0, 9.2, 9.4]
STACK_POLE = 20e9


def one_pole(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


def pole_delay(corner, frequency=post.TONE):
    return 1 / (2 * np.pi * corner) / (1 + (frequency / corner) ** 2)


def front(frequency):
    return 0.04 * one_pole(frequency, 14e9) * np.exp(-2j * np.pi * frequency * 10e-12)


def back(frequency):
    return 350 * np.exp(-0.4j) * one_pole(frequency, 3e9)


def stack(frequency, gain_db, delay_ps):
    """Gain exactly gain_db at the tone, a pole at 20 GHz and an added pure delay; inverting, as in the chain."""
    scale = 10 ** (gain_db / 20) / abs(one_pole(post.TONE, STACK_POLE))
    return -scale * one_pole(frequency, STACK_POLE) * np.exp(-2j * np.pi * frequency * delay_ps * 1e-12)


def _columns(frequency, current_in, current_out, output):
    return np.column_stack([frequency, current_in / 2, -current_in / 2, current_out / 2, -current_out / 2,
                            output / 2, -output / 2])


def _ac_file(path, sweeps):
    blob = b""
    for frequency, current_in, transfer, rest in sweeps:
        write_raw(path, "AC Analysis", NAMES, _columns(frequency, current_in, current_in * transfer,
                                                       current_in * transfer * rest), "complex")
        blob += path.read_bytes()
    path.write_bytes(blob)


def _stack_run(folder, gains=GAINS, delays=DELAYS, drift=(0,) * 8, hd3_front=-72.0, hd3_own=-75.0, hd3_back=-70.0,
               output_peak=0.2, cycles=32):
    """A run folder of the stack testbench with a known front, stack and back.

    drift moves the front's gain at each code. Each third harmonic made in a part is added in quadrature
    to the one that the part is handed, so that a lost or doubled carry changes the figures.
    """
    band = np.linspace(1.5e9, 1.7e9, 21)
    _ac_file(folder / "stack_codes.raw", [(band, front(band) * 10 ** (shift / 20), stack(band, gain, delay), back(band))
                                          for gain, delay, shift in zip(gains, delays, drift)])
    sweep, tones = np.logspace(7, 11, 401), post.TONE * np.arange(1, 4)
    _ac_file(folder / "stack_ac.raw", [(sweep, front(sweep), stack(sweep, gains[-1], delays[-1]), back(sweep)),
                                       (tones, front(tones), stack(tones, gains[-1], delays[-1]), back(tones))])

    transfer, rest = stack(tones, gains[-1], delays[-1]), back(tones)
    first_in = output_peak / abs(transfer[0] * rest[0])
    third_in = first_in * 10 ** (hd3_front / 20) * np.exp(0.3j)
    first_out, carried = first_in * transfer[0], third_in * transfer[2]
    third_out = carried + abs(first_out) * 10 ** (hd3_own / 20) * 1j * carried / abs(carried)
    first_chain, handed = first_out * rest[0], third_out * rest[2]
    third_chain = handed + output_peak * 10 ** (hd3_back / 20) * 1j * handed / abs(handed)

    time = np.arange(cycles * 256 + 1) / (256 * post.TONE)
    omega = 2 * np.pi * post.TONE

    def wave(first, third):
        return np.real(first * np.exp(1j * omega * time) + third * np.exp(3j * omega * time))

    current_in, current_out, output = wave(first_in, third_in), wave(first_out, third_out), wave(first_chain, third_chain)
    write_raw(folder / "stack_tran.raw", "Transient Analysis", ["time", *NAMES[1:]],
              np.column_stack([time, current_in / 2 - 3e-3, -current_in / 2 - 3e-3, current_out / 2 + 1.9e-3,
                               -current_out / 2 + 1.9e-3, output / 2 + 1, -output / 2 + 1]))
    return {"carried": abs(carried), "third_out": abs(third_out), "first_out": abs(first_out),
            "third_chain": abs(third_chain)}


def test_known_answers(tmp_path):
    parts = _stack_run(tmp_path)
    figures = post.output_stack(tmp_path)
    assert figures["gain_db"] == pytest.approx(1.7, abs=1e-3)
    assert figures["gain_code7_db"] == pytest.approx(1.7, abs=1e-3)
    assert figures["gain_code0_db"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["span_db"] == pytest.approx(5.7, abs=1e-3)
    assert figures["min_step_db"] == pytest.approx(0.55, abs=1e-3)
    assert figures["bandwidth_ghz"] == pytest.approx(20, rel=2e-3)
    assert figures["delay_ps"] == pytest.approx(9.4 + pole_delay(STACK_POLE) * 1e12, abs=0.02)
    assert figures["delay_worst_code"] == 7
    rest_delay = 10 + (pole_delay(14e9) + pole_delay(3e9)) * 1e12
    assert figures["rest_delay_max_ps"] == pytest.approx(rest_delay, abs=0.02)
    assert figures["chain_delay_max_ps"] == pytest.approx(figures["delay_ps"] + rest_delay, abs=0.02)
    assert figures["rest_step_db"] == pytest.approx(0, abs=1e-9)
    assert figures["chain_min_step_db"] == pytest.approx(0.55, abs=1e-3)

    assert figures["front_gain_dbms"] == pytest.approx(20 * np.log10(40 * abs(one_pole(1.6e9, 14e9))), abs=1e-3)
    assert figures["back_gain_dbkohm"] == pytest.approx(20 * np.log10(0.35 * abs(one_pole(1.6e9, 3e9))), abs=1e-3)
    assert figures["chain_gain_db"] == pytest.approx(figures["front_gain_dbms"] + 1.7 + figures["back_gain_dbkohm"], abs=1e-3)
    assert figures["carry_db"] == pytest.approx(20 * np.log10(abs(one_pole(4.8e9, 3e9) / one_pole(1.6e9, 3e9))), abs=1e-3)

    assert figures["front_hd3_dbc"] == pytest.approx(-72, abs=0.05)
    assert figures["own_hd3_dbc"] == pytest.approx(-75, abs=0.05)
    assert figures["back_hd3_dbc"] == pytest.approx(-70, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(parts["third_out"] / parts["first_out"]), abs=0.05)
    assert figures["chain_hd3_dbc"] == pytest.approx(20 * np.log10(parts["third_chain"] / 0.2), abs=0.05)
    assert figures["output_mvpp"] == pytest.approx(400, rel=1e-4)
    assert figures["current_ma"] == pytest.approx(parts["first_out"] * 1e3, rel=1e-4)


def test_each_part_keeps_its_own_third_harmonic(tmp_path):
    _stack_run(tmp_path, hd3_front=-64, hd3_own=-78, hd3_back=-80)
    figures = post.output_stack(tmp_path)
    assert (figures["front_hd3_dbc"], figures["own_hd3_dbc"], figures["back_hd3_dbc"]) == pytest.approx((-64, -78, -80), abs=0.05)
    _stack_run(tmp_path, hd3_front=-80, hd3_own=-64, hd3_back=-78)
    figures = post.output_stack(tmp_path)
    assert (figures["front_hd3_dbc"], figures["own_hd3_dbc"], figures["back_hd3_dbc"]) == pytest.approx((-80, -64, -78), abs=0.05)
    assert figures["hd3_dbc"] > figures["own_hd3_dbc"]


def test_worst_code_in_both_orders(tmp_path):
    # a falling step and the longest delay at the first codes, then at the last
    dip_low = [-4.0, -4.3, -1.8, -1.0, -0.2, 0.5, 1.15, 1.7]
    _stack_run(tmp_path, gains=dip_low, delays=DELAYS[::-1], drift=(0, 0.3, 0, 0, 0, 0, 0, 0))
    figures = post.output_stack(tmp_path)
    assert figures["min_step_db"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["delay_worst_code"] == 0
    assert figures["delay_ps"] == pytest.approx(9.4 + pole_delay(STACK_POLE) * 1e12, abs=0.02)
    assert figures["rest_step_db"] == pytest.approx(0.3, abs=1e-3)
    assert figures["chain_min_step_db"] == pytest.approx(0, abs=1e-3)

    dip_high = [-4.0, -2.9, -1.8, -1.0, -0.2, 0.5, 1.9, 1.7]
    _stack_run(tmp_path, gains=dip_high, delays=DELAYS, drift=(0, 0, 0, 0, 0, 0, 0, -0.2))
    figures = post.output_stack(tmp_path)
    assert figures["min_step_db"] == pytest.approx(-0.2, abs=1e-3)
    assert figures["delay_worst_code"] == 7
    assert figures["rest_step_db"] == pytest.approx(0.2, abs=1e-3)
    assert figures["chain_min_step_db"] == pytest.approx(-0.4, abs=1e-3)


def test_output_level_is_checked(tmp_path):
    _stack_run(tmp_path, output_peak=0.195)
    with pytest.raises(MeasurementError, match="within 2 %"):
        post.output_stack(tmp_path)


def test_missing_or_garbled_input_fails(tmp_path):
    _stack_run(tmp_path)
    blob = (tmp_path / "stack_tran.raw").read_bytes()
    (tmp_path / "stack_tran.raw").write_bytes(blob[:-100])
    assert post.main(["output_stack", str(tmp_path)]) == 1
    (tmp_path / "stack_tran.raw").unlink()
    assert post.main(["output_stack", str(tmp_path)]) == 1

    _stack_run(tmp_path, gains=GAINS[:7], delays=DELAYS[:7])
    with pytest.raises(MeasurementError, match="7 AC plots"):
        post.output_stack(tmp_path)

    _stack_run(tmp_path)
    codes = (tmp_path / "stack_codes.raw").read_bytes()
    (tmp_path / "stack_codes.raw").write_bytes(codes.replace(b"i(vprobe_outn)", b"i(vprobe_xxxn)"))
    assert post.main(["output_stack", str(tmp_path)]) == 1

    _stack_run(tmp_path)
    sweeps = (tmp_path / "stack_ac.raw").read_bytes()
    (tmp_path / "stack_ac.raw").write_bytes(sweeps + sweeps)
    with pytest.raises(MeasurementError, match="4 AC plots"):
        post.output_stack(tmp_path)
    (tmp_path / "stack_ac.raw").write_bytes(sweeps[:len(sweeps) // 2] + sweeps)
    assert post.main(["output_stack", str(tmp_path)]) == 1
    sweep = np.logspace(7, 11, 401)
    _ac_file(tmp_path / "stack_ac.raw", [(sweep, front(sweep), stack(sweep, 1.7, 9.4), back(sweep))] * 2)
    with pytest.raises(MeasurementError, match="4.8 GHz"):
        post.output_stack(tmp_path)
