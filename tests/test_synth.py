import itertools
import json
import math
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from inlaycell import route, synth
from inlaycell.draw import ring
from inlaycell.draw.canvas import Canvas, Rect
from inlaycell.errors import Stop

ROOT = Path(__file__).resolve().parents[1]
ACTIV, GATPOLY, PSD, NWELL, METAL1 = (1, 0), (5, 0), (14, 0), (31, 0), (8, 0)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    cells = [str(ROOT / "cells" / f"{name}.cir") for name in ("invgr_1", "a21oigr_1", "tapgr", "fillgr_1")]
    synth.run(SimpleNamespace(netlists=cells, rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(out)))
    return out


def shapes(gds, layer):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def area(polygons):
    return sum(p.area() for p in polygons)


@pytest.mark.parametrize("name, sites", [("invgr_1", 4), ("a21oigr_1", 6), ("tapgr", 1), ("fillgr_1", 1)])
def test_width_in_sites(built, name, sites):
    lef = (built / "lef" / f"{name}.lef").read_text()
    assert f"SIZE {sites * 0.48:.3f} BY 5.040 ;" in lef


def test_inverter_pins(built):
    lef = (built / "lef" / "invgr_1.lef").read_text()
    assert [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN")] == ["A", "Y", "VDD", "VSS"]
    assert "SITE ring12 ;" in lef and "CLASS CORE ;" in lef


def lef_rects(lef, section):
    """Rectangles of one PIN or of OBS, by layer."""
    found, inside, layer = {}, False, None
    for line in lef.splitlines():
        words = line.split()
        if line.startswith("  PIN") or line.startswith("  OBS"):
            inside = words[-1] == section if section != "OBS" else words[0] == "OBS"
        elif inside and words[:1] == ["LAYER"]:
            layer = words[1]
        elif inside and words[:1] == ["RECT"]:
            found.setdefault(layer, []).append(tuple(float(w) for w in words[1:5]))
        elif inside and line.startswith("  END"):
            inside = False
    return found


def contains(rect, x0, y0, x1, y1):
    return rect[0] <= x0 + 1e-9 and rect[1] <= y0 + 1e-9 and x1 <= rect[2] + 1e-9 and y1 <= rect[3] + 1e-9


def patches(x, y):
    """The block's least Metal2 at a via at (x, y): its 0.20 x 0.29 landing grown to M2.d 0.144 um2, 0.72 um
    along the track (both ways, up or down) or 0.50 um across it (both ways, right or left)."""
    for low in (y - 0.36, y - 0.145, y + 0.145 - 0.72):
        yield (x - 0.1, low, x + 0.1, low + 0.72)
    for left in (x - 0.25, x - 0.1, x + 0.1 - 0.5):
        yield (left, y - 0.145, left + 0.5, y + 0.145)


def clear(patch, obstructions):
    return all(o[2] <= patch[0] - 0.21 + 1e-9 or o[0] >= patch[2] + 0.21 - 1e-9 or
               o[3] <= patch[1] - 0.21 + 1e-9 or o[1] >= patch[3] + 0.21 - 1e-9 for o in obstructions)


@pytest.mark.parametrize("name, pins", [("invgr_1", ["A", "Y"]), ("a21oigr_1", ["A1", "A2", "B1", "Y"])])
def test_every_pin_has_a_via_on_a_metal2_track(built, name, pins):
    """A Via1 with its V1.c/V1.c1 landing (0.21 x 0.29) fits in one pin rectangle at x = 0.24 + 0.48 k, and
    the block's least Metal2 there keeps M2.b 0.21 from every Metal2 of OBS."""
    lef = (built / "lef" / f"{name}.lef").read_text()
    obstructions = lef_rects(lef, "OBS").get("Metal2", [])
    for pin in pins:
        spots = []
        for rect in lef_rects(lef, pin)["Metal1"]:
            for k in range(12):
                x = 0.24 + 0.48 * k
                for y in (rect[1] + 0.145, rect[3] - 0.145):
                    if contains(rect, x - 0.105, y - 0.145, x + 0.105, y + 0.145):
                        spots.append((x, y))
        room = [spot for spot in spots if any(clear(patch, obstructions) for patch in patches(*spot))]
        assert room, f"{name}/{pin} has no Via1 spot on a Metal2 track with room for the block's Metal2"


@pytest.mark.parametrize("name, pin, kind, area", [
    ("a21oigr_1", "A1", "ANTENNAGATEAREA", 0.2418),   # (0.74 + 1.12) x 0.13
    ("a21oigr_1", "Y", "ANTENNADIFFAREA", 0.662),     # 0.74 x (0.51 - 0.13) + 1.12 x (0.15 + 0.255 - 0.065)
    ("invgr_1", "Y", "ANTENNADIFFAREA", 0.6324),      # (0.74 + 1.12) x 0.34
])
def test_antenna_areas(built, name, pin, kind, area):
    """Each figure is worked out from the rule pitches in its comment, and equals the kit's LEF of
    sg13g2_a21oi_1 and sg13g2_inv_1."""
    lef = (built / "lef" / f"{name}.lef").read_text()
    section = lef.split(f"  PIN {pin}\n")[1].split(f"  END {pin}\n")[0]
    values = [float(line.split()[1]) for line in section.splitlines() if line.split()[:1] == [kind]]
    assert values == [pytest.approx(area)]


def test_a21oi_report(built):
    report = json.loads((built / "synth" / "a21oigr_1.json").read_text())
    assert report["placement"]["search"] == "exhaustive" and report["placement"]["misaligned"] == 0
    assert report["placement"]["tried"] <= report["placement"]["cap"]
    assert report["route"]["extra_sites"] == 0
    assert 1 <= report["route"]["passes"] <= report["route"]["pass_cap"] == route.PASSES
    assert len(report["route"]["conflicts"]) == report["route"]["passes"] - 1


def test_a_cell_that_does_not_route_leaves_nothing(tmp_path, monkeypatch):
    def refuse(cell, *args):
        raise route.RouteFailed(cell, ["Y", "A"], "still in conflict after 30 passes")
    out = tmp_path / "out"
    for folder, suffix in (("gds", "gds"), ("lef", "lef"), ("synth", "json")):
        (out / folder).mkdir(parents=True)
        (out / folder / f"invgr_1.{suffix}").write_text("from an earlier run")
    monkeypatch.setattr(route, "route", refuse)
    with pytest.raises(Stop, match=r"^invgr_1: nets A, Y do not fit \(still in conflict after 30 passes\)$"):
        synth.run(SimpleNamespace(netlists=[str(ROOT / "cells/invgr_1.cir")], rules=str(ROOT / "tests/cases/rules.json"),
                                  template="ring12", out=str(out)))
    assert not list(out.glob("*/invgr_1.*"))


def test_narrow_device_stops_and_leaves_nothing(tmp_path):
    """A 0.15 um NMOS cannot hold a Cont at its source and drain, so synth stops before placement (DR27)."""
    out = tmp_path / "out"
    for folder, suffix in (("gds", "gds"), ("lef", "lef"), ("synth", "json")):
        (out / folder).mkdir(parents=True)
        (out / folder / f"narrow_device.{suffix}").write_text("from an earlier run")
    with pytest.raises(Stop, match=r"^narrow_device: XN0 is 0.15 um wide, narrower than Cnt.a \+ 2 x Cnt.c = 0.30 um"):
        synth.run(SimpleNamespace(netlists=[str(ROOT / "tests/cases/netlists/narrow_device.cir")],
                                  rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(out)))
    assert not list(out.glob("*/narrow_device.*"))


def test_device_at_the_least_width_draws(tmp_path):
    cir = tmp_path / "thin.cir"
    cir.write_text(".subckt thin A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                   "XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1\nXP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\n.ends\n")
    synth.run(SimpleNamespace(netlists=[str(cir)], rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(tmp_path)))
    assert (tmp_path / "gds" / "thin.gds").is_file()


def test_narrow_stack_node_holds_its_area(tmp_path):
    """A 0.5 um NMOS leaves the stack node n1 one Cont, a 0.16 x 0.26 bar: it is run on to M1.d 0.09 um2."""
    synth.run(SimpleNamespace(netlists=[str(ROOT / "tests/cases/netlists/nand2_narrow.cir")],
                              rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(tmp_path)))
    metal = gdstk.boolean(shapes(tmp_path / "gds" / "nand2_narrow.gds", METAL1), [], "or")
    assert min(p.area() for p in metal) >= 0.09 - 1e-9


def test_odd_widths_keep_cont_on_the_grid(tmp_path):
    """w = 0.385, 0.745 and 1.155 um leave an odd number of 0.005 um steps around their Cont columns."""
    synth.run(SimpleNamespace(netlists=[str(ROOT / "tests/cases/netlists/odd_widths.cir")],
                              rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(tmp_path)))
    conts = shapes(tmp_path / "gds" / "odd_widths.gds", (6, 0))
    edges = [v for p in conts for point in p.points for v in point]
    assert all(abs(v / 0.005 - round(v / 0.005)) < 1e-6 for v in edges)


def test_tie_classes(built):
    assert "CLASS CORE WELLTAP ;" in (built / "lef" / "tapgr.lef").read_text()
    assert "CLASS CORE SPACER ;" in (built / "lef" / "fillgr_1.lef").read_text()


def rings(gds):
    """(ptap ring, ntap ring, NMOS Activ, PMOS Activ). Tie Activ is Activ that no GatPoly crosses."""
    activ, poly, nwell = shapes(gds, ACTIV), shapes(gds, GATPOLY), shapes(gds, NWELL)
    devices = [a for a in activ if gdstk.boolean(a, poly, "and")]
    ties = gdstk.boolean([a for a in activ if a not in devices], [], "or")
    in_well = [t for t in ties if gdstk.boolean(t, nwell, "and")]
    return ([t for t in ties if t not in in_well], in_well,
            [d for d in devices if not gdstk.boolean(d, nwell, "and")], [d for d in devices if gdstk.boolean(d, nwell, "and")])


def closes(ring, device):
    """True where the ring leaves the device in a hole (DR1).

    The hole is the part of the ring's box outside the ring that holds the device, and it must touch
    no side of that box.
    """
    (x0, y0), (x1, y1) = ring.bounding_box()
    holes = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not")
    (cx0, cy0), (cx1, cy1) = device.bounding_box()
    inside = [h for h in holes if h.contain((cx0 + cx1) / 2, (cy0 + cy1) / 2)]
    if len(inside) != 1:
        return False
    (hx0, hy0), (hx1, hy1) = inside[0].bounding_box()
    return x0 < hx0 and hx1 < x1 and y0 < hy0 and hy1 < y1


def test_rings_close_with_one_implant(built):
    gds = built / "gds" / "invgr_1.gds"
    ptap, ntap, nmos, pmos = rings(gds)
    assert len(ptap) == 1 and len(ntap) == 1 and len(nmos) == 1 and len(pmos) == 1
    psd = shapes(gds, PSD)
    assert area(gdstk.boolean(ptap, psd, "not")) == pytest.approx(0, abs=1e-9), "ptap Activ outside pSD"
    assert area(gdstk.boolean(ntap, psd, "and")) == pytest.approx(0, abs=1e-9), "ntap Activ under pSD"
    assert area(gdstk.boolean(nmos, psd, "and")) == pytest.approx(0, abs=1e-9), "NMOS under pSD"
    assert area(gdstk.boolean(pmos, psd, "not")) == pytest.approx(0, abs=1e-9), "PMOS outside pSD"
    assert closes(ptap[0], nmos[0]) and closes(ntap[0], pmos[0])


def test_open_ring_is_seen():
    """A U of Activ does not close around the device in it, and an O does."""
    u = gdstk.boolean(gdstk.rectangle((0, 0), (3, 3)), gdstk.rectangle((0.5, 0.5), (2.5, 3)), "not")[0]
    assert not closes(u, gdstk.rectangle((1, 1), (2, 2)))
    o = gdstk.boolean(gdstk.rectangle((0, 0), (3, 3)), gdstk.rectangle((0.5, 0.5), (2.5, 2.5)), "not")[0]
    assert closes(o, gdstk.rectangle((1, 1), (2, 2)))


def test_tie_cells_are_solid_columns(built):
    for name in ("tapgr", "fillgr_1"):
        ptap, ntap, nmos, pmos = rings(built / "gds" / f"{name}.gds")
        assert (len(ptap), len(ntap), nmos, pmos) == (1, 1, [], [])
        (x0, _), (x1, _) = ptap[0].bounding_box()
        assert (x0, x1) == pytest.approx((0, 0.48))


def test_rail_strip_contacts_on_site_centres(built):
    """Every Cont of the shared strips lies at x = 0.24 + 0.48 k, so the Cont of flipped rows coincide (DR12)."""
    cell = gdstk.read_gds(str(built / "gds" / "invgr_1.gds")).top_level()[0]
    conts = [p for p in cell.polygons if (p.layer, p.datatype) == (6, 0)]
    on_rails = [p for p in conts if abs(p.bounding_box()[0][1] + 0.08) < 1e-6 or abs(p.bounding_box()[0][1] - 4.96) < 1e-6]
    xs = sorted(round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 4) for p in on_rails)
    assert xs == [0.24, 0.24, 0.72, 0.72, 1.2, 1.2, 1.68, 1.68]


def test_too_wide_nmos_stops(tmp_path):
    cir = tmp_path / "wide.cir"
    cir.write_text(".subckt wide A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.9u l=0.13u\n"
                   "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n")
    with pytest.raises(Stop, match="does not fit the band"):
        synth.run(SimpleNamespace(netlists=[str(cir)], rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(tmp_path)))


def test_deviceless_cell_needs_a_class(tmp_path):
    cir = tmp_path / "bare.cir"
    cir.write_text(".subckt bare VDD VSS\n.ends\n")
    with pytest.raises(Stop, match="WELLTAP or CORE SPACER"):
        synth.run(SimpleNamespace(netlists=[str(cir)], rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(tmp_path)))


# INNER STRIP CONT (DR8)

@pytest.mark.parametrize("sites, run", [(4, 3.68), (11, 5.36), (12, 5.60)])
def test_longest_tie_run(ring12, sites, run):
    """invgr_1 at 4 sites runs 0.24 to the side, 5.04 - 2.56 across the ntap band and 0.96 to mid-cell.

    That is 3.68 um in all. With the rail strips' Cont alone, 11 sites run 5.36 um and 12 sites 5.60 um,
    past strips.tie_run 5.5.
    """
    assert ring.longest_tie_run(ring12, sites * 0.48) == pytest.approx(run)


@pytest.mark.parametrize("sites", range(1, 12))
def test_under_twelve_sites_no_inner_contacts(ring12, kit_rules, sites):
    assert ring.inner_contacts(ring12, kit_rules, sites * 0.48) == []


def test_built_cells_have_no_inner_contacts(built):
    for name in ("invgr_1", "a21oigr_1", "tapgr", "fillgr_1"):
        conts = shapes(built / "gds" / f"{name}.gds", (6, 0))
        assert not [p for p in conts if p.bounding_box()[0][1] == pytest.approx(1.85)
                    or p.bounding_box()[0][1] == pytest.approx(2.63)]


def pair_layouts(sites, count):
    """Cont x of every layout of count pairs centred on site centres, 0.34 um apart, two sites or more apart."""
    for centres in itertools.combinations(range(1, sites - 1), count):
        if all(b - a >= 2 for a, b in zip(centres, centres[1:])):
            yield [x for k in centres for x in (0.24 + 0.48 * k - 0.17, 0.24 + 0.48 * k + 0.17)]


@pytest.mark.parametrize("sites", range(12, 61))
def test_inner_contacts_keep_the_tie_run(ring12, kit_rules, sites):
    """Pairs of Cnt.a 0.16 with Cnt.b 0.18 between them, centred on site centres, and one pair fewer does not do."""
    width = sites * 0.48
    xs = ring.inner_contacts(ring12, kit_rules, width)
    assert xs and ring.longest_tie_run(ring12, width, xs) <= 5.5 + 1e-9
    assert all(abs(x / 0.005 - round(x / 0.005)) < 1e-6 for x in xs)
    for left, right in zip(xs[::2], xs[1::2]):
        assert right - left == pytest.approx(0.34)
        assert ((left + right) / 2 - 0.24) / 0.48 == pytest.approx(round(((left + right) / 2 - 0.24) / 0.48))
    fewer = len(xs) // 2 - 1
    assert all(ring.longest_tie_run(ring12, width, other) > 5.5 + 1e-9 for other in pair_layouts(sites, fewer))


@pytest.mark.parametrize("sites, xs, run", [
    (12, [2.95, 3.29], 2.91),                       # (2.95 + 2.72 + 0.15) / 2, from the left side
    (20, [4.87, 5.21], 3.87),                       # (4.87 + 2.72 + 0.15) / 2
    (46, [6.31, 6.65, 15.43, 15.77], 4.59),         # (6.31 + 2.72 + 0.15) / 2
])
def test_inner_contacts_at_12_20_and_46_sites(ring12, kit_rules, sites, xs, run):
    assert ring.inner_contacts(ring12, kit_rules, sites * 0.48) == pytest.approx(xs)
    assert ring.longest_tie_run(ring12, sites * 0.48, xs) == pytest.approx(run)


def test_one_grid_step_past_the_tie_run_is_over(ring12):
    """At 46 sites, inner Cont 10.70 um apart run 10.70 / 2 + 0.15 = 5.50 um; 10.705 um apart is over."""
    width = 46 * 0.48
    assert ring.longest_tie_run(ring12, width, [6.31, 6.65, 17.35, 17.69]) == pytest.approx(5.5)
    assert ring.longest_tie_run(ring12, width, [6.31, 6.65, 17.355, 17.695]) > 5.5 + 1e-9


def test_tie_run_one_step_below_the_layout_moves_it(ring12, kit_rules):
    """The 46-site layout needs 4.59 um. With strips.tie_run at 4.585 it is over, and another is chosen."""
    ring12["strips"]["tie_run"] = 4.585
    width = 46 * 0.48
    assert ring.longest_tie_run(ring12, width, [6.31, 6.65, 15.43, 15.77]) > 4.585 + 1e-9
    xs = ring.inner_contacts(ring12, kit_rules, width)
    assert ring.longest_tie_run(ring12, width, xs) <= 4.585 + 1e-9


def test_inner_contacts_keep_clear_of_metal1(ring12, kit_rules):
    """A gate pad's Metal1 (1.43 to 1.69) under the 20-site pair moves it; the island keeps M1.b 0.18 from it."""
    width = 20 * 0.48
    pad = Rect("Metal1", 4.80, 1.43, 4.96, 1.69, "A")
    xs = ring.inner_contacts(ring12, kit_rules, width, [pad])
    assert xs != [4.87, 5.21] and ring.longest_tie_run(ring12, width, xs) <= 5.5 + 1e-9
    for left, right in zip(xs[::2], xs[1::2]):
        x0, x1 = ring.island(kit_rules, left, right)
        dx = max(pad.x0 - x1, x0 - pad.x1, 0)
        assert math.hypot(dx, 1.85 - pad.y1) >= 0.18 - 1e-9


def test_inner_contacts_with_no_room_stop(ring12, kit_rules):
    # gate pad Metal1 every 0.50 um across the cell
    pads = [Rect("Metal1", x / 100, 1.43, x / 100 + 0.16, 1.69, "A") for x in range(0, 940, 50)]
    with pytest.raises(Stop, match=r"strips.tie_run 5.5 \(LU.d, LU.d1\) with their Metal1 M1.b"):
        ring.inner_contacts(ring12, kit_rules, 20 * 0.48, pads)


def test_tie_run_past_the_template_stops(ring12, kit_rules):
    """12 sites, past 5.5 um with the rail strips' Cont alone, now draw. A template whose ntap side column
    alone, 0.24 + 5.04 - 2.56 = 2.72 um, runs one step past strips.tie_run stops."""
    for sites in (11, 12, 46):
        ring.draw_rings(Canvas("rings", kit_rules.grid), ring12, kit_rules, sites * 0.48)
    ring12["strips"]["tie_run"] = 2.72
    ring.draw_rings(Canvas("wide", kit_rules.grid), ring12, kit_rules, 46 * 0.48)
    ring12["strips"]["tie_run"] = 2.715
    with pytest.raises(Stop, match=r"^wide: a side column runs 2.72 um .* past strips.tie_run 2.715 \(LU.d, LU.d1\)"):
        ring.draw_rings(Canvas("wide", kit_rules.grid), ring12, kit_rules, 46 * 0.48)


def test_wide_cell_draws_inner_contacts(tmp_path):
    """parallel_long is 12 sites wide. Its islands, 0.60 x 0.16 um or 0.096 um2 against M1.d 0.09, go under
    OBS and not into the supply pins."""
    synth.run(SimpleNamespace(netlists=[str(ROOT / "tests/cases/netlists/parallel_long.cir")],
                              rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(tmp_path)))
    conts = [p.bounding_box() for p in shapes(tmp_path / "gds" / "parallel_long.gds", (6, 0))]
    inner = [box for box in conts if box[0][1] == pytest.approx(1.85) or box[0][1] == pytest.approx(2.63)]
    assert len(inner) == 4
    lef = (tmp_path / "lef" / "parallel_long.lef").read_text()
    islands = [rect for rect in lef_rects(lef, "OBS")["Metal1"] if rect[1] in (1.85, 2.63)]
    assert len(islands) == 2 and all((x1 - x0) * (y1 - y0) >= 0.09 - 1e-9 for x0, y0, x1, y1 in islands)
    for pin in ("VDD", "VSS"):
        assert all(rect[1] not in (1.85, 2.63) for rect in lef_rects(lef, pin)["Metal1"])


def test_latch_rows_routes(tmp_path):
    """DR18: the plan's latch graph, whose nets block each other in turn, settles within the passes."""
    synth.run(SimpleNamespace(netlists=[str(ROOT / "tests/cases/netlists/latch_rows.cir")],
                              rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(tmp_path)))
    report = json.loads((tmp_path / "synth" / "latch_rows.json").read_text())
    assert report["route"]["passes"] <= route.PASSES
    assert (tmp_path / "gds" / "latch_rows.gds").is_file()


def test_trsd_1_draws_within_the_caps(tmp_path):
    """DR9 and DR32: the placer goes greedy past its cap and the router settles within its passes."""
    synth.run(SimpleNamespace(netlists=[str(ROOT / "cells/trsd_1.cir")], rules=str(ROOT / "tests/cases/rules.json"),
                              template="ring12", out=str(tmp_path)))
    report = json.loads((tmp_path / "synth" / "trsd_1.json").read_text())
    assert report["placement"]["cap_reached"] and report["placement"]["search"] == "greedy"
    assert report["route"]["passes"] <= report["route"]["pass_cap"]
    assert report["sites"] >= 12


@pytest.mark.xfail(reason="listed miss (DR35): gate pads every 0.5 um across both rows leave no place for an "
                          "inner-strip Cont pair whose Metal1 keeps M1.b from them, so synth stops", strict=True)
def test_dense_wide_cell_draws(tmp_path):
    synth.run(SimpleNamespace(netlists=[str(ROOT / "tests/cases/netlists/dense_wide.cir")],
                              rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(tmp_path)))
    assert (tmp_path / "gds" / "dense_wide.gds").is_file()
