from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from inlaycell import synth
from inlaycell.errors import Stop

ROOT = Path(__file__).resolve().parents[1]
ACTIV, GATPOLY, PSD, NWELL, METAL1 = (1, 0), (5, 0), (14, 0), (31, 0), (8, 0)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    cells = [str(ROOT / "cells" / f"{name}.cir") for name in ("invgr_1", "tapgr", "fillgr_1")]
    synth.run(SimpleNamespace(netlists=cells, rules=str(ROOT / "tests/cases/rules.json"), template="ring12", out=str(out)))
    return out


def shapes(gds, layer):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def area(polygons):
    return sum(p.area() for p in polygons)


@pytest.mark.parametrize("name, sites", [("invgr_1", 4), ("tapgr", 1), ("fillgr_1", 1)])
def test_width_in_sites(built, name, sites):
    lef = (built / "lef" / f"{name}.lef").read_text()
    assert f"SIZE {sites * 0.48:.3f} BY 5.040 ;" in lef


def test_inverter_pins(built):
    lef = (built / "lef" / "invgr_1.lef").read_text()
    assert [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN")] == ["A", "Y", "VDD", "VSS"]
    assert "SITE ring12 ;" in lef and "CLASS CORE ;" in lef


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
