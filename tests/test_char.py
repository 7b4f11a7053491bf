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

def row_of(sense, corner=None, slew=0, side=None):
    arc = logic.Arc("A", "Y", sense, [side or {}])
    return decks.Row(arc, side or {}, slew, "cell.spice", "cell", ["A", "Y", "VDD", "VSS"], corner or tt())


def measures(**given):
    """Measures of load 0 for a row at 1.2 V, with quiet defaults that any case may change."""
    found = {"d1": 20e-12, "d2": 30e-12, "s1": 15e-12, "s2": 25e-12, "e1": 0.0, "e2": 0.0,
             "q1": -3.6e-15, "q2": 3.6e-15, "v1": 0.0, "v2": 1.2}
    found.update(given)
    return {f"{name}_0": value for name, value in found.items()}


QUIET = {(("A", 0),): 0.0, (("A", 1),): 0.0}     # no leakage in either state of A


def point_of(given, row=None, drawn=QUIET):
    return tables.point(given, 0, row or row_of("negative_unate"), "deck", drawn)


def test_a_falling_first_edge_lands_in_the_fall_tables():
    point = point_of(measures(d1=20e-12, d2=30e-12, s1=15e-12, s2=25e-12))
    assert point["cell_fall"] == pytest.approx(0.020) and point["cell_rise"] == pytest.approx(0.030)
    assert point["fall_transition"] == pytest.approx(0.015) and point["rise_transition"] == pytest.approx(0.025)


def test_the_same_edges_in_the_other_order_land_the_other_way():
    point = point_of(measures(d1=30e-12, d2=20e-12, s1=25e-12, s2=15e-12))
    assert point["cell_fall"] == pytest.approx(0.030) and point["cell_rise"] == pytest.approx(0.020)
    assert point["fall_transition"] == pytest.approx(0.025) and point["rise_transition"] == pytest.approx(0.015)


def test_a_positive_arc_rises_on_the_first_edge():
    point = point_of(measures(d1=20e-12, d2=30e-12, v1=1.2, v2=0.0), row_of("positive_unate"))
    assert point["cell_rise"] == pytest.approx(0.020) and point["cell_fall"] == pytest.approx(0.030)


# 1 fF at 1.2 V stores 1.44 fJ; the supply gives 2 fC on the rise (2.4 fJ) and 0.5 fC on the fall (0.6 fJ).
# A low draws 10 nA and A high 30 nA. The input rises first, so its window holds A low over the first half
# of the rising ramp and A high over the rest, and the reverse on the input's fall, whatever the output does.
@pytest.mark.parametrize("sense, first, second", [("negative_unate", "fall", "rise"), ("positive_unate", "rise", "fall")])
def test_energy_takes_off_the_load_where_the_supply_charged_it_and_the_leakage_by_input(sense, first, second):
    row = row_of(sense, slew=6)
    switching = 0.5 * 2.5074e-9 / 0.6
    window = row.half() * 1e-9
    drawn = {(("A", 0),): -10e-9, (("A", 1),): -30e-9}
    charge = {"rise": -2e-15, "fall": -0.5e-15}
    level = {"rise": 1.2, "fall": 0.0}
    point = point_of(measures(e1=charge[first], e2=charge[second], v1=level[first], v2=level[second]), row, drawn)
    leak = {first: 1.2 * (10e-9 * switching + 30e-9 * (window - switching)),
            second: 1.2 * (30e-9 * switching + 10e-9 * (window - switching))}
    assert point["fall_power"] == pytest.approx((0.6e-15 - leak["fall"]) * 1e12)
    assert point["rise_power"] == pytest.approx((2.4e-15 - 1.44e-15 - leak["rise"]) * 1e12)


