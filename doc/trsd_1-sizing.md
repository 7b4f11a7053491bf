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

All figures below are on the schematic, cells/trsd_1.cir, since the latch has no layout yet. The runs were
made on 2026-12-20 with signoff 1.6c and ngspice 45. "The old sizing" is the one of the previous
revision of this note, which held its three states at only 28 of the 45 points.

## Sizes

| devices | role | W / L (um), old | W / L (um), new |
|---|---|---|---|
| XP1, XP0 | cross-coupled PMOS | 1.0 / 0.13 | 0.87 / 0.84 |
| XL1P, XL0P | diode-connected PMOS loads | 0.72 / 0.5 | 1.26 / 0.13 |
| XL1N, XL0N | diode-connected NMOS loads | 0.36 / 2.0 | 0.30 / 4.0 |
| XN1, XN0 | cross-coupled NMOS | 0.8 / 0.13 | 0.86 / 0.18 |
| XS, XR | S and R pull-downs | 0.5 / 0.13 | 0.5 / 0.13 |
| XQ1P, XQ0P | read-out inverter PMOS | 1.2 / 0.13 | 1.2 / 0.13 |
| XQ1N, XQ0N | read-out inverter NMOS | 0.15 / 2.0 | 0.30 / 4.0 |

Every device is one finger that fits the template's bands (at most 0.86 um for NMOS and 1.26 um for PMOS),
and none is narrower than Cnt.a + 2 Cnt.c (0.30 um), so straight Activ can contact every source and drain
(DR27). The new sizing has three widths on a bound: the PMOS loads at the band, the cross-coupled NMOS at
the band, and the NMOS loads at the least contacted width. A wider design than this would need two fingers.

## How the sizing was found

The old sizing failed in two ways. Hot, the latch kept only its middle state (one crossing at 125 C on
tt, ff and sf, and on fs above 1.08 V). Cold and at low supply, it lost the middle state (three crossings). Hot, the stacks have
more headroom and more leakage, so the off device of each pair is not off enough to hold a rail state.
Cold, the diode loads take nearly all of the supply, the whole stack runs in weak inversion, and the gain
in the middle rises above unity.

We searched the eight loop sizes (the two pairs and the two loads), stepping one size at a time by a
shrinking factor, with the open loop at the 45 points as the only measure. The search maximised the least
distance between neighbouring crossings over the 45 points, the outer states' distances counted double.
It kept every width inside one finger, and lengths up to 2 um in the pairs, 4 um in the PMOS loads and
8 um in the NMOS loads. An earlier search that allowed two and three fingers a device ended at a smaller
least distance, in a much larger cell. The table
applies the changes to the old sizing one at a time. Run: `inlaycell openloop CELL.cir --config
signoff/trsd_1-pvt.toml` on a copy of the old schematic after each change. The margin is defined in the
next section.

| change | points that hold | failing points | least margin |
|---|---|---|---|
| none (old sizing) | 28 of 45 | 11 with one crossing (125 C), 6 with three (-40 and 25 C) | 50 mV (among those that hold) |
| read-out NMOS 0.30 / 4.0 | 28 of 45 | the same, since the read-out does not load the loop in DC | 50 mV |
| cross-coupled PMOS 0.87 / 0.84 | 30 of 45 | 15 with three (-40 and 25 C) | 66 mV |
| cross-coupled NMOS 0.86 / 0.18 | 36 of 45 | 8 with one (125 C), 1 with three | 41 mV |
| PMOS loads 1.26 / 0.13 | 44 of 45 | ss, 1.08 V, -40 C with three | 22 mV |
| NMOS loads 0.30 / 4.0 (the new sizing) | 45 of 45 | none | 59 mV |

