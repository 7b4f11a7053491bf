import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from inlaycell import openloop, spice
from inlaycell.char import decks, tables
from inlaycell.errors import Stop

# The ternary RS latch of Design of CMOS Ternary Latches (Shou, Kalantari, Green), Table II
PINS = ("R", "S", "Q1", "Q0")
STATES = {"OP1": (0, 1), "OP3": (1, 1), "OP5": (1, 0)}       # (Q1, Q0) with R=S=0
DRIVEN = {(1, 0): (0, 1), (0, 1): (1, 0), (1, 1): (1, 1)}    # (R, S): (Q1, Q0)
STATETABLE = "H L : - - : L H, L H : - - : H L, H H : - - : H H, L L : - - : N N"

TRUTH_LOW, TRUTH_HIGH = 0.1, 0.9     # output levels of a landed state, as in the truth rows
LANDED = 0.02                        # an output within this fraction of vdd of its rail has landed
CLOSE = 0.1                          # the loop nodes of the middle state lie this near each other, of vdd
READ = 200.0                         # ns from the last input edge to the read of a pulse or release
WRITTEN = 20.0                       # ns from the end of a write to the pulse that overwrites it
RELEASE_STEP = 100.0                 # ps; longer steps damp a departure from an unstable crossing
STEP = 50.0                          # ps, the largest time step of the latch's decks at light loads
STEP_PER_PF = 700.0                  # ps a pF, up to STEP_MOST, since a heavy load slows every edge
STEP_MOST = 200.0
POINTS_READ = 1e5                    # ns that a held state settles for before its levels are read
POINTS_STEP = 5e3                    # ns, the largest step of that run
SETTLE_BASE = 40.0                   # ns after the input ramp for an output to land at the lightest load
SETTLE_PER_PF = 700.0                # ns a pF more
OPTIONS = ".option reltol=1e-4 trtol=1"

# Pulses and releases take the fastest input edge of the tables (31 ps, as the benches' 30 ps), so
# that a pulse of the shortest width still reaches both rails.
EDGE_SLEW = 0

# Search grids, by count: each round runs its widths or skews at once and narrows to the bracket found
PULSE_WIDTHS = tuple(0.04 * 1.4 ** k for k in range(19))     # ns, 0.04 to 17.1
PULSE_ROUNDS = 3
PULSE_POINTS = 8
SKEW_STEP = 5.0                      # ps
SKEW_COARSE = 20                     # steps between coarse points
SKEW_POINTS = 40                     # coarse points, to 4 ns
ORDERS = ("R last", "S last")        # the release windows, by the input that falls last
HOLD = 15.0                          # ns of R=S=1 between a written state and its release


@dataclass(frozen=True)
class Start:
    name: str
    inputs: tuple        # (R, S)
    state: str           # OP1, OP3 or OP5

    def outputs(self):
        return STATES[self.state]


HELD = {name: Start(name, (0, 0), name) for name in STATES}
BY_INPUT = {"R": Start("R", (1, 0), "OP1"), "S": Start("S", (0, 1), "OP5"), "RS": Start("RS", (1, 1), "OP3")}

# The state written before R=S=1, with the start that each release runs from. While R=S=1 holds both loop
# nodes low, the node under each diode load's NMOS has both its devices off and keeps its level from the
# state before, so the window depends on that state.
HISTORIES = {"OP1": BY_INPUT["R"], "OP5": BY_INPUT["S"], "OP3": HELD["OP3"]}


@dataclass(frozen=True)
class Change:
    """One state change: pin takes edge from start, with the other input held where start has it."""
    pin: str
    edge: str
    start: Start
    when: str

    def other(self):
        return "S" if self.pin == "R" else "R"

    def inputs_after(self):
        levels = dict(zip(("R", "S"), self.start.inputs))
        levels[self.pin] = 1 if self.edge == "rise" else 0
        return levels["R"], levels["S"]

    def end(self):
        after = self.inputs_after()
        return DRIVEN[after] if after in DRIVEN else self.start.outputs()

    def switched(self):
        """{output: rise or fall} of the outputs that change."""
        moved = {}
        for output, before, after in zip(("Q1", "Q0"), self.start.outputs(), self.end()):
            if before != after:
                moved[output] = "rise" if after else "fall"
        return moved

    def name(self):
        return f"{self.pin}{self.edge}_from_{self.start.name}"