def test_the_leakage_state_holds_the_side_inputs():
    row = row_of("negative_unate", side={"B": 1})
    drawn = {(("A", 0), ("B", 1)): -1e-9, (("A", 1), ("B", 1)): -1e-9, (("A", 0), ("B", 0)): -1.0}
    point = point_of(measures(e1=-0.5e-15), row, drawn)
    assert point["fall_power"] == pytest.approx((0.6e-15 - 1.2e-9 * row.half() * 1e-9) * 1e12)


def test_a_state_missing_from_the_leakage_run_stops():
    with pytest.raises(Stop, match="deck: the leakage run has no state !A&B"):
        point_of(measures(), row_of("negative_unate", side={"B": 1}))


def test_a_leakage_current_that_is_not_a_number_stops():
    with pytest.raises(Stop, match="supply current of state A in the leakage run is not a number"):
        point_of(measures(), drawn={(("A", 0),): 0.0, (("A", 1),): float("nan")})


def test_the_timing_deck_samples_no_supply_current():
    deck = decks.timing(row_of("negative_unate")).deck
    assert "integ i(vdd0)" in deck
    assert not re.search(r"find i\(vdd", deck)


def test_the_window_is_twelve_time_constants_of_the_slowest_tail_after_the_ramp():
    assert row_of("negative_unate", slew=6).half() == pytest.approx(2.5074 / 0.6 + 12 * 1.62)


def test_input_charge_over_vdd_is_the_capacitance():
    point = point_of(measures(q1=-3.6e-15, q2=2.4e-15))
    assert point["rise_capacitance"] == pytest.approx(0.003)
    assert point["fall_capacitance"] == pytest.approx(0.002)


@pytest.mark.parametrize("level,settled", [(0.0001199, True), (0.0001201, False)])
def test_an_output_short_of_its_rail_at_the_window_end_stops(level, settled):
    # 1e-4 of 1.2 V is 0.12 mV
    given = measures(v1=level)
    if settled:
        point_of(given)
    else:
        with pytest.raises(Stop, match="deck: output Y of load 0 reads 0.0001201 V at the end of its fall window"):
            point_of(given)


@pytest.mark.parametrize("level,settled", [(1.2 - 0.0001199, True), (1.2 - 0.0001201, False)])
def test_a_rise_short_of_its_rail_at_the_window_end_stops(level, settled):
    given = measures(v2=level)
    if settled:
        point_of(given)
    else:
        with pytest.raises(Stop, match="at the end of its rise window, more than 0.0001 of vdd from its rail"):
            point_of(given)


def test_a_slew_that_is_not_above_zero_stops():
    with pytest.raises(Stop, match="rise_transition of load 0 is 0 ns"):
        point_of(measures(s2=0.0))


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


def test_the_supply_current_of_each_state_leaves_out_the_inputs_source():
    found = read_logic(ROOT / "cells/a21oigr_1.cir")
    results = {f"{kind}_{k}": -(k + 1) * (1e-9 if kind == "l" else 1e-12) for k in range(8) for kind in "lh"}
    drawn = tables.drawn(found, results)
    assert found.inputs == ["A1", "A2", "B1"] and len(drawn) == 8
    vector = list(found.table).index((1, 0, 1))
    assert drawn[(("A1", 1), ("A2", 0), ("B1", 1))] == -(vector + 1) * 1e-9


# NGSPICE

def char_row(netlist, cell, pin, side, slew, corner, folder):
    """char's own row of one arc and its leakage run: the row, its measures and each state's supply current."""
    found = read_logic(ROOT / f"cells/{cell}.cir")
    arc = next(arc for arc in found.arcs if arc.pin == pin)
    ports = decks.ports_of(netlist, cell)
    row = decks.Row(arc, side, slew, str(netlist), cell, ports, corner)
    results, leakage = spice.run_all([decks.timing(row), decks.leakage(found, netlist, cell, ports, corner)],
                                     folder, f"test {cell}")
    return row, results, tables.drawn(found, leakage)


