import json
import re
from pathlib import Path

import numpy as np
import pytest

from inlaycell import liberty as reader
from inlaycell import spice, views
from inlaycell.char import latch, tables
from inlaycell.errors import Stop
from inlaycell.write import liberty

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells/trsd_1.cir"
EXTRACTED = ROOT / "build/extracted/trsd_1.spice"
TT = spice.Corner("tt", "tt", 1.2, 25)


def change(pin, edge, start):
    return next(c for c in latch.CHANGES if (c.pin, c.edge, c.start.name) == (pin, edge, start))


# STATE CHANGES

@pytest.mark.parametrize("pin, edge, start, moved", [
    ("R", "rise", "OP5", {"Q1": "fall", "Q0": "rise"}),
    ("R", "rise", "OP3", {"Q1": "fall"}),
    ("R", "rise", "S", {"Q0": "rise"}),
    ("R", "fall", "RS", {"Q0": "fall"}),
    ("S", "rise", "OP1", {"Q1": "rise", "Q0": "fall"}),
    ("S", "rise", "OP3", {"Q0": "fall"}),
    ("S", "rise", "R", {"Q1": "rise"}),
    ("S", "fall", "RS", {"Q1": "fall"}),
])
def test_each_change_moves_the_outputs_of_table_ii(pin, edge, start, moved):
    assert change(pin, edge, start).switched() == moved


def test_every_when_names_the_other_input_at_its_level():
    for each in latch.CHANGES:
        level = dict(zip(("R", "S"), each.start.inputs))[each.other()]
        first = each.when.split("&")[0]
        assert first == (each.other() if level else "!" + each.other())


# SEARCHES

def test_bracket_finds_the_first_pass():
    assert latch.bracket([1, 2, 3, 4], [False, False, True, True]) == (2, 3)


def test_bracket_of_a_pass_at_the_first_value_has_no_lower_end():
    assert latch.bracket([1, 2, 3], [True, True, True]) == (None, 1)


def test_bracket_without_a_pass_is_none():
    assert latch.bracket([1, 2, 3], [False, False, False]) is None


def test_bracket_stops_on_a_pass_that_comes_and_goes():
    with pytest.raises(Stop, match="one edge"):
        latch.bracket([1, 2, 3, 4], [False, True, False, True])


# The low inputs rise at 0.1 ns, S falls 15 ns later and R 660 ps after S, each edge 31 ps, and the read
# comes 200 ns after R's edge ends.
@pytest.mark.parametrize("history, sources", [
    ("OP1", {"vr": "pwl(0n 1.2 15.76n 1.2 15.791n 0)", "vs": "pwl(0n 0 0.1n 0 0.131n 1.2 15.1n 1.2 15.131n 0)"}),
    ("OP5", {"vr": "pwl(0n 0 0.1n 0 0.131n 1.2 15.76n 1.2 15.791n 0)", "vs": "pwl(0n 1.2 15.1n 1.2 15.131n 0)"}),
    ("OP3", {"vr": "pwl(0n 0 0.1n 0 0.131n 1.2 15.76n 1.2 15.791n 0)",
             "vs": "pwl(0n 0 0.1n 0 0.131n 1.2 15.1n 1.2 15.131n 0)"}),
])
def test_a_release_after_a_written_state_holds_r_s_1_before_it(history, sources):
    cell = latch.read(SCHEMATIC, "trsd_1")
    nodes = {"R": (0.1, 1.1), "S": (1.1, 0.1), "OP3": (0.55, 0.55)}
    deck = latch.release_run(cell, latch.HISTORIES[history], "R", 660, TT, nodes).deck
    for source, pwl in sources.items():
        assert f"{source} {source[1]} 0 {pwl}" in deck
    assert "find v(q1) at=215.791n" in deck


def test_a_release_from_the_driven_middle_state_comes_at_the_start():
    cell = latch.read(SCHEMATIC, "trsd_1")
    deck = latch.release_run(cell, latch.BY_INPUT["RS"], "S", 660, TT, {"RS": (0.2, 0.2)}).deck
    assert "vr r 0 pwl(0n 1.2 0.1n 1.2 0.131n 0)" in deck and "vs s 0 pwl(0n 1.2 0.76n 1.2 0.791n 0)" in deck


