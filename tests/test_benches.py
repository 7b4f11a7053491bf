import math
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
{extra}
.ends
"""


def within(s_last, r_last):
    # 0.1 ps over the edge, so that a step that lands on it exactly lands whatever the rounding
    return f"delay_s - delay_r <= {s_last + 0.1}p && delay_r - delay_s <= {r_last + 0.1}p"


def run_deck(tmp_path, deck, stand_in):
    """Runs benches/DECK with the stand-in after its title line; returns (figures, log, returncode)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    (tmp_path / deck).write_text(title + "\n" + stand_in + body)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, env={"HOME": str(tmp_path)},
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}, log, done.returncode


def skew_bench(tmp_path, landed, missed=(0.27, 0.63), middle_g1=0.45, g1="g1", extra=""):
    """Runs benches/skew.sp on the stand-in; returns (figures, log, returncode)."""
    stand_in = STAND_IN.format(g1=g1, landed=landed, middle_g1=middle_g1, missed_g1=missed[0], missed_g0=missed[1],
                               extra=extra)
    return run_deck(tmp_path, "skew.sp", stand_in)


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


def test_a_run_that_fails_after_others_were_read_prints_no_figure(tmp_path):
    # Every run with S more than 95 ps last stops at 150 ns, before the read at 202 ns
    stop = "bstop stop VSS v = sqrt(delay_s - delay_r < 99p ? 1 : 150n - time)"
    figures, log, returncode = skew_bench(tmp_path, "1", extra=stop)
    assert "Timestep too small" in log
    assert "window_ps" not in figures
    assert returncode != 0


# A stand-in latch with one state node: 0 for OP1, 0.5 for OP3 and 1 for OP5. R alone writes OP1, S alone
# OP5 and both together OP3, each only while its own enable holds, and with R and S low the state is held.
# The two timers count the nanoseconds for which R and S have been high, up to 1000.
LATCH = """
.param vdd=1.2
.subckt trsd_1 R S Q1 Q0 VDD VSS
btimer_r VSS timer_r i = v(R) > {{vdd/2}} ? 1m * min(1, 1000 - v(timer_r)) : -v(timer_r)
ctimer_r timer_r VSS 1p
btimer_s VSS timer_s i = v(S) > {{vdd/2}} ? 1m * min(1, 1000 - v(timer_s)) : -v(timer_s)
ctimer_s timer_s VSS 1p
bstate VSS state i = (v(R) > {{vdd/2}} && v(S) < {{vdd/2}} && ({write_r})) ? 0.1 * (0 - v(state))
+ : (v(S) > {{vdd/2}} && v(R) < {{vdd/2}} && ({write_s})) ? 0.1 * (1 - v(state))
+ : (v(R) > {{vdd/2}} && v(S) > {{vdd/2}} && ({write_rs})) ? 0.1 * (0.5 - v(state))
+ : {hold}
cstate state VSS 1p
bq1 Q1 VSS v = {{vdd}} * ({q1})
bq0 Q0 VSS v = {{vdd}} * ({q0})
bg1 {g1_node} VSS v = {{vdd}} * ({g1})
bg0 g0 VSS v = {{vdd}} * ({g0})
bsupply VDD VSS i = 1u * ({idd})
{extra}
.ends
"""

# State levels as fractions of vdd, each one of its own so that a figure read in the wrong state shows
LEVELS = {
    "op1": {"q1": 0.01, "q0": 0.97, "g1": 0.93, "g0": 0.03, "idd": 0.25},
    "op3": {"q1": 0.96, "q0": 0.95, "g1": 0.44, "g0": 0.47, "idd": 6.5},
    "op5": {"q1": 0.98, "q0": 0.02, "g1": 0.05, "g0": 0.91, "idd": 0.75},
}

NEAREST = "1m * ((v(state) < 0.25 ? 0 : v(state) > 0.75 ? 1 : 0.5) - v(state))"


def latch(write_r="1", write_s="1", write_rs="1", hold=NEAREST, g1_node="g1", extra="", **changes):
    """The stand-in latch; a change such as op3_g1=0.6 sets one level, and a level may be an expression."""
    levels = {state: dict(values) for state, values in LEVELS.items()}
    for name, value in changes.items():
        state, output = name.split("_", 1)
        levels[state][output] = value

    def pick(output):
        return (f"v(state) < 0.25 ? {levels['op1'][output]} : v(state) > 0.75 ? {levels['op5'][output]} "
                f": {levels['op3'][output]}")

    return LATCH.format(write_r=write_r, write_s=write_s, write_rs=write_rs, hold=hold, g1_node=g1_node, extra=extra,
                        q1=pick("q1"), q0=pick("q0"), g1=pick("g1"), g0=pick("g0"), idd=pick("idd"))


