Audit kit
=========

``subcell-audit`` checks a SKY130 standard-cell library against a template of its row. It reads the library's GDS and LEF files, ours and the kit's alike, runs eight checks on every cell, and writes one plain-text report per cell and one per library. The same checks run as pytest items through a plugin in the package. The kit needs Python and the klayout package alone, and ``make venv`` is the whole set-up for it.

Auditing a library
------------------

``make venv`` installs the kit, klayout and pytest into .venv. $PDK_ROOT must be set, because a template names its kit under it, and $FLOW_HOME too where a template's files start with it (the hd and hs templates read the kit's cells from OpenROAD-flow-scripts). Our own template reads the GDS and LEF that ``make gds lef`` builds into build/, and Magic writes that LEF, so auditing our library needs Magic too. Its paths are relative to the repository's root, so the tool is run from there.

.. code-block:: sh

   .venv/bin/subcell-audit --template templates/sky130_fd_sc_hd.toml --survey --jobs 2
   make gds lef && .venv/bin/subcell-audit --template templates/subcell.toml --fail-on warning
   .venv/bin/subcell-audit --template mylib.toml --gds mylib.gds --lef mylib.lef --out build/audit_mylib

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Option
     - Meaning
   * - ``--template T``
     - the template of the library (section Templates)
   * - ``--gds F ...``, ``--lef F ...``
     - files in place of the template's ``gds`` and ``lef``
   * - ``--cells C ...``
     - audit these cells alone; the library report says so and the other cell reports stay in place
   * - ``--jobs N``
     - worker processes, each of which reads the library once (default 1)
   * - ``--survey``
     - report every finding and exit 0, for a library that is not ours to mend
   * - ``--fail-on error|warning``
     - the least severity that fails the run (default error)
   * - ``--out D``
     - the report folder (default build/audit)


.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Exit
     - When
   * - 0
     - no error, no rule not measured, and no warning with ``--fail-on warning``; with ``--survey``, any findings and rules not measured
   * - 1
     - without ``--survey``, an error, a rule not measured (a tap cell that the library lacks among them), or a warning with ``--fail-on warning``
   * - 2
     - a missing, truncated or garbled GDS, LEF or template, an input refused (section Templates), an unknown cell, a report path that holds a file that the tool did not write, or a check that could not run on a cell, with or without ``--survey``

Progress and a summary line with the counts of findings go to stderr. Without ``--survey`` the findings that fail the run, and the rules not measured, are printed to stdout, one a line with the cell's name. The reports hold every finding.

The plugin runs the same checks as pytest items from any folder, the user's own included. It adds ``--audit-template``, ``--audit-gds``, ``--audit-lef`` and ``--audit-fail-on``, and collects one item for each cell and check (``audit[LIB-CELL-CHECK]``) and one for the library's tap cells (``audit[LIB-library-taps]``).

.. code-block:: sh

   cd ~/mylib
   /path/to/subcell/.venv/bin/python -m pytest --audit-template mylib.toml --audit-fail-on warning

Each item's node ID is the template's path from pytest's rootdir and the item's name, such as ``mylib.toml::audit[mylib-sky130_fd_sc_hs__inv_1-grid]``, and passing it back with ``--audit-template`` runs that item alone. ``-k`` and ``--lf`` select items as they select any test. ``--audit-template`` adds the audit items to whatever else is named on the command line, so ``-k "audit["`` runs them alone. pytest takes the value of an option written with a space (``--audit-gds ../x.gds``) as a path when it chooses its rootdir, so ``--audit-gds=../x.gds`` keeps the node IDs relative to the working folder.

An item fails on an error of its check, on a rule of its check not measured, and with ``--audit-fail-on warning`` on a warning. The library's item fails on a tap cell that the library lacks. pytest exits 1 where an item fails, and 4 where the template or an input is refused, before any item runs, with the tool's message after ``subcell-audit:``. The implants and abutment items of a cell wait until every cell has been audited, because both read the pairs of the library's edges. The plugin writes no report. ``make test`` runs it on our library with ``--audit-fail-on warning``.

Reading a report
----------------

D/LIB/CELL.txt is the report of one cell. Its first line names the cell, the library and the template, and the next lines list the checks run and those that could not run, with the reason. Then come the findings, errors first, one a line, and the rules not measured. The report ends with each signal pin's access points. This is the report of hd inv_1, made by ``make audit``:

.. code-block:: text

   sky130_fd_sc_hd__inv_1 in sky130_fd_sc_hd (templates/sky130_fd_sc_hd.toml)
   checks run: grid, rails, lefgds, wells, implants, taps, abutment, access
   could not run: none
   findings: 2 errors, 0 warnings, 0 notes
     error access: signal pin with no on-track access point, at (0.320, 1.075) um, pin A on li1, no crossing in its extent in every flip; nearest crossing (0.69, 1.19) um lies 0.04 um off the pin's li1, required a track crossing on the pin's li1 whose mcon, li1 pad and met1 pad fit, or on its met1 under no met1 OBS (access)
     error access: signal pin with no on-track access point, at (0.720, 0.255) um, pin Y on li1, no crossing in its extent in every flip; nearest crossing (0.69, 0.51) um lies 0.03 um off the pin's li1, required a track crossing on the pin's li1 whose mcon, li1 pad and met1 pad fit, or on its met1 under no met1 OBS (access)
   not measured: none
   access points (um), alike in every flip:
     A on li1: 0: none
     Y on li1: 0: none

A finding gives the severity, the check, the kind of finding, the place in um in the cell's own frame, what was measured, what was required and, in parentheses, the template key or kit rule that sets the requirement. A finding at a cell edge is placed on the edge. A rule not measured is one that a check could not measure on part of the cell, such as the coverage of a pin with no pin-purpose shape on its net, and it fails a run as an error does.

D/LIB.txt is the report of the library. It gives the inputs and the template's note, the cells audited with the checks that ran on every one of them, and a table of findings per check and severity with the cells where each check could not run. Every finding follows under its severity, and findings that agree in all but the cell are one entry with the cells listed once. Then come the rules not measured, the checks that could not run, the signal pins counted by their access points, the abutment profiles with every failing pair, and one line a cell with the profile of each of its edges.

The tool keeps a list of the reports that it wrote, each with the SHA-256 of its text, in the hidden file D/.LIB.written. A run without ``--cells`` deletes the cell reports in that list that no longer hold a cell of the library and still hold exactly what the tool wrote. It never deletes or overwrites another file, and a report path that holds one, or a report changed since it was written, is refused (exit 2) before anything is written. A report folder written before the list existed must be cleared once by hand.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Check
     - Finds
     - Measured against
   * - grid
     - a vertex off the manufacturing grid (on a mask layer, or on a marker layer), a width that is no whole number of sites, a height that is no whole number of rows, a lower left corner other than (0, 0), boundary layers that disagree, a LEF SIZE that differs from the boundary, a LEF ORIGIN other than 0 0
     - ``[grid]``, ``[site]``, ``[boundary] layers``
   * - rails
     - a rail on li1 or met1 that is missing, short, narrow or misplaced, at every row edge of the cell
     - ``[rails.li1]``, ``[rails.met1]``
   * - lefgds
     - a LEF pin on metal with no label, or a label with no LEF pin; a pin labelled only in a child cell; two pins on one net, through metal or through poly; an isolated gate; a LEF pin shape over no drawn metal or over another net's metal; a pin's own metal under OBS; a labelled pin shape that no metal of the LEF pin reaches; li1 to met5 under neither a PIN nor an OBS
     - ``[layers]``
   * - wells
     - a cell with no nwell; at each side edge of each row, a gap in the nwell band or nwell below it; a pfet outside nwell, an nfet inside it
     - ``[wells] band_um``
   * - implants
     - a side edge whose nsdm, psdm, hvtp and lvtn match none of the template's profiles
     - ``[[implants.profile]]``
   * - taps
     - a tap cell of the template without an n-tap in nwell or a p-tap outside it, or with either not joined to its rail
     - ``[taps] cells``
   * - abutment
     - two edges of the library that, side by side in any flip or across a rail against the mirrored row at any whole-site offset, leave a gap or notch narrower than a layer's spacing rule or a piece narrower than its width rule; a shape past an edge farther than the template's reach
     - ``[abutment.LAYER]``
   * - access
     - a signal pin with no on-track access point, or with one only, at the crossings of the li1 x tracks and the met1 y tracks, in the placement where it has the fewest
     - ``[tracks]``, ``[access]``

