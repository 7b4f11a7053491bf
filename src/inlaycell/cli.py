import argparse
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

    openloop = sub.add_parser("openloop", help="the latch's loop broken at one side, swept at each corner")
    openloop.add_argument("netlist", nargs="?", help="the cell's .cir; its extracted netlist is used once drawn")
    openloop.add_argument("--corner", default="tt,ss", help="corners of the limits file, such as tt,ss")
    openloop.add_argument("--rules", default="tests/cases/rules.json", help="the kit's rules, for the least width")
    openloop.add_argument("-o", "--out", default="build/openloop")
    openloop.add_argument("--signoff", action="store_true",
                          help="one corner under signoff, on $SIGNOFF_NETLIST, printing its figures")

    args = parser.parse_args(argv)
    try:
        if args.command == "rules":
            from inlaycell import rules as module
        elif args.command == "openloop":
            from inlaycell import openloop as module
            if not args.signoff and not args.netlist:
                parser.error("openloop needs a netlist, or --signoff")
        else:
            from inlaycell import synth as module
        return module.run(args) or 0
    except Stop as stop:
        print(f"inlaycell {args.command}: {stop}", file=sys.stderr)
        return 1
