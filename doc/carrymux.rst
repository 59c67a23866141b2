Carry multiplexer
=================

subcell__carrymux_1 gives X = A ? C : B. Its core is the GDI MUX of "Two Novel Subthreshold Logic Families for Area and Ultra Low-Energy Efficient Applications: DTGDI & SBBGDI" (section 2, table 1): a pass pfet from B and a pass nfet from C share the gate A and drive the node M. A pfet passes a weak 0 and an nfet a weak 1, so two assists restore M. The restoring inverter and the output inverter then give X the sense of M at full swing.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 12 26 18 44

   * - Device
     - Drain, gate, source
     - W / L (um)
     - Role
   * - XPP
     - M, A, B
     - 0.42 / 0.15, hvt
     - pass pfet (P = B)
   * - XNP
     - M, A, C
     - 0.42 / 0.15
     - pass nfet (N = C)
   * - XPA, XNA
     - AB, A
     - 0.42 / 0.15
     - AB = !A
   * - XPB, XNB
     - BB, B
     - 0.42 / 0.15
     - BB = !B
   * - XPC, XNC
     - CB, C
     - 0.42 / 0.15
     - CB = !C
   * - XPU1, XPU2
     - M, AB, KP and KP, CB, VPWR
     - 0.42 / 0.15, hvt
     - pull-up assist, on when A and C are high
   * - XND1, XND2
     - M, AB, KN and KN, BB, VGND
     - 0.42 / 0.15
     - pull-down assist, on when A and B are low
   * - XPI, XNI
     - MB, M
     - 0.42 / 0.15
     - restoring inverter
   * - XPO, XNO
     - X, MB
     - 1.0 and 0.65 / 0.15
     - output stage, as mux2_1's

The pull-down assist conducts exactly when the pass pfet is asked for a 0, and the pull-up assist exactly when the pass nfet is asked for a 1. Each drives M to the level that the pass device is passing, so no device of the cell ever holds a node against another that drives it the other way. Nothing in the cell is ratioed, and nothing depends on which of two paths is faster. All pfets are hvt and all nfets standard, at the least length.

Choosing the restoring form
---------------------------

The sweep (benches/carrymux_sweep.py, ``make sweep``) tries the plan's forms of restoration with the pass devices' flavour, width and length and the restoring inverter's threshold:

- full keeper: a stacked pfet and a stacked nfet keeper, both gated by MB, as in the first drawn cell;
- conditional keeper: each keeper in series with an enable gated by AB, so that the pfet keeper acts only while the nfet passes and the nfet keeper only while the pfet passes;
- one assist: the pull-down assist with a conditional pfet keeper (assist_down), or the pull-up assist with a conditional nfet keeper (assist_up);
- two assists (assist_both).

Each candidate is a schematic in the library cell's ports, simulated beside sky130_fd_sc_hd__mux2_1 as ``signoff extract`` writes it, in one deck, by the hold bench below, at tt (1.8 V, 25 C), ss (1.6 V, 100 C) and ss_cold (1.6 V, -40 C). Every state is reached from every other, 57 arrivals in all, with 40 ns in each, 100 ps edges and 5 fF on X. An arrival fails when X is not within 10 % of its rail 39.5 ns after the edge or in the DC point, when X never crosses vdd/2 after an edge that asks it to, or when M has not come within 10 % of its rail by the end of the state.

A keeper must also be overwritten with a margin. Each transition is solved as a DC point whose inputs are the new state's while the keeper's gate (MB) and enable (AB) are held at the old state's levels. This is the instant just after the edge, and for transitions of A it lasts as long as the enable lags. The margin is how far M then lies beyond the restoring inverter's switching point towards its new level, in % of vdd, and the sweep asks for 10 % at every corner.

The site count of a candidate is estimated before layout from the widths of its diffusion chains: 0.285 um at each chain end, 0.28 um for each contacted region between gates, 0.21 um between stacked gates, the gate lengths, 0.27 um between chains and 0.145 um at each side edge, plus 0.59 um for an lvt pass pfet's hole in the hvtp band. The estimate gives 26 sites for the first drawn design, which took 28. It leaves out what the layout found later: where a wide and a narrow device share a contact the gates must stand 0.325 um apart (poly.4), the split column's neighbour needs 0.27 um, and wide pass devices widen the gap that the poly of A and AB needs. The generator draws design 10 in 11 sites and design 20 (wider pass devices and restoring pfet) in 12.

The rule is to take the first design that is right at every corner and within the specification's hold leakage at tt, then the one with the fewest sites, then the one with the fastest slowest edge over the three corners.

.. include:: carrymux_sweep.rst