Geometry is read with klayout.db. The GDS is flattened cell by cell, and every coordinate is compared in whole database units of that GDS, never in floating-point microns, because the hs GDS has a database unit of 0.0009999999999999998 um. Labels and pin-purpose shapes are read from the cell itself, not from its children, while the geometry that carries the nets is flattened. The LEF geometry comes from KLayout's LEF reader, with each pin shape tagged by its pin name. The MACRO header (CLASS, FOREIGN, ORIGIN, SIZE, SYMMETRY, SITE, and DIRECTION and USE of each pin) comes from our own reader, which takes cells of two rows, SYMMETRY X Y R90, pins with no USE and macros with no FOREIGN, and refuses any line that it cannot parse and a macro with no SIZE, naming the file and line.

Grid and boundary
~~~~~~~~~~~~~~~~~

The boundary is the box on the first of the template's boundary layers that the cell carries. Every other boundary layer that the cell carries must hold the same box. A cell with no boundary layer at all cannot be placed against its rows and edges, so grid, rails, wells, implants and abutment could not run on it and the report says so, while lefgds, taps and access still run. The run then exits 2, with or without ``--survey``. The off-grid vertices of mask layers and of all other layers are two findings, so that a poly vertex is never hidden behind a pin marker of the same cell. The template lists the mask layers.

Rails
~~~~~

A rail is made of the pieces that cross its row edge (y = 0, one row height, and so on, alternately VGND and VPWR). Every met1 piece on the line is rail. An li1 piece on the line is rail where an mcon joins it to that met1, so that an li1 strap of another net crossing the line is not taken for rail. The rail must cover the cell's whole width on the line (short, or missing where nothing covers it). At the middle of every stretch between the rail's distinct x edges, holes included, the rail piece that covers the row edge is measured. It is narrow where it is thinner than the template's width, and misplaced where it is wide enough but does not cover the band of that width centred on the row edge. A finding gives the narrowest or the farthest place, and a short rail gives its first gap. At an inner row edge of a multi-row cell a gap wholly inside the cell is a warning, and a gap that reaches a side edge is an error, because the neighbour's li1 rail ends there.

Pins against nets
~~~~~~~~~~~~~~~~~

Connectivity is extracted once a cell with klayout.db's LayoutToNetlist, on the flattened layers, in two forms. The metal nets run through li1, mcon, met1, via and so on up to met5. The poly nets add poly, the licons over poly and the licons on diff or tap outside poly. Diffusion is no conductor here, so a licon on diff or tap joins its li1 to nothing else and only marks a net that reaches a source, drain or tie. Every net rule looks its nets up in these two extractions. A label belongs to the net whose metal lies under it or within one database unit of it. The rules start from the same labels: the cell's own, and a child's for a pin labelled only in a child cell.

Magic writes a pin's whole net, a second li1 piece or a met1 strap, as its LEF PORT, so a pin's net is the union of the metal nets under its labels. A LEF pin shape on metal that this net does not hold is checked in three steps. A part that lies on another labelled net joins two pins. What is left is joined through poly where the poly net of the pin holds it (the kit's a31oi_2 joins an li1 island of A1 this way). The rest lies over no drawn metal of its layer, or over the metal of a net that no label names, and each is an error of its own kind. A LEF pin on metal with no label at all is read the same way. Where its shapes lie on another pin's net it joins that pin and is held to that net's metal, and where they lie on no labelled net it is a LEF pin with no label in the GDS.

Two names on one metal net, or a LEF shape on another pin's net, is an error (two pins on one net), unless both pins are POWER or both GROUND in the LEF, which is a warning. Two names on one poly net that no metal net joins are joined through poly. Such a join is a note where it is gone once every poly piece that touches poly.short is left out (the resistors of the kit's conb_1, HI to VPWR and LO to VGND), and an error otherwise. A gate is poly over diff. A gate whose poly net holds no label and no licon on diff or tap is isolated, which is an error. A join through poly on an output or inout pin is a warning, because the output's current would run through poly, and a note on an input.

Coverage is seen from above. Each li1 or metal piece that holds one of the pin's labels or pin shapes is looked up on its own metal net, so that a cut piece is never joined to the pin again through the pin's other labels. A pin shape covered by the LEF pin on its own layer needs nothing more. A piece whose net holds a LEF shape of the pin is joined to it, and the note that says so is given only where that net holds no other pin, which is left to the join finding. A joined li1 pin shape that the LEF pin covers from above is the usual met1 pin of the kit (a note), and a joined pin shape that the LEF pin does not cover, in part or at all, is a note that gives the pin's share covered from above. A piece that only its poly net joins to the LEF pin is joined through poly, and a piece that nothing joins is an error. A pin with no pin shape on its net cannot be measured this way, and the report lists it under "not measured".

A LEF pin whose label sits only in a child cell is an error, and its net, coverage and OBS are still checked from the child's labels and pin shapes. OBS is compared with the pin on each layer where the LEF pin has shapes. There, OBS over the pin's own labelled or LEF-covered piece of metal is an error, and OBS over a second piece of the net, joined to the pin through another layer, is a note. On a layer where the LEF pin has no shape, such as the li1 under a met1-only pin of the kit, the net's metal in OBS is the LEF writer's usual form and is not reported. VNB and VPB, which the kit's LEF places on nwell and pwell, are compared only where a LEF puts them on metal, and a label on metal whose LEF pin lies only on other layers is a note.

Wells, implants and taps
~~~~~~~~~~~~~~~~~~~~~~~~

Each side edge is read on the line one database unit inside it, row by row. A row of a multi-row cell is read as it would be in a row of orientation N, so that every row is held to the same band (rows above the first alternate, FS and N). The nwell must cover the band ``[wells] band_um`` on that line. A gap in it, such as an nwell pulled back from the edge by one database unit, is an error, because the neighbour's nwell ends at the edge. An nwell that ends exactly on the edge is clean. Nwell below the band reaches over the neighbour's nfets and is an error too. A gate (poly over diff) under psdm must lie inside nwell and one under nsdm outside it. A gate under neither implant cannot be told apart and is a rule not measured.

The implants at each side edge (nsdm, psdm, hvtp and lvtn on the same line, clipped to the row) must match one of the template's ``[[implants.profile]]`` tables. A profile lists each implant's intervals from bottom to top, and an end may be a range. The kit's cells move the bottom of psdm from cell to cell, so the hd and hs templates give that end as a range. The tap cells have a profile of their own. A finding lists the edge's intervals and names the nearest profile with what the edge lacks and adds against it. The nearest is the profile whose intervals differ least in length from the edge's, summed over the four implants, each ranged end set where it differs least, and on a tie the first of the template.

An edge outside the set is graded by its pairs. Once the abutment check has paired every edge of the cells audited, an edge whose implants fail beside none of them is a warning, and an edge whose implants fail beside one is an error. Where the abutment check did not pair the edge, the finding stays an error.

The template names its tap cells. A tap cell must hold a tap under nsdm inside nwell and a tap under psdm outside it, and a licon on each must reach, through li1 and the metals, a rail of the right name (VPWR at odd row edges, VGND at even ones). The kit's platforms name tapvpwrvgnd_1 as their tap cell, and the kit templates list that cell alone, because the other tap cells tie one well by name or carry no rail contact. A tap cell that the template names and the library lacks, with no LEF macro or no GDS cell of that name, is a rule not measured of the library.

Abutment
~~~~~~~~

