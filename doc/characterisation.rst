Characterisation
================

``sulvo characterise`` (``make lib``) simulates the netlist that ``signoff extract`` writes for each cell, ``build/extracted/NAME.spice``, and writes the cell's own tables at each corner, a Liberty file of that cell alone, into ``build/tables/CORNER/NAME.lib``. ``sulvo liberty`` (the last step of ``make lib``) then assembles one library per corner into ``build/lib`` from the tables of the cells named, in that order. A cell without tables is left out of the libraries and named in the error, so a failed cell never takes the others' tables with it. The corners are those of ``signoff/sulvo.limits.toml``, so the tables and the sign-off checks that simulate them again use the same models, supply and temperature. While it runs it prints a line on stderr when a cell's first run at a corner starts, and a line with the count of runs and the wall time as its leakage runs, the runs at the corners of its grid, and all its runs there have ended. ``make update-views`` copies the Liberty into ``lib/`` and then writes the Verilog models from the committed typical file.

=================  =======  ======  ===========
corner             process  supply  temperature
=================  =======  ======  ===========
typ_1p20V_27C      tt       1.2 V   27 C
slow_1p08V_125C    ss       1.08 V  125 C
=================  =======  ======  ===========

Models come from the kit's ``cornerMOSlv.lib`` (section ``mos_tt`` or ``mos_ss``). The Liberty uses the kit's units and thresholds: ns, pF, pJ for internal energy, pW for leakage, delays at 50 % of the supply in and out, and slews from 20 % to 80 % stored as that time itself.

Transients
----------

Each input is simulated once at each point of the grid. The input is an ideal straight ramp from rail to rail lasting slew / 0.6. In one transient it rises and falls once in each state of the other inputs, and the other inputs step through all their states in Gray order (one input changing at a time, with a ramp of the smallest grid slew). Every output carries the same load. One run therefore holds every arc of that input at that grid point.

Each edge has a window that ends once the outputs have settled. The window is the ramp plus a settling time; an edge that switches no output gets a quarter of it. The settling times come from the four corner points of the grid, which are run first. The first input starts there from a fixed guess (0.3 ns at the smallest load and 3 ns at the largest), and each other input from the first input's settling time at that point with the margin below, where that is longer than the guess, because a slow cell such as CMPR42_1 outlasted the guesses and each of its corner runs was repeated once or twice. From those runs the longest time an output took after the end of a ramp to come within 2 % of its rail is interpolated over the load and given 30 % and 30 ps more. After a run every output must sit within 2 % of its expected rail at the end of every window. Where one does not, the run is repeated with twice the settling time, up to four times, and then the cell fails. An output that settles to the wrong rail (a netlist that does not do its function) fails the same way.

The time step is limited to 100 ps, and ngspice runs with ``trtol=1`` and ``chgtol=1e-16``. Output crossings are found on a cubic through the two samples on either side, because ngspice's own points are too far apart on a fast edge for a straight line. ``make bench`` compares these runs with a 0.25 ps fixed step and ngspice's default tolerances at five grid points of the first input of the first library cell and gives the largest difference in the Run-time budget. In its run at a57863b that cell was XX2_1, and the difference came to 1.8 ps at both corners, within the 2 ps the step is set for. The runs at bd4655a and f58f97d, on the grids before, gave 1.8 ps at the typical corner and 1.9 ps at the slow one. The runs at b7abf50 and c2ce1d7, on XX2_1 before its input inverters, each gave 2.3 ps at the typical corner and 2.8 ps at the slow one. ``tests/test_characterise.py`` repeats the comparison on an inverter at the fastest grid point and requires 2 ps.

Tables
------

