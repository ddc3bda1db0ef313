import numpy as np
import pytest

from conftest import write_raw
from measure import replay
from measure.harmonics import MeasurementError

TONE = 1.6e9


@pytest.fixture
def texts(cases):
    return [(cases / "replay" / name).read_text() for name in ("run.sp", "cells.spice")]


def instances_of(texts):
    return replay.npn_instances(texts)


STACK = {"x1": "qdp", "x2": "qdn", "x3": "qpp", "x4": "qpn", "x5": "qdp", "x6": "qpn", "x7": "qx", "x8": "qx",
         "x9": "cascode", "x10": "cascode", "x11": "dummy"}


# instances and blocks
def test_instances_in_netlist_order(texts):
    paths = [path for path, _, _, _ in instances_of(texts)]
    assert paths == ["xdut.xin.xqp[1]", "xdut.xin.xqp[0]", "xdut.xin.xqn[1]", "xdut.xin.xqn[0]",
                     "xdut.xcore.x10", "xdut.xcore.x11", "xdut.xcore.x12", "xdut.xcore.x13", "xdut.xcore.x14",
                     "xdut.xcore.x15"] + [f"xdut.xstack.x{number}" for number in range(1, 12)] + \
        ["xdut.xout.xqp[0]", "xdut.xout.xqn[0]"]


def test_nets_as_on_the_device_line(texts):
    nets = {path: nets for path, _, _, nets in instances_of(texts)}
    assert nets["xdut.xcore.x10"] == ["midp", "inp", "xgm_ep", "gnd"]
    assert nets["xdut.xstack.x10"] == ["outn", "xcascode_cascode_base", "loadn", "gnd"]
    assert nets["xdut.xout.xqp[0]"] == ["vcc", "inp", "outp", "gnd"]


def test_core_devices_split_by_their_nets(texts):
    blocks = {path: replay.block_of(path, nets) for path, _, _, nets in instances_of(texts)}
    assert [blocks[f"xdut.xcore.x{number}"] for number in range(10, 16)] == \
        ["gm", "gm", "gain_fixed", "gain_fixed", "gain_fixed", "dummy"]
    assert blocks["xdut.xin.xqn[0]"] == "ef_in" and blocks["xdut.xout.xqp[0]"] == "ef_out"


def test_stack_devices_split_by_their_nets(texts):
    instances = instances_of(texts)
    blocks = {path: replay.block_of(path, nets) for path, _, _, nets in instances}
    assert [blocks[f"xdut.xstack.{name}"] for name in STACK] == ["vga"] * 8 + ["cascode", "cascode", "dummy"]
    assert replay.vga_arrays(instances) == {f"xdut.xstack.{name}": array for name, array in STACK.items()
                                            if array.startswith("q")}


@pytest.mark.parametrize("nets", [["loadp", "inn", "xvga_tail", "gnd"], ["loadn", "inp", "xvga_tail", "gnd"],
                                  ["vcc", "vcc", "loadp", "gnd"], ["vcc", "inp", "inp", "gnd"],
                                  ["outp", "xcascode_cascode_base", "outn", "gnd"], ["gnd", "gnd", "vcc", "gnd"]])
def test_stack_device_that_fits_no_array_fails(nets):
    with pytest.raises(MeasurementError, match="fits no block or part"):
        replay.block_of("xdut.xstack.x99", nets)


def test_unknown_core_device_or_block_fails():
    with pytest.raises(MeasurementError, match="fits no block"):
        replay.block_of("xdut.xcore.x99", ["vcc", "other", "gnd", "gnd"])
    with pytest.raises(MeasurementError, match="in no block"):
        replay.block_of("xdut.xbias.xq1", ["vcc", "vcc", "gnd", "gnd"])
    with pytest.raises(MeasurementError, match="in no block"):
        replay.block_of("xdut.xvga.xqdp[0]", ["vcc", "vcc", "inp", "gnd"])


def test_unknown_stack_device_fails_the_arrays(texts):
    cells = texts[1].replace("X8 loadp INN xvga_dump GND", "X8 loadp INN xvga_dac GND")
    with pytest.raises(MeasurementError, match="loadp, inn, xvga_dac fits no block"):
        replay.vga_arrays(replay.npn_instances([texts[0], cells]))


def test_subcircuit_instantiated_twice_fails(texts):
    deck = texts[0].replace("xout rloadp rloadn OUTP OUTN VCC GND ef_out",
                            "xout rloadp rloadn OUTP OUTN VCC GND ef_out\nxout2 rloadp rloadn OUTP OUTN VCC GND ef_out")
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
    cells = replay.replay_cells(texts[1], instances, {"xdut.xcore.x10": 1.1234567, "xdut.xin.xqp[0]": 0.9,
                                                      "xdut.xstack.x3": 0.95})
    lines = cells.splitlines()
    assert "X10 midp INP xgm_ep GND npn13G2_area nx=1 qarea=1.12346" in lines
    assert "X10 OUTN xcascode_cascode_base loadn GND npn13G2_area nx=1 qarea=1" in lines
    assert "X3 loadn INN xvga_tail GND npn13G2_area nx=1 qarea=0.95" in lines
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
    assert replay.block_areas(areas, blocks, {"b": "qpp"}, "gm") == {"a": 1.1, "c": 1.05}
    assert replay.block_areas(areas, blocks, {"b": "qpp"}, "all") == areas
    with pytest.raises(MeasurementError, match="no device"):
        replay.block_areas(areas, blocks, {"b": "qpp"}, "cascode")