Every pair of cells of a library must abut in each of the four flips (N and FN against N and FN, and the same in a mirrored row), and across each rail against every cell of the mirrored row at every offset by whole sites. Checking the pairs one by one is too slow for the kit's libraries, so edges are grouped by profile and each pair of profiles is checked once.

The template gives each layer a reach (``reach_um`` of ``[abutment.LAYER]``), the farthest its shapes may lie past a cell edge. A neighbour's shapes come that far into the cell and can meet the cell's own within the spacing rule beyond, so every profile is clipped to the spacing rule plus the reach on both sides of its edge. A shape past an edge by more than the reach is an error of its own, which gives how far past the edge it runs and to which x or y, because the check reads its pairs within the reach alone.

A side profile is one layer's shapes at one side edge of one row, so clipped, and moved so that the edge lies on x = 0 with the cell to its left. Profiles that agree to the database unit are one profile, and each layer is grouped on its own, because the rules are those of one layer. A pair of profiles is placed with the second mirrored about the edge, and klayout.db's space and width checks (euclidian, as in the kit's KLayout deck) run on the merged shapes. A violation counts only where its two edges are not both edges of one cell alone, which leaves a fault inside a cell to the kit's DRC, and where neither edge lies on a clipping line.

Most pairs need no check at all. A profile is regular where the shapes on the edge line run across the whole window into the cell at full height, anything past the edge lies within those heights, and nothing else comes nearer the edge than half the rule. Two regular profiles with the same strips on the edge line meet without a new violation. The strips run on, the neighbour's shapes past the edge lie on the cell's own strips, and every other piece lies at least half the rule from the edge and nearer its own cell's strip than the neighbour's. Only pairs with different strips, or with a profile that is not regular, are checked.

A row band is one layer's shapes near the bottom or top edge, clipped the same way and cut to the cell's width, with the edge on y = 0 and the cell below it. Bands meet the bands of the same rail (VGND or VPWR) mirrored. A band is quiet where, from half the rule below the edge to the top of its window, it holds only strips across the whole width (the rails, the well and the implant bands), each of which reaches the edge and runs at least as far below it as above. The mirrored row's strips of the same heights then lie within the band's own, so quiet bands with the same strips meet cleanly. A quiet band is checked once against each other set of strips, as strips that run past both its ends, whatever the offset. A band that is not quiet is placed against every band of its rail, mirrored, at every offset by whole sites at which the two come within the rule, as it is and flipped left to right. Because a band stops at its cell's side edges, where the neighbours' shapes carry on, a violation at an offset counts only where it lies over both bands. A gap across the corner where four cells meet is therefore not checked.

The checked layers are nwell, diff and tap merged, poly, li1, met1, nsdm, psdm, hvtp and lvtn, each with the width and spacing rules of the kit's KLayout deck that its table names. Rules between two layers, such as nwell to n-diffusion (difftap.9), and the layers above met1 are not checked.

A finding is given to every cell edge whose profile fails against another, with the least distance over every failing partner and the number of such partners, so that the report shows each cell's own worst case. The library report has a table of profiles and pairs per layer (the profiles, the pairs checked, the pairs found clean by their strips without a check, and the pairs failing), every failing pair of profiles, and one line a cell with each edge's profile number per layer (L and R, with the row of a multi-row cell, and B and T for the row bands).

Access
~~~~~~

The router reaches a pin on li1 through an mcon, whose met1 pad then carries the route. The access check looks for such places at the crossings of the li1 x tracks (met2 runs on the same x tracks) and the met1 y tracks of ``[tracks]``. The met1 x tracks are left out, because their pitch is no whole fraction of the site and they fall at a different place in each flip. The check reads the LEF alone, as the router does.

A crossing is an access point of a pin on li1 where all of these hold, with the figures and rule names of ``[access]``:

- it lies on the pin's li1, its edge included;
- the mcon overlaps no mcon OBS, and the via's li1 pad (the mcon with its li1 enclosure) overlaps no li1 OBS;
- the li1 pad keeps the li1 spacing to the li1 of every other pin, rails included, and to li1 OBS;
- the pin's li1 joined with the pad has no li1 width or spacing error (notches included) that the pin's li1 alone does not have;
- a met1 pad around the mcon keeps the met1 spacing (euclidian) to every other met1 of the macro, rails and OBS included. The pad reaches ``met1_enclosure_um`` past the mcon at two opposite sides and ``met1_end_enclosure_um`` at the other two, either way round, as the L1M1_PR via of the technology LEF does, and one of the two must fit.

The li1 pad may reach past the pin's edge, as the router's via does, up to half the pad on a crossing that lies on the pin's edge. A pad that reaches past the pin can leave a slit beside the pin's own li1. On hd fa_2 the crossing (5.75, 1.87) um of CIN lies on the pin, and its pad, 0.005 um past the pin's left edge, leaves a notch of 0.10 um above the pin's arm at y 1.685 um, so that crossing is refused.

A crossing is an access point of a pin on met1 where it lies on the pin's met1, its edge included, and on no met1 OBS. No via is needed there. A pin on both layers counts each crossing once. A signal pin is every pin whose USE is not POWER or GROUND. A pin on other layers alone (the met2 to met5 of hd's probe cells) is a rule not measured, and a signal pin with no LEF shape at all stops the check on that cell.

The tracks are counted from the origin of the row, as in a block whose core origin lies a whole number of pitches from the die origin. A cell sits a whole number of sites along its row and in a row that is mirrored or not. The check works out where the tracks fall in the cell's own frame for each flip and, where the site or row is no whole number of pitches, for each offset, and it counts each pin where it has the fewest points. On our site and row the tracks fall alike in every flip, and the same holds for hd and hs. The library report says so, or names the cells where it does not hold.

A pin with no point is an error and a pin with one point a warning, which names the point. A finding gives the reasons for the crossings within the pin's extent that were refused, and a pin with no point also names the crossing nearest to its shapes and what fails there, or how far off the pin that crossing lies. The cell report lists each signal pin's points in um, and the library report counts the pins with none, one, and two or more.

The check is stricter than the router. TritonRoute also lands off the tracks (half-track, centre and enclosure-driven points), so a pin with no on-track point is often still routed, and the finding says "no on-track access point" for that reason. The check asks whether the pin can be reached where the routing grid lies, which is what a dense block needs.

Three second opinions stand beside the check. tests/test_audit_access.py counts the points of hd nand2_1's pin A from its LEF rectangle and the hd track figures, in arithmetic written out in the test, and compares that with the check's list. block/pin_access.py reads every access point that the detailed router stored in subcell_demo's 6_final.odb (through ``openroad -python``) and each instance's preferred points, and compares them with the check's points for the same master and orientation. block/kit_pin_access.py does the same on a fixed list of kit cells placed for the purpose (section Surveys). Two findings disagree. The router uses a track crossing that the check refuses, or the check lists points on a pin that the router reached on no instance. A pin that the router reaches off the tracks alone, where the check finds no point, agrees with the check's finding of no on-track point. The router stops looking once a pin has enough points, so a point of the check that the router did not list is no disagreement. Both comparisons run in ``make test``.

Severities
----------

Every finding has a severity, fixed by its kind in the table below. The implants check picks one of its two kinds by the pairs of the edge (section Wells, implants and taps).

- An error is a fault that breaks the masks or the kit's DRC, abutment, routing, extraction, or a LEF user's view of the cell.
- A warning is true but harmless in the usual flows.
- A note records a design choice of the library that the rule would otherwise flag, with the reason.

