import re

import numpy as np
import pytest

from conftest import ROOT, write_raw
from measure import post
from measure.harmonics import MeasurementError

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


def _transient(path, output_peak, hd3_dbc=-65.0, cycles=32, lead=0.0, deck=None):
    """A run of lead cycles (a bad start, 10 % second harmonic) and then the window of whole cycles."""
    time = np.arange(round((cycles + lead) * 256) + 1) / (256 * post.TONE)
    phase = 2 * np.pi * post.TONE * time
    output = output_peak * (np.cos(phase) + 10 ** (hd3_dbc / 20) * np.cos(3 * phase))
    output += np.where(time < lead / post.TONE, 0.1 * output_peak * np.cos(2 * phase), 0.0)
    names = ["time", "v(outp)", "v(outn)", "vcc", "xdut.xstack.loadp", "xdut.xstack.loadn", "xdut.c1", "xdut.e1", "xdut.b1",
             "xdut.xstack.xcascode.bleed_source_p", "xdut.xstack.xcascode_bleed_source_n"]
    data = np.column_stack([time, output / 2, -output / 2, np.full_like(time, 2.5), 1.9 + output / 2,
                            1.9 - output / 2, 1.2 + output, np.full_like(time, 0.1), np.full_like(time, 1.5),
                            np.full_like(time, 2.2), np.full_like(time, 2.2)])
    write_raw(path / "hd.raw", "Transient Analysis", names, data)
    (path / "run.sp").write_text(deck or f"* run\nxdut a b emblin\n.control\nlet cycles = {cycles}\n.endc\n.end\n")
    (path / "cells.spice").write_text(".subckt emblin A B\nxq1 c1 b1 e1 0 npn13G2 Nx=1\n.ends\n")


def test_hd_known_answer_and_level_check(tmp_path):
    _transient(tmp_path, 0.2)
    figures = post.hd(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-65, abs=0.1)
    assert figures["hd2_dbc"] < -150
    assert figures["vce_max_v"] == pytest.approx(1.1 + 0.2 * (1 + 10 ** (-65 / 20)), abs=2e-3)
    assert figures["bleed_vsd_min_v"] == pytest.approx(0.2, abs=2e-3)
    assert figures["vcb_min_v"] == pytest.approx(1.2 - 0.2 * (1 + 10 ** (-65 / 20)) - 1.5, abs=2e-3)
    _transient(tmp_path, 0.21)
    with pytest.raises(MeasurementError, match="within 2 %"):
        post.hd(tmp_path)


def test_hd_takes_the_window_of_its_deck(tmp_path):
    # a window of 4 leaves the bad start out, and the other counts fail
    _transient(tmp_path, 0.2, cycles=4, lead=0.5)
    figures = post.hd(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-65, abs=0.1)
    assert figures["hd2_dbc"] < -150
    for count in (5, 3):
        _transient(tmp_path, 0.2, cycles=4, lead=0.5)
        (tmp_path / "run.sp").write_text(f"* run\n.control\nlet cycles = {count}\n.endc\n.end\n")
        with pytest.raises(MeasurementError, match=f"holds 4.50 cycles, where the deck's window is {count}"):
            post.hd(tmp_path)


@pytest.mark.parametrize("lines", ["", "let cycles = 4.5\n", "let cycles = four\n", "let cycles = 0\n",
                                   "let cycles = 4\nlet cycles = 4\n", "* let cycles = 4\n"])
def test_hd_without_a_single_whole_cycle_count_fails(tmp_path, lines):
    _transient(tmp_path, 0.2, cycles=4, deck=f"* run\n.control\n{lines}.endc\n.end\n")
    with pytest.raises(MeasurementError, match="no single whole count of cycles"):
        post.hd(tmp_path)


