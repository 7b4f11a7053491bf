import bisect
import heapq
import math
from dataclasses import dataclass, field

import gdstk

from inlaycell.draw.canvas import above, gap, nearest
from inlaycell.errors import Stop

METAL = ("Metal1", "Metal2")
EPS = 1e-6

# Metal1 runs horizontal and Metal2 vertical, and Metal2 costs more than Metal1 either way: inside a cell
# it is an obstruction to the block's own Metal2, so it is taken only where Metal1 cannot pass.
STEP_COST = {("Metal1", "h"): 1.0, ("Metal1", "v"): 1.5, ("Metal2", "v"): 2.0, ("Metal2", "h"): 3.0}
VIA_COST = 1.0
LEAST_COST = {"h": 1.0, "v": 1.5}   # least of STEP_COST each way, for the search's guess
BEND_COST = 1.0       # a turn on one layer, so that a path does not stair-step across the cell
PASSES = 30           # negotiation passes before synth stops
PRESENT = 0.5         # a step into another net's footprint costs 1 + PRESENT times more in the first pass ...
PRESENT_GROWTH = 1.4  # ... and PRESENT grows by this factor each pass
HISTORY = 1.0         # a node's cost grows by this many times its base each pass that a step through it conflicts
PROBE = "\0probe"    # a net name no netlist can hold, for checks that hold for every other net
GUARD = "\0keepout"  # added to a pin's name for the claims of its access keepout


class RouteFailed(Stop):
    def __init__(self, cell, nets, why):
        nets = [nets] if isinstance(nets, str) else sorted(nets)
        label = "net" if len(nets) == 1 else "nets"
        super().__init__(f"{cell}: {label} {', '.join(nets)} {'does' if len(nets) == 1 else 'do'} not fit ({why})")
        self.nets = nets


@dataclass
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None      # None blocks every net (a pin's Metal2 access)
    fixed: bool = True   # drawn before routing

    def width(self):
        return min(self.x1 - self.x0, self.y1 - self.y0)


@dataclass
class Terminal:
    nodes: list          # (x, y) on Metal1, any one of which joins the terminal
    what: str


@dataclass
class Net:
    name: str
    terminals: list
    pin: bool = False


@dataclass
class Result:
    shapes: list = field(default_factory=list)
    passes: int = 0
    order: list = field(default_factory=list)
    conflicts: list = field(default_factory=list)   # nets in conflict after each pass


# SPACING RULES

@dataclass
class Spacing:
    width: float
    space: float
    long_space: float
    wide: float          # a line wider than this ...
    run: float           # ... with a parallel run longer than this needs long_space

    def beside(self, width, run=math.inf):
        """The space that a line of this width, the wider of two, needs over this parallel run."""
        return self.long_space if width > self.wide + EPS and run > self.run + EPS else self.space


def spacing(r, width_rule, space_rule, long_rule):
    """The width, space and long-run space of a metal, with the long-run limits the deck computes."""
    found = r.entry(long_rule).get("conditions", {})
    if "wider" not in found or "run" not in found:
        raise Stop(f"{long_rule}: rules.json gives no width or parallel run condition")
    return Spacing(r[width_rule], r[space_rule], r[long_rule], found["wider"]["value"], found["run"]["value"])


def parallel_run(a, b):
    if b.x0 - a.x1 > EPS or a.x0 - b.x1 > EPS:
        return max(0.0, min(a.y1, b.y1) - max(a.y0, b.y0))
    if b.y0 - a.y1 > EPS or a.y0 - b.y1 > EPS:
        return max(0.0, min(a.x1, b.x1) - max(a.x0, b.x0))
    return 0.0


def needed(rule, a, b):
    return rule.beside(max(a.width(), b.width()), parallel_run(a, b))


