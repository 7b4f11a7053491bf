import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from inlaycell import rules
from inlaycell.kit import kit_folder
from inlaycell.errors import Stop

FIXTURES = Path(__file__).parent / "fixtures"
CASES = Path(__file__).parent / "cases" / "rules_fragments"
DECKS = "libs.tech/klayout/tech/drc/rule_decks"
TECH_DEFAULT = f"{DECKS}/sg13g2_tech_default.json"
TECH_MOD = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


@pytest.fixture
def kit(tmp_path):
    return Path(shutil.copytree(FIXTURES / "ihp-sg13g2", tmp_path / "ihp-sg13g2"))


def read(kit):
    return {entry["rule"]: entry for entry in rules.read_kit(kit)}


def set_table_value(kit, table, key, value):
    path = kit / table
    text, count = re.subn(rf'("{key}":\s*)[^,\n]+', rf"\g<1>{value}", path.read_text())
    assert count == 1, f"{table}: {key} found {count} times"
    path.write_text(text)


# KIT EXCERPTS

def excerpt_table():
    rows = re.findall(r"^\| (ihp-sg13g2/\S+) \| (\S+) \| ([\d, -]+) \|$",
                      (FIXTURES / "README.md").read_text(), re.MULTILINE)
    assert rows, "tests/fixtures/README.md lists no excerpt"
    return rows


def test_every_fixture_file_is_listed():
    listed = {fixture for fixture, _, _ in excerpt_table()}
    present = {path.relative_to(FIXTURES).as_posix() for path in (FIXTURES / "ihp-sg13g2").rglob("*") if path.is_file()}
    assert listed == present


@pytest.mark.parametrize("fixture, source, ranges", excerpt_table())
def test_fixture_is_kit_excerpt(fixture, source, ranges):
    kit_lines = (kit_folder() / source).read_text().splitlines()
    expected = []
    for span in ranges.split(","):
        first, _, last = span.strip().partition("-")
        expected += kit_lines[int(first) - 1:int(last or first)]
    assert (FIXTURES / fixture).read_text().splitlines() == expected


def test_kit_release_as_recorded():
    recorded = re.search(r'newest section is headed "([^"]+)"', (FIXTURES / "README.md").read_text())
    changelog = (kit_folder() / "CHANGELOG.md").read_text()
    assert recorded and re.search(r"^## (\[.+)$", changelog, re.MULTILINE).group(1) == recorded.group(1)


# RULE KINDS AND FORMS

@pytest.mark.parametrize("rule, kind, value", [
    ("Gat.a", "width", 0.13),
    ("Gat.b", "space", 0.18),
    ("Cnt.c", "enclosure", 0.07),
    ("Gat.c", "extension", 0.18),   # output inside an .each block
    ("Act.d", "area", 0.122),
    ("Cnt.a", "exact", 0.16),       # "Min. and max."
    ("LU.d", "max", 6.0),
])
def test_each_kind(kit, rule, kind, value):
    assert (read(kit)[rule]["kind"], read(kit)[rule]["value"]) == (kind, value)


def test_table_value_rounded(kit):
    set_table_value(kit, TECH_DEFAULT, "Cnt_c", "0.0700000004")
    assert read(kit)["Cnt.c"]["value"] == 0.07


def test_maximal_text_form(kit):
    found = read(kit)
    assert found["NW.a"]["value"] == 0.62     # block holds no number (NWell_NW_a.dup)
    assert found["V1.c1"]["value"] == 0.05    # block holds 0.19, 0.01 and 0.05
    assert found["NW.c"] == {
        "rule": "NW.c", "kind": "enclosure", "value": 0.31,
        "layers": ["NWell", "P+Activ", "ThickGateOx"], "sources": ["sg13g2_maximal.drc:24"],
        "text": "Min. NWell enclosure of P+Activ not inside ThickGateOx"}
    assert found["LU.d"]["sources"] == ["sg13g2_maximal.drc:49"]   # tab-indented block
    assert "Cnt.g" not in found               # no "= N", so no numeric rule


# tech_default.json wins either way round, whichever value is the larger
@pytest.mark.parametrize("default, mod", [(0.13, 0.10), (0.10, 0.13)])
def test_tech_default_wins_over_tech_mod(kit, default, mod):
    set_table_value(kit, TECH_DEFAULT, "Gat_a", default)
    set_table_value(kit, TECH_MOD, "Gat_a", mod)
    assert read(kit)["Gat.a"]["value"] == default


def test_key_only_in_tech_mod(kit):
    assert "Act_b" not in (kit / TECH_DEFAULT).read_text()
    assert read(kit)["Act.b"]["value"] == 0.21


def test_larger_minimum_kept_with_both_sources(kit):
    shutil.copy(CASES / "merge" / "sg13g2_maximal.drc", kit / DECKS / "sg13g2_maximal.drc")
    set_table_value(kit, TECH_MOD, "Act_b", "0.210001")
    found = read(kit)
    assert found["Gat.b"]["value"] == 0.20       # maximal 0.20 over deck 0.18
    assert found["Gat.b"]["sources"] == ["sg13g2_maximal.drc:3", "feol/5_8_gatpoly.drc:30"]
    assert found["Act.b"]["value"] == 0.210001   # deck 0.210001 just past maximal 0.21
    assert found["Act.b"]["sources"] == ["sg13g2_maximal.drc:6", "feol/5_5_activ.drc:23"]


def test_loop_names_each_metal(kit):
    found = read(kit)
    assert [found[f"M{n}.a"]["value"] for n in (2, 3, 4, 5)] == [0.20] * 4   # mets_lay holds metal2 to metal5
    assert found["M5.a"]["layers"] == ["Metal5"] and "M6.a" not in found


# WIDTH AND RUN CONDITIONS

