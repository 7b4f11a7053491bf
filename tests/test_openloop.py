import math
from pathlib import Path

import numpy as np
import pytest

from inlaycell import openloop, spice
from inlaycell.errors import Stop

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
VIN = np.linspace(0.0, VDD, openloop.STEPS + 1)


def polynomial_loop(zeros):
    """Vout = Vin - (Vin - z1)(Vin - z2)..., which crosses Vin exactly at the zeros."""
    product = np.ones_like(VIN)
    for zero in zeros:
        product *= VIN - zero
    return VIN - product


def bump_loop(base, low, high, at_low=0.35, at_high=0.85, width=0.05, middle=0.6):
    """Vout whose slope is base plus two Gaussian bumps of height low and high.

    The curve is shifted to meet Vin at the middle, between the bumps.
    """
    def integral(v, centre):
        return width * math.sqrt(math.pi) / 2 * (math.erf((v - centre) / width) + 1)

    vout = np.array([base * v + low * integral(v, at_low) + high * integral(v, at_high) for v in VIN])
    at_middle = np.interp(middle, VIN, vout)
    return vout - at_middle + middle


# CROSSINGS

def test_five_crossings_found_where_the_polynomial_is_zero():
    zeros = [0.1, 0.35, 0.6, 0.85, 1.1]
    found = openloop.figures(VIN, polynomial_loop(zeros), VDD)
    assert found.crossings == pytest.approx(zeros, abs=1e-6)


def test_three_crossings_and_the_middle_one_splits_the_sweep():
    zeros = [0.2, 0.5, 1.0]
    vout = polynomial_loop(zeros)
    found = openloop.figures(VIN, vout, VDD)
    assert found.crossings == pytest.approx(zeros, abs=1e-6)
    gain = np.gradient(vout, VIN)
    assert found.t_peak_low == pytest.approx(gain[VIN < 0.5].max())
    assert found.t_peak_high == pytest.approx(gain[VIN >= 0.5].max())
    assert not found.holds()


# MARGIN

@pytest.mark.parametrize("zeros", [[0.1, 0.45, 0.6, 0.8, 1.1], [0.1, 0.4, 0.6, 0.75, 1.1]])
def test_the_margin_is_the_nearer_unstable_crossing(zeros):
    found = openloop.figures(VIN, polynomial_loop(zeros), VDD)
    assert found.margin() == pytest.approx(0.15, abs=1e-6)


# Vout - Vin = g(v) cos(5 pi v / vdd): zeros at 0.1, 0.3, 0.5, 0.7 and 0.9 of vdd, and a lobe of depth
# close to g at 0.2, 0.4, 0.6 and 0.8 of vdd (a rising g moves each peak a little)
@pytest.mark.parametrize("rising, middle, outer", [(True, 0.018, 0.014), (False, 0.018, 0.014)])
def test_noise_margins_are_the_shallower_lobes_beside_each_state(rising, middle, outer):
    vdd = 1.2
    vin = np.linspace(0, vdd, openloop.STEPS + 1)
    share = vin / vdd if rising else 1 - vin / vdd
    vout = vin + (0.01 + 0.02 * share) * np.cos(5 * np.pi * vin / vdd)
    found = openloop.figures(vin, vout, vdd)
    assert found.crossings == pytest.approx([0.12, 0.36, 0.6, 0.84, 1.08], abs=1e-3)
    depths = [0.014, 0.018, 0.022, 0.026]
    assert found.depths == pytest.approx(depths if rising else depths[::-1], abs=1e-4)
    assert found.noise_margins() == pytest.approx((middle, outer), abs=1e-4)


def test_three_crossings_give_no_noise_margins():
    vdd = 1.2
    vin = np.linspace(0, vdd, openloop.STEPS + 1)
    vout = vin + 0.02 * np.cos(3 * np.pi * vin / vdd)
    found = openloop.figures(vin, vout, vdd)
    assert len(found.crossings) == 3 and found.noise_margins() is None


def test_three_crossings_give_no_margin():
    found = openloop.figures(VIN, polynomial_loop([0.2, 0.5, 1.0]), VDD)
    assert found.margin() is None


