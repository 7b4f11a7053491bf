import pytest

from inlaycell import route
from inlaycell.errors import Stop


def wire(x0, y0, x1, y1, net="A", layer="Metal1"):
    return route.Shape(layer, x0, y0, x1, y1, net, fixed=False)


@pytest.fixture
def rules(kit_rules):
    return route.Rules(kit_rules)


def board(kit_rules, xs, ys, shapes=(), width=4.0, height=4.0):
    bounds = {layer: (0, 0, width, height) for layer in ("Metal1", "Metal2", "Via1")}
    return route.Board("test", route.Rules(kit_rules), xs, ys, bounds, list(shapes))


# SPACING

@pytest.mark.parametrize("space, clash", [(0.175, True), (0.18, False)])
def test_metal1_space(rules, space, clash):
    # M1.b 0.18 on a short run
    assert rules.clash(wire(0, 0, 0.16, 0.5), wire(0.16 + space, 0, 0.32 + space, 0.5, "B")) is clash


@pytest.mark.parametrize("width, run, space, clash", [
    (0.305, 1.05, 0.215, True), (0.305, 1.05, 0.22, False), (0.305, 0.95, 0.18, False),
    (0.30, 1.05, 0.18, False), (0.16, 3.0, 0.18, False),
])
def test_metal1_long_run(rules, width, run, space, clash):
    # M1.e 0.22 once a line wider than 0.3 runs beside another for more than 1.0 um
    assert rules.clash(wire(0, 0, width, run), wire(width + space, 0, width + 0.16 + space, run, "B")) is clash


def test_long_run_either_order(rules):
    long_line, short_line = wire(0, 0, 0.31, 3.0), wire(0.52, 1.0, 0.68, 2.2, "B")
    assert rules.clash(long_line, short_line) and rules.clash(short_line, long_line)
    long_line, short_line = wire(0, 0, 0.16, 3.0), wire(0.34, 1.0, 0.65, 2.2, "B")
    assert rules.clash(long_line, short_line) and rules.clash(short_line, long_line)


@pytest.mark.parametrize("width, space, clash", [(0.395, 0.235, True), (0.395, 0.24, False), (0.39, 0.21, False)])
def test_metal2_long_run(rules, width, space, clash):
    # M2.e 0.24 once a line wider than 0.39 runs beside another for more than 1.0 um
    first = route.Shape("Metal2", 0, 0, width, 2.0, "A")
    assert rules.clash(route.Shape("Metal2", width + space, 0, width + 0.2 + space, 2.0, "B"), first) is clash


@pytest.mark.parametrize("space, clash", [(0.215, True), (0.22, False)])
def test_via_space(rules, space, clash):
    # V1.b 0.22 between any two Via1, whatever their nets
    first = route.Shape("Via1", 0, 0, 0.19, 0.19, "A")
    assert rules.clash(route.Shape("Via1", 0.19 + space, 0, 0.38 + space, 0.19, "A"), first) is clash


def test_corner_distance_is_euclidean(rules):
    # corners 0.12 and 0.13 apart in x and y: 0.177 < 0.18, and 0.12 by 0.14 gives 0.184
    assert rules.clash(wire(0, 0, 0.2, 0.2), wire(0.32, 0.33, 0.5, 0.5, "B"))
    assert not rules.clash(wire(0, 0, 0.2, 0.2), wire(0.32, 0.34, 0.5, 0.5, "B"))


def test_same_net(rules):
    touching, apart = wire(0.16, 0, 0.32, 0.5), wire(0.26, 0, 0.42, 0.5)
    assert not rules.clash(touching, wire(0, 0, 0.16, 0.5))
    assert rules.clash(apart, wire(0, 0, 0.16, 0.5)), "a same-net notch of 0.10"
    assert not rules.clash(apart, wire(0, 0, 0.16, 0.5), strict=False)
    assert rules.clash(wire(0.1, 0, 0.26, 0.5, "B"), wire(0, 0, 0.16, 0.5)), "two nets overlapping"


def test_long_run_limits_come_from_the_rules_conditions(kit_rules):
    # M1_e_w and M1_e_cr of the kit's tech table, which the deck's message prints as 0.15 and 1.0
    spacing = route.spacing(kit_rules, "M1.a", "M1.b", "M1.e")
    assert (spacing.wide, spacing.run, spacing.long_space) == (0.3, 1.0, 0.22)
    spacing = route.spacing(kit_rules, "M2.a", "M2.b", "M2.e")
    assert (spacing.wide, spacing.run, spacing.long_space) == (0.39, 1.0, 0.24)


