# MAJ3_1

MAJ3_1 is the three-input majority, X = AB + BC + CA. It is the complementary CMOS carry of a full adder, which "Ultra Low-Voltage Low-Power CMOS 4-2 and 5-2 Compressors for Fast Arithmetic Circuits" (Section III-B, Fig. 17(a)) uses as the carry generator fed only by primary inputs. A mirror stage gives the inverted majority on MAJ_N, and an inverter at the kit's inv_1 sizes restores it, so the output is driven like any kit cell of drive 1.

| port | direction | function |
|---|---|---|
| A, B, C | input | |
| X | output | (A&B)\|(B&C)\|(C&A) |
| VDD, VSS | supply | |

## Topology

The pull-down from MAJ_N is A in series with B, in parallel with C in series with A and B in parallel. Majority is its own dual, so the pull-up is the same network in PMOS (the mirror form) rather than the series-parallel complement. The series nodes are PD_AB and PD_C in the pull-down and PU_AB and PU_C in the pull-up. C sits next to MAJ_N in both networks.

| device | type | drain | gate | source | W (um) |
|---|---|---|---|---|---|
| XN0 | nmos | MAJ_N | A | PD_AB | 0.96 |
| XN1 | nmos | PD_AB | B | VSS | 0.96 |
| XN2 | nmos | MAJ_N | C | PD_C | 0.96 |
| XN3 | nmos | PD_C | A | VSS | 0.96 |
| XN4 | nmos | PD_C | B | VSS | 0.96 |
| XP0 | pmos | MAJ_N | A | PU_AB | 1.00 |
| XP1 | pmos | PU_AB | B | VDD | 1.00 |
| XP2 | pmos | MAJ_N | C | PU_C | 1.00 |
| XP3 | pmos | PU_C | A | VDD | 1.00 |
| XP4 | pmos | PU_C | B | VDD | 1.00 |
| XN5 | nmos | X | MAJ_N | VSS | 0.74 |
| XP5 | pmos | X | MAJ_N | VDD | 1.12 |

Every device is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger. The NMOS width is the widest finger the template's NMOS band takes (0.96 um).

## Sizing

The output inverter is fixed, so only the ten mirror devices were sized. The bench (benches/lowvdd_MAJ3_1.spice, run by benches/lowvdd.py) drives A, B and C with ideal 0.1 ns ramps and loads X with 5 fF. It applies 57 vectors, 100 ns each, in an order that contains every one of the 56 ordered pairs of distinct input vectors. X is sampled 0.5 ns before each next vector and must lie within 10 % of the expected rail. Models come from the kit's cornerMOSlv.lib (sections mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) at -40 C and 125 C.

For each corner and temperature the supply steps down from 1.32 V by 50 mV to the first failure, then by 10 mV from the last pass. The minimum is the lowest supply at which that step and every step above it passed, so the cell passes there and fails 10 mV below. The search stops at 0.15 V. Each run is one ngspice process with one thread, at most three at once, in its own folder under build/benches/lowvdd/ with a .spiceinit that loads the PSP models by absolute path. The sweeps are run from the repository root.

```
python3 benches/lowvdd.py --nmos 0.64 --pmos 1.0
python3 benches/lowvdd.py --nmos 0.64 --pmos 1.24
python3 benches/lowvdd.py --nmos 0.96 --pmos 1.24
python3 benches/lowvdd.py --nmos 0.96 --pmos 1.0
python3 benches/lowvdd.py
```

The last line runs the committed netlist and gave the same table as the fourth. Run again on 2026-12-20 as `time taskset -c 4-7 .venv/bin/python benches/lowvdd.py`, it printed the lowest supplies of the chosen sizing's table below and X at 0.389 V at 0.48 V, ss, -40 C, made 239 runs and took 1 min 57 s of wall time with its default of three jobs.