class Rules:
    def __init__(self, r):
        self.metal = {"Metal1": spacing(r, "M1.a", "M1.b", "M1.e"),
                      "Metal2": spacing(r, "M2.a", "M2.b", "M2.e")}
        self.via, self.via_space = r["V1.a"], r["V1.b"]
        self.landing = {"Metal1": (r["V1.a"] / 2 + r["V1.c1"], r["V1.a"] / 2 + r["V1.c"]),
                        "Metal2": (r["V1.a"] / 2 + r["M2.c1"], r["V1.a"] / 2 + r["M2.c"])}
        self.area = {"Metal1": r["M1.d"], "Metal2": r["M2.d"]}
        self.grid = r.grid

    def clash(self, new, old, strict=True):
        """True where two shapes on one layer break a spacing, or short two nets.

        Without strict, a shape of the same net never clashes, because a net's own notches are filled later.
        """
        if new.layer == "Via1":
            same = new.net == old.net and (new.x0, new.y0, new.x1, new.y1) == (old.x0, old.y0, old.x1, old.y1)
            return not same and gap(new, old) < self.via_space - EPS
        if old.net is None or new.net is None:
            return gap(new, old) < EPS and _overlap(new, old)
        distance = gap(new, old)
        if new.net == old.net and (distance == 0 or not strict):
            return False
        if distance == 0:
            return True
        return distance < needed(self.metal[new.layer], new, old) - EPS


def _overlap(a, b):
    return min(a.x1, b.x1) - max(a.x0, b.x0) > EPS and min(a.y1, b.y1) - max(a.y0, b.y0) > EPS


# THE BOARD

class Board:
    """Shapes drawn so far, a grid of nodes on Metal1 and Metal2, and the legal steps between them."""

    BUCKET = 0.5      # um, the side of the squares that shapes are filed under for the spacing checks

    def __init__(self, cell, rules, xs, ys, bounds, shapes):
        self.cell, self.rules = cell, rules
        self.xs, self.ys = sorted(set(xs)), sorted(set(ys))
        self.bounds = bounds                 # layer -> (x0, y0, x1, y1) that its shapes must keep inside
        self.shapes = {layer: [] for layer in METAL + ("Via1",)}
        self.buckets = {layer: {} for layer in self.shapes}
        self.reach = max([m.long_space for m in rules.metal.values()] + [rules.via_space])
        self.access = {}                     # pin net -> (x, y) of its access point
        self.add(shapes)

    def _squares(self, shape, grow):
        size = self.BUCKET
        for i in range(math.floor((shape.x0 - grow) / size), math.floor((shape.x1 + grow) / size) + 1):
            for j in range(math.floor((shape.y0 - grow) / size), math.floor((shape.y1 + grow) / size) + 1):
                yield i, j

    def near(self, shape):
        """Shapes on the layer of shape that may lie within any spacing of it."""
        buckets, found = self.buckets[shape.layer], {}
        for square in self._squares(shape, self.reach):
            for old in buckets.get(square, ()):
                found[id(old)] = old
        return found.values()

    def index(self, x, y):
        return self._find(self.xs, x), self._find(self.ys, y)

    def _find(self, values, value):
        for k, v in enumerate(values):
            if abs(v - value) < EPS:
                return k
        raise Stop(f"{self.cell}: {value:.3f} um is not on the routing grid")

    def wire(self, layer, a, b, net):
        half = self.rules.metal[layer].width / 2
        (xa, ya), (xb, yb) = a, b
        return Shape(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half,
                     net, fixed=False)

    def via_shapes(self, x, y, net, turns=(False, False)):
        """Via1 and its two landings; turns[k] puts the endcaps of Metal1 (k = 0) or Metal2 (k = 1) across y."""
        half = self.rules.via / 2
        shapes = [Shape("Via1", x - half, y - half, x + half, y + half, net, fixed=False)]
        for layer, turned in zip(METAL, turns):
            along, across = self.rules.landing[layer]
            hx, hy = (across, along) if turned else (along, across)
            shapes.append(Shape(layer, x - hx, y - hy, x + hx, y + hy, net, fixed=False))
        return shapes

    def inside(self, shape):
        x0, y0, x1, y1 = self.bounds[shape.layer]
        return x0 - EPS <= shape.x0 and shape.x1 <= x1 + EPS and y0 - EPS <= shape.y0 and shape.y1 <= y1 + EPS

    def legal(self, shape, strict=True):
        return self.inside(shape) and not any(self.rules.clash(shape, old, strict) for old in self.near(shape))

    def add(self, shapes):
        for shape in shapes:
            self.shapes[shape.layer].append(shape)
            for square in self._squares(shape, 0):
                self.buckets[shape.layer].setdefault(square, []).append(shape)

    def remove(self, shape):
        self.shapes[shape.layer].remove(shape)
        for square in self._squares(shape, 0):
            self.buckets[shape.layer][square].remove(shape)

    def routed(self):
        return [s for layer in self.shapes.values() for s in layer if not s.fixed]


