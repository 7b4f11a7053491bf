import argparse
import json
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from inlaycell import datasheet, liberty, spice, views
from inlaycell.char import decks, latch, tables
from inlaycell.errors import Stop
from inlaycell.write import liberty as writer

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/inlaycell.limits.toml"
SHAPE = (len(decks.SLEWS), len(decks.LOADS))


def corners():
    return spice.corners(["tt", "ss"], LIMITS, ROOT)


def inverter(name, corner, rise, fall, leak, area=9.6768):
    """A characterised inverter whose tables hold one value each, so that every point reads the same."""
    grids = {"cell_rise": np.full(SHAPE, rise), "rise_transition": np.full(SHAPE, 0.2),
             "cell_fall": np.full(SHAPE, fall), "fall_transition": np.full(SHAPE, 0.1)}
    done = tables.Characterised(name, corner, area, "logic", {"Y": "!A"}, ["A"])
    done.capacitance = {"A": (0.003, 0.003)}
    done.leakage = [("!A", leak), ("A", leak)]
    done.timings = [tables.Timing("A", "Y", "negative_unate", "", grids)]
    done.powers = [tables.Power("A", "Y", {"rise_power": np.full(SHAPE, 0.004), "fall_power": np.full(SHAPE, 0.001)})]
    return writer.cell(done)


def libraries(ours, kit):
    """{corner: library group} of our inverter and of a stand-in for the kit's, at tt and ss."""
    found = ({}, {})
    for corner in corners():
        found[0][corner.name] = liberty.parse(writer.library(corner, [ours(corner)]), "ours.lib")
        found[1][corner.name] = liberty.parse(writer.library(corner, [kit(corner)]), "kit.lib")
    return found


def test_the_comparison_gives_the_ratios_of_its_inputs():
    # ours 0.3 and 0.2 ns, 100 pW; the kit's Liberty 0.25 and 0.4 ns, 50 pW; the kit's netlist in the
    # same decks 0.2 and 0.25 ns, 80 pW
    ours, kits = libraries(lambda c: inverter("invgr_1", c, 0.3, 0.2, 100.0),
                           lambda c: inverter("sg13g2_inv_1", c, 0.25, 0.4, 50.0, 5.4432))
    runs = {c.name: ({("A", "Y"): {"cell_rise": 0.2, "cell_fall": 0.25}}, 80.0) for c in corners()}
    text = datasheet.page("invgr_1", corners(), ours, kits, runs, {"sg13g2_inv_1": 5.4432})
    assert "| A to Y rise delay (ps) | tt | 300.0 | 200.0 | 1.50 | 250.0 | 1.20 |" in text
    assert "| A to Y fall delay (ps) | tt | 200.0 | 250.0 | 0.80 | 400.0 | 0.50 |" in text
    assert "| leakage, mean of the states (pW) | ss | 100.0 | 80.0 | 1.25 | 50.0 | 2.00 |" in text
    # 9.6768 / 5.4432 = 1.78, and the energy is 4 + 1 fJ
    assert "a factor of 1.78" in text
    assert "| A to Y | tt | 300.0 | 200.0 | 200.0 | 100.0 | 5.00 |" in text


def test_a_table_off_the_kits_index_has_no_comparison_point():
    corner = corners()[0]
    text = writer.library(corner, [inverter("invgr_1", corner, 0.3, 0.2, 100.0)])
    text = text.replace(f"index_1 (\"{writer.numbers(decks.SLEWS)}\");", 'index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");')
    cell = liberty.parse(text, "moved.lib").one("cell", "invgr_1")
    timing = cell.one("pin", "Y").one("timing")
    with pytest.raises(Stop, match="cell_rise is not on the kit's index"):
        datasheet.pick(timing, "cell_rise")


def test_the_kit_cells_area_is_its_lef_size():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's LEF cannot be read")
    areas = datasheet.kit_areas()
    # sg13g2_inv_1 is 1.44 x 3.78 um in the kit's LEF
    assert areas["sg13g2_inv_1"] == pytest.approx(1.44 * 3.78)


# VIEWS

