import json
import re
import sys
import time
from pathlib import Path

from inlaycell import netlist, openloop, spice
from inlaycell.char import decks, latch, logic, tables
from inlaycell.errors import Stop, read_text
from inlaycell.write import liberty


def kind_of(path):
    """filler, tap, latch or logic, from the schematic's *.CLASS line and, for a latch, its ports and loop."""
    text = read_text(path, "netlist")
    found = re.search(r"^\*\.CLASS\s+CORE\s+(\w+)", text, re.M | re.I)
    if not found:
        return "latch" if is_latch(path) else "logic"
    classes = {"SPACER": "filler", "WELLTAP": "tap"}
    if found.group(1).upper() not in classes:
        raise Stop(f"{path}: *.CLASS CORE {found.group(1)} is not a class that char knows (SPACER, WELLTAP)")
    return classes[found.group(1).upper()]


def is_latch(path):
    """A cell with the ternary latch's ports and one cross-coupled pair."""
    subckt = openloop.read_subckt(Path(path))
    if set(subckt.ports) != set(latch.PINS) | {"VDD", "VSS"}:
        return False
    try:
        openloop.find_loop(subckt)
    except Stop:
        return False
    return True


def area(lef, cell):
    """Width times height from the LEF's SIZE, in um2."""
    try:
        text = Path(lef).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise Stop(f"{lef}: no such LEF; draw the cell first (make gds CELLS={cell})") from None
    found = re.search(rf"^MACRO\s+{re.escape(cell)}\b.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M | re.S)
    if not found:
        raise Stop(f"{lef}: MACRO {cell} gives no SIZE")
    return float(found.group(1)) * float(found.group(2))


def simulate(found, netlist_path, subckt, corner, folder, label, slews=range(len(decks.SLEWS)), workers=None):
    """The rows of every arc and side state at the slews given, each run once, and the leakage deck.

    Returns (rows, their results, the leakage power of every input state, and its supply current).
    """
    ports = decks.ports_of(netlist_path, subckt)
    planned = [decks.Row(arc, side, slew, str(netlist_path), subckt, ports, corner)
               for arc in found.arcs for side in arc.sides for slew in slews]
    jobs = [decks.timing(row) for row in planned] + [decks.leakage(found, netlist_path, subckt, ports, corner)]
    results = spice.run_all(jobs, folder, f"{label} {subckt} {corner.name}", workers=workers)
    return (planned, results[:-1], tables.leakage(found, results[-1], corner.vdd),
            tables.drawn(found, results[-1]))


def run(args):
    chosen = spice.corners(args.corner.split(","))
    schematic = Path(args.netlist)
    cell = netlist.read(schematic)
    kind = kind_of(schematic)
    size = area(args.lef or f"build/lef/{cell.name}.lef", cell.name)
    out = Path(args.out)
    if kind in ("filler", "tap") and cell.devices:
        raise Stop(f"{schematic}: {cell.name} is a {kind} cell and holds devices")
    if kind == "logic":
        found = logic.read(cell)
    if kind in ("logic", "latch"):
        extracted = Path(args.extracted or f"build/extracted/{cell.name}.spice")
        if not extracted.is_file():
            raise Stop(f"{extracted}: no extracted netlist; char reads the one that signoff extracts "
                       f"(make extract)")

    for corner in chosen:
        began = time.monotonic()
        target = out / cell.name / f"{corner.name}.lib"
        if kind == "latch":
            done, figures = latch.characterise(latch.read(extracted, cell.name), corner, size,
                                               Path(args.runs) / cell.name / corner.name, args.workers)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.with_suffix(".json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n",
                                                   encoding="utf-8")
        elif kind != "logic":
            done = tables.Characterised(cell.name, corner, size, kind)
        else:
            folder = Path(args.runs) / cell.name / corner.name
            planned, results, leakages, drawn = simulate(found, extracted, cell.name, corner, folder, "char",
                                                         workers=args.workers)
            done = tables.cell(found, corner, size, tables.assemble(planned, results, folder, drawn), leakages)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(liberty.library(corner, [liberty.cell(done)]), encoding="utf-8")
        print(f"char {cell.name} {corner.name}: {target} in {time.monotonic() - began:.1f} s", file=sys.stderr)
    return 0
