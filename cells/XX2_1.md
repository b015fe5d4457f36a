# XX2_1

XX2_1 gives the exclusive OR of A and B and its complement at the same time, X = A ^ B and XN = !(A ^ B). It is the XOR-XNOR module of "Ultra Low-Voltage Low-Power CMOS 4-2 and 5-2 Compressors for Fast Arithmetic Circuits" (Section II-B, Fig. 5(e)), which the paper recommends for low supply. The figure did not survive in our copy of the paper, so the circuit below is rebuilt from the text of that section. Two inverters at the kit's inv_1 sizes buffer the inner nodes, so each output is driven like any kit cell of drive 1.

| port | direction | function |
|---|---|---|
| A, B | input | |
| X | output | A^B |
| XN | output | !(A^B) |
| VDD, VSS | supply | |

## Topology

The XOR node is driven high by a PMOS pass pair, each device gated by one input and passing the other, and pulled low by an NMOS pair in series when A and B are both high. The XNOR node is its dual, with an NMOS pass pair and a PMOS pair in series. The pass pairs alone leave a weak level when the inputs are equal (the XNOR node at VDD - Vtn for 11, the XOR node at |Vtp| for 00). The series pairs drive the other node to a full rail for those two vectors, and the feedback pair then restores the weak node from that one. The feedback PMOS XP4 has its gate on the XOR node and pulls the XNOR node to VDD, and the feedback NMOS XN4 has its gate on the XNOR node and pulls the XOR node to VSS. X is the inverted XNOR node and XN the inverted XOR node.

The feedback pair and the pass pairs are a ratioed contest. On a step from 00 or 11 to 01 or 10 the feedback device that holds a node is still fully on when the pass devices start to drive that node the other way, and one of the two pass devices must overpower it before the loop lets go.

| device | type | drain | gate | source | W (um) |
|---|---|---|---|---|---|
| XP0 | pmos | XOR | A | B | 0.84 |
| XP1 | pmos | XOR | B | A | 0.84 |
| XN0 | nmos | XOR | A | PD_AB | 0.96 |
| XN1 | nmos | PD_AB | B | VSS | 0.96 |
| XN2 | nmos | XNOR | A | B | 0.64 |
| XN3 | nmos | XNOR | B | A | 0.64 |
| XP2 | pmos | PU_AB | A | VDD | 1.24 |
| XP3 | pmos | XNOR | B | PU_AB | 1.24 |
| XP4 | pmos | XNOR | XOR | VDD | 0.84 |
| XN4 | nmos | XOR | XNOR | VSS | 0.64 |
| XN5 | nmos | X | XNOR | VSS | 0.74 |
| XP5 | pmos | X | XNOR | VDD | 1.12 |
| XN6 | nmos | XN | XOR | VSS | 0.74 |
| XP6 | pmos | XN | XOR | VDD | 1.12 |

Every device is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger, and the body of each is on its own rail. The series pairs are at the widest single finger the template takes (0.96 um NMOS, 1.24 um PMOS).

## Sizing

The output inverters are fixed, so the three inner pairs were sized. The bench (benches/lowvdd_XX2_1.spice, run by benches/lowvdd.py) drives A and B with ideal 0.1 ns ramps and loads X and XN with 5 fF each. It applies 13 vectors, 100 ns each, in an order that contains every one of the 12 ordered pairs of distinct input vectors. X, XN and the inner nodes XOR and XNOR (v(xdut.xor), v(xdut.xnor)) are sampled 0.5 ns before each next vector, and each must lie within 10 % of its expected rail. Judging the inner nodes matters here, because a weak level that the feedback pair failed to restore can still switch the output inverter. Models come from the kit's cornerMOSlv.lib (sections mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) at -40 C and 125 C.

The lowest supply is searched as for MAJ3_1. For each corner and temperature the supply steps down from 1.32 V by 50 mV to the first failure, then by 10 mV from the last pass, and the minimum is the lowest supply at which that step and every step above it passed. With `--supplies` the bench runs the listed supplies at every corner and temperature instead, and exits with 1 if any run fails. Each run is one ngspice process with one thread, at most three at once, in its own folder under build/benches/lowvdd/XX2_1/ with a .spiceinit that loads the PSP models by absolute path. The commands were run from the repository root with `taskset -c 4-7 .venv/bin/python` in front, against the committed netlist, and a role that a command does not name keeps its committed width. The roles are pass_p (XP0, XP1), pass_n (XN2, XN3), series_n (XN0, XN1), series_p (XP2, XP3), feedback_p (XP4) and feedback_n (XN4).

