import heapq
import math
import re
from dataclasses import dataclass, field

import gdstk

from inlaycell.draw.canvas import above, nearest
from inlaycell.errors import Stop

METAL = ("Metal1", "Metal2")
EPS = 1e-6

# Metal1 runs horizontal and Metal2 vertical, and Metal2 costs more than Metal1 either way: inside a cell
# it is an obstruction to the block's own Metal2, so it is taken only where Metal1 cannot pass.
STEP_COST = {("Metal1", "h"): 1.0, ("Metal1", "v"): 1.5, ("Metal2", "v"): 2.0, ("Metal2", "h"): 3.0}
VIA_COST = 1.0
REPAIRS = 20          # paths searched again for one connection after a merged wire breaks a spacing
NEAR = 0.5            # um, steps this close to a shape that broke a rule are barred from the next search


class RouteFailed(Stop):
    def __init__(self, cell, net, why):
        super().__init__(f"{cell}: net {net} does not fit ({why})")
        self.net = net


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
    attempts: int = 0
    order: list = field(default_factory=list)


# SPACING RULES

@dataclass
class Spacing:
    width: float
    space: float
    long_space: float
    wide: float          # a line wider than this ...
    run: float           # ... with a parallel run longer than this needs long_space


def spacing(r, width_rule, space_rule, long_rule):
    """The width, space and long-run space of a metal, with the long-run limits read from the rule's text."""
    text = r.entry(long_rule)["text"]
    wide = re.search(r"wider than ([0-9.]+)", text)
    run = re.search(r"parallel run is more than ([0-9.]+)", text)
    if not wide or not run:
        raise Stop(f"{long_rule}: its text gives no width or parallel run: {text!r}")
    return Spacing(r[width_rule], r[space_rule], r[long_rule], float(wide.group(1)), float(run.group(1)))


def gap(a, b):
    """Euclidean distance between two rectangles; 0 where they touch or overlap."""
    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0.0)
    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0.0)
    return math.hypot(dx, dy)


def parallel_run(a, b):
    if b.x0 - a.x1 > EPS or a.x0 - b.x1 > EPS:
        return max(0.0, min(a.y1, b.y1) - max(a.y0, b.y0))
    if b.y0 - a.y1 > EPS or a.y0 - b.y1 > EPS:
        return max(0.0, min(a.x1, b.x1) - max(a.x0, b.x0))
    return 0.0


def needed(rule, a, b):
    wide = max(a.width(), b.width()) > rule.wide + EPS
    return rule.long_space if wide and parallel_run(a, b) > rule.run + EPS else rule.space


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

        Without strict, a shape of the same net never clashes: a path being searched will touch it.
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

    def via_choice(self, x, y, net, strict=True):
        for turns in ((False, True), (True, True), (False, False), (True, False)):
            shapes = self.via_shapes(x, y, net, turns)
            if all(self.legal(s, strict) for s in shapes):
                return shapes
        return None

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


# SEARCH

def search(board, net, sources, goal, blocked=frozenset()):
    """Least-cost path from any source state to a state that goal() accepts.

    A state is (i, j, layer index). Returns the list of states, or None.
    """
    best, came, queue = {}, {}, []
    for state in sorted(sources):
        best[state], came[state] = 0.0, None
        heapq.heappush(queue, (0.0, state))
    while queue:
        cost, state = heapq.heappop(queue)
        if cost > best[state] + EPS:
            continue
        if goal(state):
            path = [state]
            while came[path[-1]] is not None:
                path.append(came[path[-1]])
            return path[::-1]
        for following, total in _steps(board, net, state, cost, blocked):
            if total + EPS < best.get(following, math.inf):
                best[following], came[following] = total, state
                heapq.heappush(queue, (total, following))
    return None


def _steps(board, net, state, cost, blocked):
    xs, ys = board.xs, board.ys
    i, j, k = state
    layer = METAL[k]
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        ni, nj = i + di, j + dj
        if not (0 <= ni < len(xs) and 0 <= nj < len(ys)) or (state, (ni, nj, k)) in blocked:
            continue
        length = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
        if board.legal(board.wire(layer, (xs[i], ys[j]), (xs[ni], ys[nj]), net), strict=False):
            yield (ni, nj, k), cost + length * STEP_COST[(layer, "h" if di else "v")]
    other = (i, j, 1 - k)
    if (state, other) not in blocked and board.via_choice(xs[i], ys[j], net, strict=False):
        yield other, cost + VIA_COST


def path_shapes(board, net, path):
    """Wires of a path, each straight run on one layer merged into one shape, and a via at each change."""
    xs, ys = board.xs, board.ys
    shapes = []
    run = [path[0]]
    for state in path[1:]:
        if state[2] != run[-1][2]:
            shapes += _run(board, net, run)
            choice = board.via_choice(xs[state[0]], ys[state[1]], net, strict=False)
            if choice is None:
                return None
            shapes += choice
            run = [state]
            continue
        if len(run) >= 2 and _direction(run[-2], run[-1]) != _direction(run[-1], state):
            shapes += _run(board, net, run)
            run = [run[-1]]
        run.append(state)
    shapes += _run(board, net, run)
    return shapes


