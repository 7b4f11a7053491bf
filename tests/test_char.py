import argparse
import os
import re
from pathlib import Path

import numpy as np
import pytest

from inlaycell import netlist, spice
from inlaycell.char import decks, logic, run, tables
from inlaycell.errors import Stop
from inlaycell.write import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/char"
LIMITS = ROOT / "signoff/inlaycell.limits.toml"
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def read_logic(path):
    return logic.read(netlist.read(path))


def tt():
    return spice.corners(["tt"], LIMITS, ROOT)[0]


# FUNCTIONS AND ARCS

def test_the_inverter_and_the_a21oi_read_as_their_functions():
    assert read_logic(ROOT / "cells/invgr_1.cir").functions == {"Y": "!A"}
    found = read_logic(ROOT / "cells/a21oigr_1.cir")
    assert found.functions == {"Y": "!((A1&A2)|B1)"}
    assert [(a.pin, a.sense) for a in found.arcs] == [("A1", "negative_unate"), ("A2", "negative_unate"),
                                                       ("B1", "negative_unate")]
    # B1 reaches Y whenever A1 and A2 are not both high
    assert found.arcs[2].sides == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert found.arcs[0].sides == [{"A2": 1, "B1": 0}]


def test_two_stages_make_a_positive_arc():
    found = read_logic(CASES / "buf_2stage.cir")
    assert found.functions == {"X": "A"}
    assert found.arcs[0].sense == "positive_unate"


def test_a_feedback_cell_stops():
    with pytest.raises(Stop, match="trsd_1 feeds net g1 back"):
        read_logic(ROOT / "cells/trsd_1.cir")


def test_a_floating_output_stops():
    with pytest.raises(Stop, match="leaves net Y floating at A=0"):
        read_logic(CASES / "pull_down_only.cir")


def test_an_output_joined_to_both_rails_stops():
    with pytest.raises(Stop, match="joins VDD and VSS through net Y at A=0 B=1"):
        read_logic(CASES / "fight.cir")


def test_a_non_unate_arc_stops():
    with pytest.raises(Stop, match="A -> Y is not unate"):
        read_logic(CASES / "xor_pass.cir")


def test_fill_and_tap_classes_are_read_and_an_unknown_one_stops():
    assert run.kind_of(ROOT / "cells/fillgr_1.cir") == "filler"
    assert run.kind_of(ROOT / "cells/tapgr.cir") == "tap"
    assert run.kind_of(ROOT / "cells/invgr_1.cir") == "logic"
    with pytest.raises(Stop, match="ANTENNACELL is not a class"):
        run.kind_of(CASES / "odd_class.cir")


