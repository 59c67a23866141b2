Design review
=============

Before design work the plan went through one round of three independent readings. One looked for faults in ordinary operation, one at limits, errors and mode changes, and one at the budgets. Each finding came with a concrete failing case, and the plan was fixed after the round. The findings keep their identifiers DR-1 to DR-20. A later reading of the change to keepers enabled by the select gave DR-21 to DR-25, one of the audit's severities and the crowded block gave DR-26 to DR-30, one of the audit's net rules gave DR-31 to DR-34, and one of the access point as the router takes it gave DR-35 to DR-37 (below).

Where a finding is covered by a later step of the plan (the plan's section Order of work), the part is not built yet and stands in signoff/pending under the key given.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - Magic's ``lef write`` on a GDS labelled as planned gave CLASS BLOCK with no SITE or SYMMETRY, and pins in the order A Y VGND VPWR VNB VPB. The sign-off lef and lvs port_order items then fail, and the router takes every cell for a macro with a halo.
     - serious
     - The LEF script sets LEFclass, LEFsite unit, LEFsymmetry "X Y" and each port's index, direction and use from the .subckt line before ``lef write``.
     - tests/test_lef_header.py compares each LEF's MACRO header and pin order with the .subckt line. The lef check and the lvs port_order items of ``signoff run``.
   * - DR-2
     - With an lvt pass pfet (L 0.35) and a keeper, the state A=1 B=1 C=0 draws 9.45 pA from VPWR while 3.16 nA (8.7 nA at ss) flows from input B through the off pfet into input C. Measured at the supplies, the cell reads 0.68 of the peer while it leaks 229 times more.
     - serious
     - Hold leakage and Liberty leakage are the power delivered by every source, inputs included. A second run drives the inputs through inverters on their own measured supply.
     - The hold_carrymux bench counts every source. tests/test_hold_bench.py runs it on that circuit (tests/cases/carrymux_lvt_keeper.spice) and checks that the state reads more than 100 times the peer's worst state and that the inverter-driven run agrees. The review's 3.16 nA was read at ngspice's default 27 C: a one-off run of the bench at 27 C during this landing, not kept, read 3.16 nA. At tt (25 C) the bench reads 2.79 nA, so the test of at least 3 nA stays in as a listed miss (plan:miss:dr2_input_current). The fault input_leak fails spec:carrymux_hold_leakage. The characteriser's Liberty leakage counts every source too, and the arcs check of ``signoff run`` compares three states of each cell with its own simulation of all sources.
   * - DR-3
     - The routed block came after the remaining cells, while the statement of work puts the central cells and the block first, and sign-off needs [routed] as soon as a row cell exists.
     - serious
     - The block is step 3 with the cells built so far. Each later cell joins it when the cell lands.
     - ``make block`` places and routes subcell_demo with every row cell (doc/block.rst), and ``signoff run`` passes routed with no pending row for it. The block's tie, buffer and antenna steps stay off until those cells land (plan:block rows of signoff/pending).
   * - DR-4
     - The locked spec rows read hold_carrymux.leakage_ratio and the like, while the plan had a single bench called hold. Every row would fail for a missing figure.
     - serious
     - One bench per GDI cell (hold_carrymux, hold_fullcarry, hold_incbit, hold_grant) prints the figures under the names of the rows.
     - Steps 2 and 6. ``signoff run`` finds every locked figure. Listed in signoff/pending as plan:bench:hold_carrymux, plan:bench:hold_fullcarry, plan:bench:hold_incbit and plan:bench:hold_grant.
   * - DR-5
     - Checking every pair of cells of sky130_fd_sc_hd (433) and sky130_fd_sc_hs (390) in four flips is 680,824 checks at 1.4 ms, 7.9 minutes on 2 cores, on top of a plan at 58 of its 60 minutes, with a report over 200 KB.
     - serious
     - Side edges are grouped by profile, clipped to each layer's spacing rule (26 profiles in hd, 38 in hs), and each pair of profiles is checked once (8,480 checks, about 12 s). The report gives the profile matrix and a table from cell to profile.
     - The abutment check (doc/audit.rst, section Abutment), which groups each layer on its own and skips the pairs that their strips prove clean. CI's audit stage prints the survey's time, and doc/budget.rst keeps the hd survey on one core from scripts/audit_speed.py. tests/test_audit_wells.py::test_equal_profiles_share_one_number_and_one_check and ::test_one_unit_change_makes_a_new_profile. tests/test_abutment_direct.py draws 300 pairs of single-row hd cells with a fixed seed and checks each in both orders and all four flips by a second method of its own, the two whole cells placed side by side and measured on their merged shapes with no profile. Both methods find nothing on every pair, and agree on eleven planted cases on copies of hd inv_1, among them psdm arms 0.189 and 0.190 um from the joint.
   * - DR-6
     - No measured GDI variant meets the hold-leakage limit. The lvt variant leaks 3.15 nA (217 times the peer) at A=1 B=0 C=1. hvt keepers of L 1 to 4 um win against the hvt pass pfet and hold the wrong level (1.6 to 9.0 uA). An lvt pfet of L 1 is overwritten by a keeper of L 4 at ss but not at tt. A pfet_01v8_hvt of W 0.42 and L 7 stops ngspice at ss.
     - serious
     - The carry-mux starts with a sweep of pass flavour, width and length against keeper strength at tt and ss. Keepers must be overwritten at both corners with a stated margin on the extracted netlist, stacked where more length is needed. Pass-device off current is budgeted in each state. The locked limit is not eased, and a row still unmet after three designs stays pending with their records.
     - benches/carrymux_sweep.py, whose keeper forms all miss the overwrite margin (doc/carrymux.rst). The chosen design keeps no node, so the keeper bench has nothing to judge in it. hold_carrymux.leakage_ratio at tt in ``signoff run``.
   * - DR-7
     - A hold state had no defined measuring time. After B falls, the lvt node is at 0.377 V at 5 ns, 0.278 V at 80 ns and 0.148 V at 20 us, and the leakage follows it (0.81 nA, 63 pA, 8 pA). The ratio reads 4.3 at 80 ns and 0.56 at DC. With a keeper, a DC point can land in either state for one input vector.
     - serious
     - Each state is reached by a transient from the previous one and measured as a DC operating point seeded from its end, as sign-off does. An output that changes level in that step is an error. The node's time to settle within 10 % of a rail is a figure of its own.
     - The hold_carrymux bench does so, and a state whose output changes level in the DC step is a failure. tests/test_hold_bench.py applies tests/faults/read_at_80ns.patch to a copy of the bench, and the cross-check against the inverter-driven DC run fails. The characteriser seeds its leakage points the same way, and tests/test_char.py checks that it gives the hold bench's power in all eight states of the lvt case with a keeper, within 2 %. Node levels are not compared, because the characteriser reports none.
   * - DR-8
     - The audit kit found no boundary in the kit's libraries, which carry 236/0 and 81/4 and no 235/4. The hs GDS has a database unit of 0.0009999999999999998 um, so a grid test in floating point flags every vertex. hd has cells two rows high and declares SYMMETRY X Y R90, and the merged hs LEF has a pin with no USE and no FOREIGN lines.
     - serious
     - Each template has a boundary-layer key. Grid tests run in integer database units. The reader takes multi-row cells, R90 and a missing USE. A check that could not run fails even with ``--survey``.
     - tests/test_audit.py: grid and rails run on hd inv_1 and hs inv_1 with no finding, the hs grid works in whole database units, a template with a key absent or unknown or the kit nokit fails, and a check that could not run exits 2 with ``--survey``. The hd and hs surveys read every macro of their LEF (reports/audit). The wells, implants and abutment checks read each row of a multi-row cell as a row of orientation N (tests/test_audit_wells.py::test_nwell_gap_in_the_second_row_is_placed_in_the_cell).
   * - DR-9
     - The planned hand check of node swing is off by more than 2. The bare hvt MUX holds its node at 0.442 V while the pass pfet's threshold at that bias is 1.04 V, and at 1.438 V where 1.8 V less 0.935 V gives 0.865 V. The held level is set by subthreshold currents.
     - serious
     - Node swing is compared with a second simulation of the pass device and the node's DC load at the same seeded point.
     - The hold_carrymux bench runs the second simulation at the state whose node lies farthest from its rail. In tests/test_hold_bench.py the bare hvt MUX (tests/cases/carrymux_bare_hvt.spice) holds a weak 0 of 0.27 V with gmin 1e-15, the two agree to 0.002 %, and tests/faults/swap_pass_flavour.patch is caught (72 %).
   * - DR-10
     - With the ``subcell`` PCell library registered, KLayout rebuilds stored PCell geometry on reading (a 0.65 um box reads back as 0.75 um).
     - minor
     - Cells are written flat and without PCell context.
     - tests/test_pcell_readback.py reads each GDS with the library registered and compares it with the stored geometry.
   * - DR-11
     - Magic writes a pin's whole net (a second li1 piece, a met1 strap) as its PORT, so a comparison with the labelled shapes alone reports metal that is in fact on the pin.
     - minor
     - The lefgds check takes a pin's net from its labels, on nets traced through li1 and every metal and via up to met5.
     - The lefgds check (the Audit kit note, section Pins against nets). tests/test_audit.py puts the test cell's li1 rails on their nets through the mcons alone, and our carry-mux, whose LEF pins B and C carry met1 straps, audits clean. The fault lef_pin_uncovered is caught in ``signoff run``.
   * - DR-12
     - The met1 x tracks are not symmetric under flips, so an access point on one of them leaves its track when the cell is mirrored.
     - minor
     - Access uses the li1 x tracks and the met1 y tracks only, as the plan and the Cell template (section Tracks and access points) state.
     - The access check finds its points on the li1 x and met1 y tracks in every flip, and says where the tracks fall differently (test_least_count_over_flips_in_both_orders, test_site_that_is_no_whole_number_of_pitches_gives_a_frame_for_each_phase). The fault no_access.
   * - DR-13
     - The only hs LEF on the machine is the platform's merged LEF, whose VNB and VPB squares on met1 come from the platform and not from the library.
     - minor
     - The hs report names its inputs and where those findings come from.
     - The hs template's note, printed in reports/audit/sky130_fd_sc_hs.txt, and the Audit kit note (section Surveys), which counts those findings. The wells, implants, taps and abutment checks read the GDS alone, so the platform's squares give them nothing, and the hs report of this step has no finding of theirs but one implant profile (section Surveys).
   * - DR-14
     - The plan's keeper figure of 7.4 uA came from an ambiguous DC point.
     - minor
     - The plan quotes the transient figures (1.6 to 9.0 uA).
     - The sweep's keeper margins solve each transition as a DC point with the keeper held at the old state. The chosen design has no keeper.
   * - DR-15
     - An lvt device inside the single hvtp band needs a hole that keeps 0.74 um from its gate to any hvt gate (lvtn.9) and clears hvtp.4. Magic's rules check this.
     - minor
     - The Frame cuts the hole (``hvtp_holes``).
     - The hvtp hole of subcell__carrymux_1, and the sign-off drc and abutment checks, which run Magic's rules.
   * - DR-16
     - Areas against hd mix two templates, since a site here is 1.277 times the hd site.
     - minor
     - The study gives areas in sites too, beside the matching hs cell.
     - Step 7, the study. Listed in signoff/pending as plan:step:study.
   * - DR-17
     - A fill cell with rails alone leaves an nwell gap of 0.10 um (fill_1).
     - minor
     - Fill cells use the whole Frame.
     - subcell__fill_1 is drawn with the whole Frame, and the sign-off abutment check.
   * - DR-18
     - A [[rebuilt]] entry needs the same file name on both sides.
     - minor
     - Built and committed audit reports share their names.
     - reports/audit/LIB.txt and build/audit/LIB.txt, held equal by [[rebuilt]] in ``signoff run``.
   * - DR-19
     - Deep nwell for dynamic-threshold nfets does not fit a 3.33 um row.
     - minor
     - Those cells are double height (the site unitdbl) or a block of their own.
     - Later steps. Listed in signoff/pending as plan:later:dynamic_threshold.
   * - DR-20
     - The 2-core budget adds to 58 of the 60 minutes with ``signoff run`` not yet measured.
     - minor
     - The first landing measures every stage.
     - doc/budget.rst, and the stage times that .ci/run prints.

Second review
-------------

A second review of the plan, by reading alone, found three more cases. For this landing we ran the shortest simulation of each case that could be run here. The figures come from ngspice DC operating points at tt, 1.8 V and 25 C, on the kit's SPICE of sky130_fd_sc_hd__mux2_1 and maj3_1 and on the plan's GDI MUX before layout, with the power taken from every source. The decks were run once and are not kept in the repository; the hold benches of step 2 measure the same quantities on the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Simulator gmin
     - ngspice's default gmin (1e-12 S) sits across every junction and adds 1.8 pA for each one reverse-biased at 1.8 V. Over the eight states of mux2_1 it gave 7.2 to 9.9 pA of the supply current, 68 to 85 % of it. The plan's fourth-row MUX read 2.10 times the peer with the default gmin and 2.97 times with gmin 1e-15, so the case held. abstol alone changed nothing. Going from 1e-15 to 1e-16 moved every figure by less than 0.6 %.
     - serious
     - [spice] in signoff/subcell.toml sets gmin and abstol to 1e-15 for every simulation that sign-off runs, so every leakage run and its peer use them. The hold benches must also show that a further tenfold cut of gmin moves each figure and the ratio by less than 1 %.
     - The [spice] options now. Step 2, the hold benches, for the tenfold cut. Listed in signoff/pending as plan:review:gmin_hold_benches.
   * - Full-carry pass device
     - The plan keeps an hvt pass pfet in the full-adder carry. The plan's figure of 0.44 V and 4.3 nA without a keeper was reproduced with the default gmin, and it is set by gmin. With gmin 1e-15 the bare hvt MUX still reaches 86.6 pW in its worst state against 24.9 pW (twice maj3_1's 12.44 pW). With an hvt keeper of L 1 or 4 it draws at least 0.8 nW, or the keeper wins at 3 to 9 uA with a wrong output. The case held.
     - serious
     - subcell__fullcarry_1 was sized by a sweep of its own (doc/fullcarry.rst). The drawn cell keeps hvt pass pfets and restores both GDI nodes with two assists each, as the carry-mux does, and reads 1.68 times maj3_1's hold power at tt. The long lvt pass pfet, with assists, read 2.30 (design 6 of that sweep), and no form with a keeper was needed.
     - ``make sweep-fullcarry`` and the hold_fullcarry bench in ``signoff run`` (fullcarry_hold_leakage and fullcarry_output_swing pass).
   * - Row edges
     - The audit kit's abutment check, as planned, compares side edges only. A diffusion 0.10 um from a top or bottom edge is 0.20 um from its mirror in the next row, below difftap.3 (0.27 um), and would pass every check of the kit. Nothing was run, because the kit's checks are not built yet. Sign-off's own abutment array places each of our cells above and below itself, so our library is held to it already.
     - serious
     - The check also compares top and bottom edges with mirrored neighbours at every site offset, or reports any shape that is not shared and lies closer to those edges than half its spacing rule. A test case lies just past the limit.
     - The abutment check's row bands (doc/audit.rst, section Abutment). tests/test_audit_wells.py::test_diffusion_below_the_top_edge draws a diffusion 0.10 um below the top edge (0.20 um from its mirror, an error), 0.134 um below it (0.268 um, an error) and 0.135 um below it (0.27 um, clean).