CHANGES = (
    Change("R", "rise", HELD["OP5"], "!S&Q1&!Q0"),
    Change("R", "rise", HELD["OP3"], "!S&Q1&Q0"),
    Change("R", "rise", BY_INPUT["S"], "S"),
    Change("R", "fall", BY_INPUT["RS"], "S"),
    Change("S", "rise", HELD["OP1"], "!R&!Q1&Q0"),
    Change("S", "rise", HELD["OP3"], "!R&Q1&Q0"),
    Change("S", "rise", BY_INPUT["R"], "R"),
    Change("S", "fall", BY_INPUT["RS"], "R"),
)


@dataclass
class Cell:
    name: str
    netlist: str
    ports: list
    nodes: dict          # R and S: the loop node that each input pulls low

    def instance(self, label, pins, supply):
        return f"x{label} {' '.join(decks.connect(self.ports, pins, supply, self.netlist))} {self.name}"

    def node(self, label, pin):
        return f"x{label}.{self.nodes[pin]}"


def read(netlist, name):
    """The latch's ports and the loop node that each of R and S pulls low, from the extracted netlist."""
    ports = decks.ports_of(netlist, name)
    missing = [pin for pin in PINS if pin not in ports]
    if missing:
        raise Stop(f"{netlist}: {name} has no port {missing[0]}; the latch's ports are {' '.join(PINS)}")
    subckt = openloop.read_subckt(Path(netlist))
    loop = openloop.find_loop(subckt)
    loop_nets = {net for mos in loop.side + loop.other for net in (mos.nodes[0], mos.nodes[2])}
    nodes = {}
    for pin in ("R", "S"):
        pulled = {net for mos in subckt.mos if mos.nodes[1] == pin
                  for net in (mos.nodes[0], mos.nodes[2]) if not openloop.is_supply(net)}
        if len(pulled) != 1 or not pulled <= loop_nets:
            raise Stop(f"{netlist}: input {pin} of {name} pulls {sorted(pulled) or 'no net'}; "
                       "one node of the cross-coupled loop was expected")
        nodes[pin] = pulled.pop()
    if nodes["R"] == nodes["S"]:
        raise Stop(f"{netlist}: R and S of {name} pull the same node {nodes['R']}")
    return Cell(name, str(netlist), ports, nodes)


# OPERATING POINTS

def guess(cell, label, start, vdd):
    """Starting levels of the loop nodes of a held state, which the run then lets settle."""
    if start.inputs != (0, 0):
        return ""
    levels = {"OP1": (0.0, vdd), "OP5": (vdd, 0.0), "OP3": (0.45 * vdd, 0.45 * vdd)}[start.state]
    return initial(cell, label, levels)


def points_deck(cell, corner):
    """One instance for each start, each with its own supply: the loop nodes, outputs and supply current.

    A .nodeset does not hold a held state through ngspice's operating point, which can land in the
    opposite state, so each held state starts from .ic levels near it and settles. The low node of OP1
    and OP5 creeps up to its level over tens of microseconds, so the run is long and its steps large.
    """
    vdd = corner.vdd
    starts = list(HELD.values()) + list(BY_INPUT.values())
    lines = [f"* {cell.name} operating points, {corner.name}", spice.header(corner).rstrip(),
             f".include '{Path(cell.netlist).resolve()}'"]
    measures = []
    for k, start in enumerate(starts):
        pins = {"R": f"r{k}", "S": f"s{k}", "Q1": f"q1_{k}", "Q0": f"q0_{k}"}
        level_r, level_s = (vdd * level for level in start.inputs)
        lines += [f"vdd{k} vdd{k} 0 {vdd:g}", f"vr{k} r{k} 0 {level_r:g}", f"vs{k} s{k} 0 {level_s:g}",
                  cell.instance(k, pins, f"vdd{k}"), guess(cell, k, start, vdd)]
        cards = {f"nr_{k}": f"v({cell.node(k, 'R')})", f"ns_{k}": f"v({cell.node(k, 'S')})",
                 f"q1_{k}": f"v(q1_{k})", f"q0_{k}": f"v(q0_{k})",
                 f"i_{k}": f"i(vdd{k})", f"ir_{k}": f"i(vr{k})", f"is_{k}": f"i(vs{k})"}
        for measure, what in cards.items():
            measures.append(measure)
            lines.append(f".meas tran {measure} find {what} at={POINTS_READ:g}n")
    lines.append(f".tran 100n {POINTS_READ:g}n 0 {POINTS_STEP:g}n")
    return starts, spice.Run(f"{cell.name}_points_{corner.name}", "\n".join(lines), measures=measures)