# PEAKS AND VALLEY

@pytest.mark.parametrize("low, high", [(1.8, 1.3), (1.3, 1.8)])
def test_each_peak_is_read_on_its_own_side(low, high):
    found = openloop.figures(VIN, bump_loop(0.2, low, high), VDD)
    assert found.t_peak_low == pytest.approx(0.2 + low, rel=1e-3)
    assert found.t_peak_high == pytest.approx(0.2 + high, rel=1e-3)
    # between bumps 0.5 V apart and 0.05 V wide, only the base is left
    assert found.t_valley == pytest.approx(0.2, abs=1e-3)


def test_a_valley_that_stays_above_unity_does_not_hold():
    found = openloop.figures(VIN, bump_loop(1.05, 1.0, 1.0), VDD)
    assert found.t_valley == pytest.approx(1.05, abs=1e-3)
    assert not found.holds()


def test_a_peak_just_below_unity_does_not_hold():
    vout = bump_loop(0.2, 0.79, 1.5)
    found = openloop.figures(VIN, vout, VDD)
    assert found.t_peak_low == pytest.approx(0.99, abs=2e-3)
    assert not found.holds()


@pytest.mark.parametrize("crossings, low, high, valley, expected", [
    (5, 1.001, 1.5, 0.5, True),
    (5, 0.999, 1.5, 0.5, False),
    (5, 1.5, 1.001, 0.5, True),
    (5, 1.5, 0.999, 0.5, False),
    (5, 1.5, 1.5, 0.999, True),
    (5, 1.5, 1.5, 1.001, False),
    (4, 1.5, 1.5, 0.5, False),
    (6, 1.5, 1.5, 0.5, False),
])
def test_each_condition_just_either_side_of_its_limit(crossings, low, high, valley, expected):
    found = openloop.Figures([0.1 * k for k in range(crossings)], low, high, valley)
    assert found.holds() is expected


# BROKEN SWEEPS

def test_a_nan_in_the_sweep_stops():
    vout = polynomial_loop([0.1, 0.35, 0.6, 0.85, 1.1])
    vout[300] = np.nan
    with pytest.raises(Stop, match="NaN"):
        openloop.figures(VIN, vout, VDD)


def test_a_sweep_cut_short_stops():
    vout = polynomial_loop([0.1, 0.35, 0.6, 0.85, 1.1])
    with pytest.raises(Stop, match="points"):
        openloop.figures(VIN[:450], vout[:450], VDD)


def test_a_sweep_to_the_wrong_supply_stops():
    vout = polynomial_loop([0.1, 0.35, 0.6, 0.85, 1.1])
    with pytest.raises(Stop, match="points"):
        openloop.figures(VIN * 0.9, vout, VDD)


# WINDOW

SCALES = [0.5, 0.7, 1.0, 1.4, 2.0, 2.8]


def passing(holds):
    figures = openloop.Figures([0.1, 0.3, 0.5, 0.7, 0.9], 1.5, 1.5, 0.5)
    failing = openloop.Figures([0.5], 1.5, 1.5, 0.5)
    return [figures if h else failing for h in holds]


def made_up(failures, names=("a", "b", "c")):
    """Results on the full grid where each point fails at the scales listed for it."""
    return {(name, scale): passing([scale not in failures.get(name, ())])[0] for name in names for scale in SCALES}


@pytest.mark.parametrize("failures, expected", [
    ({}, (0.5, 2.8)),
    ({"a": [0.5], "c": [2.0]}, (0.7, 1.4)),
    ({"b": [0.7], "c": [2.8]}, (1.0, 2.0)),
    ({"c": [0.7, 1.4]}, (1.0, 1.0)),
    # a point that holds again past a failing scale does not widen the window
    ({"a": [0.7], "b": [1.4]}, (1.0, 1.0)),
    ({"b": [1.0]}, None),
])
def test_the_window_over_points_is_the_narrowest(failures, expected):
    assert openloop.window(made_up(failures), ["a", "b", "c"], SCALES) == expected


