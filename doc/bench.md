# Run-time budget

Made by `benches/budget.py` on CPUs 0,1 (`make bench` runs it on CPUs 0,1) on 2026-12-20, at commit f58f97d, with 2 cores given. Core-seconds are the CPU time of each command and of every process it waited for.

| part | wall (s) | core-seconds |
|---|---|---|
| unit tests | 35 | 41 |
| cell build | 137 | 216 |
| sign-off extraction | 1 | 1 |
| XX2_1 typ_1p20V_27C | 7 | 13 |
| XX2_1 slow_1p08V_125C | 8 | 14 |
| MUX2T_1 typ_1p20V_27C | 9 | 18 |
| MUX2T_1 slow_1p08V_125C | 10 | 19 |
| MAJ3_1 typ_1p20V_27C | 9 | 17 |
| MAJ3_1 slow_1p08V_125C | 10 | 19 |
| STANDIN typ_1p20V_27C | 136 | 258 |
| STANDIN slow_1p08V_125C | 159 | 312 |
| driven-input bench | 63 | 124 |
| signoff run | 238 | 376 |

STANDIN is five extracted MAJ3_1 in three levels (60 devices, five inputs, three outputs), a stand-in for CMPR42_1 and CMPR42_2. The grids are subsets of the kit's 7x7 index with both ends kept:

| cells | slews (ns) | loads (pF) |
|---|---|---|
| up to 3 inputs | 0.0186, 0.174, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| more than 3 inputs | 0.0186, 0.6408, 2.5074 | 0.001, 0.0648, 0.3 |

## Characterisation of the release

The release has 10 cells. The projection counts each of the 2 compressors as STANDIN and each of the other 8 as the slowest of XX2_1, MUX2T_1, MAJ3_1 at that corner.

| corner | small cell (core-s) | compressor (core-s) |
|---|---|---|
| typ_1p20V_27C | 18 | 258 |
| slow_1p08V_125C | 19 | 312 |

Projected: 1440 core-seconds, 12.0 minutes on two cores, against a budget of 25 minutes. The budget holds.

The parts of today's `make check` above, without STANDIN, took 8.8 minutes of wall time together, against 50 for the whole release.

## Cell build

Each cell is built alone with `sulvo build --jobs 2`. The lower bound is the gate columns at the contacted gate pitch, rounded up to whole sites.

| cell | wall (s) | core-seconds | width (sites) | gate columns | lower bound (sites) | allowed (s, sites) |
|---|---|---|---|---|---|---|
| XX2_1 | 112 | 171 | 14 | 9 | 10 | 60, 13 |
| MUX2T_1 | 40 | 68 | 11 | 6 | 7 | 60, 9 |
| MAJ3_1 | 6 | 12 | 8 | 6 | 7 | 10, 8 |
| SCALE14 | 26 | 47 | 11 | 7 | 8 | 60, 10 |
| SCALE28 | 98 | 168 | 20 | 14 | 15 | 60, 19 |
| SCALE42 | 40 | 55 | 34 | 21 | 23 | 60, 29 |
| SCALE56 | 54 | 107 | 44 | 28 | 30 | 60, 39 |
| PASS20 | 151 | 238 | 20 | 10 | 11 | 120, 14 |
| PASS20S | 225 | 363 | 24 | 10 | 11 | 120, 14 |
| PASS26 | 98 | 161 | 21 | 13 | 14 | 120, 18 |
| PASS58 | 1204 | 1996 | 55 | 29 | 31 | 300, 40 |

Targets missed: XX2_1 took 112 s, more than 60; XX2_1 is 14 sites wide, more than 13; MUX2T_1 is 11 sites wide, more than 9; SCALE14 is 11 sites wide, more than 10; SCALE14 took 26 s, slower than 10 s at b7abf50; SCALE28 took 98 s, more than 60; SCALE28 is 20 sites wide, more than 19; SCALE28 took 98 s, slower than 51 s at b7abf50; SCALE42 is 34 sites wide, more than 29; SCALE56 is 44 sites wide, more than 39; PASS20 took 151 s, more than 120; PASS20 is 20 sites wide, more than 14; PASS20S took 225 s, more than 120; PASS20S is 24 sites wide, more than 14; PASS26 is 21 sites wide, more than 18; PASS58 took 1204 s, more than 300; PASS58 is 55 sites wide, more than 40.

## Time step

Delays and slews of the first input of XX2_1 against runs with a 0.25 ps fixed step and ngspice's default tolerances, at the four corners and the centre of the grid:

- accuracy XX2_1 A typ_1p20V_27C: 1.781 ps at most over 5 grid points
- accuracy XX2_1 A slow_1p08V_125C: 1.890 ps at most over 5 grid points