def operating_points(cell, starts, results, corner, where):
    """{start name: (R node, S node) in volts} and the static power of each held state in pW.

    A start whose outputs are not at its state's levels stops, as does a middle state whose loop nodes
    lie apart, as they would at an unstable crossing.
    """
    vdd = corner.vdd
    found, power = {}, {}
    for k, start in enumerate(starts):
        q1, q0 = results[f"q1_{k}"], results[f"q0_{k}"]
        nodes = (results[f"nr_{k}"], results[f"ns_{k}"])
        if not lands(q1, q0, start.outputs(), vdd):
            raise Stop(f"{where}: {cell.name} with R S = {start.inputs} reads Q1 {q1:.3g} V and Q0 {q0:.3g} V, "
                       f"not state {start.state}")
        if start.state == "OP3" and start.inputs == (0, 0) and abs(nodes[0] - nodes[1]) > CLOSE * vdd:
            raise Stop(f"{where}: {cell.name}'s middle state has its loop nodes at {nodes[0]:.3g} and "
                       f"{nodes[1]:.3g} V, not together")
        found[start.name] = nodes
        if start.inputs == (0, 0):
            current = results[f"i_{k}"] + results[f"ir_{k}"] + results[f"is_{k}"]
            power[start.state] = -vdd * current * 1e12
    return found, power


def lands(q1, q0, outputs, vdd):
    def reads(level, bit):
        return level >= TRUTH_HIGH * vdd if bit else level <= TRUTH_LOW * vdd
    return reads(q1, outputs[0]) and reads(q0, outputs[1])


def initial(cell, label, nodes):
    return f".ic v({cell.node(label, 'R')})={nodes[0]:.6g} v({cell.node(label, 'S')})={nodes[1]:.6g}"


# STATE CHANGES

def window(load):
    """ns after the input ramp that an output of this load needs to land."""
    return SETTLE_BASE + SETTLE_PER_PF * load


def change_deck(cell, change, slew, load, corner, nodes):
    """One run of one state change at one point: the input ramps at START, both outputs carry the load."""
    vdd = corner.vdd
    ramp = decks.SLEWS[slew] / (decks.UPPER - decks.LOWER)
    end = decks.START + ramp
    stop = end + window(decks.LOADS[load])
    levels = dict(zip(("R", "S"), (vdd * level for level in change.start.inputs)))
    after = vdd * (1 if change.edge == "rise" else 0)
    name = f"{cell.name}_{change.name()}_{corner.name}_s{slew}_l{load}"

    lines = [f"* {cell.name} {change.pin} {change.edge} from {change.start.name}, {name}",
             spice.header(corner).rstrip(), f".include '{Path(cell.netlist).resolve()}'", OPTIONS,
             f"vdd vdd 0 {vdd:g}",
             f"v{change.pin.lower()} in 0 pwl(0 {levels[change.pin]:g} {decks.START:g}n {levels[change.pin]:g} "
             f"{end:g}n {after:g})",
             f"v{change.other().lower()} side 0 {levels[change.other()]:g}",
             cell.instance(0, {change.pin: "in", change.other(): "side", "Q1": "q1", "Q0": "q0"}, "vdd"),
             f"cq1 q1 0 {decks.LOADS[load]:g}p", f"cq0 q0 0 {decks.LOADS[load]:g}p",
             initial(cell, 0, nodes[change.start.name])]
    middle, low, high = 0.5 * vdd, decks.LOWER * vdd, decks.UPPER * vdd
    cards = {"i0": f"find i(vdd) at={decks.START:g}n", "i1": f"find i(vdd) at={stop:g}n",
             "e": f"integ i(vdd) from={decks.START:g}n to={stop:g}n",
             "q": f"integ i(v{change.pin.lower()}) from={decks.START:g}n to={stop:g}n",
             "v1": f"find v(q1) at={stop:g}n", "v0": f"find v(q0) at={stop:g}n"}
    for output, edge in change.switched().items():
        node = output.lower()
        cards[f"d_{node}"] = (f"trig v(in) val={middle:g} {change.edge}=1 "
                              f"targ v({node}) val={middle:g} {edge}=1")
        first, second = (low, high) if edge == "rise" else (high, low)
        cards[f"t_{node}"] = f"trig v({node}) val={first:g} {edge}=1 targ v({node}) val={second:g} {edge}=1"
    for measure, card in cards.items():
        lines.append(f".meas tran {measure} {card}")
    step = min(max(STEP, STEP_PER_PF * decks.LOADS[load]), STEP_MOST)
    lines.append(f".tran {step:g}p {stop + decks.START:g}n 0 {step:g}p")
    return spice.Run(name, "\n".join(lines), measures=list(cards))


