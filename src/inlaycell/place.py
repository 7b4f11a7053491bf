import itertools
from dataclasses import dataclass, replace

import networkx as nx

from inlaycell.draw.canvas import nearest as snap
from inlaycell.draw.mos import sd_offset
from inlaycell.errors import Stop

PLACEMENT_CAP = 100_000
MOST_VARIANTS = 16         # Euler trails tried for one chain
KINDS = ("nmos", "pmos")
VIRTUAL = ("virtual",)     # a node that no net name can equal


@dataclass
class Column:
    kind: str              # 'sd' or 'gate'
    net: str               # S/D net, or the gate net of a gate
    x: float               # um, on the grid
    device: object         # the gate's Device, None for S/D
    chain: int             # position of the chain in its row
    width: float           # w_um of the chain's devices
    length: float | None   # gate length in um, None for S/D


@dataclass
class Row:
    columns: list          # before the final shift
    left: int              # Activ edges in grid steps
    right: int
    gates: dict            # gate net -> gate x in grid steps


@dataclass
class Placement:
    rows: dict             # 'nmos' and 'pmos' -> columns in x order
    span: float
    tried: int
    cap: int
    cap_reached: bool
    search: str            # 'exhaustive' or 'greedy'
    misaligned: int
    distance: float

    def report(self):
        return {
            "span": round(self.span, 3),
            "tried": self.tried,
            "cap": self.cap,
            "cap_reached": self.cap_reached,
            "search": self.search,
            "misaligned": self.misaligned,
            "distance": round(self.distance, 3),
            "chains": {kind: len({column.chain for column in columns}) for kind, columns in self.rows.items()},
        }


def place(cell, r, cap=PLACEMENT_CAP):
    if cap < 1:
        raise Stop(f"{cell.name}: a placement cap of {cap} scores nothing")
    rows = split_rows(cell, r)
    if not rows["nmos"]:
        return Placement({kind: [] for kind in KINDS}, 0.0, 0, cap, False, "exhaustive", 0, 0.0)

    found = {kind: chains(devices) for kind, devices in rows.items()}
    search = Search(found, r, cap)
    best = search.exhaustive()
    if search.tried < cap:
        return search.finish(best, greedy=False)
    return search.finish(search.greedy(best), greedy=True)


def split_rows(cell, r):
    rows = {kind: sorted((device for device in cell.devices if device.kind == kind), key=lambda device: device.name)
            for kind in KINDS}
    least = r["Cnt.a"] + 2 * r["Cnt.c"]
    for device in rows["nmos"] + rows["pmos"]:
        if device.ng != 1 or device.m != 1:
            raise Stop(f"{cell.name}: {device.name} has ng={device.ng} m={device.m}; "
                       "more than one finger or multiplier is not drawn yet")

        # straight Activ must hold a Cont at each end (DR27)
        if device.w_um < least - 1e-9:
            raise Stop(f"{cell.name}: {device.name} is {device.w_um} um wide, narrower than Cnt.a + 2 x Cnt.c = "
                       f"{least:.2f} um, the least width whose source and drain take a Cont")

    if not cell.devices:
        return rows
    if not rows["nmos"] and not rows["pmos"]:
        raise Stop(f"{cell.name}: no NMOS and no PMOS to place")
    for kind, other in (("nmos", "pmos"), ("pmos", "nmos")):
        if not rows[kind]:
            raise Stop(f"{cell.name}: {other.upper()} but no {kind.upper()}; both rows must hold a device")
    return rows


# CHAINS

def chains(devices):
    """Diffusion-sharing chains (net, device, net, ..., net) of one row, fewest per width."""
    found = []
    for width in sorted({device.w_um for device in devices}):
        group = sorted((device for device in devices if device.w_um == width), key=lambda device: device.name)
        graph = nx.MultiGraph()
        graph.add_nodes_from(sorted({device.terminals[end] for device in group for end in "sd"}))
        for device in group:
            graph.add_edge(device.terminals["s"], device.terminals["d"], key=device.name, device=device)

        trails_of_group = []
        for nets in nx.connected_components(graph):
            trails_of_group += [orient(trail) for trail in trails(nx.MultiGraph(graph.subgraph(nets)))]
        found += sorted(trails_of_group, key=lambda chain: (chain[0], chain[1].name))
    return found