Restoring forms of the GDI node
-------------------------------

The plan's section on hold levels was changed from a full keeper to keepers enabled by the select, and one more reading looked for faults in that change. Its first finding changed the plan again, to assists, and the specification gained the corner ss_cold. The sweep of doc/carrymux.rst reran each case on our own bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-21
     - The conditional keeper fails in the cold. From A=1 B=1 C=1 to A=0 B=0 C=0, X is still high 1 us after the edge at ss_cold, because the pfet's weak 0 (0.96 V after 5 ns) and the nfet's weak 1 (0.87 V) overlap around the restoring inverter's threshold (0.70 V).
     - serious
     - The specification has the corner ss_cold. M is restored by two assists, which are right at every corner.
     - The sweep: every form in which a keeper restores the pass pfet's weak 0 gives wrong levels at ss_cold (designs 0 to 4, 8 and 9), and so does the first drawn carry-mux. The chosen design is right in all 57 arrivals at tt, ss and ss_cold, on the extracted netlist too. ``signoff run`` judges logic and arcs of every cell at ss_cold, on the Liberty that the characteriser writes (doc/characterisation.rst).
   * - DR-22
     - The carry-mux's sizes, reused, push other GDI cells over the hold-leakage limit (grant 2.44, incbit 2.01 times their peers with one conditional keeper a node).
     - serious
     - Each GDI cell is sized by its own sweep and hold bench. A shared input's inverter is shared, and an assist or keeper that can never act is left out.
     - Step 6, hold_grant and hold_incbit at tt. Listed in signoff/pending as plan:step:gdi_cells.
   * - DR-23
     - The plan read the hd Liberty's leakage in nW, while its leakage_power_unit is 1nW and mux2_1's values are 0.99 to 7.17 pW.
     - minor
     - Peers come from their extracted netlists in the same deck. The hold bench reads build/extracted/sky130_fd_sc_hd__mux2_1.spice, written by ``signoff extract``.
     - The hold_carrymux bench, which fails when that netlist is missing.
   * - DR-24
     - The probe seeded each DC point from the expected levels, not from the end of the transient.
     - minor
     - The hold bench seeds from the transient's end. Arrivals that leave every net on the same side of vdd/2 share one DC point (8 for the carry-mux, 12 for mux2_1 at tt), because ngspice takes about 0.4 s to expand each copy of a cell. One DC point for every one of the 57 arrivals gave the same figures to six digits (15.1988 pW and 12.3718 pW, the sweep's design 20 at tt).
     - tests/test_hold_bench.py, and the hold bench's report in each run folder.
   * - DR-25
     - Speed ratios mixed pre-layout and extracted netlists, and 3 fF more on the node moved a keeper form's slow edge from 3.05 to 4.20 ns.
     - minor
     - Each figure of the sweep's table names its netlist. The chosen design is rerun on its extracted netlist.
     - doc/carrymux.rst.