Hold power is the worst state's power from every source, inputs included, as a DC point. Slowest edges are from the input edge's midpoint to X at vdd/2, with mux2_1's from the same deck in parentheses. The netlists are the candidate schematics and the extracted mux2_1. The row marked extracted is the drawn cell's netlist from ``signoff extract``, with the sites that it takes.

Every form in which a keeper must restore the pass pfet's weak 0 (full, conditional and assist_up) gives wrong levels at ss_cold, as the plan's section on hold levels found, and so does the first drawn cell. The assist_down forms are right at every corner in the transient, but their pfet keeper is not overwritten by the pass pfet's weak 0: with the enable still on, the keeper holds M 18 to 40 % of vdd on the wrong side of the threshold, and only the enable's turning off rescues the transition. Every two-assist candidate with an hvt pass pfet is right at every corner and within the leakage limit, and all are estimated at 11 sites. The lvt pass pfet (design 22) leaks 2.8 nA from B into C and reads hundreds of times the peer. Among the hvt two-assist designs the slowest edges differ by less than 10 %, and design 10, with every device but the output stage at its least width, has the fastest worst corner (0.316 ns at ss_cold). It is the one drawn. Its equal widths also keep it at 11 sites, where wider pass devices need 12.

Drawn cell
----------

The cell is 11 sites wide (5.28 x 3.33 um, 17.58 um2), against 7.04 of our sites for mux2_1's 11.26 um2. Its three diffusion chains are, from the left, the input inverters (BB |B| VPWR |A| AB), the GDI chain with the assists (B or C |A| M |AB| KP or KN |CB or BB| VPWR or VGND |C| CB) and the restoring and output inverters. A reaches the two halves of the pass gate on two poly straps, with AB on poly between them to the assists' gate, so that neither net crosses the li1 of M. BB, C, M and B cross on met1, on tracks 2 to 5, and a met1 strap on track 3 gives A its second access point. The pins, their access points and the template's rules are in doc/template.rst.

The drawn cell passes the sign-off checks drc, abutment, lvs, pex, lef and original, and its LEF (lef/subcell__carrymux_1.lef) is the rebuilt one. The extracted netlist has 8.74 fF of wiring capacitance, with the met1 strap of A (the wiring_fF figure of ``signoff run`` on the working tree of issue 18).