def trails(graph):
    """The fewest trails covering one connected S/D graph."""
    odd = sorted(net for net, degree in graph.degree() if degree % 2)
    if not odd:
        start = min(graph)
        trail = [start]
        for u, v, key in nx.eulerian_circuit(graph, source=start, keys=True):
            trail += [graph.edges[u, v, key]["device"], v]
        return [trail]

    graph.add_edges_from((VIRTUAL, net) for net in odd)
    found = []
    for u, v, key in nx.eulerian_circuit(graph, source=VIRTUAL, keys=True):
        if u == VIRTUAL:
            trail = [v]
        elif v == VIRTUAL:
            found.append(trail)
        else:
            trail += [graph.edges[u, v, key]["device"], v]
    return found


def orient(chain):
    """The chain read from its lower-named end, or from its lower-named first device if closed."""
    if (chain[0], chain[1].name) > (chain[-1], chain[-2].name):
        return chain[::-1]
    return chain


def variants(chain):
    """The chain, then the other Euler trails over its devices, up to MOST_VARIANTS.

    An open chain keeps its ends; a closed one may start at any of its nets. A trail and its reverse count
    once, since every chain is also tried flipped.
    """
    devices = chain[1::2]
    closed = chain[0] == chain[-1]
    starts = sorted(set(chain[0::2])) if closed else [chain[0]]
    found, seen = [chain], {_key(chain)}
    for start in starts:
        for trail in _trails_from(start, devices):
            key = _key(trail)
            if key not in seen and key[::-1] not in seen:
                seen.add(key)
                found.append(trail)
            if len(found) >= MOST_VARIANTS:
                return found
    return found


def _key(chain):
    return tuple(device.name for device in chain[1::2])


def _trails_from(start, devices):
    """Every trail from start that uses each device once, in order of device names."""
    devices = sorted(devices, key=lambda device: device.name)

    def walk(net, used, trail):
        if len(used) == len(devices):
            yield trail
            return
        for device in devices:
            ends = (device.terminals["s"], device.terminals["d"])
            if device.name in used or net not in ends:
                continue
            other = ends[1] if ends[0] == net else ends[0]
            yield from walk(other, used | {device.name}, trail + [device, other])

    yield from walk(start, frozenset(), [start])


# ROW GEOMETRY

def steps(x, grid):
    return round(x / grid)


def layout(found, arrangement, r):
    """Columns of a row whose chains are (index, flipped, variant) in arrangement order, first S/D at x = 0.

    found holds the variants of each chain.
    """
    grid = r.grid
    reach = r["Cnt.a"] / 2 + r["Cnt.c"]
    gap = 2 * reach + r["Act.b"]
    columns = []
    for position, (index, flipped, variant) in enumerate(arrangement):
        chain = found[index][variant][::-1] if flipped else found[index][variant]
        width = chain[1].w_um
        x = snap(columns[-1].x + gap, grid) if columns else 0.0
        columns.append(Column("sd", chain[0], x, None, position, width, None))
        for device, net in zip(chain[1::2], chain[2::2]):
            offset = sd_offset(r, device.l_um)
            x = snap(x + offset, grid)
            columns.append(Column("gate", device.terminals["g"], x, device, position, width, device.l_um))
            x = snap(x + offset, grid)
            columns.append(Column("sd", net, x, None, position, width, None))

    gates = {}
    for column in columns:
        if column.kind == "gate":
            gates.setdefault(column.net, []).append(steps(column.x, grid))
    return Row(columns, steps(columns[0].x - reach, grid), steps(columns[-1].x + reach, grid), gates)


def arrangements(counts):
    """Every order, flip and variant of chains with counts[k] variants each."""
    for order in itertools.permutations(range(len(counts))):
        for flips in itertools.product((False, True), repeat=len(counts)):
            for choice in itertools.product(*(range(counts[index]) for index in order)):
                yield tuple(zip(order, flips, choice))


