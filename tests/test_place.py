import json
from pathlib import Path

import pytest

from inlaycell import netlist, place
from inlaycell.place import layout
from inlaycell.errors import Stop


def read(tmp_path, name, ports, cards):
    path = tmp_path / f"{name}.cir"
    path.write_text(f".subckt {name} {ports}\n" + "\n".join(cards) + "\n.ends\n")
    return netlist.read(path)


def nmos(name, d, g, s, w=0.74):
    return f"{name} {d} {g} {s} VSS sg13_lv_nmos w={w}u l=0.13u ng=1"


def pmos(name, d, g, s, w=1.12):
    return f"{name} {d} {g} {s} VDD sg13_lv_pmos w={w}u l=0.13u ng=1"


def names(chain):
    return [item if isinstance(item, str) else item.name for item in chain]


def row_devices(cell, kind):
    return [device for device in cell.devices if device.kind == kind]


def gates(placement, kind):
    return {column.net: round(column.x, 3) for column in placement.rows[kind] if column.kind == "gate"}


def assert_complete(cell, placement):
    placed = [column.device.name for columns in placement.rows.values() for column in columns
              if column.kind == "gate"]
    assert sorted(placed) == sorted(device.name for device in cell.devices)
    for columns in placement.rows.values():
        xs = [column.x for column in columns]
        assert xs == sorted(xs) and len(set(xs)) == len(xs)
    # leftmost Activ edge at x = 0, so the leftmost S/D column sits one reach (0.15) in
    assert min(columns[0].x for columns in placement.rows.values()) == pytest.approx(0.15)


# CHAINS

def test_nand2_nmos_is_one_chain(tmp_path):
    # VSS -MN1- n1 -MN0- Y is one trail; it is read from VSS because VSS sorts before Y
    cell = read(tmp_path, "nand2", "A B Y VDD VSS",
                [nmos("MN0", "Y", "A", "n1"), nmos("MN1", "n1", "B", "VSS"),
                 pmos("MP0", "Y", "A", "VDD"), pmos("MP1", "Y", "B", "VDD")])
    assert [names(chain) for chain in place.chains(row_devices(cell, "nmos"))] == [
        ["VSS", "MN1", "n1", "MN0", "Y"]]


def test_parallel_pair_is_one_closed_chain(tmp_path):
    # Y and VSS both have degree 2, so one closed trail cut at VSS, MN0 first
    cell = read(tmp_path, "nor2", "A B Y VSS",
                [nmos("MN0", "Y", "A", "VSS"), nmos("MN1", "Y", "B", "VSS")])
    assert [names(chain) for chain in place.chains(cell.devices)] == [["VSS", "MN0", "Y", "MN1", "VSS"]]