# FOOTPRINTS

@dataclass
class Step:
    """One routed piece of a net: a wire between neighbouring nodes, a via, or a pin's access point."""
    kind: str            # 'wire', 'via' or 'access'
    used: tuple          # nodes on its centre line
    shapes: list
    footprint: frozenset # nodes where a least-width wire of another net would break a spacing to it
    guard: frozenset = frozenset()   # a pin's Metal2 keepout, which its own net must keep out of too


class Negotiation:
    """Nets routed over a board of fixed shapes, each net's footprint a cost to the others.

    Fixed shapes and the bounds are hard. A step into a node that other nets' footprints cover costs its base
    times 1 + PRESENT for each such net, PRESENT grows by PRESENT_GROWTH each pass, and every node keeps a
    history that raises its cost each pass it is in conflict.
    """

    def __init__(self, board, access):
        self.board, self.rules = board, board.rules
        self.access_tracks, self.access_rows = access
        self.claims = {}           # node -> {net: count} of footprints that cover it
        self.uses = {}             # node -> {net: count} of centre lines through it
        self.history = {}
        self.present = PRESENT
        self.steps = {}            # net -> [Step]
        self.vias_at = {}          # (i, j) -> {net: count} of routed Via1
        self._wires, self._vias, self._spots, self._via_near = {}, {}, None, {}
        self._near = {}            # conflicts of a step, kept until a route goes in or out

    # hard checks, the same in every pass

    def _blockers(self, shape):
        """Nets of fixed shapes that shape clashes with, whatever its own net; None blocks every net."""
        if not self.board.inside(shape):
            return frozenset([None])
        probe = Shape(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, PROBE, fixed=False)
        return frozenset(old.net for old in self.board.near(probe) if self.rules.clash(probe, old, strict=False))

    def wire(self, a, b):
        """The probe shape, blockers and footprint of a wire from state a to its neighbour b."""
        key = (a, b) if a < b else (b, a)
        if key not in self._wires:
            xs, ys = self.board.xs, self.board.ys
            layer = METAL[a[2]]
            shape = self.board.wire(layer, (xs[a[0]], ys[a[1]]), (xs[b[0]], ys[b[1]]), PROBE)
            self._wires[key] = (shape, self._blockers(shape), self.footprint([shape]))
        return self._wires[key]

    def wire_step(self, net, a, b):
        shape, _, footprint = self.wire(a, b)
        return Step("wire", (a, b), [_renamed(shape, net)], footprint)

    def vias(self, i, j):
        """The four ways to draw a Via1 at node (i, j): its probe shapes, blockers and footprint."""
        if (i, j) not in self._vias:
            x, y = self.board.xs[i], self.board.ys[j]
            choices = []
            for turns in ((False, True), (True, True), (False, False), (True, False)):
                shapes = self.board.via_shapes(x, y, PROBE, turns)
                blockers = frozenset().union(*(self._blockers(s) for s in shapes))
                choices.append((shapes, blockers, self.footprint(shapes)))
            self._vias[(i, j)] = choices
        return self._vias[(i, j)]

    def via(self, net, i, j):
        """The first way to draw a Via1 at (i, j) that no fixed shape bars for net, as its probe shapes and footprint."""
        for shapes, blockers, footprint in self.vias(i, j):
            if blockers <= {net}:
                return shapes, footprint
        return None

    def via_step(self, net, i, j):
        shapes, footprint = self.via(net, i, j)
        return Step("via", ((i, j, 0), (i, j, 1)), [_renamed(s, net) for s in shapes], footprint)

    def spots(self):
        """Access points that the fixed shapes leave: (i, j) -> (landing, keepout, blockers of the landing)."""
        if self._spots is None:
            self._spots = {}
            for x in self.access_tracks:
                for y in self.access_rows:
                    landing, keepout = access_shapes(self.board, PROBE, x, y)
                    if landing is None or not all(self.board.legal(k) for k in keepout):
                        continue
                    blockers = self._blockers(landing)
                    if None not in blockers:
                        self._spots[self.board.index(x, y)] = (landing, keepout, blockers)
        return self._spots

    def access(self, net, i, j):
        landing, keepout, blockers = self.spots()[(i, j)]
        if not blockers <= {net}:
            return None
        landing = _renamed(landing, net)
        return Step("access", ((i, j, 0), (i, j, 1)), [landing] + keepout, self.footprint([landing]),
                    self.footprint(keepout))

    def footprint(self, shapes):
        """Nodes where a least-width wire of another net would come closer to one of shapes than its space.

        The wire around a node is a square of its width, and the space is the one it needs beside the
        shape over a long parallel run. A keepout already holds the space, so it claims only the nodes
        whose square overlaps it.
        """
        xs, ys = self.board.xs, self.board.ys
        found = set()
        for shape in shapes:
            if shape.layer not in METAL:
                continue
            k = METAL.index(shape.layer)
            metal = self.rules.metal[shape.layer]
            half = metal.width / 2
            space = 0.0 if shape.net is None else metal.beside(max(shape.width(), metal.width))
            reach = half + space
            for i in range(bisect.bisect_left(xs, shape.x0 - reach), bisect.bisect_right(xs, shape.x1 + reach)):
                dx = max(shape.x0 - xs[i], xs[i] - shape.x1, 0.0) - half
                for j in range(bisect.bisect_left(ys, shape.y0 - reach), bisect.bisect_right(ys, shape.y1 + reach)):
                    dy = max(shape.y0 - ys[j], ys[j] - shape.y1, 0.0) - half
                    if dx < -EPS and dy < -EPS or math.hypot(max(dx, 0.0), max(dy, 0.0)) < space - EPS:
                        found.add((i, j, k))
        return frozenset(found)

    def via_neighbours(self, i, j):
        """Nodes where another Via1 of any turn would bring its landings closer than their space to one here."""
        if (i, j) not in self._via_near:
            xs, ys = self.board.xs, self.board.ys
            side = 2 * max(max(self.rules.landing[layer]) for layer in METAL)
            space = max(self.rules.metal[layer].beside(side, side) for layer in METAL)
            near = []
            for m in range(bisect.bisect_left(xs, xs[i] - side - space), bisect.bisect_right(xs, xs[i] + side + space)):
                dx = max(abs(xs[m] - xs[i]) - side, 0.0)
                for n in range(bisect.bisect_left(ys, ys[j] - side - space), bisect.bisect_right(ys, ys[j] + side + space)):
                    dy = max(abs(ys[n] - ys[j]) - side, 0.0)
                    if math.hypot(dx, dy) < space - EPS and (m, n) != (i, j):
                        near.append((m, n))
            self._via_near[(i, j)] = near
        return self._via_near[(i, j)]

    # costs

    def conflicts(self, net, step):
        """Other nets whose footprint covers this step's centre line, or whose centre line its footprint covers.

        A wire's own footprint is left out of the second half: for wires of one width the two halves agree.
        """
        if step.kind == "wire":
            return self.near(net, step.used, None)
        return self.near(net, step.used, step.footprint, step.used[0][:2]) - {net + GUARD}

    def near(self, net, used, footprint, via=None):
        key = (used, footprint, via)
        found = self._near.get(key)
        if found is None:
            found = set()
            for node in used:
                found.update(self.claims.get(node, ()))
            for node in footprint or ():
                found.update(self.uses.get(node, ()))
            if via is not None:
                for node in self.via_neighbours(*via):
                    found.update(self.vias_at.get(node, ()))
            self._near[key] = found
        return found - {net}

    def charge(self, net, base, entered, used, footprint=None, via=None):
        """A step's cost: its base cost grown by the history of the node it enters and by the present use."""
        history = sum(self.history.get(node, 0.0) for node in entered)
        return base * (1 + history) * (1 + self.present * len(self.near(net, used, footprint, via)))

    # routes

    def add(self, net, steps):
        self.steps[net] = steps
        self._tally(net, steps, 1)

    def rip_up(self, net):
        self._tally(net, self.steps.pop(net, []), -1)

    def _tally(self, net, steps, change):
        self._near.clear()
        for step in steps:
            for node in step.used:
                _count(self.uses, node, net, change)
            for node in step.footprint:
                _count(self.claims, node, net, change)
            for node in step.guard:
                _count(self.claims, node, net + GUARD, change)
            if step.kind != "wire":
                _count(self.vias_at, step.used[0][:2], net, change)

    def in_conflict(self):
        """Nets in conflict, and the nodes whose history grows: each conflicting step's centre line."""
        nets, nodes = set(), set()
        for net, steps in self.steps.items():
            for step in steps:
                others = self.conflicts(net, step)
                if others:
                    nets.add(net)
                    nets.update(other.removesuffix(GUARD) for other in others)
                    nodes.update(step.used)
        return nets, nodes

    def blame(self, nodes):
        for node in nodes:
            self.history[node] = self.history.get(node, 0.0) + HISTORY