Carry-mux redesign
------------------

Cases that the redesign met while its benches were written.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - First drawn carry-mux in the cold
     - The first drawn design (full keeper, lvt pass pfet W 0.84 L 1.0, keepers L 4) gives 27 of 57 arrivals a wrong level at ss_cold in the sweep, and 2.99 times the peer's hold power at tt.
     - serious
     - Replaced by the two-assist design.
     - The sweep, design 0.
   * - Keeper against a weak pass
     - With one assist and a pfet keeper enabled by AB (designs 5 to 7), the transient is right at every corner, but while AB lags A the keeper holds M high against the pass pfet's weak 0. Solved as a DC point with the keeper's gate and enable at the old state, M stays 18 to 40 % of vdd on the wrong side of the threshold.
     - serious
     - The sweep requires a keeper margin of 10 % of vdd, so these forms are not chosen. Their figures stand in the table.
     - The sweep's keeper margin column.
   * - Bare node and gmin
     - On the bare hvt MUX a tenfold cut of gmin moves a hold figure by 70 %, because the node's weak level is set by currents of a few fA.
     - minor
     - The bench fails when any figure moves by 1 % or more. The chosen design's figures move by at most 0.53 % (ss_cold, CI run of commit 59f0487).
     - tests/test_hold_bench.py (the bare hvt run fails that check), and the gmin_move_pct figure of every hold_carrymux run.
   * - Settling read at a sample
     - The bench took a node's settling time at the last sample outside the 10 % band. After C falls on the bare hvt MUX it read 0.020 ns where ngspice's own measure gives 0.046 ns, because the node crosses the band's edge up to one time step after that sample.
     - minor
     - The bench interpolates the crossing of the band's edge, and reads 0.045 ns.
     - tests/test_hold_bench.py, test_delay_and_settling_against_ngspice_measures.

Characterisation, block and audit
---------------------------------

Cases met while the characteriser, the routed block and the first audit checks were built.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Step across a fast edge
     - With ngspice's default chgtol and trtol, the characteriser's step grew to 40 ps across the carry-mux's 25 ps output edge after a 0.65 ns input slew, and the slew table read 44.9 ps where the re-simulation of ``signoff`` gave 25.9 ps (+74 %).
     - serious
     - The characteriser's decks set chgtol=1e-17 and trtol=1 and cap the step at 20 ps. The same point reads 25.7 ps, and a 2 ps cap gives 25.4 ps.
     - The arcs check of ``signoff run``, 107 items within 1.5 %.
   * - Routing on no layer
     - The sky130hs platform's KLayout technology file, read by KLayout 0.30.8, maps none of the DEF's routing layers, so 6_final.gds held every wire on 1/0 to 12/0. DRC in KLayout and Magic passed that GDS, because it held no wire on a real layer.
     - serious
     - The block's platform copy takes the technology file of the sky130hd platform, which maps the same layer names (doc/block.rst).
     - The routed check of ``signoff run``, whose LVS matched 90 devices only after the fix.
   * - Wells missing from the hs technology LEF
     - The hs technology LEF has no nwell or pwell layer, so OpenROAD reads the VPB and VNB ports of our LEF without shapes and warns once an instance pin (ODB-0034).
     - minor
     - None needed: the platform's global connections join VPB and VNB to the supplies.
     - The routed check's LVS.
   * - Boundary of two-row kit cells
     - In seven two-row level shifters of hd, 236/0 holds one row while areaid.standardc (81/4) and the LEF SIZE hold two, and ten hd cells carry no 236/0 at all.
     - minor
     - The kit's templates take 81/4 first, and the grid check reports the disagreement.
     - reports/audit/sky130_fd_sc_hd.txt, and tests/test_audit.py (no check that could not run on hd).

