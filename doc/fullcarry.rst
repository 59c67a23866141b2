Full-adder carry
================

subcell__fullcarry_1 gives COUT = MAJ(A, B, CIN). Its core is the carry of the 10-transistor GDI full adder in "Two Novel Subthreshold Logic Families for Area and Ultra Low-Energy Efficient Applications: DTGDI & SBBGDI" (section 3.1, Full Adder Designs, figure 2(b)). A GDI XOR of A and B drives node X, and the level of X selects A or CIN through a second GDI MUX on node M. The project's text copy of the reference holds no figures, so the mapping of nets to the GDI inputs below follows the reference's text and the plan's row for the cell (a GDI XOR of A and B selecting A or CIN), and it has not been read from figure 2(b).

The cell is drawn in 16 sites, passes every sign-off check of a drawn cell, is characterised at tt, ss and ss_cold, and sits four deep in a carry chain of the routed block. Its hold bench, hold_fullcarry, runs in ``signoff run`` beside the extracted maj3_1 of hd.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 12 26 18 44

   * - Device
     - Drain, gate, source
     - W / L (um)
     - Role
   * - XPX
     - X, A, B
     - 0.42 / 0.15, hvt
     - XOR pass pfet (P = B)
   * - XNX
     - X, A, BB
     - 0.42 / 0.15
     - XOR pass nfet (N = BB)
   * - XPA, XNA
     - AB, A
     - 0.42 / 0.15
     - AB = !A
   * - XPB, XNB
     - BB, B
     - 0.42 / 0.15
     - BB = !B
   * - XPC, XNC
     - CB, CIN
     - 0.42 / 0.15
     - CB = !CIN
   * - XPXU1, XPXU2
     - X, AB, KXP and KXP, B, VPWR
     - 0.42 / 0.15, hvt
     - XOR pull-up assist, on when A is high and B low
   * - XNXD1, XNXD2
     - X, AB, KXN and KXN, BB, VGND
     - 0.42 / 0.15
     - XOR pull-down assist, on when A and B are low
   * - XPXI, XNXI
     - XB, X
     - 0.42 / 0.15
     - restoring inverter of X
   * - XPM
     - M, XB, CIN
     - 0.42 / 0.15, hvt
     - carry pass pfet (P = CIN)
   * - XNM
     - M, XB, A
     - 0.42 / 0.15
     - carry pass nfet (N = A)
   * - XPMU1, XPMU2
     - M, AB, KMP and KMP, BB, VPWR
     - 0.42 / 0.15, hvt
     - carry pull-up assist, on when A and B are high
   * - XNMD1, XNMD2
     - M, X, KMN and KMN, CB, VGND
     - 0.42 / 0.15
     - carry pull-down assist, on when X is high and CIN low
   * - XPMI, XNMI
     - MB, M
     - 0.42 / 0.15
     - restoring inverter of M
   * - XPO, XNO
     - COUT, MB
     - 1.0 and 0.65 / 0.15
     - output stage, as maj3_1's

X is A XOR B. The carry MUX takes its gate from XB, so that A passes when A equals B and CIN passes otherwise. Each assist conducts exactly when its node's pass device is asked for its weak level, and drives the node towards that same level. At X these are the pfet's 0 (A and B low) and the nfet's 1 (A high, B low). At M they are the nfet's 1 (A and B high) and the pfet's 0 (X high, CIN low). Nothing in the cell is ratioed. The carry's pull-down assist is gated by X itself, which its own assists hold at the rails. AB and BB serve both nodes. Every pfet is hvt and every nfet standard, at the least length.

Choosing the form
-----------------

The sweep (benches/fullcarry_sweep.py, ``make sweep-fullcarry``) tries these forms:

- both: assists at X and M, with the carry MUX's gate on X (P = A, N = CIN);
- both_xr: the same with the gate on a restored copy XR = !XB, one more inverter;
- both_xb: the other orientation of the carry MUX (G = XB, P = CIN, N = A) with its matching assists;
- x_only and m_only: assists at one node only;
- none: the plain GDI XOR and carry MUX with the output stage, as the reference draws it.

The pass devices of both MUXes are hvt, standard or lvt pfets and standard or lvt nfets, of W 0.42 or 0.84, at the least length or longer for lvt devices. pfet_01v8_lvt has no model below L 0.35. The reference's all-low-threshold form, with every device lvt, has its own rows (21 and 22).