def stop_at(time):
    """A line that stops the transient at the given time, where its square root turns negative."""
    return f"bstop stop VSS v = sqrt({time} - time)"


# TRUTH

def test_truth_reads_each_held_state(tmp_path):
    figures, _, returncode = run_deck(tmp_path, "truth.sp", latch())
    assert figures == pytest.approx({"q1_r1s0": 0.01, "q0_r1s0": 0.97, "q1_r0s1": 0.98, "q0_r0s1": 0.02,
                                     "q1_r1s1": 0.96, "q0_r1s1": 0.95}, abs=1e-6)
    assert returncode == 0


@pytest.mark.parametrize("least, q1", [(99.85, 0.98), (99.92, 0.01)])
def test_truth_reads_a_state_just_before_the_inputs_change(tmp_path, least, q1):
    # S is high for 99.885 ns at the read of R=0 S=1, so a write that needs longer still shows OP1
    figures, _, _ = run_deck(tmp_path, "truth.sp", latch(write_s=f"v(timer_s) > {least}"))
    assert figures["q1_r0s1"] == pytest.approx(q1, abs=1e-6)


def test_truth_run_cut_short_prints_no_figure(tmp_path):
    figures, log, returncode = run_deck(tmp_path, "truth.sp", latch(extra=stop_at("150n")))
    assert figures == {}
    assert "no figure: an output level could not be read" in log
    assert returncode != 0


# HOLD

@pytest.mark.parametrize("g1, g0", [(0.44, 0.47), (0.47, 0.44)])
def test_hold_reads_each_state_and_orders_the_g_nodes(tmp_path, g1, g0):
    figures, _, returncode = run_deck(tmp_path, "hold.sp", latch(op3_g1=g1, op3_g0=g0))
    assert figures == pytest.approx({"q1_op1": 0.01, "q0_op1": 0.97, "q1_op5": 0.98, "q0_op5": 0.02, "q1_op3": 0.96,
                                     "q0_op3": 0.95, "node_low_op3": 0.44, "node_high_op3": 0.47}, abs=1e-6)
    assert returncode == 0


@pytest.mark.parametrize("shift, q1", [(-2, 0.3), (2, 0.01)])
def test_hold_reads_one_microsecond_after_the_release(tmp_path, shift, q1):
    # R falls through half supply at 20.015 ns, and Q1 leaves the level of OP1 shift ns after the read
    level = f"(time < {1020.015 + shift}n ? 0.01 : 0.3)"
    figures, _, _ = run_deck(tmp_path, "hold.sp", latch(op1_q1=level))
    assert figures["q1_op1"] == pytest.approx(q1, abs=1e-6)


@pytest.mark.parametrize("deck, message", [("hold.sp", "a level could not be read"),
                                           ("toggle.sp", "the levels of a write could not be read")])
def test_without_g1_prints_no_figure(tmp_path, deck, message):
    figures, log, returncode = run_deck(tmp_path, deck, latch(g1_node="gx"))
    assert figures == {}
    assert "no such vector as v(xdut.g1)" in log
    assert f"no figure: {message}" in log
    assert returncode != 0


def test_hold_run_cut_short_prints_no_figure(tmp_path):
    # The run stops after the read of OP1, so the levels of OP5 and OP3 cannot be read
    figures, log, returncode = run_deck(tmp_path, "hold.sp", latch(extra=stop_at("1.5u")))
    assert figures == {}
    assert "no figure: a level could not be read" in log
    assert returncode != 0


# STATIC

def test_static_reads_the_supply_current_of_each_state(tmp_path):
    figures, _, returncode = run_deck(tmp_path, "static.sp", latch())
    assert figures == pytest.approx({"idd_op1_ua": 0.25, "idd_op3_ua": 6.5, "idd_op5_ua": 0.75}, rel=1e-3)
    assert returncode == 0


