# CMPR42_1

CMPR42_1 is the 4-2 compressor that the library is for. It adds four bits of one weight and a carry in, X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT), and COUT never depends on CIN, so a row of compressors has no carry ripple. It is the XOR-MUX architecture of "Ultra Low-Voltage Low-Power CMOS 4-2 and 5-2 Compressors for Fast Arithmetic Circuits" (Section II-A, Fig. 4, design 6 of Table I): three XOR-XNOR modules of Section II-B, Fig. 5(e), with their feedback pairs, an output XOR made as an XNOR followed by an inverter (Fig. 7(b)), and two transmission-gate multiplexers with output buffers. The figures did not survive in our copy of the paper, so the circuit below is rebuilt from the text, with the module of XX2_1 and the multiplexer of MUX2T_1.

| port | direction | function |
|---|---|---|
| X1, X2, X3, X4 | input | |
| CIN | input | carry in |
| SUM | output | X1^X2^X3^X4^CIN |
| CARRY | output | (X1^X2^X3^X4) ? CIN : X4 |
| COUT | output | (X1^X2) ? X3 : X1 |
| VDD, VSS | supply | |

## Topology

Every pin feeds the source of a pass device or a transmission gate in the paper's form, so every pin gets an inverter of its own (Architecture, section Pins that feed pass devices), and the logic runs on the inverted inputs X1_N to X4_N and CIN_N. XOR and XNOR are unchanged when both inputs are inverted, so the first module makes P12 = X1 ^ X2 and P12_N from X1_N and X2_N, and the second P34 and P34_N from X3_N and X4_N. These nodes are ratioed, so two inverters (XNQ0, XNQ1 with their PMOS) take P12_N and P34_N and drive the third module's inputs Q12 and Q34 with full levels. The third module makes P = X1 ^ X2 ^ X3 ^ X4 and P_N.

The two multiplexers select inverted data and end in one inverter each, as in MUX2T_1, where the paper's buffer had two. COUT_N passes X3_N while P12 is high and X1_N while it is low, and its inverter gives COUT. CARRY_N passes CIN_N while P is high and X4_N while it is low, and its inverter gives CARRY. The output XOR is a transmission-gate XNOR of P and CIN: SUM_N passes CIN while P is high and CIN_N while it is low, and its inverter gives SUM. CIN for that gate comes from a second inverter on CIN_N (XNI6, XPI6), because CIN itself may only drive gates.

| device | type | drain | gate | source | W (um) |
|---|---|---|---|---|---|
| XNI1 | nmos | X1_N | X1 | VSS | 0.96 |
| XPI1 | pmos | X1_N | X1 | VDD | 1.24 |
| XNI2 | nmos | X2_N | X2 | VSS | 0.96 |
| XPI2 | pmos | X2_N | X2 | VDD | 1.24 |
| XNI3 | nmos | X3_N | X3 | VSS | 0.96 |
| XPI3 | pmos | X3_N | X3 | VDD | 1.24 |
| XNI4 | nmos | X4_N | X4 | VSS | 0.96 |
| XPI4 | pmos | X4_N | X4 | VDD | 1.24 |
| XNI5 | nmos | CIN_N | CIN | VSS | 0.96 |
| XPI5 | pmos | CIN_N | CIN | VDD | 1.24 |
| XNI6 | nmos | CIN_P | CIN_N | VSS | 0.74 |
| XPI6 | pmos | CIN_P | CIN_N | VDD | 1.12 |
| XPA0, XPA1 | pmos | P12 | X1_N, X2_N | X2_N, X1_N | 0.84 |
| XNA0, XNA1 | nmos | P12 to VSS in series | X1_N, X2_N | | 0.96 |
| XNA2, XNA3 | nmos | P12_N | X1_N, X2_N | X2_N, X1_N | 0.64 |
| XPA2, XPA3 | pmos | P12_N to VDD in series | X1_N, X2_N | | 1.24 |
| XPA4 | pmos | P12_N | P12 | VDD | 0.42 |
| XNA4 | nmos | P12 | P12_N | VSS | 0.32 |
| XPB0 to XNB4 | | the same module on X3_N and X4_N, giving P34 and P34_N | | | as above |
| XNQ0, XPQ0 | nmos, pmos | Q12 | P12_N | VSS, VDD | 0.96, 1.24 |
| XNQ1, XPQ1 | nmos, pmos | Q34 | P34_N | VSS, VDD | 0.96, 1.24 |
| XPC0 to XNC4 | | the same module on Q12 and Q34, giving P and P_N | | | as above |
| XNM0, XPM0 | nmos, pmos | COUT_N | P12, P12_N | X3_N | 0.64, 0.84 |
| XNM1, XPM1 | nmos, pmos | COUT_N | P12_N, P12 | X1_N | 0.64, 0.84 |
| XNM2, XPM2 | nmos, pmos | COUT | COUT_N | VSS, VDD | 0.74, 1.12 |
| XNK0, XPK0 | nmos, pmos | CARRY_N | P, P_N | CIN_N | 0.64, 0.84 |
| XNK1, XPK1 | nmos, pmos | CARRY_N | P_N, P | X4_N | 0.64, 0.84 |
| XNK2, XPK2 | nmos, pmos | CARRY | CARRY_N | VSS, VDD | 0.74, 1.12 |
| XNS0, XPS0 | nmos, pmos | SUM_N | P, P_N | CIN_P | 0.64, 0.84 |
| XNS1, XPS1 | nmos, pmos | SUM_N | P_N, P | CIN_N | 0.64, 0.84 |
| XNS2, XPS2 | nmos, pmos | SUM | SUM_N | VSS, VDD | 0.74, 1.12 |

