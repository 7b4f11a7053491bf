# Characterisation of the gates and the latch

`inlaycell char` writes the Liberty of one cell at one corner from the netlist that `signoff extract`
gives for its layout (build/extracted/NAME.spice). That is the netlist which signoff's arcs check
simulates again, so the tables and the check see the same wires and devices. The models, temperature and
supply of each corner come from the locked limits file through spice.py, the project's one ngspice runner,
with one thread a run and HOME unset.

## Function and arcs

The function is read from the schematic (cells/NAME.cir) at switch level. The devices are split into
channel-connected stages, and every input vector is solved stage by stage. An output or gate net that
floats, or that reaches both rails, stops the cell, and so does a stage that feeds itself (the latch). Each
output's expression comes from a series and parallel reduction of its NMOS network and is checked against
the truth table. For each input and output, the side states are the vectors of the other inputs in which
the input reaches the output.

| cell | function | arcs |
|---|---|---|
| invgr_1 | Y = !A | A to Y, one side state |
| a21oigr_1 | Y = !((A1&A2)\|B1) | A1 and A2 to Y, one side state each; B1 to Y in three |

Where an arc has several side states, the Liberty holds one timing group for each with its `when`, and one
without `when` whose every table point is the slowest of them. This is the arc that OpenSTA uses where the
side inputs are unknown, and the one that signoff's arcs check holds to the slowest state.

## Decks

Each deck is one table row: one input slew and seven instances, one for each load, each with its own
supply and its own input source. The input is a straight ramp from 0 to vdd whose 20 to 80 % time is the
index slew, so the full ramp is the slew over 0.6. It rises 0.1 ns after the operating point and falls one
window later, so one run gives both output edges. A window is the full ramp plus 19.44 ns, which is 12
time constants of the slowest output's approach to its rail (1.62 ns, a21oigr_1 rising through its A2 and
B1 PMOS in series into 0.3 pF at ss). An output has settled when it lies within 0.01 % of vdd of its rail.
The slowest one settles 17.0 ns after the fastest ramp, so the window leaves 1.5 time constants to spare.

| quantity | measured as |
|---|---|
| delay | input at 50 % to output at 50 % of vdd |
| slew | output between 20 and 80 % of vdd |
| internal energy | supply charge over the window times vdd, less C vdd^2 of the load on an output rise, less the leakage of the input states before and after the edge |
| pin capacitance | charge from the input source over the window, over vdd; the mean over every point and side state |
| leakage | the power from the supply and from the high inputs' source, in every input state, after 1 ns from the operating point |

The index points are the kit's own (TIMING_DELAY_7x7ds1 of the sg13g2_stdcell Liberty): slews of 0.0186
to 2.5074 ns and loads of 0.001 to 0.3 pF. Units are those of the kit's Liberty (ns, pF, pW, and pJ for
internal energy).

The leakage comes from the supply current of the leakage run, one run of every input state. The state
before an edge (the side inputs and the switching input at its old level) holds from the window's start
until the input crosses half vdd, and the state after it holds from there to the window's end. Most of the
ramp's current is crowbar and gate charge that belongs to the edge, so the split at half vdd only decides
which state's leakage is counted over the ramp. The high inputs' source is left out, because the window's
charge is that of the supply alone. The supply current is never sampled, because a sample at a window's
end catches any edge that is still moving. Even in a quiet stretch the sampled current rings from step to
step under trapezoidal integration (about 1 nA either side of a 62 pA leakage in a probe of a21oigr_1 at
tt with 100 ps steps), while its integral holds the leakage.

The energy of an edge follows the supplies, so some falling-output entries of the inverter are slightly
negative. The input's rise pushes charge through the PMOS gate into VDD, and the supply gives it back on
the next edge. The sum of the two edges is the cell's own energy for a cycle, which is what signoff's arcs
check compares.

A node that an edge leaves floating settles through subthreshold conduction, far past the output. After A1
or A2 of a21oigr_1 rises with the other high, the node between the pull-ups falls through the B1 PMOS for
some 500 ns at ss and several microseconds at tt. The window leaves that charge out, so the fall energy of
those arcs reads low by about 0.08 fJ at ss (2.5074 ns, 0.3 pF) and 0.11 fJ at tt (0.3294 ns, 64.8 fF)
against a 500 ns window, and by 0.15 fJ at tt against 2 us.

tests/test_char.py holds char's energies against plain decks of one instance, with windows of 40 ns for
invgr_1 and 500 ns for a21oigr_1 and the leakage from an operating point, within 10 %: both edges of
invgr_1 at tt (0.0186 ns, 1 fF) and of a21oigr_1 A1 at ss (2.5074 ns, 0.3 pF). It also holds the
slowest tail, A2 into 0.3 pF at ss at the fastest and slowest slews, within 0.01 % of its rails at
the ends of char's windows.

