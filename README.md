# inlaycell

inlaycell turns a transistor netlist into an IHP SG13G2 cell layout that passes the kit's DRC and LVS,
drawing every dimension from rule values read out of the kit's own DRC sources. Its first library is
guard-ringed. Every cell has a ptap ring around its NMOS and an ntap ring around its PMOS, on a 5.04 um
template of twelve 0.42 um Metal1 tracks and 0.48 um sites (ring12). At its centre will be the tristable RS
latch of Design of CMOS Ternary Latches (Shou, Kalantari, Green).

Five cells are drawn so far: `invgr_1` (an inverter sized as the kit's sg13g2_inv_1), `a21oigr_1`
(Y = !(A1 & A2 | B1), sized as sg13g2_a21oi_1), `tapgr` (a tie cell strapped to both rails), `fillgr_1`
(a one-site fill) and the latch `trsd_1` (47 sites, 22.56 x 5.04 um), whose sizing study is
doc/trsd_1-sizing.md. The latch meets every [[spec]] row of both signoff configurations on its extracted
netlist, the middle state's hold rows in 30 mismatch samples at tt too, but not every one of 300 samples at
ss, 1.08 V, -40 C, and at 1.32 V and 125 C some samples lose OP1 or OP5, on ss and on fs. All five cells
have Liberty at tt and ss, Verilog, CDL and a datasheet each (doc/datasheets), and doc/characterisation.md
says how their tables are made. The latch's Liberty holds a statetable and min_pulse_width on R and S, and
its Verilog model keeps the middle state when R and S fall within the release window that char measures.
Every other cell and figure of the library stands on `signoff/pending`.

A cell with devices is placed and routed. The placer splits the devices into an NMOS and a PMOS row and
each row into diffusion-sharing chains (Euler trails of its source/drain graph). It then tries chain orders,
flips, other Euler trails of each chain and row offsets so that an input's NMOS and PMOS gates line up, up
to 10^5 placements, and improves greedily from there on a larger cell. synth refuses a device narrower than
Cnt.a + 2 Cnt.c (0.30 um), because straight Activ cannot contact its source and drain.

The router joins each net over a grid of Metal1 and Metal2 nodes, Metal1 preferred horizontal and Metal2
vertical, and negotiates congestion in the manner of PathFinder (McMurchie and Ebeling, 1995). Each routed
wire, via and pin keepout claims the nodes where a least-width wire of another net would come closer than
the space the layer's rules ask beside it. In each pass every net is routed again, in left-edge order, and
another net's claim costs more with each pass and with each earlier pass in which that node was in conflict.
Drawn shapes and the cell's bounds are never crossed. Once no claims conflict, every Metal1, Metal2 and Via1
spacing rule is checked on the whole result, and a clash sends the router round again. Passes are capped at
30, and a cell that does not settle is tried up to four sites wider, with the added width spread between its
chains. If none settles, synth stops, names the nets still in conflict and removes the cell's old outputs.

Every signal pin gets a Metal1 landing for a Via1 on a Metal2 track (x = 0.24 + 0.48k), with room kept
clear for the block's least Metal2 there, and its antenna areas in the LEF. Cells of 12 sites or more get
pairs of tie Cont along both rings' inner strips, so that no tie Activ lies more than 5.5 um from a Cont
(LU.d and LU.d1 allow 6.0). build/synth/NAME.json records the placement count, whether the cap was reached,
the routing passes and the nets in conflict after each pass.

## Set up and run

Needs Python 3.11 or later, make, patch, flock, `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`,
and `signoff`, KLayout, Magic, netgen, ngspice, Icarus Verilog, OpenROAD, OpenSTA and Yosys on PATH, with
`FLOW_HOME` pointing at OpenROAD-flow-scripts' flow folder. There are two commands, and they can run at
once on one clone, as CI runs them:

    mkdir -p build && make all > build/lib.log 2>&1 &   # the main job, in the background; tail -f build/lib.log
    make test                                          # the tests (pytest)

Both begin with one install (`pip install -e '.[test]'`), which runs under a lock and leaves
build/install.stamp, so the second finds it done. Both need some of the same cells drawn and extracted.
Each cell is made by a make of its own under a second lock, and a command that waited there finds the cell
up to date, so no file or signoff run folder is written by both.

`make lib` regenerates the kit's rules under build/ and compares them with the committed fixture, draws
every cell (build/gds, build/lef), extracts each through signoff (build/extracted), characterises every
cell at tt and ss (build/lib/CELL/CORNER.lib, one Make rule a cell and a corner, so a cut run resumes), merges
the Liberty of each corner, writes Verilog and CDL, and writes the datasheets (build/datasheets). In the
CI run at 9d1b2a3, on a clean clone held to two cores with `make test` beside it, `make all` took 1489 s and
`make test` 561 s, most of it the latch's 969 runs a corner and a21oigr_1's settled energy windows.
`make all` runs `make lib` and then `make block`, which places and routes the block trit_reg4 with
OpenROAD-flow-scripts ($FLOW_HOME), extracts it with Magic, writes and reads back every trit at tt and ss
(build/block/bench.md) and reports each latch's release skew in OpenSTA (build/block/release_skew.txt);
doc/trit_reg4.md describes it. `make test` first draws and extracts trsd_1, invgr_1 and a21oigr_1, or
finds them made by `make all`, because tests/test_latch.py holds char's pulse, window and static current
against the benches on the extracted latch, and tests/test_block.py runs the block built from the
extracted cells.

Other targets are `make gds CELLS="invgr_1"` (draws only, and never rereads the kit's rules, extracts or
characterises), `make rules`, `make extract`, `make char`, `make views` (copies build/lef, the merged
Liberty, the CDL, build/verilog and build/datasheets into the committed lef/, lib/, verilog/ and
doc/datasheets/), `make openloop` and `make signoff`.

## Characterisation

`inlaycell char cells/a21oigr_1.cir --corner tt` characterises one cell on the netlist that
`signoff extract` writes for it, which is the netlist that signoff's arcs check simulates again. It reads
the cell's function from the schematic at switch level, runs one ngspice deck a table row (an input slew)
with one instance a load, and writes build/lib/a21oigr_1/tt.lib. The tables are 7 x 7 at the kit's own
index points, in the kit's units and thresholds. `inlaycell views` merges the cells of each corner into
build/lib/inlaycell_tt_1p20V_25C.lib and build/lib/inlaycell_ss_1p08V_125C.lib, and writes
build/verilog/NAME.v (delays from the tt Liberty at 0.3294 ns and 0.0648 pF) and build/lib/inlaycell.cdl.
`inlaycell datasheet` writes one page a cell, with the kit's cell of the same function beside it.

char takes a cell with the ports R, S, Q1 and Q0 and one cross-coupled pair as the ternary latch. It
settles each state from `.ic` levels, runs one deck a state change and table point, and searches the
shortest pulse of each state change and the release window of each order after a write of OP1, OP5 and
OP3. It writes the statetable, the arcs with their `when`, min_pulse_width on R and S, and
build/lib/trsd_1/CORNER.json with the pulses, windows and static power, which the Verilog model and the
datasheet read. The model's window is the least over corners, written states and orders. At tt and ss
that is 969 runs a corner. The latch's Liberty holds no internal_power yet.

## The latch and its study

`inlaycell openloop cells/trsd_1.cir --corner tt,ss` finds the latch's cross-coupled pair in the netlist,
breaks the loop at one side, sweeps that side's gates from 0 to vdd and reports the crossings of Vout - Vin,
the two peaks of the loop gain T, the valley between them and the middle state's margin. The margin is the
distance in volts from the middle crossing to the nearer of its two unstable neighbours, and there is none
without five crossings. The noise margins are the depths of the shallower lobe of Vout - Vin beside the
middle state and beside OP1 and OP5, the DC error in the loop that would remove a state.
`--vdd 1.08,1.2,1.32` and `--temp -40,25,125` put every corner at each combination of supply and
temperature, and `--config signoff/NAME.toml` takes the corners from a signoff configuration and the files
it includes, with the grid given by the `at` of its openloop rows. Every point gets a line of the printed table and of
build/openloop/trsd_1/points.csv, and each nominal corner gets a plot there. The command exits 0 only if
every point, and any nominal corner off the grid, holds at scale 1.

It then scales the diode loads' width and reports the window over which the four conditions hold, at each
nominal corner, at all of them together and over the whole grid. The scales are walked outwards from 1 and
each side stops at the first scale that fails, because the window is the run around 1. This gives the full
grid's window with far fewer runs. Under signoff (`--signoff`) it sweeps the one point that signoff sets, on
one worker, and `--no-window` leaves the scales out. It reads build/extracted/trsd_1.spice once the latch
is drawn, and the schematic until then or with `--schematic`, and says which it used.

The benches under benches/ (truth, hold, skew, static, toggle, pulse) are plain ngspice decks that signoff
runs. The skew bench releases R=S=1 with one input late by a number of 5 ps steps, in either order, and
reads the g nodes 200 ns later. A release lands only if both nodes have met at the middle by then. Near
the edge of the window the latch lingers with its nodes at the two unstable crossings for 100 ns or more,
which a band alone would read as the middle. The bench visits every tenth step up to the first miss and
then halves the last stride, so it finds the edge to one step in 21 to 31 runs an order instead of one run
a step. tests/test_benches.py runs the decks on behavioural stand-ins for the latch.
While designing, `signoff sim signoff/inlaycell.toml truth --schematic --corner ss` runs one of them.
Every ngspice run of the tool itself goes through src/inlaycell/spice.py, which writes a .spiceinit with
the kit's OSDI models into each run folder and runs ngspice with HOME unset, one thread a run.

## Sign-off

The project needs the `signoff` command on PATH. It is the project's sign-off, and the project writes none
of the checks that it makes. `make signoff` runs `signoff run signoff/inlaycell.toml`, the library at the
locked tt and ss corners, and then `signoff run signoff/trsd_1-pvt.toml`, the latch's study over five
process corners at 1.08, 1.2 and 1.32 V and -40, 25 and 125 C. The study lists every cell of trit_reg4, so
that it can judge the routed block and the merged Liberty too, and its rows name the latch alone. The second
has a name of its own, so its pending rows never stand for an item of the first. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`,
which CI prints.

## Layout of the tree

    cells/NAME.cir          the schematics, one .subckt a file
    benches/NAME.sp         the latch's testbenches, run by signoff
    block/                  trit_reg4: its netlist and SDC, the ORFS design and platform settings, the Magic
                            extraction and the OpenSTA release-skew script
    templates/ring12.toml   the one table of the template's fixed numbers, checked against the rules on load
    src/inlaycell/          rules, template, netlist, place, route, draw/ (rings, rows), synth, write/ (GDS, LEF,
                            Liberty, Verilog, CDL), spice (the ngspice runner), openloop, char/, liberty (reader),
                            views, datasheet, block (the block's bench)
    lef/                    committed LEF views (generated by synth, copied by make views)
    lib/ verilog/           committed Liberty, CDL and Verilog (generated by char and views, copied by make views)
    doc/datasheets/         one page a cell (generated by inlaycell datasheet, copied by make views)
    signoff/                the two sign-off configurations, the benches they share, the locked limits,
                            the pending list
    doc/design_review.rst   the design review's findings, each with its severity, fix and test or run
    doc/                    the other documents, among them the latch's sizing study
    tests/                  pytest cases; tests/faults/ holds the planted faults that signoff applies
    tests/cases/            test inputs written here, among them rules.json (generated; CI regenerates it)
    tests/fixtures/         excerpts of the kit's own files, with the kit file and lines each came from
