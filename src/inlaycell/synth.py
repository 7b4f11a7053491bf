import dataclasses
import json
import math
import re
import time
from pathlib import Path

from inlaycell import kit, netlist, place, route, rules, template
from inlaycell.draw import ring, row
from inlaycell.draw.canvas import Canvas, nearest
from inlaycell.errors import Stop
from inlaycell.write import gds, lef

TIE_CLASSES = {"CORE WELLTAP": "tap", "CORE SPACER": "fill"}
EXTRA_SITES = 4       # sites added, one at a time and spread between the chains, to a cell that does not route


def run(args):
    r = rules.load(args.rules)
    t = template.load(args.template, r)
    layers = kit.layers()
    out = Path(args.out)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{t['name']}_site.lef").write_text(lef.site(t))
    for path in args.netlists:
        cell = netlist.read(path)
        start = time.perf_counter()
        try:
            drawn = draw(cell, lef_class(path), t, r)
        except Stop:
            remove_views(out, cell.name)
            raise
        seconds = time.perf_counter() - start
        gds.write(drawn["canvas"], layers, out / "gds" / f"{cell.name}.gds")
        (out / "lef" / f"{cell.name}.lef").write_text(
            lef.macro(cell.name, drawn["canvas"], drawn["width"], t, drawn["class"], drawn["pins"],
                      drawn.get("antenna")))
        report = {key: value for key, value in drawn.items() if key not in ("canvas", "pins", "antenna")}
        (out / "synth").mkdir(parents=True, exist_ok=True)
        (out / "synth" / f"{cell.name}.json").write_text(json.dumps(report, indent=1) + "\n")
        print(f"synth {cell.name}: {report['width']:.2f} x {t['height']:.2f} um ({report['sites']} x "
              f"{t['site_width']} um), {seconds:.2f} s")


