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

All figures below are on the schematic, cells/trsd_1.cir, since the latch has no layout yet. Runs were made
on 2026-12-19 with signoff 1.6c and ngspice 45, at the two corners of the locked limits (tt: 1.2 V, 25 C;
ss: 1.08 V, 125 C, res_wcs).

## Sizes

| devices | role | W / L (um) |
|---|---|---|
| XP1, XP0 | cross-coupled PMOS | 1.0 / 0.13 |
| XL1P, XL0P | diode-connected PMOS loads | 0.72 / 0.5 |
| XL1N, XL0N | diode-connected NMOS loads | 0.36 / 2.0 |
| XN1, XN0 | cross-coupled NMOS | 0.8 / 0.13 |
| XS, XR | S and R pull-downs | 0.5 / 0.13 |
| XQ1P, XQ0P | read-out inverter PMOS | 1.2 / 0.13 |
| XQ1N, XQ0N | read-out inverter NMOS | 0.15 / 2.0 |

Every device is one finger that fits the template's bands (at most 0.86 um for NMOS and 1.26 um for
PMOS). We chose the cross-coupled pair
first, near the widths of the kit's _1 cells, and then the loads. The loads set where the two peaks of the
loop gain T sit, as the paper's Section II explains for V_shift: too strong and T never rises above unity,
too weak and the two peaks merge. A long, narrow NMOS load and a PMOS load of twice its width gave the
widest window. We then set both loads' widths so that the window lies evenly about scale 1. The NMOS load
is 2 um long so that the window can be measured below scale 1 at all, since a narrower load would reach
the kit's 0.15 um least width first.

## Open loop

Run: `inlaycell openloop cells/trsd_1.cir --corner tt,ss`. The loop is broken at side 0 (the gates of
XP0, XN0 on a swept source), R and S are held at 0, and g1 is read back. DC sweep in 600 steps.

| corner | crossings of Vout - Vin (V) | T peaks | T valley |
|---|---|---|---|
| tt | 0.120, 0.419, 0.588, 0.760, 1.030 | 2.322, 2.512 | 0.109 |
| ss | 0.051, 0.397, 0.536, 0.673, 1.000 | 2.183, 2.255 | 0.172 |

OP3 sits at 0.49 of vdd at tt and at 0.50 at ss. The plots are build/openloop/trsd_1/tt.png and ss.png.

The window is the run of load-width scales around 1, on a grid of ten steps to an octave from 1/4 to 4,
where five crossings, both peaks above unity and a valley below unity all hold.

| corners | window of scale | ratio |
|---|---|---|
| tt and ss together | 0.536 to 1.866 | 3.48 |
| tt alone | 0.435 to 2.297 | at least 5.28 (0.435 is the least scale that the 0.15 um width allows) |
| ss alone | 0.536 to 1.866 | 3.48 |

The locked target is 1.5. Runs: the same command with `--corner tt` and with `--corner ss`.

One change at a time shows what moves the window (runs: the same command on a copy of cells/trsd_1.cir
with that change).

| change | window, tt and ss | valley at ss |
|---|---|---|
| none | 0.536 to 1.866 | 0.172 |
| NMOS loads 0.18 / 1.0 (same W/L) | 0.871 (least width) to 2.144 | 0.137 |
| PMOS loads 1.44 / 1.0 (same W/L) | 0.435 (least width) to 1.866 | 0.185 |
| cross-coupled PMOS 0.6 wide | 0.435 (least width) to 1.414 | 0.375 |
| cross-coupled NMOS 0.5 wide | 0.435 (least width) to 1.414 | 0.377 |

Loads of the same W/L behave much alike, but shorter loads leave little room below scale 1 before the
least width. Weaker cross-coupled devices narrow the window from above and raise the valley.

## Read-out inverters

The middle level (0.59 V at tt, 0.54 V at ss) lies only about 0.2 V below the level that the high node
reaches within a few ns. The high node rises through the PMOS load, which carries less and less current
as it nears vdd - |Vtp|, and the last part of its rise is slow. We therefore put the inverters' switching
point near 0.72 V at tt and 0.65 V at ss, with a 0.15 / 2.0 um NMOS against a 1.2 / 0.13 um PMOS. An
inverter's output stays above 0.9 of vdd up to an input of 0.70 V at tt and 0.63 V at ss, about 0.1 V
above the middle level. An NMOS of 0.15 / 0.5 um against a 1.0 um PMOS put that edge only 32 mV above
the middle at tt and 26 mV at ss. These inverter figures come from a DC sweep of the inverter alone through spice.py.

The weak NMOS makes Q fall slowly into a load. The cell has no output buffer, so a block should drive
little from Q1 and Q0, or buffer them.

## Benches

Runs: `signoff sim signoff/inlaycell.toml BENCH --schematic --corner tt` and `--corner ss`, for each bench
under benches/. Every input edge is a 30 ps ramp. Levels are fractions of vdd.

| figure | tt | ss | locked row |
|---|---|---|---|
| truth, Q1 Q0 at R=1 S=0 | 0.0001, 1.0000 | 0.0001, 1.0000 | Q1 at most 0.1, Q0 at least 0.9 |
| truth, Q1 Q0 at R=0 S=1 | 1.0000, 0.0011 | 1.0000, 0.0016 | Q1 at least 0.9, Q0 at most 0.1 |
| truth, Q1 Q0 at R=S=1 | 1.0000, 1.0000 | 1.0000, 1.0000 | both at least 0.9 |
| hold, Q1 Q0 after OP1 | 0.0003, 1.0000 | 0.0003, 1.0000 | as truth |
| hold, Q1 Q0 after OP5 | 1.0000, 0.0003 | 1.0000, 0.0003 | as truth |
| hold, Q1 Q0 after OP3 | 0.9887, 0.9887 | 0.9886, 0.9886 | both at least 0.9 |
| hold, g nodes after OP3 | 0.4896, 0.4896 | 0.4968, 0.4968 | low at least 0.2, high at most 0.8 |
| skew window (ps), S last and R last | 685, 685 | 765, 765 | at least 25 |
| static current (uA) at OP1, OP3, OP5 | 0.0091, 10.0, 0.0091 | 0.0050, 4.75, 0.0050 | none |
| toggle, highest write rate (MHz) | 500 | 250 | none |

The truth bench holds each row for 100 ns and reads the outputs just before the row ends. The hold bench
writes each state for 20 ns and reads it 1 us after the input falls. The skew bench releases R=S=1 with
skew steps of 5 ps, up to 200 steps, and reads the nodes 200 ns later. The window is the largest skew for
which every step up to it lands in the middle. The static bench averages the supply current over the
last 1 us of a 10 us hold, because OP1 and OP5 settle by leakage over microseconds. The toggle bench
writes OP1, OP3, OP5, OP1, OP5, OP3 and OP1 in turn, each input high for half the period, and checks each
state at the end of its period against half supply. The periods run from 20 ns down to 0.4 ns.

At OP3 the stacks and both read-out inverters conduct, which gives the 10 uA at tt. At OP1 and OP5 one
side is off and the current is leakage. The moves into OP1 and OP5 limit the toggle rate, since the rising
node is slow to pass the inverters' switching point.

## Against the paper

The paper's Fig. 6(d) latch (0.18 um CMOS, 1.8 V) drew 156 uA at OP3 (Table I), was measured at 700 MHz
and had a skew window under 40 ps (Table III). Those figures are context only. Our OP3 current is lower
because the devices and the supply are smaller. Our skew window is much wider, because the released node
rises slowly through its load, and the paper's figure includes its own input stage (Fig. 9).
