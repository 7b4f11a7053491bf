from inlaycell.draw import contact
from inlaycell.errors import Stop


def bands(t, r):
    """y extents of both rings' Activ and implants, from the template."""
    s, n, p, h = t["strips"], t["nmos"], t["pmos"], t["height"]
    half = s["rail"] / 2
    return {
        "ptap": (-half, n["ring_bottom"] + s["inner"]),
        "ptap_inner": (n["ring_bottom"], n["ring_bottom"] + s["inner"]),
        "ntap": (p["ring_bottom"], h + half),
        "ntap_inner": (p["ring_bottom"], p["ring_bottom"] + s["inner"]),
        "nwell": (p["nwell_bottom"], h + half + r["NW.e"]),
    }


def draw_wells(canvas, t, r, width):
    """NWell across the cell. It runs NW.e past both cell sides to enclose the ntap side columns."""
    y0, y1 = bands(t, r)["nwell"]
    canvas.rect("NWell", -r["NW.e"], y0, width + r["NW.e"], y1)


def draw_rails(canvas, t, width):
    """VSS and VDD on Metal1, centred on y = 0 and y = height. The Cont under them come from strap_contacts."""
    half = t["rails"]["width"] / 2
    canvas.rect("Metal1", 0, -half, width, half, "VSS")
    canvas.rect("Metal1", 0, t["height"] - half, width, t["height"] + half, "VDD")


def strap_contacts(canvas, t, r, width):
    """Cont of the shared rail strips on site centres, so flipped rows' Cont coincide (DR12)."""
    draw_ptap_straps(canvas, t, r, width)
    draw_ntap_straps(canvas, t, r, width)


def _site_centres(t, width):
    sites = round(width / t["site_width"])
    return [t["strips"]["cont_x0"] + k * t["site_width"] for k in range(sites)]


def draw_ptap_straps(canvas, t, r, width):
    for x in _site_centres(t, width):
        contact.square(canvas, r, x, 0, "VSS")


def draw_ntap_straps(canvas, t, r, width):
    for x in _site_centres(t, width):
        contact.square(canvas, r, x, t["height"], "VDD")


def longest_tie_run(t, width):
    """The longest path along either ring from a rail-strip Cont, to the side, across the band and to mid-cell."""
    s, h = t["strips"], t["height"]
    across = max(t["nmos"]["ring_bottom"] + s["inner"], h - t["pmos"]["ring_bottom"])
    return s["cont_x0"] + across + width / 2


def draw_rings(canvas, t, r, width):
    """Both rings of a cell with devices, closed inside the cell.

    The ptap ring runs around the NMOS band and the ntap ring around the PMOS band. Each ring is the rail
    strip shared with the flipped row, a side column inside each cell edge and the contacted inner strip.
    """
    run = longest_tie_run(t, width)
    if run > t["strips"]["tie_run"] + 1e-9:
        raise Stop(f"{canvas.name}: its ring's tie Activ runs {run:.2f} um from a Cont, past strips.tie_run "
                   f"{t['strips']['tie_run']}; inner strip Cont are not drawn yet")

    # tie Activ
    b, s, side = bands(t, r), t["strips"], t["strips"]["side"]
    psd = t["nmos"]["psd_side"]
    for ring, (y0, y1), inner in (("ptap", b["ptap"], b["ptap_inner"]), ("ntap", b["ntap"], b["ntap_inner"])):
        net = "VSS" if ring == "ptap" else "VDD"
        rail_y = 0 if ring == "ptap" else t["height"]
        canvas.rect("Activ", 0, rail_y - s["rail"] / 2, width, rail_y + s["rail"] / 2, net)
        canvas.rect("Activ", 0, inner[0], width, inner[1], net)
        canvas.rect("Activ", 0, y0, side, y1, net)
        canvas.rect("Activ", width - side, y0, width, y1, net)

    # pSD over the ptap ring only (DR1)
    grow = r["pSD.c1"]
    (y0, y1), inner = b["ptap"], b["ptap_inner"]
    canvas.rect("pSD", -psd, y0 - grow, width + psd, s["rail"] / 2 + grow)
    canvas.rect("pSD", -psd, inner[0] - grow, width + psd, inner[1] + grow)
    canvas.rect("pSD", -psd, y0 - grow, psd, y1 + grow)
    canvas.rect("pSD", width - psd, y0 - grow, width + psd, y1 + grow)
    draw_wells(canvas, t, r, width)


def draw_tie_columns(canvas, t, r, width, strapped):
    """Solid ptap and ntap columns across a tie cell, strapped to the rails along their height where asked.

    A tie cell (fill or tap) is too narrow for two ring sides with Act.b between them.
    """
    b = bands(t, r)
    y0, y1 = b["ptap"]
    canvas.rect("Activ", 0, y0, width, y1, "VSS")
    canvas.rect("pSD", -t["nmos"]["psd_side"], y0 - r["pSD.c1"], width + t["nmos"]["psd_side"], y1 + r["pSD.c1"])
    y0, y1 = b["ntap"]
    canvas.rect("Activ", 0, y0, width, y1, "VDD")
    draw_wells(canvas, t, r, width)
    if strapped:
        _strap_column(canvas, t, r, width, "VSS", 0, b["ptap"][1] - r["Cnt.c"])
        _strap_column(canvas, t, r, width, "VDD", t["height"], b["ntap"][0] + r["Cnt.c"])


def _strap_column(canvas, t, r, width, net, rail_y, far_edge):
    """Cont in a column from the rail's Cont to far_edge, under one Metal1 strap joined to the rail."""
    size, pitch = r["Cnt.a"], r["Cnt.a"] + r["Cnt.b"]
    step = pitch if far_edge > rail_y else -pitch
    count = int(abs(far_edge - rail_y) / pitch + 1e-9 - 0.5 * size / pitch)
    for x in _site_centres(t, width):
        ys = [rail_y + k * step for k in range(1, count + 1)]
        for y in ys:
            contact.square(canvas, r, x, y, net)
        if ys:
            end = ys[-1] + (size / 2 + r["M1.c1"]) * (1 if step > 0 else -1)
            canvas.rect("Metal1", x - size / 2, rail_y, x + size / 2, end, net)
