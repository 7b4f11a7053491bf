import argparse
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from inlaycell import datasheet, liberty, spice, views
from inlaycell.char import decks, tables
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