@pytest.mark.parametrize("change, mean", [(9.25, 1.75), (9.75, 0.75)])
def test_static_averages_the_last_microsecond_of_the_hold(tmp_path, change, mean):
    # OP1 draws 0.25 uA until change us after R falls through half supply at 20.015 ns, then 2.25 uA
    current = f"(time < {20.015e-3 + change}u ? 0.25 : 2.25)"
    figures, _, _ = run_deck(tmp_path, "static.sp", latch(op1_idd=current))
    assert figures["idd_op1_ua"] == pytest.approx(mean, abs=0.01)


@pytest.mark.parametrize("end", ["15u", "29.5u"])
def test_static_run_cut_short_prints_no_figure(tmp_path, end):
    # At 15 us the window of OP3 lies past the end of the run, where ngspice gives a mean of 0 without an
    # error, and at 29.5 us the window of OP5 is cut short
    figures, log, returncode = run_deck(tmp_path, "static.sp", latch(extra=stop_at(end)))
    assert figures == {}
    assert "no figure: a supply current could not be read" in log
    assert returncode != 0


# TOGGLE

# The rate is the highest of 50, 62.5, 80, 100, 125, 156.25, 200 up to 2500 MHz at which every write lands,
# and each write holds its inputs high for half a period.
WRITES = {"write_r": "v(timer_r) > {0}", "write_s": "v(timer_s) > {0}",
          "write_rs": "v(timer_r) > {0} && v(timer_s) > {0}"}


@pytest.mark.parametrize("slow", ["write_r", "write_s", "write_rs"])
def test_toggle_rate_is_set_by_the_slowest_write(tmp_path, slow):
    # The slow write needs 3 ns, so 6.4 ns passes and 5 ns does not; the others need 1 ns
    writes = {name: condition.format(3 if name == slow else 1) for name, condition in WRITES.items()}
    figures, _, returncode = run_deck(tmp_path, "toggle.sp", latch(**writes))
    assert figures == {"rate_mhz": 156.25}
    assert returncode == 0


@pytest.mark.parametrize("least, rate", [(4.95, 100), (5.05, 80)])
def test_toggle_rate_edge_at_half_of_10_ns(tmp_path, least, rate):
    figures, _, _ = run_deck(tmp_path, "toggle.sp", latch(write_r=f"v(timer_r) > {least}"))
    assert figures["rate_mhz"] == rate


def test_toggle_latch_that_makes_every_write_reaches_the_last_period(tmp_path):
    figures, _, _ = run_deck(tmp_path, "toggle.sp", latch())
    assert figures["rate_mhz"] == 2500


def toggle_middle(tmp_path, **changes):
    """The toggle rate of a latch whose R writes need 9 ns, so that only 20 ns passes when OP3 lands."""
    figures, _, _ = run_deck(tmp_path, "toggle.sp", latch(write_r="v(timer_r) > 9", **changes))
    return figures["rate_mhz"]


def test_toggle_middle_lingering_between_the_unstable_crossings_is_a_miss(tmp_path):
    assert toggle_middle(tmp_path, op3_g1=0.27, op3_g0=0.63) == 0


@pytest.mark.parametrize("g1, g0, landed", [(0.549, 0.45, True), (0.551, 0.45, False),
                                            (0.45, 0.549, True), (0.45, 0.551, False)])
def test_toggle_middle_needs_the_g_nodes_within_a_tenth_of_vdd(tmp_path, g1, g0, landed):
    assert toggle_middle(tmp_path, op3_g1=g1, op3_g0=g0) == (50 if landed else 0)


@pytest.mark.parametrize("level, landed", [(0.201, True), (0.199, False), (0.799, True), (0.801, False)])
def test_toggle_middle_band_edges(tmp_path, level, landed):
    # Both nodes at one level, so only the band decides
    assert toggle_middle(tmp_path, op3_g1=level, op3_g0=level) == (50 if landed else 0)


@pytest.mark.parametrize("change, landed", [({"op1_q1": 0.499}, True), ({"op1_q1": 0.501}, False),
                                            ({"op3_q0": 0.501}, True), ({"op3_q0": 0.499}, False)])
def test_toggle_outputs_against_half_supply(tmp_path, change, landed):
    assert toggle_middle(tmp_path, **change) == (50 if landed else 0)


@pytest.mark.parametrize("crossing, landed", [(190, False), (230, True)])
def test_toggle_last_state_is_read_again_200_ns_later(tmp_path, crossing, landed):
    # With no pull to the nearest state the latch drifts from OP1 towards OP3 and crosses into it crossing ns
    # after the last write ends at 130 ns; that state is read again at 340 ns
    drift = f"1p * 0.25 / {crossing}n"
    assert toggle_middle(tmp_path, hold=drift) == (50 if landed else 0)


