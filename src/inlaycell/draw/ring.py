import itertools
import math

from inlaycell.draw import contact
from inlaycell.draw.canvas import Rect, above, gap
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


def longest_tie_run(t, width, inner=()):
    """The longest path along either ring's tie Activ to its nearest Cont, in um.

    From a rail-strip Cont the path runs to the cell side, along the side column to the inner strip's far
    edge and along that strip to mid-cell. From an inner-strip Cont at x in inner it runs across half the
    strip and along it. Paths start at Cont centres and end at Activ edges, so they are longer than the
    kit's LU.d and LU.d1 paths.
    """
    half = t["strips"]["inner"] / 2
    longest = 0.0
    for wall in _walls(t):
        starts = [(-wall, 0.0), (width + wall, 0.0)] + [(x, half) for x in inner]
        meets = {(a + b + run_b - run_a) / 2 for (a, run_a), (b, run_b) in itertools.combinations(sorted(starts), 2)}
        points = [x for x in meets | {0.0, width} if -1e-9 <= x <= width + 1e-9]
        longest = max(longest, max(min(abs(x - a) + run for a, run in starts) for x in points))
    return round(longest, 6)


def _walls(t):
    """Run from a rail-strip Cont to the far edge of the inner strip at the cell side, ptap then ntap."""
    s, h = t["strips"], t["height"]
    return [s["cont_x0"] + t["nmos"]["ring_bottom"] + s["inner"], s["cont_x0"] + h - t["pmos"]["ring_bottom"]]


def inner_contacts(t, r, width, keep=()):
    """x centres of the inner strips' Cont, the same in both rings, in pairs centred on site centres.

    A cell that the rail-strip Cont keep within strips.tie_run gets none. Otherwise it gets the fewest pairs
    that keep it, spread so that the longest run is least. Each pair's Metal1 keeps M1.b from the Metal1
    rectangles in keep.
    """
    s, site, limit = t["strips"], t["site_width"], t["strips"]["tie_run"]
    _check_walls(t)
    if longest_tie_run(t, width) <= limit + 1e-9:
        return []

    # pair k is centred on site k, its Metal1 half M1.b inside the cell sides as the router's is
    b = bands(t, r)
    strips_y = [(y0 + y1) / 2 for y0, y1 in (b["ptap_inner"], b["ntap_inner"])]
    pitch, half = r["Cnt.a"] + r["Cnt.b"], r["Cnt.a"] / 2
    left, right = island(r, -pitch / 2, pitch / 2)
    apart = math.ceil(round((right - left + r["M1.b"]) / site, 6))
    known = {}

    # The gate pads' Metal1, with its M1.c1 endcaps in y, ends 0.16 um from an island in ring12, short of
    # M1.b, so a pair goes only where its island clears every Metal1 drawn.
    def free(k):
        if k not in known:
            x = s["cont_x0"] + k * site
            inside = x + left >= r["M1.b"] / 2 - 1e-9 and x + right <= width - r["M1.b"] / 2 + 1e-9
            known[k] = inside and all(gap(Rect("Metal1", x + left, y - half, x + right, y + half), shape) >= r["M1.b"] - 1e-9
                                      for y in strips_y for shape in keep)
        return known[k]

    def packed(most):
        return _packed(t, width, most, pitch, apart, free)

    fewest = packed(limit)
    if fewest is None:
        raise Stop(f"no inner strip Cont pairs keep the tie run within strips.tie_run {limit} (LU.d, LU.d1) "
                   "with their Metal1 M1.b from the Metal1 already drawn")

    # least limit that count meets, to half a grid step
    step = r.grid / 2
    low, high = 0, round(limit / step)
    while low < high:
        middle = (low + high) // 2
        found = packed(middle * step)
        if found is not None and len(found) <= len(fewest):
            high = middle
        else:
            low = middle + 1
    pairs = packed(high * step)

    # the packing leaves its spare room at the right wall, so the pairs move left by half of it
    edge = s["cont_x0"] + pairs[-1] * site + pitch / 2
    room = 2 * high * step - (width + max(_walls(t)) - edge + s["inner"] / 2)
    for shift in range(min(math.floor(room / 2 / site + 1e-9), pairs[0]), 0, -1):
        if all(free(k - shift) for k in pairs):
            pairs = [k - shift for k in pairs]
            break
    return [round(s["cont_x0"] + k * site + side * pitch / 2, 6) for k in pairs for side in (-1, 1)]


def _check_walls(t):
    wall, limit = max(_walls(t)), t["strips"]["tie_run"]
    if wall > limit + 1e-9:
        raise Stop(f"a side column runs {wall:.2f} um from the rail strip's Cont, past strips.tie_run {limit} "
                   "(LU.d, LU.d1)")


def _packed(t, width, limit, pitch, apart, free):
    """Sites of Cont pairs placed from the left, each as far right as limit lets it go, or None."""
    s, site = t["strips"], t["site_width"]
    half, wall, last = s["inner"] / 2, max(_walls(t)), round(width / site) - 1
    edge, run, pairs = -wall, 0.0, []
    while width + wall - edge + run > 2 * limit + 1e-9:
        k = min(math.floor(round((edge + 2 * limit - run - half + pitch / 2 - s["cont_x0"]) / site, 6)), last)
        while k >= 0 and not free(k):
            k -= 1
        if k < (pairs[-1] + apart if pairs else 0):
            return None
        pairs.append(k)
        edge, run = s["cont_x0"] + k * site + pitch / 2, half
    return pairs


def island(r, x0, x1):
    """x extent of the Metal1 over Cont at x0 and x1 of an inner strip, run on along x to M1.d if short.

    The Metal1 keeps the Cont's height, since the gate pads' Metal1 below the ptap strip and above the ntap
    strip leaves no room for endcaps in y.
    """
    reach = r["Cnt.a"] / 2 + r["M1.c1"]
    left, right = x0 - reach, x1 + reach
    short = above(r["M1.d"] / r["Cnt.a"], r.grid) - (right - left)
    if short > 1e-9:
        grow = above(short / 2, r.grid)
        left, right = left - grow, right + grow
    return round(left, 6), round(right, 6)


def draw_inner_contacts(canvas, t, r, width):
    """Cont pairs along both inner strips where the cell is too wide for the rail strips' Cont alone (DR8).

    Each pair gets a Metal1 island of the ring's net, clear of every Metal1 already drawn, so the rows go
    in first. Returns the islands.
    """
    try:
        contacts = inner_contacts(t, r, width, canvas.of("Metal1"))
    except Stop as stop:
        raise Stop(f"{canvas.name}: {stop}") from None
    b, islands, half = bands(t, r), [], r["Cnt.a"] / 2
    for (y0, y1), net in ((b["ptap_inner"], "VSS"), (b["ntap_inner"], "VDD")):
        y = (y0 + y1) / 2
        for x0, x1 in zip(contacts[::2], contacts[1::2]):
            contact.square(canvas, r, x0, y, net)
            contact.square(canvas, r, x1, y, net)
            left, right = island(r, x0, x1)
            islands.append(canvas.rect("Metal1", left, y - half, right, y + half, net))
    return islands


def draw_rings(canvas, t, r, width):
    """Both rings of a cell with devices, closed inside the cell.

    The ptap ring runs around the NMOS band and the ntap ring around the PMOS band. Each ring is the rail
    strip shared with the flipped row, a side column inside each cell edge and the contacted inner strip.
    The inner strips' Cont come from draw_inner_contacts.
    """
    try:
        _check_walls(t)
    except Stop as stop:
        raise Stop(f"{canvas.name}: {stop}") from None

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