The long cross-coupled PMOS is the kind of change that the design review's second simulation pointed to
(longer-channel loop devices). On its own it trades the hot failures for cold ones. The longer, wider NMOS
of the pair brings most of the cold points back and some hot failures with them, the strong PMOS loads
clear every hot failure, and the long NMOS loads clear the last cold one, at ss, 1.08 V, -40 C, which is
still the point of least margin.

## Open loop over the grid

Run: `make openloop`, whose second line is `inlaycell openloop cells/trsd_1.cir --config
signoff/trsd_1-pvt.toml -o build/openloop-pvt`. The loop is broken at side 0 (the gates of XP0 and XN0 on
a swept source), R and S are held at 0, and g1 is read back in a DC sweep of 600 steps. A replica of each
moved gate stays on g1, its drain tied to its source, because the gate current of the 0.84 um PMOS would
otherwise shift the low node. Without the replica, OP1's crossing at tt lay 8 mV below the closed latch's
operating point (tests/test_openloop.py, which compares the three stable crossings with an .op of the
closed latch to within 5 mV). The table of every point is build/openloop-pvt/trsd_1/points.csv.

The middle state's margin is the distance from the middle crossing to the nearer of its two unstable
neighbours, in mV, at each point. Every point has five crossings, both T peaks above unity and a valley
below it.

| process | 1.08 V -40 C | 1.08 V 25 C | 1.08 V 125 C | 1.2 V -40 C | 1.2 V 25 C | 1.2 V 125 C | 1.32 V -40 C | 1.32 V 25 C | 1.32 V 125 C |
|---|---|---|---|---|---|---|---|---|---|
| tt | 87 | 123 | 202 | 139 | 175 | 255 | 192 | 227 | 305 |
| ss | 59 | 103 | 192 | 121 | 158 | 248 | 177 | 212 | 303 |
| ff | 122 | 156 | 229 | 174 | 207 | 278 | 227 | 257 | 327 |
| sf | 77 | 109 | 180 | 127 | 159 | 229 | 179 | 209 | 278 |
| fs | 107 | 147 | 244 | 163 | 203 | 303 | 219 | 257 | 368 |

The least middle margin is 59 mV, at ss, 1.08 V, -40 C. The outer states have their own margin, the
distance from OP1 or OP5 to its unstable neighbour, and it is least where the middle's is greatest: 35 mV
at fs, 1.32 V, 125 C, then 83 mV at fs, 1.2 V, 125 C. The same table for the old sizing had 17 failing
points and a least margin of 50 mV among the rest.

| corner (nominal point) | crossings (V) | T peaks | T valley |
|---|---|---|---|
| tt (1.2 V, 25 C) | 0.060, 0.365, 0.617, 0.792, 1.062 | 2.205, 2.170 | 0.385 |
| ss (1.08 V, 125 C) | 0.059, 0.282, 0.562, 0.754, 0.965 | 1.901, 1.832 | 0.366 |