def change_point(change, slew, load, results, corner, where):
    """Delays and transitions in ns of the outputs that change, and the input's charge over vdd in pF."""
    vdd = corner.vdd
    end = change.end()
    for output, bit, level in (("Q1", end[0], results["v1"]), ("Q0", end[1], results["v0"])):
        if abs(level - bit * vdd) > LANDED * vdd:
            raise Stop(f"{where}: {output} reads {level:.4g} V at the end of the run, short of its rail; "
                       "the window is too short")
    found = {}
    for output, edge in change.switched().items():
        delay, transition = results[f"d_{output.lower()}"] * 1e9, results[f"t_{output.lower()}"] * 1e9
        if not (np.isfinite(delay) and np.isfinite(transition)) or transition <= 0:
            raise Stop(f"{where}: {output} {edge} reads delay {delay:g} and transition {transition:g} ns")
        found[output, edge] = (delay, transition)
    charge = results["q"] / vdd * 1e12
    return found, (-charge if change.edge == "rise" else charge)


# PULSES AND RELEASES

def edge_ramp():
    """ns from rail to rail of the pulses' and releases' input edges."""
    return decks.SLEWS[EDGE_SLEW] / (decks.UPPER - decks.LOWER)


def pulse_deck(cell, name, start, nodes, edges, corner, read_at):
    """One run from a start: each of pins follows its own pwl of edges (ns, level as a share of vdd)."""
    vdd = corner.vdd
    ramp = edge_ramp()
    lines = [f"* {cell.name} {name}, {corner.name}", spice.header(corner).rstrip(),
             f".include '{Path(cell.netlist).resolve()}'", OPTIONS, f"vdd vdd 0 {vdd:g}"]
    for pin in ("R", "S"):
        points = [(0.0, start.inputs[0 if pin == "R" else 1])]
        for time, level in edges.get(pin, []):
            points += [(time, points[-1][1]), (time + ramp, level)]
        if len(points) == 1:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {points[0][1] * vdd:g}")
        else:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(" +
                         " ".join(f"{time:.6g}n {level * vdd:g}" for time, level in points) + ")")
    lines += [cell.instance(0, {"R": "r", "S": "s", "Q1": "q1", "Q0": "q0"}, "vdd"),
              initial(cell, 0, nodes[start.name])]
    cards = {"q1": f"find v(q1) at={read_at:g}n", "q0": f"find v(q0) at={read_at:g}n",
             "nr": f"find v({cell.node(0, 'R')}) at={read_at:g}n",
             "ns": f"find v({cell.node(0, 'S')}) at={read_at:g}n"}
    for measure, card in cards.items():
        lines.append(f".meas tran {measure} {card}")
    lines.append(f".tran {STEP:g}p {read_at + 1:g}n 0 {RELEASE_STEP:g}p")
    return spice.Run(name, "\n".join(lines), measures=list(cards))


def landed(results, state, vdd):
    """The read lands in state: outputs at the truth levels, and a middle state's loop nodes together."""
    if not lands(results["q1"], results["q0"], STATES[state], vdd):
        return False
    return state != "OP3" or abs(results["nr"] - results["ns"]) <= CLOSE * vdd


PULSES = (
    ("R", HELD["OP5"], "OP1"),
    ("R", HELD["OP3"], "OP1"),
    ("S", HELD["OP1"], "OP5"),
    ("S", HELD["OP3"], "OP5"),
    ("RS", HELD["OP1"], "OP3"),
    ("RS", HELD["OP5"], "OP3"),
)