def test_hd_reads_the_window_of_the_hd_testbench(tmp_path):
    deck = (ROOT / "benches" / "hd.sp").read_text().replace(".include include/chain.inc", "xdut a b emblin")
    cycles = int(re.search(r"^let cycles = (\d+)$", deck, re.MULTILINE).group(1))
    _transient(tmp_path, 0.2, cycles=cycles, lead=0.16, deck=deck)
    assert post.hd(tmp_path)["hd3_dbc"] == pytest.approx(-65, abs=0.1)


def test_hd_without_the_bleed_source_fails(tmp_path):
    _transient(tmp_path, 0.2)
    raw = (tmp_path / "hd.raw").read_bytes().replace(b"xcascode_bleed_source_n", b"xcascode_bleed_drain__n")
    (tmp_path / "hd.raw").write_bytes(raw)
    with pytest.raises(MeasurementError, match="bleed_source_n of the output stack"):
        post.hd(tmp_path)


def test_hd_with_a_truncated_raw_fails(tmp_path):
    _transient(tmp_path, 0.2)
    blob = (tmp_path / "hd.raw").read_bytes()
    (tmp_path / "hd.raw").write_bytes(blob[:-100])
    assert post.main(["hd", str(tmp_path)]) == 1


def _function_case(path, levels, dip=None, points=256):
    """The function testbench's output for the given levels a code; dip is (code, from, to cycle, level)."""
    settle, dwell = 25e-9, 7.5e-9
    (path / "run.sp").write_text("* run\n.param ramp=1n settle=25n dwell=7.5n tone={settle-5n}\n.end\n")
    end = settle + 8 * dwell
    time = np.arange(int(round(end * post.TONE * points)) + 1) / (points * post.TONE)
    code = np.clip(np.floor((time - settle) / dwell + 1e-9), 0, 7).astype(int)
    level = np.asarray(levels, dtype=float)[code]
    if dip is not None:
        dip_code, first, last, dip_level = dip
        edge = settle + dip_code * dwell
        level[(time >= edge + first / post.TONE - 1e-18) & (time < edge + last / post.TONE - 1e-18)] = dip_level
    emf = 0.01 * np.cos(2 * np.pi * post.TONE * time)
    output = level * 0.1 * np.cos(2 * np.pi * post.TONE * (time - 60e-12))
    names = ["time", "v(outp)", "v(outn)", "v(srcp)", "v(srcn)"]
    write_raw(path / "function.raw", "Transient Analysis", names,
              np.column_stack([time, output / 2, -output / 2, emf / 2, -emf / 2]))


RISING = [1, 1.2, 1.4, 1.6, 2.0, 2.3, 2.6, 3.0]


def test_function_counts_rising_codes(tmp_path):
    _function_case(tmp_path, [1, 1.2, 1.4, 1.3, 2.0, 2.3, 2.6, 3.0])
    figures = post.function(tmp_path)
    assert figures["code_steps_up"] == 6
    assert figures["gain_db"] == pytest.approx(20 * np.log10(30), abs=1e-3)
    assert figures["gain_code3_db"] == pytest.approx(20 * np.log10(13), abs=1e-3)


def test_function_settling_and_dip_of_the_worst_step(tmp_path):
    # code 4 falls to half of code 3's level for cycles 1 to 3 after its edge
    _function_case(tmp_path, RISING, dip=(4, 1, 3, 0.8))
    figures = post.function(tmp_path)
    assert figures["code_steps_up"] == 7
    assert figures["settle_worst_ns"] == pytest.approx(4 / post.TONE * 1e9, abs=1e-6)
    assert figures["settle_worst_code"] == 4
    assert figures["dip_worst_db"] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert figures["dip_worst_code"] == 4
    assert figures["gain_code4_db"] == pytest.approx(20 * np.log10(20), abs=1e-3)
    assert figures["settle_code4_ns"] == figures["settle_worst_ns"]
    assert figures["settle_code5_ns"] == pytest.approx(1 / post.TONE * 1e9, abs=0.1)
    assert figures["dip_code4_db"] == figures["dip_worst_db"]
    # code 2 overshoots for its first two cycles, which is no dip
    _function_case(tmp_path, RISING, dip=(2, 0, 2, 2.0))
    figures = post.function(tmp_path)
    assert figures["settle_worst_ns"] == pytest.approx(3 / post.TONE * 1e9, abs=1e-6)
    assert figures["settle_worst_code"] == 2
    assert figures["dip_worst_db"] < 0.01