The cell has 64 devices, every one sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger, the body of each on its own rail.

## Sizing

The three modules take the widths of XX2_1's module as XX2_1's sizing chose them (XX2_1.md, section Sizing, row 5): pass pairs 0.84 um PMOS and 0.64 um NMOS, series pairs 0.96 um NMOS and 1.24 um PMOS, feedback pair 0.42 um PMOS and 0.32 um NMOS. Every inverter that feeds a module or a multiplexer (the pin inverters and the two between the module levels) is at the widest single finger the template takes, 0.96 um NMOS and 1.24 um PMOS, as XX2_1's input inverters are. The transmission gates keep MUX2T_1's widths, and the output inverters and XNI6/XPI6 are at the kit's inv_1 sizes.

The sizing bench is benches/lowvdd.py with the deck benches/lowvdd_CMPR42_1.spice. It drives the five inputs with ideal 0.1 ns ramps, loads each output with 5 fF, and walks all 992 ordered pairs of distinct input vectors, one vector every 100 ns. The outputs and the inner nodes P12, P12_N, P34, P34_N, Q12, Q34, P, P_N and CIN_P are sampled 0.5 ns before each next vector, and each must lie within 10 % of its expected rail. The search over supplies is that of XX2_1.md. The deck caps the time step at 5 ns, where the three smaller cells' decks cap it at 1 ns, because a run of 99 us took 237 s at 1 ns and 80 s at 5 ns (tt, 27 C, 1.20 V). The 11,916 samples of those two runs differ by 19 mV at most, against a band of 120 mV at that supply.

The search on the committed netlist (`benches/lowvdd.py --cell CMPR42_1` from the repository root under `taskset`, the corners split over three runs of two or three jobs each, with the bench of commit 7645757; the ff runs used the bench just before it, which differs only where a run stalls twice, and none did there) gave, per corner and temperature, the lowest functional supply:

| corner | -40 C | 125 C |
|---|---|---|
| tt | 0.54 V | 0.31 V |
| ss | 0.56 V | 0.39 V |
| ff | 0.39 V | 0.23 V |
| sf | 0.52 V | 0.34 V |
| fs | 0.50 V | 0.30 V |

The highest minimum is 0.56 V, at ss and -40 C, from 229 runs. At -40 C in tt, ss, sf and fs the search ended at a supply (0.53, 0.55, 0.51 and 0.49 V) where ngspice stopped on its time step twice, once with the tighter tolerance, and a supply that the bench cannot walk through counts as failed. There the figure is the lowest supply shown to work, and the cell may work lower. Elsewhere the first failure is a sample off its rail, for example CARRY at 0.087 V after the step from 00000 to 00010 at ss, 125 C and 0.38 V, where it must be within 0.038 V of ground.

## Layout

`sulvo build CMPR42_1` (`make layout`) builds the cell from its netlist and the shared template alone, with no directive of its own. It has 32 gate columns, more than the 16 above which an attempt starts with every gate spread one step. The first placement with its left offset is 28.32 um wide with every gate spread one step and 34.08 um with two. At 34.08 um, with Metal2 and Via1 made cheaper, it routes with a Metal2 wire 0.29 um above the VSS rail, inside the band that a block's power grid needs (Architecture, section Pins). That round runs again with Metal2 kept off the rails and leaves conflicts, so the cell is built with every gate spread three steps, 39.84 um (83 sites) wide, clean in Magic's DRC. The other two offsets of that placement leave conflicts at every spread, and no later placement routed narrower. The lower bound of the run-time budget (the gate columns at the contacted gate pitch) is 34 sites, so the cell is 2.4 times it. In the run-time budget (benches/budget.py at 49237a3 on CPUs 2,3) the build took 239 s on two cores, against 60 s allowed, and 83 sites against 44 allowed. Since e9df8f4 every round of a cell of more than 16 gates has two negotiation starts, and a build of that commit's code took 186 s on two CPUs while other runs used the others, with the same LEF. The build at 7645757 and the build of `make` at 30bbd24 gave the same LEF byte for byte.

