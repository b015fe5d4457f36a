# XX2_1

XX2_1 gives the exclusive OR of A and B and its complement at the same time, X = A ^ B and XN = !(A ^ B). Its core is the XOR-XNOR module of "Ultra Low-Voltage Low-Power CMOS 4-2 and 5-2 Compressors for Fast Arithmetic Circuits" (Section II-B, Fig. 5(e)), which the paper recommends for low supply. The figure did not survive in our copy of the paper, so the module below is rebuilt from the text of that section. An inverter on each pin drives the module, so the pins see only gates, and two inverters at the kit's inv_1 sizes buffer the inner nodes, so each output is driven like any kit cell of drive 1.

| port | direction | function |
|---|---|---|
| A, B | input | |
| X | output | A^B |
| XN | output | !(A^B) |
| VDD, VSS | supply | |

## Topology

The input inverters make A_N and B_N, and the module runs on them. XOR and XNOR are unchanged when both inputs are inverted, so the inner nodes keep their functions. The XOR node is driven high by a PMOS pass pair, each device gated by one inverted input and passing the other, and pulled low by an NMOS pair in series when A_N and B_N are both high. The XNOR node is its dual, with an NMOS pass pair and a PMOS pair in series. The pass pairs alone leave a weak level when the inputs are equal (the XNOR node at VDD - Vtn, the XOR node at |Vtp|). The series pairs drive the other node to a full rail for those two vectors, and the feedback pair then restores the weak node from that one. The feedback PMOS XP4 has its gate on the XOR node and pulls the XNOR node to VDD, and the feedback NMOS XN4 has its gate on the XNOR node and pulls the XOR node to VSS. X is the inverted XNOR node and XN the inverted XOR node.

The module's inputs are the sources of its pass devices. When they were the cell's pins, the cell's driver had to sink or source the pass current, and a kit buffer on B made the arc from A twice as slow as its table (section Driven inputs). The input inverters take that current now, inside the cell, where the characterisation sees it. Architecture, section Pins that feed pass devices, gives the rule.

The feedback pair and the pass pairs are a ratioed contest. On a step from 00 or 11 to 01 or 10 the feedback device that holds a node is still fully on when the pass devices start to drive that node the other way, and a pass device, in series with the input inverter that feeds it, must overpower it before the loop lets go.

| device | type | drain | gate | source | W (um) |
|---|---|---|---|---|---|
| XN7 | nmos | A_N | A | VSS | 0.96 |
| XP7 | pmos | A_N | A | VDD | 1.24 |
| XN8 | nmos | B_N | B | VSS | 0.96 |
| XP8 | pmos | B_N | B | VDD | 1.24 |
| XP0 | pmos | XOR | A_N | B_N | 0.84 |
| XP1 | pmos | XOR | B_N | A_N | 0.84 |
| XN0 | nmos | XOR | A_N | PD_AB | 0.96 |
| XN1 | nmos | PD_AB | B_N | VSS | 0.96 |
| XN2 | nmos | XNOR | A_N | B_N | 0.64 |
| XN3 | nmos | XNOR | B_N | A_N | 0.64 |
| XP2 | pmos | PU_AB | A_N | VDD | 1.24 |
| XP3 | pmos | XNOR | B_N | PU_AB | 1.24 |
| XP4 | pmos | XNOR | XOR | VDD | 0.42 |
| XN4 | nmos | XOR | XNOR | VSS | 0.32 |
| XN5 | nmos | X | XNOR | VSS | 0.74 |
| XP5 | pmos | X | XNOR | VDD | 1.12 |
| XN6 | nmos | XN | XOR | VSS | 0.74 |
| XP6 | pmos | XN | XOR | VDD | 1.12 |

Every device is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger, and the body of each is on its own rail. The input inverters and the series pairs are at the widest single finger the template takes (0.96 um NMOS, 1.24 um PMOS).

## Sizing

The output inverters are fixed. The pass and series pairs keep the widths of the module's own sizing before the input inverters were added (its table is in the history of this file, at commit 9381ca6), and the input inverters and the feedback pair were sized again. The bench (benches/lowvdd_XX2_1.spice, run by benches/lowvdd.py) drives A and B with ideal 0.1 ns ramps and loads X and XN with 5 fF each. It applies 13 vectors, 100 ns each, in an order that contains every one of the 12 ordered pairs of distinct input vectors. X, XN and the inner nodes XOR, XNOR, A_N and B_N are sampled 0.5 ns before each next vector, and each must lie within 10 % of its expected rail. Judging the inner nodes matters here, because a weak level that the feedback pair failed to restore can still switch the output inverter. Models come from the kit's cornerMOSlv.lib (sections mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) at -40 C and 125 C.

