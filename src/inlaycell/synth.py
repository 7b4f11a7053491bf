import json
import re
from pathlib import Path

from inlaycell import kit, netlist, rules, template
from inlaycell.draw import mos, ring
from inlaycell.draw.canvas import Canvas
from inlaycell.errors import Stop
from inlaycell.write import gds, lef

TIE_CLASSES = {"CORE WELLTAP": "tap", "CORE SPACER": "fill"}


def run(args):
    r = rules.load(args.rules)
    t = template.load(args.template, r)
    layers = kit.layers()
    out = Path(args.out)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{t['name']}_site.lef").write_text(lef.site(t))
    for path in args.netlists:
        cell = netlist.read(path)
        drawn = draw(cell, lef_class(path), t, r)
        gds.write(drawn["canvas"], layers, out / "gds" / f"{cell.name}.gds")
        (out / "lef" / f"{cell.name}.lef").write_text(
            lef.macro(cell.name, drawn["canvas"], drawn["width"], t, drawn["class"], drawn["pins"]))
        report = {key: value for key, value in drawn.items() if key not in ("canvas", "pins")}
        (out / "synth").mkdir(parents=True, exist_ok=True)
        (out / "synth" / f"{cell.name}.json").write_text(json.dumps(report, indent=1) + "\n")
        print(f"synth {cell.name}: {report['sites']} sites, {report['width']:.2f} x {t['height']:.2f} um")


def lef_class(path):
    """The LEF CLASS that a *.CLASS line of the netlist gives, or CORE where it has none."""
    found = re.search(r"^\*\.CLASS\s+(.+?)\s*$", Path(path).read_text(), re.M | re.I)
    return " ".join(found.group(1).upper().split()) if found else "CORE"


def draw(cell, cls, t, r):
    if not cell.devices:
        if cls not in TIE_CLASSES:
            raise Stop(f"{cell.name}: a cell with no devices must be *.CLASS CORE WELLTAP or CORE SPACER")
        return draw_tie(cell, TIE_CLASSES[cls], cls, t, r)
    return draw_inverter(cell, cls, t, r)


def draw_tie(cell, kind, cls, t, r):
    sites = t["tie"][f"{kind}_sites"]
    width = sites * t["site_width"]
    canvas = Canvas(cell.name, r.grid)
    ring.draw_tie_columns(canvas, t, r, width, strapped=(kind == "tap"))
    ring.strap_contacts(canvas, t, r, width)
    ring.draw_rails(canvas, t, width)
    return finish(canvas, t, width, cls, {})


def draw_inverter(cell, cls, t, r):
    """One NMOS and one PMOS on one input, the output on a pin track and the input on the track left of it."""
    nmos = [d for d in cell.devices if d.kind == "nmos"]
    pmos = [d for d in cell.devices if d.kind == "pmos"]
    if len(nmos) != 1 or len(pmos) != 1 or len(cell.devices) != 2:
        raise Stop(f"{cell.name}: only one NMOS and one PMOS on one input are drawn yet")
    n, p = nmos[0], pmos[0]
    if n.terminals["g"] != p.terminals["g"] or n.l_um != p.l_um:
        raise Stop(f"{cell.name}: the NMOS and PMOS must share their gate and length")
    rails = {n.terminals["s"], p.terminals["s"]}
    if rails != {"VSS", "VDD"} or n.terminals["d"] != p.terminals["d"]:
        raise Stop(f"{cell.name}: the devices must have their sources on VSS and VDD and share a drain")
    gate, out, length = n.terminals["g"], n.terminals["d"], n.l_um
    site, x0 = t["site_width"], t["pin_track_x0"]
    for sites in range(2, 12):
        width = sites * site
        for track in range(sites - 1):
            pad_x, drain_x = x0 + track * site, x0 + (track + 1) * site
            gate_x = drain_x - mos.sd_offset(r, length)
            if fits(t, r, width, gate_x, pad_x, length):
                return draw_pair(cell, cls, t, r, width, gate_x, pad_x, (n, p), (gate, out))
    raise Stop(f"{cell.name}: no width up to 11 sites fits")


