import re
import sys
from pathlib import Path

from inlaycell import spice
from inlaycell.char import decks
from inlaycell.errors import Stop

CODES = {0: (0, 1), 1: (1, 1), 2: (1, 0)}      # trit: (t1, t0), which the latch gives back as (q1, q0)
PATTERNS = ((0, 1, 2, 0), (1, 2, 0, 1), (2, 0, 1, 2))   # every trit takes every value once
TRITS = 4
WRITES = (1.0, 21.0)         # ns, the rise of the we pulse that writes the pattern before, then the one judged
WIDTH = 10.0                 # ns, each we pulse
CHANGE = 5.0                 # ns after we falls, the data inputs move on
HOLD = 1000.0                # ns after the last fall of we, the outputs are read
EDGE = 0.1                   # ns, every input edge
TRUTH_LOW, TRUTH_HIGH = 0.1, 0.9


def port(name, bit=None):
    return name if bit is None else f"{name}[{bit}]"


def pwl(levels, vdd):
    """A source through (ns, share of vdd) steps, each taking EDGE."""
    points = [f"0 {levels[0][1] * vdd:g}"]
    for time, level in levels[1:]:
        points += [f"{time:g}n {points[-1].split()[1]}", f"{time + EDGE:g}n {level * vdd:g}"]
    return f"pwl({' '.join(points)})"


def deck(netlist, subckt, corner, before, pattern, after):
    """One run: we writes before, then pattern; the data inputs then move to after, and the outputs are read
    HOLD later. Each trit so leaves a different value for the one judged."""
    vdd = corner.vdd
    ports = decks.ports_of(netlist, subckt)
    falls = [start + WIDTH for start in WRITES]
    read = falls[-1] + HOLD
    lines = [f"* {subckt} writes {pattern} over {before}, {corner.name}", spice.header(corner).rstrip(),
             f".include '{Path(netlist).resolve()}'", f"vsupply vdd 0 {vdd:g}",
             f"vwe we 0 {pwl([(0, 0)] + [step for start, fall in zip(WRITES, falls) for step in ((start, 1), (fall, 0))], vdd)}"]
    pins = {"we": "we"}
    for bit in range(TRITS):
        for index, name in enumerate(("t1", "t0")):
            steps = [(0, CODES[before[bit]][index]), (falls[0] + CHANGE, CODES[pattern[bit]][index]),
                     (falls[1] + CHANGE, CODES[after[bit]][index])]
            pins[port(name, bit)] = node(port(name, bit))
            lines.append(f"v{node(port(name, bit))} {node(port(name, bit))} 0 {pwl(steps, vdd)}")
    pins.update({port(name, bit): node(port(name, bit)) for name in ("q1", "q0") for bit in range(TRITS)})
    lines.append("xblock " + " ".join(connect(ports, pins, netlist)) + f" {subckt}")
    measures = []
    for bit in range(TRITS):
        for name in ("q1", "q0"):
            measure = f"{name}_{bit}"
            measures.append(measure)
            lines.append(f".meas tran {measure} find v({node(port(name, bit))}) at={read:g}n")
    lines += [".option method=gear", f".tran 0.1n {read + 1:g}n 0 2n"]
    return spice.Run(f"{subckt}_{corner.name}_{''.join(map(str, pattern))}", "\n".join(lines), measures=measures)


def node(name):
    return re.sub(r"\[(\d+)\]", r"_\1", name)


def connect(ports, pins, netlist):
    nodes = []
    for name in ports:
        if name.upper() in ("VDD", "VPWR"):
            nodes.append("vdd")
        elif name.upper() in ("VSS", "VGND"):
            nodes.append("0")
        elif name in pins:
            nodes.append(pins[name])
        else:
            raise Stop(f"{netlist}: port {name} is neither a supply nor a port of the block")
    missing = [name for name in pins if name not in ports]
    if missing:
        raise Stop(f"{netlist}: the block has no port {missing[0]}")
    return nodes


def judge(pattern, results, vdd):
    """[(trit, value, q1, q0, held)] of one run."""
    rows = []
    for bit, value in enumerate(pattern):
        q1, q0 = results[f"q1_{bit}"], results[f"q0_{bit}"]
        held = all(level >= TRUTH_HIGH * vdd if expected else level <= TRUTH_LOW * vdd
                   for level, expected in zip((q1, q0), CODES[value]))
        rows.append((bit, value, q1, q0, held))
    return rows


def run(args):
    netlist = Path(args.netlist)
    found = []
    for corner in spice.corners(args.corner.split(",")):
        jobs = [deck(netlist, args.subckt, corner, PATTERNS[k - 1], pattern, PATTERNS[(k + 1) % len(PATTERNS)])
                for k, pattern in enumerate(PATTERNS)]
        results = spice.run_all(jobs, Path(args.runs) / corner.name, f"bench {args.subckt} {corner.name}",
                                workers=args.workers)
        for pattern, result in zip(PATTERNS, results):
            found += [(corner.name, *row) for row in judge(pattern, result, corner.vdd)]

    lines = ["| corner | trit | value | q1 (V) | q0 (V) | held |", "|---|---|---|---|---|---|"]
    lines += [f"| {corner} | {bit} | {value} | {q1:.3f} | {q0:.3f} | {'yes' if held else 'no'} |"
              for corner, bit, value, q1, q0, held in found]
    report = Path(args.out)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n", encoding="utf-8")
    print("\n".join(lines))
    misses = [row for row in found if not row[-1]]
    print(f"bench {args.subckt}: {len(found) - len(misses)} of {len(found)} writes held {HOLD:g} ns; "
          f"table {report}", file=sys.stderr)
    return 1 if misses else 0
