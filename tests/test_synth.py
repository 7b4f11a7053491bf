import json
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from inlaycell import route, synth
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


def test_a_cell_that_does_not_route_leaves_nothing(tmp_path, monkeypatch):
    def refuse(cell, *args):
        raise route.RouteFailed(cell, "Y", "no room")
    out = tmp_path / "out"
    for folder, suffix in (("gds", "gds"), ("lef", "lef"), ("synth", "json")):
        (out / folder).mkdir(parents=True)
        (out / folder / f"invgr_1.{suffix}").write_text("from an earlier run")
    monkeypatch.setattr(route, "route", refuse)
    with pytest.raises(Stop, match="^invgr_1: net Y does not fit"):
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


def test_longest_tie_run(ring12):
    """invgr_1 at 4 sites runs 0.24 to the side, 5.04 - 2.56 across the ntap band and 0.96 to mid-cell.

    That is 3.68 um in all (DR8).
    """
    from inlaycell.draw import ring
    assert ring.longest_tie_run(ring12, 1.92) == pytest.approx(3.68)


def test_tie_run_past_the_template_stops(ring12, kit_rules):
    """At 12 sites the run is 0.24 + 2.48 + 2.88 = 5.60, past strips.tie_run 5.5.

    At 11 sites it is 5.36 and still draws.
    """
    from inlaycell.draw import ring
    from inlaycell.draw.canvas import Canvas
    ring.draw_rings(Canvas("eleven", kit_rules.grid), ring12, kit_rules, 11 * 0.48)
    with pytest.raises(Stop, match="past strips.tie_run"):
        ring.draw_rings(Canvas("twelve", kit_rules.grid), ring12, kit_rules, 12 * 0.48)