def pulse_run(cell, pulse, width, corner, nodes):
    """A pulse of width ns on pulse's pins, WRITTEN ns after the state was written by its own inputs.

    The low loop node of OP1 and OP5 creeps up for tens of microseconds after a write, and the latch is
    hardest to overwrite before it has, so the pulse follows a fresh write and not a settled state.
    """
    pins, start, _ = pulse
    writer = next(by for by in BY_INPUT.values() if by.state == start.state)
    ramp = edge_ramp()
    if width <= ramp:
        raise Stop(f"char {cell.name}: a pulse of {width:g} ns is no longer than its {ramp:g} ns edges")
    rise = decks.START + WRITTEN
    edges = {}
    for pin, level in zip(("R", "S"), writer.inputs):
        steps = [(decks.START, 0)] if level else []
        if pin in pins:
            steps += [(rise, 1), (rise + width, 0)]
        if steps:
            edges[pin] = steps
    read_at = rise + width + ramp + READ
    name = f"{cell.name}_pulse_{pins}_from_{start.name}_{corner.name}_{width * 1e6:.0f}fs"
    return pulse_deck(cell, name, writer, nodes, edges, corner, read_at)


def bracket(values, outcomes):
    """The last value that fails and the first that passes, of values in rising order.

    Landing is taken to stop once and never come back, so a pass followed by a fail stops.
    """
    firsts = [k for k, ok in enumerate(outcomes) if ok]
    if not firsts:
        return None
    first = firsts[0]
    if not all(outcomes[first:]):
        raise Stop(f"a search passed at {values[first]:g} and failed at a greater value; "
                   "it assumes one edge")
    return (values[first - 1] if first else None), values[first]


def pulses(cell, corner, nodes, folder, workers):
    """The shortest pulse of each kind in PULSES that lands, in ns, by rounds of PULSE_POINTS runs.

    A pulse that lands at the shortest width of the grid keeps that width, which is then an upper bound.
    """
    vdd = corner.vdd
    grids = {pulse: list(PULSE_WIDTHS) for pulse in PULSES}
    found, settled = {}, set()
    for round_ in range(PULSE_ROUNDS):
        jobs = [(pulse, width) for pulse, widths in grids.items() for width in widths]
        results = spice.run_all([pulse_run(cell, pulse, width, corner, nodes) for pulse, width in jobs],
                                folder / f"round{round_}", f"char {cell.name} {corner.name} pulses, round {round_ + 1}",
                                workers=workers)
        for pulse, widths in grids.items():
            outcomes = [landed(result, pulse[2], vdd) for (p, _), result in zip(jobs, results) if p == pulse]
            edge = bracket(widths, outcomes)
            if edge is None:
                raise Stop(f"char {cell.name} {corner.name}: a {pulse[0]} pulse from {pulse[1].name} of "
                           f"{widths[-1]:g} ns does not land in {pulse[2]}")
            low, high = edge
            found[pulse] = high
            if low is None and round_ == 0:
                settled.add(pulse)
                continue
            if low is None:
                low = high - (widths[1] - widths[0])
            grids[pulse] = list(np.linspace(low, high, PULSE_POINTS + 2)[1:-1]) + [high]
        grids = {pulse: widths for pulse, widths in grids.items() if pulse not in settled}
    return found


def pulse_name(pulse):
    pins, start, end = pulse
    return f"{pins} from {start.name} to {end}"