Audit severities
----------------

The plan gained severities for audit findings, labels read from the cell itself and a crowded routed block, and one more reading looked for faults in that change on copies of hd cells and of ours (DR-26 to DR-28) and in the block's flow (DR-29 and DR-30). Reading each finding of the hd survey against the layout gave the other cases. Each case is a test in tests/test_audit_cases.py on a copy built at test time (the Audit kit note, section Cases on copies of kit cells).

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-26
     - a2111oi_1 with one poly vertex moved right by one database unit: the single grid finding grew to 5 vertices and still named 122/16 first, so a severity taken from that layer would file a mask defect as a warning.
     - serious
     - Off-grid vertices on mask layers and on the other layers are two findings, an error and a warning. The template lists the mask layers with their source, and the [[fault]] off_grid quotes "error".
     - test_off_grid_poly_vertex_is_an_error_beside_the_marker_warning, test_mask_and_marker_vertices_are_two_findings_in_either_order, and the fault off_grid of ``signoff run``.
   * - DR-27
     - mux4_2 with S0's li1 cut from y 1.29 to 1.43 um gave a report byte-identical to the clean cell's, because the net was traced from all labels together and the cut piece joined the pin again through the other label.
     - serious
     - Each labelled li1 or met1 piece is traced on its own. A note is given only where the piece reaches the LEF pin, and a piece that nothing reaches is an error.
     - test_mux4_s0_cut_is_an_error and test_mux4_s0_clean_is_a_note.
   * - DR-28
     - The carry-mux with its labels in a child cell and the lef_pin_uncovered patch gave six "no label" findings, the same as a clean cell of that kind, and no off-net finding.
     - serious
     - "Pin labelled only in a child cell" is an error of its own, and the net rules still run from the child's labels and pin shapes.
     - test_labels_in_a_child_cell_with_the_uncovered_pin.
   * - DR-29
     - The crowded block's band of abutting cells was planned to be fixed after the floorplan, while the floorplan step runs tie repair and buffer removal before any placement hook but FOOTPRINT_TCL, and the router's pin access skips a pin with no net, so the band could be changed or go unanalysed.
     - serious
     - The band is placed in FOOTPRINT_TCL, FIXED and dont_touch, every band input is driven, and block/report.py checks place, orientation and pin access per master and orientation.
     - Not built yet, because the crowded block needs buf_1 and tie_1 (plan step 7). It stands in signoff/pending as plan:step:study and the plan:block rows.
   * - DR-30
     - Step 6 needed tie_1, which comes in step 7, for the block's constants.
     - minor
     - The block's constants come from ports until tie_1 exists.
     - subcell_demo has no constant yet. plan:block:tie_cells in signoff/pending.
   * - Template rail width
     - The hd template set the met1 rail to 0.46 um and cited the followpin of the sky130hd platform's pdn.tcl, which is 0.48 um. A copy of buf_1 whose met1 rail is 0.47 um wide over 0.6 um passed.
     - serious
     - The template takes 0.48 um from the cited line, and the narrow rail is an error.
     - test_hd_met1_rail_width_is_the_followpin_width reads pdn.tcl; test_met1_rail_narrow_over_600_nm.
   * - Slot in a rail
     - A slot inside buf_1's li1 rail that left 0.095 um from x 0.96 to 1.15 um passed, because the widths were sampled between the polygon's outer edges only.
     - serious
     - The rail is sampled at the x edges of its holes too.
     - test_slot_inside_li1_rail.
   * - Pin with no pin shape
     - A copy of buf_1 with no 67/16 or 68/16 shape and the upper rectangle of X moved into OBS passed, because coverage was skipped where a pin had no pin shape.
     - serious
     - The cell report lists coverage of each such pin under "not measured" with the reason, and OBS over the pin's own metal is an error.
     - test_pin_with_no_pin_shape_is_not_measured_and_obs_part_is_found.
   * - Met1 pin over li1
     - buf_1 VGND, dfsbp_1 SET_B, xor2_2 B and clkinv_16 A were reported as covering 0 or 50 % of their pin shapes, equal to a real miss, where the met1 pin covers the li1 pin shape from above and an mcon joins them.
     - serious
     - Coverage is seen from above on li1 and met1 together. Such a pin is a note, where each labelled piece reaches the met1 pin.
     - test_met1_pin_over_li1_pin_shape_is_a_note, and the 90 notes of the hd survey.
   * - Labels of child cells
     - macro_sparecell drew four "label with no LEF pin" findings and a 10 % coverage of LO from the labels and pin shapes of its child cells.
     - minor
     - Labels and pin shapes are read from the cell itself.
     - test_sparecell_reads_its_own_labels.
   * - A strap taken for a rail
     - In the two-row level shifters an li1 strap inside the gap of the middle li1 rail was reported as a misplaced rail beside the short rail.
     - minor
     - An li1 piece on the row edge is rail only where an mcon joins it to the met1 rail. A gap of the li1 rail at an inner row edge of a multi-row cell, wholly inside the cell, is a warning, because nothing abuts there.
     - test_level_shifter_middle_rail_is_one_finding, test_li1_strap_with_no_mcon_is_no_rail and test_short_li1_rail_at_an_outer_edge_is_an_error.

Audit net rules
---------------

Copies of kit cells and of our template, each with one defect drawn in, showed five defects that the grid, rails and lefgds checks passed, and an output pin joined through poly that they filed as a note. The plan then gained two pins on one net, isolated gates, nets traced up to met5, inner rails at the side edges and required template layers. One more reading looked for faults in that change with short klayout.db probes on the hd and hs GDS (DR-31 to DR-34), and the plan was fixed after it.