def test_conditions_come_from_the_keys_the_deck_reads(kit):
    # the deck halves Mn_e_w (0.39) to size the layer down and up, and its message prints 0.195
    found = read(kit)
    for metal in (2, 5):
        entry = found[f"M{metal}.e"]
        assert entry["value"] == 0.24
        assert entry["conditions"] == {"wider": {"value": 0.39, "source": "Mn_e_w"},
                                       "run": {"value": 1.0, "source": "Mn_e_cr"}}
        assert "wider than 0.39 µm" in entry["text"] and "0.195" not in entry["text"]
    assert "conditions" not in found["M2.a"]


def test_a_condition_follows_the_computation_not_the_message(kit):
    # the message prints Mn_e_w (0.39), the sizing keeps lines wider than twice it
    shutil.copy(CASES / "conditions" / "unhalved.drc", kit / DECKS / "beol/5_17_metaln.drc")
    set_table_value(kit, TECH_DEFAULT, "Mn_e_w", 0.4)
    entry = read(kit)["M3.e"]
    assert entry["conditions"]["wider"] == {"value": 0.8, "source": "Mn_e_w"}
    assert "wider than 0.8 µm" in entry["text"]


# every width and run condition of the committed rules against the kit's own table
def test_every_condition_equals_its_key_in_the_kits_table():
    table = json.loads((kit_folder() / TECH_DEFAULT).read_text())["drc_rules"]
    found = {}
    for entry in json.loads((CASES.parent / "rules.json").read_text())["rules"]:
        for name, condition in entry.get("conditions", {}).items():
            found[(entry["rule"], name)] = (condition["value"], table[condition["source"]])
    assert {("M1.e", "wider"), ("M1.e", "run"), ("M2.e", "wider"), ("TM2.bR", "wider")} <= set(found)
    assert found[("M1.e", "wider")] == (0.3, 0.3)
    assert {rule: pair for rule, pair in found.items() if pair[0] != pair[1]} == {}


# STOPS

@pytest.mark.parametrize("fragment, replaces, names", [
    # the value is not a number
    ("garbled.drc", "sg13g2_maximal.drc", ["sg13g2_maximal.drc:3", "0.6x"]),
    # the block checks 0.31, the text says 0.311
    ("disagreeing.drc", "sg13g2_maximal.drc", ["sg13g2_maximal.drc:3", "0.31", "0.311"]),
    # Cnt.a: 0.161 in the maximal deck, 0.16 in the Cont deck
    ("exact_conflict.drc", "sg13g2_maximal.drc", ["sg13g2_maximal.drc:3", "feol/5_14_cont.drc:23"]),
    # two LU.d maximums, 6.00 and 6.01
    ("max_conflict.drc", "sg13g2_maximal.drc", ["sg13g2_maximal.drc:3", "sg13g2_maximal.drc:6"]),
    # a drc_rules key that neither JSON table gives
    ("missing_key.drc", "feol/5_8_gatpoly.drc", ["5_8_gatpoly.drc:1", "'Gat_z'"]),
    # a width key that the block reads in a way the reader does not know
    ("condition_unread.drc", "beol/5_17_metaln.drc", ["5_17_metaln.drc:2", "M2.e", "Mn_e_w"]),
    # a width key that neither JSON table gives
    ("condition_missing_key.drc", "beol/5_17_metaln.drc", ["5_17_metaln.drc:2", "'Mn_e_z'"]),
])
def test_stops(kit, fragment, replaces, names):
    shutil.copy(CASES / "stops" / fragment, kit / DECKS / replaces)
    with pytest.raises(Stop) as stop:
        rules.read_kit(kit)
    assert all(name in str(stop.value) for name in names), str(stop.value)


@pytest.mark.parametrize("table", [TECH_DEFAULT, TECH_MOD])
def test_table_not_json_stops(kit, table):
    path = kit / table
    path.write_text(path.read_text().replace('"grid": 0.005,', '"grid": 0.005,,'))
    with pytest.raises(Stop, match=r"\.json:3: not JSON"):
        rules.read_kit(kit)


def test_lyp_not_xml_stops(kit):
    path = kit / "libs.tech/klayout/tech/sg13g2.lyp"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:25]))   # cut inside the first <properties>
    with pytest.raises(Stop, match=r"sg13g2.lyp:\d+: not XML"):
        rules.read_kit(kit)


@pytest.mark.parametrize("missing", [
    "", DECKS, f"{DECKS}/sg13g2_maximal.drc", TECH_DEFAULT, TECH_MOD, "libs.tech/klayout/tech/sg13g2.lyp",
])
def test_missing_file_stops(kit, missing):
    gone = kit / missing
    shutil.rmtree(gone) if gone.is_dir() else gone.unlink()
    with pytest.raises(Stop, match="no such file"):
        rules.read_kit(kit)


def test_unknown_kit_stops(tmp_path):
    with pytest.raises(Stop, match="nokit: not a kit"):
        rules.read_kit(tmp_path / "nokit")


# RULES.JSON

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


# each figure read from its own line of the kit's maximal deck or tech_default.json, apart from rules.py
def test_kit_fixture_figures():
    kit = rules.load(CASES.parent / "rules.json")
    assert {name: kit[name] for name in ("NW.a", "NW.c", "V1.c1", "M1.b", "Gat.a", "pSD.j", "Act.b")} == {
        "NW.a": 0.62, "NW.c": 0.31, "V1.c1": 0.05, "M1.b": 0.18, "Gat.a": 0.13, "pSD.j": 0.3, "Act.b": 0.21}
    assert (kit.entry("Cnt.a")["kind"], kit["Cnt.a"]) == ("exact", 0.16)
    assert (kit.entry("LU.d")["kind"], kit["LU.d"], kit.grid) == ("max", 6.0, 0.005)