For each corner and temperature the supply steps down from 1.32 V by 50 mV to the first failure, then by 10 mV from the last pass, and the minimum is the lowest supply at which that step and every step above it passed. With `--supplies` the bench runs the listed supplies at every corner and temperature instead, and exits with 1 if any run fails. Each run is one ngspice process with one thread, at most three at once, in its own folder under build/benches/lowvdd/XX2_1/. A run that ngspice stops with "Timestep too small" is repeated once with `.option reltol=1e-4`, and a run that stops again counts as a failed supply, because the bench cannot show that the cell works there (the rows below never met one; CMPR42_1.md names where its search did). The commands were run from the repository root with `taskset -c 0-3 .venv/bin/python` in front, and a role that a command does not name keeps its committed width. The roles are input_n (XN7, XN8), input_p (XP7, XP8), pass_p (XP0, XP1), pass_n (XN2, XN3), series_n (XN0, XN1), series_p (XP2, XP3), feedback_p (XP4) and feedback_n (XN4).

The speed of each sizing was taken from the same sized netlists with `benches/driven.py --times --extracted build/benches/lowvdd/XX2_1/FOLDER XX2_1`, which drives the schematic with kit buffers and loads it with kit gates as the driven-input bench does, and prints the slowest delay of each output edge. The last column gives the slowest of the four edges at typ_1p20V_27C and slow_1p08V_125C.

| # | input N / P | feedback P / N (um) | tt | ss | ff | sf | fs | highest minimum | slowest edge, typ / slow (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.74 / 1.12 | 0.84 / 0.64 (first cut) | 0.44 / 0.28 V | 0.51 / 0.36 V | 0.37 / 0.23 V | 0.46 / 0.32 V | 0.45 / 0.27 V | 0.51 V, ss -40 C | 303 / 463 |
| 2 | 0.55 / 0.84 | 0.84 / 0.64 | 0.45 / 0.29 V | 0.52 / 0.37 V | 0.38 / 0.23 V | 0.47 / 0.33 V | 0.46 / 0.29 V | 0.52 V, ss -40 C | 441 / 659 |
| 3 | 0.96 / 1.24 | 0.84 / 0.64 | 0.43 / 0.27 V | 0.50 / 0.35 V | 0.36 / 0.22 V | 0.46 / 0.31 V | 0.45 / 0.27 V | 0.50 V, ss -40 C | 270 / 414 |
| 4 | 0.96 / 1.24 | 0.64 / 0.42 | 0.43 / 0.26 V | 0.51 / 0.35 V | 0.36 / 0.21 V | 0.46 / 0.30 V | 0.45 / 0.26 V | 0.51 V, ss -40 C | 223 / 342 |
| 5 | 0.96 / 1.24 | 0.42 / 0.32 (chosen) | 0.44 / 0.26 V | 0.51 / 0.35 V | 0.36 / 0.21 V | 0.46 / 0.30 V | 0.45 / 0.26 V | 0.51 V, ss -40 C | 202 / 312 |
| 6 | 0.96 / 1.24 | 0.30 / 0.30 | 0.44 / 0.26 V | 0.52 / 0.35 V | 0.37 / 0.21 V | 0.46 / 0.30 V | 0.46 / 0.26 V | 0.52 V, ss -40 C | 196 / 314 |

The rows of the table are these searches, in order, on the committed netlist. The sized netlist of each is in the folder named after its widths (or `netlist` for the committed widths), which the `--times` command above reads.

```
benches/lowvdd.py --cell XX2_1 --width input_n=0.74 --width input_p=1.12 --width feedback_p=0.84 --width feedback_n=0.64
benches/lowvdd.py --cell XX2_1 --width input_n=0.55 --width input_p=0.84 --width feedback_p=0.84 --width feedback_n=0.64
benches/lowvdd.py --cell XX2_1 --width feedback_p=0.84 --width feedback_n=0.64
benches/lowvdd.py --cell XX2_1 --width feedback_p=0.64 --width feedback_n=0.42
benches/lowvdd.py --cell XX2_1
benches/lowvdd.py --cell XX2_1 --width feedback_p=0.3 --width feedback_n=0.3
```

Each cell of the table gives the lowest functional supply at -40 C and at 125 C. Row 1 kept the feedback pair of the module's own sizing and put inv_1 inverters in front of it. Its ngspice run at sf, -40 C and 970 mV stopped on a time step and passed when repeated with the tighter tolerance, and so did row 2's at ff, 125 C and 1270 mV. The slow corner at -40 C is the worst in every row. The step that fails there is mostly 00 to 01 or 01 to 00, the steps on which a pass device in series with an input inverter must win the contest or a series pair must restore a node, where before the input inverters it was only the restoring steps.

