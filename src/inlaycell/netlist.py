import re
from dataclasses import dataclass, field

import networkx as nx

from inlaycell.errors import Stop, read_text

MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "rppd": "res",
    "rsil": "res",
}
MOS_TERMINALS = ("d", "g", "s", "b")
# rppd and rsil have two ends and, in some decks, a third bulk node (the kit calls it bn).
RES_TERMINALS = ("a", "b", "bn")
SUPPLIES = ("VDD", "VSS")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?")


@dataclass
class Device:
    name: str
    model: str
    kind: str            # 'nmos', 'pmos' or 'res'
    terminals: dict      # d/g/s/b for MOS, a/b (and bn) for resistors
    w: float             # metres
    l: float
    w_um: float
    l_um: float
    ng: int
    m: int
    line: int


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict     # port -> 'I', 'O', 'B' or None
    devices: list = field(default_factory=list)
    path: str = ""
    line: int = 0        # the .subckt line

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update(device.terminals.values())
        return names

    def graph(self, kind=None):
        """Nets joined by one edge per MOS channel from s to d, keyed by device name.

        kind ('nmos' or 'pmos') keeps the devices of that type only.
        """
        graph = nx.MultiGraph()
        for device in self.devices:
            if device.kind == "res" or (kind and device.kind != kind):
                continue
            t = device.terminals
            graph.add_edge(t["s"], t["d"], key=device.name, device=device,
                           kind=device.kind, gate=t["g"], w_um=device.w_um, ng=device.ng, m=device.m)
        return graph