def test_toggle_run_cut_short_prints_no_figure(tmp_path):
    # Runs under 6 ns stop at 100 ns, before their last read
    stop = "bstop stop VSS v = sqrt(period > 6n ? 1 : 100n - time)"
    figures, log, returncode = run_deck(tmp_path, "toggle.sp", latch(extra=stop))
    assert figures == {}
    assert "no figure: the levels of a write could not be read" in log
    assert returncode != 0


# PULSE

# The bisection halves 30 ps to 20 ns twelve times, so every width it tries lies on this grid
PULSE_STEP = (20000 - 30) / 2 ** 12


def pulse_figure(least):
    """The figure, in ps, for a latch whose R write needs at least LEAST ps: the first grid width at or above."""
    return 30 + math.ceil((least - 30) / PULSE_STEP) * PULSE_STEP


def pulse_bench(tmp_path, least, **changes):
    return run_deck(tmp_path, "pulse.sp", latch(write_r=f"width >= {least}p", **changes))


def test_pulse_finds_the_least_width_to_the_step(tmp_path):
    figures, _, returncode = pulse_bench(tmp_path, 1200)
    assert figures["write_r_ps"] == pytest.approx(pulse_figure(1200), abs=0.01)
    assert 1200 <= figures["write_r_ps"] < 1200 + 5
    assert returncode == 0


@pytest.mark.parametrize("offset, steps_up", [(-1, 0), (1, 1)])
def test_pulse_rounds_up_by_at_most_one_step(tmp_path, offset, steps_up):
    # A grid width near 1.2 ns, and a latch that needs 1 ps less or 1 ps more
    grid = 30 + 242 * PULSE_STEP
    figures, _, _ = pulse_bench(tmp_path, grid + offset)
    assert figures["write_r_ps"] == pytest.approx(grid + steps_up * PULSE_STEP, abs=0.01)


def test_pulse_never_tries_the_shortest_width(tmp_path):
    # The bisection keeps 30 ps as its lower end without running it, so a latch that any width writes gives
    # one step above it
    figures, _, _ = pulse_bench(tmp_path, 0)
    assert figures["write_r_ps"] == pytest.approx(30 + PULSE_STEP, abs=0.01)


def test_pulse_longest_width_just_writes(tmp_path):
    figures, _, _ = pulse_bench(tmp_path, 19999)
    assert figures["write_r_ps"] == 20000


def test_pulse_longest_width_does_not_write(tmp_path):
    figures, log, returncode = pulse_bench(tmp_path, 20001)
    assert figures == {}
    assert "the longest R pulse did not write OP1" in log
    assert returncode == 0


@pytest.mark.parametrize("change, landed", [({"op1_q1": 0.099}, True), ({"op1_q1": 0.101}, False),
                                            ({"op1_q0": 0.901}, True), ({"op1_q0": 0.899}, False),
                                            ({"op1_q1": 0.25, "op1_q0": 1.0}, False)])
def test_pulse_outputs_against_the_truth_levels(tmp_path, change, landed):
    # The last case is a latch lingering at its unstable crossings, which half supply read as OP1
    figures, log, _ = pulse_bench(tmp_path, 1200, **change)
    if landed:
        assert figures["write_r_ps"] == pytest.approx(pulse_figure(1200), abs=0.01)
    else:
        assert figures == {}
        assert "the longest R pulse did not write OP1" in log


def test_pulse_run_cut_short_prints_no_figure(tmp_path):
    # Runs under 1.1 ns stop at 300 ns, before their read
    stop = "bstop stop VSS v = sqrt(width > 1.1n ? 1 : 300n - time)"
    figures, log, returncode = pulse_bench(tmp_path, 1200, extra=stop)
    assert figures == {}
    assert "no figure: the output levels of a run could not be read" in log
    assert returncode != 0


# EVERY DECK

@pytest.mark.parametrize("deck", ["truth.sp", "hold.sp", "static.sp", "toggle.sp", "pulse.sp"])
def test_a_run_that_never_starts_prints_no_figure(tmp_path, deck):
    figures, log, returncode = run_deck(tmp_path, deck, latch(extra=stop_at("-1n")))
    assert figures == {}
    assert "no figure:" in log
    assert returncode != 0
