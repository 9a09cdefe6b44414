from pathlib import Path

import pytest

from nipdrive import netlist

CASE = (Path(__file__).parent / "cases" / "hierarchy.spice").read_text()


def test_every_transistor_with_flattened_nodes():
    found = {device.path: device for device in netlist.transistors([CASE])}

    assert sorted(found) == ["xtop.mtail", "xtop.xa.xdummy", "xtop.xa.xm", "xtop.xb.xdummy", "xtop.xb.xm"]
    assert found["xtop.xa.xm"] == netlist.Transistor("xtop.xa.xm", "op", "vb", "xtop.mid", "0")
    assert found["xtop.xb.xm"].drain == "on"
    assert found["xtop.xa.xdummy"].drain == "xtop.xa.inner"
    assert found["xtop.mtail"] == netlist.Transistor("xtop.mtail", "xtop.mid", "vb", "0", "0")


def test_unknown_subcircuit_raises():
    with pytest.raises(netlist.NetlistError, match="pair_missing"):
        netlist.transistors([CASE, "xload op on vb 0 pair_missing"])


def test_wrong_port_count_raises():
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.transistors([CASE, "xshort op on 0 pair"])


def test_kit_passives_hold_no_transistor():
    text = ".subckt cell a b\nxr a b sky130_fd_pr__res_generic_po w=2 l=8\n.ends\nx1 n1 n2 cell\n"
    assert netlist.transistors([text]) == []


def test_unclosed_subcircuit_raises():
    with pytest.raises(netlist.NetlistError):
        netlist.transistors([".subckt open a\nr1 a 0 1k\n"])