Each candidate is a schematic in the library cell's ports, simulated beside sky130_fd_sc_hd__maj3_1 as ``signoff extract`` writes it, in one deck, by the hold bench engine of benches/hold.py at tt (1.8 V, 25 C), ss (1.6 V, 100 C) and ss_cold (1.6 V, -40 C). Every state is reached from every other, 57 arrivals with 40 ns in each. Hold power counts every source, inputs included, and is checked against a run with inverter-driven inputs. The engine judges one GDI node today (M). The sweep prints every inner net of the cell at each DC point and judges X from the same runs in the same way: its level, its settling in the transient, its swing, the tenfold gmin cut and a second simulation of its level against the conducting pass device alone. Internal terminals of that device (XB, X or BB) are held at their DC levels there. An arrival is wrong when COUT is not within 10 % of its rail, or when X or M has not come within 10 % of its rail by the end of the state.

The site count is estimated before layout from the widths of the diffusion chains, with the carry-mux sweep's figures (doc/carrymux.rst). Unlike thresholds in one chain stand further apart, by Magic's rules: 0.36 um between an hvt and a standard pfet (hvtp.4), 0.74 um between an lvt and an hvt transistor (lvtn.9), and 0.415 um between an lvt and any other transistor along the diffusion (lvtn.3b). A pfet that is not hvt at the cell's side edge adds 0.13 um. The estimate gives 5.07 um and 11 sites for the carry-mux's drawn chains, which the generator draws in 11 sites, and it equals the carry-mux sweep's own figure for its lvt design 22. The chosen design's chains are ``B |A^| X |AB| KX |B/BB| VPWR |B| BB``, ``CIN |XB^| M |AB/X| KM |BB/CB| VPWR |CIN| CB``, ``AB |A| VPWR |X| XB`` and ``MB |M| VPWR |MB| COUT``, 7.55 um against the 7.68 um of 16 sites. Each lvt pass nfet adds 0.135 um on its inner side.

The rule is the carry-mux's. A design must be right at every corner, hold every self-check of the bench, and stay within the specification's hold leakage at tt (fullcarry_hold_leakage, a ratio of at most 2.0). Of those, the one with the fewest estimated sites is taken, then the one with the fastest slowest edge over the three corners.

.. include:: fullcarry_sweep.rst

Hold power is the worst state's power from every source. Slowest edges run from the input edge's midpoint to COUT at vdd/2, with maj3_1's from the same deck in parentheses. The schematic rows come from the run at commit 9ad9e49, six jobs of one ngspice thread each, which printed the same figures to the table's digits as the sweep's first run at commit 679576c (29.5 minutes on three cores). The row marked extracted is the drawn cell's netlist from ``signoff extract``, run by ``--extracted`` at the three corners, with the sites that it takes: right in all 57 arrivals at every corner, as its schematic is.

Every form with assists at both nodes is right in all 57 arrivals at every corner, with X and M within microvolts of their rails. What sets them apart is the off pass pfet. A standard pfet (design 4) reads 4.60 times maj3_1 at tt and an lvt pfet of L 0.35 reads 905 times, leaking from one input into another, as in the carry-mux's DR-2. An lvt pfet of L 1.0 (design 6) still reads 2.30, and it is the slowest of these designs. The restored gate XR (designs 9 and 10) adds two sites and reads 2.02 and 1.91. The other hvt designs read 1.58 to 1.81 at tt. The lvt pass nfets (designs 7, 8 and 13) stay within the limit at tt, and design 13 reads 2.03 at ss, where the specification sets no limit.

With assists at one node only, the other node misses its rail in 20 to 23 arrivals at every corner. An unassisted M (design 14) gives 12 wrong outputs at ss_cold. An unassisted X (design 16) stands at 0.29 V at tt, where it starts to open the nfets that it drives. The cell reads 24 times maj3_1. Both nodes need both assists. No form has a keeper, so the keeper overwrite margin of the carry-mux sweep has nothing to judge. Every assist of the chosen design acts in two of the eight states.

Eight designs of 16 estimated sites meet the rule's first part. Their slowest edges over the three corners, all at ss_cold, are 0.487 ns for design 13, 0.492 ns for design 11, 0.505 ns for design 12, 0.507 ns for design 7 and 0.517 to 0.526 ns for designs 0 to 3, against 0.80 ns for maj3_1. By the estimate design 13 came first. It is design 11 with lvt pass nfets, 1 % faster. Drawn, it needs 17 sites (7.855 um), because Magic's lvtn.3b keeps each lvt pass nfet 0.415 um from its standard neighbour along the diffusion, where a shared contact needs 0.28 um. Design 11 draws in 16 sites (7.585 um). The rule takes the fewest sites before the fastest edge, so design 11 is the drawn cell. The sites column gives the estimate and, for the two drawn designs, the drawn sites, and the chosen mark follows the drawn sites.