On its extracted netlist the sweep's own bench finds the cell right in all 57 arrivals at tt, ss and ss_cold (the row marked extracted above). The figures below come from the hold_carrymux bench in ``signoff run``, on the same netlist beside the extracted mux2_1, in the CI run of commit 59f0487 on two cores.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ss_cold
   * - Worst hold power, cell (pW)
     - 16.55
     - 22.66
     - 3.82
   * - Worst hold power, mux2_1 (pW)
     - 12.37
     - 15.10
     - 2.86
   * - leakage_ratio (the specification's limit 2 at tt)
     - 1.34
     - 1.50
     - 1.34
   * - output_swing_pct (at least 95)
     - 100.0
     - 100.0
     - 100.0
   * - node_swing_pct (stretch, at least 90)
     - 100.0
     - 100.0
     - 100.0
   * - node_settle_ns
     - 0.26
     - 0.43
     - 0.45
   * - Slowest output edge, cell (ns)
     - 0.300
     - 0.493
     - 0.518
   * - Slowest output edge, mux2_1 (ns)
     - 0.349
     - 0.599
     - 0.680
   * - gmin_move_pct
     - 0.16
     - 0.09
     - 0.53

The specification's carrymux_hold_leakage and carrymux_output_swing pass. The stretch goal of a ratio of 1 at tt is missed at 1.34 and stands in signoff/pending. The cell's worst state at tt is A=1 B=0 C=1 (16.55 pW), and mux2_1's is A=1 B=1 C=1 (12.37 pW). The swings print as 100 because M and X come within 1 uV of their rails.

Hold bench
----------

The hold_carrymux bench (benches/hold_carrymux.py) is a ``signoff`` command bench on subcell__carrymux_1. signoff gives it the corner's header and the cell's extracted netlist, and the bench reads the extracted mux2_1 and subcell__inv_1 from build/extracted. It runs three ngspice decks a corner, one thread each, in the run folder that signoff gives it. The script only configures the engine of benches/hold.py with the cell, mux2_1 and its port map, the node M with its select A, and the function. Run by hand, ``--corner`` names a corner of signoff/subcell.limits.toml.

1. A transient drives the cell and mux2_1 from separate sources through all 57 arrivals.
2. A DC run holds one copy of each cell for every arrival, seeded with every net's value 0.5 ns before the next edge. Arrivals in a state that leave every net on the same side of vdd/2 share one copy, because ngspice takes about 0.4 s to expand each copy of a cell. Power is the sum over every source of the copy, inputs included. The run is then repeated with gmin cut tenfold, from 1e-15 to 1e-16.
3. A DC sweep of M alone gives the second simulation of the node's level (below).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - leakage_max_pw
     - the worst arrival's hold power
   * - peer_leakage_max_pw
     - the same for mux2_1
   * - leakage_ratio
     - their ratio, held by the specification's carrymux_hold_leakage at tt
   * - node_swing_pct
     - lowest high level of M less its highest low level, % of vdd
   * - output_swing_pct
     - the same for X, held by carrymux_output_swing at every corner
   * - node_settle_ns
     - longest time from an edge until M stays within 10 % of its rail; not printed when M misses that in any arrival (node_unsettled counts them)
   * - leakage_STATE_pw, peer_leakage_STATE_pw
     - each state's worst arrival
   * - delay_max_ns, peer_delay_max_ns
     - slowest output edge in the transient
   * - gmin_move_pct
     - the largest move of the first five figures when gmin is cut tenfold
   * - leakage_cross_pct, node_cross_pct
     - the second simulations' disagreement

The bench exits with an error, and prints no figure, when a netlist is missing or cut short or ngspice reports an error. It prints its figures and exits 1 when any arrival is wrong, when an output changes level in the DC step, when the gmin cut moves a figure by 1 % or more, or when a second simulation disagrees. Each run leaves hold_carrymux.txt in its folder, with every arrival's power, levels and delay.

Second simulations
~~~~~~~~~~~~~~~~~~

Hold power is checked in every state against a copy whose inputs are driven by extracted subcell__inv_1 cells on a supply of their own. The cell's power is then the power of its own supply and the drivers' supply, less that of unloaded inverters at the same input levels. The two agree within 10 %, or the run fails. Power that an input delivers, which a supply current misses (DR-2), lands on the drivers' supply here.

The level of M is checked at the arrival whose M lies farthest from its rail. The conducting pass device is simulated alone, its other terminals at the state's levels, and the rest of the cell alone, with M forced by one swept source in both (0.1 mV steps). M's second level is where the two currents cancel, taking the crossing nearest the seed. The distances from the rail agree within 10 % plus one step, or the run fails. A threshold-drop estimate is off by more than 2 here, because subthreshold currents set the level (DR-9).

In that CI run the inverter-driven run agreed within 0.012 % in every state at every corner, and the node level within 0.008 %. M lies within microvolts of its rail in every state of this cell, so the node check there mostly shows that nothing is out of place. Its power to catch a factor of 2 is shown on the bare hvt MUX of the plan's table (tests/cases/carrymux_bare_hvt.spice), whose weak 0 stands at 0.27 V at tt with gmin 1e-15. There the two levels agree within 0.002 %, and a test copy of the bench that simulates the pass device as a pfet_01v8 differs by 72 % and fails (tests/faults/swap_pass_flavour.patch). A test copy that reads each state from the transient 80 ns after its edge fails the leakage cross-check by 100 % (tests/faults/read_at_80ns.patch). Both run in ``make test``.

Two more figures are checked once each in ``make test``. The delay and node settling of one edge of the bare hvt MUX (A=B=C=1 to C=0 at tt) agree within 5 % with ngspice's own measures in a deck of their own. The restoring inverter's switching point, which the sweep's keeper margin uses, agrees within 10 mV with the DC point of that inverter with its input tied to its output.

Keeper bench
------------

The chosen design keeps no node. M is driven in every state by a pass device and, where that device passes a weak level, by an assist towards the same level, and MB, AB, BB and CB are inverter outputs. The plan's keeper bench therefore has nothing to judge in this cell, and its row has left signoff/pending. The keeper margin that the sweep uses (overwrite_margin in benches/hold.py) serves the GDI cells still to come.

Area
----

The cell's boundary is 5.28 x 3.33 um, 17.58 um2, which is signoff's figure subcell__carrymux_1.area_um2 (17.5824). The specification's stretch row carrymux_area reads 21.56 um2, at the bounding box of every layer, which takes in the nwell and implants past the boundary. Both lie above the row's 11.26 um2, so the difference does not decide the row, and its pending row gives both figures.

Fault input_leak
----------------

The fault input_leak (tests/faults/input_leak.patch, a [[fault]] of signoff/subcell.toml) makes the pass pfet a pfet_01v8, whose threshold is lower than the hvt device's, in the schematic and in the layout, where it cuts the hvtp band over the gate so that extraction sees the same device. The off pass pfet then leaks from B into C at A=1 B=1 C=0, which only the power from the inputs shows. In the CI run of commit 59f0487 spec:carrymux_hold_leakage read 2.85 at tt on that copy, against the limit of 2, and the fault was caught.
