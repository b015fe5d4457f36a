Architecture
============

Sulvo takes the sized transistor netlist of one cell and draws it as a row cell for IHP SG13G2 that abuts the cells of sg13g2_stdcell. The devices are placed in two diffusion rows, NMOS below and PMOS above, in an order that shares diffusion along dual Euler trails. A grid router joins them on poly, Metal1 and Metal2, and Magic 8.3 paints the result from a Tcl script, writes GDS and LEF and extracts it. Every rule value, the manufacturing grid included, is read from the kit's rule file (``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json``, whose ``grid`` entry gives the grid) when a build starts, so no rule value is written into the code. ``sulvo/rules.py`` translates a rule manual name such as M1.b or M2.a into the file's key (M1_b, Mn_a), and a missing or non-numeric rule stops the build.

Row template
------------

The row numbers are the kit's and are written once in ``tech/template.toml``. ``tests/test_template.py`` measures each of them in the kit's GDS, LEF and SPICE netlist and names every kit cell that differs, with its value.

============  ==============================================================================
item          value
============  ==============================================================================
height        3.78 um, nine Metal1 tracks of 0.42 um
site          CoreSite, 0.48 um, cell width a whole number of sites
rails         Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD)
ties          tap Activ 0.30 um high under each rail, full width, one cut per site from x = 0.24 um
NWell         1.75 um to 4.17 um, 0.24 um past each side
pSD           over the VSS tie (-0.18 um to 0.18 um) and over the PMOS row (1.76 um to 3.60 um)
tracks        0.48 um in x and 0.42 um in y from the cell origin, pin rows j = 2 to 7
devices       sg13_lv_nmos and sg13_lv_pmos, L = 0.13 um
============  ==============================================================================

The two diffusion bands follow from the template and the rules (``sulvo/template.py``). The NMOS band starts above the VSS tie, far enough for pSD.j, Act.b and a gate end cap (Gat.c plus Gat.d), and ends NW.d below the NWell and pSD.j below the PMOS pSD. The PMOS band starts NW.c inside the NWell and ends below the VDD tie and rail by the same kinds of rule. NMOS fingers sit at the top of their band and PMOS fingers at the bottom, so the two rows face each other across the gate band. With the rule file installed here, ``Template(Rules()).nmos_band()`` gives 0.48 um to 1.44 um and ``pmos_band()`` gives 2.06 um to 3.30 um, so the widest fingers are 0.96 um and 1.24 um.

Reading the netlist
-------------------

A cell is a subcircuit in ``cells/NAME.spice`` written in the kit's own form (``XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n``), and ``cells/library.toml`` gives its inputs, outputs and the Liberty function of each output. ``sulvo/netlist.py`` flattens any hierarchy, keeping the instance path as a hint, and checks what the later steps rely on. The subcircuit's ports must be in the library's order.

=========  ==============  =====================
position   ports           Magic port class, use
=========  ==============  =====================
first      the inputs      input, signal
then       the outputs     output, signal
then       VDD             inout, power
last       VSS             inout, ground
=========  ==============  =====================

