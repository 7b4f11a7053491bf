import copy
import tomllib

import pytest

from inlaycell import template
from inlaycell.errors import Stop


class Lowered:
    """The kit's rules with some values replaced."""

    def __init__(self, rules, **values):
        self.rules, self.values = rules, {k.replace("_", "."): v for k, v in values.items()}
        self.grid = rules.grid

    def __getitem__(self, name):
        return self.values.get(name, self.rules[name])


def with_number(t, key, value):
    t = copy.deepcopy(t)
    *path, last = key.split(".")
    place = t
    for part in path:
        place = place[part]
    place[last] = value
    return t


# Each value is one grid step (0.005 um) past its bound. The bounds were worked out from the fixture's
# rule values, apart from template.py. A row is (template key, value, rule named in the stop).
PAST = [
    ("height", 5.045, "height"),
    ("track_pitch", 0.335, "M1.b"),           # M1.a 0.16 + M1.b 0.18 = 0.34
    ("site_width", 0.405, "M2.b"),            # M2.a 0.20 + M2.b 0.21 = 0.41
    ("pin_track_x0", 0.245, "mirror"),        # site centre 0.24
    ("pin_width", 0.205, "V1.c"),             # V1.a 0.19 + 2 x V1.c 0.01 = 0.21
    ("rails.width", 0.255, "M1.c1"),          # Cnt.a 0.16 + 2 x M1.c1 0.05 = 0.26
    ("strips.rail", 0.295, "Cnt.c"),          # Cnt.a 0.16 + 2 x Cnt.c 0.07 = 0.30
    ("strips.inner", 0.295, "Cnt.c"),
    ("strips.side", 0.145, "Act.a"),          # Act.a 0.15
    ("strips.cont_x0", 0.235, "mirror"),      # site centre 0.24 (DR12)
    ("strips.tie_run", 6.005, "LU.d"),        # LU.d 6.00 (max)
    ("nmos.psd_side", 0.175, "pSD.c1"),       # side 0.15 + pSD.c1 0.03 = 0.18
    ("nmos.activ_bottom", 0.475, "pSD.j"),    # strip 0.15 + pSD.c1 0.03 + pSD.j 0.30 = 0.48
    ("nmos.gate_cont_bottom", 0.765, "Act.a"),  # 0.48 + Act.a 0.15 + Cnt.e 0.14 = 0.77
    ("nmos.ring_bottom", 1.775, "Gat.d"),     # gate Cont 1.48 + 0.16 + Cnt.d 0.07 + Gat.d 0.07 = 1.78
    ("pmos.nwell_bottom", 2.315, "NW.f"),     # ptap strip top 2.08 + NW.f 0.24 = 2.32
    ("pmos.ring_bottom", 2.555, "NW.e"),      # NWell 2.32 + NW.e 0.24 = 2.56
    ("pmos.gate_cont_bottom", 2.995, "Gat.d"),  # ntap strip top 2.86 + Gat.d 0.07 + Cnt.d 0.07 = 3.00
    ("pmos.activ_top", 4.565, "pSD.i"),       # 5.04 - 0.15 - pSD.d1 0.03 - pSD.i 0.30 = 4.56
]


def raw():
    with open(template.TEMPLATES / "ring12.toml", "rb") as handle:
        return tomllib.load(handle)


def test_ring12_loads(ring12):
    assert ring12["height"] == 5.04 and ring12["site_width"] == 0.48


@pytest.mark.parametrize("key, value, rule", PAST)
def test_one_step_past_stops(kit_rules, key, value, rule):
    with pytest.raises(Stop, match=rule.replace(".", r"\.")):
        template.check(with_number(raw(), key, value), kit_rules)


# A rule that a neighbouring rule shadows in ring12 is tested by raising it one step past the
# template's gap instead.
RAISED = [
    ({"pSD_j": 0.415}, "pSD.j"),      # inner strip pSD 1.75 - NMOS top 1.34 = 0.41
    ({"M1_b": 0.215}, "M1.b"),         # ptap strip Cont 1.85 - gate Cont top 1.64 = 0.21
    ({"NW_d": 0.985}, "NW.d"),         # NWell 2.32 - NMOS top 1.34 = 0.98
    ({"NW_a": 3.115}, "NW.a"),         # NWell 5.04 + 0.15 + NW.e 0.24 - 2.32 = 3.11
    ({"NW_c": 0.985}, "NW.c"),         # PMOS lowest bottom 3.30 - NWell 2.32 = 0.98
    ({"pSD_a": 0.365}, "pSD.a"),       # inner strip pSD 0.30 + 2 x 0.03 = 0.36
    ({"Cnt_b": 0.325}, "Cnt.b"),       # site 0.48 - Cnt.a 0.16 = 0.32
    ({"Act_b": 0.335}, "Act.b"),       # NMOS bottom 0.48 - rail strip top 0.15 = 0.33
    ({"pSD_d": 0.305}, "pSD.d"),       # NMOS bottom 0.48 - rail strip pSD top (0.15 + 0.03) = 0.30
    ({"pSD_d1": 0.035}, "pSD.d1"),     # 5.04 - 0.15 - pSD.i 0.30 - PMOS top 4.56 = 0.03
    ({"LU_d1": 5.495}, "LU.d1"),       # a maximum, so lowered below strips.tie_run 5.5
]


@pytest.mark.parametrize("values, rule", RAISED)
def test_raised_rule_stops(kit_rules, values, rule):
    with pytest.raises(Stop, match=rule.replace(".", r"\.")):
        template.check(raw(), Lowered(kit_rules, **values))


def test_off_grid_number_stops(kit_rules):
    with pytest.raises(Stop, match="off the 0.005"):
        template.check(with_number(raw(), "nmos.activ_bottom", 0.482), kit_rules)


def test_missing_number_stops(kit_rules):
    t = raw()
    del t["nmos"]["ring_bottom"]
    with pytest.raises(Stop, match="ring_bottom"):
        template.check(t, kit_rules)


def test_missing_template_stops(kit_rules, tmp_path):
    with pytest.raises(Stop, match="no such template"):
        template.load(tmp_path / "nokit.toml", kit_rules)


@pytest.mark.xfail(reason="listed miss: template.py measures the inner strip's Metal1 from the gate Cont, not from "
                          "the pad's Metal1 with its M1.c1 endcaps; synth keeps inner-strip Cont clear of the pads "
                          "instead (DR35)", strict=True)
def test_gate_pad_metal_clears_the_inner_strip_metal(ring12, kit_rules):
    r, n, p = kit_rules, ring12["nmos"], ring12["pmos"]
    inner_cont = (ring12["strips"]["inner"] - r["Cnt.a"]) / 2
    pad_metal_top = n["gate_cont_bottom"] + r["Cnt.a"] + r["M1.c1"]
    assert n["ring_bottom"] + inner_cont - pad_metal_top >= r["M1.b"] - 1e-9
    pad_metal_bottom = p["gate_cont_bottom"] - r["M1.c1"]
    assert pad_metal_bottom - (p["ring_bottom"] + inner_cont + r["Cnt.a"]) >= r["M1.b"] - 1e-9
