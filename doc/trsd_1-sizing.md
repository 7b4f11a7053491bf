# trsd_1 sizing

trsd_1 is the ternary RS latch of Fig. 6(d) in Design of CMOS Ternary Latches (Section III), built from
1.2 V sg13_lv devices. Two sides are cross-coupled. Each side is a stack from VDD of a PMOS, a
diode-connected PMOS, the side's node (g1 or g0), a diode-connected NMOS and an NMOS to VSS, and each node
drives both gates of the other side. S pulls g1 low and R pulls g0 low, each through an NMOS. Q1 and Q0 are
g1 and g0 read through inverters whose switching point lies above the middle level, so that the three
stable points read as Table II asks (Section IV).

| R | S | state | g1, g0 | Q1 Q0 |
|---|---|---|---|---|
| 1 | 0 | OP1 | high, low | 0 1 |
| 0 | 1 | OP5 | low, high | 1 0 |
| 1 | 1, released together | OP3 | both near vdd/2 | 1 1 |
| 0 | 0 | holds | | |

The latch must hold all three states wherever it may be used, not only at the two locked corners. We
therefore size it over a grid of 45 points: the five process corners tt, ss, ff, sf and fs, each at 1.08,
1.2 and 1.32 V and at -40, 25 and 125 C. signoff/trsd_1-pvt.toml holds that grid, and the locked tt
(1.2 V, 25 C) and ss (1.08 V, 125 C, res_wcs) corners stay in signoff/inlaycell.toml.

The sizing was found on the schematic, cells/trsd_1.cir. synth draws it in 47 sites (22.56 x 5.04 um), and
both configurations judge the netlist that `signoff extract` writes from the layout. That netlist carries
each device's drawn source and drain areas and the wiring's capacitance, but no wire resistance. The
section "The drawn latch" sets its figures beside the schematic's. Every other figure is on the schematic
unless it says otherwise. The runs were made on 2026-12-20 with signoff 1.6c and ngspice 45. "The old
sizing" is the one of an earlier revision of this note, which held its three states at only 28 of the 45
points.

## Sizes

| devices | role | W / L (um), old | W / L (um), new |
|---|---|---|---|
| XP1, XP0 | cross-coupled PMOS | 1.0 / 0.13 | 0.49 / 1.25 |
| XL1PA, XL1PB, XL0PA, XL0PB | diode-connected PMOS loads, two in parallel a side | 0.72 / 0.5, one a side | 1.26 / 0.13 |
| XL1N, XL0N | diode-connected NMOS loads | 0.36 / 2.0 | 0.30 / 3.08 |
| XN1A, XN1B, XN0A, XN0B | cross-coupled NMOS, two in parallel a side | 0.8 / 0.13, one a side | 0.66 / 0.28 |
| XS, XR | S and R pull-downs | 0.5 / 0.13 | 0.5 / 0.13 |
| XQ1PA, XQ1PB, XQ0PA, XQ0PB | read-out inverter PMOS, two in parallel an output | 1.2 / 0.13, one an output | 1.2 / 0.26 |
| XQ1N, XQ0N | read-out inverter NMOS | 0.15 / 2.0 | 0.30 / 4.0 |

Every device is one finger that fits the template's bands (at most 0.86 um for NMOS and 1.26 um for PMOS),
and none is narrower than Cnt.a + 2 Cnt.c (0.30 um), so straight Activ can contact every source and drain
(DR27). Devices in parallel are separate cards, since synth draws one finger a device; LVS merges them. The
PMOS loads sit at the band and the NMOS loads at the least contacted width.

## How the sizing was found

The old sizing failed in two ways. Hot, the latch kept only its middle state (one crossing at 125 C on
tt, ff and sf, and on fs above 1.08 V). Cold and at low supply, it lost the middle state (three
crossings).