def test_views_merge_the_corners_and_take_the_verilog_delays_at_the_comparison_point(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells/invgr_1.cir", tmp_path / "cells")
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff")
    for corner in corners():
        grids = {"cell_rise": np.full(SHAPE, 0.5), "rise_transition": np.full(SHAPE, 0.2),
                 "cell_fall": np.full(SHAPE, 0.4), "fall_transition": np.full(SHAPE, 0.1)}
        grids["cell_rise"][3, 3], grids["cell_fall"][3, 3] = 0.123, 0.0456
        done = tables.Characterised("invgr_1", corner, 9.6768, "logic", {"Y": "!A"}, ["A"],
                                    {"A": (0.003, 0.003)}, [("!A", 1.0), ("A", 2.0)],
                                    [tables.Timing("A", "Y", "negative_unate", "", grids)], [])
        path = tmp_path / "build/lib/invgr_1" / f"{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(writer.library(corner, [writer.cell(done)]))
    views.run(argparse.Namespace(cells=["invgr_1"], corner="tt,ss", out="build"))
    assert sorted(p.name for p in (tmp_path / "build/lib").glob("*.lib")) == \
        ["inlaycell_ss_1p08V_125C.lib", "inlaycell_tt_1p20V_25C.lib"]
    model = (tmp_path / "build/verilog/invgr_1.v").read_text()
    assert re.search(r"\(A => Y\) = \(0\.1230, 0\.0456\);", model)
    assert (tmp_path / "build/lib/inlaycell.cdl").read_text().count(".SUBCKT invgr_1") == 1


def test_views_of_a_cell_not_characterised_stop(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff")
    with pytest.raises(Stop, match="invgr_1/tt.lib: not characterised yet"):
        views.run(argparse.Namespace(cells=["invgr_1"], corner="tt", out="build"))


# LATCH

CASES = ROOT / "tests/cases/datasheet"
SAMPLE = ROOT / "tests/cases/liberty/trsd_1.lib"
KIT = "library (kit) {\n  cell (sg13g2_dlhq_1) {\n    area : 30.8448;\n  }\n}\n"
RATES = {"tt": 125.0, "ss": 80.0}
PLOTS = {"tt": "trsd_1-openloop-tt.png", "ss": "trsd_1-openloop-ss.png"}


def latch_liberty(corner):
    """The sample Liberty at either corner; at ss, R and S get their own capacitance so that a swap shows."""
    text = SAMPLE.read_text()
    if corner.name == "ss":
        text = text.replace("inlaycell_tt_1p20V_25C", writer.name(corner))
        for pin, value in (("R", "0.00125"), ("S", "0.00105")):
            text = re.sub(rf"(pin \({pin}\) {{\s*direction : input;\s*capacitance : )0\.0011;", rf"\g<1>{value};", text)
    return text


def latch_figures(swap=False):
    """char's figures: a tt run as written, with the release windows and sweeps of a later tt run after each
    written state, and an ss case whose least windows come after OP1 with R last and after OP5 with S last."""
    found = {"tt": json.loads((CASES / "tt.json").read_text()),
             "ss": json.loads((CASES / "ss_unequal_window.json").read_text())}
    if swap:
        for key in ("window_ps", "release_sweep"):
            for group in found["ss"][key].values():
                group["R last"], group["S last"] = group["S last"], group["R last"]
    return found


def latch_page(swap=False):
    ours = {c.name: liberty.parse(latch_liberty(c), f"{c.name}.lib") for c in corners()}
    kits = {c.name: liberty.parse(KIT, "kit.lib") for c in corners()}
    return datasheet.latch_page("trsd_1", corners(), ours, kits, latch_figures(swap), RATES, PLOTS)


def test_the_latch_page_holds_every_figure_with_its_run():
    text = latch_page()
    assert text.startswith(datasheet.HEADER + "\n# trsd_1\n")
    assert "| 0 | 0 | Q1 | Q0 | held |" in text
    assert "| R | input | 1.10 | 1.25 |" in text and "| S | input | 1.10 | 1.05 |" in text
    # R to Q1 has a fall table only; row 3 of the sample at 1, 64.8 and 300 fF
    assert "| R to Q1 | rise |" not in text
    assert "| R to Q1 | fall | tt | 9.750 | 21.000 | 32.250 | 4.875 | 10.500 | 16.120 |" in text
    assert "| R to Q0 | rise | tt | 0.390 | 0.840 | 1.290 | 0.195 | 0.420 | 0.645 |" in text
    arcs = re.findall(r"^\| (\w+ to \w+) \| (\w+) \| tt \|", text, re.M)
    assert arcs == [("R to Q1", "fall"), ("R to Q0", "rise"), ("R to Q0", "fall"), ("S to Q1", "rise"),
                    ("S to Q1", "fall"), ("S to Q0", "fall")]
    # 7570243 pW over 1.2 V, and 6120000 pW over 1.08 V
    assert "| OP3 | 1 1 | 6.31 | 5.67 |" in text
    assert "| R | 1.80 | 1.80 |" in text
    assert "| tt | 125 |" in text and "| ss | 80 |" in text
    assert "leaves Q1 and Q0 unloaded" in text and "with invgr_1 and 1 fF on each output, writes at these rates fail" in text
    assert "![trsd_1 open loop at ss](trsd_1-openloop-ss.png)" in text
    assert "| 2 x sg13g2_dlhq_1 | 61.6896 |" in text
    assert "156 uA" in text and "700 MHz" in text and "under 40 ps" in text
    for run in ("make lib: inlaycell char at ss", "make lib: inlaycell datasheet at tt",
                "build/lib/trsd_1/ss.json"):
        assert run in text


def test_a_pulse_at_the_shortest_width_is_an_upper_bound():
    text = latch_page()
    assert "| OP3 to OP1 | R | 0.04 or less | 0.04 or less |" in text
    assert "| OP3 to OP5 | S | 0.04 or less | 0.05 |" in text
    assert "| OP5 to OP1 | R | 1.69 | 2.41 |" in text


@pytest.mark.parametrize("swap, row, columns, edge", [
    (False, "| ss | OP1 | 760 | 800 |", "ss, R last, after OP1 | ss, S last, after OP5 |",
     "| 765 | - | misses | misses | lands |"),
    (True, "| ss | OP1 | 800 | 760 |", "ss, R last, after OP5 | ss, S last, after OP1 |",
     "| 765 | - | misses | lands | misses |"),
])
def test_the_window_puts_each_order_in_its_own_column(swap, row, columns, edge):
    text = latch_page(swap)
    assert "| corner | state before R=S=1 | R falls last (ps) | S falls last (ps) |" in text
    assert "| tt | OP1 | 680 | 855 |" in text and "| tt | OP5 | 790 | 715 |" in text
    assert row in text
    assert "| skew (ps) | tt, R last, after OP1 | tt, S last, after OP5 | " + columns in text
    assert edge in text
    assert "| 685 | misses | - | - | - |" in text


def test_the_window_names_the_states_written_before_r_s_1():
    text = latch_page()
    rows = re.findall(r"^\| (tt|ss) \| (OP\d) \|", text, re.M)
    assert rows == [(corner, state) for corner in ("tt", "ss") for state in ("OP1", "OP5", "OP3")]
    assert "R=S=1 holds for 15 ns before the release" in text


@pytest.mark.parametrize("drop, message", [
    (("window_ps",), "no key window_ps"),
    (("pulse_ns", "RS from OP5 to OP3"), "pulse_ns has no key 'RS from OP5 to OP3'"),
    (("corner",), "no key corner"),
    (("window_ps", "OP5", "S last"), "window_ps 'OP5' has no key 'S last'"),
    (("release_sweep", "OP3"), "release_sweep has no key 'OP3'"),
])
def test_a_json_without_a_key_stops(tmp_path, drop, message):
    found = latch_figures()["tt"]
    group = found
    for key in drop[:-1]:
        group = group[key]
    del group[drop[-1]]
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(found))
    with pytest.raises(Stop, match=re.escape(f"{path}: {message}")):
        latch.read_figures(path, "tt")


@pytest.mark.parametrize("key, value, message", [
    ("window_ps", "760", "window_ps 'OP1' 'R last' is not a number"),
    ("release_sweep", [[760.0, "lands"]], "release_sweep 'OP1' 'R last' is not a list of [skew, landed] pairs"),
])
def test_a_garbled_release_figure_stops(tmp_path, key, value, message):
    found = latch_figures()["tt"]
    found[key]["OP1"]["R last"] = value
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(found))
    with pytest.raises(Stop, match=re.escape(f"{path}: {message}")):
        latch.read_figures(path, "tt")


