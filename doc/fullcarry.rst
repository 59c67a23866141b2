Full-adder carry
================

subcell__fullcarry_1 gives COUT = MAJ(A, B, CIN). Its core is the carry of the 10-transistor GDI full adder in "Two Novel Subthreshold Logic Families for Area and Ultra Low-Energy Efficient Applications: DTGDI & SBBGDI" (section 3.1, Full Adder Designs, figure 2(b)). A GDI XOR of A and B drives node X, and the level of X selects A or CIN through a second GDI MUX on node M. The project's text copy of the reference holds no figures, so the mapping of nets to the GDI inputs below follows the reference's text and the plan's row for the cell (a GDI XOR of A and B selecting A or CIN), and it has not been read from figure 2(b).

Only the circuit is chosen so far. The cell is not drawn, extracted or characterised, and it has no hold bench of its own in ``signoff run``.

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
     - 0.42 / 0.15, lvt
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
     - 0.42 / 0.15, lvt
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

X is A XOR B. The carry MUX takes its gate from XB, so that A passes when A equals B and CIN passes otherwise. Each assist conducts exactly when its node's pass device is asked for its weak level, and drives the node towards that same level. At X these are the pfet's 0 (A and B low) and the nfet's 1 (A high, B low). At M they are the nfet's 1 (A and B high) and the pfet's 0 (X high, CIN low). Nothing in the cell is ratioed. The carry's pull-down assist is gated by X itself, which its own assists hold at the rails. AB and BB serve both nodes. Pfets are hvt and nfets standard except the four pass devices, whose nfets are nfet_01v8_lvt. Every gate is at the least length.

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

Hold power is the worst state's power from every source. Slowest edges run from the input edge's midpoint to COUT at vdd/2, with maj3_1's from the same deck in parentheses. Every row is a schematic candidate. The run took 29.5 minutes of wall time on three cores, three jobs of one ngspice thread each. The table was then rewritten from that run's record (``--table-only``) when its headings and digits were changed.

Every form with assists at both nodes is right in all 57 arrivals at every corner, with X and M within microvolts of their rails. What sets them apart is the off pass pfet. A standard pfet (design 4) reads 4.60 times maj3_1 at tt and an lvt pfet of L 0.35 reads 905 times, leaking from one input into another, as in the carry-mux's DR-2. An lvt pfet of L 1.0 (design 6) still reads 2.30, and it is the slowest of these designs. The restored gate XR (designs 9 and 10) adds two sites and reads 2.02 and 1.91. The other hvt designs read 1.58 to 1.81 at tt. The lvt pass nfets (designs 7, 8 and 13) stay within the limit at tt, and design 13 reads 2.03 at ss, where the specification sets no limit.

With assists at one node only, the other node misses its rail in 20 to 23 arrivals at every corner. An unassisted M (design 14) gives 12 wrong outputs at ss_cold. An unassisted X (design 16) stands at 0.29 V at tt, where it starts to open the nfets that it drives. The cell reads 24 times maj3_1. Both nodes need both assists. No form has a keeper, so the keeper overwrite margin of the carry-mux sweep has nothing to judge. Every assist of the chosen design acts in two of the eight states.

Eight designs of 16 estimated sites meet the rule's first part. Their slowest edges over the three corners, all at ss_cold, are 0.487 ns for design 13, 0.492 ns for design 11, 0.505 ns for design 12, 0.507 ns for design 7 and 0.517 to 0.526 ns for designs 0 to 3, against 0.80 ns for maj3_1. Design 13 is chosen. It is design 11 with lvt pass nfets, and it is 1 % faster. Its estimate leaves 0.13 um of the 16 sites, where design 11 leaves 0.40 um. Should the drawn cell need 17 sites, design 11 has the same chains without lvtn and is next by the rule. The nfet row starts at y 0.37, so a pass nfet of W 0.42 ends 1.05 um below the lowest pfet diffusion, beyond the 0.74 um of lvtn.9.

The reference's all-low-threshold form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design 21 is the reference's circuit with every device lvt and no assist. Its outputs are right at tt and ss. At ss_cold COUT has not reached its level 39.5 ns after the edge in 6 arrivals, although its DC levels are right. X and M miss their rails in 19 and 16 arrivals at tt, the weak 1 of an lvt nfet standing at 1.57 V, 0.23 V below the rail. A pfet whose gate sits there still conducts, in the restoring inverters and in the carry MUX. The hold power is 411 nW, 33,200 times maj3_1's 12.37 pW. The reference simulates its adders at 0.2 V, where every device is below threshold. At 1.8 V the same threshold drop leaves a low-threshold pfet partly on, so the form does not carry over. Design 20, lvt pass devices in an otherwise hvt and standard cell as the reference's text describes, leaks the same 405 nW. Design 22, the all-lvt form at W 0.84, reads 35,700 times maj3_1.
