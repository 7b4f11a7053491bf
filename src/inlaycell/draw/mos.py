from dataclasses import dataclass

from inlaycell.draw import contact
from inlaycell.errors import Stop


@dataclass
class Placed:
    kind: str          # "nmos" or "pmos"
    activ: tuple       # (x0, y0, x1, y1)
    gate_x: float      # gate centre
    pad_x: float       # gate Cont centre
    pad_cont: tuple    # (y0, y1) of the gate Cont
    sd_x: tuple        # (source x, drain x) of the S/D Cont columns
    sd_conts: list     # y centres of the S/D Cont in each column


def sd_offset(r, length):
    """From a gate's centre to the centre of a contacted S/D column beside it."""
    return length / 2 + r["Cnt.f"] + r["Cnt.a"] / 2


def vertical(t, r, kind, width):
    """(Activ y0, y1, gate Cont y0, y1) of a device of this width in its band.

    NMOS Activ grows up from nmos.activ_bottom with its gate pad above it, and PMOS Activ grows down from
    pmos.activ_top with its gate pad below it. Both gate pads then face the middle of the cell. A device
    too wide for its band stops.
    """
    if kind == "nmos":
        y0 = t["nmos"]["activ_bottom"]
        cont0 = t["nmos"]["gate_cont_bottom"]
        y1 = y0 + width
        if y1 > cont0 - r["Cnt.e"] + 1e-9:
            raise Stop(f"an NMOS of w = {width} um does not fit the band (at most {cont0 - r['Cnt.e'] - y0:.3f})")
        return y0, y1, cont0, cont0 + r["Cnt.a"]
    y1 = t["pmos"]["activ_top"]
    cont0 = t["pmos"]["gate_cont_bottom"]
    y0 = y1 - width
    if y0 < cont0 + r["Cnt.a"] + r["Cnt.e"] - 1e-9:
        raise Stop(f"a PMOS of w = {width} um does not fit the band (at most {y1 - cont0 - r['Cnt.a'] - r['Cnt.e']:.3f})")
    return y0, y1, cont0, cont0 + r["Cnt.a"]


def draw(canvas, t, r, kind, width, length, gate_x, pad_x, nets):
    """One straight-gate finger. nets is (source, gate, drain), with the source left of the gate."""
    y0, y1, c0, c1 = vertical(t, r, kind, width)
    off = sd_offset(r, length)
    xs, xd = gate_x - off, gate_x + off
    reach = r["Cnt.a"] / 2 + r["Cnt.c"]
    activ = (xs - reach, y0, xd + reach, y1)
    canvas.rect("Activ", *activ)

    # gate pad and gate
    pad = (min(pad_x - r["Cnt.a"] / 2 - r["Cnt.d"], gate_x - length / 2), c0 - r["Cnt.d"],
           max(pad_x + r["Cnt.a"] / 2 + r["Cnt.d"], gate_x + length / 2), c1 + r["Cnt.d"])
    canvas.rect("GatPoly", *pad, nets[1])
    if kind == "nmos":
        canvas.rect("GatPoly", gate_x - length / 2, y0 - r["Gat.c"], gate_x + length / 2, pad[1], nets[1])
    else:
        canvas.rect("GatPoly", gate_x - length / 2, pad[3], gate_x + length / 2, y1 + r["Gat.c"], nets[1])
    contact.square(canvas, r, pad_x, (c0 + c1) / 2, nets[1])

    # S/D Cont. A column stops short of the gate pad so that its Metal1 keeps M1.b from the pad's Metal1.
    pad_metal = (c0 - r["M1.c1"], c1 + r["M1.c1"])
    if kind == "nmos":
        lo, hi = y0 + r["Cnt.c"], min(y1 - r["Cnt.c"], pad_metal[0] - r["M1.b"] - r["M1.c1"])
    else:
        lo, hi = max(y0 + r["Cnt.c"], pad_metal[1] + r["M1.b"] + r["M1.c1"]), y1 - r["Cnt.c"]
    ys = contact.column(r, lo, hi)
    if not ys:
        raise Stop(f"a {kind} of w = {width} um has no room for S/D Cont")
    for x, net in ((xs, nets[0]), (xd, nets[2])):
        for y in ys:
            contact.square(canvas, r, x, y, net)
    return Placed(kind, activ, gate_x, pad_x, (c0, c1), (xs, xd), ys)
