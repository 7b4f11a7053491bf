import tomllib
from dataclasses import dataclass
from pathlib import Path

from inlaycell.errors import Stop

TEMPLATES = Path(__file__).resolve().parents[2] / "templates"


@dataclass(frozen=True)
class Check:
    what: str
    rules: tuple
    margin: float  # template number less the rule's bound, negative where the rule breaks


def load(name_or_path, rules):
    """The template as a dict of dicts. The first check that fails stops the load."""
    path = Path(name_or_path)
    if not path.suffix:
        path = TEMPLATES / f"{name_or_path}.toml"
    if not path.is_file():
        raise Stop(f"{path}: no such template")
    with path.open("rb") as handle:
        try:
            template = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise Stop(f"{path}: {error}") from None
    check(template, rules, path)
    return template


def check(t, r, path="template"):
    grid = r.grid
    for key, value in _numbers(t):
        if isinstance(value, float) and abs(value / grid - round(value / grid)) > 1e-6:
            raise Stop(f"{path}: {key} = {value} is off the {grid} um grid")
    for item in checks(t, r):
        if item.margin < -1e-9:
            raise Stop(f"{path}: {item.what} breaks {', '.join(item.rules)} by {-item.margin:.3f} um")


def _numbers(t, prefix=""):
    for key, value in t.items():
        if isinstance(value, dict):
            yield from _numbers(value, f"{prefix}{key}.")
        else:
            yield f"{prefix}{key}", value


def checks(t, r):
    """Every gap of the template as a Check with the rules that bound it."""
    try:
        return list(_checks(t, r))
    except KeyError as error:
        raise Stop(f"template: no number {error}") from None


