Design review
=============

Sulvo turns a sized transistor netlist into a row cell for IHP SG13G2 that abuts sg13g2_stdcell, placing the devices in two diffusion rows, routing them on poly, Metal1 and Metal2 and painting them through Magic with all rule values read from the kit's rule file. A small library of arithmetic cells is built with it, characterised in ngspice and used in a routed 6x6 multiplier.

First review
------------

The architecture had one design review before any design work, looking for three kinds of failure (ordinary operation, limits and errors, budgets). Each of its eleven findings changed the architecture. The last column says what in this repository covers the fix today, and a row that says "not built yet" has no test here.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - Ten cells at two corners on the kit's full 7x7 grid, with a search for the slowest side state, need more simulation than CI on two cores can run in its 60 minutes before sign-off starts. The review's estimate of that time names no run in this repository and is left out. The measured projection in the last column already uses one transient for all side states, and a grid of 25 points for small cells and 9 for the compressors where the full grid has 49.
     - One transient per input and grid point walks the input through all side states with the outputs loaded alike. Tables use a 5x5 subset of the kit's index, the time step is set for 2 ps, and the budget is set from times measured on two cores.
     - ``sulvo/characterise.py`` runs one transient per input and grid point as described in ``doc/characterisation.rst``. The grids are those of the characterisation notes (section Tables). ``make bench`` measures the core-seconds of each part on two cores, projects the compressors from CMPR42_1, and writes ``doc/bench.md``. Its run at a57863b (Run-time budget, section Characterisation of the release) projects 54.1 minutes for ten cells at two corners against a budget of 25, so the budget does not hold, and the miss is a row of ``signoff/pending``. The run at bd4655a, on the grids before those that hold between grid points, had projected 22.5 minutes. The run at f58f97d, with the same characteriser, had projected 12.0 minutes, the run at c2ce1d7 11.1 minutes and the run at b7abf50 12.5 minutes. The run at 4727dc8 with uncommitted changes had projected 10.8 minutes. An earlier run at ce9af8e had projected 28.9 minutes with the same characteriser, and in it the stand-in took 585 core-seconds at the typical corner. A later run of the stand-in alone on the layout of commit 7385312 took 230 core-seconds, which points to a cause outside the characteriser. That run was not recorded, and the cause was not found.
   * - 2
     - high
     - In a pass-transistor cell such as XX2 the slowest side state of an arc (A to X rising, with B=0 or B=1) can change across the grid. A table taken from the state that is worst at the grid corners then comes out low in between, and can miss by more than the 5 % that the arcs check allows. The review's figures name no run in this repository and are left out. XX2_1 is built now, but no run compares its side states across the grid.
     - Each table takes the slowest side state at each grid point, and a non-unate arc is split by ``when``.
     - ``tests/test_characterise.py`` builds a table from two side states whose delays cross inside the grid, given in both orders, and requires the larger at every point. A static XOR test cell is split by ``when`` into its unate parts. Sign-off's arcs check passed on MAJ3_1 at both CI corners in the ``signoff run signoff/sulvo.toml`` recorded in the MAJ3_1 notes (section Characterisation). XX2_1, the cell of the failing case, is built now, and its A and B arcs to X and XN are split by ``when`` on the other input. The arcs check passed on all of them at both CI corners in the sign-off run recorded in the XX2_1 notes (section Characterisation). Between grid points the tables missed by up to 27 % until the grids were chosen for it. ``make between`` now reads every cell's tables there at both corners (Characterisation, section Between grid points).
   * - 3
     - medium
     - A template test that asks all kit cells to share all edges can never pass, because some kit cells draw the NWell and the ties differently.
     - The test holds each template number to the kit cells that share it and names the others with their values, so a new difference fails it.
     - ``tests/test_template.py``, whose tables pass against the installed kit (``.venv/bin/python -m pytest -q tests/test_template.py``), gives these exceptions. The NWell lower edge is at 1.75 um in 72 of the 84 cells and between 1.595 and 1.74 um in the other 12. Besides the fill cells, 16 cells join device Activ to the VSS tie and 19 to the VDD tie. Four flip-flops and latches (sdfbbp_1, dlhr_1, dlhrq_1, dllrq_1) keep the NWell edge at 1.75 um, and dlhrq_1 matches the template in every measure. The test names all of these, the four in a table of their own.
   * - 4
     - medium
     - A transmission-gate column (in MUX2T_1, NMOS gate S and PMOS gate S_N) must stack two gate contacts with the poly cut between them. The band between the diffusion rows is 0.62 um (``Template(Rules())``, as in Architecture, section Row template), which cannot hold two poly contact pads and the poly space between them.
     - The two contacts of a split column are staggered sideways and the column is drawn wider. The placer's width estimate and the router's grid both allow for it.
     - ``sulvo/floorplan.py`` staggers the contacts (Architecture, section Floorplan) and the router's grid gets a column and a row through each landing. ``tests/test_placement.py`` checks that a split column pushes its neighbours out by 0.37 um each, computed from the rules with room for a pad on each neighbour's column, and that its poly halves keep Gat.b, Gat.c and Cnt.e. Sign-off's drc and lvs passed on MUX2T_1 with two split columns in the run of the commit that added it. Its two gates are now one multiplexer pair with whole columns (Pass-dense review), and split columns remain in the pass-dense scaling cases, which ``make scaling`` builds and signs off with the drawn checks.
   * - 5
     - medium
     - Asking for a rule by its manual name (M1.b) finds nothing, because the kit's rule file uses M1_b and Metal2 to Metal5 share generic keys. Every build would stop at once.
     - ``sulvo/rules.py`` translates manual names to keys in one place (``rule_key``). A missing or non-numeric rule is an error.
     - ``tests/test_rules.py`` asks for a rule by manual name, for Metal2 and Via2 through the shared keys, for a missing rule and for a non-numeric rule. It also reads a missing file, a garbled file and a kit named nokit.
   * - 6
     - high
     - The block router reaches a Metal1 pin from Metal2 through a Via1 whose Metal1 landing is 0.29 by 0.21 um. A narrow pin over one track point, a pin on the track next to a rail, or in-cell Metal2 near the access column leaves no legal access point.
     - Pins are Metal1 rectangles that hold the tech LEF's Via1 landing on two track points in rows j = 2 to 7 (y = 0.42 j um), with Metal1 spacing clear around them. The router reserves the Metal2 access column of each pin (the track's wire from the pin to the top or to the bottom edge, and the Metal2 of the Via1 over the pin) against in-cell Metal2, and the build refuses a layout whose Metal2 enters it. The column first ran over the whole cell height. It was cut to one side when the scaling cases needed Metal2 across it (section Scaling review).
     - ``tests/test_pins.py`` on the committed LEFs, and ``tests/test_pin_access.py``, which places a row of every committed cell beside the kit's inv_1 in OpenROAD with the block's tracks and requires an access point on every pin. That run showed that a pin split over several LEF PORTs (as Magic writes one for each label) stops OpenROAD's pin access, so the build merges each pin into one PORT. A 0.16 um pin strip between two track columns still got access points off the columns there, so the test plants a Metal2 obstruction over a pin instead to show that it can fail.
   * - 7
     - medium
     - The MUX2T_1 and CMPR42_1 faults patch a schematic. A fault build through the ordinary ``make`` chain would re-characterise CMPR42_1 in the copy. In the ``make bench`` run at bd4655a (Run-time budget) the 60-device stand-in for a compressor took 463 core-seconds at the typical corner and 517 at the slow one, together more than twice the 394 of the whole sign-off run.
     - A fault's build stops at layout and extraction (``make layout CELLS=NAME``).
     - The faults xx2_contact and mux2t_select in ``signoff/sulvo.toml`` are built with ``make layout CELLS=NAME``, and the Makefile runs the synthesiser from the tree it is in, so a patched copy builds with its own sources. CMPR42_1's fault cmpr42_x1_cin is built the same way.
   * - 8
     - high
     - A cell stops routing after a router change, but its old GDS and LEF are still in build/. Sign-off passes it and ``sulvo misses`` counts it as clean.
     - ``sulvo/build.py`` builds each cell in a temporary folder and moves the result into build/cells/NAME only when all outputs exist. A failure, an unreadable netlist or a stop from outside included, removes every output of that cell. build/cells/NAME then holds only FAILED, and build/lef/NAME.lef, build/extracted/NAME.spice, build/verilog/NAME.v, the cell's characterisation folders, every Liberty file in build/lib that holds the cell and the last sign-off report (build/signoff) are removed. A temporary folder left by a killed build is swept at the next build, and ``sulvo misses`` exits 1 when a cell has no layout. ``make check`` does not empty build/ itself, but ``.ci/run`` removes it (``rm -rf build``) before running ``make check``.
     - ``tests/test_build.py`` plants each of these outputs before a failing build, stops a build with SIGTERM (to the process alone and to its group), and sweeps a folder of a finished process.
   * - 9
     - medium
     - After a cell is resized, the committed fast-corner (-40 C) Liberty keeps its old tables, because CI builds and signs off only the typical and slow corners.
     - A second configuration signs off the fast corner before a release. Its Liberty records a hash of each extracted netlist and a CI test fails on a stale one. One of its arcs is simulated again in CI and compared.
     - Not built yet. The fast corner, its release configuration and the stale-hash test are listed in ``signoff/pending``.
   * - 10
     - high
     - The kit's .spiceinit builds its model paths from $PDK, which is sky130A on this machine and empty in CI, so ngspice cannot find the models.
     - Each run folder gets a .spiceinit with absolute paths under $PDK_ROOT/ihp-sg13g2, and ngspice runs with PDK=ihp-sg13g2.
     - ``sulvo/spice.py`` writes such a .spiceinit into each run folder for the characteriser and the MAJ3_1 sizing benches. ``tests/test_characterise.py`` simulates an inverter with PDK=sky130A and with PDK unset.
   * - 11
     - medium
     - With a faster vector rate above 1 V than below it, pass and fail need not be monotonic across 1 V. A cell can pass just below 1 V at the slower rate and fail just above it at the faster one, and a bisection over the whole range then reports a minimum above a supply that passes. The case was raised for XX2NF_1 at -40 C. No run of it is recorded in this repository and XX2NF_1 is not built, so the case is stated without figures.
     - One criterion (10 MHz) at all supplies. The search steps down from 1.32 V by 50 mV, bisects inside the first failing bracket, confirms a pass and a fail, and reports the range ends as such.
     - Not built yet for the study. The MAJ3_1 sizing runner (``benches/lowvdd.py``) steps down by 50 mV and then by 10 mV, and its unit tests list one known miss (a failure that lies between two coarse steps is never run). The study's search and its unit tests come with the studies issue.