def _renamed(shape, net):
    return Shape(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, net if shape.net is not None else None,
                 fixed=False)


def _count(table, node, net, change):
    nets = table.setdefault(node, {})
    nets[net] = nets.get(net, 0) + change
    if not nets[net]:
        del nets[net]
        if not nets:
            del table[node]


# SEARCH

def search(negotiation, net, sources, finish, targets=None):
    """Least-cost route from any source state to a state that finish() accepts.

    finish(state) gives the cost of ending there and a closing Step, or None. Where targets (x0, y0, x1,
    y1) bound every end, the distance to them at the least cost a um guides the search. Returns the states
    and the closing Step. Internally a state also holds the direction it was entered in, so that a bend can
    cost.
    """
    board = negotiation.board
    xs, ys = board.xs, board.ys

    def guess(state):
        if targets is None:
            return 0.0
        x, y = xs[state[0]], ys[state[1]]
        dx = max(targets[0] - x, x - targets[2], 0.0)
        dy = max(targets[1] - y, y - targets[3], 0.0)
        return dx * LEAST_COST["h"] + dy * LEAST_COST["v"]

    best, came, queue, ends, count = {}, {}, [], {}, 0
    for state in sorted(sources):
        state = state + ("",)
        best[state], came[state] = 0.0, None
        heapq.heappush(queue, (guess(state), count, 0.0, state))
        count += 1
    while queue:
        _, _, cost, state = heapq.heappop(queue)
        if state[0] == "end":
            path, node = [], state[1]
            while node is not None:
                path.append(node[:3])
                node = came[node]
            return path[::-1], ends[state[1]]
        if cost > best.get(state, math.inf) + EPS:
            continue
        ending = finish(state[:3])
        if ending is not None:
            extra, step = ending
            end = ("end", state)
            if cost + extra + EPS < best.get(end, math.inf):
                best[end], ends[state] = cost + extra, step
                heapq.heappush(queue, (cost + extra, count, cost + extra, end))
                count += 1
        for following, total in _steps(negotiation, net, state, cost):
            if total + EPS < best.get(following, math.inf):
                best[following], came[following] = total, state
                heapq.heappush(queue, (total + guess(following), count, total, following))
                count += 1
    return None