Values are read as the kit writes them (``640.00n``, ``1.000u``, ``2.176e-13``): a number with at most one scale suffix, so ``w=960.00x`` is refused and a bare ``w=960`` means 960 m. Every device must also fold into its diffusion band in at most 16 fingers (``max_fingers`` in the template, the most that any device of the kit's library has, in sg13g2_inv_16), which stops such a width at once. Any problem stops that cell with the file and line in the message. Examples are an unknown model, a finger narrower than Act.a, a length below Gat.a, a bulk that is not on its rail, a device whose drain and source are one net, a port on no device and a gate that no port or device drives.

Channel-connected groups
------------------------

``sulvo/groups.py`` joins devices that share a channel net other than the rails and the cell's inputs. The inputs are driven from outside the cell, so two pass devices that meet only at an input stay apart. A group is a static CMOS stack when its NMOS devices never touch VDD, its PMOS devices never touch VSS, both halves have the same gate nets, and they share exactly one net (the output), which reaches VSS through NMOS and VDD through PMOS. In any other group, each inverter (an NMOS to VSS and a PMOS to VDD on one gate net and one drain net) is taken out as a stack of its own, and its output then parts the rest of the group as an input does. The input inverters of XX2_1 are an example, and without this rule they and both halves of the module would be one group of fourteen devices, placed with three split columns. Each NMOS and PMOS that is left on the same two channel nets, neither a rail, is taken out as a transmission gate, and what is left is split again into stacks and pass groups. Two transmission gates that make a 2:1 multiplexer are then put back together as one pass group. They must meet at a net that is neither a cell input nor the output of a stack, and the NMOS gate net of each must be the PMOS gate net of the other (n S_N with p S, and n S with p S_N). A third gate on the same net stays alone.

==========  ==================================  ===========================================
cell        group                               devices
==========  ==================================  ===========================================
MAJ3_1      stack                               the mirror majority
MAJ3_1      stack                               the output inverter
XX2_1       stack                               each of the two input inverters
XX2_1       pass                                the XOR node: PMOS pass pair, series NMOS pair, feedback NMOS
XX2_1       pass                                the XNOR node: NMOS pass pair, series PMOS pair, feedback PMOS
XX2_1       stack                               each of the two output inverters
MUX2T_1     pass                                the two transmission gates into M_N, a 2:1 multiplexer
MUX2T_1     stack                               the select inverter, each data inverter and the output inverter
==========  ==================================  ===========================================

Placement
---------

Each device is cut into fingers of equal width on the grid, as many as its ``ng`` or as the band needs, and the drain and source swap from one finger to the next. ``sulvo/placement.py`` then builds one graph per row in networkx, with nets as nodes and fingers as edges, and walks the two graphs together, taking a step only where the NMOS and PMOS fingers have the same gate. A walk that uses every finger is a dual Euler trail, and the gate order is the same in both rows. The search tries the odd-degree nets first as starting points, keeps up to 64 trails, and allows diffusion breaks only when no trail without them exists.

A transmission gate or a pass group is placed row by row. Each row gets its own Euler trails with the fewest breaks, and the PMOS trail, forwards or reversed, is slid along the NMOS trail to the offset that gives the fewest columns, then the fewest columns whose two gates differ, then the most columns whose two diffusions carry one net. Where one row has more devices than the other, the extra columns hold one device and leave the other row empty. The XOR half of XX2_1, for example, becomes three columns with the PMOS pass pair over the series NMOS pair, on the same gate nets A_N and B_N, and the feedback NMOS alone in the third. A transmission gate placed alone is one column whose NMOS and PMOS have different gates, a split column. A multiplexer pair is aligned the other way. Its PMOS row runs opposite to its NMOS row, so that each column has one gate net in both rows, and the two data nets cross in the diffusion instead. MUX2T_1's pair becomes ``[A0_N|A1_N] <S_N> [M_N|M_N] <S> [A1_N|A0_N]``, with NMOS over PMOS in each diffusion, whole poly stripes on S_N and S, and M_N shared in both rows. A split column costs two contact pads in the band between the rows and pushes its neighbours out (section Floorplan), while the crossing costs one Metal2 jog, so the pair is the narrower and easier layout to route. Two neighbouring groups share a diffusion when each row carries the same net on both sides, or has no device on one of them.

The candidates for the whole cell are every order of the groups combined with every trail of each group, forwards and reversed, as long as the orders times the trail choices come to at most 5,000 (``ENUMERATION_LIMIT``). Where two neighbours end and start on the same pair of nets, their diffusion is shared, and otherwise a break is put in. The candidates are ranked by breaks, then by the total column span of the nets, then by a seeded random number, and the first 24 distinct ones are kept. The fixed seed makes every build of a netlist give the same list. A cell with more combinations than that is ordered by a local search instead (section Scaling).

Floorplan
---------

``sulvo/floorplan.py`` turns a column order into positions in nanometres. A diffusion that carries a rail, a port or a net used elsewhere gets a contact, and the gates on either side keep Cnt.f from it. Between two series gates without a contact, the poly keeps Gat.b and leaves room for a poly contact pad, and a break keeps Act.b. Each finger's Activ is drawn from its band's inner edge, and a wider device stops Gat.d short of a narrower neighbour's poly. A split column has its poly cut between the rows, and each half gets its own contact. The band between the rows is 0.62 um (1.44 um to 2.06 um), which cannot hold two poly pads one above the other with Gat.b between them. The NMOS contact is therefore placed to the left of the column and the PMOS contact to the right, each at Cnt.e from its own row's Activ, so the NMOS cut is lower in the band than the PMOS cut. A pad's centre lies half a gate length, Gat.b and half a pad (Cnt.a plus two Cnt.d) from the column, 0.395 um here, and a strap of poly Gat.a high joins it to its own half along the bottom of the NMOS pad and the top of the PMOS pad. The other half's poly then stays Gat.b away, and each half keeps its Gat.c end cap. The neighbouring gates must keep Gat.b from the pads and still have room for a pad of their own on their column, so a split column pushes the next gate out to 1.5 pads + 2 Gat.b + L/2 from its own centre, rounded up to two grid steps (0.88 um against 0.51 um across a contacted diffusion), and the diffusion between moves by half as much. Without the room for its own pad, a whole gate between a contacted diffusion and a split column can be left with no legal place for a contact, and no route for its net at any spread. Two split columns side by side keep Gat.b between the pads that face each other. A contacted diffusion beside a split column must also keep its contact's Metal1 M1.b from the pad on its side, the NMOS pad for a diffusion on the left and the PMOS pad for one on the right. A wide device lets its cut move away from the pad, but a narrow one leaves it no room. A 0.32 um NMOS has its only cut position 130 nm below the pad's Metal1, so the pad must also sit 125 nm clear of the contact sideways, and the split column then moves out until it does. Without this, such a diffusion had no legal contact at any spread. The scaling case PASS18, XX2_1 with XN0's drain on XNOR instead of XOR, failed all 24 attempts that way. A column with one device only has a stripe over its own row, and its row neighbours end their Activ at their contacts.

The cell is the placement plus half of Act.b on each side (or half of Gat.b beyond a contact pad that reaches further), rounded up to whole sites, and the placement can be shifted inside the spare width (left, centred, or with the first output's diffusion on a Metal2 track).

Routing
-------

``sulvo/routing.py`` routes on a grid whose columns are the placement's columns and whose rows lie on a quarter of the Metal1 pitch from the middle of the gate band. Rows are added for the rails, the ends of each contact's cut range, and two poly channels just clear of the ties. Every node, edge, poly contact and Via1 is a resource with its real shapes, and a resource whose shapes would break a rule to Activ or to the cell's sides is dropped. Shapes within spacing of a rail or a gate stripe may only be used by that net. A split column's poly, contacts and their Metal1 landings are drawn with the floorplan, and the grid gets a column and a row through each landing, where the gate's net joins its wiring. Two resources conflict when their shapes on one layer come closer than that layer's spacing rule, and Metal1 keeps M1.e from the rails.

Each net is grown as a tree by A* searches from the tree to the nearest remaining terminal: diffusion contacts, gate stripes, the rail, and a set of pin candidates. Metal1 is the cheapest layer, poly costs twice as much a nanometre and Metal2 twenty times, and a Via1 costs as much as 4 um of Metal1, so the router turns to Metal2 only where the lower layers are blocked or much longer. Conflicts are settled by negotiated congestion. The cost of a resource grows with the number of other nets near it and with a history term that rises every round in which it is still shared. When the conflicts stop shrinking the router starts again from a shuffled net order, three times at most, and a clean result is polished by rerouting each net alone where that is cheaper. Nets with more terminal groups go first, and nets with as many in name order, so two netlists that differ only in their net names can route differently. CMPR42_1's planted fault, written first as X1 and CIN exchanged at the gates of their input inverters, was placed exactly as the cell but routed in none of its attempts where the cell routed in one. An order taken from the floorplan instead made the two route alike, but it left CMPR42_1 unrouted and made XX2_1 17 sites wide where it is 14, so the name order stays. This is the listed miss ``miss:route_names``, with a strict xfail test in ``tests/test_scaling.py``, and the fault is written as an exchange of the two inverters' outputs, which builds. If a conflict remains, the build gives up to two of the gates nearest to it extra room for a wire and routes the placement again. There are at most four of these targeted rounds. After them, or at once when a failure gives no place to spread near, every gate is spread, in up to five rounds (``EVERY_GATE``) that are each wider or cheaper in Metal2 than the one before.

=====  ===================  =========================================
round  spread of each gate  Metal2 and Via1 cost
=====  ===================  =========================================
1      one step             as above
2      one step             Metal2 5 times Metal1, Via1 as 1 um of it
3      two steps            as above
4      two steps            Metal2 5 times Metal1, Via1 as 1 um of it
5      three steps          as above
=====  ===================  =========================================

The search and the bookkeeping around it are compiled code, in ``sulvo/_maze.c``, which pip builds from the project's source with ``-O2 -ffp-contract=off`` and no ``-march``. ``Maze`` holds the grid as flat integer lists (each real node's neighbours and edges, each virtual node's links) and runs one A* search from the net's tree and its first terminal group to the cheapest terminal of the others, inside the window of columns. The heap is ordered by the estimate and then by the order of the pushes, as Python's heapq orders its tuples, and every sum is rounded as Python rounds it, so the compiled search finds the same path as the Python search it replaced, ties included. That search is kept in ``tests/reference_search.py``, and ``tests/test_maze.py`` holds the two to the same result on small grids and over every search of one MAJ3_1 negotiation. ``Conflicts`` finds the resources that a resource's shapes come too close to, the first time they are asked for, from the shapes sorted by layer, band of height and left edge. ``fill_costs`` writes a net's cost of every resource in one pass, and ``near`` answers the grid's and the artwork's questions of which fixed shapes or other nets' wires are within a space of a rectangle. The Magic scripts of the three library cells and the eight scaling cases of that time came out byte for byte the same with the compiled search as without it.

A negotiation start ends when 12 rounds (``STALL``) have passed without fewer conflicts than its best, or after 100 rounds. We also tried two further rules on every library cell and scaling case. The first gave up a start whose fewest conflicts after 20 rounds were still more than a fifth of its first round's. Set from the conflict counts of every start of those builds, it lost no start that routed there, and saved about 16 % of the rounds. In the builds themselves it made MUX2T_1 12 sites wide instead of 11 and SCALE28 21 instead of 20. A net's window stays grown from one start to the next, so a start that ends sooner changes the starts after it. The second gave every gate that four or more nets cross (nets with a contact or stripe on both sides of it) room for a wire before the first round. It made SCALE28 22 sites and PASS26 24, and with targeted rounds instead of the every-gate start in large cells it made PASS58 66 sites instead of 55. Both rules are therefore left out. The figures come from one build of each case with ``sulvo build --jobs 2`` on two cores, at commit c4132bb with each rule added as a switch (since removed), four such builds running side by side on the machine's other cores.

==========  ============  ===============  ==============  ======================================
case        neither rule  round count      gates crossed   crossings, then targeted rounds in the
                          rule             by four nets    three cells of more than 16 gates
==========  ============  ===============  ==============  ======================================
MUX2T_1     11 sites      12 sites         11 sites        not run
SCALE28     20            21               22              not run
PASS26      21            21               24              not run
SCALE42     34 (10 s)     34               34              32 (45 s)
SCALE56     44 (8 s)      44               44              44 (57 s)
PASS58      55 (96 s)     55               55              66 (178 s)
==========  ============  ===============  ==============  ======================================

MAJ3_1, XX2_1, SCALE14, PASS18, PASS20 and PASS20S had the same width under both rules and with neither. The round count rule was off in the last column, and thresholds of three and five crossings there gave PASS58 66 sites as well.

A step is the extra room that makes a gate's column a Metal1 track beside two contacts. The cheaper Metal2 lets the negotiation use it for the crossings of a pass-dense cell before it stalls on Metal1, and it is kept out of the earlier rounds so that a cell which routes there keeps its Metal2 free for the block router. A failure in the last round fails the attempt, so a placement is routed at most ten times.

Pins
----

A signal pin is a Metal1 rectangle that holds the tech LEF's Via1 landing (0.29 um by 0.21 um) on two track points, x = 0.48 k and y = 0.42 j with j from 2 to 7, with Metal1 spacing clear around it. Each candidate carries its Metal2 access columns. These are the track's Metal2 wire from the pin to one edge of the cell and the Via1's Metal2 over the pin, on every track column whose landing fits inside the pin. Every pin rectangle is offered twice, once kept free up to the top edge and once down to the bottom edge, and the router picks one, so in-cell Metal2 can cross a pin's column on its other side. While a pin candidate is in use, Metal2 of any other net near its columns counts as a conflict, and after drawing the build refuses a layout whose other nets' Metal2 comes within M2.b of them. This keeps a way in for the block router, which drops a Via1 onto the pin from its own Metal2 track. The net's own Metal2 counts as a conflict there too, except in the every-gate rounds with cheaper Metal2, where a multiplexer's crossing data nets may need their own columns. The pin's LEF port holds all Metal1 of its net, with the landing rectangle first, and all Metal2 of its net, which the build moves from Magic's OBS into the port after Magic has written the LEF. None of the net's own metal is then left as obstruction, and the block router may meet the net on its Metal2 in the column. Magic writes one LEF PORT for each label and OpenROAD takes each PORT as a pin of its own, so the build merges them into one PORT a pin. ``tests/test_pin_access.py`` places a row of every committed cell in OpenROAD and requires an access point on every pin.

In-cell Metal2 and Via1 keep half their spacing rule (M2.b, V1.b), rounded up to the manufacturing grid, from every cell edge, top and bottom included. Rows are placed mirrored against each other and cells are placed side by side, so this keeps both kinds of neighbour clean. Metal1 keeps half of M1.b from the sides only, because along the top and bottom it meets the rails, which the neighbour shares. A finished cell's Metal2 also stays M2.b away from a landing as tall as the rail on each rail's centre line, so no lower than 0.43 um above the VSS rail's centre and no higher than 0.43 um below the VDD rail's. A block's power grid drops a via stack onto the rails wherever a stripe crosses a row (on ihp-sg13g2, ORFS's TopMetal1 stripes every 75.6 um), and the stack's Metal2 lies there over the cell. The first routed multiplier with CMPR42_1 failed M2.b twice at such stacks, on a Metal2 wire of CMPR42_1 0.29 um above its VSS rail. The rule is a check on the finished artwork, not a limit of the routing grid: an attempt whose Metal2 enters the band is routed again with more room near that Metal2, like one with conflicts left. Taken out of the grid instead, the band changed how the negotiation went for every cell, and XX2_1 came out at 20 sites where it is 14, though its Metal2 never enters the band. The test case EDGE_1 (``tests/cases/edge``) is built by ``tests/edge_case.py`` with the poly and Metal1 of its routing grid cut between its two gates, Metal2 across the cut kept only on the topmost and bottommost rows, and every pin's access column kept free over the whole cell height, so that its inputs cross on Metal2 as close to both rails as the keep allows. ``make cases`` builds it and runs the drawn checks of ``signoff/cases.toml`` on it, abutment included.

Artwork and the Magic script
----------------------------

``sulvo/artwork.py`` collects every shape by layer and net: the fingers' Activ, the gate stripes, the rails, the ties with their cuts, NWell, pSD and the routed resources. Each diffusion contact is grown along its column as far as other nets allow, to the height at which Magic's own cut pitch leaves M1.c1 at both ends. The router keeps Via1 of different nets apart but may drop two of one net on neighbouring grid points. Two such vias closer than V1.b are joined into one via area, covered on Metal1 and Metal2 from one landing to the other, where that cover keeps its spacing to other nets. Gaps, notches and narrow necks within one net are then filled, and shapes below their minimum area (Gat.e, M1.d, M2.d) are lengthened.

``sulvo/magic.py`` writes this as a Tcl script of ``box`` and ``paint`` commands. Ties are painted as psd with psc and nsd with nsc, one cut at a time on the site grid, and pSD is given by the ``MASKHINTS_PSD`` property rather than grown by Magic around the diffusion. Each port is labelled on Metal1 with ``port make``, ``port class`` and ``port use`` in the library's order, and ``FIXED_BBOX``, ``LEFclass CORE``, ``LEFsite CoreSite`` and ``LEFsymmetry "X Y"`` are set. The script then runs Magic's DRC over the cell and prints ``SULVO DRC`` with the count, and it saves the cell, writes GDS and ``lef write -pinonly``, and extracts with ``ext2spice``. It is run as ``magic -dnull -noconsole -rcfile`` with the kit's magicrc and a 300 s time-out. The log is kept, and an error line in it or a missing count fails the attempt. Magic's DRC is a quick screen for the search, and sign-off judges the layout on its own.

The build
---------

``sulvo build NAME`` (``sulvo/build.py``) reads the cell, groups and places it, and tries the first eight placements with each of the three shifts, in batches of three. Each attempt routes, draws and paints in its own folder, in a worker process of its own, with at most ``--jobs`` workers running at once, and ``sulvo build`` prints a line for each attempt on stderr. A worker that raises an unexpected error, or ends without a result, fails its own attempt, and the line gives the error's type, message and source line or the way the worker ended. An attempt is clean when it has no error and Magic counts no DRC error. The narrowest clean attempt of the batches tried wins, and between clean attempts of the same width the earlier variant, in placement order and then in the order of the shifts (align, centre, left). Once a batch holds a clean attempt, the search goes on only to placements whose own width (the floorplan with no spread) is below the chosen attempt's, and to at most two more batches (``EXTRA_BATCHES``). An attempt in such a later batch stops before any round wider than its first, so it costs only the rounds at that width and wins only where its placement routes at the width it starts at. A placement that routes only after its gates are spread can so lose to a later one that routes at its own width. XX2_1 is an example: its first placement is 13 sites wide but routes only at 20, and its third routes at its own 14. The build keeps the width and position of the best clean attempt so far where every worker can read it, and each worker keeps there the width of the round it is in. A worker stops its attempt before a round that could no longer be chosen, one wider than that attempt, or as wide and later in the order, and the build looks at the workers' rounds every half second (``POLL``) and stops a worker whose round has become such a round since it started. The winner's files are copied into a temporary folder and moved into place only when all of them exist.

==============================  ========================================================  ===================
path under build/               contents                                                  written by
==============================  ========================================================  ===================
``cells/NAME/``                 NAME.tcl, .mag, .gds, .lef, .pex.spice (Magic's           ``sulvo build``
                                extraction), .magic.log and NAME.choice.txt
``lef/NAME.lef``                a copy of the cell's LEF                                  ``sulvo build``
``extracted/NAME.spice``        the sign-off extraction, which characterisation uses      ``signoff extract``
``lib/``                        Liberty, one file a corner                                ``sulvo characterise``
``characterise/CORNER/CELL/``   ngspice run folders                                       ``sulvo characterise``
``verilog/NAME.v``              the Verilog model                                         ``sulvo views``
==============================  ========================================================  ===================

A cell that fails loses every output, so nothing stale can pass for it. ``build/cells/NAME`` then holds only ``FAILED`` (the cell, the step and the message), and ``build/lef/NAME.lef``, ``build/extracted/NAME.spice``, ``build/verilog/NAME.v``, the cell's characterisation folders, its own Liberty tables in ``build/tables`` and each sign-off report in ``build/signoff`` that names the cell are removed. Each library in ``build/lib`` that held the cell is assembled again from the tables of its other cells, so one broken cell leaves the rest of the library in place. A bad entry in the library file fails the cell in the same way, at the read step. A build stopped by SIGTERM or Ctrl-C fails the same way too, with the message ``interrupted``. Each worker runs in a process group of its own, and the build kills the groups (the workers' Magic runs included) before it writes the record, so a stopped build ends at once and leaves nothing running. A worker also dies with the build when the build itself is killed, and a temporary folder whose process is gone (after a SIGKILL, say) is removed at the next build. A name that is not in the library file is refused before anything is written, and the message lists the cells there are. ``sulvo misses NAME...`` prints the record of each cell without a layout and exits 1 if there is one. The committed views in ``lef/``, ``lib/`` and ``verilog/`` are copied from build/ by ``make update-views``.

