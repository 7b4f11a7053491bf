# Characterisation of the gates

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
window later, so one run gives both output edges. A window is the full ramp plus 10 ns.

| quantity | measured as |
|---|---|
| delay | input at 50 % to output at 50 % of vdd |
| slew | output between 20 and 80 % of vdd |
| internal energy | supply charge over the window times vdd, less the leakage over the window, less C vdd^2 of the load on an output rise |
| pin capacitance | charge from the input source over the window, over vdd; the mean over every point and side state |
| leakage | the power from the supply and from the high inputs' source, in every input state, after 1 ns from the operating point |

The index points are the kit's own (TIMING_DELAY_7x7ds1 of the sg13g2_stdcell Liberty): slews of 0.0186
to 2.5074 ns and loads of 0.001 to 0.3 pF. Units are those of the kit's Liberty (ns, pF, pW, and pJ for
internal energy).

The energy of an edge follows the supplies, so some falling-output entries of the inverter are slightly
negative. The input's rise pushes charge through the PMOS gate into VDD, and the supply gives it back on
the next edge. The sum of the two edges is the cell's own energy for a cycle, which is what signoff's arcs
check compares.

The transient step is capped at a fiftieth of the input slew, between 1 and 10 ps. The measures read
between time points, and a probe of the extracted invgr_1 at tt on the fastest row (0.0186 ns) showed a
10 ps cap reading the output slews at 1 fF 10 to 13 % high against a 0.5 ps cap, while 1 ps came within
0.2 %. On the slowest row the 10 ps and 1 ps caps agreed within 0.1 %.

A run stops the cell, naming its deck, when ngspice reports an error, when a measure is missing, printed
twice or not a number, when a slew is not above zero, and when an output is more than 2 % of vdd from its
rail at the end of its window.

## Runs and time

Every run of a cell and a corner is counted before it starts, and a progress line names each one. One
Make rule builds one cell at one corner (build/lib/CELL/CORNER.lib), so a cut `make lib` goes on from the
cells it has not done. `inlaycell views` then merges each corner into one library.

| cell | runs a corner |
|---|---|
| invgr_1 | 8 (7 rows, leakage) |
| a21oigr_1 | 36 (5 arc states of 7 rows, leakage) |
| tapgr, fillgr_1 | none (area only) |

In the characterisation issue's CI run at addcdb5, held to two cores, the four gates took 261 s at tt and
ss, and signoff's arcs check passed all 82 of their items in 100 s.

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
