Design review
=============

inlaycell draws guard-ringed SG13G2 cells from rule values read out of the kit, and its first library is
built around the tristable RS latch of Design of CMOS Ternary Latches (Shou, Kalantari, Green). The plan
was reviewed before any design work. Each fault that the review could show is kept here with its failing
case, its severity, the fix, and the test or run that covers it. An open row names its key on
signoff/pending.

Severity is high where the library would be wrong and a check could still pass, and medium where a check
or a flow step fails or does not end, so the fault is seen. "The sign-off run" is
``signoff run signoff/inlaycell.toml`` (signoff 1.6c) on the tree of the placer and router issue,
2026-12-19, with invgr_1, a21oigr_1, tapgr and fillgr_1 in [library]. DR16 was found while the router
was built, and changes the plan. The placer and router, with that change, were then put through the same
review, which found DR17 to DR25 on netlists of the next cells and of the latch.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 22 31 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR1
     - synth of invgr_1 with pSD edges in y only: the ptap ring's sides get no pSD, LVS still passes and
       the ring is silently not a ring
     - high
     - pSD x edges in both ring bands, checked against pSD.a to pSD.j on load; fill ties are solid columns
     - tests/test_synth.py ``test_rings_close_with_one_implant``, ``test_open_ring_is_seen``,
       ``test_tie_cells_are_solid_columns``; tests/test_template.py one grid step past pSD.a, pSD.c1,
       pSD.d, pSD.d1, pSD.i and pSD.j; the sign-off run's drc and abutment
     - answered for the four cells
   * - DR2
     - trit_reg4 without every row cell with devices fails the routed check ("no instance")
     - medium
     - the first block uses only the first five cells; a cell enters [library] with its instance
     - the routed check on trit_reg4, which passed in the block issue with every row cell used as now
       drawn (doc/trit_reg4.md)
     - answered
   * - DR3
     - an ngspice run in a fresh folder with an empty HOME loads no OSDI library, so every run fails
     - medium
     - spice.py writes .spiceinit into each run folder and loads corners by section
     - tests/test_spice.py ``test_a_kit_deck_runs_in_a_fresh_folder_with_an_empty_home`` (a PSP NMOS at
       tt, HOME set to an empty folder that stays empty); every openloop run goes through the same runner
     - answered
   * - DR4
     - faults planted in build/gds, which is not committed, change nothing that the fault's build draws
     - medium
     - every patch changes a source that synth reads; every [[fault]] builds with ``make gds CELLS=...``
     - the sign-off run's faults check; tests/test_faults.py (each patch applies to a clean copy and is
       a [[fault]] entry; rs_swapped changes the gates of XS and XR and nothing else)
     - answered: the faults check of the extraction issue caught all five, diode_open (trsd_1's diode load
       XL1N drawn without its gate Cont) by lvs and rs_swapped (R and S swapped in cells/trsd_1.cir, so
       the drawn latch matches its schematic) by spec:truth_r1s0_q1, with Q1 at 1 x vdd at tt
   * - DR5
     - synth writing lef/ in place makes committed and built one file; ff Liberty that CI never builds
       fails "3 committed, 2 built"
     - medium
     - every tool writes under build/; ``make views`` copies into the committed folders; [[rebuilt]] pairs
       only what CI builds
     - the rebuilt check of the characterisation issue's CI run: 17 pairs equal, the LEFs, the Liberty of
       tt and ss, the CDL, the Verilog and the datasheets, all rebuilt on a clean clone held to two cores
     - answered; the ff Liberty stays out of lib/ until CI builds it (``brief:view:lib/inlaycell_ff_1p32V_m40C``)
   * - DR6
     - ``inlaycell rules`` on the shipped kit: 44 maximal blocks hold no number, 18 hold several, exact
       and max rules would be merged as minimums, and the JSON merge order was backwards
     - medium
     - take each value from the "= N" that ends the output text; kinds exact and max; the main deck's
       merge order
     - tests/test_rules.py on the kit excerpts in tests/fixtures (each kind, the text form, both merge
       orders, the stops); ``make rules`` regenerates the fixture in CI and compares it
     - answered, with the deviation below
   * - DR7
     - 7 x 7 tables for the first five cells at two corners: 3,920 transient runs, 87 to 173 CPU-minutes,
       and a cut run keeps nothing
     - medium
     - one Make rule a cell and a corner; one deck a table row with an instance a load, so 8 runs a corner
       for invgr_1 and 36 for a21oigr_1; .ic starts and one run a state change for the latch; faults build
       only ``make gds``
     - .ci/run on clean clones held to two cores in the characterisation issue: 829, 923 and 1038 s at
       c4ace4b, eab76c3 and addcdb5; at addcdb5 the gates' characterisation at tt and ss took 261 s and
       signoff's arcs check 100 s
     - answered: the latch's char takes one run a state change from .ic levels of a settled operating
       point, 733 runs a corner (doc/characterisation.md, The latch); make lib, all five cells at tt and
       ss, took 967 s of .ci/run on two cores at b51e67f
   * - DR8
     - with Cont only at the rail strips, LU.d fires from 8.16 um of cell width; trsd_1 is estimated at
       5.8 to 8.6 um
     - medium
     - LU.* read as max rules; from 12 sites on, pairs of Cont under a 0.60 x 0.16 um Metal1 bar along both
       inner strips, the fewest pairs that keep every point of tie Activ within ``strips.tie_run`` of a
       Cont, moved clear of the gate pads' Metal1; the 11-site stop is gone
     - tests/test_synth.py ``test_inner_contacts_keep_the_tie_run`` (12 to 60 sites),
       ``test_one_grid_step_past_the_tie_run_is_over``, ``test_under_twelve_sites_no_inner_contacts``;
       tests/test_template.py one step past LU.d and LU.d1; the sign-off run of the latch layout issue:
       drc and abutment clean on trsd_1 (47 sites, 22.56 um, two pairs a strip)
     - answered
   * - DR9
     - exhaustive placement of trsd_1's 8-device NMOS row: 10.3 million orders, 2.5 min scored
     - medium
     - search orders of Euler-trail chains, capped at 10^5 placements, greedy past the cap and reported in
       build/synth/NAME.json
     - tests/test_place.py ``test_eight_device_row_ends_within_the_count`` (a row graph of the plan's
       latch: 5 and 4 chains, 1.47 million pairs, greedy past the cap), ``test_past_the_cap_goes_greedy``;
       synth of a21oigr_1 (8 placements, all of them); synth of trsd_1: the search stops at the cap of
       100 000 and the greedy pass tries 9 547 more (build/synth/trsd_1.json), about 6 s
     - answered
   * - DR10
     - a ptap ring cut from VSS may leave the NMOS bodies on the extractor's ground, so LVS passes
     - high
     - plant the cut as a fault and show that lvs fails; the configuration names no tap cell
     - the sign-off run's faults check: strap_cut and strap_cut_ptap on invgr_1
     - answered
   * - DR11
     - signoff patches src/ in its copy, but an editable install runs the original src/, so nothing is
       caught
     - medium
     - the Makefile runs ``PYTHONPATH=src python3 -m inlaycell``
     - the sign-off run's faults check: strap_cut and strap_cut_ptap patch src/ and are caught; in the
       extraction issue's run diode_open, which patches src/inlaycell/draw/row.py, is caught by lvs too
     - answered
   * - DR12
     - rail-strip Cont at x = 0.10 + 0.34k meet the flipped row's off-grid and read as contact bars
       (CntB.a1, CntB.b, CntB.b2)
     - medium
     - every shared-strip Cont on site centres, x = 0.24 + 0.48k
     - tests/test_synth.py ``test_rail_strip_contacts_on_site_centres``; tests/test_template.py one step
       past ``strips.cont_x0``; the sign-off run's abutment
     - answered for the four cells
   * - DR13
     - trit 1 written and we falling: R and S fall a few ps apart, so the statetable sets 10 or 01 where
       the extracted latch holds 11
     - high
     - the Verilog model keeps 11 when both fall within the measured window, in either order; the block's
       SDC bounds the release skew with set_data_check
     - tests/test_verilog.py ``test_a_release_from_11_keeps_it_only_inside_the_window`` (both orders at
       0.3 and 1.5 times the window) and ``test_the_window_edge`` (1 ps either side); the window against
       benches/skew.sp in tests/test_latch.py
     - answered: the model's window is the least that char measured (800 ps, tt); block/trit_reg4.sdc
       bounds each latch with set_data_check at the same value, which tests/test_block.py holds to the
       model's, and OpenSTA on the routed block gives a worst release skew of 12.9 ps at tt and 23.9 ps at
       ss (doc/trit_reg4.md)
   * - DR14
     - a trsr_1 with rppd loads too small at ss has two stable states and still passes every check
     - high
     - trsr_1 enters [library] with project [[spec]] and [[bench]] rows at tt and ss, held to trsd_1's
       limits
     - those rows in the sign-off run
     - open: ``brief:case:trsr_1-rows``
   * - DR15
     - a short we pulse that leaves the latch in 2 or in the middle passes timing, since no table bounds
       the pulse width
     - high
     - char measures the shortest R, S and joint pulses at each corner and writes min_pulse_width on R and
       S
     - signoff's arcs check at the width and 30 % short of it, which passed for R and S at tt and ss;
       the R pulse against benches/pulse.sp in tests/test_latch.py; OpenSTA in the block
     - answered for the Liberty: min_pulse_width 1620 ps (R) and 1597 ps (S) at tt, 2593 and 2559 ps at
       ss, each after a fresh write; open for the block with ``brief:block:trit_reg4``
   * - DR16
     - the plan's channel router on a21oigr_1: a gate pad and its S/D column are 0.255 um apart, two Metal2
       branches need 0.41 um (M2.a + M2.b), every input's two pads must be joined across the channel, and Y
       must cross B1's join, so left-edge tracks with Metal2 branches at the terminals leave nets unjoined
     - medium
     - a least-cost search over Metal1 and Metal2 nodes, nets in left-edge order, Metal1 preferred
       horizontal and Metal2 vertical, each step checked against M1.b, M1.e, M2.b, M2.e and V1.b; pads moved
       aside where an S/D net leaves its row; notches filled, short islands lengthened
     - tests/test_route.py; the sign-off run's drc, lvs and abutment on a21oigr_1
     - answered; deviation from the plan's left-edge track assignment
   * - DR17
     - no LEF carried antenna data, so the block's antenna check and repair never see these inputs (the kit
       gives 0.2418 um2 on each input of sg13g2_a21oi_1 and 0.662 um2 on Y)
     - high
     - ANTENNAGATEAREA (W x L) on every pin that gates a device, ANTENNADIFFAREA (S/D Activ) on every pin
       on a source or drain
     - tests/test_synth.py ``test_antenna_areas``
     - answered
   * - DR18
     - a row graph of the plan's latch does not route at 8.16 to 10.08 um: the net that fails moves to the
       front and hands the blockage on (gb, yb, ga, ya and round again), 55 attempts
     - medium
     - route.py negotiates congestion in the manner of PathFinder over spacing footprints (DR32): every net
       is routed again each pass, another net's footprint costs, and the cost grows with present use and
       history; a cell that does not settle is tried up to four sites wider, with the width spread between
       its chains
     - tests/test_route.py ``test_two_nets_share_a_gap_whichever_is_listed_first``,
       ``test_a_conflict_no_pass_settles_stops_at_the_cap``; tests/test_synth.py ``test_latch_rows_routes``
       (17 sites do not settle in 30 passes, 18 sites settle in pass 19) and
       ``test_trsd_1_draws_within_the_caps`` (47 sites, pass 9 of 30); a21oigr_1 settles in pass 3
     - answered
   * - DR19
     - a stack node of a 0.5 um NMOS holds one Cont, a 0.042 um2 bar under M1.d, and is never routed, so
       every attempt stops on it
     - medium
     - a bar that is not a rail runs on along its column, away from the pad row first, to M1.d
     - tests/test_synth.py ``test_narrow_stack_node_holds_its_area``
     - answered
   * - DR20
     - widths such as 1.155, 0.745 and 0.385 um leave an odd number of grid steps around the Cont column,
       so synth stops on a Cont off the 0.005 um grid
     - medium
     - the extra step goes above the column
     - tests/test_row.py ``test_cont_column_on_the_grid``; tests/test_synth.py
       ``test_odd_widths_keep_cont_on_the_grid``
     - answered
   * - DR21
     - a chain of gate lengths 0.15, 0.15, 0.20, 0.20, 0.13 and 0.30 um ends its pad moves unsettled, with
       pads 0.155 and 0.17 um apart (Gat.b 0.18)
     - medium
     - every pad of a chain whose pads still come closer than Gat.b goes back to its gate's centre line
     - tests/test_row.py ``test_mixed_lengths_keep_gat_b``, ``test_no_pads_closer_than_gat_b`` (every
       four-gate chain of L 0.13, 0.15 and 0.20 um with every pattern of leaving nets)
     - answered
   * - DR22
     - 6 and 4 chains a row took 186 to 247 s to place: the search stopped counting at the cap but still
       laid out all 17.7 million pairs
     - medium
     - the search leaves its loops at the cap
     - tests/test_place.py ``test_eight_device_row_ends_within_the_count`` (rows laid out, counted)
     - answered
   * - DR23
     - a pin's Metal2 keep-out of one via landing can leave the block 0.70 um of Metal2 on the track, under
       the 0.72 um that M2.d asks of a 0.20 um wire
     - medium
     - each access point must leave room, M2.b clear, for a 0.72 um piece along the track or a 0.50 um
       piece across it; a cell that does not is routed again
     - tests/test_route.py ``test_access_leaves_the_block_its_least_metal2``; tests/test_synth.py
       ``test_every_pin_has_a_via_on_a_metal2_track``
     - answered
   * - DR24
     - aoi22 with one Euler trail a chain, read from its smallest net: 2 gates misaligned by 4.08 um and a
       span of 2.85 um, where the PMOS loop read from p1 lines all up in 2.34 um
     - low
     - the search also tries the other Euler trails of each chain, up to 16
     - tests/test_place.py ``test_other_euler_trails_line_up_aoi22``, ``test_variants_of_a_loop``
     - answered
   * - DR25
     - M1.e's text gives "wider than 0.15 um", while the kit's deck sizes by half of M1_e_w and so applies
       the rule above 0.30 um (M2.e likewise), so the router keeps 0.22 um where 0.18 um would do
     - low
     - none at first, since the wider space is never less than the kit asks; fixed under DR39
     - as DR39
     - answered by DR39
   * - DR26
     - trsd_1 in [library] with no layout yet leaves its drc item open; signoff 1.6c's faults check then
       names the clean invgr_1 item and the faulted invgr_1/Gat.c item differently, and reports that
       rule_lowered caught nothing
     - medium
     - none in the project, since the fault is sound and the check is signoff's; the 'tool:' row stood
       until trsd_1 was drawn
     - ``signoff run --only drc,faults`` with and without trsd_1 in [library] (see below); with trsd_1
       drawn, ``signoff run signoff/inlaycell.toml --only drc,lvs,faults`` caught all four faults
     - answered
   * - DR27
     - trsd_1's read-out inverters use a 0.15 / 2.0 um NMOS; straight Activ needs Cnt.a + 2 Cnt.c
       (0.30 um) to contact a source or drain, so synth stops on it or LVS reads a wider device
     - high
     - no schematic device narrower than 0.30 um; the read-out NMOS is 0.30 / 4.0 um against two
       1.2 / 0.26 um PMOS, the old W/L, switching at 0.746 V at tt and 0.688 V at ss (0.728 and 0.657 V
       before); synth stops on a device narrower than Cnt.a + 2 Cnt.c, naming the device and the rules
     - tests/test_netlist.py ``test_every_schematic_device_can_be_contacted`` (every ``cells/*.cir`` against
       rules.json); the inverter sweep in doc/trsd_1-sizing.md; tests/test_synth.py
       ``test_narrow_device_stops_and_leaves_nothing`` (0.15 um) and tests/test_place.py one step under
       0.30 um and at it
     - answered
   * - DR28
     - the old sizing at ss, 1.08 V, -40 C has three crossings, not five, while every locked row passes
     - high
     - widened by DR29 to the whole grid, in its own configuration (DR30)
     - as DR29
     - answered on the schematic
   * - DR29
     - the old sizing keeps five crossings at 28 of the 45 points of tt, ss, ff, sf and fs at 1.08, 1.2
       and 1.32 V and -40, 25 and 125 C: one crossing at 125 C on tt, ff and sf (and fs above 1.08 V), three
       when cold and at low supply
     - high
     - resized with a long cross-coupled PMOS (0.49 / 1.25 um), two cross-coupled NMOS in parallel
       (0.66 / 0.28 um), two strong PMOS loads in parallel (1.26 / 0.13 um) and long NMOS loads
       (0.30 / 3.08 um); project [[spec]] rows on the open loop and the hold figures with ``at`` over
       temperature and supply
     - ``inlaycell openloop cells/trsd_1.cir --config signoff/trsd_1-pvt.toml``: 45 of 45 points hold on
       the extracted latch and on the schematic (``--schematic``), least middle margin 66.9 mV at ss,
       1.08 V, -40 C on both; ``signoff run signoff/trsd_1-pvt.toml`` in the extraction issue: all 33 rows
       met on the extracted latch, the open-loop and hold rows at all 45 points; tests/test_openloop.py for the margins,
       the grid and the window
     - answered
   * - DR30
     - a [[corner]] at ss, 1.08 V, -40 C added to signoff/inlaycell.toml makes every locked row the worst
       over it, so a later loss at tt hides under the same pending item
     - medium
     - signoff/inlaycell.toml keeps the locked tt and ss; the grid lives in signoff/trsd_1-pvt.toml, whose
       pending rows carry its own name
     - .ci/run runs both configurations; signoff/pending keeps their rows apart
     - answered
   * - DR31
     - the plan allowed 110 minutes of CI on 2 cores; the skew bench alone took about 3 minutes of one
       thread a corner, one transient a 5 ps step up to the first miss in each order
     - medium
     - 60 minutes on 2 cores, timed with the whole run held to two cores; the skew bench visits every tenth
       step up to the first miss and halves the last stride, with the same read 200 ns after the release
       (21 to 31 runs an order against up to 200)
     - .ci/run under ``taskset -c 0,1`` on a clean clone, in the closing note of each issue; the full
       sweep against the search at tt and ss (doc/trsd_1-sizing.md, Skew bench); tests/test_benches.py
       for the search on stand-ins
     - answered for the spec check: on a clean clone held to two cores, .ci/run took 622 s in the
       extraction issue against 1659 s in the latch layout issue, and signoff's spec check 109 s and 285 s
       against 410 s and 1074 s; answered for the gates' characterisation, with .ci/run at 829 to 1038 s
       in the characterisation issue; answered for the latch's, with .ci/run at 1882 s at b51e67f, of
       which make lib took 967 s and the two signoff runs 654 s; with .ci/run at 2598 s at e192cf3 in the
       repairs issue, make test and make all side by side (775 s and 1763 s), the main signoff run 214 s
       and the study's, which now judges every cell and the block, 621 s
   * - DR32
     - latch_rows at 17 sites: node columns lie at most 0.17 um apart, so wires of two nets on neighbouring
       nodes break M1.b without sharing a node, and negotiation over nodes alone sees no conflict
     - medium
     - each wire, via and pin keepout claims the nodes where a least-width wire of another net would come
       closer than the space the layer asks beside it over a long run (M1.e and M2.e only beside a line
       wider than 0.3 and 0.39 um, DR39); another net's
       footprint is a cost, fixed shapes and the bounds stay hard; once no footprints conflict, the whole
       result is checked against every spacing rule and a clash counts as a conflict for another pass;
       passes are capped at 30 and counted in build/synth/NAME.json; Metal2 rows at the pitch of its least
       width over the whole height and a cost on each bend give the nets room to pass over the device rows
     - tests/test_route.py ``test_footprint_of_a_least_width_wire_holds_the_space``,
       ``test_footprint_of_a_wide_wire_holds_the_long_run_space``,
       ``test_another_nets_footprint_costs_and_does_not_bar``,
       ``test_two_nets_share_a_gap_whichever_is_listed_first``,
       ``test_a_conflict_no_pass_settles_stops_at_the_cap``,
       ``test_a_nets_own_vias_too_close_count_as_a_clash``
     - answered
   * - DR33
     - the block's work item named docs/trit_reg4.md and a second review file, where the review table is
       doc/design_review.rst
     - medium
     - the block's note is doc/trit_reg4.md and DR2 is answered here; the tree has no docs/ folder
     - the block issue's tree
     - answered
   * - DR34
     - a first resize, one device in each place, held all 45 nominal points, but 30 mismatch samples
       failed a hold row in 10 at ss, 1.08 V, -40 C (the middle state lost, noise margin 12 mV) and in 10
       at fs, 1.32 V, 125 C (OP1 or OP5 lost, noise margin 1.1 mV)
     - high
     - the noise margin (the depth of Vout - Vin beside each state) reported by openloop and maximised in a
       second search, with two devices in parallel where the first resize hit the band; least noise margins
       19.0 mV (middle) and 18.3 mV (outer)
     - ``signoff sim signoff/trsd_1-pvt.toml hold --schematic --samples 30`` at eight points of the grid
       (doc/trsd_1-sizing.md, Mismatch); tests/test_openloop.py for the noise margin on formula curves
     - answered: rows mismatch_hold_op3_* in signoff/inlaycell.toml, 30 samples at tt on the extracted
       latch, all 30 held in the extraction issue's run (Q1 and Q0 at least 0.9927 x vdd, g nodes 0.429
       to 0.477 x vdd); the same bench with 30 samples on the extracted latch at all eight points failed
       no sample (doc/trsd_1-sizing.md, Mismatch)
   * - DR35
     - found while drawing the inner-strip Cont: a gate pad's Metal1 reaches M1.c1 (0.05 um) past its Cont in
       y, so an inner-strip Metal1 bar straight above or below a pad lies 0.16 um from it against M1.b
       0.18; the template's check measures from the Cont and passes
     - medium
     - synth places each inner-strip Cont pair only where its Metal1 keeps M1.b from every pad's Metal1,
       and stops naming LU.d, LU.d1 and M1.b where no place is left; the template check is not changed,
       because a correct one would stop every cell of the current template
     - tests/test_synth.py ``test_inner_contacts_keep_clear_of_metal1``,
       ``test_inner_contacts_with_no_room_stop``; tests/test_template.py
       ``test_gate_pad_metal_clears_the_inner_strip_metal`` (a listed miss)
     - answered for synth; listed misses: the template check, and a cell of twelve parallel inverters
       (tests/cases/netlists/dense_wide.cir, ``test_dense_wide_cell_draws``), where no pair finds room and
       synth stops; ``brief:miss:gate-pad-inner-strip`` and ``brief:miss:dense-wide-cell``
   * - DR36
     - found by a probe of the extracted latch at tt: a release 805 ps apart leaves g1 and g0 at the two
       unstable crossings for about 100 ns, and at the read 200 ns later g1 is 0.202 of vdd on its way to
       OP1; the skew bench, which read the 0.2 to 0.8 band alone, counted it as the middle and gave 805 ps,
       and the pulse bench would read such a latch (Q1 near a quarter of vdd) as written
     - high
     - the skew and toggle benches count the middle only where g1 and g0 also lie within 0.1 of vdd of each
       other; the pulse bench reads OP1 at the truth rows' levels (0.1 and 0.9 of vdd); the read stays
       200 ns after the release and the maximum step at 100 ps, since 200 ps and 1 ns move the edge
     - tests/test_benches.py ``test_a_release_still_between_the_unstable_crossings_is_a_miss``, the
       closeness and band cases just past each edge for skew and toggle, and
       ``test_pulse_outputs_against_the_truth_levels``; doc/trsd_1-sizing.md (Skew bench)
     - answered; the window is 800 ps at tt and 1255 ps at ss on the extracted latch
   * - DR37
     - found by the stand-in tests: ngspice keeps a name's last value when a measure fails and goes on, so
       a bench whose run ended early or lacked a node printed a figure (toggle 2500 MHz, hold OP1's levels
       for OP5 and OP3, static -0 uA at OP3, pulse 34.9 ps, skew a window from the last run it could read)
     - high
     - every bench sets each level below zero before it is read, checks it after, and ends with
       ``no figure`` and a non-zero exit; static sets a current only where its window ends inside the run
     - tests/test_benches.py: a missing node, a run cut short and a run that never starts, for every bench
     - answered
   * - DR38
     - trsd_1 at ss, 1.08 V, -40 C, where the middle noise margin of the grid is least (19.0 mV): with the
       kit's mos_ss_mismatch section, 2 of 200 samples of the schematic keep three crossings and store two
       values, while the mismatch rows ran 30 samples at tt only
     - high
     - row ``mismatch_cold_slow_crossings`` in signoff/trsd_1-pvt.toml: the extracted latch's broken loop
       crosses five times in each of 300 samples at that point; the sizing is not changed here
     - the row, in CI's run of signoff/trsd_1-pvt.toml; the probe at five more points in
       doc/trsd_1-sizing.md (Mismatch)
     - open: 1 of 300 samples (sample 144) has three crossings,
       ``trsd_1-pvt:spec:mismatch_cold_slow_crossings``
   * - DR39
     - M1.e in rules.json read "wider than 0.15 um" and M2.e to M5.e "wider than 0.195 um", the half that
       the deck's message prints after it halves M1_e_w (0.3) and Mn_e_w (0.39) to size the layer down and
       up; the router kept the long-run space between least-width wires
     - low
     - each width or run condition is taken from how the rule's block computes with its key (sized down
       and up by a half: a line wider than twice it; projection_limits: the run), recorded in the entry as
       ``conditions`` with the key's name as source and printed in its text; a use the reader does not
       know stops the run; the router and its grid read the conditions, so least-width wires keep M1.b
       and M2.b; every cell redrawn at its old width (invgr_1 4 sites, a21oigr_1 6, trsd_1 47), routing
       passes 2, 3 and 9 before, 1, 7 and 7 after
     - tests/test_rules.py ``test_conditions_come_from_the_keys_the_deck_reads``,
       ``test_a_condition_follows_the_computation_not_the_message``,
       ``test_every_condition_equals_its_key_in_the_kits_table`` and two stop cases; tests/test_route.py
       ``test_metal1_long_run`` (0.30 and 0.305 um lines), ``test_metal2_long_run``,
       ``test_a_rule_without_its_conditions_stops``; the drawn checks of both configurations in CI
     - answered
   * - DR42
     - internal energy subtracted a sample of the supply current at the window's ends as leakage while an
       edge was still moving, and the window could end before the output settled: invgr_1 fall at tt,
       0.0186 ns, 1 fF read -0.953 fJ against -0.605 fJ; a21oigr_1 A1 rise at ss, 2.5074 ns, 0.3 pF read
       -1.79 fJ against 5.75 fJ, while signoff holds only the sum of both edges within 1.35x
     - high
     - the leakage of the input states before and after each edge comes from char's leakage run (the state
       before until the input crosses half vdd, the state after from there on); the supply current is no
       longer sampled; the window is the ramp plus 12 time constants of the slowest tail (19.44 ns) and an
       output must lie within 0.01 % of vdd of its rail at its end; on the redrawn cells the committed
       Liberty reads -0.701 fJ and 5.69 fJ at the two points
     - tests/test_char.py: both points against plain decks of one instance within 10 %, the slowest tail
       settled at the ends of char's windows, the arithmetic with unequal state leakages and a missing
       state; a21oigr_1's floating pull-up node, which settles past the window, is open as
       ``brief:case:a21oigr_1-floating-node-energy``
     - answered
   * - DR43
     - on a fresh clone, ``make all > build/lib.log 2>&1 &`` and then ``make test``, as the README lays them
       out, both extracted a21oigr_1 in build/signoff/inlaycell.extract.a21oigr_1 at once, and make all
       stopped after about 100 s with "another run is using" it, in its log only
     - medium
     - every cell is drawn and extracted by a make of its own under one lock (build/cells.lock), so the
       second command waits on the same Make target and finds it up to date; GDS, LEF and netlists are
       never intermediate, so make deletes none of them outside the lock
     - .ci/run runs the README's two commands together, as the README shows them, after
       ``pip uninstall -y inlaycell``; a run of both held to two cores ended with exit 0 from each, every
       cell drawn and extracted once
     - answered
   * - DR45
     - make lib in the background and make test both began with ``pip install -e .`` into one environment,
       which pip does not lock (4 failures in 42 concurrent pairs of a one-module package)
     - medium
     - one install step, which both depend on, installs ``.[test]`` under flock on build/install.lock and
       leaves build/install.stamp; a make that finds the stamp newer than pyproject.toml and the package
       installed from its own tree installs nothing
     - as DR43: in the same runs pip installed once and the second command found it done
     - answered
   * - release history
     - written OP1, R=S=1 for 15 ns, R last at the model's 760 ps: OP1 at tt
     - high
     - char releases after writing OP1, OP5 and OP3; model, SDC and datasheet take the least (680 ps)
     - ``test_a_release_at_the_model_window_after_op1_keeps_the_middle_state``
     - answered
   * - write rate, hot mismatch
     - write rate quoted unloaded; fs, 1.32 V, 125 C's 0 of 30 reads as cured
     - low
     - datasheet states the bench's conditions; fs's OP1 or OP5 loss documented
     - ``test_the_latch_page_holds_every_figure_with_its_run``; 300-sample openloop_point at fs: 13 of 300
     - open: ``brief:case:mismatch-hot-outer-state``

Runs behind the answered rows
-----------------------------

In the sign-off run the faults check caught all three planted faults on invgr_1. strap_cut (the ntap
strip's Cont left out) failed lvs with "port VDD lacks 1 sg13_lv_pmos body" and a floating well net.
strap_cut_ptap (the ptap strip's Cont left out) failed lvs with "port VSS lacks 1 sg13_lv_nmos body" and an
untied substrate net. rule_lowered (Gat.c lowered from 0.18 to 0.10 in the rules fixture) failed drc with
two Gat.c markers. drc, lvs, pex, lef, original and rebuilt passed for the four cells, and abutment found
no violation on 36 side-by-side junctions in 10 rows, flipped rows sharing their rails. The verdict was
SIGNOFF OPEN, with routed, logic, liberty, arcs and spec open on signoff/pending.

A second run, ``--only faults,lvs`` on a copy of the tree with ``tap = "tapgr"`` added to [library], showed
that signoff then takes the row cells as tapless and does not judge a cell's ties to its own wells. Neither
strap cut failed lvs there. The configuration therefore names no tap cell, because every cell of this
library ties its own wells.

DR26 was found on the tree of the latch schematic issue. With trsd_1 in [library] and ``layout = ""``,
``signoff run --only drc,lvs,faults`` reported drc open on trsd_1 alone and rule_lowered failing with "no item
of drc went from pass to fail", while the faulted copy's own log shows invgr_1/Gat.c failing with two
markers. ``signoff run --only drc,faults`` on the tree before trsd_1 joined [library] passed drc and caught
all three faults.
Naming the item (``fails = "drc:invgr_1"``) was not caught either.

With trsd_1 drawn, ``signoff run signoff/inlaycell.toml`` on the tree of the latch layout issue
(2026-12-20) passed drc, abutment, lvs, pex, lef, original and rebuilt for all five cells, and its faults
check caught strap_cut, strap_cut_ptap, rule_lowered and diode_open, which closed DR26. Its spec check met
all 20 locked rows on the extracted trsd_1 at tt and ss, and ``signoff run signoff/trsd_1-pvt.toml`` met all
32 of its rows on the extracted latch, the pvt_* rows at every point of the 45.

In the extraction issue's CI run (2026-12-20), ``signoff run signoff/inlaycell.toml`` passed drc,
abutment, lvs, pex, lef, original, rebuilt, spec (24 of 24 rows, the four mismatch rows among them) and
faults, which caught all five faults, rs_swapped by spec:truth_r1s0_q1 with Q1 at 1 x vdd.
``signoff run signoff/trsd_1-pvt.toml`` met all 33 of its rows, among them pvt_skew_window_cold, whose
least is 245 ps at ss, 1.08 V, -40 C. Both ended SIGNOFF OPEN, with routed, logic, liberty and arcs open.

In the characterisation issue's CI run at addcdb5 (2026-12-20, a clean clone held to two cores),
``signoff run signoff/inlaycell.toml`` passed logic, liberty and arcs for invgr_1, a21oigr_1, tapgr and
fillgr_1 at tt and ss, with trsd_1's items of those checks open on signoff/pending. The arcs check passed
82 items: a delay and a slew of every table at one grid point, pin capacitance, three leakage states and
the energy of each input. rebuilt passed 17 pairs, among them the Liberty and the datasheets that the run
had made again, and every other check passed as before.

DR6 deviation. The kit's maximal deck has two blocks whose one number disagrees with their output text:
Rsil.c (block 1.0, text 0.00) and LBE.b2 (block 250000, text 30000). Stopping on them, as the fix asks,
would stop every run on the shipped kit. kit.py lists exactly these two, leaves both rules out of
rules.json and says so on each run. Any other disagreement, or a change to either number, still stops the
run, and the generator stops if it ever asks for either rule.