Wider input inverters help both the minimum and the speed, because they drive the contest. Rows 1 to 3 give 0.51, 0.52 and 0.50 V, and the slowest edge falls from 441 ps to 270 ps at the typical corner as the inverters grow from 0.55 / 0.84 to the widest single finger. Row 3 has the lowest minimum of all, but its feedback pair, still at 0.84 / 0.64 um, makes the edges that must overpower it about half as slow again as the others (XN falling, 270 ps, against 176 ps for X falling). A narrower feedback pair shortens the contest. At 0.42 / 0.32 um (row 5) the four edges lie between 185 and 202 ps at the typical corner, and the slowest is 25 % faster than in row 3, for 10 mV more minimum supply. Narrower still (row 6) gains nothing at the slow corner and costs another 10 mV, because the weaker pair restores the weak levels more slowly at low supply. We chose row 5.

Lowest functional supply of the chosen sizing, from `benches/lowvdd.py --cell XX2_1` (row 5, 234 runs):

| corner | -40 C | 125 C |
|---|---|---|
| tt | 0.44 V | 0.26 V |
| ss | 0.51 V | 0.35 V |
| ff | 0.36 V | 0.21 V |
| sf | 0.46 V | 0.30 V |
| fs | 0.45 V | 0.26 V |

The highest of these minima is 0.51 V, at ss and -40 C, against 0.50 V for the cell before the input inverters.

### The feedback contest

The contest was checked at the CI supplies (1.08, 1.20 and 1.32 V) and at reduced supply, at all five corners and both temperatures, with narrower pass pairs to find the margin. Each row is `benches/lowvdd.py --cell XX2_1` with the widths named and the supplies given (50 runs each).

| widths named | supplies (V) | runs passing | failures |
|---|---|---|---|
| none (the chosen sizing) | 1.32 1.2 1.08 0.6 0.51 | 50 of 50 | |
| `--width pass_p=0.42 --width pass_n=0.32` | 1.32 1.2 1.08 0.6 0.51 | 50 of 50 | |
| `--width pass_p=0.3 --width pass_n=0.22` | 1.32 1.2 1.08 0.6 0.51 | 49 of 50 | X at 0.336 V for 00 to 01 at ss, -40 C, 0.51 V |
| `--width feedback_p=0.84 --width feedback_n=0.64 --width pass_p=0.42 --width pass_n=0.32` | 1.32 1.2 1.08 0.6 0.5 | 34 of 50 | X held at 0 V for 00 to 01 in 15 of the 30 runs at the CI supplies, and X at -0.030 V at ss, -40 C, 0.50 V |

A lost contest shows as X held at 0 V on the first step from 00 to 01, after which the loop stays latched. With the chosen feedback pair even pass pairs of 0.30 / 0.22 um win at every CI supply, so the chosen pass pairs have nearly three times the width they need, as they had before the input inverters. The old feedback pair of 0.84 / 0.64 um, now with an inverter in series with each pass device, lost to pass pairs of 0.42 / 0.32 um in half the runs at the CI supplies, which is the other reason for the narrower pair.

## Layout

`sulvo build XX2_1` finds six groups: the two input inverters and the two output inverters as stacks, and the XOR half (XP0, XP1, XN0, XN1, XN4) and the XNOR half (XN2, XN3, XP2, XP3, XP4) as pass groups. The input inverters drive A_N and B_N, so those nets part the halves as the pins A and B did before (Architecture, section Channel-connected groups). In a build with `sulvo build --jobs 2 XX2_1` at commit 840e484 the search tried nine variants of the first three placements. The first placement is 13 sites wide but routed only once its gates were spread to 20 sites. The second is 13 sites wide as well. It was tried in a later batch, where an attempt stops before any round wider than its first, so it was stopped at 14 sites and never routed. The third routed at its own width of 14 sites, which the search then chose (Architecture, section The build). From left to right its columns are the XN inverter (gate XOR), a diffusion break, the A inverter, the XOR half's gates B_N and A_N, the feedback NMOS XN4 and the feedback PMOS XP4 each alone in its row, the XNOR half's gates B_N and A_N, a break, the B inverter and the X inverter. The A inverter shares its VSS diffusion with the series NMOS pair and its A_N diffusion with the PMOS pass pair. The cell is 6.72 um wide (14 sites) and 3.78 um high, 25.402 um2, with 13 Via1, from `make all` at the commit that added the input inverters. The build at 840e484 wrote the same LEF, with 13 Via1 as well.

The kit has no XOR-XNOR cell. Its sg13g2_xor2_1 and sg13g2_xnor2_1 are 3.84 um wide each, so the pair takes 29.030 um2, and XX2_1 takes 0.875 of that. Before the input inverters XX2_1 was 5.76 um wide (twelve sites), 21.773 um2.