```
benches/lowvdd.py --cell XX2_1 --width series_n=0.64 --width series_p=0.84 --width feedback_p=0.3 --width feedback_n=0.3
benches/lowvdd.py --cell XX2_1 --width series_n=0.64 --width series_p=0.84 --width feedback_p=0.15 --width feedback_n=0.15
benches/lowvdd.py --cell XX2_1 --width series_n=0.64 --width series_p=0.84 --width feedback_p=0.84 --width feedback_n=0.64
benches/lowvdd.py --cell XX2_1 --width feedback_p=0.3 --width feedback_n=0.3
benches/lowvdd.py --cell XX2_1 --width series_n=0.96 --width series_p=1.24 --width feedback_p=0.64 --width feedback_n=0.42
benches/lowvdd.py --cell XX2_1
benches/lowvdd.py --cell XX2_1 --width series_n=0.96 --width series_p=1.24 --width feedback_p=1.24 --width feedback_n=0.96
benches/lowvdd.py --cell XX2_1 --width pass_p=1.24 --width pass_n=0.96 --width series_n=0.96 --width series_p=1.24 --width feedback_p=0.84 --width feedback_n=0.64
benches/lowvdd.py --cell XX2_1 --width pass_p=0.64 --width pass_n=0.42 --width series_n=0.96 --width series_p=1.24 --width feedback_p=1.24 --width feedback_n=0.96
```

The rows of the table below are these nine searches, in order. The first is the hand-written first cut. Each cell gives the lowest functional supply at -40 C and at 125 C. The last column is the sample that failed at the worst corner, ss and -40 C, 10 mV below its minimum, where a high sample needs 90 % and a low one at most 10 % of the supply.

| # | pass P / N | series N / P | feedback P / N (um) | tt | ss | ff | sf | fs | highest minimum | failing sample at ss, -40 C |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.84 / 0.64 | 0.64 / 0.84 | 0.30 / 0.30 (first cut) | 0.44 / 0.26 V | 0.52 / 0.36 V | 0.37 / 0.17 V | 0.46 / 0.30 V | 0.45 / 0.25 V | 0.52 V, ss -40 C | X at 0.221 V at 0.51 V, 01 to 11 |
| 2 | 0.84 / 0.64 | 0.64 / 0.84 | 0.15 / 0.15 | 0.45 / 0.27 V | 0.54 / 0.37 V | 0.36 / 0.17 V | 0.46 / 0.30 V | 0.47 / 0.27 V | 0.54 V, ss -40 C | X at 0.064 V at 0.53 V, 01 to 11 |
| 3 | 0.84 / 0.64 | 0.64 / 0.84 | 0.84 / 0.64 | 0.43 / 0.25 V | 0.51 / 0.35 V | 0.37 / 0.17 V | 0.46 / 0.29 V | 0.45 / 0.25 V | 0.51 V, ss -40 C | X at 0.104 V at 0.50 V, 01 to 11 |
| 4 | 0.84 / 0.64 | 0.96 / 1.24 | 0.30 / 0.30 | 0.44 / 0.25 V | 0.51 / 0.35 V | 0.36 / 0.17 V | 0.45 / 0.29 V | 0.45 / 0.24 V | 0.51 V, ss -40 C | XN at 0.392 V at 0.50 V, 01 to 00 |
| 5 | 0.84 / 0.64 | 0.96 / 1.24 | 0.64 / 0.42 | 0.43 / 0.24 V | 0.50 / 0.34 V | 0.36 / 0.18 V | 0.45 / 0.28 V | 0.45 / 0.24 V | 0.50 V, ss -40 C | XN at 0.112 V at 0.49 V, 01 to 00 |
| 6 | 0.84 / 0.64 | 0.96 / 1.24 | 0.84 / 0.64 (chosen) | 0.43 / 0.24 V | 0.50 / 0.34 V | 0.36 / 0.18 V | 0.45 / 0.28 V | 0.45 / 0.24 V | 0.50 V, ss -40 C | XN at 0.393 V at 0.49 V, 01 to 00 |
| 7 | 0.84 / 0.64 | 0.96 / 1.24 | 1.24 / 0.96 | 0.43 / 0.24 V | 0.50 / 0.34 V | 0.36 / 0.19 V | 0.46 / 0.28 V | 0.45 / 0.24 V | 0.50 V, ss -40 C | X at 0.092 V at 0.49 V, 01 to 11 |
| 8 | 1.24 / 0.96 | 0.96 / 1.24 | 0.84 / 0.64 | 0.43 / 0.24 V | 0.50 / 0.34 V | 0.36 / 0.16 V | 0.46 / 0.28 V | 0.45 / 0.24 V | 0.50 V, ss -40 C | XN at 0.273 V at 0.49 V, 01 to 00 |
| 9 | 0.64 / 0.42 | 0.96 / 1.24 | 1.24 / 0.96 | 0.43 / 0.25 V | 0.50 / 0.34 V | 0.36 / 0.20 V | 0.45 / 0.30 V | 0.44 / 0.24 V | 0.50 V, ss -40 C | X at 0.405 V at 0.49 V, 00 to 10 |

