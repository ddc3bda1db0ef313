import importlib.util

import numpy as np
import pytest

from conftest import ROOT, write_raw
from measure.harmonics import MeasurementError

spec = importlib.util.spec_from_file_location("replay", ROOT / "benches" / "replay.py")
replay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(replay)

TONE = 1.6e9


@pytest.fixture
def texts(cases):
    return [(cases / "replay" / name).read_text() for name in ("run.sp", "cells.spice")]


def instances_of(texts):
    return replay.npn_instances(texts)


# instances and blocks
def test_instances_in_netlist_order(texts):
    paths = [path for path, _, _, _ in instances_of(texts)]
    assert paths == ["xdut.xin.xqp[1]", "xdut.xin.xqp[0]", "xdut.xin.xqn[1]", "xdut.xin.xqn[0]",
                     "xdut.xcore.x10", "xdut.xcore.x11", "xdut.xcore.x12", "xdut.xcore.x13", "xdut.xcore.x14",
                     "xdut.xcore.x15", "xdut.xout.xqp[0]", "xdut.xout.xqn[0]"]


def test_core_devices_split_by_their_nets(texts):
    blocks = {path: replay.block_of(path, nets) for path, _, _, nets in instances_of(texts)}
    assert [blocks[f"xdut.xcore.x{number}"] for number in range(10, 16)] == \
        ["gm", "gm", "gain_fixed", "gain_fixed", "gain_fixed", "dummy"]
    assert blocks["xdut.xin.xqn[0]"] == "ef_in" and blocks["xdut.xout.xqp[0]"] == "ef_out"


def test_unknown_core_device_or_block_fails():
    with pytest.raises(MeasurementError, match="fits no block"):
        replay.block_of("xdut.xcore.x99", ["vcc", "xdut.xcore.other", "0", "0"])
    with pytest.raises(MeasurementError, match="in no block"):
        replay.block_of("xdut.xbias.xq1", ["vcc", "vcc", "0", "0"])


def test_subcircuit_instantiated_twice_fails(texts):
    deck = texts[0].replace("xout corep coren OUTP OUTN VCC GND ef_out",
                            "xout corep coren OUTP OUTN VCC GND ef_out\nxout2 corep coren OUTP OUTN VCC GND ef_out")
    with pytest.raises(MeasurementError, match="more than once"):
        replay.npn_instances([deck, texts[1]])


# area probe
def test_area_deck_shows_every_device_before_the_transient(texts):
    paths = ["xdut.xin.xqp[1]", "xdut.xcore.x10"]
    deck = replay.area_deck(texts[0], paths).splitlines()
    shows = [index for index, line in enumerate(deck) if line.startswith("show ")]
    assert deck[shows[0]] == r"show q.xdut.xin.xqp\[1\].qnpn13g2 : area"
    assert deck[shows[1]] == "show q.xdut.xcore.x10.qnpn13g2 : area"
    assert deck[shows[0] - 1] == "reset" and deck[shows[-1] + 1] == ".endc"
    assert not any(line.startswith(("tran", "write")) for line in deck)


def test_deck_without_transient_fails(texts):
    with pytest.raises(MeasurementError, match="no tran"):
        replay.area_deck(texts[0].replace("tran 2.44140625p 20n 9.9n 2.44140625p\n", ""), ["xdut.xcore.x10"])


def test_shown_areas_in_order(cases):
    log = (cases / "replay" / "show.log").read_text()
    paths = ["xdut.xin.xqp[1]", "xdut.xcore.x10", "xdut.xout.xqn[0]"]
    assert replay.shown_areas(log, paths) == {"xdut.xin.xqp[1]": 1.09747, "xdut.xcore.x10": 0.941148,
                                              "xdut.xout.xqn[0]": 0.855366}


def test_shown_areas_must_match_the_devices(cases):
    log = (cases / "replay" / "show.log").read_text()
    with pytest.raises(MeasurementError, match="3 areas shown, 2"):
        replay.shown_areas(log, ["xdut.xin.xqp[1]", "xdut.xcore.x10"])
    with pytest.raises(MeasurementError, match="asked for"):
        replay.shown_areas(log, ["xdut.xin.xqp[0]", "xdut.xcore.x10", "xdut.xout.xqn[0]"])
    with pytest.raises(MeasurementError, match="not a number"):
        replay.shown_areas(log.replace("0.941148", "0.94l148"), ["xdut.xin.xqp[1]", "xdut.xcore.x10", "xdut.xout.xqn[0]"])
    with pytest.raises(MeasurementError, match="0 areas shown"):
        replay.shown_areas("", ["xdut.xin.xqp[1]"])


