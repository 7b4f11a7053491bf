import argparse
import re
import sys

from inlaycell.errors import Stop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="inlaycell")
    sub = parser.add_subparsers(dest="command", required=True)

    rules = sub.add_parser("rules", help="read the kit's DRC sources into rules.json")
    rules.add_argument("--pdk", required=True, help="the kit's folder, such as $PDK_ROOT/ihp-sg13g2")
    rules.add_argument("-o", "--output", required=True)

    synth = sub.add_parser("synth", help="draw cells from their .cir netlists")
    synth.add_argument("netlists", nargs="+")
    synth.add_argument("--rules", required=True)
    synth.add_argument("--template", default="ring12")
    synth.add_argument("-o", "--out", default="build")

    openloop = sub.add_parser("openloop", help="the latch's loop broken at one side, swept at each point")
    openloop.add_argument("netlist", nargs="?", help="the cell's .cir; its extracted netlist is used once drawn")
    openloop.add_argument("--corner", help="corners by name, such as tt,ss (default: every corner of --config, "
                                           "or tt,ss of the limits file)")
    openloop.add_argument("--config", help="a signoff configuration whose corners, with those it includes, "
                                           "and the at grid of its openloop rows give the points")
    openloop.add_argument("--vdd", help="supplies in V for every corner, such as 1.08,1.2,1.32")
    openloop.add_argument("--temp", help="temperatures in C for every corner, such as -40,25,125")
    openloop.add_argument("--rules", default="tests/cases/rules.json", help="the kit's rules, for the least width")
    openloop.add_argument("-o", "--out", default="build/openloop")
    openloop.add_argument("--signoff", action="store_true",
                          help="one point under signoff, on $SIGNOFF_NETLIST, printing its figures")
    openloop.add_argument("--no-window", action="store_true", help="scale 1 only, with no sweep of the loads' width")
    openloop.add_argument("--schematic", action="store_true", help="the schematic even where the cell is drawn")

    char = sub.add_parser("char", help="Liberty tables of one cell from its extracted netlist")
    char.add_argument("netlist", help="the cell's schematic, cells/NAME.cir")
    char.add_argument("--corner", default="tt,ss", help="corners of the limits file, such as tt,ss")
    char.add_argument("--extracted", help="the netlist to simulate (default build/extracted/NAME.spice)")
    char.add_argument("--lef", help="the LEF that gives the area (default build/lef/NAME.lef)")
    char.add_argument("--runs", default="build/char", help="folder of the ngspice runs")
    char.add_argument("--workers", type=int, help="ngspice runs at once (default: the cores this process may use)")
    char.add_argument("-o", "--out", default="build/lib", help="writes OUT/NAME/CORNER.lib")

    views = sub.add_parser("views", help="merged Liberty, Verilog and CDL of characterised cells")
    views.add_argument("cells", nargs="+", help="cell names, in the order of the library")
    views.add_argument("--corner", default="tt,ss", help="corners to merge; Verilog takes the first")
    views.add_argument("-o", "--out", default="build")

    sheet = sub.add_parser("datasheet", help="one page a cell, beside the kit's cell of the same function")
    sheet.add_argument("cells", nargs="+")
    sheet.add_argument("--corner", default="tt,ss")
    sheet.add_argument("--lib", default="build/lib", help="folder of the merged Liberty")
    sheet.add_argument("--runs", default="build/datasheets/runs", help="folder of the kit cells' and the latch's ngspice runs")
    sheet.add_argument("-o", "--out", default="build/datasheets")

    bench = sub.add_parser("bench", help="the block's extracted netlist writes and holds every value in every trit")
    bench.add_argument("netlist", help="the block's extracted netlist")
    bench.add_argument("--subckt", default="trit_reg4")
    bench.add_argument("--corner", default="tt,ss")
    bench.add_argument("--runs", default="build/block/bench")
    bench.add_argument("--workers", type=int)
    bench.add_argument("-o", "--out", default="build/block/bench.md", help="the table of every write")

    # argparse reads a value such as -40,25 as an option, so it is joined to its option first
    argv = sys.argv[1:] if argv is None else list(argv)
    for index in range(len(argv) - 1, 0, -1):
        if argv[index - 1] in ("--temp", "--vdd") and re.match(r"-\.?\d", argv[index]):
            argv[index - 1:index + 1] = [f"{argv[index - 1]}={argv[index]}"]

    args = parser.parse_args(argv)
    try:
        if args.command == "rules":
            from inlaycell import rules as module
        elif args.command == "openloop":
            from inlaycell import openloop as module
            if not args.signoff and not args.netlist:
                parser.error("openloop needs a netlist, or --signoff")
            if args.signoff and any((args.corner, args.config, args.vdd, args.temp)):
                parser.error("openloop --signoff takes its point from signoff, not from "
                             "--corner, --config, --vdd or --temp")
        elif args.command == "char":
            from inlaycell.char import run as module
        elif args.command == "views":
            from inlaycell import views as module
        elif args.command == "datasheet":
            from inlaycell import datasheet as module
        elif args.command == "bench":
            from inlaycell import block as module
        else:
            from inlaycell import synth as module
        return module.run(args) or 0
    except Stop as stop:
        print(f"inlaycell {args.command}: {stop}", file=sys.stderr)
        return 1