Pins that feed pass devices
---------------------------

A cell's Liberty is made with ideal sources on its inputs, and it stays true in a row only if the cell asks nothing of its drivers but the charge of its pins. A pin that feeds the source or drain of a pass device or transmission gate breaks this. Its driver then carries the cell's internal current, and on XX2_1 as first built, a kit sg13g2_buf_1 on B made the arc from A twice as slow as its table, because the XNOR node had to fall through an NMOS pass device into B's driver while the feedback PMOS held it up. We therefore give every such pin an inverter of its own, so the pin sees only gates, and the inverter drives the pass devices as hard as the sizing needs. The logic is rewritten around the inversion. XOR and XNOR are unchanged when both inputs are inverted, so XX2_1's module runs on A_N and B_N, and MUX2T_1 passes A0_N or A1_N and ends in a single output inverter, where the paper's buffer had two. A pin that drives only gates (MAJ3_1, and S of MUX2T_1) needs nothing. CMPR42_1 has an inverter on each of its five inputs, and the cells still to come follow the same rule: FA_1 and CMPR42_2 get an inverter on each pin that feeds a pass device of their XOR-XNOR modules or multiplexers. The driven-input bench of ``make check`` (Characterisation, section Driven inputs) checks every library cell against its tables with kit buffers on its pins and kit gates on its outputs.