def test_one_point_alone_keeps_its_own_window():
    results = made_up({"a": [0.7], "b": [2.0]})
    assert openloop.window(results, ["a"], SCALES) == (1.0, 2.8)
    assert openloop.window(results, ["b"], SCALES) == (0.5, 1.4)


@pytest.mark.parametrize("failures", [
    {},
    {"a": [0.5], "c": [2.0]},
    {"a": [0.7, 2.8], "b": [1.4]},
    {"c": [1.0], "b": [0.5, 2.0]},
    {"a": [1.0], "b": [1.0], "c": [1.0]},
])
def test_the_walk_from_scale_one_gives_the_full_grids_windows(failures):
    full = made_up(failures)
    asked = []

    def measure(requests):
        asked.extend(requests)
        return [full[request] for request in requests]

    groups = [["a"], ["b"], ["a", "b", "c"]]
    walked = openloop.walk(SCALES, ["a", "b", "c"], groups, measure)
    assert len(asked) == len(set(asked)) == len(walked)
    for names in [*groups, ["a", "b"]]:
        assert openloop.window(walked, names, SCALES) == openloop.window(full, names, SCALES)
    assert all((name, 1.0) in walked for name in "abc")


def test_the_walk_stops_a_group_at_its_first_failing_scale():
    full = made_up({"c": [2.0]})
    walked = openloop.walk(SCALES, ["a", "b", "c"], [["a"], ["a", "b", "c"]],
                           lambda requests: [full[request] for request in requests])
    assert ("c", 2.0) in walked and ("a", 2.8) in walked
    assert ("b", 2.8) not in walked and ("c", 2.8) not in walked


def test_a_window_with_a_point_left_unswept_stops():
    results = made_up({})
    del results["b", 1.4]
    with pytest.raises(Stop, match="b has no sweep at scale 1.4"):
        openloop.window(results, ["a", "b"], SCALES)


def test_the_grid_stops_at_the_least_width_and_holds_scale_one():
    cell = openloop.read_subckt(ROOT / "cells/trsd_1.cir")
    loop = openloop.find_loop(cell)
    narrowest = min(openloop.number(m.params["w"]) for m in cell.mos if m.name in loop.loads) * 1e6
    scales = openloop.grid(cell, loop, 0.15)
    assert 1.0 in scales
    assert scales[0] * narrowest >= 0.15 > scales[0] / 2 ** 0.1 * narrowest
    assert scales[-1] == pytest.approx(4.0)


def test_a_load_under_the_least_width_stops():
    cell = openloop.read_subckt(ROOT / "cells/trsd_1.cir")
    loop = openloop.find_loop(cell)
    with pytest.raises(Stop, match="under Act.a"):
        openloop.grid(cell, loop, 0.5)


# POINTS

def test_vdd_and_temp_put_every_corner_at_each_combination():
    corners, points, _ = openloop.plan("tt,ss", None, "1.08,1.2,1.32", "-40,25,125", root=ROOT)
    assert [c.name for c in corners] == ["tt", "ss"]
    assert len(points) == 18
    assert points[0] == spice.Corner("tt_1.08V_-40C", "tt", 1.08, -40.0, "typ")
    assert points[-1] == spice.Corner("ss_1.32V_125C", "ss", 1.32, 125.0, "wcs")
    assert {(p.vdd, p.temp) for p in points if p.process == "ss"} == {
        (v, t) for v in (1.08, 1.2, 1.32) for t in (-40.0, 25.0, 125.0)}


def test_vdd_alone_keeps_each_corners_own_temperature():
    _, points, _ = openloop.plan("tt,ss", None, "1.1,1.3", None, root=ROOT)
    assert [(p.name, p.temp) for p in points] == [
        ("tt_1.1V_25C", 25.0), ("tt_1.3V_25C", 25.0), ("ss_1.1V_125C", 125.0), ("ss_1.3V_125C", 125.0)]


def test_without_a_grid_the_points_are_the_corners():
    corners, points, _ = openloop.plan(None, None, None, None, root=ROOT)
    assert points == corners == spice.corners(["tt", "ss"], ROOT / spice.LIMITS)