Second review
-------------

A second review read the architecture and the specification again and raised five cases. Nothing was simulated in it. All five hold against the architecture as written, and the rule in each row is what we build to close it.

.. list-table::
   :header-rows: 1
   :widths: 3 32 35 30

   * - no.
     - case
     - rule
     - status
   * - 1
     - In MUX2T_1, XX2_1, FA_1 and the compressors a side input can drive a pin that reaches a channel, so the current of an arc is drawn through that input's driver. Tables that leave out the driver make static timing optimistic.
     - An arc whose current is drawn through a side input's driver is characterised with that input driven by the weakest kit gate the library allows, or the pin is isolated by an input inverter. The extra delay goes into the tables. MAJ3_1 is not affected, because its inputs drive only gates.
     - Met for the built cells by the input inverter. XX2_1 and MUX2T_1 now have one on each pin that fed a pass device (Architecture, section Pins that feed pass devices), and the driven-input bench of ``make check`` (Characterisation, section Driven inputs) holds every library cell to its tables with kit buffers on its pins. CMPR42_1 has an inverter on each of its five inputs and is judged by the same bench, where its X1 to COUT arcs are a listed miss (cells/CMPR42_1.md). FA_1 and CMPR42_2 follow the same rule once built, and their rows in ``signoff/pending`` say so.
   * - 2
     - When one input edge switches several outputs, the internal energy of the cell is counted once for each switching output.
     - Subtract CV\ :sup:`2` for each output that rises, then split the remaining energy among the outputs that switch, so it is counted once. The total is checked on XX2_1 and CMPR42_1.
     - The characteriser does this (``doc/characterisation.rst``). ``tests/test_characterise.py`` checks the total on XX2_1, whose A edge switches both outputs, and on CMPR42_1 with an X2 edge that switches all three. The shares that the characteriser gives one edge of each schematic, with 64.8 fF on every output, add up to within 3 % of a second ngspice run of that edge alone at a 1 ps step, integrated in the test, less C V\ :sup:`2` for each rising output (23.82 against 23.81 fJ and 54.7 against 55.5 fJ in its run at 49237a3). Counting the edge once for each output, or leaving a load's charge in, would put the sum two to four times too high.
   * - 3
     - The power comparison counts supply energy alone, so the energy that enters a cell through its input pins is left out.
     - The bench adds the net energy entering through each input pin (the integral of v times i) to the supply energy, for our cells and for the kit's alike. The Liberty includes the part that pin capacitance does not already count.
     - The Liberty part is met by the rule of case 1. Every pin of a library cell now drives only gates, so what enters through it is the charge of its pin capacitance, and the internal energy of MUX2T_1 from A0 is positive again (its notes, section Characterisation). The paper bench is not built yet, and its part is listed in ``signoff/pending``.
   * - 4
     - A lowest functional supply found without naming a process corner can sit below the minimum at another corner.
     - Publish the highest minimum over the five corners (tt, ss, ff, sf, fs), together with its corner.
     - Fixed for the sizing of MAJ3_1, which ran all five corners at -40 C and 125 C (``benches/lowvdd.py``). The highest minimum is 0.49 V at ss and -40 C, and ``cells/MAJ3_1.md`` gives the table. The low-voltage study will publish its figures the same way and is listed in ``signoff/pending``.
   * - 5
     - For a compressor, 1024 random draws reach only about 63 % of its 1024 transitions (1 - 1/e for uniform draws), so the worst one can be missed.
     - Each compressor of the pair runs all 1024 transitions of its own five inputs, with the CIN of the second cell set through the COUT of the first. Random vectors are only an addition.
     - Not built yet. Listed in ``signoff/pending``.

