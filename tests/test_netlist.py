import pytest

from measure import netlist
from measure.harmonics import MeasurementError


def test_terminals_under_the_named_instance(cases):
    texts = netlist.read_texts(cases / "small_chain.spice")
    found = netlist.npn_terminals(texts, "xdut")
    assert found == [
        ("xdut.xleft.xq1", "vcc", "xdut.xleft.mid"),
        ("xdut.xleft.xq2[1]", "xdut.y1", "0"),
        ("xdut.xleft.xq2[0]", "xdut.y1", "0"),
        ("xdut.xright.xq1", "vcc", "xdut.xright.mid"),
        ("xdut.xright.xq2[1]", "out", "0"),
        ("xdut.xright.xq2[0]", "out", "0"),
    ]


def test_missing_instance_or_file_fails(cases, tmp_path):
    texts = netlist.read_texts(cases / "small_chain.spice")
    with pytest.raises(MeasurementError, match="no top-level instance"):
        netlist.npn_terminals(texts, "xabsent")
    with pytest.raises(MeasurementError):
        netlist.read_texts(tmp_path / "absent.spice")


def test_port_count_mismatch_fails(cases):
    text = (cases / "small_chain.spice").read_text().replace("xdut in in2 out vcc 0 pair", "xdut in out vcc 0 pair")
    with pytest.raises(MeasurementError, match="ports"):
        netlist.npn_terminals([text], "xdut")


def test_junctions_and_lv_mos_under_the_named_instance(cases):
    texts = netlist.read_texts(cases / "small_chain.spice")
    junctions = netlist.npn_junctions(texts, "xdut")
    assert junctions[0] == ("xdut.xleft.xq1", "vcc", "in", "xdut.xleft.mid")
    assert junctions[-1] == ("xdut.xright.xq2[0]", "out", "xdut.xright.mid", "0")
    # the hv PMOS beside each bleed is left out
    assert netlist.lv_mos_terminals(texts, "xdut") == [
        ("xdut.xleft.xmbleed", "xdut.xleft.mid", "xdut.xleft.gate", "vcc"),
        ("xdut.xright.xmbleed", "xdut.xright.mid", "xdut.xright.gate", "vcc"),
        ("xdut.xmtail", "xdut.y1", "xdut.gate", "0"),
    ]
    hv_only = (cases / "small_chain.spice").read_text().replace("sg13_lv", "sg13_hv")
    with pytest.raises(MeasurementError, match="no sg13_lv"):
        netlist.lv_mos_terminals([hv_only], "xdut")