The slow corner at -40 C is the worst in every row. The steps that fail there are the two that end on equal inputs, where a node reaches its rail only through a series pair and then the feedback device (01 to 11 needs the series NMOS pair to pull the XOR node down before XP4 lifts the XNOR node, and 01 to 00 needs the series PMOS pair before XN4 pulls the XOR node down). Wider series pairs and a stronger feedback pair both shorten that path, and together they gain 20 mV over the first cut. A feedback pair at the narrowest width (row 2) is too weak to restore the weak level in time and costs 20 mV. In row 9, with narrower pass pairs against the widest feedback pair, the failing step becomes 00 to 10, on which a pass device must overpower the feedback pair, so the contest itself sets the limit there. The widths move the minimum little, because the output inverters on the same path are fixed.

Rows 5 to 9 share 0.50 V at ss and -40 C. We chose row 6. It has the same minimum as row 5 at every corner and comes much closer to passing at 0.49 V (XN at 0.393 V of the 0.441 V it needs, against 0.112 V). Row 7, with the widest feedback pair, is as close at 0.49 V but is 10 mV worse at sf, -40 C and at ff, 125 C, and leaves less margin in the contest. Widening the pass pairs (row 8) brings nothing at the worst corner and loads the inputs more, so the pass pairs keep their first-cut widths of 0.84 um (PMOS) and 0.64 um (NMOS).

Lowest functional supply of the chosen sizing, from `benches/lowvdd.py --cell XX2_1` (row 6, 244 runs):

| corner | -40 C | 125 C |
|---|---|---|
| tt | 0.43 V | 0.24 V |
| ss | 0.50 V | 0.34 V |
| ff | 0.36 V | 0.18 V |
| sf | 0.45 V | 0.28 V |
| fs | 0.45 V | 0.24 V |

The highest of these minima is 0.50 V, at ss and -40 C.

### The feedback contest

The contest was checked at the CI supplies (1.08, 1.20 and 1.32 V) and at reduced supply, at all five corners and both temperatures. Each row below is `benches/lowvdd.py --cell XX2_1` with the widths named and with `--supplies 1.32 1.2 1.08 0.6 0.5` (50 runs), except the last two, which were run with `--supplies 1.32 1.2 1.08 0.5` (40 runs).

| widths named | runs passing | failures |
|---|---|---|
| none (the chosen sizing) | 50 of 50 | |
| `--width pass_p=0.3 --width pass_n=0.22` | 49 of 50 | X at 0.068 V for 00 to 01 at ss, -40 C, 0.50 V |
| `--width pass_p=0.15 --width pass_n=0.15` | 27 of 50 | X at 0.002 V or less for 00 to 01 in every failing run, and every corner fails at 1.32 V at both temperatures |
| `--width pass_p=0.15 --width pass_n=0.15 --width feedback_p=1.24 --width feedback_n=0.96` | 11 of 50 | X at 0 V for 00 to 01 in every failing run |
| `--width feedback_p=0.15 --width feedback_n=0.15` | 49 of 50 | XN at 0.144 V for 01 to 00 at ss, -40 C, 0.50 V |
| `--width pass_p=0.42 --width pass_n=0.32 --width series_n=0.96 --width series_p=1.24 --width feedback_p=0.84 --width feedback_n=0.64` | 40 of 40 | |
| `--width pass_p=0.15 --width pass_n=0.15 --width series_n=0.96 --width series_p=1.24 --width feedback_p=0.64 --width feedback_n=0.42` | 39 of 40 | X at -0.028 V for 00 to 01 at ss, -40 C, 0.50 V |

With the chosen widths every step flips both inner nodes and both outputs to within 10 % of the rails at every corner and temperature, at the three CI supplies and at 0.6 and 0.5 V. A lost contest shows as X held at 0 V on the first step from 00 to 01. The loop then stays latched with the XOR node low and the XNOR node high for the rest of the walk, as the samples in build/benches/lowvdd/XX2_1/pass_p0.15_pass_n0.15/ss_-40C/1320mV/ngspice.log show. The chosen feedback pair loses to pass pairs of 0.15 um and wins against pass pairs of 0.30 um (PMOS) and 0.22 um (NMOS) at every CI supply, so the chosen pass pairs are nearly three times as wide as they need to be to flip it. The contest is hardest at the top of the supply range (with 0.15 um pass pairs every corner fails at 1.32 V at both temperatures, and every run at 0.6 V passes), which is why it is checked at 1.32 V and not only near the minimum. At the other end, the narrowest feedback pair still restores both weak levels at the CI supplies, but too slowly at 0.50 V at ss and -40 C.