OpenSTA reads a table between its grid points in a straight line along each axis, so the points must lie close enough for the tables to hold there as well. Our grids span the kit's 7x7 index (``TIMING_DELAY_7x7ds1`` in the kit's typical Liberty), and they are densest where the cells bend most, at small loads and small slews. The cells of up to three inputs bend most along the slew (MUX2T_1's S to X delay below 0.174 ns). CMPR42_1 bends most along the load, in the output slew of X1 to COUT, whose multiplexer is switched by its data input as well, below 10 fF and again around 65 fF.

===================  ===============================================  ==============================================================
cells                slews (ns)                                       loads (pF)
===================  ===============================================  ==============================================================
up to three inputs   0.0186, 0.0569, 0.174, 0.3294, 0.6408, 1.263,    0.001, 0.005, 0.01, 0.0234, 0.039, 0.108, 0.3
                     2.5074
more inputs          0.0186, 0.174, 0.3294, 0.6408, 1.263, 2.5074     0.001, 0.0025, 0.005, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.3
===================  ===============================================  ==============================================================

The points were chosen from the four cells characterised on a grid of 9 slews and 10 loads, the kit's index with 0.035, 0.0569 and 0.0966 ns and 0.0025, 0.005 and 0.01 pF added, at commit 6b00d89. Every subset of that grid with both ends kept was read in straight lines at every point of it and compared with the runs there. One transient took about as long at every grid point, so a grid costs its count of points. The larger cells' grid is the cheapest subset whose every table held within 0.8 of the limit of the next section at every point, at both corners, and it held within 0.63. The small cells' grid held within 0.65. The cheapest subset for them, with 0.0648 pF in place of 0.0234 and 0.108, held within 0.73, but 0.0234 pF is kept as the point of the Verilog path delays. The Run-time budget gives the characterisation time of each cell on these grids.

Every table entry is the slowest side state at that grid point, because in pass-transistor cells the slowest state changes across the grid. An arc whose output rises in some side states and falls in others (an XOR) is split by ``when`` into its positive and negative unate parts, each the slowest of its own states. The ``when`` is a sum of products over the side inputs, and ``sdf_cond`` holds the same condition in Verilog.

Output pins state ``max_capacitance`` as the largest load of the grid and input pins ``max_transition`` as the largest slew, so a table is never read past its range.

Between grid points
-------------------

``benches/between.py`` (``make between``, run by ``make check``) reads the committed Liberty where no run was made. For each cell and corner it runs the characteriser's own transient of every input at two points of the cell's grid, the geometric middle of its first cell and that of the cell nearest its middle, with the same ramps, loads, time step and side states. Each table of each arc is read there as OpenSTA reads it and compared with the slowest side state that the arc covers. The limit is 5 % of the simulated figure or 2 ps, whichever is larger, on every delay and slew table at both corners. A cell past it fails the bench unless it has a row ``miss:between:NAME`` in ``signoff/pending``, and a row whose cell meets the limit fails it too. An arc that covers no measured edge, or an edge that no arc covers, fails as well.

Before it reads our Liberty, ``make between`` reads the Liberty of commit 6b00d89, kept in ``tests/cases/between``, and requires five of its tables to be past the limit at the first probe (``tests/cases/between/past.toml``): CMPR42_1's CIN to CARRY rise delay at typ_1p20V_27C and its X1 to COUT rise slew at both corners, MUX2T_1's S to X fall delay when A0&!A1 at typ_1p20V_27C, and XX2_1's A to XN rise slew when B at slow_1p08V_125C. The bench fails if one of them is not. ``tests/test_between.py`` checks the bench against the delay line of the section Driven inputs, whose delays are known, at the first probe of its Liberty, and a Liberty with the delays doubled or the edges swapped fails. With ``--dense`` the bench reads every point of the 9 x 10 grid above that is not a grid point of the cell and reports the worst of each cell and corner. In its run with ``--jobs 2`` on CPUs 4,5, on the extractions and Liberty of a57863b, every cell met the limit at both corners. The worst tables were MUX2T_1's S to X rise delay when !A0&A1 at 0.0966 ns and 0.0025 pF (0.66 of the limit) and CMPR42_1's X4 to CARRY rise slew at 2.5074 ns and 0.18 pF (0.63), both at typ_1p20V_27C.

In a run of ``benches/between.py --jobs 3`` on CPUs 2-4, on the extractions and Liberty of a57863b, every cell met the limit:

========  ===============  =======================  ================================  ==================
cell      corner           probe (ns, pF)           worst table                       share of the limit
========  ===============  =======================  ================================  ==================
XX2_1     typ_1p20V_27C    inner (0.459, 0.0302)    A to XN rise when !B delay        0.18
MUX2T_1   typ_1p20V_27C    inner (0.459, 0.0302)    A0 to X fall delay                0.21
MAJ3_1    typ_1p20V_27C    first (0.0325, 0.00224)  A to X rise delay                 0.20
CMPR42_1  typ_1p20V_27C    first (0.0569, 0.00158)  CIN to CARRY rise delay           0.36
XX2_1     slow_1p08V_125C  first (0.0325, 0.00224)  B to X fall when !A slew          0.20
MUX2T_1   slow_1p08V_125C  inner (0.459, 0.0302)    S to X fall when !A0&A1 delay     0.21
MAJ3_1    slow_1p08V_125C  first (0.0325, 0.00224)  C to X fall slew                  0.23
CMPR42_1  slow_1p08V_125C  inner (0.459, 0.0302)    X1 to COUT fall slew              0.26
========  ===============  =======================  ================================  ==================

Energy, capacitance and leakage
-------------------------------

The internal energy of an edge is the energy drawn from the supply over its window, less the leakage of the states before and after the input's 50 % point and less the charge that each rising output's load took (its capacitance times the supply times its swing in the window). What is left is split evenly between the outputs that switched, so an edge that switches two outputs is not counted twice. The ``rise_power`` and ``fall_power`` tables hold the mean over the side states in which that output rises or falls. Where the side states of an input switch different numbers of outputs, as on CMPR42_1, where X2 always switches SUM but CARRY and COUT only in some states, the states are split by ``when`` into groups that switch as many outputs, and each group gets its own ``internal_power``. A tool that adds the tables of the outputs that switch then gets the whole energy of the edge once. ``tests/test_characterise.py`` holds this to a second simulation: the shares of one edge of XX2_1 (two outputs) and of CMPR42_1 (three) must add up to within 3 % of a 1 ps run of that edge alone, less each rising load's charge. Before this split, the mean of the shares over states that switch one, two or three outputs matched no single edge, and in the first sign-off of CMPR42_1 the arcs check found SUM's energy from X2 at 87 fJ against 123 to 195 fJ in ngspice. With the split, the same check passed all 569 items of the four cells.

Pin capacitance is the charge that the input source delivers over an edge's window divided by the supply, averaged over all edges of the grid. The ranges give the least and the greatest. Leakage is the supply current at a DC operating point for every input state, with the outputs checked against the function.

Driven inputs
-------------

The tables describe a cell whose inputs are ideal ramps, and sign-off's arcs check simulates them again the same way. In a row, each input is driven by another cell, and where a pin feeds the source of a pass device that driver also carries the cell's internal current. ``benches/driven.py`` (``make driven``, run by ``make check``) checks that the tables still hold there. Every input of every library cell is driven by a kit sg13g2_buf_1 from an ideal 20 ps ramp on its input, and every output is loaded with the inputs of one sg13g2_buf_1 and four sg13g2_inv_1. The stimulus is the characteriser's walk of each input through every state of the others. The extraction is simulated at each corner of the sign-off limits, with the kit's transistor netlists for the drivers and loads and the characteriser's time step control, a 100 ps ceiling with tight tolerances (Run-time budget, section Time step). As in the characteriser, a run that stalls on a time step is run again with the ceiling 7 % shorter, up to four times.

Each edge is timed from the cell's own pin: the delay from the pin at 50 % to the output at 50 %, and the output slew from 20 % to 80 %. The Liberty of the same corner is read at the pin's measured slew and at the load that the kit's Liberty gives the load cells' pins (0.0137 pF at typ_1p20V_27C, 0.0129 pF at slow_1p08V_125C), bilinear between grid points, and extended in a line below the first slew, as OpenSTA does, since a buffer on a small pin gives a slew just below the grid's 18.6 ps. Each timing group of the Liberty and each output edge is compared with the side states it covers, the delay in the state whose delay ratio (bench over Liberty) is greatest and the slew in the state whose slew ratio is greatest, because each of our tables is the slowest state at its grid point. The Liberty must be in ns and pF with delays at 50 % and slews from 20 % to 80 % stored as they are, and its tables indexed by input slew and then load, or the bench fails. A default arc without a ``when`` is left out where arcs with a ``when`` cover the same pin and output, and an arc that covers no edge of the bench, or an edge that no arc covers, fails the bench.

Gate loads are not the lumped capacitor that the tables describe, and they stretch the end of the output edge. Under them the 20-80 % slew of every cell, the kit's included, is 1.26 to 1.49 times the table's at the Liberty load in the run below, while the delay is not. The bench therefore runs each input twice. The delay is taken with the kit gates on the outputs, and the output slew with a capacitor of the Liberty load on each output instead, the drivers being the same in both runs. The report gives the slew under the gates as well.

The limit is 10 % of the table value or 5 ps, whichever is larger, on the delay and on the slew of every arc, at both corners. The kit's sg13g2_xor2_1 and sg13g2_mux2_1 run through the same bench against the kit's own Liberty of the same process and supply, at that Liberty's temperature. They are simulated from the kit's transistor netlist, which has no wiring parasitics, while our cells are simulated from their extractions. They are the reference, so a kit cell past the limit fails the bench. A library cell past the limit fails it too, unless it has a row ``miss:driven_input:NAME`` in ``signoff/pending``. A row whose cell meets the limit at every corner run fails the bench as well. ``tests/test_driven.py`` checks the bench against a cell made of two delay lines (``tests/cases/driven``), whose output is its input 120 ps late on a rising edge and 80 ps late on a falling one, so its delays are known without simulation. The bench reads both within 1 ps, and a Liberty with the delays doubled or the edges swapped fails.

The report goes to ``build/driven/report.md``. In a run of ``benches/driven.py --jobs 3`` on CPUs 5-7, on the extractions and Liberty of a57863b, every library cell met the limit at both corners:

===============  ===============  ==========================  ===========  ==========  ==================
cell             corner           worst arc                   delay ratio  slew ratio  share of the limit
===============  ===============  ==========================  ===========  ==========  ==================
XX2_1            typ_1p20V_27C    B to X rise when !A         1.033        0.996       0.33
MUX2T_1          typ_1p20V_27C    S to X rise when !A0&A1     1.061        1.002       0.61
MAJ3_1           typ_1p20V_27C    A to X rise                 1.058        1.008       0.58
CMPR42_1         typ_1p20V_27C    X3 to COUT rise             1.048        1.008       0.48
sg13g2_xor2_1    typ_1p20V_27C    A to X fall when B          1.013        1.032       0.32
sg13g2_mux2_1    typ_1p20V_27C    S to X rise when !A0*A1     1.045        0.971       0.45
XX2_1            slow_1p08V_125C  B to X rise when !A         1.033        0.996       0.33
MUX2T_1          slow_1p08V_125C  S to X rise when !A0&A1     1.065        1.002       0.65
MAJ3_1           slow_1p08V_125C  A to X rise                 1.061        1.008       0.61
CMPR42_1         slow_1p08V_125C  X3 to COUT rise             1.047        1.007       0.47
sg13g2_xor2_1    slow_1p08V_125C  A to X fall when B          1.014        1.038       0.38
sg13g2_mux2_1    slow_1p08V_125C  S to X rise when !A0*A1     1.051        0.970       0.51
===============  ===============  ==========================  ===========  ==========  ==================

The share of the limit is the larger of the delay's and the slew's error over what the limit allows, so 1 is the limit itself. Before the input inverters (commit 9381ca6) the same bench put XX2_1 at a delay ratio of 2.08 and MUX2T_1 at 1.18 (their notes, section Driven inputs).

A static cell whose pins see only gates is still up to 6.1 % slow on the bench (MAJ3_1), against at most 5.1 % for the kit's two cells. The buffer's edge ends in a tail, where the ideal ramp of the same 20-80 % slew reaches the rail in a straight line, and an arc whose output moves late in the input edge waits for that tail. The kit does not say how its own tables were made. Ours keep the straight ramps, because sign-off's arcs check simulates with them.

Until commit f0a9811 the bench held the step to 2 ps. ``benches/driven.py --accuracy CELLS`` runs every input of the named cells and of the kit's two at both steps and compares every figure that the bench judges or reports: the delay, output slew and pin slew under the gates, and the output slew and pin slew under the lumped load, each on rising and on falling edges. A figure may move by 2 ps or 1 %, whichever is larger, which a doubled figure or a swapped edge exceeds. A figure past that, a transition made at one step and not the other, or a kind of figure with nothing to compare fails the run. The worst figure of each kind goes to ``build/driven/accuracy.md`` (or ``--out``), and ``make bench`` adds a line of each cell and corner to ``doc/bench.md``. In the run of ``benches/driven.py --accuracy --jobs 2 XX2_1 MUX2T_1`` on CPUs 6,7, on the extractions and Liberty of f0a9811, the largest difference of our cells was 0.86 ps (XX2_1's falling output slew under the lumped load at slow_1p08V_125C) and that of the kit's cells 1.21 ps (sg13g2_xor2_1's rising output slew, same load and corner). On the same CPUs and views, ``benches/driven.py --jobs 2 XX2_1 MUX2T_1 MAJ3_1`` took 30 s of wall time, against 126 s with the 2 ps ceiling.

Runs
----

Each ngspice run has its own folder under ``build/characterise/CORNER/CELL/`` with a ``.spiceinit`` that loads the kit's PSP models by absolute path and sets one thread, and runs with ``PDK=ihp-sg13g2``, whatever ``PDK`` says in the calling shell. The runs are spread over the cores that ``nproc`` reports. A run that stalls on a time step is run again with the ceiling 7 % shorter, up to four times. A run that fails, writes no raw file, writes one that cannot be read, or still stalls after that fails the whole characterisation with the run folder in its message. The raw files are removed after reading and the logs are kept.

Verilog
-------

``sulvo views`` writes ``verilog/NAME.v`` with one continuous assignment per output and a ``specify`` block. Each path's rise and fall delays are the typical Liberty's ``cell_rise`` and ``cell_fall`` entries at 0.174 ns input slew and 0.0234 pF load, a point of both grids, so each lies inside its table. The file's second line states the point. A ``when`` arc becomes an ``if`` path with its ``sdf_cond``.
