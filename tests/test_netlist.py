from pathlib import Path

import pytest

from inlaycell import netlist
from inlaycell.errors import Stop

CASES = Path(__file__).parent / "cases" / "netlists"


def write(tmp_path, name, text):
    path = tmp_path / f"{name}.cir"
    path.write_text(text)
    return path


def test_inverter():
    cell = netlist.read(CASES / "inv_1.cir")
    assert cell.name == "inv_1"
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    n, p = cell.devices
    assert (n.name, n.model, n.kind, n.line) == ("MN0", "sg13_lv_nmos", "nmos", 4)
    assert n.terminals == {"d": "Y", "g": "A", "s": "VSS", "b": "VSS"}
    assert (n.w_um, n.l_um, n.ng, n.m) == (0.74, 0.13, 1, 1)
    assert n.w == pytest.approx(0.74e-6)
    assert (p.kind, p.w_um, p.l_um) == ("pmos", 1.12, 0.13)
    assert cell.nets() == {"A", "Y", "VDD", "VSS"}


def test_fill_cell_has_no_devices():
    cell = netlist.read(CASES / "fillgr_1.cir")
    assert (cell.name, cell.ports, cell.devices) == ("fillgr_1", ["VDD", "VSS"], [])
    assert cell.directions == {"VDD": "B", "VSS": "B"}


def test_continuation_lines_and_comments():
    cell = netlist.read(CASES / "nand2_1.cir")
    n1 = cell.devices[1]
    assert (n1.name, n1.w_um, n1.l_um, n1.line) == ("XN1", 0.74, 0.13, 6)
    assert cell.devices[3].m == 2


def test_nand2_nmos_series_chain():
    graph = netlist.read(CASES / "nand2_1.cir").graph("nmos")
    assert {(frozenset((u, v)), key) for u, v, key in graph.edges(keys=True)} == {
        (frozenset(("Y", "n1")), "XN0"),
        (frozenset(("n1", "VSS")), "XN1"),
    }
    assert graph.degree("n1") == 2 and graph.degree("Y") == 1 and graph.degree("VSS") == 1
    assert graph.edges["n1", "Y", "XN0"]["gate"] == "A"
    assert graph.edges["VSS", "n1", "XN1"]["gate"] == "B"
    both = netlist.read(CASES / "nand2_1.cir").graph()
    assert both.number_of_edges("Y", "VDD") == 2


def test_numbers():
    assert netlist.number("740n") == pytest.approx(740e-9)
    assert netlist.number("0.74u") == pytest.approx(0.74e-6)
    assert netlist.number("1e-6") == pytest.approx(1e-6)
    assert netlist.number("2MEG") == pytest.approx(2e6)
    assert netlist.number("3m") == pytest.approx(3e-3)
    assert netlist.number("0.7x") is None


def test_resistor_two_or_three_nodes(tmp_path):
    path = write(tmp_path, "res2", ".subckt res2 a b VSS\nXR1 a b rppd w=0.5u l=2u\n"
                                   "XR2 a b VSS rsil w=0.5u l=1u\n.ends\n")
    r1, r2 = netlist.read(path).devices
    assert (r1.kind, r1.terminals, r1.w_um, r1.l_um) == ("res", {"a": "a", "b": "b"}, 0.5, 2.0)
    assert r2.terminals == {"a": "a", "b": "b", "bn": "VSS"}


def test_no_ends_stops_naming_the_file():
    with pytest.raises(Stop, match=r"no_ends\.cir:\d+: .*no \.ends"):
        netlist.read(CASES / "no_ends.cir")


def test_unknown_model_stops_naming_model_and_line():
    with pytest.raises(Stop, match=r"unknown_model\.cir:3: .*nfet_01v8"):
        netlist.read(CASES / "unknown_model.cir")


def test_port_with_no_device_stops_naming_the_port():
    with pytest.raises(Stop, match=r"loose_port\.cir:1: port EN "):
        netlist.read(CASES / "loose_port.cir")


def test_missing_w_stops():
    with pytest.raises(Stop, match=r"no_w\.cir:2: XN0 .*no w="):
        netlist.read(CASES / "no_w.cir")


@pytest.mark.parametrize("body, message", [
    ("XN0 Y A VSS sg13_lv_nmos w=1u l=0.13u\n", r":2: XN0 has 3 nodes"),
    ("XN0 Y A VSS VSS sg13_lv_nmos w=1q l=0.13u\n", r":2: XN0 w=1q is not a length"),
    (".include other.cir\n", r":2: \.include"),
    (".lib models.lib tt\n", r":2: \.lib"),
])
def test_garbled_lines_stop(tmp_path, body, message):
    path = write(tmp_path, "bad", f".subckt bad A Y VDD VSS\n{body}.ends\n")
    with pytest.raises(Stop, match=message):
        netlist.read(path)


def test_no_subckt_and_two_subckts_stop(tmp_path):
    with pytest.raises(Stop, match=r"empty\.cir:\d+: no \.subckt"):
        netlist.read(write(tmp_path, "empty", "* nothing here\n"))
    two = ".subckt f1 VDD VSS\n.ends\n.subckt f2 VDD VSS\n.ends\n"
    with pytest.raises(Stop, match=r"two\.cir:3: a second \.subckt"):
        netlist.read(write(tmp_path, "two", two))


def test_missing_file_stops(tmp_path):
    with pytest.raises(Stop, match=r"absent\.cir"):
        netlist.read(tmp_path / "absent.cir")


# DR27: straight Activ needs Cnt.a + 2 Cnt.c to contact a source or drain
@pytest.mark.parametrize("path", sorted((Path(__file__).parents[1] / "cells").glob("*.cir")), ids=lambda p: p.stem)
def test_every_schematic_device_can_be_contacted(path, kit_rules):
    least = kit_rules["Cnt.a"] + 2 * kit_rules["Cnt.c"]
    narrow = [(device.name, device.w_um) for device in netlist.read(path).devices
              if device.kind != "res" and device.w_um < least - 1e-9]
    assert not narrow, f"{path.name}: narrower than {least:.3f} um: {narrow}"