Connectivity is now extracted once a cell with klayout.db's LayoutToNetlist, through li1, mcon, met1 and every via and metal up to met5, and again with poly, the licons over poly and the licons on diff or tap. A licon on diff or tap joins nothing and only marks a net that reaches a source, drain or tie. Every net rule is a lookup on these nets (the Audit kit note, section Pins against nets). The failing result of each of the six cases below is that of the code of commit 39dd567 on the same copy, and each case is a test on a copy made at test time.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-31
     - Two pins on one net, traced through poly, gives false errors on tie cells. conb_1 of hd and hs joins HI to VPWR and LO to VGND through poly, and hd macro_sparecell joins LO to VGND through its conb.
     - serious
     - The rule reads the metal nets, on which no hd or hs cell carries two labelled pin names. Two pins joined only through poly are a kind of their own. Such a join is an error, or a note where it is gone once the poly under poly.short (66/15) is left out, as in conb_1.
     - test_conb_1_joins_through_poly_short_are_notes, test_conb_1_join_through_poly_without_short_is_an_error and test_sparecell_reads_its_own_labels.
   * - DR-32
     - An isolated gate, first worded as a gate whose poly reaches no diffusion, can never be found. Every gate is poly over diffusion, and the traced layers keep only the licons over poly.
     - serious
     - A gate's net reaches diffusion only through a licon on diff or tap outside poly (a source, drain or tie). The templates gain diff (65/20) and tap (65/44). The rule starts from the same labels as the pin rules, to avoid a gate finding where the labels lie in a child cell.
     - test_gate_with_a_licon_one_unit_onto_the_diff, test_gate_with_no_licon_at_all_is_isolated and test_carrymux_with_labels_in_a_child_has_no_gate_finding. A survey of hd and hs with the code of this step gives no isolated gate.
   * - DR-33
     - Tracing each net by repeated region passes cannot meet the plan's 10 s budget. The hd survey took 11.2 to 14.3 s on one core with three checks, one trace from a gate costs 0.7 to 3.3 ms, and hd has 8,359 gates in 433 cells, which would add about 15 to 20 s.
     - serious
     - Connectivity is extracted once a cell with LayoutToNetlist, through metal alone and again with poly, and every net rule is a lookup. A cut li1 piece stays a net of its own, and per-piece coverage (DR-27) is no weaker.
     - The hd survey's time on one core, measured by scripts/audit_speed.py against the commit before this step, with the two run alternately (figures in the Audit kit note, section Surveys).
   * - DR-34
     - Tracing to met5 turns the notes of probec_p_8 into errors from its own LEF. X's met3 label and pin shape lie on a met3 piece that the LEF lists whole as OBS. The LEF cuts a notch with an OBS square into the met5 of VGND and of VPWR, and splits X's met5 in two.
     - minor
     - None to the rules. The findings stand: X's met3 under OBS, the OBS squares in the met5 of VGND and VPWR, and 0.26 um2 of met5 under neither PIN nor OBS in the 0.1 um gap between X's two met5 rectangles.
     - test_probec_p_8_intact_shows_the_findings_of_its_own_lef, which expects these four errors with their places. The hd survey lists them with their coordinates.
   * - Pins bridged on met1
     - hd inv_1 with A's li1 and Y's li1 joined by a met1 bridge on two mcons, the bridge listed as LEF OBS, gave two notes (pin shape outside the LEF pin, joined to it through metal, for A and for Y) and exit 0.
     - serious
     - Two labelled names on one metal net, or a LEF pin shape on another pin's net, is the error two pins on one net. The note joined through metal is given only where the net holds that pin alone. Where both pins are USE POWER or both GROUND the join is a warning (two supply pins of one use on one net). The sky130hs platform's VNB and VPB squares on the VGND and VPWR rails are of that kind, and the platform's pdn.tcl connects VNB to VGND and VPB to VPWR with add_global_connection.
     - test_inv_1_with_a_and_y_bridged_on_met1_is_an_error, test_inv_1_clean_has_no_join, test_second_label_on_the_pin_li1_joins_two_pins, test_second_label_one_unit_apart_is_no_join, test_lef_pin_on_a_supply_rail_by_its_use and test_hs_platform_body_squares_are_joins_of_one_supply_use.
   * - Gate cut from its pin
     - hs dfstp_1 with SET_B's li1 cut between the licon to its gate poly (x 5.16 um) and the mcon to the met1 pin (x 5.435 um) gave no finding beyond those of the clean cell.
     - serious
     - A gate whose net through poly, licon and the metals holds no label and no licon on diff or tap is the error isolated gate (DR-32).
     - test_dfstp_1_with_set_b_cut_from_its_gate_is_an_error, test_dfstp_1_clean_has_no_isolated_gate, test_gate_with_a_licon_one_unit_onto_the_diff, test_gate_with_no_licon_at_all_is_isolated and test_carrymux_with_labels_in_a_child_has_no_gate_finding.
   * - Upper metals deleted
     - hd probec_p_8 with via2, met3, via3, met4, via4 and met5 deleted gave the same two notes as the intact cell (pin on layers that the audit does not trace, for VGND and VPWR).
     - serious
     - Nets are traced up to met5. The note pin on layers that the audit does not trace is given only for a LEF pin with no shape on li1 to met5.
     - test_probec_p_8_with_its_upper_metals_deleted_is_an_error, and test_probec_p_8_intact_shows_the_findings_of_its_own_lef (DR-34).
   * - Inner rail open at a side edge
     - hd lpflow_lsbuf_lh_isowell_4 with its inner li1 rail (y 2.72 um) cut from x 0 to 0.1 um, and the same rail left only 0.4 um long, each gave the warning short li1 rail at an inner row edge.
     - serious
     - A gap of an inner li1 rail that reaches a side edge is the error inner li1 rail open at a side edge, because the neighbour's li1 rail ends there. A gap wholly inside the cell stays the warning short li1 rail at an inner row edge.
     - test_inner_rail_gap_at_a_side_edge_is_an_error and test_inner_li1_rail_gap_at_or_one_unit_inside_a_side_edge.
   * - Template without pin layers
     - templates/subcell.toml with its pin keys removed gave exit 0 even with ``--fail-on warning``. Every coverage was listed as not measured, with an empty layer name in the text.
     - serious
     - A template must give every layer that a rule reads: poly (drawing and poly.short), licon, diff, tap, li1 and met1 to met5 (drawing, pin, label and LEF name), and mcon and via to via4. A missing or empty key is refused with exit 2. A rule not measured on a cell fails the run without ``--survey``, in the command line (exit 1) and in the pytest plugin, and the library report counts it.
     - test_template_without_its_pin_layers_exits_2, the new cases of test_bad_template_fails, test_rule_not_measured_exits_1_and_0_with_survey and test_pytest_plugin_fails_a_rule_not_measured.
   * - Output joined through poly
     - A pin joined to its LEF shape only through poly gave a note on an output as on an input (hd a31oi_2 with A1 declared an output in the LEF copy).
     - minor
     - On a pin that the LEF does not declare INPUT, both joins through poly are warnings (LEF pin shape joined to its net through poly on an output, and pin shape joined to its LEF pin through poly on an output), because the pin's current would run through poly. On an input they stay notes.
     - test_a31oi_2_a1_as_an_output_joined_through_poly_is_a_warning and test_output_joined_through_poly_is_a_warning.

Audit access
------------

Cases met while the access check was built, on our cells, on the kit's and in the routed block.

.. list-table::
   :header-rows: 1
   :widths: 18 32 8 22 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - One access point on the carry-mux's A
     - The access check's first run on our library gave subcell__carrymux_1's input A one point, (0.72, 1.295) um. AB's drain holds the next li1 x track and B's contact the met1 y track above, so the pin's li1 reaches no second crossing. The router had reached A at that point and at two off-track points.
     - serious
     - A met1 strap on the met1 y track at 1.295 um runs from A's mcon to the next li1 x track, 0.35 um clear of C's met1, which gives A a second point at (1.20, 1.295) um. The cell was characterised and signed off again with the strap.
     - test_our_library_has_two_points_on_every_pin_in_every_flip, ``make audit`` with ``--fail-on warning``, and block/pin_access.py, where the router now uses both points.
   * - Met1 points read too narrowly
     - A first form of the check asked for a met1 wire of the least width (m1.1) to fit inside a met1 pin around the crossing. The router uses the carry-mux's C at (1.68, 1.295) um on its met1, 0.06 um inside the met1's left end, which that form refused, so block/pin_access.py listed two disagreements.
     - minor
     - A crossing is a point of a met1 pin where it lies in the pin's met1, its edge included, as the plan defines it. The router's via1 pad there merges with the pin's met1.
     - test_met1_pin_points_in_its_met1 and test_routed_block_agrees_with_the_audit.
   * - Kit pins off the tracks
     - The hd survey found 160 signal pins with no access point and 367 with one, and hs one and 717. The router's pin access on 292 placed hd cells reached all 160, 62 of them on the check's own crossing with the via 0.005 to 0.06 um past the pin's li1, and 98 halfway between li1 x tracks.
     - minor
     - The check now takes a via whose li1 pad reaches past the pin (DR-35 to DR-37), and its finding says no on-track access point, with the crossing nearest the pin and what fails there. hd has 98 pins with no point and 360 with one, hs one and 685. The kit's other pins are drawn for the router's off-track access, and its hs inputs for one crossing each. Ten of these pins were read against the LEF (the Audit kit note, section Surveys), and each finding holds.
     - reports/audit/sky130_fd_sc_hd.txt and reports/audit/sky130_fd_sc_hs.txt.
   * - Flips the block does not place
     - subcell_demo places every cell in its row's orientation (N and FS), so the router's pin access covers no FN or S instance and the comparison reads those two only.
     - minor
     - The crowded block of plan step 7 places every cell in all four orientations. Our tracks fall alike in every flip, so the check's points are the same there.
     - plan:step:study in signoff/pending, which holds the crowded block. block/pin_access.py names each master and orientation that it compared.