def _steps(negotiation, net, state, cost):
    board = negotiation.board
    xs, ys = board.xs, board.ys
    claims, history, present = negotiation.claims, negotiation.history, negotiation.present
    i, j, k, entered = state
    layer = METAL[k]
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        ni, nj = i + di, j + dj
        if not (0 <= ni < len(xs) and 0 <= nj < len(ys)):
            continue
        following = (ni, nj, k)
        _, blockers, _ = negotiation.wire(state[:3], following)
        if not blockers <= {net}:
            continue
        direction = "h" if di else "v"
        length = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
        base = length * STEP_COST[(layer, direction)] + (BEND_COST if entered and entered != direction else 0.0)
        # charge() for a wire, inlined: this is the search's inner loop
        others = claims.get(following)
        others = len(others) - (net in others) if others else 0
        yield following + (direction,), cost + base * (1 + history.get(following, 0.0)) * (1 + present * others)
    found = negotiation.via(net, i, j)
    if found is not None:
        following = (i, j, 1 - k)
        charge = negotiation.charge(net, VIA_COST, (following,), ((i, j, 0), (i, j, 1)), found[1], (i, j))
        yield following + ("",), cost + charge


def _path_steps(negotiation, net, path):
    """The wire and via Steps along a path of states."""
    steps = []
    for a, b in zip(path, path[1:]):
        steps.append(negotiation.wire_step(net, a, b) if a[2] == b[2] else negotiation.via_step(net, a[0], a[1]))
    return steps


