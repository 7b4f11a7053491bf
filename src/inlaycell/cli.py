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

    args = parser.parse_args(argv)
    try:
        if args.command == "rules":
            from inlaycell import rules as module
        else:
            from inlaycell import synth as module
        return module.run(args) or 0
    except Stop as stop:
        print(f"inlaycell {args.command}: {stop}", file=sys.stderr)
        return 1
