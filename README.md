# subcell

subcell is a small standard-cell library for SKY130 whose datapath cells use Gate Diffusion Input (GDI) logic. The cells are drawn on the template of the kit's high-speed library (3.33 um rows, the 0.48 um site `unit`, a 0.37 um met1 pitch), with pfet_01v8_hvt pull-ups to keep leakage in sleep low. The carry-mux follows the GDI MUX (section 2, table 1), and the full-adder carry follows the modified carry (section 3.1), of "Two Novel Subthreshold Logic Families for Area and Ultra Low-Energy Efficient Applications: DTGDI & SBBGDI", restored to full swing at their outputs.

The same repository holds `subcell_audit`, a Python kit on klayout.db that audits the template rules of any SKY130 standard-cell library (abutment, pin access and track grid, well and implant continuity, LEF against GDS) and writes one plain-text report per cell and per library. The kit also holds our PCell library `subcell` (`Mos`, `Contact`, `Tap`, `Frame`), from which every cell of the library is drawn. The checks grid, rails, lefgds, wells, implants, taps, abutment and access are built. lefgds compares each LEF pin and obstruction with the nets of the GDS, traced through the metals up to met5 and through poly, and finds shorted pins and isolated gates. abutment groups the side edges and row edges of every cell by profile and checks each pair of profiles once, side by side in every flip and across each rail at every site offset. Each finding is graded as an error, a warning or a note (the Audit kit note, section Severities). access looks for the places where the router can land a via on each signal pin at the crossings of the li1 x and met1 y tracks, in every flip, and block/pin_access.py and block/kit_pin_access.py compare its points with the router's own pin access in the routed block and on a fixed list of kit cells placed on the sky130hd and sky130hs platforms.

## Cells

| cell | function | width (sites) |
|---|---|---|
| subcell__inv_1 | Y = !A | 3 |
| subcell__carrymux_1 | X = A ? C : B, GDI MUX (G = A, P = B, N = C) restored by two assists, with a restoring output stage | 11 |
| subcell__fullcarry_1 | COUT = MAJ(A, B, CIN), a GDI XOR of A and B whose restored inverse steers a GDI MUX between CIN and A, each GDI node restored by two assists, with a restoring output stage | 16 |
| subcell__tap_1 | nwell to VPWR, substrate to VGND | 1 |
| subcell__fill_1 | rails, wells and implants, no device | 1 |

Each cell has a hand-written schematic in the kit's port order (cells/NAME/NAME.spice), a layout generator that reads its device sizes from that schematic (cells/NAME/layout.py), a Verilog functional model (cells/NAME/NAME.v) and a LEF written by Magic (lef/NAME.lef, a committed copy of build/lef/NAME.lef). Our characteriser (char/) simulates the extracted netlists in ngspice and writes the Liberty of each corner (lib/subcell__tt_025C_1v80.lib, lib/subcell__ss_100C_1v60.lib, lib/subcell__ss_n40C_1v60.lib) and the Verilog models with specify delays from tt (verilog/NAME.v), also committed copies of their builds. The template is described in doc/template.rst, the carry-mux's design and its hold bench in doc/carrymux.rst, the full-adder carry's in doc/fullcarry.rst, and the characterisation in doc/characterisation.rst.

## Auditing a library

The audit needs Python 3.11 or newer with venv and the klayout package, and nothing else of the flow's tools. `make venv` is the whole set-up: it installs the kit, klayout and pytest into `.venv`. `$PDK_ROOT` must be set, because a template names its kit under it, and `$FLOW_HOME` too for the hd and hs templates, which read the kit's cells from OpenROAD-flow-scripts. The tool exits 2 when either is needed and not set.

```
make venv
.venv/bin/subcell-audit --template templates/sky130_fd_sc_hd.toml --survey --jobs 2
```

Our own template reads the GDS and LEF that `make gds lef` builds into build/, and Magic writes that LEF, so auditing our library needs Magic as well. Its paths are relative to the repository's root, so run it from there.

```
make gds lef
.venv/bin/subcell-audit --template templates/subcell.toml --cells subcell__carrymux_1
```

Every finding is an error, a warning or a note, and the Audit kit note gives the severity of each kind with its reason (section Severities), how to read a report (section Reading a report) and the exit codes (section Auditing a library).

To audit a library of your own, copy the template nearest to it (templates/sky130_fd_sc_hs.toml for a library on the hs row, templates/sky130_fd_sc_hd.toml for one on the hd row) and change these keys in the copy:

- `library`, to a new name of letters, digits, `_`, `.` and `-` that does not start with a dot. It names the folder of cell reports (LIB/ in the `--out` folder) and the library report (LIB.txt beside it). A copy that keeps its template's name shares that library's reports, and a run without `--cells` into the same `--out` folder deletes that library's cell reports that the tool wrote there and that the copy does not have. The tool never deletes or overwrites a file that it did not write (the Audit kit note, section Reading a report).
- `gds` and `lef`, to the library's files. They may be absolute, may start with `$PDK_ROOT` or `$FLOW_HOME`, or are taken relative to the working folder.
- `note`, the words that the library report prints with its inputs. The hs template's note explains the sky130hs platform's VNB and VPB squares, which give a lefgds error and a warning on every hs cell that has them. A copy that reads the platform's merged LEF keeps the sentences about the squares, so that a reader of its report knows where those findings come from.
- the row's figures: `[boundary] layers`, `[site]`, `[grid]` (`manufacturing_um` and `mask_layers`), `[rails.li1]` and `[rails.met1]` (`width_um`), `[tracks]` (the li1 x and met1 y pitches and offsets of the platform's make_tracks.tcl) and `[access]` (the mcon and met1 rules of the technology LEF's L1M1_PR via), each table's `source` naming the rule or file that its figures come from. They stay as they are for a library on the same row and platform as the template.
- the library's frame: `[wells] band_um`, the `[[implants.profile]]` tables, `[taps] cells` and each `reach_um` of `[abutment]`, to the library's nwell band and implant profiles at the side edges, its tap cells and how far its shapes lie past a cell edge.

The Audit kit note lists every key and what the tool refuses before it audits a cell (section Templates). Give `--out` a report folder of its own, because `make views` copies every library report in build/audit into reports/audit.

```
.venv/bin/subcell-audit --template mylib.toml --gds /path/to/mylib.gds --lef /path/to/mylib.lef --out build/audit_mylib
```

The same checks run in pytest from any folder, with `--audit-template`, `--audit-gds`, `--audit-lef` and `--audit-fail-on`. The plugin adds one item for each cell and check (`audit[LIB-CELL-CHECK]`) and one for the library's tap cells (`audit[LIB-library-taps]`) to the tests collected, so `-k LIB` runs them alone, and an item's node ID (`mylib.toml::audit[mylib-CELL-CHECK]`, as `--collect-only` lists it) passed back runs that item. pytest exits 1 where an item fails and 4 where the template or an input is refused, with the tool's message after `subcell-audit:`.

```
cd ~/mylib
/path/to/subcell/.venv/bin/python -m pytest --audit-template mylib.toml --audit-fail-on warning
```

## Tools

The build needs these tools on the PATH: Python 3.11 or newer with venv, GNU make, Magic, Netgen, ngspice, KLayout, OpenROAD, OpenSTA (`sta`, which the tests use to read the Liberty back) and Icarus Verilog (which simulates the block's netlist in the tests), the sky130A PDK in `$PDK_ROOT/sky130A`, and OpenROAD-flow-scripts, whose flow folder (the one that holds platforms/) is `$FLOW_HOME`, for the sky130hs site and the kit cells that ours must abut. The klayout and pytest Python packages come from PyPI into `.venv`.

Both variables must be exported in the shell before `make` or `subcell-audit` runs, because the Makefile and the templates read them. The tool exits 2 when `$PDK_ROOT` is not set, or when a template's path starts with `$FLOW_HOME` and that is not set.

```
export PDK_ROOT=/path/to/pdk FLOW_HOME=/path/to/OpenROAD-flow-scripts/flow
```

Sign-off is the installed `signoff` command, which the project needs and does not contain. `make` ends with `signoff run signoff/subcell.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and the library is not signed off. The specification is signoff/subcell.limits.toml, a locked copy that is never edited here.

## Use

On a fresh machine with the tools above, two commands set everything up and run it:

```
make          # venv, every GDS, LEF, extracted netlist and Liberty, the routed block and the audit, then signoff
make test     # builds the GDS, LEF, extracted netlists, Liberty and routed block that the tests read, then runs pytest
```

`make` installs the kit into `.venv`, so the command line tool is `.venv/bin/subcell-audit` (or plain `subcell-audit` after `. .venv/bin/activate`).

| target | what it does | 2 cores (s) |
|---|---|---|
| `make venv` | `.venv` with the kit and pytest, from pyproject.toml | 17 |
| `make gds lef extract` | GDS of every cell, Magic LEF, and `signoff extract` of our cells and the mux2_1 peer | 8 |
| `make char` | Liberty at tt, ss and ss_cold, and Verilog with specify delays | 247 |
| `make block` | subcell_demo, a carry chain of our cells, placed and routed by OpenROAD-flow-scripts on a run-time copy of the sky130hs platform that holds our library alone (doc/block.rst) | 54 |
| `make audit` | audits our library, which must have no error or warning, and surveys sky130_fd_sc_hd and sky130_fd_sc_hs | 22 |
| `make test` | pytest, with one audit test per cell and check of our library, and the router's pin access in the routed block and on 28 placed kit cells against the audit's | 308 |
| `make signoff` | `signoff run signoff/subcell.toml`, after every target above | 124 |

The times are the stage times of `.ci/run` on a clean clone of commit cf5213e held to two cores with `taskset -c 0,1`, on a machine with other load (doc/budget.rst). Each target builds what it needs first, so a target run alone on a clean tree takes longer. Five more targets are not part of CI as targets. `make compare` characterises sky130_fd_sc_hd__mux2_1 the same way and rewrites doc/characterisation_compare.rst, the table that doc/characterisation.rst includes (194 s on two cores, run in the same clone after `.ci/run`). `make sweep` reruns the carry-mux's sweep of restoring forms (doc/carrymux.rst), one job a core; its last run took about 25 minutes with five jobs on 8 cores. `make sweep-fullcarry` runs the full-adder carry's sweep of forms beside the extracted maj3_1 (doc/fullcarry.rst); its run took 29.5 minutes with three jobs on three cores. `make kit-access` runs the router's pin access on the kit cells alone and writes its table to build/kit_pin_access/ (the tests of `make test` run the same script). `make views` copies freshly built LEF, Liberty, Verilog and audit reports over the committed ones after a change of layout, characteriser or audit. `.ci/run` is what CI runs: it installs missing packages, runs the targets above, prints signoff/pending and the wall time of each stage, and fails when `signoff run` fails.

### Results

| result | where |
|---|---|
| sign-off verdict | the last line that `signoff run` prints, and build/signoff/subcell/report.json with every check, item and figure, beside each tool's script and log |
| items not met yet | signoff/pending, which CI prints |
| audit reports | build/audit/LIB.txt for each library and build/audit/LIB/CELL.txt for each cell; the library reports are committed in reports/audit/ |
| cells | build/gds/NAME.gds, build/lef/NAME.lef, build/extracted/NAME.spice |
| Liberty and Verilog | build/lib/ and build/verilog/, committed in lib/ and verilog/ |
| routed block | build/block/results/sky130hs/subcell_demo/base/6_final.gds and 6_final.odb, with the flow's reports under build/block/reports |

To view a cell or the block in KLayout with the PDK's layer names and colours:

```
klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/gds/subcell__carrymux_1.gds
klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/block/results/sky130hs/subcell_demo/base/6_final.gds
```

### Adding a cell

A new cell NAME touches these files:

- cells/NAME/NAME.spice (the schematic, in the kit's port order), cells/NAME/layout.py (reads its sizes from the schematic) and cells/NAME/NAME.v (the functional model);
- `CELLS` in the Makefile (`lef_class` there gives subcell__tap_* and subcell__fill_* their LEF class by name);
- char/library.toml, with the cell's function;
- signoff/subcell.toml, `cells` of [library], and a [[bench]] for a GDI cell;
- block/generate.py and `CELLS` of block/platform_copy.py, so that the routed block uses it;
- `LEF_CLASSES` in tests/support.py for a new tap or fill cell.
- `[taps] cells` of templates/subcell.toml for a new tap cell.

`make audit` checks the new cell's edges against every other cell's, side by side in every flip and across both rails, and fails on any finding. Then `make views` writes its committed LEF, Liberty, Verilog and the audit report.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | schematics, layout generators and Verilog models |
| src/subcell_audit/ | the audit kit and the `subcell` PCell library |
| benches/ | the hold bench engine (hold.py), the carry-mux's configuration of it and its sweep of restoring forms |
| sim/ | what the benches and the characteriser share: netlists read by src/subcell_audit/spice.py, the corners of the specification, the ngspice runner and the raw-file reader |
| char/ | the characteriser, its cell table and grid, and the Liberty and Verilog writers |
| block/ | the netlist generator, SDC, flow configuration and platform copy of the routed block, its report and the comparison of its pin access with the audit's |
| lib/, verilog/ | committed Liberty and Verilog views, written by char/ |
| scripts/ | the Magic script that writes LEF, and the timing of the audit survey |
| lef/ | committed LEF views |
| templates/ | audit templates of our library, sky130_fd_sc_hd and sky130_fd_sc_hs |
| reports/audit/ | committed library reports of the audit and the surveys |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| doc/ | template, carry-mux design, characterisation, routed block, audit kit, design review table and CI budget |
| tests/ | unit tests, with our own inputs and the scripts that build copies of kit cells in tests/cases/; files taken from elsewhere would go in tests/fixtures/, which no test needs yet |