Characterisation
----------------

``sulvo characterise`` simulates the sign-off extraction of each cell in ngspice at the corners that sign-off uses and writes Liberty, and ``sulvo views`` writes the Verilog models with path delays from the typical Liberty. Both are described in Characterisation (``doc/characterisation.rst``).

Scaling
-------

The release needs cells of 26 to 60 devices (FA_1, CMPR42_1, CMPR42_2). Nearly all of a build's time is spent negotiating routes, and most of that in negotiations that fail and lead to a wider gate spread. We keep the router's model (real shapes as resources, conflicts by spacing rule, negotiated congestion) and made four changes, whose result was measured on MAJ3_1 and on the scaling cases in ``tests/cases/scaling`` (static cells of 14, 28, 42 and 56 devices). ``make bench`` times them (Run-time budget, section Cell build).

Cheaper rounds. The cost of every resource for a net is computed at once before the net's search, the occupancy of a route is added and removed as whole arrays, and the conflicts of a shape are found from the shapes sorted by layer and position. The search runs over integer node ids in compiled code (section Routing). These keep every tie in the same order as before.

Windows. Each net is searched inside a window of grid columns that spans its diffusion contacts and gate stripes, widened by three columns on each side (``WINDOW``), over the full cell height. A net still in conflict after two rounds gets a window twice as wide, and then the whole cell, and it keeps the wider window for the rest of the attempt. If nothing joins inside the window (every pin candidate outside it, say), the window grows at once. A net that is routable at all is therefore never lost to its window. The polish pass searches over the whole cell.