def _direction(a, b):
    return "h" if a[0] != b[0] else "v"


def _run(board, net, run):
    if len(run) < 2:
        return []
    a, b = run[0], run[-1]
    layer = METAL[a[2]]
    return [board.wire(layer, (board.xs[a[0]], board.ys[a[1]]), (board.xs[b[0]], board.ys[b[1]]), net)]


def connect(board, net, sources, goal):
    """One connection, searched again with the offending steps barred while a merged run breaks a spacing."""
    blocked = set()
    for _ in range(REPAIRS):
        path = search(board, net, sources, goal, frozenset(blocked))
        if path is None:
            return None
        shapes = path_shapes(board, net, path)
        bad = _first_bad(board, shapes)
        if shapes is not None and bad is None:
            board.add(shapes)
            return path
        blocked.update(_steps_near(board, path, bad))
    return None


def _first_bad(board, shapes):
    """The first shape of a path that breaks a rule against the board, or against another via of the path."""
    if shapes is None:
        return ()
    vias = [shape for shape in shapes if shape.layer == "Via1"]
    for shape in shapes:
        if not board.legal(shape, strict=False):
            return shape
        if shape.layer == "Via1" and any(board.rules.clash(shape, other) for other in vias if other is not shape):
            return shape
    return None


def _steps_near(board, path, bad):
    """Steps of a path that lie on or beside a shape that broke a rule; all of them where it is unknown."""
    steps = list(zip(path, path[1:]))
    if not bad:
        return steps
    near = []
    for a, b in steps:
        xa, ya, xb, yb = board.xs[a[0]], board.ys[a[1]], board.xs[b[0]], board.ys[b[1]]
        probe = Shape(bad.layer, min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb), None)
        if gap(probe, bad) < NEAR:
            near.append((a, b))
    return near or steps


# NETS

def route_net(board, net, access, early=True):
    """Joins a net's terminals nearest first, and then, where early, its pin access point."""
    terminals = [[board.index(x, y) for x, y in t.nodes] for t in net.terminals]
    tree = {(i, j, 0) for i, j in terminals[0]}
    left = list(range(1, len(terminals)))
    while left:
        left.sort(key=lambda k: min(_manhattan(board, node, tree) for node in terminals[k]))
        targets = {(i, j, 0) for i, j in terminals[left[0]]}
        path = connect(board, net.name, tree, lambda state: state in targets)
        if path is None:
            raise RouteFailed(board.cell, net.name, f"{net.terminals[left[0]].what} unreachable")
        tree.update(path)
        tree.update(targets)
        left.pop(0)
    if net.pin and early:
        reach_access(board, net, tree, access)
    return tree


def _manhattan(board, node, tree):
    x, y = board.xs[node[0]], board.ys[node[1]]
    return min(abs(board.xs[i] - x) + abs(board.ys[j] - y) for i, j, _ in tree)


def reach_access(board, net, tree, access):
    """A Metal1 landing for the block's Via1 on a Metal2 track, with room kept for its Metal2."""
    xs, ys = access
    spots = {}
    for x in xs:
        for y in ys:
            landing, keepout = access_shapes(board, net.name, x, y)
            if landing is not None and board.legal(landing, strict=False) and all(board.legal(k) for k in keepout):
                spots[board.index(x, y) + (0,)] = (landing, keepout)
    path = connect(board, net.name, tree, lambda state: state in spots) if spots else None
    if path is None:
        raise RouteFailed(board.cell, net.name, "no Metal1 access on a Metal2 track")
    landing, keepout = spots[path[-1]]
    board.add([landing])
    board.add(keepout)
    board.access[net.name] = (board.xs[path[-1][0]], board.ys[path[-1][1]])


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


def route(cell, r, xs, ys, bounds, fixed, nets, access, attempts=None):
    """Routes every net in left-edge order, and then gives each pin its access point.

    A net that fails is moved to the front, its access point is then reached as soon as the net is joined,
    and all nets are routed again, until an order and its early access points come round a second time.
    Returns the routed shapes; raises RouteFailed naming the last net that did not fit.
    """
    rules = Rules(r)
    order, early = left_edge_order(nets), set()
    attempts = attempts or len(order) + 1
    failure, seen = None, set()
    for attempt in range(1, attempts + 1):
        state = (tuple(n.name for n in order), frozenset(early))
        if state in seen:
            break
        seen.add(state)
        board = Board(cell, rules, xs, ys, bounds, fixed)
        try:
            trees = {net.name: route_net(board, net, access, net.name in early) for net in order}
            for net in order:
                if net.pin and net.name not in early:
                    reach_access(board, net, trees[net.name], access)
            fill_notches(board)
            fix_areas(board)
            check_access_room(board)
        except RouteFailed as failed:
            failure = failed
            early.add(failed.net)
            order = [n for n in order if n.name == failed.net] + [n for n in order if n.name != failed.net]
            continue
        return Result(board.routed(), attempt, [n.name for n in order])
    raise failure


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