def remove_views(out, name):
    """A cell that stops leaves no GDS, LEF or report, not even one from an earlier run."""
    for path in (out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef", out / "synth" / f"{name}.json"):
        path.unlink(missing_ok=True)


def lef_class(path):
    """The LEF CLASS that a *.CLASS line of the netlist gives, or CORE where it has none."""
    found = re.search(r"^\*\.CLASS\s+(.+?)\s*$", Path(path).read_text(), re.M | re.I)
    return " ".join(found.group(1).upper().split()) if found else "CORE"


def draw(cell, cls, t, r):
    if not cell.devices:
        if cls not in TIE_CLASSES:
            raise Stop(f"{cell.name}: a cell with no devices must be *.CLASS CORE WELLTAP or CORE SPACER")
        return draw_tie(cell, TIE_CLASSES[cls], cls, t, r)
    return draw_cell(cell, cls, t, r)


def draw_tie(cell, kind, cls, t, r):
    sites = t["tie"][f"{kind}_sites"]
    width = sites * t["site_width"]
    canvas = Canvas(cell.name, r.grid)
    ring.draw_tie_columns(canvas, t, r, width, strapped=(kind == "tap"))
    ring.strap_contacts(canvas, t, r, width)
    ring.draw_rails(canvas, t, width)
    return finish(canvas, t, width, cls, {})


def draw_cell(cell, cls, t, r):
    """Rows placed with shared diffusion, then routed.

    A cell that does not route is tried one site wider, with the added width spread between its chains.
    """
    found = place.place(cell, r)
    ports = {p for p in cell.ports if p not in netlist.SUPPLIES}
    check_supplies(cell, found.rows)
    site = t["site_width"]
    first = None
    failure = None
    for extra in range(EXTRA_SITES + 1):
        rows = spread(found.rows, extra * site, r.grid)
        shifts = {}
        for kind, other in (("nmos", "pmos"), ("pmos", "nmos")):
            leaving = row.exits(rows[kind], rows[other], ports, kind)
            shifts[kind] = row.pad_shifts(rows[kind], leaving, r)
        origin_least, right_least = clearances(rows, shifts, t, r)
        sites = math.ceil(round((origin_least + right_least) / site, 6))
        first = first or sites
        width = sites * site
        origin = nearest(origin_least + (width - origin_least - right_least) / 2, r.grid)
        try:
            drawn = draw_rows_and_route(cell, cls, t, r, width, origin, rows, shifts, ports)
        except route.RouteFailed as failed:
            failure = failed
            continue
        drawn["placement"] = found.report()
        drawn["route"]["extra_sites"] = sites - first
        drawn["antenna"] = antenna_areas(rows, ports, r)
        return drawn
    raise failure


def spread(rows, extra, grid):
    """The rows with extra um shared out between their chains, each chain moved in proportion to its x.

    Both rows take the same move at the same x, so gates that lined up still do.
    """
    if extra <= 0:
        return rows
    xs = [column.x for columns in rows.values() for column in columns]
    low, span = min(xs), max(xs) - min(xs)
    moved = {}
    for kind, columns in rows.items():
        shift = {}
        for column in columns:
            shift.setdefault(column.chain, nearest(extra * (column.x - low) / span, grid))
        moved[kind] = [dataclasses.replace(column, x=nearest(column.x + shift[column.chain], grid)) for column in columns]
    return moved


def antenna_areas(rows, ports, r):
    """Gate area (W x L) and S/D diffusion area of each pin, the latter from gate edge to gate edge or to the
    end of its Activ."""
    reach = r["Cnt.a"] / 2 + r["Cnt.c"]
    areas = {}
    for columns in rows.values():
        for k, column in enumerate(columns):
            gate, diffusion = areas.get(column.net, (0.0, 0.0))
            if column.kind == "gate":
                gate += column.width * column.length
            else:
                left, right = column.x - reach, column.x + reach
                if k > 0 and columns[k - 1].kind == "gate" and columns[k - 1].chain == column.chain:
                    left = columns[k - 1].x + columns[k - 1].length / 2
                if k + 1 < len(columns) and columns[k + 1].kind == "gate" and columns[k + 1].chain == column.chain:
                    right = columns[k + 1].x - columns[k + 1].length / 2
                diffusion += column.width * (right - left)
            areas[column.net] = (gate, diffusion)
    return {net: (round(gate, 6), round(diffusion, 6)) for net, (gate, diffusion) in areas.items() if net in ports}


def check_supplies(cell, rows):
    for kind, columns in rows.items():
        for column in columns:
            wrong = column.net in netlist.SUPPLIES and (column.kind == "gate" or column.net != row.RAIL[kind])
            if wrong:
                raise Stop(f"{cell.name}: {column.net} on a {kind} {column.kind} is not drawn yet")


def clearances(rows, shifts, t, r):
    """The least origin of the rows, and the least room right of them, that keep every rule at both sides."""
    side, psd = t["strips"]["side"], t["nmos"]["psd_side"]
    pmos_psd = side + r["pSD.d1"]
    need = {
        "nmos": {"activ": max(side + r["Act.b"], psd + r["pSD.d"]), "gate": psd + r["pSD.j"]},
        "pmos": {"activ": pmos_psd + r["pSD.c"], "gate": pmos_psd + r["pSD.i"]},
    }
    reach, half, cover = r["Cnt.a"] / 2 + r["Cnt.c"], row.pad_half(r), r["Cnt.a"] / 2
    edges = []
    for kind, columns in rows.items():
        for k, column in enumerate(columns):
            if column.kind == "sd":
                edges.append((column.x - reach, column.x + reach, need[kind]["activ"]))
                edges.append((column.x - cover, column.x + cover, r["M1.b"] / 2))
                continue
            pad_x = column.x + shifts[kind][k]
            edges.append((column.x - column.length / 2, column.x + column.length / 2, need[kind]["gate"]))
            edges.append((pad_x - half, pad_x + half, side + r["Gat.d"]))
            edges.append((pad_x - cover, pad_x + cover, r["M1.b"] / 2))
    origin = max(needed - left for left, _, needed in edges)
    right = max(right + needed for _, right, needed in edges)
    return origin, right


def draw_rows_and_route(cell, cls, t, r, width, origin, rows, shifts, ports):
    canvas = Canvas(cell.name, r.grid)
    ring.draw_rings(canvas, t, r, width)
    ring.strap_contacts(canvas, t, r, width)
    ring.draw_rails(canvas, t, width)
    bars, pads = {}, {}
    for kind in ("nmos", "pmos"):
        bars[kind], pads[kind] = row.draw(canvas, t, r, kind, rows[kind], origin, shifts[kind])

    # PMOS pSD, held pSD.d1 off the ntap ring (DR1)
    side = t["strips"]["side"]
    inner_top = t["pmos"]["ring_bottom"] + t["strips"]["inner"]
    canvas.rect("pSD", side + r["pSD.d1"], inner_top + r["pSD.d1"], width - side - r["pSD.d1"],
                t["pmos"]["activ_top"] + r["pSD.i"])
    islands = {id(shape) for shape in ring.draw_inner_contacts(canvas, t, r, width)}

    nets = routed_nets(bars, pads, ports)
    xs, ys, access = routing_grid(t, r, width, bars, pads)
    fixed = [route.Shape(s.layer, s.x0, s.y0, s.x1, s.y1, s.net) for s in canvas.of("Metal1")]
    bounds = {"Metal1": (r["M1.b"] / 2, -t["height"], width - r["M1.b"] / 2, 2 * t["height"]),
              "Metal2": (r["M2.b"] / 2, r["M2.b"] / 2, width - r["M2.b"] / 2, t["height"] - r["M2.b"] / 2),
              "Via1": (0, 0, width, t["height"])}
    result = route.route(cell.name, r, xs, ys, bounds, fixed, nets, access)
    for shape in result.shapes:
        if shape.net is not None:
            canvas.rect(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, shape.net)

    directions = {"I": "INPUT", "O": "OUTPUT"}
    pins = {name: (directions.get(cell.directions.get(name), "INOUT"), "SIGNAL", canvas.of("Metal1", name))
            for name in cell.ports if name in ports}

    # the inner strips' Metal1 joins its rail only through the tie Activ, so it goes under OBS
    for name, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        pins[name] = ("INOUT", use, [shape for shape in canvas.of("Metal1", name) if id(shape) not in islands])
    drawn = finish(canvas, t, width, cls, pins)
    drawn["route"] = {"passes": result.passes, "pass_cap": route.PASSES, "order": result.order,
                      "conflicts": result.conflicts}
    return drawn


def routed_nets(bars, pads, ports):
    """Every net with two or more terminals, and every pin, as the router takes them."""
    terminals = {}
    for kind in ("nmos", "pmos"):
        for bar in bars[kind]:
            if bar.net not in netlist.SUPPLIES:
                nodes = [(bar.x, y) for y in bar.conts]
                terminals.setdefault(bar.net, []).append(route.Terminal(nodes, f"{kind} S/D at x = {bar.x:.3f}"))
        for pad in pads[kind]:
            terminals.setdefault(pad.net, []).append(route.Terminal([(pad.x, pad.y)], f"{kind} gate pad at x = {pad.x:.3f}"))
    return [route.Net(net, found, net in ports) for net, found in sorted(terminals.items())
            if len(found) > 1 or net in ports]


def routing_grid(t, r, width, bars, pads):
    """Node columns and rows of the router, and the Metal2 tracks and rows where a pin may be reached."""
    site, x0 = t["site_width"], t["pin_track_x0"]
    tracks = [x0 + k * site for k in range(round(width / site))]
    xs = {b.x for kind in bars for b in bars[kind]} | {p.x for kind in pads for p in pads[kind]} | set(tracks)
    xs = _filled(sorted(xs), r["M1.a"] / 2 + r["M1.b"] / 2, r.grid)
    low, high = pads["nmos"][0].y if pads["nmos"] else None, pads["pmos"][0].y if pads["pmos"] else None
    metal1, metal2 = route.spacing(r, "M1.a", "M1.b", "M1.e"), route.spacing(r, "M2.a", "M2.b", "M2.e")

    # channel rows at half the pitch of least-width Metal1 over a long run
    step = nearest((metal1.width + metal1.beside(metal1.width)) / 2, r.grid)
    channel = [low + k * step for k in range(1, int((high - low) / step)) if high - (low + k * step) >= step - 1e-9]

    # Metal2 rows at the same pitch over the whole height, for horizontal runs over the rows
    m2 = metal2.width + metal2.beside(metal2.width)
    first = r["M2.b"] / 2 + r["M2.a"] / 2
    rows = [first + k * m2 for k in range(int((t["height"] - 2 * first) / m2) + 1)]
    ys = {y for kind in bars for b in bars[kind] for y in b.conts} | {low, high} | set(channel) | set(rows)
    ys = sorted(nearest(y, r.grid) for y in ys)
    return xs, ys, (tracks, ys)


def _filled(values, most, grid):
    """values, with points added so that no two neighbours lie more than most apart."""
    out = [values[0]]
    for value in values[1:]:
        parts = math.ceil(round((value - out[-1]) / most, 6))
        for k in range(1, parts):
            out.append(nearest(out[-1] + (value - out[-1]) / (parts - k + 1), grid))
        out.append(value)
    return out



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
