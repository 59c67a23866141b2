Audit kit
=========

``subcell-audit`` checks a SKY130 standard-cell library against a template of its row: the boundary, site and grid, the supply rails, and the LEF against the GDS. It reads any library that has a GDS and LEF files, ours and the kit's alike, and writes one plain-text report per cell and one per library. The same checks run as a pytest suite through a plugin in the package. This note covers the first three checks (grid, rails and lefgds). Wells, implants, abutment and pin access come in a later step and stand in signoff/pending.

Geometry is read with klayout.db. The GDS is flattened cell by cell, and every coordinate is compared in whole database units of that GDS, never in floating-point microns, because the hs GDS has a database unit of 0.0009999999999999998 um. A template figure that is no whole number of database units is an error. The LEF geometry comes from KLayout's LEF reader, with each pin shape tagged by its pin name. The MACRO header (CLASS, FOREIGN, ORIGIN, SIZE, SYMMETRY, SITE, and DIRECTION and USE of each pin) comes from our own reader, which takes cells of two rows, SYMMETRY X Y R90, pins with no USE and macros with no FOREIGN, and fails on any line that it cannot parse, naming the file and line (DR-8).

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Check
     - Finds
     - Measured against
   * - grid
     - a vertex off the manufacturing grid, a width that is no whole number of sites, a height that is no whole number of rows, a lower left corner other than (0, 0), boundary layers that disagree, a LEF SIZE that differs from the boundary, a LEF ORIGIN other than 0 0
     - ``grid.manufacturing_um``, ``site``, ``boundary.layers``
   * - rails
     - a rail on li1 or met1 that is missing, short, narrow or misplaced, at every row edge of the cell (y = 0, one row height, and so on, alternately VGND and VPWR)
     - ``rails.li1`` and ``rails.met1``
   * - lefgds
     - a LEF pin on metal with no label in the GDS, or a label with no such pin; a LEF pin shape that lies off its net; a labelled pin shape of the net (pin purpose, 67/16 and 68/16) that the LEF pin does not cover; li1 or met1 under neither a PIN nor an OBS
     - ``layers``

The boundary is the box on the first of the template's boundary layers that the cell carries. Every other boundary layer that the cell carries must hold the same box. A cell with no boundary layer at all cannot be checked, which is an error.

A rail must cover the cell's whole width on its row edge. At the middle of every stretch between the rail's distinct x edges, the rail's piece that holds the row edge is measured. It is narrow where it is thinner than the template's width, and misplaced where it is wide enough but does not cover the band of that width centred on the row edge. A finding gives the narrowest or the farthest place.

A pin's net is traced in the GDS from each of its labels on li1 or met1, through li1, mcon and met1, because Magic writes a pin's whole net, a second li1 piece or a met1 strap, as its LEF PORT (DR-11). A pin's covered share is the area of the net's pin-purpose shapes that the LEF pin covers, over all of that area. VNB and VPB, which the kit's LEF places on nwell and pwell, are compared only where a LEF puts them on metal.

Template
--------

A template is a TOML file in templates/. Every figure comes with the kit rule or file that it was taken from, in the ``source`` key of its table. A key that is absent or unknown, a layer that is no layer/datatype pair, a figure that is not positive, and a kit that is not a folder under $PDK_ROOT are errors.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Key
     - Meaning
   * - ``library``, ``kit``
     - the library's name, which names its reports, and its kit under $PDK_ROOT
   * - ``gds``, ``lef``
     - the inputs, as patterns that start with $PDK_ROOT or $FLOW_HOME or are relative to the project; ``--gds`` and ``--lef`` replace them
   * - ``note``
     - words that the library report prints with its inputs (optional)
   * - ``[boundary] layers``
     - the boundary layers, first the one that counts
   * - ``[site]``
     - the site's name, width and height in um
   * - ``[grid] manufacturing_um``
     - the manufacturing grid
   * - ``[tracks]``
     - the li1 x and met1 y track pitches and offsets, for the access check of the next step
   * - ``[rails.li1]``, ``[rails.met1]``
     - each rail's least width
   * - ``[layers.li1]``, ``[layers.mcon]``, ``[layers.met1]``
     - GDS layer/datatype of the drawing, pin and label purposes, and the LEF layer name

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - subcell
     - sky130_fd_sc_hd
     - sky130_fd_sc_hs
   * - boundary layers
     - 235/4
     - 81/4, then 236/0
     - 81/4, then 236/0
   * - site
     - unit, 0.48 x 3.33 um
     - unithd, 0.46 x 2.72 um
     - unit, 0.48 x 3.33 um
   * - rails, li1 and met1
     - 0.17 and 0.48 um
     - 0.17 and 0.48 um
     - 0.17 and 0.48 um

