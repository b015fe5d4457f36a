# Run-time budget

Made by `benches/budget.py` on CPUs 0,1 (`make bench` runs it on CPUs 0,1) on 2026-12-20, at commit c2ce1d7, with 2 cores given. Core-seconds are the CPU time of each command and of every process it waited for.

| part | wall (s) | core-seconds |
|---|---|---|
| unit tests | 34 | 40 |
| cell build | 43 | 71 |
| sign-off extraction | 1 | 1 |
| XX2_1 typ_1p20V_27C | 6 | 11 |
| XX2_1 slow_1p08V_125C | 7 | 12 |
| MUX2T_1 typ_1p20V_27C | 8 | 15 |
| MUX2T_1 slow_1p08V_125C | 9 | 17 |
| MAJ3_1 typ_1p20V_27C | 9 | 17 |
| MAJ3_1 slow_1p08V_125C | 10 | 18 |
| STANDIN typ_1p20V_27C | 128 | 244 |
| STANDIN slow_1p08V_125C | 142 | 279 |
| signoff run | 134 | 241 |

STANDIN is five extracted MAJ3_1 in three levels (60 devices, five inputs, three outputs), a stand-in for CMPR42_1 and CMPR42_2. The grids are subsets of the kit's 7x7 index with both ends kept:

| cells | slews (ns) | loads (pF) |
|---|---|---|
| up to 3 inputs | 0.0186, 0.174, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| more than 3 inputs | 0.0186, 0.6408, 2.5074 | 0.001, 0.0648, 0.3 |

## Characterisation of the release

The release has 10 cells. The projection counts each of the 2 compressors as STANDIN and each of the other 8 as the slowest of XX2_1, MUX2T_1, MAJ3_1 at that corner.

| corner | small cell (core-s) | compressor (core-s) |
|---|---|---|
| typ_1p20V_27C | 17 | 244 |
| slow_1p08V_125C | 18 | 279 |

Projected: 1327 core-seconds, 11.1 minutes on two cores, against a budget of 25 minutes. The budget holds.

The parts of today's `make check` above, without STANDIN, took 4.3 minutes of wall time together, against 50 for the whole release.

## Cell build

Each cell is built alone with `sulvo build --jobs 2`. The lower bound is the gate columns at the contacted gate pitch, rounded up to whole sites.

| cell | wall (s) | core-seconds | width (sites) | gate columns | lower bound (sites) | allowed (s, sites) |
|---|---|---|---|---|---|---|
| XX2_1 | 33 | 53 | 12 | 7 | 8 | 60, 10 |
| MUX2T_1 | 4 | 6 | 9 | 5 | 6 | 60, 7 |
| MAJ3_1 | 5 | 10 | 8 | 6 | 7 | 10, 8 |
| SCALE14 | 8 | 14 | 11 | 7 | 8 | 60, 10 |
| SCALE28 | 56 | 99 | 20 | 14 | 15 | 60, 19 |
| SCALE42 | 32 | 46 | 34 | 21 | 23 | 60, 29 |
| SCALE56 | 52 | 104 | 44 | 28 | 30 | 60, 39 |
| PASS20 | 98 | 160 | 20 | 10 | 11 | 120, 14 |
| PASS20S | 148 | 232 | 24 | 10 | 11 | 120, 14 |
| PASS26 | 64 | 99 | 23 | 13 | 14 | 120, 18 |
| PASS58 | 417 | 656 | 66 | 29 | 31 | 300, 40 |

Targets missed: XX2_1 is 12 sites wide, more than 10; MUX2T_1 is 9 sites wide, more than 7; SCALE14 is 11 sites wide, more than 10; SCALE28 is 20 sites wide, more than 19; SCALE28 took 56 s, slower than 51 s at b7abf50; SCALE42 is 34 sites wide, more than 29; SCALE56 is 44 sites wide, more than 39; PASS20 is 20 sites wide, more than 14; PASS20S took 148 s, more than 120; PASS20S is 24 sites wide, more than 14; PASS26 is 23 sites wide, more than 18; PASS58 took 417 s, more than 300; PASS58 is 66 sites wide, more than 40.

## Time step

Delays and slews of the first input of XX2_1 against runs with a 0.25 ps fixed step and ngspice's default tolerances, at the four corners and the centre of the grid:

- accuracy XX2_1 A typ_1p20V_27C: 2.251 ps at most over 5 grid points
- accuracy XX2_1 A slow_1p08V_125C: 2.763 ps at most over 5 grid points
