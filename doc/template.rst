Cell template
=============

The cells of the library sit on the site ``unit`` of the sky130hs platform, 0.48 um wide and 3.33 um high, and their rows place and route like rows of sky130_fd_sc_hs cells. A row is nine met1 pitches high. Alternate rows are mirrored about their shared rail, and the figures near the top and bottom edges are chosen to meet their mirror image. The pull-ups are pfet_01v8_hvt under one hvtp band across the pfet half of the row, and the pull-downs are nfet_01v8.

All figures are in um. The code keeps them in integer nm in ``src/subcell_audit/pcells/rules.py``. The figures below were read from that code and from the GDS that the layout generators write. Rule names are those of the kit's KLayout DRC deck. A rule that only Magic's DRC rules for the kit code carries Magic's name and is marked (Magic).

Site, grid and markers
----------------------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Item
     - Value
     - Source or rule
   * - Site
     - ``unit``, 0.48 x 3.33, CLASS CORE
     - sky130hs technology LEF
   * - Cell symmetry
     - SYMMETRY X Y in the LEF of each cell (the site is declared SYMMETRY Y)
     -
   * - Cell width
     - a whole number of sites, origin at the lower left corner
     -
   * - Database unit
     - 0.001 (GDS, and DATABASE MICRONS 1000 in LEF)
     -
   * - Manufacturing grid
     - 0.005
     - x.1b, MANUFACTURINGGRID of the technology LEF
   * - prBoundary
     - 235/4, from (0, 0) to (W, 3.33)
     - Magic's BOUND layer
   * - areaid.sc
     - 81/4, the same box
     - difftap.2 and licon.11a take their standard-cell values inside it

The cells of the kit carry 236/0 as their boundary instead of 235/4, with the same 81/4 marker. Each GDS is written flat and without PCell context, because KLayout rebuilds stored PCell geometry from the current code when the ``subcell`` library is registered (DR-10).

Rails
-----

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Value
     - Rule
   * - met1 rails (VGND, VPWR)
     - 0.48 wide, centred on y 0 and y 3.33, across the whole cell
     - m1.1 (0.14)
   * - li1 rails
     - 0.17 wide, centred on the same edges
     - li.1 (0.17)
   * - Rail mcon
     - 0.17 square on each li1 x track (x = 0.24 + 0.48 k), one per site
     - ct.1 (0.17), ct.2 (0.19)
   * - met1 enclosure of a rail mcon
     - 0.155 on all sides
     - m1.4 (0.03), m1.5 (0.06)

The met1 rails end at y 0.24 and y 3.09. An mcon on the met1 track at y 0.555 or 2.775 has a met1 pad from 0.41 or up to 2.92, which keeps 0.17 to the rail (m1.2, 0.14). Both tracks next to the rails can therefore be used. Devices reach the rails through li1 straps from their contacts.

Wells and implants
------------------

.. list-table::
   :header-rows: 1
   :widths: 15 25 25 35

   * - Layer
     - x
     - y
     - Rule
   * - nwell
     - -0.19 to W + 0.19
     - 1.66 to 3.52
     - nwell.1 (0.84), nwell.2a (1.27)
   * - nsdm
     - 0 to W
     - -0.19 to 1.66
     - nsdm.1 (0.38)
   * - psdm
     - 0 to W
     - 1.66 to 3.52
     - psdm.1 (0.38)

The well and implant edge at y 1.66 is the one that 346 of the 390 single-row sky130_fd_sc_hs cells use, and our cells abut theirs without a step. The nwell and both implants run 0.19 past the top or bottom edge, where they overlap the same layer of the mirrored row. Two rows that share a VPWR rail therefore share one nwell and one psdm band, and two rows that share a VGND rail share one nsdm band. The nwells of two rows that share a VGND rail are 3.32 apart.

The nwell runs 0.19 past both side edges, so that abutted cells merge their wells and a one-site cell (subcell__fill_1, subcell__tap_1) has an nwell 0.86 wide, above nwell.1. The implants stop at the side edges.

Tap cell
~~~~~~~~