# replay deck
def test_nominal_deck_drops_every_mismatch_library(texts):
    deck = replay.nominal_deck(texts[0])
    assert "_mismatch" not in deck
    assert ".lib /kit/models/cornerHBT.lib hbt_bcs\n" in deck and ".lib /kit/models/cornerDIO.lib dio_ff\n" in deck
    with pytest.raises(MeasurementError, match="no mismatch"):
        replay.nominal_deck(deck)


def test_replay_deck_keeps_the_transient_after_the_show_lines(texts):
    deck = replay.replay_deck(texts[0], ["xdut.xcore.x10"]).splitlines()
    show = deck.index("show q.xdut.xcore.x10.qnpn13g2 : area")
    assert deck[show + 1].startswith("tran ") and deck[show + 2] == "write hd.raw"


def test_replay_subcircuit_takes_the_area(cases):
    text = replay.replay_subcircuit((cases / "replay" / "hbt_mod.lib").read_text())
    lines = text.splitlines()
    assert lines[0] == ".subckt npn13G2_area c b e bn qarea=1" and lines[-1] == ".ends npn13G2_area"
    assert "Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea" in lines
    assert "R1 bn s1 1" in lines


def test_replay_with_own_draws_keeps_every_other_mismatch_library(cases, texts):
    text = replay.replay_subcircuit((cases / "replay" / "hbt_mod.lib").read_text(), draw=True)
    assert text.splitlines()[1] == ".param qdraw='agauss(1, 0.1, 1)'"
    assert "Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area='qarea + 0 * qdraw'" in text.splitlines()
    deck = replay.replay_deck(texts[0], ["xdut.xcore.x10"], own_draws=True)
    assert ".lib /kit/models/cornerHBT.lib hbt_bcs\n" in deck
    assert ".lib /kit/models/cornerMOSlv.lib mos_ff_mismatch\n" in deck and "res_bcs_mismatch\n" in deck


def test_replay_subcircuit_from_a_mismatch_library_fails(cases):
    library = (cases / "replay" / "hbt_mod.lib").read_text().replace("dtemp=dtemp m=1", "dtemp=dtemp m=1 area=qarea")
    with pytest.raises(MeasurementError, match="not the nominal"):
        replay.replay_subcircuit(library)
    with pytest.raises(MeasurementError, match="no subcircuit"):
        replay.replay_subcircuit("* empty\n")


def test_replay_cells_set_the_chosen_areas_and_one_elsewhere(texts):
    instances = instances_of(texts)
    cells = replay.replay_cells(texts[1], instances, {"xdut.xcore.x10": 1.1234567, "xdut.xin.xqp[0]": 0.9})
    lines = cells.splitlines()
    assert "X10 midp INP xgm_ep GND npn13G2_area nx=1 qarea=1.12346" in lines
    assert "XQP[0] VCC INP OUTP GND npn13G2_area nx=1 qarea=0.9" in lines
    assert "XQP[1] VCC INP OUTP GND npn13G2_area nx=1 qarea=1" in lines
    assert "X16 xgm_ep xgm_en GND rppd l=1.85u w=2u" in lines
    assert not any(line.split()[-2:-1] == ["npn13g2"] for line in lines if line.strip())


def test_replay_cells_without_a_device_line_fails(texts):
    instances = instances_of(texts)
    with pytest.raises(MeasurementError, match="no line for X14 of core|no line for x14 of core"):
        replay.replay_cells(texts[1].replace("X14 VCC VCC emitter___ GND npn13g2 nx=1\n", ""), instances, {})


def test_block_areas():
    areas = {"a": 1.1, "b": 0.9, "c": 1.05}
    blocks = {"a": "gm", "b": "vga", "c": "gm"}
    assert replay.block_areas(areas, blocks, "gm") == {"a": 1.1, "c": 1.05}
    assert replay.block_areas(areas, blocks, "all") == areas
    with pytest.raises(MeasurementError, match="no device"):
        replay.block_areas(areas, blocks, "cascode")


def test_vga_parts_by_instance_name():
    assert [replay.vga_part(f"xdut.xvga.{name}") for name in ("xqdp[3]", "xqpn[0]", "xqxnp[1]")] == \
        ["vga_diodes", "vga_pair", "vga_dump"]
    with pytest.raises(MeasurementError, match="no part"):
        replay.vga_part("xdut.xvga.xq9")
    areas = {"xdut.xvga.xqdp[0]": 1.1, "xdut.xvga.xqpp[0]": 0.9, "xdut.xcore.x10": 1.2}
    blocks = {"xdut.xvga.xqdp[0]": "vga", "xdut.xvga.xqpp[0]": "vga", "xdut.xcore.x10": "gm"}
    assert replay.block_areas(areas, blocks, "vga_pair") == {"xdut.xvga.xqpp[0]": 0.9}