# LANDING

@pytest.mark.parametrize("q1, q0, state, expected", [
    (0.119, 1.081, "OP1", True),     # at the truth levels, 0.1 and 0.9 of 1.2 V, less 1 mV
    (0.121, 1.081, "OP1", False),
    (0.119, 1.079, "OP1", False),
    (1.081, 0.119, "OP5", True),
    (1.081, 0.121, "OP5", False),
])
def test_landing_at_the_truth_levels(q1, q0, state, expected):
    assert latch.landed({"q1": q1, "q0": q0, "nr": 0.6, "ns": 0.6}, state, 1.2) is expected


@pytest.mark.parametrize("low, high, expected", [(0.50, 0.619, True), (0.50, 0.621, False), (0.621, 0.50, False)])
def test_the_middle_state_needs_its_nodes_together(low, high, expected):
    assert latch.landed({"q1": 1.19, "q0": 1.19, "nr": low, "ns": high}, "OP3", 1.2) is expected


@pytest.mark.parametrize("state, levels, problem", [
    ("OP1", (1.2, 0.0, 1.1, 0.05), "not state OP1"),          # outputs of OP5
    ("OP3", (1.19, 1.19, 0.30, 0.45), "not together"),        # nodes at two unstable crossings
])
def test_an_operating_point_off_its_state_stops(state, levels, problem):
    cell = latch.read(SCHEMATIC, "trsd_1")
    results = dict(zip(("q1_0", "q0_0", "nr_0", "ns_0"), levels), i_0=-2e-9, ir_0=0.0, is_0=0.0)
    with pytest.raises(Stop, match=problem):
        latch.operating_points(cell, [latch.HELD[state]], results, TT, "deck")


def test_an_output_short_of_its_rail_stops():
    each = change("R", "rise", "OP5")
    results = {"v1": 0.025, "v0": 1.2, "q": -1e-15, "d_q1": 8e-9, "t_q1": 3e-9, "d_q0": 3e-10, "t_q0": 4e-11}
    with pytest.raises(Stop, match="Q1 reads 0.025 V"):
        latch.change_point(each, 0, 0, results, TT, "deck")
    results["v1"] = 0.023
    found, charge = latch.change_point(each, 0, 0, results, TT, "deck")
    assert found["Q1", "fall"] == pytest.approx((8.0, 3.0))
    assert charge == pytest.approx(1e-15 / 1.2 * 1e12)


# NETLIST

def test_the_latch_reads_which_node_each_input_pulls():
    cell = latch.read(SCHEMATIC, "trsd_1")
    assert cell.nodes == {"R": "g0", "S": "g1"}


def test_an_input_that_pulls_no_loop_node_stops(tmp_path):
    text = SCHEMATIC.read_text().replace("XR g0 R VSS VSS", "XR Q1 R VSS VSS")
    (tmp_path / "trsd_1.cir").write_text(text)
    with pytest.raises(Stop, match="input R of trsd_1 pulls"):
        latch.read(tmp_path / "trsd_1.cir", "trsd_1")


def test_a_cell_without_the_latch_ports_stops(tmp_path):
    text = SCHEMATIC.read_text().replace(" Q0 VDD VSS", " QB VDD VSS").replace("XQ0N Q0", "XQ0N QB")
    (tmp_path / "trsd_1.cir").write_text(text)
    with pytest.raises(Stop, match="no port Q0"):
        latch.read(tmp_path / "trsd_1.cir", "trsd_1")


# AGAINST THE BENCHES

@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        raise AssertionError(f"{EXTRACTED} is missing; make test draws and extracts it first")
    return latch.read(EXTRACTED, "trsd_1")


