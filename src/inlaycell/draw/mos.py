from inlaycell.errors import Stop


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
