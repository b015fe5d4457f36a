# MUX2T_1

MUX2T_1 is the two-input multiplexer X = S ? A1 : A0, built from transmission gates. It is the carry generator of "Ultra Low-Voltage Low-Power CMOS 4-2 and 5-2 Compressors for Fast Arithmetic Circuits" (Section II-B, Fig. 8(b)), a transmission-gate multiplexer followed by an output buffer of two inverters, the first half the size of the second. The figure did not survive in our copy of the paper, so the circuit below is rebuilt from the text of that section. The second inverter is at the kit's inv_1 sizes, so the output is driven like any kit cell of drive 1.

| port | direction | function |
|---|---|---|
| A0, A1 | input | data |
| S | input | select |
| X | output | (S&A1)\|(!S&A0) |
| VDD, VSS | supply | |

## Topology

A select inverter makes S_N from S. The transmission gate XN1/XP1 passes A0 to node M while S is low, and XN2/XP2 passes A1 while S is high. M drives the buffer, M to M_N to X. Both gates pass full levels, so unlike XX2_1 the cell has no ratioed node, and every node is driven to a rail by a conducting path for every input vector.

| device | type | drain | gate | source | W (um) |
|---|---|---|---|---|---|
| XN0 | nmos | S_N | S | VSS | 0.96 |
| XP0 | pmos | S_N | S | VDD | 1.24 |
| XN1 | nmos | M | S_N | A0 | 0.64 |
| XP1 | pmos | M | S | A0 | 0.84 |
| XN2 | nmos | M | S | A1 | 0.64 |
| XP2 | pmos | M | S_N | A1 | 0.84 |
| XN3 | nmos | M_N | M | VSS | 0.37 |
| XP3 | pmos | M_N | M | VDD | 0.56 |
| XN4 | nmos | X | M_N | VSS | 0.74 |
| XP4 | pmos | X | M_N | VDD | 1.12 |

Every device is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger. The select inverter is at the widest single finger the template takes (0.96 um NMOS, 1.24 um PMOS).

## Sizing

The buffer is fixed, its second inverter at inv_1 and its first at half of that as the paper asks, so the select inverter and the transmission gates were sized. The bench (benches/lowvdd_MUX2T_1.spice, run by benches/lowvdd.py) drives A0, A1 and S with ideal 0.1 ns ramps and loads X with 5 fF. It applies 57 vectors, 100 ns each, in an order that contains every one of the 56 ordered pairs of distinct input vectors (bits in the order A0, A1, S). X and the inner nodes S_N, M and M_N (v(xdut.s_n), v(xdut.m), v(xdut.m_n)) are sampled 0.5 ns before each next vector, and each must lie within 10 % of its expected rail. Models come from the kit's cornerMOSlv.lib (sections mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) at -40 C and 125 C.

The search and the fixed-supply check are those of XX2_1.md. The commands were run from the repository root with `taskset -c 4-7 .venv/bin/python` in front, against the committed netlist, and a role that a command does not name keeps its committed width. The roles are select_n (XN0), select_p (XP0), gate_n (XN1, XN2), gate_p (XP1, XP2), buffer_n (XN3) and buffer_p (XP3), and the buffer roles were left alone.

```
benches/lowvdd.py --cell MUX2T_1 --width select_n=0.42 --width select_p=0.64 --width gate_n=0.74 --width gate_p=1.12
benches/lowvdd.py --cell MUX2T_1 --width select_n=0.74 --width select_p=1.12 --width gate_n=0.74 --width gate_p=1.12
benches/lowvdd.py --cell MUX2T_1 --width select_n=0.96 --width select_p=1.24 --width gate_n=0.74 --width gate_p=1.12
benches/lowvdd.py --cell MUX2T_1 --width select_n=0.96 --width select_p=1.24 --width gate_n=0.96 --width gate_p=1.24
benches/lowvdd.py --cell MUX2T_1
benches/lowvdd.py --cell MUX2T_1 --width select_n=0.96 --width select_p=1.24 --width gate_n=0.42 --width gate_p=0.64
```