def moves(arrangement, counts):
    """Every arrangement one swap of two chains, one flip or one other variant away."""
    found = []
    for first, second in itertools.combinations(range(len(arrangement)), 2):
        swapped = list(arrangement)
        swapped[first], swapped[second] = swapped[second], swapped[first]
        found.append(tuple(swapped))
    for position, (index, flipped, variant) in enumerate(arrangement):
        found.append(arrangement[:position] + ((index, not flipped, variant),) + arrangement[position + 1:])
        for other in range(counts[index]):
            if other != variant:
                found.append(arrangement[:position] + ((index, flipped, other),) + arrangement[position + 1:])
    return found


# SCORING

def offsets(nmos, pmos, shared):
    """PMOS shifts in grid steps that put a gate over an NMOS gate of its net, and no shift."""
    found = {0}
    for net in shared:
        found.update(lower - upper for lower in nmos.gates[net] for upper in pmos.gates[net])
    return sorted(found)


def score(nmos, pmos, offset, shared):
    """(misaligned gates, span, gate distance), the last two in grid steps; smaller is better."""
    misaligned = distance = 0
    for net in shared:
        lower = nmos.gates[net]
        upper = [x + offset for x in pmos.gates[net]]
        for mine, theirs in ((lower, upper), (upper, lower)):
            misaligned += sum(x not in theirs for x in mine)
            distance += sum(min(abs(x - y) for y in theirs) for x in mine)
    span = max(nmos.right, pmos.right + offset) - min(nmos.left, pmos.left + offset)
    return misaligned, span, distance


def select(candidates):
    """The (score, choice) with the smallest score, the first met on a tie."""
    best = None
    for candidate in candidates:
        if best is None or candidate[0] < best[0]:
            best = candidate
    return best


# SEARCH

class Search:
    def __init__(self, found, r, cap):
        self.found = {kind: [variants(chain) for chain in row] for kind, row in found.items()}
        self.counts = {kind: [len(chain) for chain in row] for kind, row in self.found.items()}
        self.r = r
        self.cap = cap
        self.tried = 0
        self.layouts = {}
        gated = {kind: {device.terminals["g"] for chain in row for device in chain[1::2]}
                 for kind, row in found.items()}
        self.shared = sorted(gated["nmos"] & gated["pmos"])

    def row(self, kind, arrangement):
        if (kind, arrangement) not in self.layouts:
            self.layouts[kind, arrangement] = layout(self.found[kind], arrangement, self.r)
        return self.layouts[kind, arrangement]

    def candidates(self, nmos, pmos, limit):
        lower, upper = self.row("nmos", nmos), self.row("pmos", pmos)
        for offset in offsets(lower, upper, self.shared):
            if self.tried >= limit:
                return
            self.tried += 1
            yield score(lower, upper, offset, self.shared), (nmos, pmos, offset)

    def exhaustive(self):
        """Every order, flip and variant of both rows, in a fixed order, until the count tried reaches the cap."""
        return select(candidate for nmos, pmos in self.pairs() for candidate in self.candidates(nmos, pmos, self.cap))

    def pairs(self):
        for nmos in arrangements(self.counts["nmos"]):
            for pmos in arrangements(self.counts["pmos"]):
                if self.tried >= self.cap:
                    return
                yield nmos, pmos

    def greedy(self, best):
        """Single swaps, flips and variants from the best placement so far, while one scores better, for one more
        cap."""
        limit = self.tried + self.cap
        while self.tried < limit:
            nmos, pmos, _ = best[1]
            neighbours = ([(other, pmos) for other in moves(nmos, self.counts["nmos"])] +
                          [(nmos, other) for other in moves(pmos, self.counts["pmos"])])
            move = select(candidate for pair in neighbours for candidate in self.candidates(*pair, limit))
            if move is None or move[0] >= best[0]:
                break
            best = move
        return best

    def finish(self, best, greedy):
        (misaligned, span, distance), (nmos, pmos, offset) = best
        grid = self.r.grid
        lower, upper = self.row("nmos", nmos), self.row("pmos", pmos)
        shift = -min(lower.left, upper.left + offset)
        rows = {
            "nmos": [replace(column, x=snap(column.x + shift * grid, grid)) for column in lower.columns],
            "pmos": [replace(column, x=snap(column.x + (shift + offset) * grid, grid)) for column in upper.columns],
        }
        return Placement(rows, span * grid, self.tried, self.cap, greedy, "greedy" if greedy else "exhaustive",
                         misaligned, distance * grid)
