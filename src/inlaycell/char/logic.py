import itertools
from dataclasses import dataclass, field

import networkx as nx

from inlaycell.errors import Stop
from inlaycell.netlist import SUPPLIES


@dataclass
class Arc:
    pin: str                 # the input that switches
    output: str
    sense: str               # positive_unate or negative_unate
    sides: list              # {input: 0 or 1} of the other inputs, for each state in which the arc switches


@dataclass
class Logic:
    cell: str
    inputs: list
    outputs: list
    functions: dict          # output: Liberty expression
    table: dict              # tuple of input values, in the order of inputs: {output: 0 or 1}
    arcs: list = field(default_factory=list)


# EXPRESSIONS
# A tree is ("var", name), ("not", tree), ("and", [trees]) or ("or", [trees]).

def text(tree, top=True):
    """A tree in Liberty's syntax, such as !((A1&A2)|B1)."""
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "not":
        inner = tree[1]
        return "!" + text(inner, False) if inner[0] == "var" else f"!({text(inner)})"
    joiner = "&" if kind == "and" else "|"
    joined = joiner.join(text(part, False) for part in tree[1])
    return joined if top else f"({joined})"


def value(tree, values):
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "not":
        return 1 - value(tree[1], values)
    parts = [value(part, values) for part in tree[1]]
    return int(all(parts)) if kind == "and" else int(any(parts))


def join(kind, parts):
    flat = []
    for part in parts:
        flat.extend(part[1] if part[0] == kind else [part])
    flat.sort(key=text)
    return flat[0] if len(flat) == 1 else (kind, flat)


# SWITCH LEVEL

def stages(cell):
    """Channel-connected groups of MOS: {group: (nets it drives, gate nets)}, and the order to solve them in."""
    channels = nx.Graph()
    for device in cell.devices:
        if device.kind == "res":
            raise Stop(f"{cell.path}: {cell.name} holds resistor {device.name}; char reads static CMOS gates only")
        channels.add_node(device.name)
        for terminal in ("d", "s"):
            net = device.terminals[terminal]
            if net.upper() not in SUPPLIES:
                channels.add_edge(device.name, "net:" + net)
    groups = {}
    for component in nx.connected_components(channels):
        devices = sorted(n for n in component if not n.startswith("net:"))
        driven = sorted(n[4:] for n in component if n.startswith("net:"))
        gates = sorted({d.terminals["g"] for d in cell.devices if d.name in devices})
        groups[tuple(devices)] = (driven, gates)

    order = nx.DiGraph()
    order.add_nodes_from(groups)
    for group, (_, gates) in groups.items():
        for other, (driven, _) in groups.items():
            if other != group and set(gates) & set(driven):
                order.add_edge(other, group)
    for group, (driven, gates) in groups.items():
        if set(gates) & set(driven):
            raise Stop(f"{cell.path}: {cell.name} feeds net {sorted(set(gates) & set(driven))[0]} back to its "
                       f"own stage; char reads combinational cells only")
    try:
        ordered = list(nx.topological_sort(order))
    except nx.NetworkXUnfeasible:
        raise Stop(f"{cell.path}: {cell.name} has a loop through its stages; char reads combinational cells only") from None
    return groups, ordered


def evaluate(cell, groups, ordered, values):
    """Every net's level for one input vector: a net joined to VDD through conducting MOS is 1, to VSS is 0.

    A net inside a stack may float, but an output or a gate net that floats stops.
    """
    gates = {device.terminals["g"] for device in cell.devices}
    levels = dict(values)
    for net in cell.ports:
        if net.upper() == "VDD":
            levels[net] = 1
        elif net.upper() == "VSS":
            levels[net] = 0
    for group in ordered:
        driven, _ = groups[group]
        conducting = nx.Graph()
        conducting.add_nodes_from(driven)
        for device in cell.devices:
            if device.name not in group:
                continue
            gate = device.terminals["g"]
            if gate not in levels:
                raise Stop(f"{cell.path}: gate net {gate} of {device.name} is driven by nothing that char can see")
            on = levels[gate] == (1 if device.kind == "nmos" else 0)
            if on:
                conducting.add_edge(device.terminals["d"], device.terminals["s"])
        for net in driven:
            reached = nx.node_connected_component(conducting, net)
            high = any(n.upper() == "VDD" for n in reached)
            low = any(n.upper() == "VSS" for n in reached)
            vector = " ".join(f"{k}={v}" for k, v in values.items())
            if high and low:
                raise Stop(f"{cell.path}: {cell.name} joins VDD and VSS through net {net} at {vector}")
            if not (high or low):
                if net not in gates and cell.directions.get(net) != "O":
                    continue
                raise Stop(f"{cell.path}: {cell.name} leaves net {net} floating at {vector}")
            levels[net] = 1 if high else 0
    return levels