The reference's all-low-threshold form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design 21 is the reference's circuit with every device lvt and no assist. Its outputs are right at tt and ss. At ss_cold COUT has not reached its level 39.5 ns after the edge in 6 arrivals, although its DC levels are right. X and M miss their rails in 19 and 16 arrivals at tt, the weak 1 of an lvt nfet standing at 1.57 V, 0.23 V below the rail. A pfet whose gate sits there still conducts, in the restoring inverters and in the carry MUX. The hold power is 411 nW, 33,200 times maj3_1's 12.37 pW. The reference simulates its adders at 0.2 V, where every device is below threshold. At 1.8 V the same threshold drop leaves a low-threshold pfet partly on, so the form does not carry over. Design 20, lvt pass devices in an otherwise hvt and standard cell as the reference's text describes, leaks the same 405 nW. Design 22, the all-lvt form at W 0.84, reads 35,700 times maj3_1.

Drawn cell
----------

The cell is 16 sites wide (7.68 x 3.33 um, 25.57 um2). Its four diffusion chains are, from the left, the input inverters, the XOR with its assists and the restoring inverter of X, the carry MUX with its assists and the inverter of CIN, and the restoring and output inverters. A reaches the XOR's pass gate on a poly bridge inside the row edge. XB is a drain net, so it comes in on poly through the gap before the carry MUX. AB, BB, CIN, A, M and B cross on met1, one net a track. Every signal pin has six or more access points in every flip, and the audit finds nothing on the cell.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - Sites
     - Size (um)
     - Area (um2)
   * - subcell__fullcarry_1
     - 16 of 0.48 um
     - 7.68 x 3.33
     - 25.57
   * - sky130_fd_sc_hd__maj3_1
     - 8 of 0.46 um
     - 3.68 x 2.72
     - 10.01
   * - sky130_fd_sc_hs__maj3_1
     - 8 of 0.48 um
     - 3.84 x 3.33
     - 12.79
   * - subcell__carrymux_1
     - 11 of 0.48 um
     - 5.28 x 3.33
     - 17.58

The sizes are the LEF SIZE of each cell. The 24 devices take twice the sites of hs maj3_1's 14, and the specification's stretch area of 10.01 um2 is missed (plan:stretch:fullcarry_area). The drawn cell passes drc, abutment, lvs, pex, lef and original in ``signoff run``, and its extracted netlist holds 14.12 fF of wiring (the wiring_fF figure of ``signoff run`` at commit 94daea7).

Hold figures
------------

hold_fullcarry (benches/hold_fullcarry.py) configures the hold bench engine of benches/hold.py, described in doc/carrymux.rst, with the cell, maj3_1 and its port map (C for CIN, X for COUT), and two GDI nodes: X, the XOR of A and B whose pass devices A gates, and M, the carry whose pass devices XB gates. node_swing_pct is the least swing over both nodes, and each node has its own second simulation against its conducting pass device. The figures below come from ``benches/hold_fullcarry.py --corner C --netlist build/extracted/subcell__fullcarry_1.spice`` at tt, ss and ss_cold, run after ``make extract`` at commit 39c9f22. ``signoff run`` at commit 94daea7 ran the same bench on the same extracted cell and printed the same tt ratio, 1.68333.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ss_cold
   * - Worst hold power, cell (pW)
     - 20.83
     - 29.49
     - 4.79
   * - Worst hold power, maj3_1 (pW)
     - 12.37
     - 12.90
     - 2.86
   * - leakage_ratio (the specification's limit 2 at tt)
     - 1.68
     - 2.29
     - 1.67
   * - output_swing_pct (at least 95)
     - 100.0
     - 100.0
     - 100.0
   * - node_swing_pct over X and M (stretch, at least 90)
     - 100.0
     - 100.0
     - 100.0
   * - node_settle_ns
     - 0.41
     - 0.67
     - 0.70
   * - Slowest output edge, cell (ns)
     - 0.497
     - 0.805
     - 0.852
   * - Slowest output edge, maj3_1 (ns)
     - 0.406
     - 0.696
     - 0.795
   * - gmin_move_pct
     - 0.19
     - 0.11
     - 0.67
   * - leakage_cross_pct (inverter-driven inputs)
     - 0.005
     - 0.003
     - 0.032
   * - node_cross_pct (worst node against its pass device)
     - 0.005
     - 0.007
     - 0.008

The specification's fullcarry_hold_leakage and fullcarry_output_swing pass, and the stretch node swing is met. The stretch ratio of 1 at tt is missed at 1.68 (plan:stretch:fullcarry_hold_leakage_goal). The ratio reaches 2.29 at ss, where the specification sets no limit: maj3_1's worst state reads 12.90 pW there against 12.37 pW at tt, and the cell's 29.49 pW against 20.83 pW. The cell's worst state at tt is A=1 B=1 CIN=0 (20.83 pW), and maj3_1's is A=0 B=1 C=1 (12.37 pW). The cell's slowest output edge is 7 to 22 % slower than maj3_1's at 5 fF, because each path runs through a pass device, a restoring inverter and the output inverter.