# NETS

def route_net(negotiation, net):
    """Joins a net's terminals nearest first, then reaches its pin's access point; returns its Steps."""
    board = negotiation.board
    terminals = [[board.index(x, y) for x, y in t.nodes] for t in net.terminals]
    tree = {(i, j, 0) for i, j in terminals[0]}
    steps, left = [], list(range(1, len(terminals)))
    while left:
        left.sort(key=lambda k: (min(_manhattan(board, node, tree) for node in terminals[k]), k))
        targets = {(i, j, 0) for i, j in terminals[left[0]]}
        box = (min(board.xs[i] for i, _, _ in targets), min(board.ys[j] for _, j, _ in targets),
               max(board.xs[i] for i, _, _ in targets), max(board.ys[j] for _, j, _ in targets))
        found = search(negotiation, net.name, tree, lambda state: (0.0, None) if state in targets else None, box)
        if found is None:
            raise RouteFailed(board.cell, net.name, f"{net.terminals[left[0]].what} unreachable")
        path, _ = found
        steps += _path_steps(negotiation, net.name, path)
        tree.update(path)
        tree.update(targets)
        left.pop(0)
    if net.pin:
        steps += reach_access(negotiation, net, tree)
    return steps


def _manhattan(board, node, tree):
    x, y = board.xs[node[0]], board.ys[node[1]]
    return min(abs(board.xs[i] - x) + abs(board.ys[j] - y) for i, j, _ in tree)


def reach_access(negotiation, net, tree):
    """A Metal1 landing for the block's Via1 on a Metal2 track, with room kept for its Metal2."""
    spots = negotiation.spots()
    own = {state for state in tree if state[2] == 1}

    def finish(state):
        if state[2] != 0 or (state[0], state[1]) not in spots:
            return None
        step = negotiation.access(net.name, state[0], state[1])
        if step is None or step.guard & own:
            return None
        history = sum(negotiation.history.get(node, 0.0) for node in step.used)
        return VIA_COST * history + negotiation.present * len(negotiation.conflicts(net.name, step)), step

    found = search(negotiation, net.name, tree, finish)
    if found is None:
        raise RouteFailed(negotiation.board.cell, net.name, "no Metal1 access on a Metal2 track")
    path, access = found
    return _path_steps(negotiation, net.name, path) + [access]


# WHOLE CELL

def route(cell, r, xs, ys, bounds, fixed, nets, access, passes=PASSES):
    """Routes every net, negotiating congestion over at most passes passes, then fills notches and areas.

    Nets go in left-edge order, so the result does not depend on the order they are listed in, and every
    net is routed again each pass. Once no footprints conflict, every spacing rule is checked on the whole
    result, and a clash counts as a conflict for another pass. A notch, an area or an access point that
    cannot be mended afterwards stops the route.
    """
    rules = Rules(r)
    board = Board(cell, rules, xs, ys, bounds, fixed)
    negotiation = Negotiation(board, access)
    order = left_edge_order(nets)
    trace = []
    for done in range(1, passes + 1):
        for net in order:
            negotiation.rip_up(net.name)
            negotiation.add(net.name, route_net(negotiation, net))
        conflicting, nodes = negotiation.in_conflict()
        if not conflicting:
            final = Board(cell, rules, xs, ys, bounds, fixed)
            final.add(merged(negotiation.steps))
            conflicting, nodes = clashes(final, negotiation)
            if not conflicting:
                fill_notches(final)
                fix_areas(final)
                final.access = access_points(negotiation)
                check_access_room(final)
                return Result(final.routed(), done, [n.name for n in order], trace)
        trace.append(sorted(conflicting))
        negotiation.blame(nodes)
        negotiation.present *= PRESENT_GROWTH
    raise RouteFailed(cell, trace[-1], f"still in conflict after {passes} passes")