def read_figures(path, corner):
    """The figures that characterise writes beside the latch's Liberty at one corner, checked key by key."""
    try:
        found = json.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise Stop(f"{path}: no such file; inlaycell char at {corner} writes it beside the latch's Liberty") from None
    except json.JSONDecodeError as error:
        raise Stop(f"{path}: not JSON: {error}") from None
    if not isinstance(found, dict):
        raise Stop(f"{path}: not a JSON object")
    if "corner" not in found:
        raise Stop(f"{path}: no key corner")
    if found["corner"] != corner:
        raise Stop(f"{path}: holds the figures of corner {found['corner']}, not {corner}")

    def entries(group, label, names):
        if not isinstance(group, dict):
            raise Stop(f"{path}: {label} is not an object")
        for name in names:
            if name not in group:
                raise Stop(f"{path}: {label} has no key '{name}'")
        return [(f"{label} '{name}'", group[name]) for name in names]

    def is_sweep(value):
        return isinstance(value, list) and all(
            isinstance(run, list) and len(run) == 2 and spice.is_number(run[0]) and isinstance(run[1], bool)
            for run in value)

    for key in ("static_pw", "pulse_ns", "window_ps", "release_sweep"):
        if key not in found:
            raise Stop(f"{path}: no key {key}")
    numbers = entries(found["static_pw"], "static_pw", STATES) + \
        entries(found["pulse_ns"], "pulse_ns", [pulse_name(pulse) for pulse in PULSES])
    for label, orders in entries(found["window_ps"], "window_ps", HISTORIES):
        numbers += entries(orders, label, ORDERS)
    sweeps = []
    for label, orders in entries(found["release_sweep"], "release_sweep", HISTORIES):
        sweeps += entries(orders, label, ORDERS)
    for label, value in numbers:
        if not spice.is_number(value):
            raise Stop(f"{path}: {label} is not a number")
    for label, value in sweeps:
        if not is_sweep(value):
            raise Stop(f"{path}: {label} is not a list of [skew, landed] pairs")
    return found


def release_run(cell, start, last, skew, corner, nodes):
    """R=S=1 from start, released with last falling skew ps after the other.

    From a written state the inputs that are low rise at START and R=S=1 holds for HOLD before the release.
    From the driven middle state (inputs both high) the release comes at START.
    """
    first = "S" if last == "R" else "R"
    fall = decks.START
    edges = {}
    if start.inputs != (1, 1):
        for pin, level in zip(("R", "S"), start.inputs):
            if not level:
                edges[pin] = [(fall, 1)]
        fall += HOLD
    edges.setdefault(first, []).append((fall, 0))
    edges.setdefault(last, []).append((fall + skew * 1e-3, 0))
    read_at = fall + skew * 1e-3 + edge_ramp() + READ
    name = f"{cell.name}_release_from_{start.name}_{last}_last_{corner.name}_{skew:.0f}ps"
    return pulse_deck(cell, name, start, nodes, edges, corner, read_at)


def windows(cell, corner, nodes, folder, workers, histories=HISTORIES):
    """The largest skew, in SKEW_STEP steps, at which a release from R=S=1 lands in OP3, after each history
    and with each input last. histories maps a name to the Start that the release runs from.

    Returns ({history: {R last, S last: ps}}, {history: {R last, S last: [(skew, landed)]}}) with the runs of
    the fine round.
    """
    vdd = corner.vdd
    orders = [(history, last) for history in histories for last in ("R", "S")]
    coarse = [k * SKEW_COARSE * SKEW_STEP for k in range(SKEW_POINTS)]
    jobs = [(history, last, skew) for history, last in orders for skew in coarse]
    results = spice.run_all([release_run(cell, histories[history], last, skew, corner, nodes)
                             for history, last, skew in jobs],
                            folder / "coarse", f"char {cell.name} {corner.name} releases, coarse", workers=workers)
    fine = []
    for history, last in orders:
        outcomes = [not landed(r, "OP3", vdd) for (h, l, _), r in zip(jobs, results) if (h, l) == (history, last)]
        edge = bracket(coarse, outcomes)
        where = f"char {cell.name} {corner.name}: a release after {history} with {last} last"
        if edge is None:
            raise Stop(f"{where} lands in the middle state at every skew up to {coarse[-1]:g} ps")
        if edge[0] is None:
            raise Stop(f"{where} at skew 0 does not land in the middle state")
        fine += [(history, last, edge[0] + k * SKEW_STEP) for k in range(1, SKEW_COARSE)]
    results = spice.run_all([release_run(cell, histories[history], last, skew, corner, nodes)
                             for history, last, skew in fine],
                            folder / "fine", f"char {cell.name} {corner.name} releases, fine", workers=workers)
    found, sweeps = {}, {}
    for history, last in orders:
        runs = [(skew, landed(r, "OP3", vdd)) for (h, l, skew), r in zip(fine, results) if (h, l) == (history, last)]
        lower = runs[0][0] - SKEW_STEP
        skews = [lower] + [skew for skew, _ in runs] + [lower + SKEW_COARSE * SKEW_STEP]
        misses = [False] + [not ok for _, ok in runs] + [True]
        found.setdefault(history, {})[f"{last} last"] = bracket(skews, misses)[0]
        sweeps.setdefault(history, {})[f"{last} last"] = runs
    return found, sweeps