The sweeps were first run at -40 C alone (`--temperatures -40`). Those runs gave the same -40 C figures as the full runs above and are not quoted.

## Layout

`sulvo build XX2_1` finds four groups: the XOR half (XP0, XP1, XN0, XN1, XN4) and the XNOR half (XN2, XN3, XP2, XP3, XP4) as pass groups, and the two output inverters as stacks. The halves meet only at the inputs A and B, so they are separate groups. Each half is placed as three columns, the two pass devices over the series pair on the same gate nets A and B and the feedback device alone in its row. No column is split. From left to right the columns are the X inverter (gate XNOR), the feedback PMOS XP4 alone, the XNOR half's gates B and A, a diffusion break, the XOR half's gates B and A, the feedback NMOS XN4 alone, and the XN inverter (gate XOR). The inverters share their VSS and VDD diffusion with the feedback devices. The cell is 5.76 um wide (twelve sites) and 3.78 um high, 21.773 um2. It uses seven Via1 and some Metal2. The Metal2 of pin B is part of B's LEF port, and the rest is obstruction (since commit 71384b8, whose build drew the same layout). This comes from `make layout` at the commit that added the cell (placement 0 of the candidates, left offset), and `signoff run signoff/sulvo.toml` on it passed drc, abutment, lvs, pex, lef and original.

The kit has no XOR-XNOR cell. Its sg13g2_xor2_1 and sg13g2_xnor2_1 are 3.84 um wide each, so the pair takes 29.030 um2 against our 21.773 um2.

## Characterisation

The committed Liberty was written by `make lib` on the extraction of that build, and the same sign-off run passed logic, liberty, arcs and rebuilt on it at both CI corners. Every arc from A or B is non-unate and is split by `when` on the other input. At 0.174 ns input slew and 0.0234 pF load, the grid point of the Verilog path delays, the tables give these delays for the slower of the two `when` states:

| corner | A to X rise / fall (ps) | B to X rise / fall (ps) | A to XN rise / fall (ps) | B to XN rise / fall (ps) | X slew rise / fall (ps) | leakage, mean (pW) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 226 / 191 | 227 / 196 | 210 / 230 | 215 / 232 | 104 / 82 | 206 |
| slow_1p08V_125C | 304 / 291 | 302 / 291 | 322 / 311 | 324 / 312 | 162 / 135 | 1324 |

At the same point of the kit's typ_1p20V_25C Liberty, sg13g2_xor2_1 gives A to X in 266 / 209 ps and sg13g2_xnor2_1 gives A to Y in 246 / 228 ps. Pin capacitance is 18.3 fF on A and 18.8 fF on B at the typical corner, against 5.7 fF and 5.1 fF on the kit's xor2_1. Each input drives two gates and reaches the two inner nodes through the pass pairs, and the characteriser measures the charge it delivers. The tables are taken with ideal ramps on the other input, which then supplies a pass device's current for nothing. The rule that such an arc is characterised with the side input driven by a real gate is not met yet, and it is listed in `signoff/pending` (review:side_input_drive).

## Planted fault

The fault xx2_contact of `signoff/sulvo.toml` applies `tests/faults/xx2_contact.patch` to a copy of the project and rebuilds the cell there with `make layout CELLS=XX2_1`. The patch changes `sulvo/floorplan.py` so that the floorplan drops the contact of the NMOS diffusion of the XOR node. That diffusion lies between the gates of XN0 (series pair) and XN4 (the feedback NMOS) and holds both their drains. The floorplan gives each diffusion that needs a contact one contact column, and the router joins the net to it there, so this contact is the only place where the diffusion meets the Metal1 of XOR. The diffusion touches no other Activ, because the PMOS side of XOR is a separate diffusion in the other row. The patch stops the build if it finds more than one such contact, since the fault would then no longer be that one. In the run above, lvs failed on the copy with 11 nets in the layout against 10 in the schematic, so the fault is caught.

## Not run

- A bench with real gates driving A and B. The pass pairs load the inputs through their channels, and the ideal sources here hide that load.
- The sizing on the extracted netlist, and the paper bench.
- The mismatch and statistical sections of cornerMOSlv.lib, and any temperature other than -40 C and 125 C.
- Supplies between the 50 mV steps above the bracket, and any resolution finer than 10 mV.