Access point as the router takes it
-----------------------------------

The router's own pin access, run on 292 hd cells placed in N and FS, reached every one of the 160 pins that the access check called "no access point". It used the check's own crossing on 62 of them, with the mcon 0.005 to 0.06 um past the pin's li1 (a211o_2 B1, li1 from x 2.620 to 3.070 um, crossing x 2.99 um), and reached the other 98 halfway between li1 x tracks. The plan's access point became a crossing on the pin whose via fits, with the pad allowed past the pin's edge, and one more reading looked for faults in that change with klayout.db probes on hd, hs and our cells (DR-35 to DR-37). The fix of each is in commit 68bec46 and the kit comparison in commit 74012c4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-35
     - The reworded rule lost the met1 reading. Our carrymux_1 A lost (1.20, 1.295) um on its met1 strap and C kept one point of five, so ``make audit`` failed, and 56 hd and 44 hs pins on met1 alone (a211oi_4 B1, clkinv_16 A, hs buf_16 X) had none.
     - serious
     - A crossing on the pin's met1, its edge included, under no met1 OBS, is a point with no via. A crossing on both layers counts once.
     - test_carrymux_a_keeps_its_met1_strap_point, test_hd_met1_only_pin_keeps_its_points (a211oi_4 B1 keeps its seven points), test_met1_pin_points_in_its_met1, test_pin_on_li1_and_met1_counts_a_crossing_once and test_our_library_has_two_points_on_every_pin_in_every_flip. ``make audit`` with ``--fail-on warning``.
   * - DR-36
     - A pad can notch the pin's own li1. hd fa_2 CIN at (5.75, 1.87) um leaves a slit 0.005 um wide above the pin's arm at y 1.685 um, a notch under li.3. The reading's probe found 45 such points in hd and 35 in hs.
     - serious
     - The pin's li1 joined with the pad must have no li.1 or li.3 error, notches included, that the pin's li1 alone does not have. The template's [access] gained li1_width_um (li.1) and li1_space_um (li.3). The pad also keeps li.3 to the li1 of every other pin and to li1 OBS.
     - test_pad_notch_to_the_pins_own_li1 (0.165 um refused, 0.17 um kept), test_hd_fa_2_cin_pad_leaves_a_notch, test_pad_at_the_li1_spacing_and_one_step_inside_it (another pin and OBS, 0.165 and 0.17 um) and test_width_error_of_the_pin_alone_is_not_held_against_the_pad. With the rule, the hd survey admits a point on 62 of the 160 pins that the old rule left with none, and 98 stay with none (reports/audit/sky130_fd_sc_hd.txt). The survey refuses 58 hd and 35 hs crossings for this reason first, counted over every crossing within a pin's extent with commit ee84514.
   * - DR-37
     - The router was seen to reach at most 0.06 um past a pin, while the rule admits a crossing on the pin's edge, with the pad 0.085 um past it. Cases: hd a2111oi_2 A1 at (5.29, 1.19) um, a32oi_1 Y at (1.15, 0.51) um, nor4_2 D at (3.91, 1.19) um and hs mux2_2 S at (3.12, 1.295) um.
     - minor
     - No bound is added. The router's pin access on a fixed list of placed kit cells runs in CI beside the check, these cells among them, and a crossing that one takes and the other refuses is listed. On all four the router takes the check's crossing. The one disagreement is the reverse case, hs xor3_1 B, where the router lands 0.055 um off the pin and the check refuses the crossing (plan:miss:access_off_pin_crossing).
     - tests/test_kit_pin_access.py, one test per listed pin in N and FS, with test_router_and_check_agree[hs__xor3_1-B] a strict expected failure. test_pad_past_the_pin_edge_is_a_point (1, 5 and 85 nm on each side) and test_crossing_on_the_pin_edge_and_one_unit_off_it.

Audit inputs
------------

