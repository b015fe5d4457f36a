# MUX2T_1

MUX2T_1 is the two-input multiplexer X = S ? A1 : A0, built from transmission gates. It follows the carry generator of "Ultra Low-Voltage Low-Power CMOS 4-2 and 5-2 Compressors for Fast Arithmetic Circuits" (Section II-B, Fig. 8(b)), a transmission-gate multiplexer followed by an output buffer of two inverters, the first half the size of the second. The figure did not survive in our copy of the paper, so the circuit is rebuilt from the text of that section. In our cell the buffer's first inverter is moved in front of the transmission gates, one on each data input, so that the pins see only gates. The output inverter is at the kit's inv_1 sizes, so the output is driven like any kit cell of drive 1.

| port | direction | function |
|---|---|---|
| A0, A1 | input | data |
| S | input | select |
| X | output | (S&A1)\|(!S&A0) |
| VDD, VSS | supply | |

## Topology

A select inverter makes S_N from S, and the data inverters make A0_N and A1_N. The transmission gate XN3/XP3 passes A0_N to node M_N while S is low, and XN4/XP4 passes A1_N while S is high. The output inverter drives X from M_N. Both gates pass full levels, so the cell has no ratioed node, and every node is driven to a rail by a conducting path for every input vector.

In the paper's form the data pins are the sources of the transmission gates, so the gate that drives A0 or A1 carries the current that charges M, and on the driven-input bench S to X was 18 % slower than its table (section Driven inputs). The data inverters take that current inside the cell now. Architecture, section Pins that feed pass devices, gives the rule. The inversion costs nothing in the logic, because the buffer's first inverter is the one that moved.

| device | type | drain | gate | source | W (um) |
|---|---|---|---|---|---|
| XN0 | nmos | S_N | S | VSS | 0.74 |
| XP0 | pmos | S_N | S | VDD | 1.12 |
| XN1 | nmos | A0_N | A0 | VSS | 0.74 |
| XP1 | pmos | A0_N | A0 | VDD | 1.12 |
| XN2 | nmos | A1_N | A1 | VSS | 0.74 |
| XP2 | pmos | A1_N | A1 | VDD | 1.12 |
| XN3 | nmos | M_N | S_N | A0_N | 0.64 |
| XP3 | pmos | M_N | S | A0_N | 0.84 |
| XN4 | nmos | M_N | S | A1_N | 0.64 |
| XP4 | pmos | M_N | S_N | A1_N | 0.84 |
| XN5 | nmos | X | M_N | VSS | 0.74 |
| XP5 | pmos | X | M_N | VDD | 1.12 |

Every device is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger.

## Sizing

The output inverter is fixed at inv_1 and the transmission gates keep the widths of the cell's sizing before the data inverters were added (its table is in the history of this file, at commit 9381ca6). The select and data inverters were sized. The bench (benches/lowvdd_MUX2T_1.spice, run by benches/lowvdd.py) drives A0, A1 and S with ideal 0.1 ns ramps and loads X with 5 fF. It applies 57 vectors, 100 ns each, in an order that contains every one of the 56 ordered pairs of distinct input vectors (bits in the order A0, A1, S). X and the inner nodes S_N, A0_N, A1_N and M_N are sampled 0.5 ns before each next vector, and each must lie within 10 % of its expected rail. Models come from the kit's cornerMOSlv.lib (sections mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) at -40 C and 125 C.

The search and the fixed-supply check are those of XX2_1.md. The commands were run from the repository root with `taskset -c 0-3 .venv/bin/python` in front, against the committed netlist, and a role that a command does not name keeps its committed width. The roles are select_n (XN0), select_p (XP0), input_n (XN1, XN2), input_p (XP1, XP2), gate_n (XN3, XN4) and gate_p (XP3, XP4). The last column is the slowest output edge from `benches/driven.py --times --extracted build/benches/lowvdd/MUX2T_1/FOLDER MUX2T_1`, at typ_1p20V_27C and slow_1p08V_125C, on the same sized netlist with kit buffers on the pins and kit gates on X.

```
benches/lowvdd.py --cell MUX2T_1 --width select_n=0.96 --width select_p=1.24
benches/lowvdd.py --cell MUX2T_1 --width input_n=0.55 --width input_p=0.84
benches/lowvdd.py --cell MUX2T_1
benches/lowvdd.py --cell MUX2T_1 --width input_n=0.96 --width input_p=1.24
```