The transient step is capped at a fiftieth of the input slew, between 1 and 10 ps. The measures read
between time points, and a probe of the extracted invgr_1 at tt on the fastest row (0.0186 ns) showed a
10 ps cap reading the output slews at 1 fF 10 to 13 % high against a 0.5 ps cap, while 1 ps came within
0.2 %. On the slowest row the 10 ps and 1 ps caps agreed within 0.1 %.

A run stops the cell, naming its deck, when ngspice reports an error, when a measure is missing, printed
twice or not a number, when a slew is not above zero, when an output is more than 0.01 % of vdd from its
rail at the end of its window, and when the leakage run lacks the state before or after an edge.

## Runs and time

Every run of a cell and a corner is counted before it starts, and a progress line names each one. One
Make rule builds one cell at one corner (build/lib/CELL/CORNER.lib), so a cut `make lib` goes on from the
cells it has not done. `inlaycell views` then merges each corner into one library.

| cell | runs a corner |
|---|---|
| invgr_1 | 8 (7 rows, leakage) |
| a21oigr_1 | 36 (5 arc states of 7 rows, leakage) |
| tapgr, fillgr_1 | none (area only) |
| trsd_1 | 969 (1 for the states, 392 state changes, 222 pulses, 354 releases) |

In the characterisation issue's CI run at addcdb5, held to two cores, the four gates took 261 s at tt and
ss, and signoff's arcs check passed all 82 of their items in 100 s. In the CI run at b51e67f, also on two
cores, `make lib` with the latch took 967 s, and signoff's arcs check passed all 152 items of the five
cells.

Those runs had a 10 ns window. The settled window about doubles the time of the gates' runs, since the
fast rows take their 1 to 2 ps steps over the whole window. Run alone on two cores, `inlaycell char` of
a21oigr_1 took 241 s at ss and 240 s at tt against 134 s and 117 s, and of invgr_1 17 s against 11 s at
each corner. In the CI run at 9d1b2a3, held to two cores, a21oigr_1 took 265 s at tt and 224 s at ss
with `make test` beside it, and trsd_1 376 s and 414 s after `make test` had ended, as the times of their
Liberty files give them.

## The latch

trsd_1 stores its state in a cross-coupled loop, so the switch-level reading stops on it. char takes it as
the ternary RS latch of Table II when its ports are R, S, Q1 and Q0 and its netlist holds one
cross-coupled pair, and it finds which loop node each input pulls low (R pulls g0 and S pulls g1). Its
Liberty holds the statetable over R, S, IQ1 and IQ0, with Q1 and Q0 following IQ1 and IQ0.

| state | Q1 Q0 | written by |
|---|---|---|
| OP1 | 0 1 | R=1 S=0 |
| OP3 | 1 1 | R=S=1, kept when both are released within the skew window |
| OP5 | 1 0 | R=0 S=1 |

Each of the six starts (the three states held with R=S=0, and the three driven by R, S and both) is read
from one run. The held states begin from `.ic` levels near them and settle for 100 us, because the low
node of OP1 and OP5 creeps up from 0 V to about 47 mV over tens of microseconds at tt. A `.nodeset` did
not serve here, since ngspice's operating point landed OP1's guess in OP5 and the reverse. The settled
levels of the two loop nodes are then the `.ic` of every deck that starts from that state, and the supply
power of each held state is its leakage.

Each deck holds one state change at one table point: the input ramps 0.1 ns into the run, both outputs
carry the load, and the run lasts 40 ns plus 700 ns a pF of load after the ramp, which covers the slowest
output at ss. One run gives both outputs of a change. The step is capped at 50 ps up to 71 fF of load and
at 700 ps a pF above it, up to 200 ps, with `reltol=1e-4` and `trtol=1`. A probe of the extracted latch
at tt put the fastest Q0 rise (1 fF, fastest slew) at 35.9 ps with a 50 ps cap against 35.5 ps with 10 ps,
and the slowest Q1 fall (300 fF) within 0.6 % with a 200 ps cap.

| change | start | outputs | when |
|---|---|---|---|
| R rises | OP5 held | Q1 falls, Q0 rises | !S&Q1&!Q0 |
| R rises | OP3 held | Q1 falls | !S&Q1&Q0 |
| R rises | S high (OP5) | Q0 rises | S |
| R falls | R=S=1 | Q0 falls | S |
| S rises | OP1 held | Q1 rises, Q0 falls | !R&!Q1&Q0 |
| S rises | OP3 held | Q0 falls | !R&Q1&Q0 |
| S rises | R high (OP1) | Q1 rises | R |
| S falls | R=S=1 | Q1 falls | R |