A batch that can stop early. The three offsets of a placement are one batch, tried with ``align`` first. An attempt that is clean at its placement's own width (no spread that added a site) cannot be beaten by a later variant, because the choice is the narrowest clean attempt and then the earliest variant. Once every earlier variant has ended, the batch stops and its other workers are stopped. The choice no longer looks at Via1 count or wire length, so that it stays the same whatever order the workers finish in.

Group order. A cell whose group orders times trail choices are at most 5,000 is still enumerated. A larger one (the 42- and 56-device cases have 7 and 8 groups) is ordered by a local search. Each group's trails are cut down to one for each pair of end diffusions, and for a given group order a dynamic programme picks the trails with the fewest breaks. The search starts from greedy chains that append the group sharing most signal nets with the last one (rails do not count), keeps the four best, and moves single groups and reverses runs of groups while that lowers the score (breaks, then total net span), for 4,000 evaluations at most. No random numbers are drawn, and the result does not depend on Python's hash seed. The best orders are then offered again with one group's trail changed, so a cell still gets 24 distinct candidates. The best orders of a large cell often differ only in a group or two at their ends, and then meet the same congestion, so the candidates are taken in rank order but each must place at least three pairs of groups side by side that no better candidate does (``VARIETY``). The ones that do not are kept for later, in rank order, and the first candidate is always the best.

