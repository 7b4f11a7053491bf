from dataclasses import dataclass

from inlaycell.draw import contact, mos
from inlaycell.draw.canvas import above
from inlaycell.errors import Stop

RAIL = {"nmos": "VSS", "pmos": "VDD"}


@dataclass
class Bar:
    net: str
    x: float
    conts: list          # y centres of its Cont


@dataclass
class Pad:
    net: str
    x: float             # Cont centre, which may lie off the gate's centre line
    y: float


def pad_half(r):
    return r["Cnt.a"] / 2 + r["Cnt.d"]


def exits(columns, others, ports, kind):
    """S/D columns whose net must leave the row: not the row's rail, and found at some other column or port."""
    found = {}
    for column in columns + others:
        found[column.net] = found.get(column.net, 0) + 1
    return [c.kind == "sd" and c.net != RAIL[kind] and (found[c.net] > 1 or c.net in ports) for c in columns]


def pad_shifts(columns, leaving, r):
    """Sideways shift of each gate's pad, away from a neighbouring S/D column whose net leaves the row.

    A wire of the least Metal1 width can then pass the pad row beside a pad carrying a Via1 landing. The shift
    is held to what keeps the pad's GatPoly Gat.b from the next gate's line, and a neighbour that would be
    crowded follows it. Every pad of a chain whose pads still come closer than Gat.b goes back to the centre,
    where they always keep it.
    """
    landing = r["V1.a"] / 2 + r["V1.c"]
    shifts = [0.0] * len(columns)
    for k, column in enumerate(columns):
        if column.kind != "gate":
            continue
        for side, sd, other in ((+1, k - 1, k + 1), (-1, k + 1, k - 1)):
            if leaving[sd] and not leaving[other]:
                need = above(r["M1.a"] / 2 + r["M1.b"] + landing - abs(column.x - columns[sd].x), r.grid)
                if 0 < need <= _room(columns, k, side, r) + 1e-9:
                    shifts[k] = side * need
    for _ in range(len(columns)):
        if not _settle(columns, shifts, r):
            break
    for chain in _crowded_chains(columns, shifts, r):
        for k, column in enumerate(columns):
            if column.chain == chain:
                shifts[k] = 0.0
    return shifts


def _crowded_chains(columns, shifts, r):
    """Chains in which two neighbouring gates' GatPoly at the pad row come closer than Gat.b."""
    def extent(k):
        column, half = columns[k], pad_half(r)
        pad = column.x + shifts[k]
        return min(pad - half, column.x - column.length / 2), max(pad + half, column.x + column.length / 2)

    gates = [k for k, c in enumerate(columns) if c.kind == "gate"]
    return {columns[a].chain for a, b in zip(gates, gates[1:])
            if columns[a].chain == columns[b].chain and extent(b)[0] - extent(a)[1] < r["Gat.b"] - 1e-9}


def _room(columns, k, side, r):
    """How far a pad may move to one side before its GatPoly comes Gat.b from the next gate's line."""
    step = k + 2 * side
    if not 0 <= step < len(columns) or columns[step].kind != "gate" or columns[step].chain != columns[k].chain:
        return pad_half(r)
    there = columns[step]
    return abs(there.x - columns[k].x) - there.length / 2 - r["Gat.b"] - pad_half(r)


def _settle(columns, shifts, r):
    """One pass over neighbouring pads of each chain; True where a pair was moved."""
    gates = [k for k, c in enumerate(columns) if c.kind == "gate"]
    half = pad_half(r)
    moved = False
    for a, b in zip(gates, gates[1:]):
        if columns[a].chain != columns[b].chain:
            continue
        space = (columns[b].x + shifts[b] - half) - (columns[a].x + shifts[a] + half)
        if space >= r["Gat.b"] - 1e-9:
            continue
        if shifts[a] == 0 and shifts[b] < 0 and -shifts[b] <= _room(columns, a, -1, r) + 1e-9:
            shifts[a] = shifts[b]
        elif shifts[b] == 0 and shifts[a] > 0 and shifts[a] <= _room(columns, b, +1, r) + 1e-9:
            shifts[b] = shifts[a]
        else:
            shifts[a] = shifts[b] = 0.0
        moved = True
    return moved