def _checks(t, r):
    rail, strips, n, p = t["rails"], t["strips"], t["nmos"], t["pmos"]
    h, site = t["height"], t["site_width"]
    strip_half = strips["rail"] / 2
    ptap_inner_top = n["ring_bottom"] + strips["inner"]
    ntap_inner_top = p["ring_bottom"] + strips["inner"]
    contacted = r["Cnt.a"] + 2 * r["Cnt.c"]

    # pitches and strips
    yield Check("track_pitch against Metal1 width and space", ("M1.a", "M1.b"), t["track_pitch"] - r["M1.a"] - r["M1.b"])
    yield Check("height against tracks x track_pitch", ("height",), -abs(h - t["tracks"] * t["track_pitch"]))
    yield Check("site_width against Metal2 width and space", ("M2.a", "M2.b"), site - r["M2.a"] - r["M2.b"])
    yield Check("pin_track_x0 on site centres", ("mirror",), -abs(t["pin_track_x0"] - site / 2))
    yield Check("strips.cont_x0 on site centres (DR12)", ("mirror",), -abs(strips["cont_x0"] - site / 2))
    yield Check("pin_width for a Via1 landing", ("V1.a", "V1.c"), t["pin_width"] - r["V1.a"] - 2 * r["V1.c"])
    yield Check("rails.width over the strip Cont", ("Cnt.a", "M1.c1"), rail["width"] - r["Cnt.a"] - 2 * r["M1.c1"])
    yield Check("strips.rail contacted", ("Cnt.a", "Cnt.c"), strips["rail"] - contacted)
    yield Check("strips.inner contacted", ("Cnt.a", "Cnt.c"), strips["inner"] - contacted)
    yield Check("strips.side width", ("Act.a",), strips["side"] - r["Act.a"])
    yield Check("strip Cont spacing along the rail", ("Cnt.b",), site - r["Cnt.a"] - r["Cnt.b"])
    yield Check("strips.tie_run against LU.d", ("LU.d",), r["LU.d"] - strips["tie_run"])
    yield Check("strips.tie_run against LU.d1", ("LU.d1",), r["LU.d1"] - strips["tie_run"])

    # NMOS band, bottom to top
    # pSD covers the ptap ring and must clear every NFET gate (DR1).
    psd_rail_top = strip_half + r["pSD.c1"]
    yield Check("nmos.psd_side over the ring side", ("pSD.c1",), n["psd_side"] - strips["side"] - r["pSD.c1"])
    yield Check("nmos.psd_side column width", ("pSD.a",), 2 * n["psd_side"] - r["pSD.a"])
    yield Check("nmos.activ_bottom from the rail strip", ("Act.b",), n["activ_bottom"] - strip_half - r["Act.b"])
    yield Check("nmos.activ_bottom from the rail strip's pSD", ("pSD.d",), n["activ_bottom"] - psd_rail_top - r["pSD.d"])
    yield Check("NFET gate from the rail strip's pSD", ("pSD.j",), n["activ_bottom"] - psd_rail_top - r["pSD.j"])
    nmos_top = n["gate_cont_bottom"] - r["Cnt.e"]
    yield Check("NMOS room under the gate Cont", ("Act.a",), nmos_top - n["activ_bottom"] - r["Act.a"])
    gate_pad_top = n["gate_cont_bottom"] + r["Cnt.a"] + r["Cnt.d"]
    yield Check("nmos.ring_bottom from the gate pad", ("Gat.d",), n["ring_bottom"] - gate_pad_top - r["Gat.d"])
    yield Check("NFET gate from the inner strip's pSD", ("pSD.j",), n["ring_bottom"] - r["pSD.c1"] - nmos_top - r["pSD.j"])
    yield Check("NMOS Activ from the inner strip's pSD", ("pSD.d",), n["ring_bottom"] - r["pSD.c1"] - nmos_top - r["pSD.d"])
    inner_cont = (strips["inner"] - r["Cnt.a"]) / 2
    yield Check("gate Cont Metal1 from the ptap strip's Metal1", ("M1.b",),
                n["ring_bottom"] + inner_cont - (n["gate_cont_bottom"] + r["Cnt.a"]) - r["M1.b"])
    yield Check("inner strip pSD width", ("pSD.a",), strips["inner"] + 2 * r["pSD.c1"] - r["pSD.a"])

    # well edge
    yield Check("pmos.nwell_bottom from the ptap strip", ("NW.f",), p["nwell_bottom"] - ptap_inner_top - r["NW.f"])
    yield Check("pmos.ring_bottom inside NWell", ("NW.e",), p["ring_bottom"] - p["nwell_bottom"] - r["NW.e"])
    yield Check("NMOS Activ from NWell", ("NW.d",), p["nwell_bottom"] - nmos_top - r["NW.d"])
    yield Check("NWell width", ("NW.a",), h + strip_half + r["NW.e"] - p["nwell_bottom"] - r["NW.a"])

    # PMOS band
    pad_bottom = p["gate_cont_bottom"] - r["Cnt.d"]
    yield Check("pmos.gate_cont_bottom from the ntap strip", ("Gat.d",), pad_bottom - ntap_inner_top - r["Gat.d"])
    yield Check("gate Cont Metal1 from the ntap strip's Metal1", ("M1.b",),
                p["gate_cont_bottom"] - (p["ring_bottom"] + inner_cont + r["Cnt.a"]) - r["M1.b"])
    pmos_bottom = max(p["gate_cont_bottom"] + r["Cnt.a"] + r["Cnt.e"], ntap_inner_top + r["pSD.d1"] + r["pSD.i"])
    yield Check("PMOS room over the gate Cont", ("Act.a", "Cnt.e", "pSD.i"), p["activ_top"] - pmos_bottom - r["Act.a"])
    yield Check("PFET gate under the ntap rail strip", ("pSD.i", "pSD.d1"),
                h - strip_half - r["pSD.d1"] - r["pSD.i"] - p["activ_top"])
    yield Check("PMOS Activ in NWell", ("NW.c",), pmos_bottom - p["nwell_bottom"] - r["NW.c"])