def extracted(cell):
    path = ROOT / f"build/extracted/{cell}.spice"
    if not path.is_file():
        raise AssertionError(f"{path} is missing; make test draws and extracts it first")
    return path


@pytest.fixture(scope="module")
def inverter_row(tmp_path_factory):
    """char's row at slew index 1 on the schematic inverter at tt: one run of seven loads."""
    path = ROOT / "cells/invgr_1.cir"
    return char_row(path, "invgr_1", "A", {}, 1, tt(), tmp_path_factory.mktemp("row"))


def test_a_delay_agrees_with_a_plain_deck_within_2_percent(inverter_row, tmp_path):
    row, results, drawn = inverter_row
    point = tables.point(results, 1, row, "deck", drawn)
    deck = (CASES / "invgr_1_delay.sp").read_text().replace("INVERTER", str(ROOT / "cells/invgr_1.cir"))
    deck = deck.replace(".include", spice.header(tt()) + ".include").replace("\n.end\n", "\n")
    plain = spice.run(spice.Run("plain", deck, measures=["tphl"]), tmp_path)
    assert point["cell_fall"] == pytest.approx(plain["tphl"] * 1e9, rel=0.02)


def test_the_supply_energy_of_a_large_load_is_c_v_squared_within_10_percent(inverter_row):
    # the inverter's own energy is small beside 0.3 pF at 1.2 V, 0.432 pJ
    row, results, drawn = inverter_row
    point = tables.point(results, 6, row, "deck", drawn)
    supply = point["rise_power"] + 0.3 * 1.2 ** 2
    assert supply == pytest.approx(0.432, rel=0.10)
    assert -1.2 * results["e2_6"] * 1e12 == pytest.approx(0.432, rel=0.10)


# ENERGY AGAINST PLAIN DECKS
# Each plain deck holds one instance (X, with its input on IN, its output on OUT and its supply on SUPPLY)
# and one load. The input rises at 1 ns and falls one window later, and the states' supply currents come
# from a separate operating point.

def plain_deck(title, instance, netlist, corner, ramp, load, window, step, reads=()):
    lines = [title, spice.header(corner).rstrip(), f".include '{netlist}'",
             "vsupply supply 0 {vdd}", "vside side 0 {vdd}",
             f"vin in 0 pwl(0 0 1n 0 {1 + ramp:g}n {{vdd}} {1 + window:g}n {{vdd}} {1 + window + ramp:g}n 0)",
             instance.replace("X", "xcell").replace("IN", "in").replace("OUT", "out").replace("SUPPLY", "supply"),
             f"cload out 0 {load:g}p",
             f".meas tran first integ i(vsupply) from=1n to={1 + window:g}n",
             f".meas tran second integ i(vsupply) from={1 + window:g}n to={1 + 2 * window:g}n"]
    lines += [f".meas tran {name} find v(out) at={time:g}n" for name, time in reads]
    lines.append(f".tran {step:g}p {2 + 2 * window:g}n")
    return spice.Run("plain", "\n".join(lines), measures=["first", "second", *(name for name, _ in reads)])


def states_deck(title, instance, netlist, corner):
    """The supply current with the input low and high, from one operating point."""
    lines = [title, spice.header(corner).rstrip(), f".include '{netlist}'",
             "vside side 0 {vdd}", "vhigh high 0 {vdd}", "vlow supply_low 0 {vdd}", "vup supply_high 0 {vdd}"]
    for level, node in (("low", "0"), ("high", "high")):
        lines.append(instance.replace("X", f"x{level}").replace("IN", node).replace("OUT", f"out_{level}")
                     .replace("SUPPLY", f"supply_{level}"))
    lines += [".control", "op", "let low = i(vlow)", "let high = i(vup)", "print low", "print high", ".endc"]
    return spice.Run("states", "\n".join(lines), measures=["low", "high"])