| inner NMOS / PMOS (um) | highest minimum | X at 0.48 V, ss, -40 C | fs, -40 C | ff, 125 C |
|---|---|---|---|---|
| 0.64 / 1.00 (as the kit's a21o_1) | 0.50 V, ss -40 C | | 0.44 V | 0.18 V |
| 0.64 / 1.24 | 0.50 V, ss -40 C | | 0.44 V | 0.19 V |
| 0.96 / 1.24 | 0.49 V, ss -40 C | 0.319 V | 0.44 V | 0.17 V |
| 0.96 / 1.00 (chosen) | 0.49 V, ss -40 C | 0.389 V | 0.45 V | 0.16 V |

With the chosen sizing, at every corner but fs the failing step is MAJ_N falling through two series NMOS (000 to 011 or 000 to 110), and at fs it is MAJ_N rising through two series PMOS (111 to 001). The slow corner at -40 C is the worst everywhere, so the NMOS stack sets the minimum. A larger PMOS ratio does not help it, because the wider PMOS only loads MAJ_N. The widest NMOS gains 10 mV. Between the two sizings at 0.49 V, the one with 1.00 um PMOS comes closer to passing at 0.48 V (X reaches 0.389 V of the 0.432 V it needs, against 0.319 V). It gives up 10 mV at fs -40 C, which stays 40 mV below the worst corner.

The widths move the minimum so little because the cell runs below threshold there and half of the delay is in the fixed output inverter. A probe of the 000 to 011 step at ss, -40 C, 0.49 V put MAJ_N at 50 % after 27.9 ns and at 10 % after 45.0 ns, and X at 50 % after 62.1 ns and at 90 % after 74.3 ns. At 0.48 V X reached 50 % only after 87.0 ns.

```
cd build/benches/lowvdd/MAJ3_1/netlist/ss_-40C/490mV
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../../../../../../benches/probe_MAJ3_1.spice
```

Lowest functional supply of the chosen sizing:

| corner | -40 C | 125 C |
|---|---|---|
| tt | 0.42 V | 0.24 V |
| ss | 0.49 V | 0.33 V |
| ff | 0.35 V | 0.16 V |
| sf | 0.45 V | 0.27 V |
| fs | 0.45 V | 0.25 V |

The highest of these minima is 0.49 V, at ss and -40 C.

## Layout

`sulvo build MAJ3_1` places the inverter and the mirror stack in one diffusion strip per row, gate order MAJ_N (the inverter, output X at the left edge) then B A C B A, with the inverter's VSS and VDD diffusion shared with the stack. The two A gates are joined by poly above the PMOS row, and every other connection is on Metal1. The cell is 3.84 um wide (eight sites) and 3.78 um high, 14.515 um2, with no Metal2. This comes from the build at commit 4727dc8 (placement 0, output column on a track). A `.ci/run` of commit 28adcd7 on a clean clone built the same LEF (sign-off's rebuilt check), and its `signoff run signoff/sulvo.toml` passed drc, abutment, lvs, pex, lef and original on it. The layout differs from the first build of 2026-12-19 in its routing and in where the B pin lies, because the router of that commit may reach a pin from one side only and spread different gates.

The sign-off row maj3_lowvdd runs the bench's sequence on the extracted netlist at 0.49 V, at the typical and slow corners, at -40 C and 125 C, and requires every sample of X within 10 % of its rail. It passed in the same run. At 0.30 V the same deck gave 28 wrong samples at ss and -40 C (`signoff sim signoff/sulvo.toml maj3_lowvdd --corner slow_1p08V_125C --at vdd=0.30`), so the row does fail when the cell does.

## Characterisation

The committed Liberty was written by `make lib` (`sulvo characterise --corner NAME XX2_1 MUX2T_1 MAJ3_1`) on the extraction of the build above, and `signoff run signoff/sulvo.toml` passed logic, liberty, arcs and rebuilt on it at both corners. At 0.174 ns input slew and 0.0234 pF load, the grid point the Verilog path delays are read at, the tables give:

| corner | A to X rise / fall (ps) | X slew rise / fall (ps) | A to X energy, X rising / falling (fJ) | leakage, mean (pW) |
|---|---|---|---|---|
| typ_1p20V_27C | 185 / 230 | 106 / 90 | 3.2 / 14.0 | 166 |
| slow_1p08V_125C | 266 / 333 | 163 / 146 | 2.8 / 11.2 | 888 |

The falling output costs more energy because MAJ_N then rises, and its charge (the output inverter's gates, four drains and the wiring) is drawn from the supply. Pin capacitance is 5.4 fF on A, 5.7 fF on B and 2.9 fF on C at the typical corner. A and B each drive two gate pairs and C one.

## Driven inputs

Every pin of MAJ3_1 drives only gates, so the cell was not changed when the driven-input bench came in (Characterisation, section Driven inputs). On that bench, with a kit sg13g2_buf_1 on each pin and one sg13g2_buf_1 and four sg13g2_inv_1 on X, its slowest arc against its own tables is A to X rising. In `benches/driven.py` on the extractions and Liberty of a57863b (Characterisation, section Driven inputs) it gave:

| corner | area (um2) | worst arc | bench / Liberty delay | share of the limit | highest minimum supply |
|---|---|---|---|---|---|
| typ_1p20V_27C | 14.515 | A to X rise | 1.058 | 0.58 | 0.49 V, ss -40 C |
| slow_1p08V_125C | 14.515 | A to X rise | 1.061 | 0.61 | 0.49 V, ss -40 C |

The minimum supply is the sizing's table above, which covers all five process corners at -40 C and 125 C. The tables were made with ideal straight ramps, and a buffer's edge reaches the rail later than such a ramp of the same 20-80 % slew. That costs most where the output moves late in the input edge, and it is why a static cell with only gates on its pins still reads about 6 % slow.

## Not run

- The paper bench with the kit's buffers driving and loading the cell, and any comparison of delay or power with the kit's cells.
- The sizing sweep on the extracted netlist. The sweep is on the schematic; only the 0.49 V sign-off row above uses the extracted netlist, and only at tt and ss.
- The mismatch and statistical sections of cornerMOSlv.lib, and any temperature other than -40 C and 125 C.
- Supplies between the 50 mV steps above the bracket, and any resolution finer than 10 mV.