def test_a_garbled_json_stops(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text((CASES / "tt.json").read_text()[:200])
    with pytest.raises(Stop, match=re.escape(f"{path}: not JSON")):
        latch.read_figures(path, "tt")


def latch_build(tmp_path, monkeypatch):
    """build/ with the sample Liberty, char's figures and a stand-in netlist; no ngspice runs."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff")
    (tmp_path / "build/lib/trsd_1").mkdir(parents=True)
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells/trsd_1.cir", tmp_path / "cells")
    for corner in corners():
        (tmp_path / "build/lib" / f"{writer.name(corner)}.lib").write_text(latch_liberty(corner))
        (tmp_path / "build/lib/trsd_1" / f"{corner.name}.json").write_text(json.dumps(latch_figures()[corner.name]))
    (tmp_path / "build/extracted").mkdir()
    (tmp_path / "build/extracted/trsd_1.spice").write_text("* stand-in\n")
    monkeypatch.setattr(datasheet, "toggle_rate", lambda netlist, corner, folder: RATES[corner.name])
    monkeypatch.setattr(datasheet, "openloop_plot", lambda netlist, corner, target, folder: target)
    return argparse.Namespace(cells=["trsd_1"], corner="tt,ss", lib="build/lib", runs="build/datasheets/runs",
                              out="build/datasheets")


def latch_inputs(tmp_path):
    ours = {c.name: liberty.read(tmp_path / "build/lib" / f"{writer.name(c)}.lib") for c in corners()}
    kits = {c.name: liberty.parse(KIT, "kit.lib") for c in corners()}
    return ours, kits


def test_the_datasheet_writes_the_latch_page(tmp_path, monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's Liberty cannot be read")
    datasheet.run(latch_build(tmp_path, monkeypatch))
    text = (tmp_path / "build/datasheets/trsd_1.md").read_text()
    assert "| ss | OP1 | 760 | 800 |" in text
    assert "| 2 x sg13g2_dlhq_1 | 61.6896 |" in text


def test_the_latch_without_its_json_stops(tmp_path, monkeypatch):
    args = latch_build(tmp_path, monkeypatch)
    (tmp_path / "build/lib/trsd_1/ss.json").unlink()
    with pytest.raises(Stop, match=re.escape("build/lib/trsd_1/ss.json: no such file")):
        datasheet.latch_run(args, "trsd_1", corners(), *latch_inputs(tmp_path), tmp_path / "build/datasheets")


def test_a_liberty_without_the_latch_stops(tmp_path, monkeypatch):
    args = latch_build(tmp_path, monkeypatch)
    (tmp_path / "build/lib/inlaycell_ss_1p08V_125C.lib").write_text(writer.library(corners()[1], []))
    with pytest.raises(Stop, match="inlaycell_ss_1p08V_125C.lib: holds no cell trsd_1"):
        datasheet.latch_run(args, "trsd_1", corners(), *latch_inputs(tmp_path), tmp_path / "build/datasheets")


def test_the_toggle_bench_runs_on_the_extracted_latch(tmp_path):
    netlist = ROOT / "build/extracted/trsd_1.spice"
    assert netlist.is_file(), f"{netlist} is missing; make test extracts it first"
    bench = ROOT / "benches/toggle.sp"
    periods = re.search(r"compose periods values (.*)", bench.read_text()).group(1).split()
    rates = {round(1e3 / float(period.rstrip("n")), 6) for period in periods}
    rate = datasheet.toggle_rate(netlist, corners()[0], tmp_path, bench)
    assert round(rate, 6) in rates
    assert (tmp_path / "toggle.cir").read_text().splitlines()[0] == bench.read_text().splitlines()[0]