The tap cell swaps the implants over its taps. Along the top and bottom edges it keeps the row's implant in a band 0.19 deep, because the mirrored row's implant reaches 0.19 into the cell there. nsdm and psdm therefore never overlap across a row edge.

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 45

   * - Band
     - Layer
     - y
     - Contents and rule
   * - Bottom edge
     - nsdm
     - -0.19 to 0.19
     - meets the mirrored row's nsdm, 0.38 wide (nsdm.1)
   * - Substrate tap
     - psdm
     - 0.19 to 1.275
     - ptap from 0.32 to 1.145
   * - Middle
     - none
     - 1.275 to 2.04
     -
   * - Well tap
     - nsdm
     - 2.04 to 3.14
     - ntap from 2.17 to 3.01
   * - Top edge
     - psdm
     - 3.14 to 3.52
     - meets the mirrored row's psdm, 0.38 wide (psdm.1)

Both taps are 0.17 wide on the li1 x track at 0.24, with two licons each and li1 straps to the rails.

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Figure
     - Value
     - Rule
   * - Implant past a tap, at its ends
     - 0.13
     - n/psdm.5b (0.125)
   * - Implant past a tap, at its sides
     - 0.155
     - n/psdm.5b (0.125)
   * - nwell past the ntap (sides, below)
     - 0.345, 0.51
     - difftap.10 (0.18)
   * - ptap to nwell
     - 0.515
     - difftap.11 (0.13)
   * - Licon to the ends of its tap
     - 0.12 or more
     - licon.7 (0.12)

The tap cell carries the hvtp band too, and the band stays continuous along a row.

Threshold markers
-----------------

One hvtp band covers the pfet half of each cell and runs from side edge to side edge. The bands of abutted cells join into one along the row.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Value
     - Rule
   * - hvtp band
     - x 0 to W, y 1.66 to 3.14
     - hvtp.1 (0.38)
   * - Band top to the top edge
     - 0.19, so 0.38 to the mirrored row's band
     - hvtp.2 (0.38)
   * - Band past an hvt pfet gate
     - 0.18 or more
     - hvtp.3 (0.18)

The band stops 0.19 below the top edge. A band that reached the top edge gave hvtp.1 and hvtp.2 errors in the sign-off abutment array, at corners where our cells met sky130_fd_sc_hs cells in the next row, because the hs cells carry no hvtp. With the band at 3.14 the bands of two rows are always 0.38 apart and never touch at a corner.

lvt devices
~~~~~~~~~~~