@pytest.fixture(scope="module")
def states(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("points")
    starts, job = latch.points_deck(extracted, TT)
    nodes, _ = latch.operating_points(extracted, starts, spice.run(job, folder), TT, "deck")
    return nodes


def test_the_r_pulse_against_the_pulse_bench(extracted, states, tmp_path, monkeypatch):
    bench = spice.run(spice.bench(ROOT / "benches/pulse.sp", EXTRACTED, TT, "pulse", ["write_r_ps"]), tmp_path / "bench")
    pulse = next(p for p in latch.PULSES if p[0] == "R" and p[1].name == "OP5")
    monkeypatch.setattr(latch, "PULSES", (pulse,))
    found = latch.pulses(extracted, TT, states, tmp_path / "char", workers=None)
    assert found[pulse] * 1e3 == pytest.approx(bench["write_r_ps"], rel=0.1)


# The bench releases from the driven R=S=1 state, where the redrawn latch keeps 11 up to 760 ps with R last
# and 820 ps with S last at tt, so a swapped order fails.
def test_the_release_window_against_the_skew_bench(extracted, states, tmp_path):
    figures = {"R last": "window_r_last_ps", "S last": "window_s_last_ps"}
    bench = spice.run(spice.bench(ROOT / "benches/skew.sp", EXTRACTED, TT, "skew", list(figures.values())),
                      tmp_path / "bench")
    found, _ = latch.windows(extracted, TT, states, tmp_path / "char", workers=None,
                             histories={"R=S=1": latch.BY_INPUT["RS"]})
    for order, figure in figures.items():
        assert found["R=S=1"][order] == pytest.approx(bench[figure], rel=0.05)


def model_window():
    window = re.search(r"parameter real WINDOW = ([\d.]+);", (ROOT / "verilog/trsd_1.v").read_text())
    assert window, "the committed model gives no window"
    return float(window.group(1))


def release_after_op1(window, folder):
    deck = (ROOT / "tests/cases/char/trsd_1_release_after_op1.sp").read_text()
    deck = deck.replace("LATCH", str(EXTRACTED)).replace("INVERTER", str(ROOT / "build/extracted/invgr_1.spice"))
    deck = deck.replace("WINDOW", f"{window:.4f}n").replace(".include", spice.header(TT) + ".include", 1)
    return spice.run(spice.Run("after_op1", deck.replace("\n.end\n", "\n"), measures=["q1", "q0", "g1", "g0"]),
                     folder)


def test_a_release_at_the_model_window_after_op1_keeps_the_middle_state(tmp_path):
    found = release_after_op1(model_window(), tmp_path)
    assert min(found["q1"], found["q0"]) >= 0.9 * TT.vdd, found
    assert abs(found["g1"] - found["g0"]) <= 0.1 * TT.vdd, found


# The least window is at tt after OP1 with R last, so two skew steps past it the latch returns to OP1.
def test_a_release_two_steps_past_the_model_window_after_op1_returns_to_op1(tmp_path):
    found = release_after_op1(model_window() + 2 * latch.SKEW_STEP * 1e-3, tmp_path)
    assert found["q1"] <= 0.1 * TT.vdd and found["q0"] >= 0.9 * TT.vdd, found


def test_the_middle_state_current_against_the_static_bench(extracted, tmp_path):
    bench = spice.run(spice.bench(ROOT / "benches/static.sp", EXTRACTED, TT, "static", ["idd_op3_ua"]),
                      tmp_path / "bench")
    starts, job = latch.points_deck(extracted, TT)
    _, power = latch.operating_points(extracted, starts, spice.run(job, tmp_path / "char"), TT, "deck")
    assert power["OP3"] * 1e-6 / TT.vdd == pytest.approx(bench["idd_op3_ua"], rel=0.05)


# LIBERTY

def test_the_latch_cell_reads_back(tmp_path):
    grid = np.full((7, 7), 2.0)
    done = tables.Characterised("trsd_1", TT, 113.7, "latch", {"Q1": "IQ1", "Q0": "IQ0"}, ["R", "S"])
    done.statetable = latch.STATETABLE
    done.timings = [tables.Timing("R", "Q1", "negative_unate", "!S&Q1&!Q0", {"cell_fall": grid, "fall_transition": grid}),
                    tables.Timing("R", "Q1", "negative_unate", "", {"cell_fall": grid * 2, "fall_transition": grid})]
    done.capacitance = {"R": (0.0011, 0.0012), "S": (0.0011, 0.0012)}
    done.leakage = [("!R&!S&!Q1&Q0", 2603.0)]
    done.pulse = {"R": 1.62, "S": 1.597}
    path = tmp_path / "trsd_1.lib"
    path.write_text(liberty.library(TT, [liberty.cell(done)]))

    cell = reader.read(path).one("cell", "trsd_1")
    table = cell.one("statetable")
    assert [part.split() for part in table.name.split(",")] == [["R", "S"], ["IQ1", "IQ0"]]
    assert [row.strip() for row in table.attributes["table"].split(",")] == \
        [row.strip() for row in latch.STATETABLE.split(",")]
    q1 = cell.one("pin", "Q1")
    assert q1.attributes["internal_node"] == "IQ1"
    arcs = q1.find("timing")
    assert [bool(a.find("cell_rise")) for a in arcs] == [False, False]
    assert reader.table(arcs[1].one("cell_fall"))[2][3, 3] == pytest.approx(4.0)
    for pin, width in (("R", 1.62), ("S", 1.597)):
        [pulse] = cell.one("pin", pin).find("timing")
        assert pulse.attributes["timing_type"] == "min_pulse_width"
        assert reader.table(pulse.one("rise_constraint"))[2][0, 0] == pytest.approx(width)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_the_default_arc_takes_the_slower_start_at_every_point(first, second):
    held, middle = change("R", "rise", "OP5"), change("R", "rise", "OP3")
    grid = np.ones((7, 7))
    slow = grid.copy()
    slow[0, 0] = 3.0
    measured = {(held, "Q1", "fall"): {"delay": grid * first, "transition": slow},
                (middle, "Q1", "fall"): {"delay": grid * second, "transition": grid}}
    [*whens, default] = [t for t in latch.timings(measured) if (t.pin, t.output) == ("R", "Q1")]
    assert [t.when for t in whens] == ["!S&Q1&!Q0", "!S&Q1&Q0"]
    assert default.when == ""
    assert np.all(default.tables["cell_fall"] == max(first, second))
    assert default.tables["fall_transition"][0, 0] == 3.0 and default.tables["fall_transition"][1, 1] == 1.0
    assert "cell_rise" not in default.tables


# THE MODEL'S WINDOW

def figures_at(tmp_path, corner, windows):
    """char's figures at corner, with windows as {history: (R last, S last)} in ps."""
    found = json.loads((ROOT / "tests/cases/datasheet/tt.json").read_text())
    found.update(corner=corner, window_ps={history: dict(zip(latch.ORDERS, ps)) for history, ps in windows.items()})
    path = tmp_path / "lib/trsd_1" / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found))