def test_function_fails_unsettled_or_coarse(tmp_path):
    # still low in the first half cycle of the read window, which then reads 0.05 dB low
    _function_case(tmp_path, RISING, dip=(4, 1, 8.5, 1.9))
    with pytest.raises(MeasurementError, match="inside its read window"):
        post.function(tmp_path)
    _function_case(tmp_path, RISING, dip=(4, 1, 9, 0.8))
    with pytest.raises(MeasurementError, match="not within 0.1 dB"):
        post.function(tmp_path)
    _function_case(tmp_path, RISING, points=8)
    with pytest.raises(MeasurementError, match="steps up to"):
        post.function(tmp_path)
    _function_case(tmp_path, RISING)
    blob = (tmp_path / "function.raw").read_bytes()
    (tmp_path / "function.raw").write_bytes(blob[:-100])
    assert post.main(["function", str(tmp_path)]) == 1


def test_code_timing_must_be_given():
    assert post.code_timing(".param ramp=1n settle=140n dwell=6.25n") == pytest.approx((140e-9, 6.25e-9))
    with pytest.raises(MeasurementError, match="settle and dwell"):
        post.code_timing(".param ramp=1n dwell=6.25n")


def _plot(names, columns, name="Transient Analysis"):
    from measure.rawfile import Plot
    return Plot("test", name, "real", names, np.column_stack(columns))


def test_smallest_vcb_in_both_orders():
    time = np.linspace(0, 1e-9, 11)
    swing = 0.1 * np.sin(2 * np.pi * 1e9 * time)
    plot = _plot(["time", "c1", "b1", "c2", "b2"],
                 [time, 1.6 + swing, np.full_like(time, 1.7), np.full_like(time, 1.2), np.full_like(time, 1.0)])
    forward = ("q1", "c1", "b1", "e1")
    reverse = ("q2", "c2", "b2", "e2")
    expected = 1.6 - 0.1 * np.max(np.sin(2 * np.pi * 1e9 * time)) - 1.7
    assert post.smallest_vcb([plot], [forward, reverse]) == pytest.approx(expected)
    assert post.smallest_vcb([plot], [reverse, forward]) == pytest.approx(expected)
    assert post.smallest_vcb([plot], [reverse]) == pytest.approx(0.2)


def test_largest_mos_voltages_take_magnitudes():
    time = np.array([0.0, 1.0])
    plot = _plot(["time", "vcc", "dn", "gn", "dp", "gp"],
                 [time, [2.5, 2.5], [0.8, 1.05], [0.5, 0.5], [1.6, 1.6], [1.4, 1.38]])
    nmos = ("mn", "dn", "gn", "0")
    pmos = ("mp", "dp", "gp", "vcc")
    assert post.largest_mos_voltages([plot], [nmos, pmos]) == pytest.approx((1.05, 1.12))
    assert post.largest_mos_voltages([plot], [pmos, nmos]) == pytest.approx((1.05, 1.12))
    assert post.largest_mos_voltages([plot], [pmos]) == pytest.approx((0.9, 1.12))
    with pytest.raises(MeasurementError, match="node absent"):
        post.largest_mos_voltages([plot], [("mx", "absent", "gn", "0")])