@pytest.mark.parametrize("group, eps", [("xqpp", 0.1 / 2.1), ("xqdn", 0.1 / 2.1), ("xqpn", -0.1 / 2.1), ("xqdp", -0.1 / 2.1)])
def test_vga_ratio_error_known_answer_and_sign(group, eps):
    areas = {f"xdut.xvga.{name}[{index}]": 1.0 for name in ("xqdp", "xqdn", "xqpp", "xqpn") for index in range(2)}
    areas |= {f"xdut.xvga.{group}[{index}]": 1.1 for index in range(2)}
    areas["xdut.xvga.xqxpp[0]"] = 1.3
    assert replay.vga_ratio_error(areas) == pytest.approx(eps, rel=1e-9)


def test_vga_ratio_error_without_the_pair_fails():
    with pytest.raises(MeasurementError, match="not all there"):
        replay.vga_ratio_error({"xdut.xvga.xqdp[0]": 1.0, "xdut.xvga.xqdn[0]": 1.0, "xdut.xcore.x10": 1.0})


# figures
def result(own, together, **alone):
    return {"seed": 7, "own": own, "hd2": {"all": together, **alone}}


@pytest.mark.parametrize("own, together, expected", [(-53.95, -54.08, True), (-54.08, -53.95, True),
                                                     (-53.9, -54.5, False), (-54.5, -53.9, False),
                                                     (-53.9, None, False), (None, -53.9, False)])
def test_reproduced_within_half_a_db(own, together, expected):
    assert replay.reproduced(result(own, together)) is expected


@pytest.mark.parametrize("alone, expected", [({"gm": -52.0, "vga": -57.0}, ("gm", -52.0)),
                                             ({"vga": -57.0, "gm": -52.0}, ("gm", -52.0)),
                                             ({"gm": None, "vga": -57.0}, ("vga", -57.0)),
                                             ({"vga_pair": -51.0, "vga": -57.0}, ("vga", -57.0))])
def test_leading_block_in_both_orders(alone, expected):
    # all blocks together is larger still, and is never the leading block
    assert replay.leading_block(result(-50.0, -50.0, **alone)) == expected


def test_leading_block_without_figures_fails():
    with pytest.raises(MeasurementError, match="no block"):
        replay.leading_block(result(-50.0, -50.0, gm=None))


def write_tones(path, fundamental, second):
    time = np.arange(0, 10.5e-9, 1 / (TONE * 256))
    phase = 2 * np.pi * TONE * time
    outp = 1.5 + fundamental / 2 * np.cos(phase) + second / 2 * np.cos(2 * phase)
    outn = 1.5 - fundamental / 2 * np.cos(phase) + second / 2 * np.cos(2 * phase + np.pi)
    write_raw(path, "Transient Analysis", ["time", "v(outp)", "v(outn)"], np.column_stack([time, outp, outn]))


def test_hd2_known_answer(tmp_path):
    write_tones(tmp_path / "hd.raw", 0.2, 0.002)
    assert replay.hd2_of(tmp_path) == pytest.approx(-40.0, abs=0.01)
    assert not (tmp_path / "hd.raw").exists()


def test_hd2_at_the_wrong_level_or_without_a_file_fails(tmp_path):
    write_tones(tmp_path / "hd.raw", 0.1, 0.001)
    with pytest.raises(MeasurementError, match="400 mVpp"):
        replay.hd2_of(tmp_path)
    (tmp_path / "hd.raw").unlink()
    with pytest.raises(Exception):
        replay.hd2_of(tmp_path)


def test_table_marks_a_failed_replay():
    text = replay.table([{"seed": 15, "own": -49.5, "hd2": {"all": -49.6, "vga": None}}])
    assert "| vga | failed |" in text and "| all | -49.6 |" in text and "| seed's own run | -49.5 |" in text


def test_unknown_block_fails(cases, tmp_path, capsys):
    assert replay.main([str(cases / "spread"), "--corner", "fast", "--seeds", "1", "--blocks", "vga bias",
                        "--out", str(tmp_path)]) == 1
    assert "no block bias" in capsys.readouterr().err


def test_missing_sample_folder_fails(cases, tmp_path, capsys):
    assert replay.main([str(cases / "spread"), "--corner", "fast", "--seeds", "9", "--out", str(tmp_path)]) == 1
    assert "fast_sample_9 is not a folder" in capsys.readouterr().err


def test_csv_rows(tmp_path):
    replay.write_csv(tmp_path / "replay.csv", [{"seed": 15, "own": -49.5, "hd2": {"vga": -53.61, "gm": None}, "vga_eps": -0.0467}])
    assert (tmp_path / "replay.csv").read_text().splitlines() == [
        "seed,row,value", "15,vga,-53.610", "15,gm,", "15,own,-49.500", "15,vga_eps,-0.04670"]