Each arc gets a timing group for each `when` and one without `when` that takes the slowest of them at
every point. An arc that only falls (R to Q1, S to Q0) has fall tables only. The eight changes at 7 x 7
points make 392 runs a corner. signoff's arcs check cannot reach OP3 with R=S=0 by single input changes,
so it notes the two arcs from OP3 as not simulated.

### Pulses and releases

min_pulse_width on R and S is the longest of the shortest pulses that complete a state change in which
that input takes part: R from OP5 and from OP3 to OP1, S from OP1 and from OP3 to OP5, and R and S
together from OP1 and from OP5 to OP3. Each pulse follows a write of its start state by 20 ns, because
the latch is hardest to overwrite before the low node has crept up. From a settled OP5 the R pulse at tt
was 1466 ps, against 1620 ps after a fresh write, and signoff's arcs check failed the first at 1695 ps
from its own fresh write. A pulse lands when, 200 ns after it, Q1 and Q0 read the new state at the truth
rows' levels (0.1 and 0.9 of vdd) and, for OP3, the loop nodes lie within 0.1 of vdd of each other. The
widths are searched in three rounds: 19 widths from 0.04 to 17 ns, then eight points in the bracket found,
twice more.

The release window is the largest skew at which R=S=1, released with one input later by that skew, still
lands in OP3, for each input last. It depends on the state before R=S=1. While R=S=1 holds both loop
nodes low, the node between each diode load's NMOS and the cross-coupled NMOS below it (n1 and n0) has
both devices off and keeps its level from the state before. char therefore releases after a write of each
state: OP1 and OP5 start from their operating points with R=1 S=0 and R=0 S=1, OP3 from its settled
level with R=S=0, the low inputs rise, and R=S=1 holds for 15 ns before the release. Skews go in 100 ps
steps up to 3.9 ns, and then in 5 ps steps through the bracket of the first miss, with the read 200 ns
after the second edge. Pulses and releases use the fastest input edge of the tables (31 ps) and a 100 ps
step cap, as the skew bench does, because longer steps damp the latch's departure from an unstable
crossing and widen the window.

| figure | tt | ss |
|---|---|---|
| min_pulse_width R, S (ps) | 1620, 1597 | 2593, 2559 |
| R or S pulse from OP3 (ps) | 125, 127 | 203, 204 |
| R and S together, from OP1 or OP5 (ps) | 269, 267 | 430, 426 |
| release window after OP1, R last and S last (ps) | 680, 855 | 1075, 1320 |
| release window after OP5, R last and S last (ps) | 790, 715 | 1235, 1115 |
| release window after OP3, R last and S last (ps) | 780, 845 | 1225, 1310 |
| static current in OP1 and OP5, OP3 (uA) | 0.0022, 6.31 | 0.018, 3.11 |

The release windows are those of `make lib` on the tree of the release-history issue. The Verilog model
keeps 11 when both inputs fall within the least window over both corners, the three written states and
both orders (680 ps, at tt after OP1 with R last), and lets the input still high win otherwise (WINDOW, a
parameter of each instance).

tests/test_latch.py holds char's own searches against the project's benches on the extracted latch at tt:
the R pulse from OP5 against benches/pulse.sp within 10 %, the window in each order from the driven R=S=1
state, where benches/skew.sp starts, within 5 %, and the current of OP3 against benches/static.sp within
5 %. A plain deck there writes OP1, holds R=S=1 for 15 ns and releases R last by the committed model's
WINDOW, with invgr_1 and 1 fF on each output, and the latch must settle in 11.

## Comparison with the kit

The datasheets set each gate beside the kit's cell of the same function and sizes. The kit's cell is run
through the same decks on the kit's own netlist, and its Liberty is read at the same point. The point is
0.3294 ns and 0.0648 pF, the middle of the kit's grid, and it is also the point of every Verilog specify
delay.

| figure at tt | invgr_1 against sg13g2_inv_1 | a21oigr_1 against sg13g2_a21oi_1 |
|---|---|---|
| area | 1.78 | 1.60 |
| delay against the kit's netlist in the same decks | 1.00 (rise and fall) | 0.99 to 1.00 |
| delay against the kit's Liberty | 0.89 to 0.91 | 0.89 to 0.96 |
| mean leakage against the kit's Liberty | 0.92 | 0.91 |

The guard rings cost area and nothing in delay. Our extracted cells match the kit's netlist in the same
decks within 1 %, and both sit 4 to 11 % below the kit's own tables, which come from a set-up that the kit
does not ship. The delay ratio that the library quotes is therefore the one against the kit's netlist. The figures are those of doc/datasheets, written by `make lib` on the tree of the
characterisation issue.
