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


@pytest.mark.parametrize("run, space, clash", [(1.05, 0.215, True), (1.05, 0.22, False), (0.95, 0.18, False)])
def test_metal1_long_run(rules, run, space, clash):
    # M1.e 0.22 once a line wider than 0.15 runs beside another for more than 1.0 um
    assert rules.clash(wire(0, 0, 0.16, run), wire(0.16 + space, 0, 0.32 + space, run, "B")) is clash


def test_long_run_either_order(rules):
    long_line, short_line = wire(0, 0, 0.16, 3.0), wire(0.37, 1.0, 0.53, 2.2, "B")
    assert rules.clash(long_line, short_line) and rules.clash(short_line, long_line)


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


def test_long_run_limits_come_from_the_rule_text(kit_rules):
    spacing = route.spacing(kit_rules, "M1.a", "M1.b", "M1.e")
    assert (spacing.wide, spacing.run, spacing.long_space) == (0.15, 1.0, 0.22)


def test_garbled_rule_text_stops(kit_rules, monkeypatch):
    entry = dict(kit_rules.entry("M1.e"), text="Min. space of wide Metal1 lines")
    monkeypatch.setitem(kit_rules.entries, "M1.e", entry)
    with pytest.raises(Stop, match="M1.e: its text gives no width or parallel run"):
        route.spacing(kit_rules, "M1.a", "M1.b", "M1.e")


# SEARCH

@pytest.mark.parametrize("crossed", [False, True])
def test_metal2_only_where_metal1_is_crossed(kit_rules, crossed):
    # a vertical Metal1 step costs 1.5 a um against 2.0 for Metal2 and 1.0 a via, so the path stays in
    # Metal1 unless a wire of net B runs across the whole grid
    xs = ys = [0.5, 1.0, 1.5]
    shapes = [route.Shape("Metal1", 0.0, 0.92, 2.0, 1.08, "B")] if crossed else []
    found = board(kit_rules, xs, ys, shapes)
    path = route.search(found, "A", {(1, 0, 0)}, lambda state: state == (1, 2, 0))
    assert {route.METAL[state[2]] for state in path} == ({"Metal1", "Metal2"} if crossed else {"Metal1"})
    assert {found.xs[i] for i, _, _ in path} == {1.0}


@pytest.mark.parametrize("walled, free", [(0.5, 1.5), (1.5, 0.5)])
def test_search_goes_round_on_the_open_side(kit_rules, walled, free):
    # net B sits on the straight path and walls one side off; with Metal2 out of bounds the path turns to
    # the other side, whichever that is
    xs = ys = [0.5, 1.0, 1.5]
    blocks = [route.Shape("Metal1", 0.92, 0.92, 1.08, 1.08, "B"),
              route.Shape("Metal1", walled - 0.08, 0.92, walled + 0.08, 1.08, "B")]
    found = board(kit_rules, xs, ys, blocks)
    found.bounds["Metal2"] = (0, 0, 0, 0)
    path = route.search(found, "A", {(1, 0, 0)}, lambda state: state == (1, 2, 0))
    assert {found.xs[i] for i, _, _ in path} == {1.0, free}


def crossing(kit_rules):
    # P across and Q up a 3 x 3 grid with no room for Metal2: only one of them can be drawn
    xs = ys = [0.5, 1.0, 1.5]
    bounds = {"Metal1": (0, 0, 2, 2), "Metal2": (0, 0, 0, 0), "Via1": (0, 0, 2, 2)}
    nets = [route.Net("Q", [route.Terminal([(1.0, 0.5)], "Q low"), route.Terminal([(1.0, 1.5)], "Q high")]),
            route.Net("P", [route.Terminal([(0.5, 1.0)], "P left"), route.Terminal([(1.5, 1.0)], "P right")])]
    return xs, ys, bounds, nets


def test_a_net_that_does_not_fit_stops_with_its_name(kit_rules):
    # left-edge order takes P (x from 0.5) before Q (x from 1.0), so Q fails; Q first then fails P; the
    # third and last attempt is P first again, and Q is named
    xs, ys, bounds, nets = crossing(kit_rules)
    with pytest.raises(route.RouteFailed, match=r"^cell: net Q does not fit \(Q high unreachable\)$"):
        route.route("cell", kit_rules, xs, ys, bounds, [], nets, ([], []))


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
    found = board(kit_rules, [1.0, 1.2], [1.0])
    net = route.Net("A", [route.Terminal([(1.0, 1.0)], "pad")], pin=True)
    route.route_net(found, net, ([1.2], [1.0]))
    landing = [s for s in found.shapes["Metal1"] if s.x0 < 1.2 < s.x1 and s.x1 - s.x0 == pytest.approx(0.21)]
    (keepout,) = [s for s in found.shapes["Metal2"] if s.net is None]
    assert landing
    assert (keepout.x1 - keepout.x0, keepout.y1 - keepout.y0) == pytest.approx((0.2 + 0.42, 0.29 + 0.42))
    assert not found.legal(wire(1.2, 0.5, 1.4, 1.5, "B", "Metal2"))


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


def test_retries_stop_when_an_order_comes_round_again(kit_rules, monkeypatch):
    # orders P Q, Q P, then both with early access: P Q, Q P. The fifth attempt would repeat the third, so
    # routing stops after 4 attempts of 2 nets, however many attempts are allowed, and names P, which failed last
    xs, ys, bounds, nets = crossing(kit_rules)
    calls = []
    joined = route.route_net
    monkeypatch.setattr(route, "route_net", lambda *args: calls.append(args[1].name) or joined(*args))
    with pytest.raises(route.RouteFailed, match="net P does not fit"):
        route.route("cell", kit_rules, xs, ys, bounds, [], nets, ([], []), attempts=10)
    assert calls == ["P", "Q", "Q", "P", "P", "Q", "Q", "P"]


def test_vias_of_one_net_keep_their_space(rules):
    # V1.a is exact, so two Via1 of one net that overlap would merge into one shape of the wrong size
    first = route.Shape("Via1", 0, 0, 0.19, 0.19, "A")
    assert not rules.clash(route.Shape("Via1", 0, 0, 0.19, 0.19, "A"), first)
    assert rules.clash(route.Shape("Via1", 0.17, 0, 0.36, 0.19, "A"), first)


def test_a_path_keeps_its_own_vias_apart(kit_rules):
    # two vias of one path 0.17 apart (V1.b 0.22): the second is the bad shape
    found = board(kit_rules, [1.0, 1.17, 1.5], [1.0])
    path = [(0, 0, 0), (0, 0, 1), (1, 0, 1), (1, 0, 0)]
    shapes = route.path_shapes(found, "A", path)
    bad = route._first_bad(found, shapes)
    assert bad is not None and bad.layer == "Via1"
