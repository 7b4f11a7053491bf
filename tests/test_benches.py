import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# A stand-in for trsd_1 whose g nodes sit, for the whole run, where the release would leave them: at the
# middle (0.45 of vdd) where the condition holds, else where it is given. Its skew is delay_s - delay_r,
# positive when S falls last.
STAND_IN = """
.param vdd=1.2
.subckt trsd_1 R S Q1 Q0 VDD VSS
vg1 {g1} VSS {{vdd * (({landed}) ? {middle_g1} : {missed_g1})}}
vg0 g0 VSS {{vdd * (({landed}) ? 0.45 : {missed_g0})}}
rq1 Q1 VSS 1k
rq0 Q0 VSS 1k
.ends
"""


def within(s_last, r_last):
    # 0.1 ps over the edge, so that a step that lands on it exactly lands whatever the rounding
    return f"delay_s - delay_r <= {s_last + 0.1}p && delay_r - delay_s <= {r_last + 0.1}p"


def skew_bench(tmp_path, landed, missed=(0.27, 0.63), middle_g1=0.45, g1="g1"):
    """Runs benches/skew.sp on the stand-in; returns (figures, log)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    title, body = (ROOT / "benches/skew.sp").read_text().split("\n", 1)
    stand_in = STAND_IN.format(g1=g1, landed=landed, middle_g1=middle_g1, missed_g1=missed[0], missed_g0=missed[1])
    (tmp_path / "skew.sp").write_text(title + "\n" + stand_in + body)
    done = subprocess.run([ngspice, "-b", "skew.sp"], cwd=tmp_path, env={"HOME": str(tmp_path)},
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}, log, done.returncode


@pytest.mark.parametrize("s_last, r_last", [(300, 450), (450, 300)])
def test_the_window_is_the_lesser_order(tmp_path, s_last, r_last):
    figures, log, _ = skew_bench(tmp_path, within(s_last, r_last))
    assert figures["window_s_last_ps"] == s_last
    assert figures["window_r_last_ps"] == r_last
    assert figures["window_ps"] == 300


@pytest.mark.parametrize("edge", [735, 750, 5])
def test_the_edge_is_found_to_the_step(tmp_path, edge):
    figures, _, _ = skew_bench(tmp_path, within(edge, edge))
    assert figures["window_ps"] == edge


def test_a_release_still_between_the_unstable_crossings_is_a_miss(tmp_path):
    # Past the window the g nodes linger at 0.27 and 0.63 of vdd, inside the 0.2 to 0.8 band that the
    # bench read alone before
    figures, log, _ = skew_bench(tmp_path, within(300, 300), missed=(0.27, 0.63))
    assert figures["window_ps"] == 300
    assert "skew 3.05E-10 g1 0.27 g0 0.63 landed 0" in log


@pytest.mark.parametrize("middle_g1, landed", [(0.45 + 0.099, True), (0.45 + 0.101, False)])
def test_the_g_nodes_must_meet_within_a_tenth_of_vdd(tmp_path, middle_g1, landed):
    figures, _, _ = skew_bench(tmp_path, within(300, 300), middle_g1=middle_g1)
    assert figures["window_ps"] == (300 if landed else -5)


@pytest.mark.parametrize("missed, landed", [((0.201, 0.201), True), ((0.199, 0.199), False), ((0.799, 0.799), True), ((0.801, 0.801), False)])
def test_the_band_edges(tmp_path, missed, landed):
    # Both nodes at one level, so only the band decides
    figures, _, _ = skew_bench(tmp_path, "0", missed=missed)
    assert figures["window_ps"] == (2000 if landed else -5)


def test_a_simultaneous_miss_is_one_step_below_zero(tmp_path):
    figures, _, _ = skew_bench(tmp_path, "0")
    assert figures["window_ps"] == -5


def test_no_miss_up_to_the_last_step_gives_the_last_step(tmp_path):
    figures, _, _ = skew_bench(tmp_path, "1")
    assert figures["window_ps"] == 2000


def test_a_node_that_cannot_be_read_prints_no_figure(tmp_path):
    figures, log, returncode = skew_bench(tmp_path, within(300, 300), g1="gx")
    assert "window_ps" not in figures
    assert "no such vector as v(xdut.g1)" in log
    assert returncode != 0


@pytest.mark.xfail(strict=True, reason="listed miss: the search steps by ten delay units up to the first miss, so a band of "
                   "misses narrower than a stride inside the window goes unseen; the full sweep in doc/trsd_1-sizing.md "
                   "(Skew bench) found none on the extracted latch")
def test_a_narrow_band_of_misses_inside_the_window_is_seen(tmp_path):
    pocket = "delay_s - delay_r >= 119.9p && delay_s - delay_r <= 130.1p"
    figures, _, _ = skew_bench(tmp_path, f"{within(600, 600)} && !({pocket})")
    assert figures["window_ps"] == 115