The crossings come from points.csv, and the peaks and valley from signoff's spec check (run: `signoff run
signoff/inlaycell.toml`), which reads the same sweep.

The window is the run of load-width scales around 1, on a grid of ten steps to an octave, where all four
open-loop conditions hold. The least scale is where the NMOS loads reach Act.a (0.15 um), which is 0.5
for the new sizing.

| where | window of scale | ratio |
|---|---|---|
| tt alone | 0.500 (least width) to 3.031 | at least 6.06 |
| ss alone | 0.758 to 2.462 | 3.25 |
| ff, sf, fs alone | 0.500 (least width) to 4.000 (grid edge), 2.639 and 3.482 | at least 8.0, 5.28 and 6.96 |
| the five corners together | 0.758 to 2.462 | 3.25 |
| all 45 points together | 1.000 to 1.320 | 1.32 |

The locked target of 1.5 holds at every corner. Over the whole grid the window is only 1.32, and scale 1
is its lower edge: loads one grid step weaker (0.933) lose the middle state at ss, 1.08 V, -40 C. A sizing
with both cross-coupled devices about 12 % narrower (XP 0.76 and XN 0.75 um wide) centres the grid window
(0.812 to 1.149) but lowers the least margin to 36 mV (run: the same command on a copy of the schematic
with those widths). We kept the larger margin. The mismatch row that follows the layout will show
whether the cold, slow corner needs more.

## Read-out inverters

The middle level is 0.514 of vdd at tt and 0.520 at ss (hold bench, after OP3). The inverters' switching
point must lie above it and below the level that the high node reaches. A 0.30 / 4.0 um NMOS against the
1.2 / 0.13 um PMOS keeps the old 0.15 / 2.0 um NMOS's switching point. Run: a DC sweep of the inverter
alone through spice.py at tt and ss.

| NMOS | corner | output at half vdd for an input of | output above 0.9 vdd up to |
|---|---|---|---|
| 0.15 / 2.0 (old) | tt | 0.728 V | 0.699 V |
| 0.30 / 4.0 (new) | tt | 0.727 V | 0.698 V |
| 0.15 / 2.0 (old) | ss | 0.657 V | 0.632 V |
| 0.30 / 4.0 (new) | ss | 0.654 V | 0.629 V |

The middle level therefore lies 81 mV below the 0.9 vdd edge at tt (0.617 V) and 67 mV at ss (0.562 V).
The weak NMOS makes Q fall slowly into a load. The cell has no output buffer, so a block should drive
little from Q1 and Q0, or buffer them.

## Benches at tt and ss

Runs: `signoff run signoff/inlaycell.toml` for truth, hold and skew (the spec check's schematic items), and
`signoff sim signoff/inlaycell.toml pulse static toggle --schematic --corner tt` and `--corner ss`. The old
sizing's pulse, static and toggle figures come from the same benches on the old schematic, and its truth,
hold and skew figures from the previous revision of this note (signoff run, 2026-12-19). Every input edge
is a 30 ps ramp. Levels are fractions of vdd.

| figure | new, tt | new, ss | old, tt | old, ss | locked row |
|---|---|---|---|---|---|
| truth, worst low output | 0.0012 | 0.0026 | 0.0011 | 0.0016 | at most 0.1 |
| truth, worst high output | 1.0000 | 1.0000 | 1.0000 | 1.0000 | at least 0.9 |
| hold, Q1 Q0 after OP1 and OP5, worst low | 0.0001 | 0.0006 | 0.0003 | 0.0003 | at most 0.1 |
| hold, Q1 Q0 after OP3 | 0.9832 | 0.9817 | 0.9887 | 0.9886 | at least 0.9 |
| hold, g nodes after OP3 | 0.514 | 0.520 | 0.490 | 0.497 | low at least 0.2, high at most 0.8 |
| skew window (ps), either input last | 415 | at least 1000 | 685 | 765 | at least 25 |
| shortest R pulse that writes OP1 from OP5 (ps) | 722 | 1385 | 766 | 903 | none |
| static current at OP1 and OP5 (uA) | 0.0030 | 0.0095 | 0.0091 | 0.0050 | none |
| static current at OP3 (uA) | 8.27 | 4.00 | 10.0 | 4.75 | none |
| toggle, highest write rate (MHz) | 312.5 | 200 | 500 | 250 | none |

The skew bench steps the release skew by 5 ps up to 200 steps, so a window of 1000 ps at ss is the bench's
limit, not the latch's. The pulse bench holds OP5, raises R for a width, and reads Q1 and Q0 200 ns after R
falls. It bisects the width twelve times between 30 ps and 20 ns, so the figure is at most 5 ps above the
shortest pulse that writes.

## Over the grid

signoff/trsd_1-pvt.toml holds the open-loop figures (crossings, both peaks, valley, and the margin as a
stretch row) and the hold figures at all 45 points. Run: `signoff run signoff/trsd_1-pvt.toml`.

| figure over the 45 points | worst | where |
|---|---|---|
| crossings | 5 at every point | |
| T peak below the middle crossing | 1.736 | ss, 1.08 V, -40 C |
| T peak above the middle crossing | 1.753 | ss, 1.08 V, -40 C |
| T valley | 0.538 | sf, 1.08 V, 125 C |
| middle margin (stretch row) | 59 mV | ss, 1.08 V, -40 C |
| hold, Q1 or Q0 that should be low after OP1 or OP5 | 0.0042 | ff, 1.32 V, 125 C |
| hold, Q1 or Q0 that should be high after OP1 or OP5 | 0.99997 | fs, 1.32 V, 125 C |
| hold, Q1 and Q0 after OP3 | 0.960 | ss, 1.08 V, -40 C |
| hold, the lower g node after OP3 | 0.461 | fs, 1.08 V, -40 C |
| hold, the higher g node after OP3 | 0.583 | sf, 1.32 V, 125 C |

The same run judges the locked rows at each of the five corners at its own supply and temperature (ff at
1.32 V and -40 C, sf and fs at 1.2 V and 25 C, tt and ss as locked). All pass on the schematic. The skew
window is 415 ps at tt, 425 ps at ff, 305 ps at sf, 720 ps at fs and at least 1000 ps at ss, and the
load-width window ratio is at least 3.25 at every corner.

The shortest R pulse that writes OP1 from OP5 grows with temperature, as the middle state's margin does. Run: `signoff sim signoff/trsd_1-pvt.toml pulse --schematic
--at temp=-40,25,125 --at vdd=1.08,1.2,1.32`. It is 371 ps at ss, 1.08 V, -40 C, 722 ps at tt and 1385 ps
at ss, and 2785 ps at its worst, fs, 1.32 V, 125 C.

## Mismatch

The cold, slow, low-supply point with the least margin is also where mismatch bites. Run: `signoff sim
signoff/trsd_1-pvt.toml hold --schematic --corner ss --at temp=-40 --at vdd=1.08 --samples 30`. Of 30
samples, 6 settle in OP1 or OP5 after R=S=1 is released, and 4 more hold the middle state but read Q below
0.9 of vdd. The same run at tt, sf, fs and ff at 1.08 V and -40 C, and at ss at 1.2 V and -40 C, loses none
of 30, and so does tt at its locked point. The cross-coupled NMOS (0.155 um2 of gate) and the PMOS loads
(0.164 um2) are the loop's smallest gates, and the read-out PMOS (0.156 um2) is the read-out's, so they
are where more area would go. This stays
open on signoff/pending, beside the mismatch row that the layout brings.

## What the sizing gives up

- Write time. The shortest writing R pulse is 722 ps at tt and 1385 ps at ss, against 766 and 903 ps, and
  2.8 ns at the worst point of the grid. The highest toggle rate falls from 500 to 312.5 MHz at tt and from
  250 to 200 MHz at ss.
- Skew window. 415 ps at tt against 685 ps. It stays far above the 25 ps row, and at ss it is at least
  1000 ps.
- Area. The loop devices now have 2 x (0.84 + 0.13 + 4.0 + 0.18) = 10.3 um of gate length, against
  2 x (0.13 + 0.5 + 2.0 + 0.13) = 5.5 um, and the read-out NMOS 8 um against 4 um. The layout is likely to be
  wider than the old sizing's would have been.

Static current is not among the costs. It falls at OP3 (8.27 uA at tt against 10.0) and stays a few nA at
OP1 and OP5.

## Against the paper

The paper's Fig. 6(d) latch (0.18 um CMOS, 1.8 V) drew 156 uA at OP3 (Table I), was measured at 700 MHz
and had a skew window under 40 ps (Table III). Those figures are context only. Our OP3 current is lower
because the devices and the supply are smaller. Our skew window is much wider, because the released node
rises slowly through its load, and the paper's figure includes its own input stage (Fig. 9).