The cell routes in one start of one attempt, so it is at the edge of what the router finds. The densest stretch of its best placements has eight signal nets crossing one vertical cut, where XX2_1 has four, and in the attempts that fail the conflicts gather in Metal1 and Metal2 around X1's inverter and the COUT, X1, X3 and CIN pins. Sixteen starts instead of four, a spread of four steps, and Metal2 at one to two per nanometre with cheap Via1 all still left conflicts at the first placement.

## Characterisation

The cell has more than three inputs, so it takes the grid of 6 slews and 9 loads (Characterisation, section Tables). Every arc from an input that the other inputs make non-unate is split by `when` into its states, and so is the internal energy wherever the side states of an input switch different numbers of outputs (Characterisation, section Energy, capacitance and leakage), which gives 27 `internal_power` groups. At the smallest grid point (0.0186 ns input slew, 0.001 pF load) the slowest arc of the typical Liberty is X1 to SUM rising, 609 ps, and at 0.6408 ns and 0.0648 pF it is the same arc at 1033 ps (975 and 1539 ps at slow_1p08V_125C). The largest internal energy of one output's table at the typical corner is 89 fJ at the smallest point (SUM falling from X1, in the states where X1 switches SUM alone) and 120 fJ at 0.6408 ns and 0.0648 pF (SUM falling from X4). The mean leakage is 1437 pW at typ_1p20V_27C and 8141 pW at slow_1p08V_125C. Pin capacitance at the typical corner is 3.7, 5.5, 6.2, 3.6 and 3.8 fF on X1, X2, X3, X4 and CIN. These figures were read from the committed Liberty, which `make lib` wrote at a57863b from the sign-off extraction of the build above.

In the `.ci/run` of a57863b on CPUs 0,1, with both corners in one pool of two ngspice processes, the characterisation took 804 s at typ_1p20V_27C and 1477 s at slow_1p08V_125C. Most of it is the 271 transients of each corner (five inputs at the 54 points of the grid, each walking the 16 states of the other four inputs, and one run of leakage). Each input after the first starts its settling time from the first input's (Characterisation, section Transients). The Run-time budget gives the time of each corner alone.

## Driven inputs

`benches/driven.py` runs the cell with a kit sg13g2_buf_1 on each input and kit gates on each output (Characterisation, section Driven inputs). On the extractions and Liberty of a57863b every arc met the limit of 10 % or 5 ps at both corners. The worst was X3 to COUT rising, at a delay ratio (bench over Liberty) of 1.048 and 0.48 of the limit at typ_1p20V_27C, and 1.047 and 0.47 at slow_1p08V_125C.

## Sign-off

`signoff run signoff/sulvo.toml` judges CMPR42_1 in every check, with the routed block of eight CMPR42_1 among them (The routed 6x6 multiplier). Its planted fault cmpr42_x1_cin (tests/faults/cmpr42_x1_cin.patch) exchanges the outputs of the X1 and CIN input inverters, so that X1 drives the nets that CIN should and the other way round. The cell then computes with the two inputs swapped and COUT depends on CIN, and the logic check must fail. `make layout CELLS=CMPR42_1` builds that netlist at 40.8 um, at the second placement, which the exchange makes different from the cell's own. The fault was first written as X1 and CIN exchanged at the gates of their inverters. That netlist is the cell with two pin names swapped and is placed exactly as the cell, but it routed in none of its attempts. The router takes nets of as many terminal groups in name order, so the two netlists negotiate differently (Architecture, section Routing, and the row miss:route_names).

## Area

The cell is 39.84 um by 3.78 um, 150.6 um2. The kit composition of the same three functions is the reference compressor of the routed block (The routed 6x6 multiplier), two full adders of two sg13g2_xor2_1 and one sg13g2_mux2_1 each: 4 x 14.515 + 2 x 18.144 = 94.35 um2 from the kit's LEF. CMPR42_1 is 1.60 times that, against a target of at most 0.7 times, so the miss is a row of signoff/pending.

## Not run

- Any other sizing than the one above: the widths were taken from XX2_1 and MUX2T_1, and the bench was run on this netlist only.
- The sizing on the extracted netlist, and the paper bench.
- The mismatch and statistical sections of cornerMOSlv.lib, and any temperature other than -40 C and 125 C.