More changes came from the scaling cases. A placement gets four rounds of targeted spread, and then the rounds in which every gate is spread (section Routing). In a cell of more than eight gates every targeted round has two starts of the negotiation instead of four, because its rounds are expensive, and so has every round of a cell of more than 16 gates, while a smaller cell and the every-gate rounds of a cell of up to 16 gates keep four. CMPR42_1 routes in the second start of its last round and its planted fault in the first, and with two starts instead of four in their every-gate rounds they built as before in 3.1 and 4.5 minutes instead of about 4.5 and 6.3 (``sulvo build --jobs 2`` on two CPUs at 0af8190 with the change, other runs on other CPUs), SCALE42 and SCALE56 came out as wide as before, and PASS58 at 67 sites, where the run-time budget at 49237a3 built it at 78 and the one at f58f97d at 55. Why PASS58 has grown since f58f97d was not looked into. A cell of more than 16 gates (``LARGE_GATES``) skips the targeted rounds and starts with every gate spread. Two gates a round cannot reach the congestion of such a cell in four rounds, and the 42- and 56-device cases never routed in them. The spread prefers gates whose extra room still fits in the cell's present width, so a site is added only when no such gate is near the conflicts. A Metal1 or Metal2 piece that the artwork cannot bring to its minimum area is treated like a routing conflict at that place, so the nearest gates get room and the cell is routed again, and the artwork may also grow such a piece a little across as well as along. A pin's access column is kept free on one side only (section Pins), and two Via1 of one net that the router drops too close together are joined (section Artwork and the Magic script).