def test_vga_parts_by_nets(texts):
    instances = instances_of(texts)
    areas = {path: 1.0 + index / 100 for index, (path, _, _, _) in enumerate(instances)}
    blocks = {path: replay.block_of(path, nets) for path, _, _, nets in instances}
    arrays = replay.vga_arrays(instances)
    parts = {part: sorted(replay.block_areas(areas, blocks, arrays, part)) for part in replay.VGA_PARTS}
    assert parts == {"vga_diodes": ["xdut.xstack.x1", "xdut.xstack.x2", "xdut.xstack.x5"],
                     "vga_pair": ["xdut.xstack.x3", "xdut.xstack.x4", "xdut.xstack.x6"],
                     "vga_dump": ["xdut.xstack.x7", "xdut.xstack.x8"]}
    assert len(replay.block_areas(areas, blocks, arrays, "vga")) == 8
    with pytest.raises(MeasurementError, match="no device in block vga_dump"):
        replay.block_areas(areas, blocks, {path: array for path, array in arrays.items() if array != "qx"}, "vga_dump")


def ratio_case(**sides):
    """Areas and arrays of a vga with two devices per array, the dump and the cascode far off area 1."""
    areas, arrays = {"xdut.xstack.x90": 1.3, "xdut.xstack.x91": 0.7}, {"xdut.xstack.x90": "qx"}
    for array in ("qdp", "qdn", "qpp", "qpn"):
        for index, area in enumerate(sides.get(array, (1.0, 1.0))):
            areas[f"xdut.xstack.{array}{index}"] = area
            arrays[f"xdut.xstack.{array}{index}"] = array
    return areas, arrays


@pytest.mark.parametrize("array, eps", [("qpp", 0.1 / 2.1), ("qdn", 0.1 / 2.1), ("qpn", -0.1 / 2.1), ("qdp", -0.1 / 2.1)])
def test_vga_ratio_error_known_answer_and_sign(array, eps):
    assert replay.vga_ratio_error(*ratio_case(**{array: (1.1, 1.1)})) == pytest.approx(eps, rel=1e-9)


@pytest.mark.parametrize("pair_inn, pair_inp, eps", [((1.2, 1.0), (0.9, 0.9), 0.1), ((0.9, 0.9), (1.2, 1.0), -0.1)])
def test_vga_ratio_error_from_unequal_areas_in_both_orders(pair_inn, pair_inp, eps):
    # m = 2.2 / 1.8, so eps = 0.4 / 4 exactly, and the sign follows the side with the larger pair
    assert replay.vga_ratio_error(*ratio_case(qpp=pair_inn, qpn=pair_inp)) == pytest.approx(eps, rel=1e-9)


@pytest.mark.parametrize("array", ["qdp", "qdn", "qpp", "qpn"])
def test_vga_ratio_error_without_an_array_fails(array):
    areas, arrays = ratio_case()
    arrays = {path: name for path, name in arrays.items() if name != array}
    with pytest.raises(MeasurementError, match=f"not all there \\(no {array}\\)"):
        replay.vga_ratio_error(areas, arrays)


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


def write_tones(path, fundamental, second, cycles=16):
    """10.5 ns of tones, the first 2 ns with ten times the second harmonic, and a deck with its window."""
    time = np.arange(0, 10.5e-9, 1 / (TONE * 256))
    phase = 2 * np.pi * TONE * time
    second = np.where(time < 2e-9, 10 * second, second)
    outp = 1.5 + fundamental / 2 * np.cos(phase) + second / 2 * np.cos(2 * phase)
    outn = 1.5 - fundamental / 2 * np.cos(phase) + second / 2 * np.cos(2 * phase + np.pi)
    write_raw(path, "Transient Analysis", ["time", "v(outp)", "v(outn)"], np.column_stack([time, outp, outn]))
    (path.parent / "run.sp").write_text(f"* replay\n.control\nshow q1 : area\nlet cycles = {cycles}\ntran 1p 1n\n.endc\n.end\n")


@pytest.mark.parametrize("cycles", [4, 8, 13])
def test_hd2_known_answer(tmp_path, cycles):
    write_tones(tmp_path / "hd.raw", 0.2, 0.002, cycles)
    assert replay.hd2_of(tmp_path) == pytest.approx(-40.0, abs=0.01)
    assert not (tmp_path / "hd.raw").exists()


def test_hd2_over_the_bad_start_reads_high(tmp_path):
    write_tones(tmp_path / "hd.raw", 0.2, 0.002, 16)
    assert replay.hd2_of(tmp_path) > -38


@pytest.mark.parametrize("lines", ["", "let cycles = 8.0\n", "let cycles = 8\nlet cycles = 8\n"])
def test_hd2_without_a_single_cycle_count_fails(tmp_path, lines):
    write_tones(tmp_path / "hd.raw", 0.2, 0.002)
    (tmp_path / "run.sp").write_text(f"* replay\n.control\n{lines}.endc\n.end\n")
    with pytest.raises(MeasurementError, match="no single whole count of cycles"):
        replay.hd2_of(tmp_path)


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