@pytest.mark.parametrize("left_out", ["wider", "run", None])
def test_a_rule_without_its_conditions_stops(kit_rules, monkeypatch, left_out):
    entry = dict(kit_rules.entry("M1.e"))
    entry["conditions"] = {name: c for name, c in entry["conditions"].items() if name != left_out} if left_out else {}
    monkeypatch.setitem(kit_rules.entries, "M1.e", entry)
    with pytest.raises(Stop, match="M1.e: rules.json gives no width or parallel run condition"):
        route.spacing(kit_rules, "M1.a", "M1.b", "M1.e")


# SEARCH

def negotiation(kit_rules, xs, ys, shapes=(), width=4.0, height=4.0, access=([], [])):
    return route.Negotiation(board(kit_rules, xs, ys, shapes, width, height), access)


def reach(goal):
    return lambda state: (0.0, None) if state == goal else None


@pytest.mark.parametrize("crossed", [False, True])
def test_metal2_only_where_metal1_is_crossed(kit_rules, crossed):
    # a vertical Metal1 step costs 1.5 a um against 2.0 for Metal2 and 1.0 a via, so the path stays in
    # Metal1 unless a wire of net B runs across the whole grid
    xs = ys = [0.5, 1.0, 1.5]
    shapes = [route.Shape("Metal1", 0.0, 0.92, 2.0, 1.08, "B")] if crossed else []
    found = negotiation(kit_rules, xs, ys, shapes)
    path, _ = route.search(found, "A", {(1, 0, 0)}, reach((1, 2, 0)))
    assert {route.METAL[state[2]] for state in path} == ({"Metal1", "Metal2"} if crossed else {"Metal1"})
    assert {found.board.xs[i] for i, _, _ in path} == {1.0}


@pytest.mark.parametrize("walled, free", [(0.5, 1.5), (1.5, 0.5)])
def test_search_goes_round_on_the_open_side(kit_rules, walled, free):
    # net B sits on the straight path and walls one side off; with Metal2 out of bounds the path turns to
    # the other side, whichever that is
    xs = ys = [0.5, 1.0, 1.5]
    blocks = [route.Shape("Metal1", 0.92, 0.92, 1.08, 1.08, "B"),
              route.Shape("Metal1", walled - 0.08, 0.92, walled + 0.08, 1.08, "B")]
    found = negotiation(kit_rules, xs, ys, blocks)
    found.board.bounds["Metal2"] = (0, 0, 0, 0)
    path, _ = route.search(found, "A", {(1, 0, 0)}, reach((1, 2, 0)))
    assert {found.board.xs[i] for i, _, _ in path} == {1.0, free}


def test_another_nets_footprint_costs_and_does_not_bar(kit_rules):
    # net B's route straight up x = 1.0 claims the nodes beside it; A, going the same way one column
    # over at 0.17 um (less than the long-run pitch), pays for each claimed node it enters, so at a high
    # present cost it turns out to the column 0.38 um from B, and at none it goes straight
    xs = [0.62, 0.83, 1.0, 1.17, 1.38]
    ys = [0.5, 1.0, 1.5]
    found = negotiation(kit_rules, xs, ys)
    found.board.bounds["Metal2"] = (0, 0, 0, 0)
    found.add("B", route._path_steps(found, "B", [(2, 0, 0), (2, 1, 0), (2, 2, 0)]))
    assert (3, 1, 0) in found.claims and "B" in found.claims[(3, 1, 0)]
    assert (4, 1, 0) not in found.claims
    found.present = 10.0
    path, _ = route.search(found, "A", {(3, 0, 0)}, reach((3, 2, 0)))
    assert {i for i, _, _ in path} == {3, 4}
    found.present = 0.0
    path, _ = route.search(found, "A", {(3, 0, 0)}, reach((3, 2, 0)))
    assert {i for i, _, _ in path} == {3}


def test_footprint_of_a_least_width_wire_holds_the_space(kit_rules):
    # M1.b: least-width Metal1 (0.16, not wider than 0.3) beside another needs 0.18 um however long the
    # run, so a wire's footprint reaches 0.18 + 0.08 from its edge and a node 0.34 um from its centre is free
    found = negotiation(kit_rules, [1.0, 1.335, 1.34], [0.5, 1.0, 2.0])
    claimed = found.footprint([wire(0.92, 0.42, 1.08, 2.08)])
    assert (1, 1, 0) in claimed and (2, 1, 0) not in claimed


def test_footprint_of_a_wide_wire_holds_the_long_run_space(kit_rules):
    # M1.e: a 0.32 um line beside least-width Metal1 needs 0.22 um past a 1 um run, so its footprint
    # reaches 0.22 + 0.08 from its edge and a node 0.46 um from its centre is free
    found = negotiation(kit_rules, [1.0, 1.455, 1.46], [0.5, 1.0, 2.0])
    claimed = found.footprint([wire(0.84, 0.42, 1.16, 2.08)])
    assert (1, 1, 0) in claimed and (2, 1, 0) not in claimed


