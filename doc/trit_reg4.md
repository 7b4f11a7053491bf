# trit_reg4: four trits in trsd_1

trit_reg4 stores four trits, one in each trsd_1. While we is high, each latch is written from its trit
(t1, t0) in the latch's own code, and when we falls it holds the value. It is built from the library's first
five cells only, and it is the block in which signoff's routed check judges them.

| port | direction | meaning |
|---|---|---|
| we | input | write enable, active high |
| t1[3:0], t0[3:0] | input | the trits to write: 01 = 0, 11 = 1, 10 = 2 |
| q1[3:0], q0[3:0] | output | the stored trits, in the same code |

Each trit has R = a21oigr_1(A1 = A2 = !we, B1 = !t0) = we & t0 and S likewise from t1, with the inversions
by invgr_1 and one invgr_1 for !we shared by all eight gates. R and S of one trit therefore fall through the
same two stages when we falls. A trit of 1 holds R = S = 1 while we is high, and its release then lands the
latch in the middle state, as long as R and S fall within the latch's release window.

## Placement and routing

`make block` runs OpenROAD-flow-scripts on a platform folder that it makes in build/platform/inlaycell from
block/platform and the views that `make lib` writes in build/. The netlist (block/trit_reg4.v) is
structural and is taken in as it is, because Yosys's ABC refuses a library of two cell functions
(inverter and AOI21; "Library with only 2 cell classes cannot be used"). With trsd_1 in the Liberty, ABC
stops even earlier, on its function IQ1.

| setting | value |
|---|---|
| site | ring12 (0.48 x 5.04 um) |
| tracks, Metal1 to Metal5 | x offset 0.24, pitch 0.48; y offset 0, pitch 0.42 um |
| die, core | 67.20 x 30.24 um, 57.60 x 20.16 um (four rows) |
| taps | tapgr by tapcell, 25 um apart, no endcap |
| power | Metal1 followpins 0.30 um wide (the cells' rails), fed from a Metal4 and Metal5 ring |
| pins | Metal2 and Metal3 |
| routing | Metal2 to Metal5 |
| filler | fillgr_1 |

The library has no buffer and no tie cell yet, so port buffering, tie fan-out repair and timing-driven
placement are off. The resizer's repair_design and repair_timing stop on RSZ-0022 and CTS on RSZ-0110
without a buffer, in floorplan, resize, CTS and global route alike. A platform hook skips them while the
Liberty holds no buffer, and skips CTS while the SDC's one clock is virtual. Each skip prints a warning, and
the skips stand on signoff/pending as `brief:tool:block-repair`.

The plan fed the rails through Metal4 straps over the core. A strap's via stack then landed on trsd_1's own
Metal2 wire beside its VSS rail (x 10.70 to 17.62 um in the cell) in one latch. The detailed router and the
kit's DRC saw no fault, but LVS failed. The rails are fed from a ring outside the core instead. A larger
block will need straps over the core, so the cell's wire or the straps must move
(`brief:case:trsd_1-metal2-under-straps`).

Results of `make block` on the tree of this issue:

| figure | value |
|---|---|
| cells | 21 of the netlist (4 trsd_1, 8 a21oigr_1, 9 invgr_1), 6 tapgr, 202 fillgr_1 |
| cell area, utilisation | 673 um2, 58 % of the core |
| die area | 2032 um2 |
| violations after detailed routing | 0 |
| signoff's routed check | every row cell used as now drawn, LVS 146 devices matched, the kit's DRC clean |
| time | 44 to 49 s for placement and routing on two cores, 6 s for extraction, bench and STA on six |

## Release skew

The block's SDC (block/trit_reg4.sdc) bounds each latch's release with two set_data_check constraints
between the falling edges of R and S, one in each order, at 680 ps. That is the least window that char
measured over tt and ss, the three states written before R=S=1 and either input last, at tt after OP1
with R last, and the same value is the Verilog model's WINDOW. A virtual clock times the inputs so that
arrivals reach R and S, and the outputs have no required time, because they hold a stored value.

block/release_skew.tcl reads the routed netlist and the flow's SPEF in OpenSTA, holds t1 and t0 at 1 so
that every path to R and S starts at we, and takes each latch's skew as the window less the worst slack of
its two data checks. That is the later input's latest fall against the other's earliest. Run: `make block`
(build/block/release_skew.txt).

| latch | tt (ps) | ss (ps) |
|---|---|---|
| latch_0 | 4.3 | 11.3 |
| latch_1 | 10.8 | 21.4 |
| latch_2 | 12.9 | 24.2 |
| latch_3 | 3.8 | 10.4 |
| window | 680 | 680 |

The worst skew is 24 ps at ss, 4 % of the window, in `make block` on the tree of the release-history
issue.

tests/test_block.py sets OpenSTA beside ngspice at tt, on the unrouted block built from the extracted cells
(trit 0 holding 1, we falling with a 0.3294 ns slew). From we's fall to latch_0's R and S falls, OpenSTA's
latest arrivals are 395.0 and 394.8 ps and ngspice gives 365.0 and 364.7 ps, so R and S fall 0.3 ps apart
in ngspice against OpenSTA's bound of 3.2 ps on the same netlist. The test holds each arrival within 15 %
and the simulated skew under OpenSTA's.

## Bench

`inlaycell bench` runs the routed block's flat extraction (Magic, wiring capacitance to the substrate and
between nets, build/block/trit_reg4.spice) at tt and ss. Each run writes one pattern of trits with a 10 ns
we pulse, then the pattern under test, moves t1 and t0 on 5 ns after we falls, and reads q1 and q0 1 us
after the fall. A trit holds when both outputs lie at the truth rows' levels (0.1 and 0.9 of vdd). Three
patterns, (0, 1, 2, 0), (1, 2, 0, 1) and (2, 0, 1, 2) for trits 0 to 3, give every trit every value, each
written over a different one. Run: `make block` (build/block/bench.md).

| corner | writes held | q at 0 (Q1, Q0) | q at 1 | q at 2 |
|---|---|---|---|---|
| tt | 12 of 12 | 0.000, 1.200 V | 1.193, 1.193 V | 1.200, 0.000 V |
| ss | 12 of 12 | 0.001, 1.080 V | 1.074, 1.074 V | 1.080, 0.001 V |

tests/test_block.py runs one pattern on the block built from the extracted cells without routing, and
writes every value into the Verilog models with Icarus Verilog.

## Limits

- trsd_1's outputs fall in 2.7 ns at tt and 5.3 ns at ss (20 to 80 %) even at 1 fF, past the library's
  max_transition of 2.5074 ns, so a cell that Q drives lies off its tables. The block's outputs are ports.
  bufgr_2 on the outputs will close this (`brief:case:latch-output-slew`).
- Magic marks 57 nets of the extraction that touch no device as floating. Their capacitors are kept, and
  the marks are removed so that ngspice reads the file.
- The density rules want metal fill, which the flow does not add. signoff's routed check does not run
  them, and a tape-out would.
