"""inlaycell rules on the fake kit in tests/cases/rules_fragments/ihp-sg13g2.

Each expected figure is read off the fragment files: the JSON tables, the .drc lines, the line numbers.
"""
import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from inlaycell import rules
from inlaycell.errors import Stop

FRAGMENTS = Path(__file__).parent / "cases" / "rules_fragments"
DECKS = "libs.tech/klayout/tech/drc/rule_decks"


@pytest.fixture
def kit(tmp_path):
    return Path(shutil.copytree(FRAGMENTS / "ihp-sg13g2", tmp_path / "ihp-sg13g2"))


def read(kit):
    return {entry["rule"]: entry for entry in rules.read_kit(kit)}


@pytest.mark.parametrize("rule, kind, value", [
    ("Gat.a", "width", 0.13),
    ("Gat.b", "space", 0.20),
    ("Cnt.c", "enclosure", 0.07),   # 0.0700000004 in the table, rounded to 1e-6
    ("Gat.c", "extension", 0.18),
    ("Act.d", "area", 0.122),
    ("Cnt.a", "exact", 0.16),
    ("LU.d", "max", 6.0),
])
def test_each_kind(kit, rule, kind, value):
    assert (read(kit)[rule]["kind"], read(kit)[rule]["value"]) == (kind, value)


def test_maximal_text_form(kit):
    found = read(kit)
    assert found["NW.a"]["value"] == 0.62     # block holds no number
    assert found["V1.c1"]["value"] == 0.05    # block holds 0.19, 0.01 and 0.05
    assert found["NW.c"] == {
        "rule": "NW.c", "kind": "enclosure", "value": 0.31,
        "layers": ["NWell", "P+Activ", "ThickGateOx"], "sources": ["sg13g2_maximal.drc:7"],
        "text": "Min. NWell enclosure of P+Activ not inside ThickGateOx"}
    assert "Cnt.g" not in found               # no "= N": not a numeric rule


def test_tech_default_wins_over_tech_mod(kit):
    assert read(kit)["Gat.a"]["value"] == 0.13   # tech_mod.json says 0.10


def test_larger_minimum_kept_with_both_sources(kit):
    found = read(kit)
    assert found["Gat.b"]["value"] == 0.20       # maximal 0.20, deck 0.18
    assert found["Gat.b"]["sources"] == ["sg13g2_maximal.drc:19", "feol/5_8_gatpoly.drc:8"]
    assert found["Act.b"]["value"] == 0.210001   # deck 0.210001 just past maximal 0.21
    assert found["Act.b"]["sources"] == ["sg13g2_maximal.drc:22", "feol/5_5_activ.drc:4"]


def test_loop_names_each_metal(kit):
    found = read(kit)
    assert [found[name]["value"] for name in ("M2.a", "M3.a")] == [0.20, 0.20]
    assert found["M3.a"]["layers"] == ["Metal3"] and "M4.a" not in found


@pytest.mark.parametrize("fragment, replaces, names", [
    ("garbled.drc", "sg13g2_maximal.drc", ["sg13g2_maximal.drc:4", "0.6x"]),
    ("disagreeing.drc", "sg13g2_maximal.drc", ["sg13g2_maximal.drc:4", "0.31", "0.311"]),
    ("exact_conflict.drc", "sg13g2_maximal.drc", ["sg13g2_maximal.drc:4", "feol/5_14_cont.drc:4"]),
    ("max_conflict.drc", "sg13g2_maximal.drc", ["sg13g2_maximal.drc:4", "sg13g2_maximal.drc:7"]),
    ("missing_key.drc", "feol/5_8_gatpoly.drc", ["5_8_gatpoly.drc:2", "'Gat_z'"]),
])
def test_stops(kit, fragment, replaces, names):
    shutil.copy(FRAGMENTS / "stops" / fragment, kit / DECKS / replaces)
    with pytest.raises(Stop) as stop:
        rules.read_kit(kit)
    assert all(name in str(stop.value) for name in names), str(stop.value)


@pytest.mark.parametrize("missing", [
    "", DECKS, f"{DECKS}/sg13g2_maximal.drc", f"{DECKS}/sg13g2_tech_default.json",
    "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
])
def test_missing_file_stops(kit, missing):
    gone = kit / missing
    shutil.rmtree(gone) if gone.is_dir() else gone.unlink()
    with pytest.raises(Stop, match="no such file"):
        rules.read_kit(kit)


def test_unknown_kit_stops(tmp_path):
    with pytest.raises(Stop, match="nokit: not a kit"):
        rules.read_kit(tmp_path / "nokit")


def test_load(kit, tmp_path):
    output = tmp_path / "rules.json"
    rules.run(SimpleNamespace(pdk=str(kit), output=str(output)))
    document = json.loads(output.read_text())
    assert "(generated file; do not edit)" in document["generated_by"]
    assert [e["rule"] for e in document["rules"]] == sorted(e["rule"] for e in document["rules"])
    loaded = rules.load(output)
    assert (loaded["Cnt.c"], loaded.grid, loaded.entry("Cnt.a")["kind"]) == (0.07, 0.005, "exact")
    with pytest.raises(Stop, match=r"rules.json: no rule 'nope'"):
        loaded["nope"]


def test_kit_fixture_figures():
    """tests/cases/rules.json, from `inlaycell rules --pdk $PDK_ROOT/ihp-sg13g2`; figures from the kit's decks."""
    kit = rules.load(FRAGMENTS.parent / "rules.json")
    assert {name: kit[name] for name in ("NW.a", "NW.c", "V1.c1", "M1.b", "Gat.a", "pSD.j", "Act.b")} == {
        "NW.a": 0.62, "NW.c": 0.31, "V1.c1": 0.05, "M1.b": 0.18, "Gat.a": 0.13, "pSD.j": 0.3, "Act.b": 0.21}
    assert (kit.entry("Cnt.a")["kind"], kit["Cnt.a"]) == ("exact", 0.16)
    assert (kit.entry("LU.d")["kind"], kit["LU.d"], kit.grid) == ("max", 6.0, 0.005)