def merged(steps_of):
    """Every net's shapes, each straight run of wire steps on one layer merged into one shape."""
    shapes = []
    for net, steps in sorted(steps_of.items()):
        runs = {}
        for step in steps:
            if step.kind != "wire":
                shapes += step.shapes
                continue
            (shape,) = step.shapes
            a, b = step.used
            if a[1] == b[1]:
                key = (METAL[a[2]], "h", shape.y0, shape.y1)
                runs.setdefault(key, []).append((shape.x0, shape.x1))
            else:
                key = (METAL[a[2]], "v", shape.x0, shape.x1)
                runs.setdefault(key, []).append((shape.y0, shape.y1))
        for (layer, direction, low, high), spans in sorted(runs.items()):
            for start, end in _joined(spans):
                if direction == "h":
                    shapes.append(Shape(layer, start, low, end, high, net, fixed=False))
                else:
                    shapes.append(Shape(layer, low, start, high, end, net, fixed=False))
    return shapes


def _joined(spans):
    out = []
    for start, end in sorted(spans):
        if out and start <= out[-1][1] + EPS:
            out[-1][1] = max(out[-1][1], end)
        else:
            out.append([start, end])
    return out


def clashes(board, negotiation):
    """Nets whose routed shapes break a spacing on the whole result, and the nodes under those shapes."""
    nets, nodes = set(), set()
    for shape in board.routed():
        if shape.net is None:
            continue
        bad = [old for old in board.near(shape) if old is not shape and board.rules.clash(shape, old, strict=False)]
        if bad or not board.inside(shape):
            nets.add(shape.net)
            nets.update(old.net for old in bad if old.net is not None)
            nodes.update(_nodes_under(board, negotiation, shape))
            for old in bad:
                nodes.update(_nodes_under(board, negotiation, old))
    return nets, nodes


def _nodes_under(board, negotiation, shape):
    """Centre-line nodes of the routed steps that the shape covers."""
    found = set()
    for step in negotiation.steps.get(shape.net, ()):
        for node in step.used:
            x, y = board.xs[node[0]], board.ys[node[1]]
            if shape.x0 - EPS <= x <= shape.x1 + EPS and shape.y0 - EPS <= y <= shape.y1 + EPS:
                found.add(node)
    return found


def access_points(negotiation):
    board = negotiation.board
    return {net: (board.xs[step.used[0][0]], board.ys[step.used[0][1]])
            for net, steps in negotiation.steps.items() for step in steps if step.kind == "access"}


def access_shapes(board, net, x, y):
    """The Metal1 landing of a Via1 at (x, y), and the block's Metal2 landing there grown by its space."""
    rules = board.rules
    along, across = rules.landing["Metal1"]
    landing = Shape("Metal1", x - across, y - along, x + across, y + along, net, fixed=False)
    m2_along, m2_across = rules.landing["Metal2"]
    space = rules.metal["Metal2"].space
    probe = Shape("Metal2", x - m2_across, y - m2_along, x + m2_across, y + m2_along, net, fixed=False)
    if not board.legal(probe) or any(gap(probe, old) < space - EPS for old in board.near(probe)):
        return None, []
    keepout = Shape("Metal2", probe.x0 - space, probe.y0 - space, probe.x1 + space, probe.y1 + space, None,
                    fixed=False)
    return landing, [keepout]


def check_access_room(board):
    """Each pin's access point must leave the block room for its least piece of Metal2.

    That piece is the via's landing grown to M2.d, along the track (up, down or both ways from the via) or
    across it, and one of these must keep M2.b from the cell's Metal2.
    """
    space = board.rules.metal["Metal2"].space
    for net, (x, y) in board.access.items():
        if not any(board.inside(probe) and all(gap(probe, old) >= space - EPS for old in board.near(probe)
                                               if old.net is not None)
                   for probe in _patches(board.rules, net, x, y)):
            raise RouteFailed(board.cell, net, "no room for the block's Metal2 at its access point")