The rows of the table below are these six searches, in order. The first is the hand-written first cut. Each cell gives the lowest functional supply at -40 C and at 125 C, and the last column is the sample that failed at ss and -40 C, 10 mV below its minimum.

| # | select N / P | gates N / P (um) | tt | ss | ff | sf | fs | highest minimum | failing sample at ss, -40 C |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.42 / 0.64 | 0.74 / 1.12 (first cut) | 0.43 / 0.24 V | 0.50 / 0.34 V | 0.35 / 0.16 V | 0.45 / 0.28 V | 0.44 / 0.24 V | 0.50 V, ss -40 C | X at 0.135 V at 0.49 V, 000 to 011 |
| 2 | 0.74 / 1.12 | 0.74 / 1.12 | 0.42 / 0.23 V | 0.50 / 0.33 V | 0.35 / 0.16 V | 0.45 / 0.27 V | 0.43 / 0.23 V | 0.50 V, ss -40 C | X at 0.424 V at 0.49 V, 000 to 011 |
| 3 | 0.96 / 1.24 | 0.74 / 1.12 | 0.42 / 0.23 V | 0.49 / 0.33 V | 0.35 / 0.16 V | 0.45 / 0.27 V | 0.43 / 0.23 V | 0.49 V, ss -40 C | X at 0.100 V at 0.48 V, 000 to 011 |
| 4 | 0.96 / 1.24 | 0.96 / 1.24 | 0.42 / 0.23 V | 0.49 / 0.33 V | 0.35 / 0.16 V | 0.45 / 0.27 V | 0.43 / 0.23 V | 0.49 V, ss -40 C | X at 0.077 V at 0.48 V, 000 to 011 |
| 5 | 0.96 / 1.24 | 0.64 / 0.84 (chosen) | 0.42 / 0.23 V | 0.49 / 0.33 V | 0.34 / 0.16 V | 0.44 / 0.27 V | 0.43 / 0.23 V | 0.49 V, ss -40 C | X at 0.077 V at 0.48 V, 000 to 011 |
| 6 | 0.96 / 1.24 | 0.42 / 0.64 | 0.42 / 0.23 V | 0.49 / 0.33 V | 0.35 / 0.16 V | 0.44 / 0.27 V | 0.43 / 0.23 V | 0.49 V, ss -40 C | X at 0.054 V at 0.48 V, 000 to 011 |

The slow corner at -40 C is the worst in every row, and the step that fails there is 000 to 011, where S and A1 rise together and X must rise. XN2 starts to pass A1 as soon as S rises, but an NMOS passes a high level only weakly, and M reaches its rail through XP2 once S_N has fallen. The select inverter is therefore on that path, and widening it gains 10 mV. The transmission gates hardly matter at the worst corner, and at 0.48 V X has barely moved in rows 3 to 6 (it needs 0.432 V).

Rows 3 to 6 share 0.49 V at ss and -40 C. We chose row 5, whose minima are the lowest of the four at every corner, with 10 mV gained at ff, -40 C over rows 3, 4 and 6 and at sf, -40 C over rows 3 and 4. Its gates are narrower than the first cut, which also lightens the load on S_N and on whatever drives A0 and A1.

Lowest functional supply of the chosen sizing, from `benches/lowvdd.py --cell MUX2T_1` (row 5, 243 runs):

| corner | -40 C | 125 C |
|---|---|---|
| tt | 0.42 V | 0.23 V |
| ss | 0.49 V | 0.33 V |
| ff | 0.34 V | 0.16 V |
| sf | 0.44 V | 0.27 V |
| fs | 0.43 V | 0.23 V |

The highest of these minima is 0.49 V, at ss and -40 C.

