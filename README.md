# Sulvo

Sulvo is a row-cell layout synthesiser for IHP SG13G2, and a small library of multiplier-tree cells made with it. A sized transistor netlist goes in; Sulvo places the devices in two diffusion rows along dual Euler paths, routes them on poly, Metal1 and Metal2, and writes a Magic Tcl script. Magic 8.3 then paints the cell, labels its ports and writes GDS, LEF and an extraction. Every rule value is read from the kit's own rule file when Sulvo starts. The cells abut the rows of sg13g2_stdcell.

The design is described in doc/architecture.rst, and the other notes are in doc/.

## Set-up

Sulvo needs, before anything is built:

| what | used for |
|---|---|
| `PDK_ROOT` exported, with the kit in `$PDK_ROOT/ihp-sg13g2` | every rule value, the device models and the kit's cells |
| Python 3.11 with `venv` and its headers, and gcc | the synthesiser and characteriser; pip builds the router's compiled search, `sulvo/_maze.c`, and installs networkx, numpy and klayout from PyPI into `.venv` |
| GNU make 4.3 or later | the build (the Makefile uses grouped targets) |
| Magic 8.3 (`magic`) | painting, GDS, LEF and extraction |
| `ngspice` | sizing benches and characterisation |
| Netgen (`netgen`) | the netlist comparison in sign-off's lvs check |
| OpenROAD (`openroad`) | the pin-access test, tests/test_pin_access.py |
| KLayout (`klayout`) | sign-off's DRC |
| `signoff` | the project's sign-off, which judges what was built and builds nothing |
| OpenROAD-flow-scripts at `$FLOW_HOME`, with Yosys (`yosys`) and OpenSTA (`sta`) | the routed block of `make block` |
| Icarus Verilog (`iverilog`, `vvp`) | the block's testbench |

Every tool must be on PATH. `.ci/run` checks them and stops with the name of the first one missing.

Build the library (the Python package goes into `.venv`, the cells into `build/`):

    make

Run the unit tests, build, and sign off:

    make check

`make check` runs the unit tests beside the cells' layouts, then the rest of the library build of `make` (extraction, Liberty and Verilog), the routed block of `make block` beside the driven-input bench of `make driven` and the bench of `make between`, `signoff run signoff/sulvo.toml`, the layout test cases with the drawn checks of `signoff/cases.toml`, and the scaling cases with the drawn checks of `signoff/scaling.toml`. It then prints the open items in `signoff/pending`. The unit tests and the block flow keep about one core busy each, so they share the cores with a step that writes nothing they read.

On a fresh clone of 9db21fa on two cores (`taskset -c 0,1`), with an empty HOME and other work on other cores, `make` took 222 s, a second `make` under a second and built nothing, and `make check` after them 880 s. `.ci/run` on another fresh clone, on two other cores at the same time, took 1059 s. With CMPR42_1 in the library, `.ci/run` on a fresh clone of 49237a3 took 3954 s on CPUs 0,1 while `make bench` ran on CPUs 2,3, and in that commit `make check` still ran every step one after the other. At 8b86b97, with the unit tests beside the layouts and the block beside the driven-input bench, it took 3112 s the same way. At a57863b, with CMPR42_1 on a grid of 54 points instead of 9 and the bench of `make between`, it took 2700 s on CPUs 0,1 while `benches/budget.py` ran on CPUs 2,3 and another bench on CPUs 4,5, on a machine on which 6b00d89 had taken 1401 s with little else running. At 4d7b33a it took 2803 s on CPUs 0,1 with little else running.

Each step depends on what it reads, so a second `make` or `make check` builds again only what changed. A cell is built again when its netlist, its entry in cells/library.toml or a source of the synthesiser changes, and its extraction, Liberty tables and Verilog follow. The unit tests and the sign-off runs are run every time.

The `sulvo` command is `.venv/bin/sulvo`. The Makefile runs it as `.venv/bin/python -m sulvo.cli`, from the sources of this tree.