def draw(canvas, t, r, kind, columns, origin, shifts):
    """Activ, gates, pads, S/D Cont and their Metal1 bars of one row; returns its bars and pads."""
    bars, pads = [], []
    reach = r["Cnt.a"] / 2 + r["Cnt.c"]
    half, grow = r["Cnt.a"] / 2, r["M1.c1"]
    chains = {}
    for k, column in enumerate(columns):
        chains.setdefault(column.chain, []).append(k)

    for indexes in chains.values():
        chain = [columns[k] for k in indexes]
        y0, y1, c0, c1 = mos.vertical(t, r, kind, chain[0].width)
        sd = [c for c in chain if c.kind == "sd"]
        canvas.rect("Activ", origin + sd[0].x - reach, y0, origin + sd[-1].x + reach, y1)

        # gates and their pads
        for k in (k for k in indexes if columns[k].kind == "gate"):
            column, x = columns[k], origin + columns[k].x
            pad_x = x + shifts[k]
            pads.append(draw_gate(canvas, r, kind, column, x, pad_x, (y0, y1, c0, c1)))

        # S/D Cont, stopped short of the pad row so that their Metal1 keeps M1.b from the pads'
        pad_metal = (c0 - grow, c1 + grow)
        if kind == "nmos":
            lo, hi = y0 + r["Cnt.c"], min(y1 - r["Cnt.c"], pad_metal[0] - r["M1.b"] - grow)
        else:
            lo, hi = max(y0 + r["Cnt.c"], pad_metal[1] + r["M1.b"] + grow), y1 - r["Cnt.c"]
        ys = contact.column(r, lo, hi)
        rail = t["rails"]["width"] / 2 + r["M1.b"]
        if kind == "nmos":
            room = (rail, pad_metal[0] - r["M1.b"])
        else:
            room = (pad_metal[1] + r["M1.b"], t["height"] - rail)
        if not ys:
            raise Stop(f"{canvas.name}: a {kind} of w = {chain[0].width} um has no room for S/D Cont")
        for column in sd:
            x = origin + column.x
            for y in ys:
                contact.square(canvas, r, x, y, column.net)
            bottom, top = ys[0] - half - grow, ys[-1] + half + grow
            if column.net == RAIL[kind]:
                bottom, top = (0, top) if kind == "nmos" else (bottom, t["height"])
            else:
                bottom, top = lengthened(canvas, t, r, column.net, bottom, top, room)
            canvas.rect("Metal1", x - half, bottom, x + half, top, column.net)
            bars.append(Bar(column.net, x, ys))
    return bars, pads


def lengthened(canvas, t, r, net, bottom, top, room):
    """A bar's ends, run on within room (lowest, highest) until the bar alone holds M1.d."""
    least = above(r["M1.d"] / r["M1.a"], r.grid)
    short = least - (top - bottom)
    if short <= 1e-9:
        return bottom, top
    down = min(short, bottom - room[0])
    bottom, top = bottom - down, top + (short - down)
    if top > room[1] + 1e-9:
        raise Stop(f"{canvas.name}: the S/D bar of {net} has no room for M1.d")
    return round(bottom, 6), round(top, 6)


def draw_gate(canvas, r, kind, column, x, pad_x, vertical):
    y0, y1, c0, c1 = vertical
    length, net = column.length, column.net
    half = pad_half(r)
    pad = (min(pad_x - half, x - length / 2), c0 - r["Cnt.d"], max(pad_x + half, x + length / 2), c1 + r["Cnt.d"])
    canvas.rect("GatPoly", *pad, net)
    if kind == "nmos":
        canvas.rect("GatPoly", x - length / 2, y0 - r["Gat.c"], x + length / 2, pad[1], net)
    else:
        canvas.rect("GatPoly", x - length / 2, pad[3], x + length / 2, y1 + r["Gat.c"], net)
    y = (c0 + c1) / 2
    contact.square(canvas, r, pad_x, y, net)
    cover = r["Cnt.a"] / 2
    canvas.rect("Metal1", pad_x - cover, c0 - r["M1.c1"], pad_x + cover, c1 + r["M1.c1"], net)
    return Pad(net, pad_x, y)