| # | select N / P | data N / P (um) | tt | ss | ff | sf | fs | highest minimum | failing sample at ss, -40 C | slowest edge, typ / slow (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.96 / 1.24 | 0.74 / 1.12 (first cut) | 0.42 / 0.24 V | 0.49 / 0.33 V | 0.35 / 0.19 V | 0.45 / 0.28 V | 0.43 / 0.23 V | 0.49 V, ss -40 C | X at 0.177 V at 0.48 V, 000 to 011 | 131 / 206 |
| 2 | 0.74 / 1.12 | 0.55 / 0.84 | 0.43 / 0.25 V | 0.50 / 0.33 V | 0.35 / 0.19 V | 0.45 / 0.29 V | 0.44 / 0.23 V | 0.50 V, ss -40 C | X at 0.320 V at 0.49 V, 000 to 011 | 140 / 221 |
| 3 | 0.74 / 1.12 | 0.74 / 1.12 (chosen) | 0.42 / 0.24 V | 0.49 / 0.33 V | 0.35 / 0.19 V | 0.45 / 0.28 V | 0.43 / 0.23 V | 0.49 V, ss -40 C | X at 0.167 V at 0.48 V, 000 to 011 | 132 / 208 |
| 4 | 0.74 / 1.12 | 0.96 / 1.24 | 0.42 / 0.23 V | 0.49 / 0.32 V | 0.34 / 0.18 V | 0.44 / 0.27 V | 0.43 / 0.23 V | 0.49 V, ss -40 C | X at 0.349 V at 0.48 V, 000 to 011 | 130 / 204 |

The slow corner at -40 C is the worst in every row, and the step that fails there is 000 to 011, where S and A1 rise together and X must rise, as before the data inverters. The select inverter drives only the two transmission gates now, and at inv_1 (row 3) it gives the same minima as at the widest single finger (row 1), with 9 % less gate on S. Data inverters at 0.55 / 0.84 um (row 2) lose 10 mV at the worst corner and 8 to 13 ps. At 0.96 / 1.24 um (row 4) they gain 10 mV at some corners but not at ss and -40 C, and 2 to 4 ps, for 18 % more gate on A0 and A1. We chose row 3.

Lowest functional supply of the chosen sizing, from `benches/lowvdd.py --cell MUX2T_1` (row 3, 245 runs):

| corner | -40 C | 125 C |
|---|---|---|
| tt | 0.42 V | 0.24 V |
| ss | 0.49 V | 0.33 V |
| ff | 0.35 V | 0.19 V |
| sf | 0.45 V | 0.28 V |
| fs | 0.43 V | 0.23 V |

The highest of these minima is 0.49 V, at ss and -40 C, as for the cell before the data inverters (0.42 / 0.23, 0.49 / 0.33, 0.34 / 0.16, 0.44 / 0.27 and 0.43 / 0.23 V). `benches/lowvdd.py --cell MUX2T_1 --supplies 1.32 1.2 1.08 0.6 0.49` passed all 50 runs, so every one of the 56 steps leaves X and the inner nodes within 10 % of their rails at every corner and both temperatures at the CI supplies (1.08, 1.20 and 1.32 V) and at 0.6 and 0.49 V.

## Layout

`sulvo build MUX2T_1` finds the two transmission gates and four stacks: the select inverter, the two data inverters and the output inverter. The two gates make a 2:1 multiplexer on M_N, so they are placed as one group whose PMOS row runs opposite to its NMOS row (Architecture, section Placement). Both gate columns are whole, one on S_N and one on S, the two rows share M_N between them, and A0_N and A1_N cross in the diffusion. From left to right the columns are the A0 inverter and the select inverter on one shared rail diffusion, a break, the pair, a break, and the A1 inverter and the output inverter on another shared rail diffusion. The pair's end diffusions carry A0_N over A1_N and A1_N over A0_N, so neither can share with a data inverter, whose output is one net in both rows. The cell is 5.28 um wide (eleven sites) and 3.78 um high, 19.958 um2, with three Via1. This comes from `make all` at the commit that added the data inverters (placement 0 of the candidates, left offset). The build also tried two more placements, 10 sites wide before routing, and neither routed in less than 11 sites. The kit's sg13g2_mux2_1 is 4.80 um wide, 18.144 um2, so MUX2T_1 takes 1.10 times its area. Before the data inverters the cell was 4.32 um wide (nine sites), 16.330 um2.

## Characterisation

The committed Liberty was written by `make lib` on the extraction of that build, and `signoff run signoff/sulvo.toml` passed logic, liberty, arcs and rebuilt on it at both CI corners. A0 and A1 are positive unate. S is non-unate and is split by `when` into the two states in which X follows it. At 0.174 ns input slew and 0.0234 pF load the tables give:

| corner | A0 to X rise / fall (ps) | A1 to X rise / fall (ps) | S to X, A0=0 A1=1 (ps) | S to X, A0=1 A1=0 (ps) | X slew rise / fall (ps) | leakage, mean (pW) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 200 / 205 | 194 / 200 | 173 / 180 | 190 / 192 | 106 / 86 | 256 |
| slow_1p08V_125C | 290 / 300 | 280 / 293 | 251 / 262 | 282 / 286 | 164 / 141 | 1575 |

At the same point of the kit's typ_1p20V_25C Liberty, sg13g2_mux2_1 gives A0 to X in 207 / 231 ps and S to X in 239 / 259 ps (its slower state). Pin capacitance is 3.5 fF on A0, 3.2 fF on A1 and 5.0 fF on S at the typical corner, against 2.8, 2.9 and 5.1 fF on the kit's cell.

The internal energy of A0 to X with X rising is 7.22 fJ at the typical corner at that point, and the least entry of its table is 7.00 fJ. Before the data inverters it was 0.71 fJ there (and -0.55 fJ with the split columns of the layout before commit 71384b8), because node M was charged through A0's transmission gate from the input's own source rather than from the supply. A0 now drives only the gates of its inverter, which charges M_N from the supply, so the figure counts that charge. The energy that enters through the pins needs no term of its own in the Liberty, and the rule that adds it to the paper bench stays in `signoff/pending` (review:input_pin_energy).

## Driven inputs

On the driven-input bench (Characterisation, section Driven inputs) each pin is driven by a kit sg13g2_buf_1 and X is loaded with one sg13g2_buf_1 and four sg13g2_inv_1. The table compares the cell before the data inverters (commit 9381ca6, its extraction and Liberty) with the cell now, with the worst arc's delay ratio (bench over Liberty), its share of the limit (10 % or 5 ps), and the highest minimum supply of the sizing bench over the five process corners.

| | corner | area (um2) | worst arc | delay ratio | share of the limit | highest minimum supply, -40 C / 125 C |
|---|---|---|---|---|---|---|
| before | typ_1p20V_27C | 16.330 | S to X rise when A0&!A1 | 1.178 | 1.78 | 0.49 V (ss) / 0.33 V (ss) |
| before | slow_1p08V_125C | 16.330 | S to X rise when A0&!A1 | 1.183 | 1.83 | 0.49 V (ss) / 0.33 V (ss) |
| now | typ_1p20V_27C | 19.958 | S to X rise when !A0&A1 | 1.061 | 0.61 | 0.49 V (ss) / 0.33 V (ss) |
| now | slow_1p08V_125C | 19.958 | S to X rise when !A0&A1 | 1.065 | 0.65 | 0.49 V (ss) / 0.33 V (ss) |

The figures before come from `benches/driven.py XX2_1 MUX2T_1 MAJ3_1 --lib L --extracted E`, where L and E held the Liberty and the extractions of commit 9381ca6, and the figures now from `benches/driven.py` on the extractions and Liberty of a57863b (Characterisation, section Driven inputs). The worst arc is within the limit at both corners and uses up to 65 % of it. When S rises with A0 low and A1 high, XN4 pulls M_N down as soon as S passes its threshold, while XP3 keeps passing A0_N high until S comes within |Vtp| of VDD. That last part of the S edge is where a buffer's edge is slower than the straight ramp of the tables, so this arc reads about as slow on the bench as the static MAJ3_1 does.

## Planted fault

The fault mux2t_select of `signoff/sulvo.toml` applies `tests/faults/mux2t_select.patch` to a copy of the project. The patch exchanges S and A0 on every device of `cells/MUX2T_1.spice`, so the select inverter and the two transmission-gate gates that took S take A0, and the A0 inverter takes S. The cell then computes X = A0 ? A1 : S, and `make layout CELLS=MUX2T_1` builds it there. Layout and schematic still agree, and the logic check against the library's function fails. In the sign-off run on the views of the commit that added the data inverters it reported 7 of 28 steps differing at typ_1p20V_27C, so the fault is caught.

## Not run

- Other widths of the transmission gates with the data inverters in place, and any change to the output inverter, which stays at inv_1.
- The sizing on the extracted netlist, and the paper bench.
- The mismatch and statistical sections of cornerMOSlv.lib, and any temperature other than -40 C and 125 C.
- Supplies between the 50 mV steps above the bracket, and any resolution finer than 10 mV.