# TABLES

GROUPS = (
    # output, related pin, sense
    ("Q1", "R", "negative_unate"),
    ("Q0", "R", "positive_unate"),
    ("Q1", "S", "positive_unate"),
    ("Q0", "S", "negative_unate"),
)


def timings(measured):
    """The timing groups of every arc: one for each when, and one without when that takes the slowest of
    them at every point. measured maps (change, output, edge) to its delay and transition grids."""
    found = []
    for output, pin, sense in GROUPS:
        arcs = {}
        for (change, out, edge), grid in measured.items():
            if out == output and change.pin == pin:
                arcs.setdefault(change.when, {})[edge] = grid
        worst = {}
        for when, edges in arcs.items():
            group = {}
            for edge, grid in edges.items():
                group[f"cell_{edge}"] = grid["delay"]
                group[f"{edge}_transition"] = grid["transition"]
                worst.setdefault(edge, []).append(grid)
            found.append(tables.Timing(pin, output, sense, when, group))
        default = {}
        for edge, grids in worst.items():
            default[f"cell_{edge}"] = np.max([grid["delay"] for grid in grids], axis=0)
            default[f"{edge}_transition"] = np.max([grid["transition"] for grid in grids], axis=0)
        found.append(tables.Timing(pin, output, sense, "", default))
    return found


def characterise(cell, corner, area, folder, workers=None):
    """The latch at one corner: its Liberty cell (tables.Characterised) and its figures for the datasheet."""
    folder = Path(folder)
    starts, job = points_deck(cell, corner)
    where = folder / job.name / f"{job.name}.cir"
    nodes, static = operating_points(cell, starts, spice.run_all([job], folder, f"char {cell.name} {corner.name}",
                                                                 workers=workers)[0], corner, where)

    # state changes
    planned = [(change, slew, load) for change in CHANGES
               for slew in range(len(decks.SLEWS)) for load in range(len(decks.LOADS))]
    jobs = [change_deck(cell, change, slew, load, corner, nodes) for change, slew, load in planned]
    results = spice.run_all(jobs, folder / "changes", f"char {cell.name} {corner.name} state changes",
                            workers=workers)
    measured, charges = {}, {"R": {"rise": [], "fall": []}, "S": {"rise": [], "fall": []}}
    for (change, slew, load), job, result in zip(planned, jobs, results):
        found, charge = change_point(change, slew, load, result, corner, folder / "changes" / job.name / f"{job.name}.cir")
        charges[change.pin][change.edge].append(charge)
        for (output, edge), (delay, transition) in found.items():
            grid = measured.setdefault((change, output, edge), {
                "delay": np.full((len(decks.SLEWS), len(decks.LOADS)), np.nan),
                "transition": np.full((len(decks.SLEWS), len(decks.LOADS)), np.nan)})
            grid["delay"][slew, load] = delay
            grid["transition"][slew, load] = transition

    done = tables.Characterised(cell.name, corner, area, "latch", {"Q1": "IQ1", "Q0": "IQ0"}, ["R", "S"])
    done.statetable = STATETABLE
    done.timings = timings(measured)
    for pin in ("R", "S"):
        done.capacitance[pin] = tuple(float(np.mean(charges[pin][edge])) for edge in ("rise", "fall"))
    done.leakage = [(f"!R&!S&{'' if STATES[s][0] else '!'}Q1&{'' if STATES[s][1] else '!'}Q0", static[s])
                    for s in STATES]

    # pulse widths and release skews
    shortest = pulses(cell, corner, nodes, folder / "pulses", workers)
    done.pulse = {pin: max(width for (pins, _, _), width in shortest.items() if pin in pins) for pin in ("R", "S")}
    skews, sweeps = windows(cell, corner, nodes, folder / "releases", workers)
    figures = {
        "corner": corner.name,
        "static_pw": static,
        "pulse_ns": {pulse_name(pulse): width for pulse, width in shortest.items()},
        "window_ps": skews,
        "release_sweep": {history: {last: [[skew, ok] for skew, ok in runs] for last, runs in orders.items()}
                          for history, orders in sweeps.items()},
    }
    return done, figures