## Sign-off

`signoff` is the project's sign-off. Only the last line of `signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Cells

| cell | function | state |
|---|---|---|
| XX2_1 | X = A ^ B, XN = !(A ^ B) | layout, LEF, Liberty at typ_1p20V_27C and slow_1p08V_125C, Verilog with path delays |
| MUX2T_1 | X = S ? A1 : A0 | the same |
| MAJ3_1 | X = AB + BC + CA | the same |
| CMPR42_1 | 4-2 compressor: SUM = X1^X2^X3^X4^CIN, CARRY = (X1^X2^X3^X4) ? CIN : X4, COUT = (X1^X2) ? X3 : X1 | the same |

The other cells of the library, the fast corner's Liberty and the studies are listed in `signoff/pending` until they are built. The routed 6x6 multiplier that uses the four cells, with a CMPR42_1 for each 4-2 compressor, is described in doc/block.md.

## Layout

| command | does |
|---|---|
| `make layout CELLS="MAJ3_1"` | builds the layout and Magic's extraction of the listed cells (default: every built cell of the library) |
| `make extract` | adds the sign-off extraction, build/extracted/NAME.spice |
| `make lib` | characterises each cell's extraction in ngspice at the corners of signoff/sulvo.limits.toml into tables of its own, build/tables/CORNER/NAME.lib, and assembles one library a corner in build/lib |
| `make driven` | drives every input of each library cell with a kit sg13g2_buf_1 and loads each output with kit gates, and compares delay and output slew with the committed Liberty at both corners, beside the kit's xor2_1 and mux2_1 (report in build/driven/report.md) |
| `make between` | reads every table of the committed Liberty between its grid points, at the middle of its first cell and of a cell near its middle, and compares it with the characteriser's own runs there at both corners, within 5 % or 2 ps (report in build/between/report.md); it first requires the Liberty of tests/cases/between, whose grids were too coarse, to fail |
| `make update-views` | copies the freshly built LEF and Liberty over the committed ones, writes the Verilog from the new typical Liberty, and copies the block's report to doc/block.md |
| `make block` | runs the 6x6 multiplier of our cells (block/mult6x6) and its kit-only reference through ORFS into build/block, checks every input pair in Icarus on the RTL and the routed netlists, and writes the comparison in build/block/report.md (doc/block.md) |
| `make bench` | times every part on two cores, the build of each library cell and scaling case included, and writes doc/bench.md |
| `make cases` | builds the layout test case EDGE_1 into build/cases and runs the drawn checks of signoff/cases.toml on it |
| `make scaling` | builds the nine scaling cases of tests/cases/scaling into build/cases (four static cells of 14 to 56 devices and five pass-dense cells of 18 to 58) and runs the drawn checks of signoff/scaling.toml on them |

The characterisation is described in doc/characterisation.rst, and each cell's topology and sizing in cells/NAME.md.

`sulvo build` prints a line on stderr as each routing start and each spread round of a placement attempt ends, and one as each attempt ends. `sulvo characterise` prints a line when each cell starts at each corner and as its leakage runs, the runs at the corners of its grid and the rest end. The driven-input bench prints a line as the runs of each cell at each corner end.

A cell netlist holds the whole cell. A `.include` or `.lib` line in it is refused, and so is a width or length given as a bare number too large to be in metres (`w=960` is read as 960 m, so write `960n`). A netlist outside cells/ is built with `sulvo build --cells FOLDER --library FILE NAME`, and `--out` sets the build folder.

A cell that fails to build, or is stopped, leaves only `build/cells/NAME/FAILED`, with the step and the message, and its other outputs in build/ are removed, its Liberty tables among them. Each library in build/lib is then assembled again from the tables of its other cells, so they keep their Liberty. `sulvo liberty NAME...` assembles the libraries from the tables of the cells named, leaves out a cell that has none, and names it. `sulvo misses NAME...` lists cells without a layout and exits 1 if there is one.