def crossing(kit_rules):
    # P across and Q up a 3 x 3 grid with no room for Metal2: only one of them can be drawn
    xs = ys = [0.5, 1.0, 1.5]
    bounds = {"Metal1": (0, 0, 2, 2), "Metal2": (0, 0, 0, 0), "Via1": (0, 0, 2, 2)}
    nets = [route.Net("Q", [route.Terminal([(1.0, 0.5)], "Q low"), route.Terminal([(1.0, 1.5)], "Q high")]),
            route.Net("P", [route.Terminal([(0.5, 1.0)], "P left"), route.Terminal([(1.5, 1.0)], "P right")])]
    return xs, ys, bounds, nets


@pytest.mark.parametrize("passes", [1, 5])
def test_a_conflict_no_pass_settles_stops_at_the_cap(kit_rules, passes):
    xs, ys, bounds, nets = crossing(kit_rules)
    with pytest.raises(route.RouteFailed,
                       match=rf"^cell: nets P, Q do not fit \(still in conflict after {passes} passes\)$") as failed:
        route.route("cell", kit_rules, xs, ys, bounds, [], nets, ([], []), passes=passes)
    assert failed.value.nets == ["P", "Q"]


def gap_case(kit_rules):
    # a Metal1 wall at x = 1.4 to 1.6 with a gap from y = 0.55 to 1.45, room for two least-width wires
    # at the long-run pitch (0.81 and 1.19); A runs straight through the middle at y = 1.0 unless it is
    # moved, and B, whose ends lie above the wall's gap, then has no way through
    xs = [round(0.5 + 0.1 * k, 3) for k in range(21)]
    ys = [0.62, 0.81, 1.0, 1.19, 1.38, 1.7]
    bounds = {"Metal1": (0, 0, 3, 2.2), "Metal2": (0, 0, 0, 0), "Via1": (0, 0, 3, 2.2)}
    walls = [route.Shape("Metal1", 1.4, -1.0, 1.6, 0.55, "W"), route.Shape("Metal1", 1.4, 1.45, 1.6, 3.0, "W")]
    nets = [route.Net("A", [route.Terminal([(0.5, 1.0)], "A left"), route.Terminal([(2.5, 1.0)], "A right")]),
            route.Net("B", [route.Terminal([(0.5, 1.7)], "B left"), route.Terminal([(2.5, 1.7)], "B right")])]
    return xs, ys, bounds, walls, nets


def test_two_nets_share_a_gap_whichever_is_listed_first(kit_rules):
    xs, ys, bounds, walls, nets = gap_case(kit_rules)
    results = [route.route("cell", kit_rules, xs, ys, bounds, walls, listed, ([], [])) for listed in (nets, nets[::-1])]
    shapes = [sorted((s.layer, s.net, s.x0, s.y0, s.x1, s.y1) for s in result.shapes) for result in results]
    assert shapes[0] == shapes[1]
    assert results[0].passes == results[1].passes >= 2
    assert results[0].conflicts[0] == ["A", "B"]
    through = {s[1]: s for s in shapes[0] if s[2] < 1.4 and s[4] > 1.6}
    assert (through["A"][3] + through["A"][5]) / 2 == pytest.approx(0.81)
    assert (through["B"][3] + through["B"][5]) / 2 == pytest.approx(1.19)


def test_left_edge_order():
    def net(name, *xs):
        return route.Net(name, [route.Terminal([(x, 0.0)], "t") for x in xs])
    nets = [net("C", 1.0, 2.0), net("A", 0.5, 3.0), net("B", 0.5, 1.0)]
    assert [n.name for n in route.left_edge_order(nets)] == ["B", "A", "C"]
    assert [n.name for n in route.left_edge_order(nets[::-1])] == ["B", "A", "C"]


# NOTCHES, AREA AND PIN ACCESS

def test_notch_between_landings_is_filled(kit_rules):
    # two Via1 landings 0.21 wide and 0.29 tall, 0.13 apart, joined by a 0.16 wire: the 0.13 by 0.065
    # gaps above and below the wire are notches, and a filler of 0.13 by 0.065 closes each
    shapes = [wire(1.0, 1.0, 1.21, 1.29), wire(1.34, 1.0, 1.55, 1.29), wire(1.1, 1.065, 1.45, 1.225)]
    found = board(kit_rules, [1.0], [1.0], shapes)
    route.fill_notches(found)
    fillers = [s for s in found.shapes["Metal1"] if s not in shapes]
    assert sorted((s.x0, s.y0, s.x1, s.y1) for s in fillers) == [(1.21, 1.0, 1.34, 1.065), (1.21, 1.225, 1.34, 1.29)]