Every scaling case builds clean. The build times and widths are in Run-time budget (section Cell build), and the targets they still miss are listed in ``signoff/pending``.

Pass-dense cells. The compressors are made mostly of pass devices and transmission gates, and such cells did not route at first. The project's pass-dense cases are a 4:1 transmission-gate multiplexer (PASS20), three 2:1 multiplexers on one select (PASS20S), a transmission-gate full adder (PASS26) and a 58-device 4-2 compressor in XOR-MUX form with three XOR-XNOR modules (PASS58), each checked in ngspice over every input vector by ``tests/test_scaling_cases.py``. PASS18, added later, is XX2_1 with one drain on the wrong node (section Floorplan). Four things stood in their way, and each has its change.

* Split columns. Every transmission gate was its own split column, whose two staggered pads fill the band between the rows and push the neighbours out. The gates of a 2:1 multiplexer are now one group whose rows cross in the diffusion instead (section Placement), so a multiplexer tree has whole gate columns only.
* No legal contact. A whole gate between a contacted diffusion and a split column could be left with no place for a poly contact, so its net could not be routed at any spread. A split column now keeps room for a pad on its neighbours' columns (section Floorplan).
* No wider attempt. The round with every gate spread was the last, so an attempt that failed there never tried wider or with more Metal2. The every-gate rounds now go on to two and three steps of spread and to cheaper Metal2 (section Routing).
* Pins of crossing nets. Where the nets that cross in a multiplexer are the cell's inputs, their Metal2 crossing lies in their own pins' access columns. In the rounds with cheaper Metal2 a net's own Metal2 may cross its own pin's column, and the net's Metal2 is then part of the pin's LEF port (section Pins), so the block router meets the net there and finds no obstruction of it.

