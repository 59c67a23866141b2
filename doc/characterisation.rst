Characterisation
================

The Liberty and Verilog views of the library are written by our own characteriser, ``python3 -m char``, from ngspice runs on the netlists that ``signoff extract`` writes (build/extracted). It runs every corner of the specification and writes one Liberty file a corner under build/lib, with the names that the corners give, and one Verilog model a cell under build/verilog. ``make views`` copies them to lib/ and verilog/, which ``signoff run`` holds equal to a fresh build through [[rebuilt]].

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Corner
     - Supply (V)
     - Temperature (C)
     - Liberty
   * - tt
     - 1.80
     - 25
     - lib/subcell__tt_025C_1v80.lib
   * - ss
     - 1.60
     - 100
     - lib/subcell__ss_100C_1v60.lib
   * - ss_cold
     - 1.60
     - -40
     - lib/subcell__ss_n40C_1v60.lib

Choice of characteriser
-----------------------

We tried lctime first. PyPI refused the package on this machine (HTTP 403 under the machine's registry policy), so it was never installed or run, and no other route to it was taken. We then read one stored version of the source of a public fork of lctime, which may differ from the PyPI release. In that version the combinational flow writes no leakage at all, and the switching energy counts the source of the toggling input as well as the supply. Both miss the definitions below, which the re-simulation of ``signoff`` applies, so even an installed lctime would have needed our own leakage and energy. The characteriser is therefore our own Python driver in char/, and the Liberty and Verilog writers are our own small modules (char/liberty.py, char/verilog.py). No kept library writes Liberty here.

How a cell is run
-----------------

Each cell and corner is one ngspice process in a run folder of its own (build/char/CORNER/CELL), with one thread (``set num_threads=1`` in the folder's .spiceinit). The process loads the combined sky130 models once and then loops over the grid inside the control block, changing the load capacitor and the input sources with ``alter`` between transients. ``--jobs`` runs that many processes at once, the cells with the most cases first, and a progress line is printed for each cell and corner as it ends.

The netlists, the corners and the ngspice runs come from sim/, which the hold benches use as well. The corners are those of signoff/subcell.limits.toml with the ``[spice]`` options of signoff/subcell.toml, and a corner that lacks a key fails the run.

A cell's cases come from its Liberty function in char/library.toml. For every input pin and every side state of the other inputs, one case pulses the pin up and down. A case in which an output follows the pin is a switching case, and one in which no output moves is a quiet case. One transient per grid point runs every case in turn, each in three windows of equal length: the side inputs move, the pin rises, the pin falls. A window lasts twice the input ramp, plus 1.5 ns, plus 100 ns per pF of load. Every output must lie within 1 % of its rail at the end of every window, or the run fails.

The inputs are straight ramps whose 20 % to 80 % time is the table's slew, so the full ramp takes the slew divided by 0.6. This is the default driver of the re-simulation in ``signoff``. The time step is adaptive, with ``chgtol=1e-17``, ``trtol=1`` and a largest step of 20 ps or a hundredth of a window, whichever is less. With ngspice's defaults the step grew to 40 ps across a 25 ps output edge that followed a slow input ramp, and the slew of that edge read 45 ps against 25.9 ps in the re-simulation of ``signoff``.

After the grid, a transient walks through every input state in Gray order, 20 ns each. Every net of the cell is then seeded from the end of its state (``.nodeset`` on parameters, set with ``alterparam`` and ``reset``) and solved as a DC operating point, so a weak or kept node is measured where the walk left it (DR-7).

Definitions
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - delay
     - input at 50 % of vdd to output at 50 %, the output's last crossing in the window
   * - slew
     - output from 20 % to 80 % of vdd, or back
   * - side states
     - a timing group holds one input, one output and one sense, over every side state that gives that sense. A group has no ``when``, so each of its points takes the slowest side state there, with that state's slew. The carry-mux's A has two groups, positive with B=0 C=1 and negative with B=1 C=0
   * - switching energy
     - energy from VPWR over the window, less the state's supply leakage over the window, less C V dV of the load where the output rises (V the supply, dV the output's rise over the window). The greatest over a group's side states
   * - quiet energy
     - the same for a quiet case, one table per side state on the input pin, with its ``when``, at the smallest load
   * - leakage
     - power from every source, the inputs included, at the seeded DC point of each input state, one value per state with its ``when``. cell_leakage_power is the mean over the states
   * - pin capacitance
     - charge from the pin's source over one edge, divided by vdd, at the grid point (3, 3). rise_capacitance and fall_capacitance are the largest over all cases of the pin, and capacitance is the larger of the two
   * - max_capacitance
     - the largest load at which every transition table of the output stays within 1.5 ns at the slowest input slew, interpolated between loads
   * - specify delays
     - cell_rise and cell_fall of the tt Liberty at the point (3, 3), the greater over a pin's timing groups

The carry-mux's B and C drive the node M through the pass devices, so their rising (B) and falling (C) capacitance also charges M and the restoring inverter's gate: 6.6 and 7.0 fF against 3.6 and 4.0 fF for the other edge at tt.

Cells with no logic (subcell__tap_1 and subcell__fill_1) have no function in char/library.toml. Their Liberty cells carry area, supply pins and ``dont_use : true``, which ``signoff`` reads as cells with no output, so that logic and arcs have nothing to simulate in them.

Grid
----

The indices are those of the kit's hd Liberty for its drive-1 cells, because our cells are drive 1 and the same index keeps our tables beside the kit's.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Index
     - Values
   * - input slew (ns)
     - 0.01, 0.0231, 0.0531, 0.122, 0.282, 0.651, 1.5
   * - load (pF)
     - 0.0005, 0.00134, 0.00357, 0.00952, 0.0254, 0.0679, 0.181

At ss_cold the carry-mux's rising output passes 1.5 ns at the largest loads, so its max_capacitance there is 0.077 pF, against 0.141 pF at tt.

Checks
------

``signoff run`` simulates each table again at its own grid points and at sharp bends, with its own ngspice decks. It judged logic, liberty and arcs of the cells at the three corners with no failure in the run of ``make signoff`` on the working tree that became commit 2bbd4e9, and again in the CI runs of the later commits (107 arc items, the largest difference of a delay or slew 1.5 %). The tests in tests/test_char.py compare the figures that ``signoff`` does not re-simulate in this way:

- Leakage of the carry-mux's state A&!B&C in the tt Liberty against the hold_carrymux bench's figure for that state, within 2 %.
- On the lvt case with a keeper (tests/cases/carrymux_lvt_keeper.spice), the characteriser's seeded DC points against the hold bench in all eight states, within 2 %, the 5 nW states with current from B into C among them.
- The delay of A to X with B=1 C=0 at the point (3, 3) against ngspice's own measure in a deck of its own at a 0.5 ps step, within 3 %, while the rise table at that point lies more than 3 % away.
- Leakage of the full carry's state A&!B&CIN in the tt Liberty against the hold_fullcarry bench's figure for that state, within 2 %.
- The delay of CIN to COUT rising, with A and B apart, at the point (3, 5) against ngspice's own measure at a 0.5 ps step in both side states, within 3 % of the slower, while the fall table at that point lies more than 3 % away (the rise table is 1.5 times the fall table there).
- OpenSTA reads the three Liberty files with no warning.

Comparison with mux2_1
----------------------

``make compare`` runs the same characteriser on the extracted sky130_fd_sc_hd__mux2_1 at the three corners and writes the table below, here from its run on the working tree that became commit 2bbd4e9. The slowest edge of the carry-mux is a fall of X after A falls with B=0 C=1, where the pass pfet brings M only to a weak 0 until the pull-down assist turns on behind the inverter of A.

.. include:: characterisation_compare.rst

The carry-mux is faster than mux2_1 at every corner at this point and spends 18 to 20 % more energy a transition. Its worst leakage state is 1.34 times the peer's at tt, as the hold bench gives (doc/carrymux.rst).

Run time
--------

On the 8-core machine, with the three corners of both logic cells at once, the carry-mux took 143 to 147 s of ngspice a corner and the inverter 10 to 12 s, and the whole run 149 s (``make char`` on the working tree that became commit 2bbd4e9). Of a carry-mux run, about 10 s is the loading of the models. The two-core figure is in doc/budget.rst.

subcell__fullcarry_1 joined the library later. In ``make char`` at commit 39c9f22, held to six cores, its three corners took 248 to 258 s each, against 170 to 173 s for the carry-mux in the same run, and ``signoff run`` at commit 94daea7 passed logic, liberty and arcs of all five cells (174 arc items).