## Characterisation

The committed Liberty was written by `make lib` on the extraction of that build, and `signoff run signoff/sulvo.toml` passed logic, liberty, arcs and rebuilt on it at both CI corners. Every arc from A or B is non-unate and is split by `when` on the other input. At 0.174 ns input slew and 0.0234 pF load, the grid point of the Verilog path delays, the tables give these delays for the slower of the two `when` states:

| corner | A to X rise / fall (ps) | B to X rise / fall (ps) | A to XN rise / fall (ps) | B to XN rise / fall (ps) | X slew rise / fall (ps) | leakage, mean (pW) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 268 / 270 | 270 / 266 | 261 / 280 | 268 / 286 | 108 / 88 | 429 |
| slow_1p08V_125C | 389 / 403 | 394 / 400 | 398 / 406 | 404 / 418 | 167 / 144 | 2366 |

At the same point of the kit's typ_1p20V_25C Liberty, sg13g2_xor2_1 gives A to X in 266 / 209 ps and sg13g2_xnor2_1 gives A to Y in 246 / 228 ps. Pin capacitance is 4.0 fF on A and 3.8 fF on B at the typical corner, against 5.7 fF and 5.1 fF on the kit's xor2_1, and the internal energy of A to X is 13.2 fJ with X rising and 9.9 fJ with it falling. Before the input inverters the tables said 226 / 191 ps from A to X and the pins were 18.3 and 18.8 fF, but those figures held only with ideal sources on the pins.

## Driven inputs

On the driven-input bench (Characterisation, section Driven inputs) each pin is driven by a kit sg13g2_buf_1 and each output is loaded with one sg13g2_buf_1 and four sg13g2_inv_1. The table compares the cell before the input inverters (commit 9381ca6, its extraction and Liberty) with the cell now, with the worst arc's delay ratio (bench over Liberty) and its share of the limit (10 % or 5 ps), and the highest minimum supply of the sizing bench over the five process corners.

| | corner | area (um2) | worst arc | delay ratio | share of the limit | highest minimum supply, -40 C / 125 C |
|---|---|---|---|---|---|---|
| before | typ_1p20V_27C | 21.773 | A to XN fall when B | 2.076 | 10.76 | 0.50 V (ss) / 0.34 V (ss) |
| before | slow_1p08V_125C | 21.773 | A to XN fall when B | 2.033 | 10.33 | 0.50 V (ss) / 0.34 V (ss) |
| now | typ_1p20V_27C | 25.402 | B to X rise when !A | 1.033 | 0.33 | 0.51 V (ss) / 0.35 V (ss) |
| now | slow_1p08V_125C | 25.402 | B to X rise when !A | 1.033 | 0.33 | 0.51 V (ss) / 0.35 V (ss) |

Before, A to X rising with B low took 244.7 ps on the bench against 121.4 ps in the tables, because the XNOR node had to fall through XN2 into B's buffer while XP4 still held it up. The figures before come from `benches/driven.py XX2_1 MUX2T_1 MAJ3_1 --lib L --extracted E`, where L and E held the Liberty and the extractions of commit 9381ca6, and the figures now from `benches/driven.py` on the extractions and Liberty of a57863b (Characterisation, section Driven inputs). The arcs of the cell are within 4 % of their tables now, where the kit's sg13g2_xor2_1 is within 2 % on the same bench.

## Planted fault

The fault xx2_contact of `signoff/sulvo.toml` applies `tests/faults/xx2_contact.patch` to a copy of the project and rebuilds the cell there with `make layout CELLS=XX2_1`. The patch changes `sulvo/floorplan.py` so that the floorplan drops the contact of the NMOS diffusion of the XOR node. That diffusion lies between the gates of XN0 (series pair) and XN4 (the feedback NMOS) and holds both their drains. The floorplan gives each diffusion that needs a contact one contact column, and the router joins the net to it there, so this contact is the only place where the diffusion meets the Metal1 of XOR. The diffusion touches no other Activ, because the PMOS side of XOR is a separate diffusion in the other row. The patch stops the build if it finds more than one such contact, since the fault would then no longer be that one. With the input inverters the diffusion lies in the same place between the same two gates. In the sign-off run on the views of the commit that added them, lvs failed on the copy with 13 nets in the layout against 12 in the schematic, so the fault is caught.

## Not run

- The sizing on the extracted netlist, and the paper bench.
- The mismatch and statistical sections of cornerMOSlv.lib, and any temperature other than -40 C and 125 C.
- Supplies between the 50 mV steps above the bracket, and any resolution finer than 10 mV.
- Other widths of the pass and series pairs with the input inverters in place.