`benches/lowvdd.py --cell MUX2T_1 --supplies 1.32 1.2 1.08 0.6 0.49` passed all 50 runs, so every one of the 56 steps leaves X, S_N, M and M_N within 10 % of their rails at every corner and both temperatures at the CI supplies (1.08, 1.20 and 1.32 V) and at 0.6 and 0.49 V.

## Layout

`sulvo build MUX2T_1` finds the two transmission gates (XN1 with XP1, XN2 with XP2) and three stacks: the select inverter and the two buffer inverters. The two gates make a 2:1 multiplexer on M, so they are placed as one group whose PMOS row runs opposite to its NMOS row (Architecture, section Placement). Both gate columns are whole, one on S_N and one on S, the two rows share M between them, and A0 and A1 cross in the diffusion, NMOS A0 under PMOS A1 on one side and NMOS A1 under PMOS A0 on the other. The cell is 4.32 um wide (nine sites) and 3.78 um high, 16.330 um2, with four Via1. This comes from `make all` at commit 71384b8 (placement 0 of the candidates, centred), and `signoff run signoff/sulvo.toml` on it passed drc, abutment, lvs, pex, lef and original. The kit's sg13g2_mux2_1 is 4.80 um wide, 18.144 um2. Before that commit the two gates were split columns, the NMOS and PMOS of each on different gate nets, and the cell was 5.28 um wide (eleven sites).

## Characterisation

The committed Liberty was written by `make lib` on the extraction of that build, and the same sign-off run passed logic, liberty, arcs and rebuilt on it at both CI corners. A0 and A1 are positive unate. S is non-unate and is split by `when` into the two states in which X follows it. At 0.174 ns input slew and 0.0234 pF load the tables give:

| corner | A0 to X rise / fall (ps) | A1 to X rise / fall (ps) | S to X, A0=0 A1=1 (ps) | S to X, A0=1 A1=0 (ps) | X slew rise / fall (ps) | leakage, mean (pW) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 200 / 189 | 199 / 187 | 201 / 198 | 192 / 176 | 104 / 81 | 150 |
| slow_1p08V_125C | 283 / 269 | 283 / 267 | 303 / 300 | 287 / 266 | 161 / 132 | 980 |

At the same point of the kit's typ_1p20V_25C Liberty, sg13g2_mux2_1 gives A0 to X in 207 / 231 ps and S to X in 239 / 259 ps (its slower state). Pin capacitance is 3.8 fF on A0, 4.2 fF on A1 and 5.6 fF on S at the typical corner, against 2.8, 2.9 and 5.1 fF on the kit's cell. The internal energy of A0 to X with X rising is 0.71 fJ at the typical corner, at the same point, and the least entry of its table is 0.48 fJ. With the split columns before commit 71384b8 it was -0.55 fJ at that point and -0.82 fJ at the least. Node M is charged through A0's transmission gate from the input's own source rather than from the supply, and the characteriser subtracts the load's charge from a supply energy that did not pay for it, so the figure stays low. Counting the energy that enters through an input pin is an open rule in `signoff/pending` (review:input_pin_energy), and so is the characterisation of S with A0 and A1 driven by real gates (review:side_input_drive).

## Planted fault

The fault mux2t_select of `signoff/sulvo.toml` applies `tests/faults/mux2t_select.patch` to a copy of the project. The patch exchanges S and A0 on every device of `cells/MUX2T_1.spice`, so the cell computes X = A0 ? A1 : S, and `make layout CELLS=MUX2T_1` builds it there. Layout and schematic still agree, and the logic check against the library's function fails. In the run above it reported 7 of 28 steps differing at typ_1p20V_27C, so the fault is caught.

## Not run

- A bench with real gates driving A0, A1 and S. The transmission gates load the data inputs through their channels, and the ideal sources here hide that load.
- Any change to the buffer, which stays at inv_1 and half of it.
- The sizing on the extracted netlist, and the paper bench.
- The mismatch and statistical sections of cornerMOSlv.lib, and any temperature other than -40 C and 125 C.
- Supplies between the 50 mV steps above the bracket, and any resolution finer than 10 mV.