An lvt device sits in a hole that the Frame cuts from the band (parameter ``hvtp_holes``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Rule
   * - lvtn past the lvt gate
     - 0.18
     - lvtn.4b (0.18)
   * - hvtp hole past the lvtn
     - 0.38
     - lvtn.9 (0.38)
   * - lvt gate to the nearest hvt gate
     - 0.74 or more
     - lvtn.9 (Magic, 0.74 between lvt and hvt transistors)
   * - lvt gate to hvtp
     - 0.18 or more
     - hvtp.4 (0.18)

The 0.74 is 0.18 of lvtn, 0.38 of hole and 0.18 of hvtp past the hvt gate. It also meets Magic's hvtp.4, which asks for 0.36 between an hvt pfet and any other pfet. A hole that stops short of a side edge must leave a band at least 0.38 wide there (hvtp.1). No cell of the library has an lvt device now. The first drawn subcell__carrymux_1 had one, an lvt pass pfet in a hole from its left side edge, which passed the sign-off drc and abutment checks with Magic's rules. Its redesign (doc/carrymux.rst) uses hvt pfets only.

Abutment with sky130_fd_sc_hs cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band meets the side edges from y 1.66 upward, and many sky130_fd_sc_hs cells carry lvtn over their nfets up to about y 1.3 to 1.5 and to 0.19 from their side edges. A count with klayout.db on the sky130hs platform's GDS finds 57 single-row cells whose lvtn comes 0.276 to 0.38 from where our band would meet them (sky130_fd_sc_hs__sedfxtp_4 is the nearest). The older KLayout deck of the kit (sky130A.lydrc) codes lvtn.9 as a 0.38 spacing between the two layers, and would flag those pairs. The decks that sign-off runs do not: sky130A_mr.drc has no lvtn.9, and Magic's lvtn.9 is a 0.74 spacing between lvt and hvt transistors, not between the layers. A sign-off abutment run with sedfxtp_4 and o22a_4 in ``library.abuts`` passed. The configuration keeps nand2_1, dfxtp_1 and fill_1 there.

Device rows and side-edge keep-outs
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Item
     - Value
     - Rule
   * - nfet diffusion
     - from y 0.37 upward
     -
   * - Highest nfet diffusion
     - y 1.32, or 1.225 below a gate contact
     - difftap.9 (0.34), licon.14 (0.19)
   * - pfet diffusion
     - from y 2.96 downward
     - hvtp.3 (0.18 below the band top)
   * - Lowest pfet diffusion
     - y 1.84
     - difftap.8 (0.18)
   * - Widest single strip
     - nfet 0.95 (0.855 below a gate contact), pfet 1.12
     -
   * - Poly endcap
     - 0.13 past the diffusion, 0.24 from the top and bottom edges
     - poly.8 (0.13)
   * - Diffusion to a side edge
     - 0.145 or more
     - difftap.3 (0.27)
   * - Poly to a side edge
     - 0.105 or more
     - poly.2 (0.21)
   * - li1 to a side edge
     - 0.085 or more, rails apart
     - li.3 (0.17)

Both rows sit 0.37 from the nearer edge of the cell, as in most sky130_fd_sc_hs cells (the nfet row of 247 and the pfet row of 300 of the 390 single-row cells). The diffusion of a mirrored row is therefore 0.74 away and its poly 0.48 (poly.2, 0.21).

Each side-edge keep-out is at least half the layer's spacing rule, which lets two of our cells abut in any flip. Poly and li1 keep exactly half. Diffusion keeps 0.145, which gives 0.29 between two of our cells and 0.28 to a sky130_fd_sc_hs cell, whose diffusion comes to 0.135 from its edge. Beside the tap cell, where psdm meets the side edge in the lower half, an nfet diffusion keeps 0.145 of its own nsdm toward that band (n/psdm.5a, 0.125). A signal pin on the first li1 x track lies 0.155 from the edge.

Gate contacts and input pins
----------------------------

The gate contacts of a cell sit on one row at y 1.50, between the two device rows. An input that drives gates is a li1 pad over its gate contact.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Item
     - Value
     - Rule
   * - Gate poly licon
     - centre y 1.50 (1.415 to 1.585)
     -
   * - npc around the licon
     - 0.10
     - licon.15 (0.10)
   * - Poly licon to pfet diffusion
     - 0.235 or more
     - licon.9 + psdm.5a (Magic)
   * - Poly licon to any diffusion
     - 0.19 or more
     - licon.14 (0.19)
   * - Input pin pad
     - li1 from y 1.415 to 1.75
     - li.5 (0.08 past the licon in x)
   * - mcon in the pad
     - on the met1 track at y 1.665 (1.58 to 1.75)
     - ct.4

A licon on this row ends at 1.585, so Magic's licon.9 + psdm.5a needs a pfet diffusion to start at 1.82 or above. difftap.8 already holds all pfet diffusion at 1.84 or above, and the rule cannot fail here. It is not coded in the KLayout deck. A contact row at y 1.665 failed it against the 1.0 um pfet of subcell__inv_1, whose diffusion starts at 1.96 (0.21).

The pad's bottom edge meets the licon's, and its top edge meets that of an mcon centred on the met1 track at 1.665. li1 needs no enclosure of mcon, and each gate input has an access point on that track. subcell__carrymux_1 places its gate contacts where its poly straps need them. A reaches the two halves of the pass gate over poly, with AB on poly between them, and B, C, BB and M cross over on met1 tracks 2 to 5. Its pins are listed below.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 22 25 12 23

   * - Pin
     - Drawn on
     - Pin shape
     - Text
     - LEF
   * - Signal pins
     - li1 (67/20)
     - 67/16
     - 67/5
     - PORT on li1, INPUT or OUTPUT, USE SIGNAL
   * - VGND, VPWR
     - met1 rails (68/20)
     - 68/16
     - 68/5
     - INOUT, USE GROUND or POWER, PORT on met1 and li1
   * - VPB
     - nwell
     - 64/16, x 0 to W, y 1.66 to 3.33
     - 64/5
     - INOUT, USE POWER, PORT on nwell
   * - VNB
     - pwell
     - 122/16, x 0 to W, y 0 to 0.415
     - 64/59
     - INOUT, USE GROUND, PORT on pwell

The pin order, directions and uses follow the .subckt line of the schematic, in the kit's order (inputs, VGND, VNB, VPB, VPWR, outputs). The LEF script sets them, with CLASS, SITE and SYMMETRY, before Magic writes the LEF (DR-1). The tap cell has only VGND and VPWR, and its LEF carries the nwell under VPWR and the pwell under VGND.

Tracks and access points
------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 30 15 15 25

   * - Layer
     - Tracks
     - Pitch
     - Offset
     - Access
   * - li1
     - x (vertical lines)
     - 0.48
     - 0.24
     - used
   * - met1
     - y (horizontal lines)
     - 0.37
     - 0.185
     - used
   * - met1
     - x
     - 0.37
     - 0.185
     - not used
   * - met2
     - x
     - 0.48
     - 0.24
     -

These are the routing tracks of the sky130hs platform. A cell placed in MX, MY or R180 must keep its access points on track. W is a multiple of 0.48 and the row height is nine met1 pitches, so the li1 x tracks and the met1 y tracks map onto themselves under both flips. The met1 x tracks do not, because 0.48 n is no multiple of 0.37 unless n is a multiple of 37. Access therefore uses li1 x and met1 y tracks only (DR-12). The met1 tracks at y 0.185 and 3.145 lie under the rails, which leaves seven (0.555 to 2.775) for signals.

An access point is a crossing of a li1 x track and a met1 y track where a 0.17 mcon centred on the crossing lies inside the pin's li1 and the mcon's met1 pad (0.29 by 0.23, either way round) keeps m1.2 (0.14) to other met1, or a crossing that lies on the pin's met1 where Magic's LEF carries a met1 strap in the pin's PORT. The audit's access check finds them (doc/audit.rst, section Access), and the points below are those that ``make audit`` lists in the cell reports (build/audit/subcell/). The carry-mux's A has a met1 strap on track 3 to the next li1 x track, because AB's drain holds that track and B's contact the track above, which would leave A one point.

.. list-table::
   :header-rows: 1
   :widths: 28 10 20 27 15

   * - Cell
     - Pin
     - li1 x tracks
     - met1 y tracks
     - Points
   * - subcell__inv_1
     - A
     - 0.72, 1.20
     - 1.665
     - 2
   * - subcell__inv_1
     - Y
     - 0.24
     - 0.555 to 2.775
     - 7
   * - subcell__carrymux_1
     - A
     - 0.72, 1.20 (met1)
     - 1.295
     - 2
   * - subcell__carrymux_1
     - B
     - 1.68 (li1), 0.72 to 1.68 (met1)
     - 2.775 (li1), 2.035 (met1)
     - 4
   * - subcell__carrymux_1
     - C
     - 1.68 (li1), 1.68 to 3.12 (met1)
     - 0.555 (li1), 1.295 (met1)
     - 5
   * - subcell__carrymux_1
     - X
     - 5.04
     - 0.555 to 2.775
     - 7

Cells as drawn
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 8 10 10 17 30

   * - Cell
     - Sites
     - Width
     - Area (um2)
     - LEF class
     - Devices
   * - subcell__inv_1
     - 3
     - 1.44
     - 4.80
     - CORE
     - pfet_01v8_hvt W 1.0, nfet_01v8 W 0.65
   * - subcell__tap_1
     - 1
     - 0.48
     - 1.60
     - CORE WELLTAP
     - ptap and ntap
   * - subcell__fill_1
     - 1
     - 0.48
     - 1.60
     - CORE SPACER
     - none, the whole Frame
   * - subcell__carrymux_1
     - 11
     - 5.28
     - 17.58
     - CORE
     - 16 transistors

Every gate is 0.15 long. doc/carrymux.rst gives the devices of subcell__carrymux_1 and how they were chosen.

PCells
------

The PCells form the klayout.db Library ``subcell``, which also opens in the KLayout GUI. The layout generators place them, draw the wiring by coordinates and then write the cell flat. Device sizes come from the cell's schematic.

Mos
~~~

A diffusion strip with its gates, with the origin at the diffusion's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 20 12 15 53

   * - Parameter
     - Type
     - Default
     - Meaning
   * - flavour
     - string
     - nfet_01v8
     - nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt or pfet_01v8_lvt
   * - w
     - um
     - 0.42
     - channel width, refused below 0.42
   * - l
     - um
     - 0.15
     - gate length of each finger, refused below 0.15 (poly.1a)
   * - fingers
     - integer
     - 1
     - gates in the strip, 1 or more
   * - lengths
     - string
     - empty
     - one length per gate, in place of l
   * - contacts
     - string
     - all 1
     - one character (1 contacted, 0 not) per diffusion region from left to right
   * - poly_top, poly_bottom
     - um
     - 0
     - poly beyond the endcap above and below

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Figure
     - Value
     - Rule
   * - Contacted end region
     - 0.285 (0.06, licon, 0.055)
     - licon.5c (Magic), licon.11
   * - Contacted region between gates
     - 0.28 (0.055, licon, 0.055)
     - licon.11 (0.055)
   * - Uncontacted end region
     - 0.25
     - poly.7 (0.25)
   * - Uncontacted region between gates
     - 0.21
     - poly.2 (0.21)
   * - Licon column
     - pitch 0.34, 0.04 or more from the diffusion's top and bottom
     - licon.2 (0.17), licon.5 (0.04)
   * - li1 over a licon column
     - 0.08 past the end licons
     - li.5 (0.08)
   * - Poly endcap
     - 0.13
     - poly.8 (0.13)
   * - Implant past the diffusion
     - 0.125
     - n/psdm.5a (0.125)
   * - nwell past a pfet diffusion
     - 0.18
     - difftap.8 (0.18)
   * - hvtp or lvtn past the gates
     - 0.18
     - hvtp.3, lvtn.4b (0.18)

The KLayout deck allows 0.36 of channel width and 0.05 from licon to gate inside areaid.sc (difftap.2, licon.11a). The PCell keeps the general values of 0.42 and 0.055.

Contact
~~~~~~~

A via stack centred on the origin.

.. list-table::
   :header-rows: 1
   :widths: 20 12 15 53

   * - Parameter
     - Type
     - Default
     - Meaning
   * - kind
     - string
     - poly
     - poly (poly, licon, li1) or mcon (li1, mcon, met1)
   * - columns, rows
     - integer
     - 1, 1
     - size of the cut array
   * - horizontal
     - boolean
     - true
     - the wider enclosures go left and right

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Figure
     - Value
     - Rule
   * - Poly past the licon
     - 0.08 along, 0.05 across
     - licon.8a (0.08), licon.8 (0.05)
   * - npc past the licon
     - 0.10
     - licon.15 (0.10)
   * - li1 past the licon
     - 0.08 along, 0 across
     - li.5 (0.08)
   * - Cut pitch
     - licon 0.34, mcon 0.36
     - licon.2 (0.17), ct.2 (0.19)
   * - li1 under an mcon
     - the cut itself
     - ct.4
   * - met1 pad of an mcon
     - 0.06 past the cut, 0.29 square (0.084 um2)
     - m1.5 (0.06), m1.6 (0.083 um2)

Tap
~~~

A vertical tap strip with one licon column, with the origin at its lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 20 12 15 53

   * - Parameter
     - Type
     - Default
     - Meaning
   * - kind
     - string
     - ptap
     - ptap or ntap
   * - length
     - um
     - 0.84
     - length of the strip

The strip is 0.17 wide, its licons are 0.12 or more from its ends (licon.7), its implant is 0.125 past it (n/psdm.5b) and an ntap has nwell 0.18 past it (difftap.10).

Frame
~~~~~

Boundary, areaid.sc, rails with their pins and text, nwell, VPB and VNB, implants and the hvtp band of a cell a given number of sites wide.

.. list-table::
   :header-rows: 1
   :widths: 20 12 15 53

   * - Parameter
     - Type
     - Default
     - Meaning
   * - sites
     - integer
     - 1
     - cell width in sites, 1 or more
   * - hvtp_holes
     - string
     - empty
     - holes in the hvtp band as ``x0 x1`` pairs in um, separated by ``;``
   * - tap
     - boolean
     - false
     - the tap cell's implant bands in place of the row's
   * - body_labels
     - boolean
     - true
     - VPB and VNB pin shapes and text