def fits(t, r, width, gate_x, pad_x, length):
    """True where the devices keep clear of both rings, their implants and the cell's sides."""
    side, psd = t["strips"]["side"], t["nmos"]["psd_side"]
    off = mos.sd_offset(r, length)
    reach = r["Cnt.a"] / 2 + r["Cnt.c"]
    activ = (gate_x - off - reach, gate_x + off + reach)
    gate = (gate_x - length / 2, gate_x + length / 2)
    pad = pad_x - r["Cnt.a"] / 2 - r["Cnt.d"]
    pmos_psd = side + r["pSD.d1"]
    need = [
        activ[0] - side - r["Act.b"], width - side - activ[1] - r["Act.b"],
        activ[0] - psd - r["pSD.d"], width - psd - activ[1] - r["pSD.d"],
        gate[0] - psd - r["pSD.j"], width - psd - gate[1] - r["pSD.j"],
        activ[0] - pmos_psd - r["pSD.c"], width - pmos_psd - activ[1] - r["pSD.c"],
        gate[0] - pmos_psd - r["pSD.i"], width - pmos_psd - gate[1] - r["pSD.i"],
        pad - side - r["Gat.d"],
        pad_x - t["pin_width"] / 2 - r["M1.b"] / 2,
        width - (gate_x + off + t["pin_width"] / 2) - r["M1.b"] / 2,
    ]
    return min(need) >= -1e-9


def draw_pair(cell, cls, t, r, width, gate_x, pad_x, devices, nets):
    n, p = devices
    gate, out = nets
    canvas = Canvas(cell.name, r.grid)
    ring.draw_rings(canvas, t, r, width)
    ring.strap_contacts(canvas, t, r, width)
    ring.draw_rails(canvas, t, width)
    placed = {d.kind: mos.draw(canvas, t, r, d.kind, d.w_um, d.l_um, gate_x, pad_x,
                               (d.terminals["s"], gate, out)) for d in (n, p)}
    pn, pp = placed["nmos"], placed["pmos"]

    # PMOS pSD, held pSD.d1 off the ntap ring (DR1)
    side = t["strips"]["side"]
    inner_top = t["pmos"]["ring_bottom"] + t["strips"]["inner"]
    canvas.rect("pSD", side + r["pSD.d1"], inner_top + r["pSD.d1"], width - side - r["pSD.d1"],
                t["pmos"]["activ_top"] + r["pSD.i"])

    # Metal1 wiring and pins
    half, grow, wide = r["Cnt.a"] / 2, r["M1.c1"], t["pin_width"] / 2
    xs = pn.sd_x[0]
    canvas.rect("Metal1", xs - half, 0, xs + half, pn.sd_conts[-1] + half + grow, "VSS")
    canvas.rect("Metal1", xs - half, pp.sd_conts[0] - half - grow, xs + half, t["height"], "VDD")
    a = canvas.rect("Metal1", pad_x - wide, pn.pad_cont[0] - grow, pad_x + wide, pp.pad_cont[1] + grow, gate)
    xd = pn.sd_x[1]
    y = canvas.rect("Metal1", xd - wide, pn.sd_conts[0] - half - grow, xd + wide, pp.sd_conts[-1] + half + grow, out)
    return finish(canvas, t, width, cls, {gate: ("INPUT", "SIGNAL", [a]), out: ("OUTPUT", "SIGNAL", [y])})


def finish(canvas, t, width, cls, pins):
    """The drawn cell, with the rails as pins, pin shapes and labels on Metal1, and the cell boundary."""
    pins = dict(pins)
    pins.setdefault("VDD", ("INOUT", "POWER", canvas.of("Metal1", "VDD")))
    pins.setdefault("VSS", ("INOUT", "GROUND", canvas.of("Metal1", "VSS")))
    for name, (_, _, rects) in pins.items():
        for shape in rects:
            canvas.rect("Metal1.pin", shape.x0, shape.y0, shape.x1, shape.y1, name)
        first = rects[0]
        canvas.label(name, _mid(first.x0, first.x1, canvas), _mid(first.y0, first.y1, canvas))
    canvas.rect("prBoundary.boundary", 0, 0, width, t["height"])
    return {"canvas": canvas, "pins": pins, "width": width, "sites": round(width / t["site_width"]),
            "class": cls, "template": t["name"]}


def _mid(a, b, canvas):
    return round((a + b) / 2 / canvas.grid) * canvas.grid