The kit's GDS files carry no 235/4 (DR-8). Their cell box is on 236/0 and on areaid.standardc (81/4). In seven two-row cells of hd, 236/0 holds one row while 81/4 and the LEF SIZE hold two, so 81/4 comes first in the kit's templates.

Reports and exit codes
----------------------

``subcell-audit --template T [--gds F ...] [--lef F ...] [--cells C ...] [--jobs N] [--survey] [--out D]`` writes D/LIB/CELL.txt for each cell (the checks run, each finding with its rule, place in um, measured and required values, and the checks that could not run) and D/LIB.txt for the library (its inputs, counts per check, and every finding). Findings that agree in all but the cell are one entry of the library report, with the cells listed once. ``--jobs`` runs that many worker processes, each of which reads the library once. A progress line with the count of cells done goes to stderr.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Exit
     - When
   * - 0
     - no finding, or findings with ``--survey``
   * - 1
     - findings, without ``--survey``
   * - 2
     - a missing, truncated or garbled GDS, LEF or template, an unknown cell, or a check that could not run on a cell, with or without ``--survey``

The pytest plugin adds ``--audit-template``, ``--audit-gds`` and ``--audit-lef`` and collects one test for each cell and check. ``make test`` runs it on our library, where every test must pass.

Surveys
-------

``make audit`` runs the three checks on our library, which must be clean, and on every cell of sky130_fd_sc_hd and sky130_fd_sc_hs with ``--survey``. CI runs it. Its library reports are committed as reports/audit/subcell.txt, reports/audit/sky130_fd_sc_hd.txt and reports/audit/sky130_fd_sc_hs.txt, which ``signoff run`` holds equal to the built ones through [[rebuilt]] (DR-18). The counts below come from the run of ``make audit`` on the working tree that became commit fd3a40a, which wrote the committed reports. The CI runs of later commits hold them equal.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Findings
     - subcell (4 cells)
     - hd (437 cells)
     - hs (390 cells)
   * - grid
     - 0
     - 8 on 8 cells
     - 0
   * - rails
     - 0
     - 14 on 7 cells
     - 0
   * - lefgds
     - 0
     - 117 on 62 cells
     - 798 on 386 cells
   * - could not run
     - 0
     - 0
     - 0

In hd, the seven two-row level shifters (lpflow_lsbuf_*_isowell*) account for the boundary and rail findings, and one vertex of a2111oi_1 on 122/16 lies off the grid. Most lefgds findings in hd are supply pins whose li1 pin shapes on the rail the met1-only LEF pin does not cover, and pins whose GDS pin shape lies on li1 where the LEF pin is on met1. The only hs LEF on this machine is the merged LEF of the sky130hs platform. Its VNB and VPB are 0.25 um squares on met1, which come from the platform, not from the library (DR-13), and they give 768 of the 798 hs findings. The hs report says so in its note.

The whole hd survey took 10.4 s on one core and 4.0 s with eight jobs on the 8-core machine, and 7.5 s with two jobs on two of its cores (scripts/audit_speed.py, run on the working tree that became commit fd3a40a).

Faults
------

Two planted faults prove the checks in ``signoff run``. Each is a patch applied to a copy of the project and a [[fault]] entry whose command runs the audit from the copy's own source.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Patch
     - Finding
   * - off_grid
     - moves the written subcell__carrymux_1 right by one database unit
     - vertex off the manufacturing grid
   * - lef_pin_uncovered
     - moves the LEF pin A of subcell__carrymux_1 up by 0.2 um, off its li1
     - LEF pin shape off its net