Scaling review
--------------

Before the changes for compressor-sized cells were built, the requirement (a build of up to 60 devices in 60 s on two cores, at most 1.3 times the width's lower bound) and the design as first written went through a review outside that work, which looked for the ways the design would fail. The review prototyped the design on static netlists of 14 to 60 devices kept outside this repository and timed the code of that day on other cores. Those prototype figures name no run here and are not repeated. The last column says what was built. Figures in it come from the ``make bench`` run at b7abf50, which Run-time budget held until the run at 42f45db, unless the row says otherwise. The pass-dense changes later made the two largest cases start with every gate spread, and in the run at c2ce1d7 they took 32 s and 52 s at the same widths as before (Pass-dense review).

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30

   * - no.
     - severity
     - case
     - what was built
   * - 1
     - high
     - A window only falls back to the whole cell when the search finds no path at all. A congested resource still has a finite cost, so a net whose only clean path leaves its window (and crosses the window's edge twice) is routed through the conflict inside it, and the fallback never fires.
     - A net still in conflict after two rounds gets a window twice as wide, and after two more the whole cell, for the rest of the attempt. A net that cannot be joined inside its window (all its pin candidates outside it, say) is widened at once. ``tests/test_scaling.py`` checks the growth and the widening of a net that does not join.
   * - 2
     - high
     - The time goes to negotiations that fail and lead to another spread round, and a batch waits for all three of its attempts. Rerouting only the nets in conflict saves little, because in a congested cell nearly every net is in conflict.
     - A batch stops as soon as an attempt is clean at its placement's own width and every earlier variant has ended. The choice is the narrowest clean attempt and then the earliest variant, so the result does not depend on which worker finishes first. There are now four rounds of targeted spread instead of seven. In a cell of more than eight gates each round has two starts instead of four. After them every gate is spread with four starts, in one round at b7abf50 and in up to five since the pass-dense changes (Architecture, section Routing). Rerouting only the conflicting nets was built and tried on MAJ3_1, where it gave 9 sites against the 8 of rerouting every net, so every net is rerouted in each round again. The run that gave the 9 sites was not recorded. In the run at b7abf50 SCALE42 and SCALE56 still missed their time targets, at 184 s and 339 s against 60. In the run at bd4655a (Run-time budget, section Cell build) every case builds within its time, and ``signoff/pending`` lists no time miss.
   * - 3
     - high
     - Nothing in the design aims at the width target. A diffusion break costs a whole contacted gate pitch, and a spread that adds a site can push a small case past 1.3 times its bound.
     - The spread now picks, among the gates near the conflicts, those whose room still fits in the cell's present width first. ``make bench`` reports each case's width against its bound. The order search still scores breaks and then net span, not the floorplan width. The cases that miss the width target are listed in ``signoff/pending``.
   * - 4
     - high
     - Enumerating every order of up to five groups with every trail is too slow, and with seven groups it runs out of memory. The design left open how trails are chosen, whether rails count as shared nets, and how ties break.
     - Enumeration is kept only up to 5,000 combinations of order and trail. Above that, each group keeps one trail for each pair of end diffusions, a dynamic programme chooses the trails with the fewest breaks for each order, rails do not count in the greedy chain, and ties go to the lower group index. ``tests/test_scaling.py`` runs the search on the 42- and 56-device cases and under two hash seeds.
   * - 5
     - medium
     - MAJ3_1's 8 sites depend on which gates the spread happens to pick, so a change to the spread or the search can cost it a site.
     - The search keeps every tie in the order of the old code, and the spread prefers gates that keep the width. MAJ3_1 is rebuilt at 8 sites. Its drawing changed once the pins could be reached from one side (next paragraph), so its LEF, Liberty and Verilog were made again from the new layout.
   * - 6
     - medium
     - The compressors also need transmission-gate and pass groups, which the grouping still refuses.
     - Placing those groups belongs to the pass-transistor cells, which are listed in ``signoff/pending``. The scaling cases are static.
   * - 7
     - medium
     - Not clustering needs written reasons, because windows give locality but not failure isolation.
     - The reasons are in Architecture, section Scaling.
   * - 8
     - low
     - The nets to reroute come from sets, so their order could depend on the hash seed, and a windowed polish cannot find a cheaper path outside its window.
     - Every net is rerouted in the fixed net order, and the polish searches the whole cell. ``tests/test_scaling.py`` compares the order search under two hash seeds.
   * - 9
     - low
     - A bucket lookup of fixed shapes must reach as far as the widest rule (M1.e beside the rails, Gat.d and Cnt.e to Activ).
     - The grid's fixed-shape and Activ scans were left as they are. Only the conflicts between resources moved to a sorted sweep over arrays of exact shapes, which gives the same lists as before. No recorded run compares MAJ3_1's Magic script with and without it.
   * - 10
     - low
     - A pin that straddles a window's edge, pins outside every window, and the EDGE_1 case, whose grid is cut after it is built.
     - A pin candidate is seen through its links inside the window. The router takes its node ids when it first routes, so EDGE_1's cut still applies.
   * - 11
     - low to medium
     - The artwork grows contacts in 5 nm steps against every shape, which grows with the square of the cell.
     - Left as it is. Artwork and Magic are inside the build times that ``make bench`` reports.

The scaling cases showed one more limit that the review did not name. Every pin kept its Metal2 access column free over the whole cell height, so in-cell Metal2 could never cross a pin's column, and the long input nets of the 42-device case had no way across. A pin is now reached from one side, either the top edge or the bottom edge, and the router chooses which. In-cell Metal2 may cross the column on the other side of the pin. The block router can still drop a Via1 on the pin from the free side. ``tests/test_access.py`` checks both sides, and the pin-access test still finds an access point on every pin in OpenROAD.

Pass-dense review
-----------------

The changes for pass-dense cells went through one review by a reader who had no part in them. It read the requirement (pass and transmission-gate netlists of compressor size build clean, 120 s and 1.3 times the lower bound for a case under 30 devices, 300 s for the 50- to 60-device case) and a draft of the design, tried to break the design with cases of its own, and ran some of them on a copy of the code of that time on two cores. The draft held the multiplexer pairs, the every-gate rounds, the early stop of a losing attempt and cheaper Metal2. Three changes came after the review and were not read by it: the room for a pad beside a split column, the start with every gate spread in a cell of more than 16 gates, and the varied candidates (Architecture, section Scaling). The last column says what was built. Figures in it come from the ``make bench`` run at c2ce1d7 on a fresh clone, which Run-time budget held until the run at f58f97d, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30

   * - no.
     - severity
     - case
     - what was built
   * - 1
     - high
     - One select that drives three 2:1 multiplexers whose six data nets are cell inputs (20 devices). It failed every attempt on Metal2 in the review's run, at 11.52 um. In the last round the only conflict left was one input's own Metal2 crossing inside that input's own pin access column, because the pairs move the crossing from the selects onto the data nets, and here those are pins.
     - In the every-gate rounds with cheaper Metal2, a net's own Metal2 may cross its own pin's access column, and the net's Metal2 is moved from the LEF's OBS into the pin's port, so the block router meets the net there. Other nets' Metal2 still counts as a conflict in the column. The case is in the project as PASS20S and is built and signed off with the other scaling cases. In the run at c2ce1d7 it built clean in its first batch, in 148 s at 24 sites, both past their targets. In the run at bd4655a (Run-time budget, section Cell build) it built in 41 s, within the 60 s allowed there, and still at 24 sites against 14. ``tests/test_scaling.py`` checks the column's cost for the pin's net and for another net, ``tests/test_access.py`` the check after drawing, and ``tests/test_lef_ports.py`` the move into the port. Sign-off's lef check in the ``make scaling`` run of commit 1607c30 passed on all eight scaling cases, and the pin-access script of ``tests/test_pin_access.py``, run outside the tests on a row of their LEFs from that run, found an access point on every pin of every case. That run is not part of CI, which runs the script on the committed cells only.
   * - 2
     - high
     - Every pass-dense case misses its width target. The lower bounds are 11, 14 and 31 sites for PASS20, PASS26 and PASS58, so the targets are 14, 18 and 40 sites. The every-gate rounds spread all gates of the cell for a conflict in one place.
     - Not met. The widths are in Run-time budget, and each miss is a row of ``signoff/pending`` with its figure. A spread of the gates around the conflict alone was not built. The targeted rounds do that for small cells and did not route the large cases in four rounds.
   * - 3
     - medium
     - Two gates that meet at a net driven by a pass group (an XNOR node feeding two multiplexers in opposite sense) were paired, which split both real multiplexers, and the pairing depended on the order of the netlist's lines.
     - A net that a pass group drives now bounds the pairing as a stack's output does, and the gates are paired in the order of their device names. ``tests/test_groups.py`` has the pass-driven net and a third gate on a pair's net in both line orders.
   * - 4
     - medium
     - Cheaper Metal2 and Via1 in every round made XX2_1 13 sites wide instead of 12 and gave MAJ3_1 two Via1 and four Metal2 obstructions.
     - The cheaper costs apply only in the every-gate rounds 2 and 4 (Architecture, section Routing), after the rounds in which the library's cells route. XX2_1 and MAJ3_1 keep their widths and MAJ3_1 its LEF.
   * - 5
     - medium
     - The draft's figures for cheaper Metal2 could not be made again, because the grid took its costs as default arguments fixed when the module was read, and the setting that the draft's runs used had no effect.
     - The figures in the documents come from the bench run of the code itself.
   * - 6
     - medium
     - The early stop is checked only when a round starts, so a worker that is already in a round it can no longer win runs that round to its end, and a round of PASS58 takes minutes.
     - Each worker keeps the width of the round it is in where the build can read it, and the build stops a worker whose round can no longer be chosen within half a second of the clean attempt that beats it. ``tests/test_build.py`` runs workers one grid step wider, as wide and later, and one step narrower, and only the last runs to its end.
   * - 7
     - low
     - A pair ends on crossed nets (``[CI|CI_N]``), so it can never share a diffusion with the inverter that drives its data, and PASS26's first candidate has four breaks instead of two.
     - Left as it is. In the review's own comparison PASS26's first placement, before any spread, was still narrower than with the split columns (21 sites against 24). Offering both the pair and the two single gates to the placement was not built.
   * - 8
     - low
     - The draft's figure for the transmission-gate full adder before the change came from another netlist than PASS26.
     - The code before the change (commit 5214ffe) was run on PASS20 through the Python API with two jobs on cores 0 and 1, with the case's netlist and library entry copied in. It had no clean attempt in 900 s, 17 attempts in all, each one congested at 11.52 um in its round with every gate spread. PASS26 and PASS58 were not run on that code, so no figure before the change is given for them.
   * - 9
     - low
     - The draft gave no reasons for leaving out module windows and a Metal2 track plan, and the case of a module wider than its share of the cell does not apply without modules.
     - The reasons are in Architecture, section Scaling.

Router review
-------------

The compiled router went through one review by a reader who had no part in it. It read the requirement (the maze search in compiled code with the same costs and tie order, grid construction and conflict queries below the search in the profile, starts that cannot converge stopped by a count of rounds, a first spread from the routing demand, narrower cells, the review's 18-device netlist built) and the changed design at commit bd4655a, and tried to break it on a copy of that code, on two to four cores beside other work. What held: 90,000 searches on small lattices with random costs, ties, infinite costs, repeated ids and windows, and 4,073 searches of whole negotiations of XX2_1, MUX2T_1, PASS18 and SCALE14, gave the same result in the compiled search as in ``tests/reference_search.py``. Fifteen placements of five cells at three spreads, both Metal2 costs and all three offsets gave the same routes as at 676613a, or the same error. The conflicts of every resource of five cells' grids (53,248 resources) matched a brute force, and 20,000 to 50,000 calls of each compiled entry point left the memory in use flat. Its profile of one PASS58 routing put the search first, at 33 % of the time. It did not run sign-off, the whole test suite, or the builds of six of the scaling cases. The last column says what was done.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30

   * - no.
     - severity
     - case
     - what was done
   * - 1
     - medium
     - The documents still described the Python search, the build's need for a C compiler was nowhere, and the two rules of the requirement's third item that were tried and left out had no record of their figures.
     - Architecture, sections Routing and Scaling, describe the compiled search and give the widths under each rule with the run that made them. The README names gcc among the tools.
   * - 2
     - medium
     - PASS58 builds in 105 s at 55 sites, against the 46 that the requirement asks for.
     - Not met, and a row of ``signoff/pending`` with the figure of the ``make bench`` run. Every placement of PASS58 is 43 to 45 sites before any spread and 54 to 56 with every gate spread one step, and spreads of half the gates or fewer left hundreds of conflicts.
   * - 3
     - low
     - A target whose total cost overflowed to infinity was taken by the compiled search on first sight, where the Python search drops it. No real cost comes near.
     - The compiled search refuses such a total as the Python one does. ``tests/test_maze.py`` has the case.
   * - 4
     - low
     - A maze whose set-up raised could still be searched, and crashed the interpreter.
     - Both compiled types keep a flag that only a set-up run to its end sets, and refuse to be used without it. ``tests/test_maze.py`` has the case for each.
   * - 5
     - low
     - The artwork's table of each layer's wires was keyed on each net's list by its id and length. A list removed and made again at the same length can take the old one's id, and gave stale answers in half of 200 trials.
     - ``Artwork.add`` counts the wires added and the key holds the count. ``tests/test_artwork.py`` removes and adds a net's wire 20 times and checks each answer. A rectangle replaced inside a list, which no code does, is still not seen.
   * - 6
     - low
     - Picking the pin resources of a route by their names was third in the profile, at 7 %.
     - The router flags its pin resources once.