We searched the eight loop sizes (the widths and lengths of the two pairs and the two loads), stepping one
size at a time by a shrinking factor, with the open loop at the 45 points as the only measure. A first
search, with one device in each place, maximised the least distance between neighbouring crossings. It
held all 45 points with a middle margin of 59 mV (0.87 / 0.84 um PMOS, 0.86 / 0.18 um NMOS, 1.26 / 0.13 um
and 0.30 / 4.0 um loads), but 30 mismatch samples showed it weak (see Mismatch below). The second search
put two devices in parallel where the first had hit the band (the PMOS loads and the cross-coupled NMOS),
doubled their lengths, and searched again by the same measure and then by the least noise margin (defined
below). The table applies its result to the old sizing one change at a time. Run: `inlaycell openloop CELL.cir --config
signoff/trsd_1-pvt.toml --no-window` on a copy of the old schematic after each change.

| change | points that hold | failing points | least middle margin |
|---|---|---|---|
| none (old sizing) | 28 of 45 | 11 with one crossing (125 C), 6 with three (-40 and 25 C) | 50 mV (of those that hold) |
| read-out 0.30 / 4.0 NMOS, 2 x 1.2 / 0.26 PMOS | 28 of 45 | the same, since the read-out does not load the loop in DC | 50 mV |
| cross-coupled PMOS 0.49 / 1.25 | 20 of 45 | 25 with three, at every temperature | 37 mV |
| cross-coupled NMOS 2 x 0.66 / 0.28 | 29 of 45 | 16 with one (125 C, and ff at 25 C) | 39 mV |
| PMOS loads 2 x 1.26 / 0.13 | 45 of 45 | none | 33 mV |
| NMOS loads 0.30 / 3.08 (the new sizing) | 45 of 45 | none | 67 mV |

The long, weak cross-coupled PMOS is the kind of change that the design review's second simulation pointed
to (longer-channel loop devices). On its own it trades the hot failures for cold ones. The stronger NMOS
pair trades them back, the strong PMOS loads clear both, and the long NMOS loads double the margin at the
cold, slow, low-supply point where it is least.

## Open loop over the grid

Run: `make openloop`, whose second line is `inlaycell openloop cells/trsd_1.cir --config
signoff/trsd_1-pvt.toml -o build/openloop-pvt`. The loop is broken at side 0 (the gates of XP0, XN0A and
XN0B on a swept source), R and S are held at 0, and g1 is read back in a DC sweep of 600 steps. A replica of
each moved gate stays on g1, its drain tied to its source, because the gate current of the long PMOS would
otherwise shift the low node. Without the replica, OP1's crossing at tt lay 8 mV below the closed latch's
operating point on the first search's sizing (tests/test_openloop.py compares the three stable crossings
with an .op of the closed latch to within 5 mV). The table of every point is
build/openloop-pvt/trsd_1/points.csv. `make openloop` reads the extracted netlist once the latch is drawn,
and `--schematic` the schematic. The margins below are the same to the mV on both (runs of the extraction
issue).

Two margins are read at each point. The middle margin is the distance from the middle crossing to the
nearer of its two unstable neighbours. The noise margin of a state is the depth of the shallower lobe of
Vout - Vin beside it, the DC error in the loop that would remove the state. Every point has five
crossings, both T peaks above unity and a valley below it. The middle margin, in mV:

| process | 1.08 V -40 C | 1.08 V 25 C | 1.08 V 125 C | 1.2 V -40 C | 1.2 V 25 C | 1.2 V 125 C | 1.32 V -40 C | 1.32 V 25 C | 1.32 V 125 C |
|---|---|---|---|---|---|---|---|---|---|
| tt | 107 | 154 | 233 | 163 | 212 | 291 | 223 | 274 | 352 |
| ss | 67 | 114 | 197 | 122 | 172 | 257 | 183 | 234 | 319 |
| ff | 156 | 205 | 281 | 215 | 266 | 340 | 276 | 328 | 401 |
| sf | 103 | 145 | 220 | 158 | 202 | 277 | 218 | 262 | 336 |
| fs | 116 | 169 | 254 | 174 | 230 | 315 | 236 | 294 | 378 |

The least middle margin is 67 mV, at ss, 1.08 V, -40 C. The least noise margins are 19.0 mV for the middle
state, at the same point, and 18.3 mV for OP1 and OP5, at fs, 1.32 V, 125 C. The first search's sizing had
12 mV and 1.1 mV at those points.