The candidates of a large cell also differ more than before (section Group order, ``VARIETY``), and a worker stops an attempt that can no longer be chosen (section The build).

The result is in Run-time budget (section Cell build), from ``make bench`` at bd4655a on a fresh clone. Every pass-dense case builds clean. ``signoff run signoff/scaling.toml --only drc,lvs,pex,lef,abutment``, which CI runs through ``make scaling``, passed on all nine scaling cases in the run at c4132bb, the commit that added PASS18. Each case builds within its time, XX2_1 in 30 s at its limit and PASS58 in 115 s, and each that built before the search was compiled is as wide as then, which misses every width target but MAJ3_1's. The bench at f58f97d, with the Python search, took 1204 s for PASS58, 112 s for XX2_1 and 225 s for PASS20S, where the bench at bd4655a took 115 s, 30 s and 41 s. PASS20 routes in the every-gate rounds, at 20 sites against 16 for its placement before any spread and 14 allowed. PASS26 and PASS58 route on their second placement, tried after the first had routed wider (section The build), which brought PASS58 from 66 sites to 55. Every placement of PASS58 is 43 to 45 sites before any spread and 54 to 56 with every gate spread one step, and in single routings of its second placement with half or a third of its gates spread (48 to 50 sites) hundreds of conflicts were left. The code before the pass-dense changes had no clean attempt of PASS20 in 900 s (Design review, section Pass-dense review).

We kept the router and did not take the other ways that were open. Placing a large cell as its modules, each routed in a window of its own and joined on Metal2, would need a second router for the joins, and in these cells the nets that join the modules (inputs that reach every module, selects that reach several multiplexers) are most of the wiring, so the join would be most of the problem, as with clusters below. A Metal2 plan of horizontal tracks with pins reached through a local keep-out would change every pin and the pin-access test with it, at a time when the block that the pins must serve is not built yet. Pads shared between split columns on one select lose most of their point once a multiplexer's gates are whole columns.

We did not split the cell into clusters routed apart and joined later. The cells in view are one row of stacks that share their inputs (a full adder's A, B and CI reach gates in every stack), so most of the nets a cluster would hold cross its boundary, and the join would be the whole routing problem again. The windows give the locality that clusters would, without a join step. We also left the track assignment in Python. A CP-SAT model of the real shapes and their spacing would be large, and the negotiation already finds clean routes, so what it needed was to find them sooner.