A new user tried the tool with a template copied from templates/ and a library of six hs cells. We ran each failing case below again with the code of commit 41a5978, on a copy of six hs cells (inv_1, buf_1, nand2_1, nor2_1, conb_1 and tapvpwrvgnd_1) or on our library. Each case is now a test whose input lies in tests/cases/: LEF files, and audit_inputs.py, which copies the six cells from the sky130hs platform at test time and edits the templates.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 24 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Library name with a path
     - ``library = "../keep"`` with ``--out z/out`` on the six cells gave exit 1, deleted z/keep/important.txt, wrote the cell reports into z/keep and the library report as z/keep.txt.
     - serious
     - ``library`` must be a plain name of letters, digits, ``_``, ``.`` and ``-`` that does not start with a dot, or the template is refused (exit 2) before any file is read or written. A run deletes only the cell reports that the audit wrote for that library and that still hold what it wrote, as its list of reports with their SHA-256 tells (the case of a copied first line below). A report path that holds any other file, a link among them, is refused with exit 2 before anything is written, as is a cell whose name would put its report outside the folder.
     - test_library_up_one_folder_touches_no_file, test_library_named_keep_is_audited, test_library_that_is_no_plain_name_is_refused, test_run_deletes_only_the_reports_that_it_wrote, test_foreign_file_at_a_report_path_is_refused_before_any_write, test_link_at_a_report_path_is_refused, test_report_folder_that_is_a_file_is_refused and test_cell_whose_name_leaves_the_report_folder_is_refused.
   * - Empty library name
     - ``library = ""`` made the ``--out`` folder itself the folder of cell reports, so the run deleted another library's report there and wrote the library report as ``.txt``.
     - serious
     - The plain name of the case above, which refuses it with exit 2.
     - test_empty_library_leaves_another_library_report and test_library_that_is_no_plain_name_is_refused.
   * - Library name that is a number
     - ``library = 5`` was taken as the text 5, and the run wrote 5/ and 5.txt.
     - minor
     - ``library`` must be a string, and a plain name.
     - test_library_that_is_a_number_writes_no_folder and test_library_that_is_no_plain_name_is_refused.
   * - Tap cell that the library lacks
     - ``[taps] cells = ["mylib__tap_9"]`` on the six cells gave a clean taps row (0, 0, 0), "(not audited)" beside the name in the header alone, and nothing in pytest, so the rule passed without being applied.
     - serious
     - A tap cell of the template with no LEF macro or no GDS cell in the library is a rule not measured of the library. It is listed under "Rules not measured" and counted, marked "(not in the library)" in the header, fails the run without ``--survey`` (exit 1) and fails the plugin's item ``audit[LIB-library-taps]``. A tap cell that the library has and ``--cells`` leaves out stays "(not audited)" and passes.
     - test_tap_cell_that_the_library_lacks_fails_the_run, test_six_hs_cells_with_a_tap_cell_they_lack, test_pytest_plugin_fails_the_library_taps_item and test_tap_cell_left_out_by_cells_is_not_audited_and_passes.
   * - Layer that no cell draws
     - ``[layers.met1] drawing = "199/99"``, or the same for nwell, gave exit 1 with errors of the checks that read the layer on every cell, none of which pointed to the template. The same for diff or poly passed our library with exit 0, because no gate was found for the wells and net rules to read.
     - serious
     - Once the GDS is read, and before any cell, the template is refused (exit 2) where no cell of the GDS draws one of the layers that every row cell needs: a boundary layer, nwell, diff, tap, poly, licon, li1, mcon, met1, nsdm and psdm. The message names each such key with its layer. hvtp, lvtn and met2 to met5 may be absent.
     - test_layer_that_no_cell_draws_is_refused_before_any_cell (each of the ten layers), test_two_layers_that_no_cell_draws_are_named_in_one_line, test_optional_layer_may_be_absent and test_layer_that_one_cell_draws_is_enough.
   * - Figure off the database unit
     - A site of 0.4805 um and a met1 pitch of 0.3701 um gave one "could not run" line for each cell and check (12 on our library), none naming the template key.
     - minor
     - Once the GDS is read, every figure in um that a check converts (site, row, grid, tracks, rails, the wells band, the implant profiles' ends, the abutment widths, spaces and reaches, and the access figures) is held to the database unit of each GDS, and the template is refused (exit 2) once, before any cell, with each key and value. A check given such a figure through a library of its own still stops on it.
     - test_site_and_pitch_off_the_unit_are_refused_once_before_any_cell, test_figure_off_the_database_unit_is_refused_with_its_key (each of the 48 figures of our template), test_six_hs_cells_with_their_site_off_the_unit and test_figure_off_the_database_unit_stops_its_check.
   * - GDS with no boundary layer
     - The six cells with 81/4 and 236/0 taken out gave 38 lines, 31 of them a "could not run" line for a cell and check.
     - minor
     - The boundary layers are among the layers that some cell must draw, so the run stops with one line that names the layers looked for. A cell without a boundary in a library where others have one still cannot be checked.
     - test_six_hs_cells_with_no_boundary_layer, test_boundary_that_no_cell_draws_is_refused and test_check_that_cannot_run_exits_2_even_in_a_survey.
   * - LEF macro with no SIZE
     - A macro with no SIZE gave two "could not run" lines for the cell, from grid and access.
     - minor
     - The LEF reader refuses the macro, naming the file and the line of its MACRO statement (exit 2).
     - test_reader_names_file_and_line (tests/cases/lef_no_size.lef) and test_macro_with_no_size_is_refused_with_file_and_line.
   * - Check that could not run on some cells
     - The library report's first line still named the check among those that audited every cell, and its row read 0, 0, 0.
     - minor
     - The first line names only the checks that ran on every cell, and each check's row gives the cells where it could not run.
     - test_library_report_names_only_the_checks_that_ran_on_every_cell.
   * - Missing file of ``--gds``
     - ``--gds`` naming a missing file was reported against the template file, whose ``gds`` it replaces.
     - minor
     - The message names the option (``--gds``, ``--lef``, or the plugin's ``--audit-gds`` and ``--audit-lef``).
     - test_missing_file_of_an_option_names_the_option and test_missing_file_of_a_plugin_option_names_the_option.
   * - First line copied into a file of the user's
     - A second trial from the README alone, with the fixes above, put a file of its own, sky130_fd_sc_hs__nand3_1.txt, in the folder of cell reports of a six-cell library, its first line the report's own for that name. A run without ``--cells`` deleted it without a word, because the audit told its own reports by their first line.
     - serious
     - The audit keeps the list of the reports that it wrote, each with the SHA-256 of its text, in D/.LIB.written, writes the list before any report, and deletes or overwrites a file only where the list holds it with its present text. A report changed since it was written is refused like a file of the user's. A garbled list is refused (exit 2).
     - test_run_deletes_only_the_reports_that_it_wrote (a copied first line kept, a changed report kept, an unchanged report of a cell no longer in the library deleted), test_report_changed_since_the_audit_wrote_it_is_not_overwritten and test_garbled_list_of_reports_is_refused.
   * - LEF given as ``--gds``
     - ``--gds`` naming a LEF file was read by KLayout as a layout with no layers, and the message blamed every layer key of the template.
     - minor
     - A ``--gds`` file must start with a GDS HEADER record, and a folder is no file. Each is refused with the option and the path.
     - test_gds_option_naming_no_gds_file_is_refused.
   * - Mistyped LEF layer name
     - ``[layers.met1] lef = "metl"`` gave exit 1 with six errors of metal under neither PIN nor OBS and notes of pins on layers that the audit does not trace, none naming the key.
     - minor
     - The template is refused (exit 2) where no LEF macro has a shape on the LEF name of li1 or of met1, which every row cell's rails and pins use. The upper metals may be absent from a library's LEF.
     - test_lef_name_that_no_macro_uses_is_refused.
   * - Mistyped optional layer
     - ``[layers.lvtn] drawing = "125/45"`` gave the same findings as the right layer, with no word that lvtn had dropped out of the implant and abutment profiles.
     - minor
     - An optional layer may be absent, as a library with no lvt device has none, so the run goes on. The library report names every optional layer that no cell draws on its line ``not drawn``.
     - test_optional_layer_that_no_cell_draws_is_named_in_the_report.

Audit grades and messages
-------------------------

Every finding of the wells, implants, taps, abutment and lefgds checks that was read against the kit's layout was true, but some carried a grade or words that a library owner would question, and the Audit kit note read as a record of how the kit was built. The note is now written for a user of the kit. Its history stands here, and each case below is a test. The failing form of each case is that of commit d16d494.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 24 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Implant profile that every pair passes
     - The six hd level shifters with a tap (lpflow_lsbuf_lh_isowell_tap_* and lpflow_lsbuf_lh_hl_isowell_tap_*) gave 8 errors, profile outside the allowed set, on edges whose every pair passes the abutment check, while the note called the cells sound. hs einvp_1 gave one more.
     - minor
     - An edge outside the template's set is a warning where its implants pass the abutment check beside every cell audited, and stays an error where they fail beside one or where the abutment check did not pair it. Both keep our library failing, because ``make audit`` fails on a warning. The hd template did not gain the level shifters' profile, because a logic edge that the template allows (psdm from 1.015 um) would fail psdm.1 against its psdm, which ends at 0.975 um as the tap profile's does (last row).
     - test_profile_outside_the_set_is_graded_by_its_pairs (gap 0.379 and 0.38 um, both orders), test_profile_outside_the_set_stays_an_error_without_abutment and test_pytest_plugin_grades_an_implant_profile_by_its_pairs.
   * - Message of that finding
     - "y in um of a row of orientation N: nsdm 0.0 to 0.19; ..." listed the edge's intervals and named no profile.
     - minor
     - The finding names the nearest allowed profile, with the intervals that the edge lacks and adds against it. The nearest is the one whose intervals differ least in length, each ranged end set where it differs least, and the first of the template on a tie.
     - test_psdm_notch_at_the_right_edge, test_nearest_profile_is_named_in_either_order and test_nearest_profile_on_a_tie_is_the_first_listed.
   * - Place of an edge finding
     - lsbuf_lh_isowell_tap_1's right edge was printed at x 6.439 um, the line one database unit inside the edge that the check reads.
     - minor
     - The wells and implants findings lie on the edge (6.44 um), and the abutment finding of a shape past the reach on the edge it passes.
     - test_psdm_notch_at_the_right_edge, test_nwell_one_unit_short_of_the_right_edge and test_tab_at_the_reach_and_one_unit_past_it.
   * - LEF pin shape off its net
     - hs sdfrtp_1 CLK, 0.2317 um2 of LEF li1 over no drawn li1, read "LEF pin shape off its net", which reads as a shape on another net.
     - minor
     - Two kinds, LEF pin shape over no drawn metal and LEF pin shape over metal of an unlabelled net, each an error, with the area and the share of the LEF pin's metal on its net. The fault lef_pin_uncovered quotes the first.
     - test_lef_shape_beside_the_pin_over_no_drawn_li1, test_lef_shape_over_the_li1_of_an_unlabelled_net, test_lef_shape_partly_over_no_li1_and_partly_over_an_unlabelled_net, test_lef_pin_past_the_rail_over_no_metal_and_over_an_unlabelled_net and test_hs_sdfrtp_1_clk_lef_li1_over_no_drawn_li1.
   * - Shape past the reach
     - hd probec_p_8's met1 read "0.0416 um2 beyond the reach; its pairs are checked within the reach alone", and the note proposed ending the rails at the boundary, which a via stack that straddles the edge rules out (via at x 5.605 to 5.755 um, met5 to x 6.675 um).
     - minor
     - The finding gives how far the layer runs past the edge and to which x or y (met1 0.32 um past the right edge, to x 5.84 um) against the template's reach. The note says why the rails cannot simply end at the boundary.
     - test_tab_at_the_reach_and_one_unit_past_it (each edge, at the reach and one unit past it) and test_tab_past_the_edge_is_measured_to_the_farthest (both orders).
   * - Access counts
     - hs nor2_1 A read "one point at (0.24, 1.665) um of 1 crossings in its extent in every flip (none refused)".
     - minor
     - A finding gives the reasons only for the crossings refused, and says "the only crossing in its extent" where there is one.
     - test_one_point_with_the_other_crossings_refused_by_reason and test_no_point_with_every_crossing_refused_by_reason.
   * - Abutment table header
     - "profiles  checked by strips  failing" read as one column.
     - minor
     - The columns are profiles, pairs checked, pairs clean by strips and pairs failing, each figure under its heading.
     - test_abutment_table_figures_stand_under_their_headings.
   * - The note against the reports
     - The note called hs einvp_1's psdm two rectangles (one polygon with a notch 0.39 um high and 0.92 um deep), repeated template values of which two disagreed with the templates (hd psdm bottom 1.355 to 2.53 um against [1.015, 2.53]), held an exit code table that disagreed with the README's on rules not measured, said that a cell with no boundary layer was an error (lefgds, taps and access still run, and the run exits 2), claimed a second reading by scripts that are not in the repository, and gave figures from a working tree and from a count not kept.
     - minor
     - The note gives no template value and names the keys, keeps the one exit code table, says what happens to a cell with no boundary, drops the claims of the second reading and of the uncounted OBS pins, and gives every figure with its commit and command. The surveys, the kit comparison and the survey times were run again for it.
     - test_cell_with_no_boundary_runs_the_checks_that_need_none and test_plugin_refuses_a_template_with_exit_4; the figures of the note name their runs.
   * - Template profiles that clash
     - The hd logic profile lets psdm start at 1.015 um at a side edge, and the tap profile ends psdm at 0.975 um, so two edges that each match a profile can fail psdm.1 beside each other. No hd cell starts its psdm below 1.355 um at a side edge, so no pair of the library fails.
     - minor
     - None yet. Narrowing the range would change the rule's reach, which this change was not to do. Listed as plan:miss:hd_profiles_clash.
     - tests/test_audit_cases.py::test_edges_that_match_the_hd_profiles_abut_cleanly, a strict expected failure on a copy of hd inv_1 with its psdm carried down to 1.015 um beside tapvpwrvgnd_1.

The survey times of earlier commits stood in the note. Each pair below was run alternately on one core of the 8-core machine with ``scripts/audit_speed.py``, and the machine's own spread is several seconds.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Commits compared
     - Checks
     - hd survey on one core (s)
   * - 30f2721
     - grid, rails, lefgds
     - 11.9 to 16.1
   * - 3599f4f, then 0305e80 (four runs each, with CI on two other cores)
     - seven checks
     - 14.9 to 17.6, then 12.3 to 13.5
   * - 41a5978, then cf5213e (six runs each, on a loaded core)
     - eight checks
     - 14.8 to 20.9, then 15.9 to 24.5

Commit 0305e80 read each flattened layer of a cell once for every check, looked the cells up before the run without building them, and ran the Python vertex loop of the grid check only on layers that klayout.db's grid check flags. The access check alone read hd in 1.9 to 2.1 s with commit 41a5978 and in 3.9 to 4.3 s with commit ee84514, which held the via's li1 pad to li.1 and li.3, in three runs of each. With the rule of commit 41a5978, which wanted the mcon inside the pin's li1, the kit comparison's first form listed 152 disagreements on 43 pins, most of them pads that reach just past a narrow li1.

Full-adder carry
----------------

Cases met while subcell__fullcarry_1 was swept, drawn and benched. The figures come from ``make sweep-fullcarry``, the drawn cell's generator and the hold_fullcarry bench, as doc/fullcarry.rst names them.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 24 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Estimated sites against drawn sites
     - The sweep's estimate put designs 11 and 13 at 16 sites and chose 13, the faster by 1 %. Drawn, design 13 needs 17 sites (7.855 um), because Magic's lvtn.3b keeps each lvt pass nfet 0.415 um from its standard neighbour along the diffusion, and design 11 fits 16 (7.585 um).
     - minor
     - The sweep's choice counts the drawn sites of a design that the generator has drawn before the estimate, so design 11 is chosen and drawn.
     - test_drawn_sites_count_before_the_estimate (both orders, with and without the drawn sites) and test_committed_schematic_is_the_chosen_candidate.
   * - One GDI node in the bench
     - The hold bench engine judged one GDI node a cell, and the full carry has two (X and M), so X was first measured by the sweep's own code beside the engine.
     - minor
     - The engine takes a list of nodes, each with its function and the net on its pass devices' gates, a cell input or an inner net, and node_swing_pct is the least over them.
     - tests/test_hold_bench.py, the two-node cases in both orders, and the hold_fullcarry run at tt among the tests.
   * - Hold power at ss
     - The drawn cell reads 2.29 times maj3_1 at ss, above the 2.0 that the specification sets at tt.
     - note
     - None. The specification holds hold leakage at tt (1.8 V, 25 C) alone, where the cell reads 1.68. The ss figure stands in doc/fullcarry.rst.
     - The hold_fullcarry bench at ss in ``signoff run``.
   * - The reference's low-threshold devices at 1.8 V
     - The reference's all-low-threshold form (design 21) leaks 411 nW at tt, 33,200 times maj3_1, because the weak 1 of an lvt nfet leaves the pfets that it drives partly on.
     - note
     - None in the cell, which keeps hvt pfets and standard nfets. The form stands as a row of the sweep's table.
     - ``make sweep-fullcarry``, rows 20 to 22.