| corner (nominal point) | crossings (V) | T peaks | T valley |
|---|---|---|---|
| tt (1.2 V, 25 C) | 0.048, 0.328, 0.545, 0.757, 1.069 | 2.534, 2.537 | 0.486 |
| ss (1.08 V, 125 C) | 0.054, 0.278, 0.496, 0.693, 0.943 | 2.077, 2.061 | 0.573 |

The crossings come from points.csv, and the peaks and valley from signoff's spec check (run: `signoff run
signoff/inlaycell.toml`), which reads the same sweep.

The window is the run of load-width scales around 1, on a grid of ten steps to an octave, where all four
open-loop conditions hold. The least scale is where the NMOS loads reach Act.a (0.15 um), which is 0.5 for
the new sizing, and the greatest is 4.

| where | window of scale | ratio |
|---|---|---|
| tt, ff, sf and fs, each alone | 0.500 (least width) to 4.000 (grid edge) | at least 8.0 |
| ss alone | 0.707 to 3.482 | 4.92 |
| the five corners together | 0.707 to 3.482 | 4.92 |
| all 45 points together | 0.812 to 1.625 | 2.00 |

The locked target of 1.5 holds at every corner, and over the whole grid too, with scale 1 inside the
window.

## Read-out inverters

The middle level is 0.454 of vdd at tt and 0.460 at ss (hold bench, after OP3). The inverters' switching
point must lie above it and below the level that the high node reaches. Two 1.2 / 0.26 um PMOS in parallel
against a 0.30 / 4.0 um NMOS have the old read-out's W/L, on four times the PMOS gate area, and switch a
little higher. Run: a DC sweep of the inverter alone through spice.py at tt and ss.

| read-out | corner | output at half vdd for an input of | output above 0.9 vdd up to |
|---|---|---|---|
| 1.2 / 0.13 PMOS, 0.15 / 2.0 NMOS (old) | tt | 0.728 V | 0.699 V |
| 2 x 1.2 / 0.26 PMOS, 0.30 / 4.0 NMOS (new) | tt | 0.746 V | 0.733 V |
| 1.2 / 0.13 PMOS, 0.15 / 2.0 NMOS (old) | ss | 0.657 V | 0.632 V |
| 2 x 1.2 / 0.26 PMOS, 0.30 / 4.0 NMOS (new) | ss | 0.688 V | 0.676 V |

The middle level therefore lies 188 mV below the 0.9 vdd edge at tt (0.545 V) and 180 mV at ss (0.496 V).
The weak NMOS makes Q fall slowly into a load. The cell has no output buffer, so a block should drive
little from Q1 and Q0, or buffer them.

## Benches at tt and ss

Runs: `signoff sim signoff/inlaycell.toml truth hold skew static toggle pulse --schematic --corner tt` and
`--corner ss`, with the benches of the extraction issue. The old sizing's figures come from an earlier
revision of this note, with the benches of that time, whose skew and pulse benches read a latch still
lingering between its unstable crossings as landed (see "Skew bench" below). Every input edge is a 30 ps
ramp. Levels are fractions of vdd.

| figure | new, tt | new, ss | old, tt | old, ss | locked row |
|---|---|---|---|---|---|
| truth, worst low output | 0.0007 | 0.0029 | 0.0011 | 0.0016 | at most 0.1 |
| truth, worst high output | 1.0000 | 1.0000 | 1.0000 | 1.0000 | at least 0.9 |
| hold, Q1 Q0 after OP1 and OP5, worst low | 0.0001 | 0.0006 | 0.0003 | 0.0003 | at most 0.1 |
| hold, Q1 Q0 after OP3 | 0.9944 | 0.9949 | 0.9887 | 0.9886 | at least 0.9 |
| hold, g nodes after OP3 | 0.454 | 0.460 | 0.490 | 0.497 | low at least 0.2, high at most 0.8 |
| skew window (ps), either input last | 670 | 1010 | 685 | 765 | at least 25 |
| shortest R pulse that writes OP1 from OP5 (ps) | 1195 | 1795 | 766 | 903 | none |
| static current at OP1 and OP5 (uA) | 0.0020 | 0.0185 | 0.0091 | 0.0050 | none |
| static current at OP3 (uA) | 6.31 | 3.11 | 10.0 | 4.75 | none |
| toggle, highest write rate (MHz) | 156 | 100 | 500 | 250 | none |

The pulse bench holds OP5, raises R for a width, and reads Q1 and Q0 200 ns after R falls, against the
truth rows' levels (Q1 at most 0.1 and Q0 at least 0.9 of vdd). It bisects the width twelve times between
30 ps and 20 ns, so the figure is at most 5 ps above the shortest pulse that writes, and it prints no
figure where even 20 ns does not write. A pulse a few ps too short does not leave the latch in OP5. It
lingers between its unstable crossings for up to 100 ns and then settles in OP3, so Q1 and Q0 both read 1.

## Over the grid

signoff/trsd_1-pvt.toml holds the open-loop figures (crossings, both peaks, valley, and the margins as
stretch rows) and the hold figures at all 45 points, and the skew window at 1.08 V and -40 C on each
corner. Run: `signoff run signoff/trsd_1-pvt.toml` on the
extracted latch, in the extraction issue. Every figure of the table is the same on the schematic (the run
of the sizing issue) to the digits shown, except the T peak above the middle crossing, which is 2.061 there.

| figure over the 45 points | worst | where |
|---|---|---|
| crossings | 5 at every point | |
| T peak below the middle crossing | 2.077 | ss, 1.08 V, 125 C |
| T peak above the middle crossing | 2.060 | ss, 1.08 V, 125 C |
| T valley | 0.589 | sf, 1.08 V, 25 C |
| middle margin (stretch row) | 66.9 mV | ss, 1.08 V, -40 C |
| middle noise margin (stretch row) | 19.0 mV | ss, 1.08 V, -40 C |
| outer noise margin (stretch row) | 18.3 mV | fs, 1.32 V, 125 C |
| hold, Q1 or Q0 that should be low after OP1 or OP5 | 0.0026 | fs, 1.08 V, 125 C |
| hold, Q1 or Q0 that should be high after OP1 or OP5 | 0.99998 | ff, 1.08 V, 125 C |
| hold, Q1 and Q0 after OP3 | 0.9936 | ff, 1.32 V, -40 C |
| hold, the lower g node after OP3 | 0.419 | fs, 1.08 V, -40 C |
| hold, the higher g node after OP3 | 0.500 | sf, 1.32 V, 125 C |

The same run judges the locked rows at each of the five corners at its own supply and temperature (ff at
1.32 V and -40 C, sf and fs at 1.2 V and 25 C, tt and ss as locked). All pass on the extracted latch. The
skew window is 800 ps at tt, 905 ps at ff, 665 ps at sf, 1045 ps at fs and 1255 ps at ss, and the
load-width window ratio is at least 4.92 at every corner.

The skew window follows the middle margin. It is least cold and at low supply, and it reaches the bench's
limit of 2000 ps at 125 C on ff and fs. Run: `signoff sim signoff/trsd_1-pvt.toml skew --at
temp=-40,25,125 --at vdd=1.08,1.2,1.32` on the extracted latch, the lesser order at each point, in ps:

| process | 1.08 V -40 C | 1.08 V 25 C | 1.08 V 125 C | 1.2 V -40 C | 1.2 V 25 C | 1.2 V 125 C | 1.32 V -40 C | 1.32 V 25 C | 1.32 V 125 C |
|---|---|---|---|---|---|---|---|---|---|
| tt | 365 | 640 | 1525 | 495 | 800 | 1690 | 635 | 960 | 1835 |
| ss | 245 | 475 | 1255 | 370 | 620 | 1450 | 500 | 780 | 1630 |
| ff | 590 | 950 | 1985 | 755 | 1125 | 2000 | 905 | 1270 | 2000 |
| sf | 305 | 520 | 1210 | 425 | 665 | 1380 | 550 | 810 | 1525 |
| fs | 485 | 860 | 2000 | 640 | 1045 | 2000 | 800 | 1215 | 2000 |

The least is 245 ps at ss, 1.08 V, -40 C. The whole grid took 34 minutes of one thread, so
signoff/trsd_1-pvt.toml holds the row pvt_skew_window_cold at 1.08 V and -40 C on each corner only.

The shortest R pulse that writes OP1 from OP5 grows with temperature, as the middle margin does. Run:
`signoff sim signoff/trsd_1-pvt.toml pulse --at temp=-40,25,125 --at vdd=1.08,1.2,1.32`, on the extracted
latch. It is 805 ps at ss, 1.08 V, -40 C, 1483 ps at tt and 2292 ps at ss, and 3253 ps at its worst, fs,
1.32 V, 125 C.

## The drawn latch

The extracted netlist adds the capacitance of the wiring and of each drawn source and drain. The DC
figures therefore barely move, and the figures that depend on how fast a node charges grow by a fifth to a
quarter. Runs: `inlaycell openloop cells/trsd_1.cir --corner tt,ss`, on the extracted netlist and with
`--schematic`, and `--config signoff/trsd_1-pvt.toml` both ways for the grid; `signoff sim
signoff/inlaycell.toml truth hold skew static toggle pulse --corner tt` and `--corner ss`, with and without
`--schematic`; all on the tree of the extraction issue.

| figure | tt, schematic | tt, extracted | ss, schematic | ss, extracted |
|---|---|---|---|---|
| crossings (V) | 0.048, 0.328, 0.545, 0.757, 1.069 | 0.046, 0.328, 0.545, 0.757, 1.069 | 0.054, 0.278, 0.496, 0.693, 0.943 | 0.053, 0.278, 0.496, 0.694, 0.940 |
| T peaks | 2.534, 2.537 | 2.534, 2.537 | 2.077, 2.061 | 2.077, 2.060 |
| T valley | 0.486 | 0.486 | 0.573 | 0.573 |
| load-width window ratio | at least 8.0 | at least 8.0 | 4.92 | 4.92 |
| skew window (ps), either input last | 670 | 800 | 1010 | 1255 |
| static current at OP1 and OP5 (uA) | 0.0020 | 0.0021 | 0.0185 | 0.0185 |
| static current at OP3 (uA) | 6.31 | 6.31 | 3.11 | 3.11 |
| toggle, highest write rate (MHz) | 156 | 125 | 100 | 80 |
| shortest R pulse that writes OP1 from OP5 (ps) | 1195 | 1483 | 1795 | 2292 |

Two of these figures were checked by a second simulation on the extracted latch at tt. An .op of the
closed latch, started at each state with .nodeset, draws 6.309 uA at OP3 and 0.0022 uA at OP1, against
the static bench's 6.3095 and 0.0021 uA, the mean over the tenth microsecond of the hold. A transient of
single R pulses from OP5, read up to 1 us after R falls, writes OP1 at 1483 ps and leaves OP3 at 1478 ps,
where the pulse bench's bisection gives 1483 ps.

Over all 45 points of the grid, both netlists keep five crossings, and the least middle margin is 66.9 mV,
at ss, 1.08 V, -40 C. The load-width window over the whole grid is 0.812 to 1.625 (ratio 2.00) on the
schematic and 0.758 to 1.625 (ratio 2.14) extracted.

The outer crossings move by up to 3 mV, through the junctions of the drawn sources and drains. The slower
charging of g1 and g0 widens the skew window by 19 % at tt and 24 % at ss, because a given skew is a
smaller part of the released node's rise. It lengthens the shortest writing pulse by 24 and 28 % and the
toggle period by 25 %.
signoff's spec check passes every row of both configurations on the extracted latch (run: `signoff run` of
both, in the extraction issue), and the mismatch rows below too.

## Skew bench

The bench holds R=S=1, releases one input a number of 5 ps steps after the other, and reads g1 and g0
200 ns later. Near the edge of the window the latch does not fall straight into a state. Its nodes first
sit at the two unstable crossings and stay there for 100 ns or more before they leave for OP3, OP1 or
OP5. Probe on the extracted latch at tt, S last, read 200 ns after the release:

| skew (ps) | g1, g0 after 100 ns (V) | g1, g0 at the read (V) | after 1 us |
|---|---|---|---|
| 800 | 0.341, 0.741 | 0.543, 0.547 | OP3 |
| 805 | 0.318, 0.772 | 0.243, 0.870 | OP1 |
| 810 | 0.304, 0.792 | 0.225, 0.890 | OP1 |

The bench of the latch layout issue took a release as landed wherever both nodes lay between 0.2 and 0.8
of vdd, so it counted 805 ps (g1 at 0.202 of vdd) as the middle and gave 805 ps (run: `signoff sim
signoff/inlaycell.toml skew --corner tt`, before the change). A node lingering at an unstable crossing also
leaves its read-out near the switching point (g0 at 0.757 V against 0.746 V at tt). The bench now counts a
release as landed only where the two nodes also lie within 0.1 of vdd of each other at the read.

The read stays at 200 ns, and the maximum time step at 100 ps. A maximum step of 20 ps puts the edge
between 800 and 805 ps as 100 ps does, while 200 ps lets 805 ps land and 1 ns lets 820 ps land, since the
longer steps damp the departure from the unstable point.

The cost was one transient a step up to the first miss in each order, about 330 runs at tt and 400 at ss.
The bench now visits every tenth step up to the first miss and then halves the last stride to one step,
which took 21 runs an order at tt and 30 and 31 at ss. It also runs to 400 steps (2 ns), so ss gets a
figure where the old bench stopped at its limit of 1000 ps. The search assumes that landing stops once
and does not come back. A full sweep, with the stride set to one step, gave the same windows on the
extracted latch in both orders, 800 ps at tt and 1255 and 1265 ps at ss. It took 293 s and 488 s against
37 s and 48 s for the search (runs: `signoff sim signoff/inlaycell.toml skew --corner tt` and `--corner
ss`, both benches, on a machine shared with other runs). tests/test_benches.py keeps a band of misses
narrower than a stride inside the window as a listed miss.

## Mismatch

Run: `signoff sim signoff/trsd_1-pvt.toml hold --schematic --corner C --at temp=T --at vdd=V --samples 30`
at each point below, counting the samples in which any hold row fails. The first search's sizing was run with the same bench, corners and count of samples while it was cells/trsd_1.cir. Three of its points (fs at
1.32 V and 125 C, sf at 1.08 V and 125 C, ff at 1.32 V and 125 C) went through a copy of the configuration
under another name, and so with other seeds.

| point | first search's sizing | new sizing |
|---|---|---|
| tt, 1.2 V, 25 C | 0 of 30 | 0 of 30 |
| ss, 1.08 V, -40 C | 10 of 30 (6 lose the middle state, 4 read Q below 0.9 vdd) | 0 of 30 |
| ss, 1.08 V, 125 C | not run | 0 of 30 |
| fs, 1.08 V, -40 C | 0 of 30 | 0 of 30 |
| fs, 1.32 V, 125 C | 10 of 30 | 0 of 30 |
| sf, 1.08 V, 125 C | 0 of 30 | 0 of 30 |
| sf, 1.32 V, 125 C | not run | 0 of 30 |
| ff, 1.32 V, 125 C | 0 of 30 | 0 of 30 |

A 1 us hold does not show the loss of OP1 or OP5, which still reads as held 1 us after its write. At fs,
1.32 V, 125 C the new sizing loses OP1 or OP5 in some samples (failing).

The first search's sizing lost the middle state at the cold, slow, low-supply point, and OP1 or OP5 at
fs, 1.32 V, 125 C, where its noise margins were 12 mV and 1.1 mV. Its smallest gates, the cross-coupled
NMOS (0.155 um2) and the PMOS loads (0.164 um2), are the ones that the new sizing puts two of in parallel,
the NMOS longer as well. These 30-sample runs are a probe on the schematic.

signoff/inlaycell.toml holds the middle state's four hold rows again with `samples = 30`, at tt on the
extracted latch. In the signoff run of the extraction issue all 30 samples held: Q1 and Q0 at least 0.9927
of vdd after OP3, the lower g node at least 0.429 and the higher at most 0.477 of vdd. The same bench with
30 samples on the extracted latch (the run above without `--schematic`) failed no sample at any of the
eight points. Its worst figures there were a low Q of 0.0128 of vdd after OP5 at fs, 1.32 V, 125 C, a Q
of 0.9893 after OP3 and a higher g node of 0.551 of vdd, both at sf, 1.08 V, 125 C, and a lower g node of
0.402 at fs, 1.08 V, -40 C.

The broken loop was then run under 300 mismatch samples at the grid point where the middle noise margin
is least (ss, 1.08 V, -40 C) and at five more. Run: `signoff sim signoff/trsd_1-pvt.toml openloop_point
--corner C --at temp=T --at vdd=V --samples 300` on the extracted latch, counting the samples whose loop
does not cross five times. The lobes are the least over the samples that keep five crossings.

| point | samples with three crossings | least middle lobe | least outer lobe |
|---|---|---|---|
| ss, 1.08 V, -40 C | 1 of 300 (sample 144) | 2.0 mV | not read |
| tt, 1.08 V, -40 C | 0 of 300 | 12.0 mV | 25.9 mV |
| sf, 1.08 V, -40 C | 0 of 300 | 9.4 mV | 39.5 mV |
| fs, 1.08 V, -40 C | 0 of 300 | 17.4 mV | 8.1 mV |
| ff, 1.08 V, -40 C | 0 of 300 | 32.2 mV | 34.0 mV |
| ss, 1.32 V, 125 C | 4 of 300 (samples 17, 61, 75 and 86) | 68.7 mV | 1.1 mV |
| fs, 1.32 V, 125 C | 13 of 300, failing (5 lose OP1 and 8 lose OP5) | 90.2 mV | 0.15 mV |

Sample 144 at the cold point crosses at 0.12, 0.58 and 0.84 V, so it keeps OP1 and OP5 and loses the
middle state, which is the failure that the review found on the schematic. At ss, 1.32 V and 125 C the
four samples keep the middle state and lose an outer one instead. Samples 17 and 75 cross at 0.66, 0.93
and 1.17 V (OP1 gone), and samples 61 and 86 at 0.06, 0.27 and 0.60 V (OP5 gone). There the outer lobe,
not the middle one, is the thin one. The fs row comes from the same command on the tree of the documents
issue. Its 13 samples lose an outer state in the same way, and the four samples of ss are among them.

The cold run is the row `mismatch_cold_slow_crossings` of signoff/trsd_1-pvt.toml, which CI runs with the
same seeds. A second run of the probe gave sample 144 again. The row fails and stands on signoff/pending
until the mismatch study resizes the latch. Each point took 82 to 89 s on six cores.

The skew window under mismatch was probed the same way. Run: `signoff sim signoff/inlaycell.toml skew
--corner tt --samples 30` on the extracted latch. The least window of the 30 samples is 610 ps (R last;
650 ps with S last), against 800 ps without mismatch, and its standard deviation is 77 ps. The run took
19 minutes of one thread, so no row holds it.

## What the sizing gives up

- Write time. The shortest writing R pulse is 1195 ps at tt and 1795 ps at ss on the schematic, against
  766 and 903 ps, and 3.3 ns at the worst point of the grid on the extracted latch. The highest toggle rate falls from 500 to 156 MHz at tt and from
  250 to 100 MHz at ss.
- Area. The cell has 20 devices against 14. The NMOS row carries 2 x (3.08 + 2 x 0.28 + 4.0 + 0.13) =
  15.5 um of gate length against 2 x (2.0 + 0.13 + 2.0 + 0.13) = 8.5 um, and the PMOS row
  2 x (1.25 + 2 x 0.13 + 2 x 0.26) = 4.1 um against 2 x (0.13 + 0.5 + 0.13) = 1.5 um.
- Skew window. 670 ps at tt on the schematic against 685 ps, far above the 25 ps row.

Static current is not among the costs. It falls at OP3 (6.31 uA at tt against 10.0) and stays a few nA at
OP1 and OP5, up to 19 nA at ss.

## Against the paper

The paper's Fig. 6(d) latch (0.18 um CMOS, 1.8 V) drew 156 uA at OP3 (Table I), was measured at 700 MHz
and had a skew window under 40 ps (Table III). Those figures are context only. Our OP3 current is lower
because the devices and the supply are smaller. Our skew window is much wider, because the released node
rises slowly through its load, and the paper's figure includes its own input stage (Fig. 9).