A run fails on errors and on rules not measured, and with ``--fail-on warning`` (``--audit-fail-on warning`` in pytest) on warnings too, which ``make audit`` and ``make test`` use on our library. The code holds the same table in ``subcell_audit.checks.SEVERITIES``, and a unit test holds the two equal.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 52

   * - Check
     - Kind
     - Severity
     - Reason
   * - grid
     - vertex off the manufacturing grid on a mask layer
     - error
     - the mask writer snaps or refuses the vertex
   * - grid
     - vertex off the manufacturing grid on a marker layer
     - warning
     - pin, label and area markers make no mask
   * - grid
     - boundary layers disagree
     - warning
     - the LEF SIZE is compared with the first boundary layer on its own, and the usual flows read the other layer nowhere (Magic's sky130A technology lists 236/0 among its unused layers)
   * - grid
     - origin is not (0, 0)
     - error
     - LEF and DEF place the cell by its lower left corner
   * - grid
     - width is no whole number of sites
     - error
     - the cell cannot be placed on the row's sites
   * - grid
     - height is no whole number of rows
     - error
     - the cell cannot be placed in rows
   * - grid
     - LEF SIZE differs from the boundary
     - error
     - the placer abuts cells by the LEF SIZE
   * - grid
     - LEF ORIGIN is not (0, 0)
     - error
     - the LEF user's view is shifted from the GDS
   * - rails
     - missing li1 rail
     - error
     - the abutting cell's li1 rail ends at the edge and breaks its spacing
   * - rails
     - missing met1 rail
     - error
     - the row's supply does not reach the cell
   * - rails
     - short li1 rail
     - error
     - a gap at a shared row edge leaves li1 ends closer than the li1 spacing to the neighbour's
   * - rails
     - short met1 rail
     - error
     - the followpin and the neighbour's rail meet a gap
   * - rails
     - short li1 rail at an inner row edge
     - warning
     - a gap wholly inside the cell meets no neighbour, because nothing abuts an inner row edge of a multi-row cell, and the met1 rail over it carries the supply
   * - rails
     - inner li1 rail open at a side edge
     - error
     - the left or right neighbour's li1 rail ends at the side edge, beside the gap
   * - rails
     - narrow li1 rail
     - error
     - the li1 rail's width is the least li1 width of the kit
   * - rails
     - narrow met1 rail
     - error
     - the followpin of the platform is that wide over the rail
   * - rails
     - misplaced li1 rail
     - error
     - the rail no longer lies on the shared row edge
   * - rails
     - misplaced met1 rail
     - error
     - the rail no longer lies under the followpin
   * - lefgds
     - LEF pin with no label in the GDS
     - error
     - the LEF promises a pin that the layout does not name
   * - lefgds
     - pin labelled only in a child cell
     - error
     - LVS and extraction of the cell see no pin at its top level
   * - lefgds
     - GDS label with no LEF pin
     - error
     - a router never connects the labelled net
   * - lefgds
     - pin on layers that the audit does not trace
     - note
     - the label lies on metal while the LEF pin has shapes only on layers other than li1 to met5 (a well, say), which are not compared
   * - lefgds
     - two pins on one net
     - error
     - LVS and the router see the two pins shorted
   * - lefgds
     - two supply pins of one use on one net
     - warning
     - both pins are POWER, or both GROUND, and the usual flows connect them to one net anyway (the sky130hs platform's pdn.tcl joins VNB to VGND and VPB to VPWR)
   * - lefgds
     - two pins joined through poly
     - error
     - the two pins are shorted through poly, with no poly.short marker to say that the join is meant
   * - lefgds
     - two pins joined through poly.short
     - note
     - the kit marks the poly of a tie's resistor with poly.short (66/15), as in conb_1, so that the join is meant
   * - lefgds
     - isolated gate
     - error
     - a gate that no label, source, drain or tie reaches floats, and extraction and LVS see an open
   * - lefgds
     - LEF pin shape over no drawn metal
     - error
     - a route that lands there meets no metal of the cell and stays open
   * - lefgds
     - LEF pin shape over metal of an unlabelled net
     - error
     - a route that lands there meets the metal of another net and shorts it to the pin
   * - lefgds
     - LEF pin shape joined to its net through poly
     - note
     - the kit joins some pin pieces through licon and poly, which conducts
   * - lefgds
     - LEF pin shape joined to its net through poly on an output
     - warning
     - an output's or inout's current would run through poly, which the kit does only on inputs
   * - lefgds
     - pin metal under OBS
     - error
     - a piece of the pin's own metal is hidden from the router as a blockage
   * - lefgds
     - second piece of the pin's net in OBS
     - note
     - the LEF writer lists a piece joined through another layer as OBS, which the router avoids
   * - lefgds
     - pin shape that no metal of the LEF pin reaches
     - error
     - the labelled metal is open from the pin that a router connects to
   * - lefgds
     - pin shape joined to its LEF pin through poly
     - note
     - the labelled metal reaches the LEF pin through licon and poly
   * - lefgds
     - pin shape joined to its LEF pin through poly on an output
     - warning
     - an output's or inout's current would run through poly
   * - lefgds
     - met1 pin over its li1 pin shape through an mcon
     - note
     - the kit's met1-only pins cover their li1 pin shapes from above
   * - lefgds
     - pin shape outside the LEF pin, joined to it through metal
     - note
     - the labelled metal is joined to the LEF pin through li1 and an mcon elsewhere
   * - lefgds
     - metal under neither PIN nor OBS
     - error
     - a router may route over metal that the LEF does not show
   * - wells
     - no nwell
     - error
     - a cell of the template's row has its pfets and the neighbours' nwell to carry
   * - wells
     - nwell gap at a side edge
     - error
     - the neighbour's nwell ends at the edge, so the wells leave a gap or notch below nwell.2a
   * - wells
     - nwell below the band at a side edge
     - error
     - the nwell reaches over the neighbour's nfets
   * - wells
     - pfet outside nwell
     - error
     - the device is no pfet of the kit, and LVS and the kit's DRC fail
   * - wells
     - nfet inside nwell
     - error
     - the device is no nfet of the kit, and LVS and the kit's DRC fail
   * - implants
     - implant profile at a side edge outside the allowed set
     - error
     - the edge's implants fail the abutment check beside a cell of the library, or the abutment check did not pair the edge
   * - implants
     - implant profile at a side edge outside the allowed set, clean beside every cell audited
     - warning
     - every cell audited abuts the edge cleanly, but a new cell drawn to one of the template's profiles may leave a notch or gap of implant there
   * - taps
     - tap cell without an n-tap in nwell
     - error
     - the nwell of the row is left without its tie to VPWR
   * - taps
     - tap cell without a p-tap outside nwell
     - error
     - the substrate of the row is left without its tie to VGND
   * - taps
     - n-tap not contacted to its rail
     - error
     - the tap ties nothing
   * - taps
     - p-tap not contacted to its rail
     - error
     - the tap ties nothing
   * - abutment
     - shape past an edge farther than the template's reach
     - error
     - the neighbour's shapes can lie within the spacing rule of it, beyond what the abutment check reads
   * - abutment
     - gap or notch across a side edge narrower than the spacing rule
     - error
     - two cells side by side fail the kit's DRC
   * - abutment
     - width across a side edge narrower than the width rule
     - error
     - two cells side by side fail the kit's DRC
   * - abutment
     - gap or notch across a row edge narrower than the spacing rule
     - error
     - a cell and its neighbour in the mirrored row fail the kit's DRC
   * - abutment
     - width across a row edge narrower than the width rule
     - error
     - a cell and its neighbour in the mirrored row fail the kit's DRC
   * - access
     - signal pin with no on-track access point
     - error
     - the router cannot reach the pin on the routing grid, and a dense block may leave it unrouted
   * - access
     - signal pin with one on-track access point only
     - warning
     - a neighbour's route over that one crossing leaves the pin unreachable

Templates
---------

A template is a TOML file that describes one library's row: its boundary, site and grid, rails, tracks, wells, implant profiles, tap cells and abutment rules, and the GDS layers and LEF names of its layers. Every figure comes with the kit rule or file that it was taken from, in the ``source`` key of its table, and this note gives no figure of its own. templates/ holds ours (subcell.toml) and those of the kit's hd and hs libraries.

To audit another library, copy the template nearest to it (sky130_fd_sc_hs.toml for a library on the hs row, sky130_fd_sc_hd.toml for one on the hd row) and change the keys that describe the library:

- ``library``, ``gds`` and ``lef``, and ``note``, the words that the library report prints with its inputs. The hs template's note explains the sky130hs platform's VNB and VPB squares, which give a lefgds error and a warning on every hs cell that has them. A copy that reads the platform's merged LEF keeps the sentences about the squares, so that a reader of the report knows where those findings come from. A copy that keeps its template's ``library`` shares that library's reports, and a run without ``--cells`` into the same ``--out`` folder deletes that library's cell reports that the tool wrote there and that the copy does not have.
- the row's figures: ``[boundary] layers``, ``[site]``, ``[grid]``, ``[rails.li1]`` and ``[rails.met1]``, ``[tracks]`` and ``[access]``, which stay as they are for a library on the same row and platform as the template;
- the library's own frame: ``[wells] band_um``, the ``[[implants.profile]]`` tables, ``[taps] cells`` and each ``reach_um`` of ``[abutment]``.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Key
     - Meaning
   * - ``library``, ``kit``
     - the library's name, which names its reports and so is a plain name of letters, digits, ``_``, ``.`` and ``-`` that does not start with a dot, and its kit under $PDK_ROOT
   * - ``gds``, ``lef``
     - the inputs, as patterns that start with $PDK_ROOT or $FLOW_HOME or are relative to the working folder (the project's root when make runs the audit); ``--gds`` and ``--lef`` replace them
   * - ``note``
     - words that the library report prints with its inputs (optional)
   * - ``source`` of each table
     - the kit rule or file that the table's figures come from, required and not empty (``mask_source`` of ``[grid]`` and ``reach_source`` of ``[abutment]`` name the sources of the mask layers and the reaches)
   * - ``[boundary] layers``
     - the boundary layers, first the one that counts
   * - ``[site]``
     - the site's name, width and height in um
   * - ``[grid] manufacturing_um``
     - the manufacturing grid
   * - ``[grid] mask_layers``, ``mask_source``
     - the layers that make a mask, whose off-grid vertices are errors, and where the list comes from
   * - ``[tracks]``
     - the li1 x and met1 y track pitches and offsets, from the origin of the row; an offset is less than its pitch
   * - ``[access]``
     - the mcon's width (``mcon_um``), the li1 enclosure of it, the li1 width and spacing that the pin's li1 keeps with the via's li1 pad (``li1_width_um``, ``li1_space_um``), the met1 enclosure at two sides and at the other two (``met1_enclosure_um``, ``met1_end_enclosure_um``) and the met1 spacing, each with the kit's rule name in the key ending ``_rule``
   * - ``[rails.li1]``, ``[rails.met1]``
     - each rail's least width
   * - ``[layers.poly]``
     - GDS layer/datatype of poly (``drawing``) and of poly.short (``short``), for joins through poly and gates
   * - ``[layers.licon]``, ``[layers.diff]``, ``[layers.tap]``
     - GDS layer/datatype of licon1, diff and tap (``drawing``), for joins through poly and for the contacts that tell a source, drain or tie
   * - ``[layers.li1]``, ``[layers.met1]`` to ``[layers.met5]``
     - GDS layer/datatype of the drawing, pin and label purposes, and the LEF layer name (``drawing``, ``pin``, ``label``, ``lef``)
   * - ``[layers.mcon]``, ``[layers.via]`` to ``[layers.via4]``
     - GDS layer/datatype of each via (``drawing``)
   * - ``[layers.nwell]``, ``[layers.nsdm]``, ``[layers.psdm]``, ``[layers.hvtp]``, ``[layers.lvtn]``
     - GDS layer/datatype of the well, the implants and the threshold markers (``drawing``)
   * - ``[wells] band_um``
     - the heights, in a row of orientation N, that nwell must cover at every side edge
   * - ``[[implants.profile]]``
     - an allowed side-edge profile: its ``name`` and the intervals of ``nsdm``, ``psdm``, ``hvtp`` and ``lvtn`` within the row, each end a figure or a range [least, most]
   * - ``[taps] cells``
     - the tap cells, which must tie both wells to their rails
   * - ``[abutment.LAYER]``
     - for nwell, difftap, poly, li1, met1, nsdm, psdm, hvtp and lvtn: the ``layers`` merged into it, its ``width_um`` and ``space_um`` with the kit's rule names (``width_rule``, ``space_rule``), and its ``reach_um`` past a cell edge, whose source is ``[abutment] reach_source``

The kit's GDS files carry no 235/4. Their cell box is on 236/0 and on areaid.standardc (81/4), and in seven two-row cells of hd 236/0 holds one row while 81/4 and the LEF SIZE hold two, so 81/4 comes first in ``[boundary] layers`` of the kit templates. The met1 rail width of each kit template is the followpin width of its platform's pdn.tcl, which a unit test reads from the file.

A key that is absent or unknown, a layer that is no layer/datatype pair, a layer key that is no string or is empty, two metals with one LEF name, a figure that is not positive, a ``library`` that is no plain name, and a kit that is not a folder under $PDK_ROOT are refused (exit 2). The ``gds`` and ``lef`` paths may be absolute, may start with $PDK_ROOT or $FLOW_HOME, or are taken relative to the working folder, and any other variable in them is refused. A template must give every layer that a rule reads, so that no rule is left unmeasured for want of a layer. Once the GDS and LEF are read, and before any cell is audited, the tool also refuses these inputs, each with one message that names the key, option, or file and line.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Refused
     - Because
   * - a ``library`` that is no plain name (``"../keep"``, ``""``, ``5``)
     - it names the folder of cell reports and the library report, so a path or an empty name would write and delete reports among other files
   * - a report path (D/LIB.txt, D/LIB/CELL.txt) that holds a file that the audit did not write, a D or D/LIB that is no folder, or a cell whose name would put its report outside D/LIB
     - the tool never deletes or overwrites a file that it did not write
   * - a layer that every row cell needs (the boundary, nwell, diff, tap, poly, licon, li1, mcon, met1, nsdm and psdm) that no cell of the GDS draws
     - the template's key is wrong, and every rule that reads the layer would fail on every cell, or pass without a measurement where it finds no gate (diff or poly). hvtp, lvtn and met2 to met5 may be absent.
   * - a figure in um that is no whole number of the GDS's database units
     - every check compares in whole database units, and one refusal with the key replaces a line for each cell and check
   * - a LEF macro with no SIZE
     - grid and access measure the cell against its SIZE
   * - a LEF macro with no GDS cell of its name, or a cell named by ``--cells`` that is neither
     - the cell cannot be audited; a GDS cell with no LEF macro is audited by no check and named on the library report's line ``not audited``
   * - a file of ``--gds`` or ``--lef`` that is missing
     - the message names the option, not the template whose files it replaces
   * - a ``--gds`` file that does not start with a GDS header, or a folder given as a GDS or LEF file
     - KLayout reads a LEF given as a GDS as a layout with no layers, and the message would blame every layer key
   * - a LEF name of li1 or met1 (``lef`` of ``[layers.li1]`` or ``[layers.met1]``) that no LEF macro uses
     - every row cell's rails and pins use both, so the key is wrong; the upper metals may be absent from a library's LEF

An optional layer that no cell draws (hvtp, lvtn, met2 and up, and their vias) is accepted, because a library with no lvt device draws no lvtn, and it is named on the library report's line ``not drawn``, where a mistyped layer of that kind shows.

Surveys
-------

``make audit`` runs the eight checks on our library, which must have no error, no warning and no rule not measured, and on every cell of sky130_fd_sc_hd and sky130_fd_sc_hs with ``--survey``. CI runs it. Its library reports are committed as reports/audit/subcell.txt, reports/audit/sky130_fd_sc_hd.txt and reports/audit/sky130_fd_sc_hs.txt, and ``signoff run`` holds them equal to the built ones. The figures of this section come from ``make audit`` with commit 3975548 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Findings (error / warning / note)
     - subcell (4 cells)
     - hd (437 cells)
     - hs (390 cells)
   * - grid
     - 0 / 0 / 0
     - 0 / 8 / 0
     - 0 / 0 / 0
   * - rails
     - 0 / 0 / 0
     - 0 / 7 / 0
     - 0 / 0 / 0
   * - lefgds
     - 0 / 0 / 0
     - 5 / 0 / 117
     - 798 / 770 / 4
   * - wells
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - implants
     - 0 / 0 / 0
     - 0 / 8 / 0
     - 0 / 1 / 0
   * - taps
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - abutment
     - 0 / 0 / 0
     - 1 / 0 / 0
     - 0 / 0 / 0
   * - access
     - 0 / 0 / 0
     - 98 / 360 / 0
     - 1 / 685 / 0
   * - could not run, rules not measured
     - 0, 0
     - 0, 2
     - 0, 0

Every pair of our four cells abuts cleanly in every flip and across both rails, and every signal pin of ours has two access points or more in every flip.

hd
~~

hd's five errors are all in the LEF of its two probe cells, and a library owner would mend each of them:

- probe_p_8: the LEF splits X's met5 into two PORT rectangles, y 0.56 to 1.945 um and 1.95 to 2.16 um, over one drawn met5 piece, so a strip of 3.02 by 0.005 um (0.0151 um2) lies under neither PIN nor OBS.
- probec_p_8: X's met5 is two rectangles with a 0.1 um gap at x 1.06 to 1.16 um over drawn met5, and beside it the notches cut into the met5 of VGND and VPWR, 0.26 um2 under neither PIN nor OBS in all. The OBS squares in those notches (0.01 um2 each) lie on the met5 of VGND and VPWR, and the met3 piece that holds X's label and pin shape is listed whole as OBS (0.2496 um2).

The abutment error is probec_p_8's VGND and VPWR met1, which runs 0.32 um past the right edge, to x 5.84 um, where the hd template's reach is 0.24 um. Ending the met1 at the boundary would not mend it, because the via stack of each rail straddles that edge. Its via lies at x 5.605 to 5.755 um, wholly outside the boundary at 5.52 um, and its met5 runs on to x 6.675 um. The stack would have to move inside the cell. The abutment check reads no layer above met1, so the via and the upper metals past the edge are no findings of their own.

The eight implants warnings are the six two-row level shifters with a tap (lpflow_lsbuf_lh_isowell_tap_* and lpflow_lsbuf_lh_hl_isowell_tap_*), on the left edge of each and the right edge of two. The first row's side edges carry a p-tap's psdm from 0.19 to 0.975 um under the logic psdm from 1.355 um, with nsdm only below 0.19 um, a mix of the template's two profiles. Against the nearest profile, logic, the edge lacks nsdm from 0.19 to 1.015 um and adds psdm from 0.19 to 0.975 um. Every pair with these edges passes the abutment check, so the finding is a warning. A neighbour whose psdm starts below 1.355 um would fail psdm.1 against the tap's psdm, and no hd cell starts its psdm there.

The eight grid warnings are the seven two-row level shifters (lpflow_lsbuf_*_isowell*), whose 236/0 box covers one row of two, and the four vertices of a2111oi_1 off the grid on the pwell pin marker 122/16. The seven rails warnings are the li1 rail of the same level shifters, absent at their inner row edge from x 1.89 to 4.89 um under a whole met1 rail, a gap that reaches neither side edge. A library owner would mend the boundary layer and the marker, and the li1 gap is harmless.

hs
~~

The only hs LEF on this machine is the merged LEF of the sky130hs platform. Its VNB and VPB are 0.25 um squares on met1 at the left end of the VGND and VPWR rails, which come from the platform, not from the library. Each square lies on the rail of the same use, which is the warning two supply pins of one use on one net (VNB on VGND on 384 cells, VPB on VPWR on 386), because the platform's pdn.tcl connects them to one net anyway. Each square also reaches 5 nm past the rail's inner edge (0.0012 um2, 98 % of it on the rail), which is a LEF pin shape over no drawn metal for each of the 768 squares, a choice of the platform that the hs report names in its note. On the two tap cells tapvgnd_1 and tapvgnd2_1 VPB has a labelled met1 island of its own, and the platform's square on the VPWR rail lies over no drawn metal of VPB's net (57.10 % of VPB's LEF metal on it).

The other 28 lefgds errors are pin shapes of the flops' clock and scan inputs that lie over no drawn li1 (13, sdfrtp_1 CLK the largest at 0.2317 um2, with 51 % of its LEF li1 on the pin's net) and li1 under neither PIN nor OBS in the flops and decaps (15).

The implants warning is einvp_1's left edge, where psdm is one polygon with a notch 0.39 um high (2.715 to 3.105 um) and 0.92 um deep. The notch keeps psdm.1 and every pair with the edge passes, so an owner could fill it but need not.

Nets, wells, taps and abutment pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Neither kit library has an isolated gate or two pins on one metal net. The only joins of two pins are those through poly.short in the tie cells (conb_1 of hd and hs, HI to VPWR and LO to VGND, and the conb inside hd macro_sparecell, LO to VGND), which are notes. Neither library has a wells or taps finding. The notes are design choices of the kit, each read against the layout for the example cell below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Note
     - Count
     - Example
   * - met1 pin over its li1 pin shape through an mcon
     - 90 (hd)
     - sky130_fd_sc_hd__buf_1, VGND: the met1 rail pin covers the 0.17 um li1 pin shape at x 0.155 um, which an mcon joins
   * - pin shape outside the LEF pin, joined to it through metal
     - 22 (hd)
     - sky130_fd_sc_hd__mux4_2, S0: of two li1 pin shapes on one li1 piece, the one at y 1.105 um lies below the met1 pin, and the piece reaches the pin through the mcon at y 1.445 um. On probec_p_8, VGND and VPWR, whose pin shapes on li1 and met1 reach their LEF pins on met3 to met5 through the vias, and X, whose met3 pin shape lies outside its LEF met3 and under its LEF met5
   * - two pins joined through poly.short
     - 3 (hd), 2 (hs)
     - sky130_fd_sc_hd__conb_1: HI reaches VPWR through the poly at x 0.105 to 0.585 um, crossed by poly.short at y 1.16 to 1.205 um
   * - LEF pin shape joined to its net through poly
     - 1 (hd)
     - sky130_fd_sc_hd__a31oi_2, A1: the LEF rectangle at x 2.905 um lies on an li1 island whose licon sits on A1's poly
   * - second piece of the pin's net in OBS
     - 1 (hd), 2 (hs)
     - sky130_fd_sc_hs__xnor2_2, A: the li1 piece at x 0.425 um, joined to the pin through met1, is listed as OBS

No pair of profiles fails in either library, and every row band of both is quiet. The library reports give the profiles and pairs of each layer, summed here over the layers.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Edges
     - Profiles
     - Pairs checked
     - Pairs clean by their strips
     - Pairs failing
   * - hd side edges
     - 876
     - 630
     - 181,842
     - 0
   * - hd row bands
     - 2,552
     - 94
     - 433,185
     - 0
   * - hs side edges
     - 1,175
     - 7,136
     - 220,064
     - 0
   * - hs row bands
     - 1,258
     - 134
     - 154,733
     - 0

Most checked pairs are psdm side profiles (573 in hd, 6,984 in hs), whose bottom moves from cell to cell.

Access
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Signal pins by on-track points
     - 0
     - 1
     - 2 or more
     - on neither li1 nor met1
   * - subcell
     - 0
     - 0
     - 6
     - 0
   * - hd
     - 98
     - 360
     - 1,305
     - 2
   * - hs
     - 1
     - 685
     - 988
     - 0

The two hd pins on neither li1 nor met1, the met2 to met5 pins X of probe_p_8 and probec_p_8, are the two rules not measured. Of the 98 hd pins with no point, 27 have no crossing within their extent, because their li1 lies between two li1 x tracks. At the nearest crossing of 69 others the via's li1 pad comes within li.3 of another pin's li1 or of li1 OBS, and at that of the last 2 the met1 pad meets other met1. Most hs inputs are drawn as a small li1 pad around a single crossing, so one point is that library's usual form, and hd's pins are placed without regard to its li1 x tracks. The tracks fall alike in every flip, site and row of both libraries.

We read these pins against the kit's LEF, whose li1 under each pin's label is the GDS's to the database unit:

- hd inv_1, A (error): li1 from x 0.32 to 0.65 um, between the li1 x tracks at 0.23 and 0.69 um, so no crossing lies on it. The nearest, (0.69, 1.19) um, lies 0.04 um off the pin.
- hd inv_1, Y (error): li1 from x 0.72 to 1.05 um, between the tracks at 0.69 and 1.15 um.
- hd dfrbp_1, Q (error): li1 from x 8.6 to 9.005 um. On the track at 8.97 um the via's li1 pad reaches 9.055 um, 0.14 um from the li1 OBS at x 9.195 um, below li.3, so all six crossings on it are refused.
- hd lpflow_lsbuf_lh_isowell_4, A (error): li1 from x 2.97 to 3.29 um. On the track at 2.99 um the pad reaches 2.905 um, 0.105 um from the li1 OBS that ends at x 2.80 um.
- hd a211o_2, B1 (warning): li1 from x 2.62 to 3.07 um holds the crossing (2.99, 1.19) um, whose pad reaches 0.005 um past the pin's right edge with nothing within li.3 beyond it.
- hd fa_2, CIN (error): the crossing (5.75, 1.87) um lies on the pin, but its pad leaves a notch of 0.10 um above the pin's arm at y 1.685 um.
- hd nand2_1, A (warning): the one point (1.15, 1.19) um, the same as the count from the coordinates in tests/test_audit_access.py.
- hd a21oi_1, A2 (warning): li1 1.445 to 1.74 by 0.995 to 1.325 um holds the crossing (1.61, 1.19) um alone. At y 0.85 and 1.53 um the li1 ends 0.23 and 0.12 um short.
- hd ebufn_2, TE_B (warning): the crossing (1.15, 1.19) um lies under the met1 strap of OBS from x 0.085 to 3.61 um at y 1.12 to 1.26 um, so its pad would short, and the pad at (1.15, 0.85) um keeps 0.155 um from the strap laid along x but only 0.125 um laid along y, so one pad of the two fits.
- hs nor2_1, A (warning): li1 0.125 to 0.455 by 1.30 to 1.78 um holds the crossing (0.24, 1.665) um alone. The crossing below, (0.24, 1.295) um, lies 0.005 um under the pin.
- hs xor3_1, B (error, the only hs pin with no point): li1 4.92 to 5.25 by 1.35 to 1.78 um holds the crossing (5.04, 1.665) um, but the OBS met1 from x 2.975 to 5.665 um at y 1.55 to 1.78 um runs over it.

Router on kit cells
~~~~~~~~~~~~~~~~~~~

block/kit_pin_access.py places 25 hd cells on the sky130hd platform and 3 hs cells on the sky130hs platform, each cell once in N and once in FS, with every signal pin on a net of its own, because the router's pin access skips a pin with no net. Each platform and flip is a database of its own, because ``getAccessPoints`` of the block returns the points of every orientation of a master together. The cells sit a whole number of sites from the die origin, where make_tracks.tcl starts the tracks, and the script checks that the li1 x and met1 y tracks fall from every row origin as the check counts them. OpenROAD then runs ``pin_access`` after the platform's make_tracks.tcl and fastroute.tcl, as global_route.tcl does, and ``openroad -python`` reads the points back. The Python binding gives getLowType and getHighType as an opaque pointer, so a point is on the tracks where its coordinates lie on a crossing. ``make kit-access`` runs the comparison and writes build/kit_pin_access/kit_pin_access.rst, and tests/test_kit_pin_access.py runs it in ``make test``, with one test per listed pin. A pin that disagrees stays in the list as a strict expected failure, with its disagreements in tests/cases/kit_pin_access.toml and a row in signoff/pending.

The router reads the platform's merged LEF, so the check reads the same LEF and GDS here. On hd that is not the LEF of the hd survey. The sky130hd platform's merged LEF adds mcon obstructions on the rails of every cell and splits some pins into li1 and met1 ports. The hd survey run again with commit 7f3069f and ``--lef $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef --cells`` (every hd cell of the survey, because the merged LEF also holds a macro of sky130_ef_sc_hd with no hd GDS cell) gives other access points than the survey's cell reports on some pin of 18 hd cells, compared pin by pin, among them a211oi_4 and clkinv_16 of the list. hs reads the platform's merged LEF in both.

The list holds the hd cells a211o_2, a221oi_1, mux4_1, fa_2, a2111oi_2, a32oi_1, nor4_2, dfrbp_1, edfxbp_1, lpflow_lsbuf_lh_isowell_tap_1, a211oi_4, clkinv_16, buf_1, inv_1, nand2_1, a21oi_1, ebufn_2, dfxtp_1, lpflow_lsbuf_lh_isowell_4, xor3_1, mux2_1, maj3_1, or2_2, a222oi_1 and o2bb2a_1, and the hs cells mux2_2, buf_16 and xor3_1. The tables below come from ``make kit-access`` with commit fa81fee.

.. list-table::
   :header-rows: 1

   * - Platform and flip
     - Instances
     - #stdCellPinCnt
     - #stdCellGenAp
     - #stdCellValidViaAp
     - #stdCellValidPlanarAp
     - #stdCellPinNoAp
   * - sky130hd, N and FS alike
     - 25
     - 103
     - 1343
     - 701
     - 43
     - 2
   * - sky130hs, N and FS alike
     - 3
     - 10
     - 107
     - 51
     - 14
     - 0

#stdCellPinNoAp counts the LEF ports of each unique instance that got no access point, not pins. A pin with no point on any of its ports stops ``pin_access`` with DRT-0073, so every port counted there belongs to a pin that the router reached through another port. The two here are fa_2's A port 3 of 5 (an li1 stub from x 4.72 to 5.08 um) and B port 2 of 4, in both flips. The script counts the ports with no point in its own reading of the database and fails where the two counts differ.

.. list-table::
   :header-rows: 1

   * - Check (230 pins, 115 in each flip)
     - Router on the check's crossings
     - Router on a crossing that the check refuses
     - Router off the tracks only
     - Router none
   * - no on-track point (error)
     - 0
     - 2
     - 34
     - 0
   * - one point (warning)
     - 62
     - 0
     - 0
     - 0
   * - two points or more
     - 132
     - 0
     - 0
     - 0

Of the 230, 228 agree and 1 pin disagrees in both flips:

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Cell and pin
     - Router, on track
     - Check
   * - hs xor3_1 B
     - (5.04, 1.295) um in N, (5.04, 2.035) um in FS
     - refuses the crossing, which lies 0.055 um below the pin's li1 (4.92 to 5.25 by 1.35 to 1.78 um). The via's li1 pad overlaps the pin by 0.03 um, and the router takes that as reaching the pin. The check takes a crossing only on the pin. Listed as plan:miss:access_off_pin_crossing.

The router's preferred point is the check's crossing for a211o_2 B1 (2.99, 1.19) um, a221oi_1 B2 (0.69, 1.19) um, mux4_1 A3 (4.83, 1.19) um, a2111oi_2 A1 (5.29, 1.19) um, a32oi_1 Y (1.15, 0.51) um and hs mux2_2 S (3.12, 1.295) um, and on nor4_2 D it uses (3.91, 1.19) um and prefers (3.45, 1.19) um, both points of the check. On fa_2 CIN the router avoids the crossing (5.75, 1.87) um that the check refuses for its notch, and lands 5 nm right of it at (5.755, 1.87) um, off the track. The router reaches dfrbp_1 Q at x 8.74 um, edfxbp_1 D at x 1.78 to 1.84 um and lpflow_lsbuf_lh_isowell_tap_1 A at x 3.13 and 3.22 um, each between li1 x tracks, where the check finds no on-track point.

Router in the routed block
~~~~~~~~~~~~~~~~~~~~~~~~~~

``block/pin_access.py build/block`` compares the router's pin access in subcell_demo with the check. Run after ``make block`` with commit 3975548 (in the CI run of that commit), it read four classes (inv_1 and carrymux_1, each in N and FS) with 12 signal pins on a net, and found no disagreement.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Count
   * - pins that the router reached
     - 12 of 12
   * - router points on a track crossing, of which the check lists
     - 50, 50
   * - router points off the tracks (inv_1's A, one in each orientation)
     - 2
   * - check points that the router also found
     - 50 of 54

The four check points that the router did not list are the carry-mux's C, where the router found 3 of the check's 5 points in each orientation, because it stops looking once a pin has enough. The block places no cell in FN or S, and the kit comparison places its cells in N and FS alone, so the router is not compared with the check in FN or S.

Survey time
~~~~~~~~~~~

The plan's goal is the hd survey in 10 s on one core, and it is not met (plan:goal:audit_speed in signoff/pending). ``scripts/audit_speed.py`` times one survey with ``--jobs 1``, and with ``--profile`` gives the time of each part under cProfile. The runs below used commit 3975548, each held to one core with ``taskset``, while CI and the router comparison ran on other cores of the 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - Runs
     - Time on one core (s)
   * - ``scripts/audit_speed.py``, hd
     - 5
     - 20.3 to 26.1
   * - ``scripts/audit_speed.py --template templates/sky130_fd_sc_hs.toml``, hs
     - 3
     - 17.5 to 21.4

``scripts/audit_speed.py --profile`` ran the hd survey once under cProfile, which slows it, in 28.0 s. Each figure is the cumulative time of one function, so a check's time includes the flattening of the layers that it is the first to read, and the figure for flattening overlaps the checks'.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Part
     - Time under cProfile (s)
   * - reading the GDS and LEF
     - 1.8
   * - each cell's LEF geometry
     - 1.3
   * - flattening layers
     - 1.7
   * - grid
     - 0.9
   * - rails
     - 2.3
   * - lefgds
     - 8.7
   * - wells
     - 0.7
   * - implants
     - 0.5
   * - taps
     - 0.0
   * - abutment profiles
     - 3.9
   * - abutment pairs
     - 1.0
   * - access
     - 5.9

lefgds and access take half of the survey.

Tests of the checks
-------------------

Faults
~~~~~~

Four planted faults of the audit prove the checks in ``signoff run``. Each is a patch applied to a copy of the project and a [[fault]] entry whose command runs the audit from the copy's own source. Each ``says`` quotes the severity with the finding, so that a fault filed at a lower severity is no longer caught.

.. list-table::
   :header-rows: 1
   :widths: 22 43 35

   * - Fault
     - Patch
     - Finding
   * - off_grid
     - moves the written subcell__carrymux_1 right by one database unit
     - error grid: vertex off the manufacturing grid on a mask layer
   * - lef_pin_uncovered
     - moves the LEF pin A of subcell__carrymux_1 up by 0.2 um, off its li1
     - error lefgds: LEF pin shape over no drawn metal
   * - nwell_gap
     - pulls the nwell of subcell__inv_1 back 0.3 um from its right edge, in the cell's generator
     - error wells: nwell gap at a side edge
   * - no_access
     - cuts the pin A of subcell__inv_1 back to the li1 of its poly contact, in the cell's generator, with the LEF rebuilt from it; the contact's li1 holds an mcon on the li1 x track at 0.72 um but on no met1 y track, and the nearest crossing, (0.72, 1.665) um, lies 0.08 um above the cut pin, so no via pad reaching past the pin saves it
     - error access: signal pin with no on-track access point

Cases on copies of kit cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_audit_cases.py builds each case at test time from the kit's GDS and LEF, or from our carry-mux, into a copy. The edits are in tests/cases/audit_copies.py, and no GDS is committed.

.. list-table::
   :header-rows: 1
   :widths: 5 55 40

   * - Case
     - Copy
     - Wanted and found
   * - 1
     - buf_1 with its VGND met1 rail 0.47 um wide over 0.6 um
     - error, narrow met1 rail (the hd template's 0.46 um missed it)
   * - 2
     - buf_1 with a slot inside its li1 rail, leaving 0.095 um at x 0.96 to 1.15 um
     - error, narrow li1 rail
   * - 3
     - macro_sparecell as it is
     - no lefgds finding
   * - 4
     - buf_1 with no pin-purpose shape, and the upper rectangle of X moved into OBS
     - error, pin metal under OBS, and coverage of X not measured for want of a pin shape
   * - 5
     - buf_1 VGND, dfsbp_1 SET_B, xor2_2 B, clkinv_16 A
     - note, met1 pin over its li1 pin shape through an mcon
   * - 6
     - a31oi_2, and the same with the licon under the A1 island removed
     - note, then error (LEF pin shape over metal of an unlabelled net)
   * - 7
     - a2111oi_1 as it is
     - warning, off-grid vertices on 122/16
   * - 8
     - lpflow_lsbuf_lh_isowell_4 as it is, and buf_1 with its li1 rail cut at the left edge
     - one warning (short li1 rail at an inner row edge), and an error (short li1 rail)
   * - 9
     - probec_p_8 as it is
     - two notes naming met3, met4 and met5
   * - 10
     - a2111oi_1 with one poly vertex moved right by one database unit
     - error for 66/20 beside the warning for 122/16
   * - 11
     - mux4_2 as it is, and with S0's li1 cut from y 1.29 to 1.43 um
     - note, then error (pin shape that no metal of the LEF pin reaches)
   * - 12
     - subcell__carrymux_1 with its labels and pin shapes in a child cell, and the lef_pin_uncovered patch
     - six errors (pin labelled only in a child cell) and the error LEF pin shape over no drawn metal

The net rules have cases of their own, in the same file, each beside the clean copy of its cell.

.. list-table::
   :header-rows: 1
   :widths: 5 55 40

   * - Case
     - Copy
     - Wanted and found
   * - N1
     - hd inv_1 with A's li1 and Y's li1 joined by a met1 bridge on two mcons, the bridge listed as LEF OBS
     - error, two pins on one net (the clean inv_1 has no lefgds finding)
   * - N2
     - hs dfstp_1 with SET_B's li1 cut between the licon to its gate poly (x 5.16 um) and the mcon to the met1 pin (x 5.435 um)
     - error, isolated gate (the clean dfstp_1 has none)
   * - N3
     - hd probec_p_8 with via2, met3, via3, met4, via4 and met5 deleted, and the intact cell
     - errors, every LEF shape on met3 to met5 over no drawn metal, X's met2 over metal of an unlabelled net, and the labelled rails joined to no LEF shape; the intact cell gives the four errors of its own LEF
   * - N4
     - hd lpflow_lsbuf_lh_isowell_4 with the inner li1 rail cut from x 0 to 0.1 um, and with the rail left 0.4 um long
     - error, inner li1 rail open at a side edge, in both
   * - N5
     - templates/subcell.toml with its pin keys removed
     - exit 2
   * - N6
     - hd a31oi_2 with A1 declared an output in the LEF copy
     - warning, LEF pin shape joined to its net through poly on an output (a note on the clean copy, whose A1 is an input)
   * - N7
     - hd conb_1, and the same with the poly.short marker of the HI resistor removed; hd macro_sparecell
     - two notes (joins through poly.short), then an error for HI to VPWR beside the note for LO to VGND; one note on macro_sparecell
   * - hs body squares
     - hs inv_1 as it is
     - a warning for each of VNB on VGND and VPB on VPWR, and an error for the 5 nm strip of each square that lies past its rail
