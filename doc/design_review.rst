Design review
=============

Before design work the plan went through one round of three independent readings. One looked for faults in ordinary operation, one at limits, errors and mode changes, and one at the budgets. Each finding came with a concrete failing case, and the plan was fixed after the round. The findings keep their identifiers DR-1 to DR-20. A later reading of the change to keepers enabled by the select gave DR-21 to DR-25, and one of the audit's severities gave DR-26 to DR-28 (below).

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
     - Step 5. CI prints the survey's time and doc/budget.rst keeps it. A unit test shows that equal profiles share one check and that a change of one database unit makes a new profile, and 300 sampled cell pairs give the same findings both ways. Listed in signoff/pending as plan:step:audit_wells_implants_abutment_access.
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
     - tests/test_audit.py: grid and rails run on hd inv_1 and hs inv_1 with no finding, the hs grid works in whole database units, a template with a key absent or unknown or the kit nokit fails, and a check that could not run exits 2 with ``--survey``. The hd and hs surveys read every macro of their LEF (reports/audit). The wells check comes with step 5 (plan:step:audit_wells_implants_abutment_access).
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
     - The lefgds check traces the net from the label through li1, mcon and met1.
     - The lefgds check (doc/audit.rst). tests/test_audit.py puts the test cell's li1 rails on their nets through the mcons alone, and our carry-mux, whose LEF pins B and C carry met1 straps, audits clean. The fault lef_pin_uncovered is caught in ``signoff run``.
   * - DR-12
     - The met1 x tracks are not symmetric under flips, so an access point on one of them leaves its track when the cell is mirrored.
     - minor
     - Access uses the li1 x tracks and the met1 y tracks only, as the plan and the Cell template (section Tracks and access points) state.
     - Step 5, the access check with the fault no_access. Listed in signoff/pending as plan:step:audit_wells_implants_abutment_access and plan:fault:no_access.
   * - DR-13
     - The only hs LEF on the machine is the platform's merged LEF, whose VNB and VPB squares on met1 come from the platform and not from the library.
     - minor
     - The hs report names its inputs and where those findings come from.
     - The hs template's note, printed in reports/audit/sky130_fd_sc_hs.txt, and doc/audit.rst, which counts those findings (768 of 798).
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
     - Both GDI nodes of subcell__fullcarry_1 use the long-channel lvt pass pfet with a full keeper, and this two-stage circuit joins the sizing sweep.
     - Step 2, the sizing sweep, and step 6, subcell__fullcarry_1 with its hold bench. Listed in signoff/pending as plan:review:fullcarry_pass_device.
   * - Row edges
     - The audit kit's abutment check, as planned, compares side edges only. A diffusion 0.10 um from a top or bottom edge is 0.20 um from its mirror in the next row, below difftap.3 (0.27 um), and would pass every check of the kit. Nothing was run, because the kit's checks are not built yet. Sign-off's own abutment array places each of our cells above and below itself, so our library is held to it already.
     - serious
     - The check also compares top and bottom edges with mirrored neighbours at every site offset, or reports any shape that is not shared and lies closer to those edges than half its spacing rule. A test case lies just past the limit.
     - Step 5, the abutment check. Listed in signoff/pending as plan:review:audit_row_edges.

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

The plan gained severities for audit findings and labels read from the cell itself, and one more reading looked for faults in that change on copies of hd cells and of ours (DR-26 to DR-28). Reading each finding of the hd survey against the layout gave the other cases. Each case is a test in tests/test_audit_cases.py on a copy built at test time (doc/audit.rst).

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
     - An li1 piece on the row edge is rail only where an mcon joins it to the met1 rail. A short li1 rail at an inner row edge of a multi-row cell is a warning, because nothing abuts there.
     - test_level_shifter_middle_rail_is_one_finding, test_li1_strap_with_no_mcon_is_no_rail and test_short_li1_rail_at_an_outer_edge_is_an_error.
