# Sulvo

Sulvo is a row-cell layout synthesiser for IHP SG13G2, and a small library of multiplier-tree cells made with it. A sized transistor netlist goes in; Sulvo places the devices in two diffusion rows along dual Euler paths, routes them on poly, Metal1 and Metal2, and writes a Magic Tcl script. Magic 8.3 then paints the cell, labels its ports and writes GDS, LEF and an extraction. Every rule value is read from the kit's own rule file when Sulvo starts. The cells abut the rows of sg13g2_stdcell.

The design is described in doc/architecture.rst, and the other notes are in doc/.

## Set-up

Build the library (the Python package goes into `.venv`, the cells into `build/`):

    make

Run the unit tests, build, and sign off:

    make check

`make check` runs, in this order, the unit tests, the library build of `make` (layout, extraction, Liberty and Verilog), the driven-input bench of `make driven`, `signoff run signoff/sulvo.toml`, the layout test cases with the drawn checks of `signoff/cases.toml`, and the scaling cases with the drawn checks of `signoff/scaling.toml`. It then prints the open items in `signoff/pending`.

## Tools

| tool | used for |
|---|---|
| Python 3.11 | the synthesiser and characteriser (networkx, numpy, klayout from PyPI, installed by `make`) |
| gcc and Python's headers | the router's compiled search, `sulvo/_maze.c`, which pip builds when `make` installs the package |
| Magic 8.3 | painting, GDS, LEF and extraction |
| ngspice | sizing benches and characterisation |
| OpenROAD (`openroad`) | the pin-access test, tests/test_pin_access.py |
| Netgen (`netgen`) | the netlist comparison in sign-off's lvs check |
| `signoff` | the project's sign-off; it judges what was built and builds nothing |

The kit is read from `$PDK_ROOT/ihp-sg13g2`. Only the last line of `signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Cells

| cell | function | state |
|---|---|---|
| XX2_1 | X = A ^ B, XN = !(A ^ B) | layout, LEF, Liberty at typ_1p20V_27C and slow_1p08V_125C, Verilog with path delays |
| MUX2T_1 | X = S ? A1 : A0 | the same |
| MAJ3_1 | X = AB + BC + CA | the same |

The other cells of the library, the fast corner's Liberty, the routed 6x6 multiplier and the studies are listed in `signoff/pending` until they are built.

## Layout

| command | does |
|---|---|
| `make layout CELLS="MAJ3_1"` | builds the layout and Magic's extraction of the listed cells (default: every built cell of the library) |
| `make extract` | adds the sign-off extraction, build/extracted/NAME.spice |
| `make lib` | characterises the extractions in ngspice at the corners of signoff/sulvo.limits.toml, into build/lib |
| `make driven` | drives every input of each library cell with a kit sg13g2_buf_1 and loads each output with kit gates, and compares delay and output slew with the committed Liberty at both corners, beside the kit's xor2_1 and mux2_1 (report in build/driven/report.md) |
| `make update-views` | copies the freshly built LEF and Liberty over the committed ones and writes the Verilog from the new typical Liberty |
| `make bench` | times every part on two cores, the build of each library cell and scaling case included, and writes doc/bench.md |
| `make cases` | builds the layout test case EDGE_1 into build/cases and runs the drawn checks of signoff/cases.toml on it |
| `make scaling` | builds the nine scaling cases of tests/cases/scaling into build/cases (four static cells of 14 to 56 devices and five pass-dense cells of 18 to 58) and runs the drawn checks of signoff/scaling.toml on them |

The characterisation is described in doc/characterisation.rst, and each cell's topology and sizing in cells/NAME.md.

`sulvo build` prints a line for each placement attempt on stderr, and `sulvo characterise` a line when each cell starts and ends at each corner. A netlist outside cells/ is built with `sulvo build --cells FOLDER --library FILE NAME`, and `--out` sets the build folder. A cell that fails to build, or is stopped, leaves only `build/cells/NAME/FAILED`, with the step and the message, and its other outputs in build/ are removed. `sulvo misses NAME...` lists cells without a layout and exits 1 if there is one.