def pull_down(cell, net, trees):
    """The condition under which the NMOS of net's stage join it to VSS, by series and parallel reduction."""
    graph = nx.MultiGraph()
    for device in cell.devices:
        if device.kind == "nmos":
            gate = device.terminals["g"]
            graph.add_edge(device.terminals["d"], device.terminals["s"], tree=trees.get(gate, ("var", gate)))
    ground = next((n for n in graph if n.upper() == "VSS"), None)
    if ground is None or net not in graph:
        return None
    keep = nx.node_connected_component(graph, net)
    graph = graph.subgraph(keep).copy()
    if ground not in graph:
        return None

    changed = True
    while changed:
        changed = False
        for a, b in list({tuple(sorted((a, b))) for a, b in graph.edges()}):
            edges = graph.get_edge_data(a, b)
            if edges and len(edges) > 1:
                tree = join("or", [data["tree"] for data in edges.values()])
                graph.remove_edges_from([(a, b, key) for key in list(edges)])
                graph.add_edge(a, b, tree=tree)
                changed = True
        for node in list(graph):
            if node in (net, ground) or node.upper() in SUPPLIES:
                continue
            if graph.degree(node) == 1:
                graph.remove_node(node)
                changed = True
            elif graph.degree(node) == 2 and len(set(graph.neighbors(node))) == 2:
                (a, _, first), (b, _, second) = [(n, k, d["tree"]) for _, n, k, d in graph.edges(node, keys=True, data=True)]
                graph.remove_node(node)
                graph.add_edge(a, b, tree=join("and", [first, second]))
                changed = True
    edges = graph.get_edge_data(net, ground)
    if graph.number_of_edges() != 1 or not edges:
        return None
    return next(iter(edges.values()))["tree"]


def read(cell):
    """The cell's truth table, its outputs' functions and its arcs, from the schematic at switch level."""
    inputs = [p for p in cell.ports if cell.directions.get(p) == "I"]
    outputs = [p for p in cell.ports if cell.directions.get(p) == "O"]
    unmarked = [p for p in cell.ports if p.upper() not in SUPPLIES and cell.directions.get(p) not in ("I", "O")]
    if unmarked:
        raise Stop(f"{cell.path}: port {unmarked[0]} of {cell.name} has no *.PININFO direction I or O")
    if not cell.devices:
        if inputs or outputs:
            raise Stop(f"{cell.path}: {cell.name} has signal ports and no device")
        return Logic(cell.name, [], [], {}, {})
    if not outputs:
        raise Stop(f"{cell.path}: {cell.name} has devices and no output")

    groups, ordered = stages(cell)
    table = {}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        levels = evaluate(cell, groups, ordered, dict(zip(inputs, vector)))
        table[vector] = {output: levels[output] for output in outputs}

    # functions, stage by stage, each checked against the table
    trees = {}
    for group in ordered:
        for net in groups[group][0]:
            pulled = pull_down(cell, net, trees)
            if pulled is not None:
                trees[net] = pulled[1] if pulled[0] == "not" else ("not", pulled)
    functions = {}
    for output in outputs:
        tree = trees.get(output)
        if tree is None or any(value(tree, dict(zip(inputs, vector))) != row[output] for vector, row in table.items()):
            tree = sum_of_products(inputs, {vector: row[output] for vector, row in table.items()})
        functions[output] = text(tree)

    logic = Logic(cell.name, inputs, outputs, functions, table)
    logic.arcs = arcs(logic)
    return logic


def sum_of_products(inputs, column):
    """A plain sum of minterms, for a stage that series and parallel reduction cannot read."""
    terms = []
    for vector, level in sorted(column.items()):
        if level:
            terms.append(join("and", [("var", name) if bit else ("not", ("var", name)) for name, bit in zip(inputs, vector)]))
    if not terms:
        raise Stop("char: an output that is always 0 has no arc to characterise")
    if len(terms) == len(column):
        raise Stop("char: an output that is always 1 has no arc to characterise")
    return join("or", terms)


def arcs(logic):
    """For each input and output, the states of the other inputs in which a change of the input reaches the output."""
    found = []
    for output in logic.outputs:
        for pin in logic.inputs:
            index = logic.inputs.index(pin)
            others = [name for name in logic.inputs if name != pin]
            sides, senses = [], set()
            for rest in itertools.product((0, 1), repeat=len(others)):
                low = rest[:index] + (0,) + rest[index:]
                high = rest[:index] + (1,) + rest[index:]
                before, after = logic.table[low][output], logic.table[high][output]
                if before != after:
                    sides.append(dict(zip(others, rest)))
                    senses.add("positive_unate" if after > before else "negative_unate")
            if not sides:
                continue
            if len(senses) > 1:
                raise Stop(f"char {logic.cell}: {pin} -> {output} is not unate; char writes unate arcs only")
            found.append(Arc(pin, output, senses.pop(), sides))
    return found


def when(side):
    """A side state as a Liberty when condition, such as !A1&A2."""
    return "&".join(name if level else f"!{name}" for name, level in side.items())