OP1_R_LAST_800 = {"OP1": (800, 805), "OP5": (900, 910), "OP3": (950, 960)}
OP5_S_LAST_790 = {"OP1": (1265, 1255), "OP5": (1300, 790), "OP3": (1200, 1210)}
OP3_R_LAST_780 = {"OP1": (900, 905), "OP5": (910, 920), "OP3": (780, 990)}
FAR = {"OP1": (1265, 1255), "OP5": (1300, 1290), "OP3": (1200, 1210)}


@pytest.mark.parametrize("tt, ss, least", [
    (OP1_R_LAST_800, FAR, 0.8), (FAR, OP1_R_LAST_800, 0.8),
    (OP5_S_LAST_790, OP1_R_LAST_800, 0.79), (OP1_R_LAST_800, OP5_S_LAST_790, 0.79),
    (OP3_R_LAST_780, FAR, 0.78), (FAR, OP3_R_LAST_780, 0.78),
])
def test_the_model_takes_the_least_window_of_every_corner_history_and_order(tmp_path, tt, ss, least):
    figures_at(tmp_path, "tt", tt)
    figures_at(tmp_path, "ss", ss)
    corners = [spice.Corner("tt", "tt", 1.2, 25), spice.Corner("ss", "ss", 1.08, 125)]
    assert views.release_window(tmp_path, "trsd_1", corners) == pytest.approx(least)
    assert views.release_window(tmp_path, "invgr_1", corners) is None


def test_a_latch_without_the_figures_of_one_corner_stops(tmp_path):
    figures_at(tmp_path, "tt", OP1_R_LAST_800)
    corners = [spice.Corner("tt", "tt", 1.2, 25), spice.Corner("ss", "ss", 1.08, 125)]
    with pytest.raises(Stop, match="ss.json: no such file"):
        views.release_window(tmp_path, "trsd_1", corners)