def _patches(rules, net, x, y):
    along, across = rules.landing["Metal2"]
    grid = rules.grid
    length = above(rules.area["Metal2"] / (2 * across), grid)
    for low in (y - length / 2, y - along, y + along - length):
        yield Shape("Metal2", x - across, low, x + across, low + length, net, fixed=False)
    length = above(rules.area["Metal2"] / (2 * along), grid)
    for left in (x - length / 2, x - across, x + across - length):
        yield Shape("Metal2", left, y - along, left + length, y + along, net, fixed=False)


def left_edge_order(nets):
    """Nets by the left end of their terminals, as the left-edge algorithm takes intervals."""
    def span(net):
        xs = [x for t in net.terminals for x, _ in t.nodes]
        return (min(xs), max(xs), net.name)
    return sorted(nets, key=span)


# NOTCHES AND MINIMUM AREA

def fill_notches(board):
    """Fills every notch narrower than the layer's space in each net's merged metal.

    A closing (grow by half the space, then shrink back) of the net's metal finds them, such as the gap
    between two Via1 landings joined by a short wire. Each filler must keep its space from other nets.
    """
    for layer in METAL:
        half = board.rules.metal[layer].space / 2
        nets = sorted({s.net for s in board.shapes[layer] if s.net is not None})
        for net in nets:
            metal = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in board.shapes[layer] if s.net == net]
            union = gdstk.boolean(metal, [], "or")
            closed = gdstk.offset(gdstk.offset(union, half, join="miter"), -half, join="miter")
            for extra in gdstk.boolean(closed, union, "not"):
                if extra.area() < EPS:
                    continue
                (x0, y0), (x1, y1) = extra.bounding_box()
                grid = board.rules.grid
                filler = Shape(layer, nearest(x0, grid), nearest(y0, grid), nearest(x1, grid), nearest(y1, grid), net,
                               fixed=False)
                if not board.legal(filler, strict=False):
                    raise RouteFailed(board.cell, net, f"a {layer} notch cannot be filled")
                board.add([filler])


def fix_areas(board):
    """Grows a routed shape of each Metal1 or Metal2 island below its layer's minimum area."""
    for layer in METAL:
        for island in islands(board.shapes[layer]):
            least = board.rules.area[layer]
            if area(island) >= least - EPS:
                continue
            if not grow(board, island, least):
                net = island[0].net
                raise RouteFailed(board.cell, net, f"a {layer} island below {least} um2 has no room to grow")


def islands(shapes):
    """Same-net groups of touching shapes, keepouts left out."""
    shapes = [s for s in shapes if s.net is not None]
    parent = list(range(len(shapes)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a in range(len(shapes)):
        for b in range(a + 1, len(shapes)):
            if shapes[a].net == shapes[b].net and gap(shapes[a], shapes[b]) == 0:
                parent[root(a)] = root(b)
    groups = {}
    for k, shape in enumerate(shapes):
        groups.setdefault(root(k), []).append(shape)
    return list(groups.values())


def area(island):
    polygons = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in island]
    return sum(p.area() for p in gdstk.boolean(polygons, [], "or"))


def grow(board, island, least):
    """Lengthens one routed shape of the island along its long side until the island's area is met."""
    grid = board.rules.grid
    for shape in [s for s in island if not s.fixed]:
        vertical = shape.y1 - shape.y0 >= shape.x1 - shape.x0
        for sign in (1, -1):
            for steps in range(1, 200):
                grown = _grown(shape, vertical, sign, steps * grid)
                if not _legal_except(board, grown, shape):
                    break
                if area([s for s in island if s is not shape] + [grown]) >= least - EPS:
                    board.remove(shape)
                    board.add([grown])
                    return True
    return False


def _grown(shape, vertical, sign, by):
    x0, y0, x1, y1 = shape.x0, shape.y0, shape.x1, shape.y1
    if vertical:
        y0, y1 = (y0, y1 + by) if sign > 0 else (y0 - by, y1)
    else:
        x0, x1 = (x0, x1 + by) if sign > 0 else (x0 - by, x1)
    return Shape(shape.layer, x0, y0, x1, y1, shape.net, fixed=False)


def _legal_except(board, shape, old):
    board.remove(old)
    try:
        return board.legal(shape)
    finally:
        board.add([old])