def number(text):
    """A SPICE number such as 740n, 0.74u, 1e-6 or 2meg as a float, or None if it is not one."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text, where):
    """(line number, text) pairs with '+' continuations joined and trailing $ and ; comments cut.

    Comment lines are dropped, except *.PININFO.
    """
    lines = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.lower().startswith("*.pininfo"):
            lines.append([line_number, stripped])
            continue
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"[$;]", stripped, maxsplit=1)[0].strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].lower().startswith("*.pininfo"):
                raise Stop(f"{where}:{line_number}: '+' continuation with no line to continue")
            lines[-1][1] += " " + stripped[1:].strip()
        elif stripped:
            lines.append([line_number, stripped])
    return [(n, s) for n, s in lines]


def read(path):
    where = str(path)
    text = read_text(path, "netlist")
    lines = logical_lines(text, where)
    last_line = max(1, len(text.splitlines()))

    cell = None
    ended = False
    pininfo = []        # (line, pin, direction)
    spelling = {}       # nets are case-insensitive, so the first spelling seen names the net
    for line, card in lines:
        at = f"{where}:{line}"
        if card.lower().startswith("*.pininfo"):
            for item in card.split()[1:]:
                pin, _, direction = item.rpartition(":")
                if not pin or direction.upper() not in ("I", "O", "B"):
                    raise Stop(f"{at}: *.PININFO entry '{item}' is not PIN:I, PIN:O or PIN:B")
                pininfo.append((line, pin, direction.upper()))
            continue
        tokens = re.sub(r"\s*=\s*", "=", card).split()
        keyword = tokens[0].lower()
        if keyword in (".include", ".inc", ".lib"):
            raise Stop(f"{at}: {tokens[0]} in a cell file; a cell's netlist must stand alone")
        if keyword == ".subckt":
            if cell is not None:
                raise Stop(f"{at}: a second .subckt; a cell file holds one (the first is {cell.name}, line {cell.line})")
            cell = subckt(tokens, at, line, where, spelling)
            continue
        if keyword == ".ends":
            if cell is None or ended:
                raise Stop(f"{at}: .ends with no .subckt open")
            if len(tokens) > 1 and tokens[1].lower() != cell.name.lower():
                raise Stop(f"{at}: .ends {tokens[1]} closes .subckt {cell.name}")
            ended = True
            continue
        if keyword == ".end":
            continue
        if cell is None or ended:
            raise Stop(f"{at}: '{tokens[0]}' outside the .subckt")
        if keyword.startswith("."):
            raise Stop(f"{at}: {tokens[0]} is not read inside a cell .subckt")
        device = device_card(tokens, at, line, spelling)
        if any(d.name.lower() == device.name.lower() for d in cell.devices):
            raise Stop(f"{at}: device {device.name} is named twice")
        cell.devices.append(device)

    if cell is None:
        raise Stop(f"{where}:{last_line}: no .subckt in the file")
    if not ended:
        raise Stop(f"{where}:{last_line}: .subckt {cell.name} (line {cell.line}) has no .ends")

    # pin directions
    for line, pin, direction in pininfo:
        port = spelling.get(pin.lower())
        if port not in cell.ports:
            raise Stop(f"{where}:{line}: *.PININFO names {pin}, which is not a port of {cell.name}")
        cell.directions[port] = direction

    # ports with no device
    fill_or_tap = not cell.devices and sorted(p.upper() for p in cell.ports) == sorted(SUPPLIES)
    if not fill_or_tap:
        touched = {net for device in cell.devices for net in device.terminals.values()}
        for port in cell.ports:
            if port not in touched:
                raise Stop(f"{where}:{cell.line}: port {port} of {cell.name} is not connected to any device")
    return cell


def subckt(tokens, at, line, where, spelling):
    if len(tokens) < 2:
        raise Stop(f"{at}: .subckt with no cell name")
    name, ports = tokens[1], []
    for token in tokens[2:]:
        if "=" in token or token.lower() == "params:":
            raise Stop(f"{at}: .subckt {name} has parameters ({token}); a cell is drawn at fixed sizes")
        if token.lower() in spelling:
            raise Stop(f"{at}: port {token} is listed twice")
        spelling[token.lower()] = token
        ports.append(token)
    if not ports:
        raise Stop(f"{at}: .subckt {name} has no ports")
    directions = {port: ("B" if port.upper() in SUPPLIES else None) for port in ports}
    return Cell(name=name, ports=ports, directions=directions, path=where, line=line)


def device_card(tokens, at, line, spelling):
    name = tokens[0]
    if name[0].lower() not in "xm":
        raise Stop(f"{at}: {name} is not an X or M card; cells use kit devices only")
    positional = [t for t in tokens if "=" not in t]
    if positional != tokens[:len(positional)]:
        raise Stop(f"{at}: {name} has a node or model after its parameters")
    if len(positional) < 2:
        raise Stop(f"{at}: {name} has no nodes and no model")
    model = positional[-1].lower()
    nodes = positional[1:-1]
    kind = MODELS.get(model)
    if kind is None:
        raise Stop(f"{at}: {name} uses model {positional[-1]}, not one of {', '.join(MODELS)}")
    if kind == "res":
        if len(nodes) not in (2, 3):
            raise Stop(f"{at}: resistor {name} has {len(nodes)} nodes; {model} takes 2 (a b) or 3 (a b bn)")
        names = RES_TERMINALS
    else:
        if len(nodes) != 4:
            raise Stop(f"{at}: {name} has {len(nodes)} nodes; {model} takes 4 (d g s b)")
        names = MOS_TERMINALS
    terminals = {t: spelling.setdefault(net.lower(), net) for t, net in zip(names, nodes)}

    params = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise Stop(f"{at}: {name} has a garbled parameter '{token}'")
        params[key.lower()] = value

    sizes = {}
    for key in ("w", "l"):
        if key not in params:
            raise Stop(f"{at}: {name} ({model}) has no {key}=")
        value = number(params[key])
        if value is None or value <= 0:
            raise Stop(f"{at}: {name} {key}={params[key]} is not a length")
        sizes[key] = value
    counts = {}
    for key in ("ng", "m"):
        value = number(params.get(key, "1"))
        if value is None or value < 1 or value != int(value):
            raise Stop(f"{at}: {name} {key}={params[key]} is not a whole number of at least 1")
        counts[key] = int(value)

    return Device(name=name, model=model, kind=kind, terminals=terminals,
                  w=sizes["w"], l=sizes["l"],
                  w_um=round(sizes["w"] * 1e6, 6), l_um=round(sizes["l"] * 1e6, 6),
                  ng=counts["ng"], m=counts["m"], line=line)