def test_small_island_grows_to_the_least_area(kit_rules):
    # M1.d 0.09 um2: a 0.16 x 0.30 wire (0.048) grows along its length to 0.16 x 0.5625, rounded up to
    # the grid: 0.565 um long
    found = board(kit_rules, [1.0], [1.0], [wire(1.0, 1.0, 1.16, 1.3)])
    route.fix_areas(found)
    (grown,) = found.shapes["Metal1"]
    assert grown.y1 - grown.y0 == pytest.approx(0.565)
    assert route.area([grown]) >= 0.09


def test_island_with_no_room_stops(kit_rules):
    walls = [wire(0.7, 1.3 + 0.18, 1.5, 1.8, "B"), wire(0.7, 0.5, 1.5, 1.0 - 0.18, "B"),
             wire(0.5, 0.5, 1.0 - 0.18, 1.8, "B"), wire(1.16 + 0.18, 0.5, 1.8, 1.8, "B")]
    found = board(kit_rules, [1.0], [1.0], [wire(1.0, 1.0, 1.16, 1.3)] + walls)
    with pytest.raises(route.RouteFailed, match="net A does not fit"):
        route.fix_areas(found)


def test_pin_reaches_a_metal2_track(kit_rules):
    # a pin whose only terminal is at x = 1.0 reaches the track at x = 1.2 in Metal1; Metal2 is then kept
    # clear by M2.b around the block's Via1 landing there, 0.20 x 0.29
    found = negotiation(kit_rules, [1.0, 1.2], [1.0], access=([1.2], [1.0]))
    net = route.Net("A", [route.Terminal([(1.0, 1.0)], "pad")], pin=True)
    steps = route.route_net(found, net)
    shapes = [shape for step in steps for shape in step.shapes]
    landing = [s for s in shapes if s.layer == "Metal1" and s.x0 < 1.2 < s.x1 and s.x1 - s.x0 == pytest.approx(0.21)]
    (keepout,) = [s for s in shapes if s.net is None]
    assert landing
    assert (keepout.x1 - keepout.x0, keepout.y1 - keepout.y0) == pytest.approx((0.2 + 0.42, 0.29 + 0.42))
    final = board(kit_rules, [1.0, 1.2], [1.0], shapes)
    assert not final.legal(wire(1.2, 0.5, 1.4, 1.5, "B", "Metal2"))


@pytest.mark.parametrize("room, fits", [(0.715, False), (0.72, True)])
def test_access_leaves_the_block_its_least_metal2(kit_rules, room, fits):
    # net B's Metal2 above and below a pin's access point on x = 1.2 leaves room between them, less M2.b
    # each side, for the block's Metal2: it needs M2.d / M2.a = 0.72 um along the track, and walls at each
    # side, M2.b from a 0.50 um piece across the track, bar that way too
    found = board(kit_rules, [1.2], [1.0])
    found.access["A"] = (1.2, 1.0)
    low, high = 1.0 - 0.145 - 0.21, 1.0 - 0.145 + room + 0.21
    walls = [wire(0.0, low - 0.2, 4.0, low, "B", "Metal2"), wire(0.0, high, 4.0, high + 0.2, "B", "Metal2"),
             wire(1.2 - 0.25 - 0.21 - 0.2, low, 1.2 - 0.1 - 0.21, high, "B", "Metal2"),
             wire(1.2 + 0.1 + 0.21, low, 1.2 + 0.25 + 0.21 + 0.2, high, "B", "Metal2")]
    found.add(walls)
    if fits:
        route.check_access_room(found)
    else:
        with pytest.raises(route.RouteFailed, match="net A does not fit .no room for the block's Metal2"):
            route.check_access_room(found)


def test_vias_of_one_net_keep_their_space(rules):
    # V1.a is exact, so two Via1 of one net that overlap would merge into one shape of the wrong size
    first = route.Shape("Via1", 0, 0, 0.19, 0.19, "A")
    assert not rules.clash(route.Shape("Via1", 0, 0, 0.19, 0.19, "A"), first)
    assert rules.clash(route.Shape("Via1", 0.17, 0, 0.36, 0.19, "A"), first)


def test_a_nets_own_vias_too_close_count_as_a_clash(kit_rules):
    # two vias of one net 0.17 apart (V1.b 0.22): the whole-result check names the net
    found = negotiation(kit_rules, [1.0, 1.17, 1.5], [1.0])
    path = [(0, 0, 0), (0, 0, 1), (1, 0, 1), (1, 0, 0)]
    found.add("A", route._path_steps(found, "A", path))
    final = board(kit_rules, [1.0, 1.17, 1.5], [1.0], route.merged(found.steps))
    nets, nodes = route.clashes(final, found)
    assert nets == {"A"} and (0, 0, 1) in nodes
