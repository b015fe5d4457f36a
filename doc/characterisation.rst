Characterisation
================

``sulvo characterise`` (``make lib``) simulates the netlist that ``signoff extract`` writes for each cell, ``build/extracted/NAME.spice``, and writes one Liberty file per corner into ``build/lib``. The corners are those of ``signoff/sulvo.limits.toml``, so the tables and the sign-off checks that simulate them again use the same models, supply and temperature. While it runs it prints a line on stderr when a cell's first run at a corner starts, and another with the count of runs and the wall time when its last run there has ended. ``make update-views`` copies the Liberty into ``lib/`` and then writes the Verilog models from the committed typical file.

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

Each edge has a window that ends once the outputs have settled. The window is the ramp plus a settling time; an edge that switches no output gets a quarter of it. The settling times come from the four corner points of the grid, which are run first for every input with a generous guess: the longest time an output took after the end of a ramp to come within 2 % of its rail is interpolated over the load and given 30 % and 30 ps more. After a run every output must sit within 2 % of its expected rail at the end of every window. Where one does not, the run is repeated with twice the settling time, up to four times, and then the cell fails. An output that settles to the wrong rail (a netlist that does not do its function) fails the same way.

The time step is limited to 100 ps, and ngspice runs with ``trtol=1`` and ``chgtol=1e-16``. Output crossings are found on a cubic through the two samples on either side, because ngspice's own points are too far apart on a fast edge for a straight line. ``make bench`` compares these runs with a 0.25 ps fixed step and ngspice's default tolerances at five grid points of the first input of the first library cell and gives the largest difference in the Run-time budget. In its run at c2ce1d7 that cell was XX2_1, and the difference came to 2.3 ps at the typical corner and 2.8 ps at the slow one, as in the run at b7abf50, more than the 2 ps the step is set for. The miss is listed in ``signoff/pending``. ``tests/test_characterise.py`` repeats the comparison on an inverter at the fastest grid point and requires 2 ps.

Tables
------

The grids are subsets of the kit's 7x7 index (``TIMING_DELAY_7x7ds1`` in the kit's typical Liberty) with both ends kept. A cell of more than three inputs gets the coarse grid, because each of its runs walks all 8 states of the other three inputs, or more in a larger cell. With these grids the ``make bench`` run at b7abf50 (Run-time budget) projects the characterisation of the release at 12.5 minutes on two cores, against a budget of 25.

===================  ===========================================  ======================================
cells                slews (ns)                                   loads (pF)
===================  ===========================================  ======================================
up to three inputs   0.0186, 0.174, 0.6408, 1.263, 2.5074         0.001, 0.0234, 0.0648, 0.18, 0.3
more inputs          0.0186, 0.6408, 2.5074                       0.001, 0.0648, 0.3
===================  ===========================================  ======================================

Every table entry is the slowest side state at that grid point, because in pass-transistor cells the slowest state changes across the grid. An arc whose output rises in some side states and falls in others (an XOR) is split by ``when`` into its positive and negative unate parts, each the slowest of its own states. The ``when`` is a sum of products over the side inputs, and ``sdf_cond`` holds the same condition in Verilog.

Output pins state ``max_capacitance`` as the largest load of the grid and input pins ``max_transition`` as the largest slew, so a table is never read past its range.

Energy, capacitance and leakage
-------------------------------

The internal energy of an edge is the energy drawn from the supply over its window, less the leakage of the states before and after the input's 50 % point and less the charge that each rising output's load took (its capacitance times the supply times its swing in the window). What is left is split evenly between the outputs that switched, so an edge that switches two outputs is not counted twice. The ``rise_power`` and ``fall_power`` tables hold the mean over the side states in which that output rises or falls.

Pin capacitance is the charge that the input source delivers over an edge's window divided by the supply, averaged over all edges of the grid. The ranges give the least and the greatest. Leakage is the supply current at a DC operating point for every input state, with the outputs checked against the function.

Runs
----

Each ngspice run has its own folder under ``build/characterise/CORNER/CELL/`` with a ``.spiceinit`` that loads the kit's PSP models by absolute path and sets one thread, and runs with ``PDK=ihp-sg13g2``, whatever ``PDK`` says in the calling shell. The runs are spread over the cores that ``nproc`` reports. A run that fails, writes no raw file, writes one that cannot be read, or stalls on a time step fails the whole characterisation with the run folder in its message. The raw files are removed after reading and the logs are kept.

Verilog
-------

``sulvo views`` writes ``verilog/NAME.v`` with one continuous assignment per output and a ``specify`` block. Each path's rise and fall delays are the typical Liberty's ``cell_rise`` and ``cell_fall`` entries at the second slew and the second load of the cell's grid (0.174 ns and 0.0234 pF on the fine grid), so each lies inside its table. The file's second line states the point. A ``when`` arc becomes an ``if`` path with its ``sdf_cond``.
