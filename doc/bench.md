# Run-time budget

Made by `benches/budget.py` on CPUs 4,5 (`make bench` runs it on CPUs 0,1) on 2026-12-20, at commit 42f45db, with 2 cores given. Core-seconds are the CPU time of each command and of every process it waited for.

| part | wall (s) | core-seconds |
|---|---|---|
| unit tests | 44 | 51 |
| cell build | 61 | 99 |
| sign-off extraction | 2 | 2 |
| XX2_1 typ_1p20V_27C | 9 | 18 |
| XX2_1 slow_1p08V_125C | 8 | 15 |
| MUX2T_1 typ_1p20V_27C | 10 | 19 |
| MUX2T_1 slow_1p08V_125C | 11 | 21 |
| MAJ3_1 typ_1p20V_27C | 12 | 22 |
| MAJ3_1 slow_1p08V_125C | 13 | 25 |
| STANDIN typ_1p20V_27C | 153 | 292 |
| STANDIN slow_1p08V_125C | 168 | 330 |
| signoff run | 158 | 285 |

STANDIN is five extracted MAJ3_1 in three levels (60 devices, five inputs, three outputs), a stand-in for CMPR42_1 and CMPR42_2. The grids are subsets of the kit's 7x7 index with both ends kept:

| cells | slews (ns) | loads (pF) |
|---|---|---|
| up to 3 inputs | 0.0186, 0.174, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| more than 3 inputs | 0.0186, 0.6408, 2.5074 | 0.001, 0.0648, 0.3 |

## Characterisation of the release

The release has 10 cells. The projection counts each of the 2 compressors as STANDIN and each of the other 8 as the slowest of XX2_1, MUX2T_1, MAJ3_1 at that corner.

| corner | small cell (core-s) | compressor (core-s) |
|---|---|---|
| typ_1p20V_27C | 22 | 292 |
| slow_1p08V_125C | 25 | 330 |

Projected: 1624 core-seconds, 13.5 minutes on two cores, against a budget of 25 minutes. The budget holds.

The parts of today's `make check` above, without STANDIN, took 5.5 minutes of wall time together, against 50 for the whole release.

## Cell build

Each cell is built alone with `sulvo build --jobs 2`. The lower bound is the gate columns at the contacted gate pitch, rounded up to whole sites.

| cell | wall (s) | core-seconds | width (sites) | gate columns | lower bound (sites) | allowed (s, sites) |
|---|---|---|---|---|---|---|
| XX2_1 | 41 | 65 | 12 | 7 | 8 | 60, 10 |
| MUX2T_1 | 5 | 7 | 9 | 5 | 6 | 60, 7 |
| MAJ3_1 | 7 | 14 | 8 | 6 | 7 | 10, 8 |
| SCALE14 | 9 | 16 | 11 | 7 | 8 | 60, 10 |
| SCALE28 | 71 | 122 | 20 | 14 | 15 | 60, 19 |
| SCALE42 | 44 | 61 | 34 | 21 | 23 | 60, 29 |
| SCALE56 | 63 | 125 | 44 | 28 | 30 | 60, 39 |
| PASS20 | 126 | 208 | 20 | 10 | 11 | 120, 14 |
| PASS20S | 199 | 314 | 24 | 10 | 11 | 120, 14 |
| PASS26 | 71 | 109 | 23 | 13 | 14 | 120, 18 |
| PASS58 | 529 | 845 | 66 | 29 | 31 | 300, 40 |

Targets missed: XX2_1 is 12 sites wide, more than 10; MUX2T_1 is 9 sites wide, more than 7; SCALE14 is 11 sites wide, more than 10; SCALE28 took 71 s, more than 60; SCALE28 is 20 sites wide, more than 19; SCALE28 took 71 s, slower than 51 s at b7abf50; SCALE42 is 34 sites wide, more than 29; SCALE56 took 63 s, more than 60; SCALE56 is 44 sites wide, more than 39; PASS20 took 126 s, more than 120; PASS20 is 20 sites wide, more than 14; PASS20S took 199 s, more than 120; PASS20S is 24 sites wide, more than 14; PASS26 is 23 sites wide, more than 18; PASS58 took 529 s, more than 300; PASS58 is 66 sites wide, more than 40.

## Time step

Delays and slews of the first input of XX2_1 against runs with a 0.25 ps fixed step and ngspice's default tolerances, at the four corners and the centre of the grid:

- accuracy XX2_1 A typ_1p20V_27C: 2.251 ps at most over 5 grid points
- accuracy XX2_1 A slow_1p08V_125C: 2.763 ps at most over 5 grid points