def plain_energy(title, instance, netlist, corner, slew, load, window, step, folder):
    """(rise, fall) energy of the output in pJ for a negative arc: the supply's charge times vdd, less C vdd^2
    on the rise and less each state's leakage, the state before the edge over the first half of the ramp."""
    vdd = corner.vdd
    ramp = slew / 0.6
    plain = spice.run(plain_deck(title, instance, netlist, corner, ramp, load, window, step), folder / "plain")
    states = spice.run(states_deck(title, instance, netlist, corner), folder / "states")
    low, high = states["low"], states["high"]
    before = 0.5 * ramp * 1e-9
    after = window * 1e-9 - before
    fall = -vdd * plain["first"] + vdd * (low * before + high * after)
    rise = -vdd * plain["second"] + vdd * (high * before + low * after) - load * 1e-12 * vdd ** 2
    return rise * 1e12, fall * 1e12


INVERTER = "X IN OUT SUPPLY 0 invgr_1"
A21OI_A1 = "X IN side 0 OUT SUPPLY 0 a21oigr_1"          # A2 high, B1 low
A21OI_A2 = "X side IN 0 OUT SUPPLY 0 a21oigr_1"          # A1 high, B1 low


def test_the_inverters_fall_energy_at_the_fastest_slew_and_lightest_load_agrees_with_a_plain_deck(tmp_path):
    netlist = extracted("invgr_1")
    row, results, drawn = char_row(netlist, "invgr_1", "A", {}, 0, tt(), tmp_path / "char")
    point = tables.point(results, 0, row, "deck", drawn)
    rise, fall = plain_energy("invgr_1 energy at 0.0186 ns and 1 fF", INVERTER, netlist, tt(), 0.0186, 0.001,
                              40.0, 1.0, tmp_path)
    assert point["fall_power"] == pytest.approx(fall, rel=0.10)
    assert point["rise_power"] == pytest.approx(rise, rel=0.10)


def test_the_a21ois_rise_energy_at_the_slowest_slew_and_heaviest_load_at_ss_agrees_with_a_plain_deck(tmp_path):
    ss = spice.corners(["ss"], LIMITS, ROOT)[0]
    netlist = extracted("a21oigr_1")
    row, results, drawn = char_row(netlist, "a21oigr_1", "A1", {"A2": 1, "B1": 0}, 6, ss, tmp_path / "char")
    point = tables.point(results, 6, row, "deck", drawn)
    # node n2 between the pull-ups, left floating by A1's rise, takes some 500 ns to settle
    rise, fall = plain_energy("a21oigr_1 A1 energy at 2.5074 ns and 300 fF", A21OI_A1, netlist, ss, 2.5074, 0.3,
                              500.0, 20.0, tmp_path)
    assert point["rise_power"] == pytest.approx(rise, rel=0.10)
    assert point["fall_power"] == pytest.approx(fall, rel=0.10)


@pytest.mark.parametrize("slew", [0, 6])
def test_the_window_of_the_slowest_tail_ends_with_its_output_settled(slew, tmp_path):
    # a21oigr_1 rising through the A2 and B1 pull-ups into 0.3 pF at ss has the slowest tail of the tables
    ss = spice.corners(["ss"], LIMITS, ROOT)[0]
    netlist = extracted("a21oigr_1")
    ramp = decks.SLEWS[slew] / 0.6
    window = ramp + decks.SETTLE
    reads = [("fallen", 1 + window), ("risen", 1 + 2 * window), ("rising", 1 + window + ramp + 10.0)]
    plain = spice.run(plain_deck("a21oigr_1 A2 settling into 300 fF", A21OI_A2, netlist, ss, ramp, 0.3, window,
                                 10.0, reads), tmp_path)
    limit = decks.RESIDUE * ss.vdd
    assert abs(plain["fallen"]) < limit
    assert ss.vdd - plain["risen"] < limit
    # 10 ns after the ramp the output is still moving, so the reads see the tail
    assert ss.vdd - plain["rising"] > limit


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