def test_the_area_is_the_lef_size_and_a_lef_without_one_stops(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO inv\n  CLASS CORE ;\n  SIZE 1.920 BY 5.040 ;\nEND inv\n")
    assert run.area(lef, "inv") == pytest.approx(9.6768)
    lef.write_text("MACRO inv\n  CLASS CORE ;\nEND inv\n")
    with pytest.raises(Stop, match="gives no SIZE"):
        run.area(lef, "inv")
    with pytest.raises(Stop, match="no such LEF"):
        run.area(tmp_path / "gone.lef", "inv")


def test_the_index_points_are_the_kits():
    text = KIT_LIBERTY.read_text()
    block = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{(.*?)\}", text, re.S).group(1)
    slews, loads = re.findall(r'index_\d \("([^"]+)"\)', block)
    assert tuple(float(v) for v in slews.split(",")) == decks.SLEWS
    assert tuple(float(v) for v in loads.split(",")) == decks.LOADS


# ONE POINT FROM MEASURES

def row_of(sense, corner=None):
    arc = logic.Arc("A", "Y", sense, [{}])
    return decks.Row(arc, {}, 0, "cell.spice", "cell", ["A", "Y", "VDD", "VSS"], corner or tt())


def measures(**given):
    """Measures of load 0 for a row at 1.2 V, with quiet defaults that any case may change."""
    found = {"d1": 20e-12, "d2": 30e-12, "s1": 15e-12, "s2": 25e-12, "e1": 0.0, "e2": 0.0,
             "q1": -3.6e-15, "q2": 3.6e-15, "i0": 0.0, "i1": 0.0, "i2": 0.0, "v1": 0.0, "v2": 1.2}
    found.update(given)
    return {f"{name}_0": value for name, value in found.items()}


def test_a_falling_first_edge_lands_in_the_fall_tables():
    point = tables.point(measures(d1=20e-12, d2=30e-12, s1=15e-12, s2=25e-12), 0, row_of("negative_unate"), "deck")
    assert point["cell_fall"] == pytest.approx(0.020) and point["cell_rise"] == pytest.approx(0.030)
    assert point["fall_transition"] == pytest.approx(0.015) and point["rise_transition"] == pytest.approx(0.025)


def test_the_same_edges_in_the_other_order_land_the_other_way():
    point = tables.point(measures(d1=30e-12, d2=20e-12, s1=25e-12, s2=15e-12), 0, row_of("negative_unate"), "deck")
    assert point["cell_fall"] == pytest.approx(0.030) and point["cell_rise"] == pytest.approx(0.020)
    assert point["fall_transition"] == pytest.approx(0.025) and point["rise_transition"] == pytest.approx(0.015)


def test_a_positive_arc_rises_on_the_first_edge():
    point = tables.point(measures(d1=20e-12, d2=30e-12, v1=1.2, v2=0.0), 0, row_of("positive_unate"), "deck")
    assert point["cell_rise"] == pytest.approx(0.020) and point["cell_fall"] == pytest.approx(0.030)


def test_energy_takes_off_the_load_where_the_supply_charged_it_and_the_leakage():
    # 1 fF at 1.2 V stores 1.44 fJ; the supply gives 2 fC on the rise (2.4 fJ) and 0.5 fC on the fall
    # (0.6 fJ); 1 nA of leakage over the window is taken off both
    row = row_of("negative_unate")
    window = row.half() * 1e-9
    point = tables.point(measures(e1=-0.5e-15, e2=-2e-15, i0=-1e-9, i1=-1e-9, i2=-1e-9), 0, row, "deck")
    leak = 1.2 * 1e-9 * window
    assert point["fall_power"] == pytest.approx((0.6e-15 - leak) * 1e12)
    assert point["rise_power"] == pytest.approx((2.4e-15 - 1.44e-15 - leak) * 1e12)


def test_input_charge_over_vdd_is_the_capacitance():
    point = tables.point(measures(q1=-3.6e-15, q2=2.4e-15), 0, row_of("negative_unate"), "deck")
    assert point["rise_capacitance"] == pytest.approx(0.003)
    assert point["fall_capacitance"] == pytest.approx(0.002)


@pytest.mark.parametrize("level,lands", [(0.0239, True), (0.0241, False)])
def test_an_output_short_of_its_rail_at_the_window_end_stops(level, lands):
    # 2 % of 1.2 V is 0.024 V
    given = measures(v1=level)
    if lands:
        tables.point(given, 0, row_of("negative_unate"), "deck")
    else:
        with pytest.raises(Stop, match="deck: output Y of load 0 reads 0.0241 V at the end of its fall window"):
            tables.point(given, 0, row_of("negative_unate"), "deck")


def test_a_slew_that_is_not_above_zero_stops():
    with pytest.raises(Stop, match="rise_transition of load 0 is 0 ns"):
        tables.point(measures(s2=0.0), 0, row_of("negative_unate"), "deck")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_side_state_is_the_greatest_at_each_point(order):
    slow = {"cell_rise": np.array([[2.0, 1.0]])}
    fast = {"cell_rise": np.array([[1.0, 3.0]])}
    grids = [(slow, fast)[order[0]], (slow, fast)[order[1]]]
    assert tables.worst(grids, "cell_rise").tolist() == [[2.0, 3.0]]


def test_leakage_adds_the_high_inputs_source_to_the_supply():
    found = read_logic(ROOT / "cells/invgr_1.cir")
    results = {"l_0": -50e-12, "h_0": 0.0, "l_1": -40e-12, "h_1": -10e-12}
    assert tables.leakage(found, results, 1.2) == [("!A", pytest.approx(60.0)), ("A", pytest.approx(60.0))]


# NGSPICE

@pytest.fixture(scope="module")
def inverter_row(tmp_path_factory):
    """char's row at slew index 1 on the schematic inverter at tt: one run of seven loads."""
    found = read_logic(ROOT / "cells/invgr_1.cir")
    path = ROOT / "cells/invgr_1.cir"
    row = decks.Row(found.arcs[0], {}, 1, str(path), "invgr_1", decks.ports_of(path, "invgr_1"), tt())
    folder = tmp_path_factory.mktemp("row")
    return row, spice.run(decks.timing(row), folder)


def test_a_delay_agrees_with_a_plain_deck_within_2_percent(inverter_row, tmp_path):
    row, results = inverter_row
    point = tables.point(results, 1, row, "deck")
    deck = (CASES / "invgr_1_delay.sp").read_text().replace("INVERTER", str(ROOT / "cells/invgr_1.cir"))
    deck = deck.replace(".include", spice.header(tt()) + ".include").replace("\n.end\n", "\n")
    plain = spice.run(spice.Run("plain", deck, measures=["tphl"]), tmp_path)
    assert point["cell_fall"] == pytest.approx(plain["tphl"] * 1e9, rel=0.02)


def test_the_supply_energy_of_a_large_load_is_c_v_squared_within_10_percent(inverter_row):
    # the inverter's own energy is small beside 0.3 pF at 1.2 V, 0.432 pJ
    row, results = inverter_row
    point = tables.point(results, 6, row, "deck")
    supply = point["rise_power"] + 0.3 * 1.2 ** 2
    assert supply == pytest.approx(0.432, rel=0.10)
    assert -1.2 * results["e2_6"] * 1e12 == pytest.approx(0.432, rel=0.10)


def test_a_failed_run_stops_the_cell_with_the_decks_path(tmp_path):
    netlist_path = tmp_path / "broken.spice"
    netlist_path.write_text(".subckt broken A Y VDD VSS\nXN0 Y A VSS VSS no_such_model w=1u l=0.13u\n.ends broken\n")
    arc = logic.Arc("A", "Y", "negative_unate", [{}])
    row = decks.Row(arc, {}, 6, str(netlist_path), "broken", ["A", "Y", "VDD", "VSS"], tt())
    with pytest.raises(Stop, match=re.escape(str(tmp_path / row.name() / f"{row.name()}.cir"))):
        spice.run_all([decks.timing(row)], tmp_path, "char broken", workers=1)


def test_a_garbled_measure_fails(tmp_path):
    deck = "garbled\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho d1_0 = 1.2e-1O\n.endc\n"
    with pytest.raises(Stop, match="measure d1_0 reads '1.2e-1O', not a number"):
        spice.run(spice.Run("garbled", deck, measures=["d1_0"]), tmp_path)


def test_a_missing_measure_fails(tmp_path):
    deck = "quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho d1_0 = 1\n.endc\n"
    with pytest.raises(Stop, match="measure d2_0 is not printed"):
        spice.run(spice.Run("quiet", deck, measures=["d1_0", "d2_0"]), tmp_path)


def test_a_measure_printed_twice_fails(tmp_path):
    deck = "twice\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho d1_0 = 1\necho d1_0 = 2\n.endc\n"
    with pytest.raises(Stop, match="measure d1_0 is printed twice"):
        spice.run(spice.Run("twice", deck, measures=["d1_0"]), tmp_path)


def test_a_port_the_cell_does_not_have_stops():
    arc = logic.Arc("A", "Y", "negative_unate", [{}])
    row = decks.Row(arc, {"B": 1}, 0, "cell.spice", "cell", ["A", "Y", "VDD", "VSS"], tt())
    with pytest.raises(Stop, match="port B is not a port of the netlist's .subckt"):
        decks.timing(row)


# LIBERTY

def one_cell_library(corner, name="inv"):
    done = tables.Characterised(name, corner, 9.6768, "filler")
    return liberty.library(corner, [liberty.cell(done)])


def test_merge_keeps_the_cells_in_order():
    corner = tt()
    merged = liberty.merge(corner, [("a", one_cell_library(corner, "one")), ("b", one_cell_library(corner, "two"))])
    assert merged.startswith(liberty.header(corner))
    assert [m for m in re.findall(r"cell \((\w+)\)", merged)] == ["one", "two"]
    assert merged.endswith("  }\n}\n") and merged.count("{") == merged.count("}")


def test_a_fragment_of_another_corner_stops():
    tt_corner, ss_corner = spice.corners(["tt", "ss"], LIMITS, ROOT)
    with pytest.raises(Stop, match="b.lib: its header is not that of inlaycell_tt_1p20V_25C"):
        liberty.merge(tt_corner, [("b.lib", one_cell_library(ss_corner))])


def test_library_names_follow_the_kits_form():
    assert liberty.name(spice.Corner("ff", "ff", 1.32, -40)) == "inlaycell_ff_1p32V_m40C"
    assert liberty.name(spice.Corner("ss", "ss", 1.08, 125)) == "inlaycell_ss_1p08V_125C"


def test_a_cell_with_no_extracted_netlist_stops(tmp_path):
    lef = tmp_path / "invgr_1.lef"
    lef.write_text("MACRO invgr_1\n  SIZE 1.920 BY 5.040 ;\nEND invgr_1\n")
    args = argparse.Namespace(netlist=str(ROOT / "cells/invgr_1.cir"), corner="tt", lef=str(lef),
                              extracted=str(tmp_path / "invgr_1.spice"), runs=str(tmp_path / "runs"),
                              workers=1, out=str(tmp_path / "lib"))
    with pytest.raises(Stop, match="invgr_1.spice: no extracted netlist"):
        run.run(args)
    assert not (tmp_path / "lib").exists()


def test_an_unknown_corner_stops_before_the_lef_is_read(tmp_path):
    args = argparse.Namespace(netlist=str(ROOT / "cells/invgr_1.cir"), corner="tt,xx", lef=str(tmp_path / "none.lef"),
                              extracted=str(tmp_path / "none.spice"), runs=str(tmp_path / "runs"),
                              workers=1, out=str(tmp_path / "lib"))
    with pytest.raises(Stop, match="corner xx: not in"):
        run.run(args)
    args.corner = "tt"
    with pytest.raises(Stop, match="none.lef: no such LEF"):
        run.run(args)