def test_four_odd_nets_give_two_chains(tmp_path):
    # VSS has degree 3 and n1, n2, n3 degree 1: four odd nets, two trails of 2 and 1 devices
    cell = read(tmp_path, "star", "A B C VSS",
                [nmos("MN0", "n1", "A", "VSS"), nmos("MN1", "n2", "B", "VSS"), nmos("MN2", "n3", "C", "VSS")])
    found = place.chains(cell.devices)
    assert sorted(len(chain) // 2 for chain in found) == [1, 2]
    assert sorted(name for chain in found for name in names(chain)[1::2]) == ["MN0", "MN1", "MN2"]
    for chain in found:
        for left, device, right in zip(chain[0::2], chain[1::2], chain[2::2]):
            assert {left, right} == {device.terminals["s"], device.terminals["d"]}


def test_unequal_widths_do_not_share(tmp_path):
    # the 0.74 um device comes first because narrower groups are taken first
    cell = read(tmp_path, "mixed", "A B Y VSS",
                [nmos("MN0", "Y", "A", "n1", w=1.0), nmos("MN1", "n1", "B", "VSS")])
    assert [names(chain) for chain in place.chains(cell.devices)] == [["VSS", "MN1", "n1"], ["Y", "MN0", "n1"]]


def test_columns_of_two_chains(tmp_path, kit_rules):
    # S/D 0, gate 0.255, S/D 0.51; next chain at 0.51 + 0.51 = 1.02, gate 1.275, S/D 1.53; Activ -0.15 to 1.68
    cell = read(tmp_path, "pair", "A B Y VSS",
                [nmos("MN0", "Y", "A", "n1", w=1.0), nmos("MN1", "n1", "B", "VSS")])
    row = place.layout([[chain] for chain in place.chains(cell.devices)], ((1, False, 0), (0, True, 0)), kit_rules)
    assert [column.x for column in row.columns] == pytest.approx([0, 0.255, 0.51, 1.02, 1.275, 1.53])
    assert [column.net for column in row.columns] == ["Y", "A", "n1", "n1", "B", "VSS"]
    assert [column.chain for column in row.columns] == [0, 0, 0, 1, 1, 1]
    assert [column.width for column in row.columns] == [1.0] * 3 + [0.74] * 3
    assert (row.left, row.right) == (-30, 336)


# PLACEMENT

def test_least_span_wins_over_a_widening_alignment(tmp_path, kit_rules):
    # NMOS VSS -A- n1 -B- n2 -C- Y has gates at 0.255, 0.765, 1.275; PMOS VDD -C- p1 -D- Y at 0.255, 0.765.
    # Only C gates both rows. Both unflipped, C lines up at offset 1.02 and the PMOS Activ ends at 2.19,
    # span 2.34. With the PMOS flipped, C lines up at offset 0.51 inside the NMOS Activ, span 1.83.
    # After the 0.15 shift: NMOS A 0.405, B 0.915, C 1.425; PMOS D 0.915, C 1.425.
    # Offsets scored: 2 + 2 + 1 + 2 = 7.
    cell = read(tmp_path, "chain3", "A B C D Y VDD VSS",
                [nmos("MN0", "n1", "A", "VSS"), nmos("MN1", "n2", "B", "n1"), nmos("MN2", "Y", "C", "n2"),
                 pmos("MP0", "p1", "C", "VDD"), pmos("MP1", "Y", "D", "p1")])
    placement = place.place(cell, kit_rules)
    assert placement.span == pytest.approx(1.83)
    assert (placement.misaligned, placement.distance, placement.tried) == (0, 0, 7)
    assert gates(placement, "nmos") == {"A": 0.405, "B": 0.915, "C": 1.425}
    assert gates(placement, "pmos") == {"D": 0.915, "C": 1.425}
    assert_complete(cell, placement)

    unflipped = ((0, False, 0),)
    lower = place.layout([place.chains(row_devices(cell, "nmos"))], unflipped, kit_rules)
    upper = place.layout([place.chains(row_devices(cell, "pmos"))], unflipped, kit_rules)
    assert place.score(lower, upper, 204, ["C"]) == (0, 468, 0)


def test_past_the_cap_goes_greedy(tmp_path, kit_rules):
    # two chains a row: 2! * 2^2 = 8 arrangements each, 64 pairs with one offset or more each, over a cap
    # of 4. The ordered search stops at 4; the greedy moves from its best may score 4 more at most.
    cell = read(tmp_path, "wide", "A B C Y VDD VSS",
                [nmos("MN0", "n1", "A", "VSS"), nmos("MN1", "n2", "B", "VSS"), nmos("MN2", "Y", "C", "VSS"),
                 pmos("MP0", "Y", "A", "VDD"), pmos("MP1", "Y", "B", "VDD", w=0.84),
                 pmos("MP2", "Y", "C", "VDD", w=0.84)])
    placement = place.place(cell, kit_rules, cap=4)
    assert (placement.search, placement.cap_reached, placement.cap) == ("greedy", True, 4)
    assert 4 < placement.tried <= 8
    assert placement.report()["chains"] == {"nmos": 2, "pmos": 2}
    assert_complete(cell, placement)


def test_eight_device_row_ends_within_the_count(kit_rules, monkeypatch):
    # DR9: 8 NMOS devices searched one by one are 8! * 2^8 = 10.3 million orders. As chains the NMOS row
    # is 5 (two diode loads of their own width, and three trails of the 0.74 um devices at VSS) and the PMOS
    # row 4, so 5! * 2^5 * 4! * 2^4 = 1.47 million pairs: the ordered search stops at the cap and the greedy
    # moves end within one more cap.
    path = Path(__file__).parent / "cases" / "netlists" / "latch_rows.cir"
    cell = netlist.read(path)
    built = []
    monkeypatch.setattr(place, "layout", lambda *args: built.append(args) or layout(*args))
    placement = place.place(cell, kit_rules)
    report = placement.report()
    assert report["chains"] == {"nmos": 5, "pmos": 4}
    assert (report["search"], report["cap_reached"]) == ("greedy", True)
    assert place.PLACEMENT_CAP < report["tried"] <= 2 * place.PLACEMENT_CAP
    assert_complete(cell, placement)

    # the search leaves its loops at the cap: 10^5 placements of one offset or more are at most 261 NMOS
    # orders of 384 PMOS ones, where the whole search would lay out all 3,840 + 384 rows
    assert len(built) < 1000


def test_gates_that_cannot_line_up_still_place(tmp_path, kit_rules):
    # NMOS gates A and B are 0.51 apart in one chain; the PMOS ones sit in two chains of unequal width,
    # 1.02 apart. At most one net lines up, so 2 gates are misaligned and the other net's pair is
    # 0.51 apart each way (distance 1.02). The PMOS row alone is 3 * 0.51 + 0.3 = 1.83 wide.
    cell = read(tmp_path, "skew", "A B Y VDD VSS",
                [nmos("MN0", "Y", "A", "n1"), nmos("MN1", "n1", "B", "VSS"),
                 pmos("MP0", "Y", "A", "VDD"), pmos("MP1", "Y", "B", "VDD", w=0.84)])
    placement = place.place(cell, kit_rules)
    assert placement.misaligned == 2
    assert placement.span == pytest.approx(1.83)
    assert placement.distance == pytest.approx(1.02)
    assert_complete(cell, placement)


def test_smaller_span_wins_in_either_order():
    wide, narrow = ((0, 468, 0), "wide"), ((0, 366, 0), "narrow")
    assert place.select([wide, narrow]) == narrow
    assert place.select([narrow, wide]) == narrow
    # fewer misaligned gates outrank a smaller span
    assert place.select([((1, 300, 0), "short"), wide]) == wide
    # a tie keeps the first
    assert place.select([((0, 366, 0), "first"), ((0, 366, 0), "second")])[1] == "first"


def test_a21oi(tmp_path, kit_rules):
    # NMOS Y-VSS (MN0, B1), n1-VSS (MN2, A2), Y-n1 (MN1, A1) is a loop of even nets: one closed chain
    # VSS -B1- Y -A1- n1 -A2- VSS. PMOS Y-n2 (MP2, B1) and two n2-VDD (MP0 A1, MP1 A2) leave Y and n2 odd:
    # one chain Y -B1- n2 -A1- VDD -A2- n2, the parallel pair in device-name order.
    # Both unflipped, B1, A1, A2 meet at 0.255, 0.765, 1.275 at offset 0: nothing misaligned and both
    # Activ -0.15 to 1.68, span 3 * 0.51 + 2 * 0.15 = 1.83.
    # Variants: the NMOS loop read from VSS, Y or n1 (3), the PMOS chain with its parallel pair either way
    # (2). With flips that is 6 x 4 = 24 pairs, each scoring offset 0 and at most one offset a shared net.
    cell = read(tmp_path, "a21oigr_1", "A1 A2 B1 Y VDD VSS",
                [nmos("MN0", "Y", "B1", "VSS"), nmos("MN2", "n1", "A2", "VSS"), nmos("MN1", "Y", "A1", "n1"),
                 pmos("MP2", "Y", "B1", "n2"), pmos("MP1", "n2", "A2", "VDD"), pmos("MP0", "n2", "A1", "VDD")])
    assert names(place.chains(row_devices(cell, "pmos"))[0]) == ["Y", "MP2", "n2", "MP0", "VDD", "MP1", "n2"]
    placement = place.place(cell, kit_rules)
    report = placement.report()
    assert 24 <= report.pop("tried") <= 24 * 4
    assert report == {"span": 1.83, "cap": place.PLACEMENT_CAP, "cap_reached": False,
                      "search": "exhaustive", "misaligned": 0, "distance": 0.0,
                      "chains": {"nmos": 1, "pmos": 1}}
    assert json.loads(json.dumps(report)) == report
    assert gates(placement, "nmos") == gates(placement, "pmos") == {"B1": 0.405, "A1": 0.915, "A2": 1.425}
    assert_complete(cell, placement)


def test_other_euler_trails_line_up_aoi22(kit_rules):
    # NMOS is the loop Y -A1- n1 -A2- VSS -B2- n2 -B1- Y; PMOS has p1 of degree 4, so its one closed chain
    # can run p1 -A1- VDD -A2- p1 -B2- Y -B1- p1. Both read A1 A2 B2 B1, so nothing is misaligned, and each
    # row is 4 * 0.51 + 2 * 0.15 = 2.34 wide. Read only from its smallest net name, the PMOS chain gave 2
    # gates misaligned and a span of 2.85.
    cell = netlist.read(Path(__file__).parent / "cases" / "netlists" / "aoi22.cir")
    placement = place.place(cell, kit_rules)
    assert (placement.misaligned, placement.span) == (0, pytest.approx(2.34))
    assert_complete(cell, placement)


def test_variants_of_a_loop(tmp_path):
    # three devices in a loop of nets a, b, c: read from a, b or c, each once whichever way round
    cell = read(tmp_path, "loop", "a b c VSS",
                [nmos("MN0", "a", "x", "b"), nmos("MN1", "b", "y", "c"), nmos("MN2", "c", "z", "a")])
    (chain,) = place.chains(cell.devices)
    found = [names(variant) for variant in place.variants(chain)]
    assert len(found) == 3 and len({tuple(v[1::2]) for v in found}) == 3
    assert {v[0] for v in found} == {"a", "b", "c"}


def test_empty_cell_places_nothing(tmp_path, kit_rules):
    cell = read(tmp_path, "fill", "VDD VSS", [])
    placement = place.place(cell, kit_rules)
    assert placement.rows == {"nmos": [], "pmos": []}
    assert placement.span == 0


# REFUSALS

def test_two_fingers_stop(tmp_path, kit_rules):
    cell = read(tmp_path, "inv2", "A Y VDD VSS",
                [nmos("XN0", "Y", "A", "VSS").replace("ng=1", "ng=2"), pmos("XP0", "Y", "A", "VDD")])
    with pytest.raises(Stop, match=r"inv2: XN0 has ng=2 .*not drawn yet"):
        place.place(cell, kit_rules)


# DR27: Cnt.a 0.16 + 2 x Cnt.c 0.07 = 0.30 um is the least width with a Cont at each end
@pytest.mark.parametrize("narrow", ["XN0", "XP0"])
def test_device_one_step_under_the_least_width_stops(tmp_path, kit_rules, narrow):
    widths = {"XN0": 0.74, "XP0": 1.12, narrow: 0.295}
    cell = read(tmp_path, "thin", "A Y VDD VSS",
                [nmos("XN0", "Y", "A", "VSS", w=widths["XN0"]), pmos("XP0", "Y", "A", "VDD", w=widths["XP0"])])
    with pytest.raises(Stop, match=rf"thin: {narrow} is 0.295 um wide, narrower than Cnt.a \+ 2 x Cnt.c = 0.30 um"):
        place.place(cell, kit_rules)


def test_device_at_the_least_width_places(tmp_path, kit_rules):
    cell = read(tmp_path, "thin", "A Y VDD VSS",
                [nmos("XN0", "Y", "A", "VSS", w=0.3), pmos("XP0", "Y", "A", "VDD", w=0.3)])
    assert_complete(cell, place.place(cell, kit_rules))


def test_nmos_without_pmos_stops(tmp_path, kit_rules):
    cell = read(tmp_path, "pulldown", "A Y VSS", [nmos("MN0", "Y", "A", "VSS")])
    with pytest.raises(Stop, match=r"pulldown: NMOS but no PMOS"):
        place.place(cell, kit_rules)