def _vce_case(path, pmos_drain=1.6):
    (path / "run.sp").write_text("* run\nxdut a b vcc emblin\n.end\n")
    (path / "cells.spice").write_text(".subckt emblin A B VCC\nxq1 c1 b1 e1 0 npn13G2 Nx=1\n"
                                      "xm1 dp gp VCC VCC sg13_lv_pmos w=1u l=0.5u\n"
                                      "xm2 c1 gp VCC VCC sg13_hv_pmos w=1u l=0.5u\n.ends\n")
    names = ["time", "vcc", "xdut.c1", "xdut.b1", "xdut.e1", "xdut.dp", "xdut.gp"]
    blob = b""
    for code in range(8):
        write_raw(path / "vce_op.raw", "Operating Point", names, [[0, 2.5, 1.5 + 0.01 * code, 1.7, 0.9, pmos_drain, 1.4]])
        blob += (path / "vce_op.raw").read_bytes()
    (path / "vce_op.raw").write_bytes(blob)
    time = np.linspace(0, 1e-9, 5)
    write_raw(path / "vce_tran.raw", "Transient Analysis", names,
              np.column_stack([time, np.full_like(time, 2.5), [1.5, 1.7, 1.5, 1.3, 1.5], np.full_like(time, 1.7),
                               np.full_like(time, 0.9), np.full_like(time, pmos_drain), np.full_like(time, 1.4)]))


def test_vce_figures_from_synthetic_runs(tmp_path):
    _vce_case(tmp_path)
    figures = post.vce(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(0.8)
    assert figures["vcb_min_v"] == pytest.approx(-0.4)
    # the hv PMOS is left out, so its larger voltages do not count
    assert figures["lv_mos_vds_max_v"] == pytest.approx(0.9)
    assert figures["lv_mos_vgs_max_v"] == pytest.approx(1.1)
    assert figures["npn_count"] == 1


def test_vce_with_a_garbled_raw_fails(tmp_path):
    _vce_case(tmp_path)
    blob = (tmp_path / "vce_tran.raw").read_bytes()
    (tmp_path / "vce_tran.raw").write_bytes(blob.replace(b"No. Points: 5", b"No. Points: x"))
    assert post.main(["vce", str(tmp_path)]) == 1
    (tmp_path / "vce_tran.raw").unlink()
    assert post.main(["vce", str(tmp_path)]) == 1


def _startup_case(path, early=2.0, late=(1.2, 1.3), end=3e-6):
    (path / "run.sp").write_text("* run\nxdut vcc emblin\n.end\n")
    (path / "cells.spice").write_text(".subckt emblin VCC\nxq1 c1 b1 e1 0 npn13G2 Nx=1\n"
                                      "xq2 c2 b2 e2 0 npn13G2 Nx=1\n.ends\n")
    time = np.arange(int(round(end / 1e-8)) + 1) * 1e-8
    supply = 2.5 * np.clip(time / 1e-6, 0, 1)
    vce_one, vce_two = np.full_like(time, 0.9), np.full_like(time, 0.8)
    vce_one[50] = early
    vce_one[150:151] = late[0]
    vce_two[200:201] = late[1]
    zero = np.zeros_like(time)
    names = ["time", "vcc", "xdut.c1", "xdut.e1", "xdut.c2", "xdut.e2"]
    write_raw(path / "startup.raw", "Transient Analysis", names, np.column_stack([time, supply, vce_one, zero, vce_two, zero]))


def test_startup_ignores_the_ramp_and_picks_the_worst_device(tmp_path):
    _startup_case(tmp_path)
    figures = post.startup(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.3)
    assert figures["vce_max_time_us"] == pytest.approx(2.0)
    assert figures["supply_90_time_us"] == pytest.approx(0.9, abs=0.011)
    _startup_case(tmp_path, late=(1.3, 1.2))
    figures = post.startup(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.3)
    assert figures["vce_max_time_us"] == pytest.approx(1.5)


def test_startup_needs_a_settled_supply_and_a_whole_file(tmp_path):
    _startup_case(tmp_path, end=1.05e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        post.startup(tmp_path)
    _startup_case(tmp_path)
    blob = (tmp_path / "startup.raw").read_bytes()
    (tmp_path / "startup.raw").write_bytes(blob[:-100])
    assert post.main(["startup", str(tmp_path)]) == 1
