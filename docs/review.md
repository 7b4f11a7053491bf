# Design review: the project's table

Each finding of the design review of the plan (DR1 to DR12), the test or run that answers it, and its
state. "The sign-off run" below is `signoff run signoff/inlaycell.toml` (signoff 1.6c) on the tree of the
first-cells issue, 2026-12-19, with invgr_1, tapgr and fillgr_1 in [library].

| finding | test or run | state |
|---|---|---|
| DR1: pSD as full-width bands cannot give the rings their sides | templates/ring12.toml gives pSD x edges in the NMOS band (`nmos.psd_side`), and the PMOS pSD stops pSD.d1 short of the ntap sides. template.py checks pSD.a, pSD.c1, pSD.d, pSD.j, pSD.i and pSD.d1; tests/test_template.py holds each one grid step past. tests/test_synth.py `test_rings_close_with_one_implant`: in invgr_1 the ptap ring lies wholly in pSD and the ntap ring wholly outside it, and each closes around its device. `test_tie_cells_are_solid_columns`: tapgr and fillgr_1. The sign-off run: drc and abutment pass for the three cells. | answered for the three cells |
| DR2: the block must hold every row cell with devices | The routed check needs trit_reg4, which is not built. [library] holds only invgr_1, tapgr and fillgr_1. | open: signoff/pending `inlaycell:routed`, `brief:block:trit_reg4` |
| DR3: the project's ngspice runs cannot load the kit's models | spice.py is not written yet. | open: `brief:tool:spice` |
| DR4: planted faults must touch what is rebuilt | Each [[fault]] patches a source that synth reads (src/inlaycell/draw/ring.py, tests/cases/rules.json), and its build is `make gds CELLS=invgr_1`, which only draws. The sign-off run's faults check caught all three: strap_cut by lvs ("port VDD lacks 1 sg13_lv_pmos body"), strap_cut_ptap by lvs ("port VSS lacks 1 sg13_lv_nmos body"), rule_lowered by drc (Gat.c, 2 errors). tests/test_faults.py: each patch applies to a clean copy and is a [[fault]] entry. | answered for strap_cut, strap_cut_ptap and rule_lowered; rs_swapped and diode_open open with trsd_1 |
| DR5: the rebuilt check cannot compare views written in place | synth writes only under build/; `make views` copies build/lef into lef/; [[rebuilt]] pairs lef/*.lef with build/lef/*.lef. The sign-off run: rebuilt passes, 4 of 4. | answered for LEF; Liberty pairs come with char |
| DR6: the rules reader cannot read the maximal deck as planned | src/inlaycell/rules.py takes each maximal value from the "= N" that ends the output text, checks it against the block's one number where there is one, reads the kinds exact and max, and merges the JSON tables as the main deck does (sg13g2_tech_default.json wins). tests/test_rules.py: each kind, the text form, a block with no number and with several, the merge order, a garbled value, a block that disagrees with its text, a missing key, a missing file, the made-up kit nokit. CI regenerates the fixture (`make rules`) and compares it. | answered; one deviation below |
| DR7: the budget of characterisation and of `make lib` | char is not written. CI's time for this issue is in its closing note. | open: `brief:tool:char` |
| DR8: tie Activ more than LU.d from a Cont | template.py checks `strips.tie_run` against LU.d and LU.d1 (tests one step past each). synth estimates the longest run of each ring's tie Activ from the rail-strip Cont and stops where it passes `strips.tie_run`; inner-strip Cont are not drawn yet. The widest cell drawn, invgr_1 (1.92 um), passes drc alone and in abutment in the sign-off run. | open for wider cells: `brief:tool:inner-strip-cont` |
| DR9: exhaustive placement does not end in time | The placer is not written; synth draws one NMOS and one PMOS on one input. | open: `brief:tool:place-route` |
| DR10: a cut ptap strap may go unseen by LVS | Run on invgr_1 with each ring's rail-strip Cont left out, as planted faults in the sign-off run: the ntap cut fails lvs ("port VDD lacks 1 sg13_lv_pmos body; unmatched nets of the layout: well@(-0.24,2.32)") and the ptap cut fails lvs ("port VSS lacks 1 sg13_lv_nmos body; unmatched nets of the layout: untied_substrate"); drc stayed clean in both. Both stay as [[fault]] entries. A further run: with `tap = "tapgr"` in [library], signoff takes the row cells as tapless, does not judge a cell's ties to its wells, and neither cut fails lvs; the configuration therefore names no tap, since every cell here ties its own wells. | answered |
| DR11: a patched generator in a fault's copy may not be the code that runs | The Makefile runs `PYTHONPATH=src python3 -m inlaycell`; strap_cut and strap_cut_ptap patch src/ and are caught in the sign-off run. | answered |
| DR12: shared-strip Cont must land where the flipped row's land | template.py checks `strips.cont_x0` against the site centre (tests one step past); tests/test_synth.py `test_rail_strip_contacts_on_site_centres`. The sign-off run: abutment passes, 21 side-by-side junctions in 7 rows, flipped rows sharing rails. | answered for the three cells |

DR6's deviation: the kit's maximal deck has two blocks whose one number disagrees with their text: Rsil.c
(block 1.0, text 0.00) and LBE.b2 (block 250000, text 30000). The plan says such a block stops the run; that
would stop every run on the shipped kit. rules.py lists exactly these two disagreements, leaves both rules
out of rules.json, and still stops on any other disagreement or on a change to these numbers; the generator
asking for either rule stops, since rules.json does not give it.
