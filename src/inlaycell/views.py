import sys
from pathlib import Path

from inlaycell import liberty as reader
from inlaycell import netlist, spice
from inlaycell.char import decks, latch
from inlaycell.errors import Stop
from inlaycell.write import cdl, liberty, verilog

POINT = (decks.SLEWS[decks.MIDDLE], decks.LOADS[decks.MIDDLE])


def release_window(out, cell, corners):
    """A latch's least release window over corners, histories and orders in ns, from char's figures; None for
    other cells."""
    paths = {corner.name: out / "lib" / cell / f"{corner.name}.json" for corner in corners}
    if not any(path.is_file() for path in paths.values()):
        return None
    return min(ps for name, path in paths.items() for orders in latch.read_figures(path, name)["window_ps"].values()
               for ps in orders.values()) * 1e-3


def run(args):
    out = Path(args.out)
    corners = spice.corners(args.corner.split(","))

    # Liberty, one library a corner
    merged = {}
    for corner in corners:
        fragments = []
        for cell in args.cells:
            path = out / "lib" / cell / f"{corner.name}.lib"
            if not path.is_file():
                raise Stop(f"{path}: not characterised yet (make lib)")
            fragments.append((path, path.read_text(encoding="utf-8")))
        target = out / "lib" / f"{liberty.name(corner)}.lib"
        target.write_text(liberty.merge(corner, fragments), encoding="utf-8")
        merged[corner.name] = target
        print(f"views: {target}", file=sys.stderr)

    # Verilog, with the first corner's delays
    library = reader.read(merged[corners[0].name])
    (out / "verilog").mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        schematic = netlist.read(f"cells/{cell}.cir")
        ports = [port for port in schematic.ports if port.upper() not in netlist.SUPPLIES]
        text = verilog.module(library.one("cell", cell), ports, POINT, str(merged[corners[0].name]),
                              window=release_window(out, cell, corners))
        (out / "verilog" / f"{cell}.v").write_text(text, encoding="utf-8")
    print(f"views: {out / 'verilog'}/*.v from {merged[corners[0].name]}", file=sys.stderr)

    # CDL
    target = out / "lib" / "inlaycell.cdl"
    target.write_text(cdl.library([f"cells/{cell}.cir" for cell in args.cells]), encoding="utf-8")
    print(f"views: {target}", file=sys.stderr)
    return 0
