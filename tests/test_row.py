import itertools
from pathlib import Path

import pytest

from inlaycell import netlist, place
from inlaycell.draw import contact, row

CASES = Path(__file__).parent / "cases" / "netlists"


def shifts_of(cell, kit_rules):
    placement = place.place(cell, kit_rules)
    ports = {p for p in cell.ports if p not in netlist.SUPPLIES}
    found = {}
    for kind, other in (("nmos", "pmos"), ("pmos", "nmos")):
        columns = placement.rows[kind]
        leaving = row.exits(columns, placement.rows[other], ports, kind)
        found[kind] = [round(s, 3) for c, s in zip(columns, row.pad_shifts(columns, leaving, kit_rules))
                       if c.kind == "gate"]
    return placement, found


def test_a21oi_pads(kit_rules):
    # NMOS VSS B1 Y A1 n1 A2 VSS: only Y leaves the row, so B1's pad moves left and A1's right by
    # 0.08 + 0.18 + 0.105 - 0.255 = 0.11, and A2's follows A1's, whose pad would otherwise come 0.10 from it.
    # PMOS Y B1 n2 A1 VDD A2 n2: B1 has a leaving net on both sides, and A1 (right) and A2 (left) would
    # close on each other, so all three stay centred.
    _, found = shifts_of(netlist.read(Path(__file__).parents[1] / "cells" / "a21oigr_1.cir"), kit_rules)
    assert found == {"nmos": [-0.11, 0.11, 0.11], "pmos": [0.0, 0.0, 0.0]}


def test_mixed_lengths_keep_gat_b(kit_rules):
    # one NMOS chain of L 0.15, 0.15, 0.20, 0.20, 0.13 and 0.30: the passes used to leave pads 0.155 and
    # 0.17 apart; the chain now goes back to centred pads
    cell = netlist.read(CASES / "padchain.cir")
    placement, found = shifts_of(cell, kit_rules)
    assert found["nmos"] == [0.0] * 6


def chain(lengths, r):
    columns, x = [place.Column("sd", "s0", 0.0, None, 0, 0.74, None)], 0.0
    for k, length in enumerate(lengths):
        offset = length / 2 + r["Cnt.f"] + r["Cnt.a"] / 2
        x = round(x + offset, 6)
        columns.append(place.Column("gate", f"g{k}", x, None, 0, 0.74, length))
        x = round(x + offset, 6)
        columns.append(place.Column("sd", f"s{k + 1}", x, None, 0, 0.74, None))
    return columns


def test_no_pads_closer_than_gat_b(kit_rules):
    # every chain of four gates with L from 0.13, 0.15 and 0.20 and every pattern of leaving S/D columns
    found = []
    for lengths in itertools.product((0.13, 0.15, 0.20), repeat=4):
        columns = chain(lengths, kit_rules)
        for pattern in itertools.product((False, True), repeat=5):
            leaving = [False] * len(columns)
            for k, leaves in enumerate(pattern):
                leaving[2 * k] = leaves
            shifts = row.pad_shifts(columns, leaving, kit_rules)
            if row._crowded_chains(columns, shifts, kit_rules):
                found.append((lengths, pattern))
    assert found == []


@pytest.mark.parametrize("y0, y1, centres", [
    (0.55, 1.15, [0.68, 1.02]),       # 0.60 span: two Cont (0.50), 0.10 over, 0.05 each side
    (0.55, 1.155, [0.68, 1.02]),      # 0.605: 0.105 over, 0.0525 each side is off the grid; 0.05 below
    (0.55, 0.715, [0.63]),            # 0.165: one Cont, 0.005 over, all of it above
])
def test_cont_column_on_the_grid(kit_rules, y0, y1, centres):
    assert contact.column(kit_rules, y0, y1) == pytest.approx(centres)
