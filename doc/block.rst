Routed block
============

subcell_demo is a small block that places and routes every row cell of the library with OpenROAD-flow-scripts, so that ``signoff run`` can judge the cells in a real layout (its routed check). It holds two four-bit carry chains, one of subcell__carrymux_1 and one of subcell__fullcarry_1, with a subcell__inv_1 on every port. The flow adds subcell__tap_1 and subcell__fill_1.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - p[3:0]
     - input
     - propagate of each stage
   * - g[3:0]
     - input
     - generate of each stage, taken when its propagate is low
   * - ci
     - input
     - carry into stage 0
   * - co[3:0]
     - output
     - carry out of each stage, c[i+1] = p[i] ? c[i] : g[i]
   * - a[3:0], b[3:0]
     - input
     - addends of the full-carry chain
   * - fi
     - input
     - carry into its stage 0
   * - fo[3:0]
     - output
     - carry out of each full-carry stage, f[i+1] = MAJ(a[i], b[i], f[i])

Every input passes through an inverter, so the chain carries inverted signals. With the select inverted as well, each carry-mux takes the inverted generate on C and the inverted carry on B: c_n[i+1] = p_n[i] ? g_n[i] : c_n[i]. The majority is self-dual, so the full-carry chain takes its inverted inputs as they come: f_n[i+1] = MAJ(a_n[i], b_n[i], f_n[i]). An output inverter restores each carry. block/generate.py writes the structural netlist (build/block/subcell_demo.v), and block/subcell_demo.sdc times it from port to port on a virtual clock of 5 ns, with 1 ns of input and output delay, a 0.1 ns input transition and a 5 fF load on every output. tests/test_block.py runs all 512 input vectors of each chain through the netlist and the Verilog models in Icarus Verilog against its carry equation.

Platform
--------

``make block`` copies $FLOW_HOME/platforms/sky130hs to build/block/platform (block/platform_copy.py) and runs the flow there with ``SYNTH_NETLIST_FILES``, so Yosys does not map the netlist again. No file of the platform is committed. The copy keeps the technology LEF, the power grid, the routing layers and the site ``unit``, and names our library alone:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value in the copy
   * - SC_LEF
     - one LEF merged from build/lef, the LEF of every cell
   * - LIB_FILES
     - build/lib/subcell__tt_025C_1v80.lib
   * - GDS_FILES
     - build/gds, the GDS of every cell
   * - TAP_CELL_NAME
     - subcell__tap_1, every 14 um (tapcell.tcl)
   * - FILL_CELLS
     - subcell__fill_1
   * - tie, buffer and synthesis map cells
     - removed, because they name hs cells and synthesis does not run

The library has no tie, buffer or diode cell yet, so the steps that need one are turned off in the copy. Each stands in signoff/pending until its cell lands.

- Tie fanout repair (``SKIP_REPAIR_TIE_FANOUT``). The netlist holds no constant.
- Port buffering, timing-driven global placement, timing repair after CTS and global routing (``DONT_BUFFER_PORTS``, ``GPL_TIMING_DRIVEN=0``, ``SKIP_CTS_REPAIR_TIMING``, ``SKIP_INCREMENTAL_REPAIR``).
- ``repair_design`` in the resize step, which stops with RSZ-0022 without a buffer and has no switch of its own. A hook (``PRE_RESIZE_TCL``) replaces the flow's helper for that step.
- Clock tree synthesis, which stops with RSZ-0110 without a clock buffer even where, as here, the only clock is virtual. A hook (``PRE_CTS_TCL``) replaces the command for that step.
- Antenna repair. The router's own antenna check found no violation in the run below.

Two faults of the platform itself showed up in the first runs. The platform's KLayout technology file, read by KLayout 0.30.8, maps none of the routing layers of the DEF, so 6_final.gds held every wire on the layers 1/0 to 12/0. DRC in KLayout and Magic passed that GDS, and LVS failed with 89 nets in the layout against 56 in the netlist. The copy therefore takes the technology file of the sky130hd platform, which maps the same sky130 layer names (met1.drawing to 68/20, and so on), and the wires land on their layers. The technology LEF of hs also has no nwell or pwell layer, so the VPB and VNB ports of our LEF, drawn on nwell and pwell as in the hd kit, are read without shapes and OpenROAD warns once an instance pin (ODB-0034). Those nets are joined by the platform's global connections in pdn.tcl, and LVS finds them joined.

Results
-------

The run of ``make block`` at commit 39c9f22, on the 8-core machine held to four cores, gave these figures (block/report.py, from the flow's final metrics and DEF):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - die area
     - 3600 um2 (60 um square)
   * - core area
     - 1630 um2
   * - cell area (taps and logic)
     - 319.7 um2
   * - utilisation
     - 19.6 %
   * - worst setup slack at vclk
     - 1.387 ns
   * - worst hold slack at vclk
     - 2.276 ns
   * - detailed-route DRC count
     - 0
   * - subcell__carrymux_1
     - 4
   * - subcell__fullcarry_1
     - 4
   * - subcell__inv_1
     - 26
   * - subcell__tap_1
     - 14
   * - subcell__fill_1
     - 820

The core is 40 um square so that it holds a strap of the platform's met4 and met5 grid (27 um pitch), which leaves it mostly filled.

``signoff run`` reads 6_final.odb and 6_final.gds under [routed]. In the run of ``signoff run`` at commit 94daea7 its routed check passed all 8 items. The flow's own ``make lvs`` is not used. The block's timing, antennas and density are not judged by ``signoff``.

The two-core time of the flow is in doc/budget.rst.