def test_a_hand_given_supply_takes_the_place_of_the_configurations(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/locked.toml").write_text((ROOT / spice.LIMITS).read_text())
    path = tmp_path / "signoff/pvt.toml"
    path.write_text('include = "signoff/locked.toml"\n[[spec]]\nname = "pvt"\nfigure = "openloop_point.crossings"\n'
                    'at = {temp = [-40, 125], vdd = [1.08, 1.32]}\n')
    _, points, text = openloop.plan("ss", path, "1.2", None, root=tmp_path)
    assert [p.name for p in points] == ["ss_1.2V_-40C", "ss_1.2V_125C"]
    assert "(--vdd)" in text and f"({path})" in text


def test_a_list_that_is_not_numbers_stops():
    with pytest.raises(Stop, match="--temp -40,hot"):
        openloop.plan("tt", None, None, "-40,hot", root=ROOT)


# THE LATCH'S LOOP

def test_the_loop_of_trsd_1_is_broken_at_one_side():
    cell = openloop.read_subckt(ROOT / "cells/trsd_1.cir")
    loop = openloop.find_loop(cell)
    side = {m.name for m in loop.side}
    other = {m.name for m in loop.other}
    assert not side & other
    # two diode PMOS in parallel and one diode NMOS on each side
    assert sorted(loop.loads) == ["XL0N", "XL0PA", "XL0PB", "XL1N", "XL1PA", "XL1PB"]
    assert loop.fed_back in {"g0", "g1"}
    # every swept gate is the fed-back net, and the other side's gates are this side's node
    assert any(m.nodes[1] == loop.fed_back for m in loop.side)
    text = openloop.open_subckt(cell, loop, 1.0)
    assert openloop.SWEPT in text

    # each moved gate leaves a replica on the fed-back net, drain on source
    moved = [m for m in loop.side if m.nodes[1] == loop.fed_back]
    replicas = [line.split() for line in text.splitlines() if line.split()[0].endswith("_gate")]
    assert sorted(r[0] for r in replicas) == sorted(f"{m.name}_gate" for m in moved)
    for name, drain, gate, source, body, *_ in replicas:
        assert (drain, gate) == (source, loop.fed_back)


def test_a_garbled_netlist_stops(tmp_path):
    path = tmp_path / "garbled.cir"
    path.write_text("XP1 p1 g0 VDD VDD sg13_lv_pmos w=1u l=0.13u\n")
    with pytest.raises(Stop, match="no .subckt"):
        openloop.read_subckt(path)


def test_a_missing_netlist_stops(tmp_path):
    with pytest.raises(Stop, match="no such netlist"):
        openloop.read_subckt(tmp_path / "none.cir")


def test_a_cell_with_no_loop_stops():
    cell = openloop.read_subckt(ROOT / "cells/invgr_1.cir")
    with pytest.raises(Stop, match="no cross-coupled loop"):
        openloop.find_loop(cell)


def test_the_load_scale_reaches_width_and_diffusion_area():
    cell = openloop.read_subckt(ROOT / "tests/cases/netlists/latch_extracted.spice")
    loop = openloop.find_loop(cell)
    text = openloop.open_subckt(cell, loop, 2.0)
    load = next(line for line in text.splitlines() if line.startswith(loop.loads[0] + " "))
    assert "w=6e-07" in load and "ad=2e-13" in load


# T AGAINST NGSPICE'S .tf

@pytest.fixture(scope="module")
def tt_sweep(tmp_path_factory):
    """trsd_1's open loop at tt and scale 1: corner, loop, deck and the swept curves."""
    corner = spice.corners(["tt"], ROOT / "signoff/inlaycell.limits.toml")[0]
    cell = openloop.read_subckt(ROOT / "cells/trsd_1.cir")
    loop = openloop.find_loop(cell)
    sweep = openloop.deck(cell, loop, 1.0, corner.vdd, spice.header(corner))
    folder = tmp_path_factory.mktemp("sweep")
    vin, vout = spice.run(spice.Run("sweep", sweep, ["openloop.txt"]), folder)["openloop.txt"].T
    return corner, loop, sweep, vin, vout


def test_slope_of_the_sweep_matches_tf_at_one_bias(tmp_path, tt_sweep):
    corner, loop, sweep, vin, vout = tt_sweep
    gain = np.gradient(vout, vin)
    found = openloop.figures(vin, vout, corner.vdd)

    # the low peak, where T changes fastest, is the hardest point for a finite difference
    bias = float(vin[np.argmin(abs(gain - found.t_peak_low))])
    probe = sweep.split(".control")[0].replace(f"vin {openloop.SWEPT} 0 0", f"vin {openloop.SWEPT} 0 {bias:.6g}")
    node = f"xdut.{loop.fed_back.lower()}"
    tf = probe + f"\n.control\ntf v({node}) vin\nprint all > tf.txt\n.endc"
    spice.run(spice.Run("tf", tf, []), tmp_path / "tf")
    text = (tmp_path / "tf" / "tf.txt").read_text()
    transfer = float(next(line for line in text.splitlines() if "transfer_function" in line).split("=")[1])
    assert transfer == pytest.approx(np.interp(bias, vin, gain), rel=0.05)


# CROSSINGS AGAINST THE CLOSED LATCH

def test_stable_crossings_are_the_closed_latchs_operating_points(tmp_path, tt_sweep):
    corner, loop, _, vin, vout = tt_sweep
    low, _, middle, _, high = openloop.figures(vin, vout, corner.vdd).crossings

    # the swept gates took the fed-back net, so OP1 puts the fed-back net at the first crossing
    fed = loop.fed_back.lower()
    other = ({"g0", "g1"} - {fed}).pop()
    schematic = (ROOT / "cells/trsd_1.cir").read_text()
    for start_fed, start_other, expected in ((0.1, 1.0, low), (0.6, 0.6, middle), (1.0, 0.1, high)):
        closed = "\n".join([
            "closed latch", spice.header(corner), schematic,
            f"vsupply vdd 0 {corner.vdd}", "vr r 0 0", "vs s 0 0",
            "xdut r s q1 q0 vdd 0 trsd_1",
            f".nodeset v(xdut.{fed})={start_fed} v(xdut.{other})={start_other}",
            ".control", "op", f"wrdata op.txt v(xdut.{fed})", ".endc"])
        found = spice.run(spice.Run("closed", closed, ["op.txt"]), tmp_path / f"op{start_fed}")["op.txt"][0, -1]
        assert found == pytest.approx(expected, abs=0.005)


# UNDER SIGNOFF

def test_signoff_without_the_window_prints_one_point_on_one_worker(tmp_path, monkeypatch, capsys, tt_sweep):
    corner, _, _, vin, vout = tt_sweep
    header = tmp_path / "header.spice"
    header.write_text(spice.header(corner))
    for key, value in (("NETLIST", ROOT / "cells/trsd_1.cir"), ("HEADER", header), ("CORNER", "tt"),
                       ("PROCESS", "tt"), ("VDD", corner.vdd), ("TEMP", corner.temp), ("DIR", tmp_path / "run")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    assert openloop.run_signoff(no_window=True) == 0

    printed, progress = capsys.readouterr()
    found = dict(line.split(" = ") for line in printed.splitlines())
    assert list(found) == ["crossings", "t_peak_low", "t_peak_high", "t_valley", "margin_v", "noise_middle_v",
                           "noise_outer_v"]
    figures = openloop.figures(vin, vout, corner.vdd)
    assert float(found["margin_v"]) == pytest.approx(figures.margin(), abs=1e-4) and figures.margin() > 0.1
    middle, outer = figures.noise_margins()
    assert float(found["noise_middle_v"]) == pytest.approx(middle, abs=1e-5) and middle > 0.01
    assert float(found["noise_outer_v"]) == pytest.approx(outer, abs=1e-5) and outer > 0.01
    assert "1 ngspice run on 1 worker" in progress


def test_schematic_when_asked_though_drawn(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted/trsd_1.spice").write_text("* extracted\n")
    assert openloop.netlist_for("cells/trsd_1.cir") == (Path("build/extracted/trsd_1.spice"), "extracted")
    assert openloop.netlist_for("cells/trsd_1.cir", schematic=True) == (Path("cells/trsd_1.cir"), "schematic")
