# Run-time budget

Made by `make bench` (`taskset -c 0,1 python benches/budget.py`) on 2026-12-20, at commit 4727dc8 with uncommitted changes, with 2 cores given. Core-seconds are the CPU time of each command and of every process it waited for.

| part | wall (s) | core-seconds |
|---|---|---|
| unit tests | 16 | 17 |
| cell build | 5 | 10 |
| sign-off extraction | 1 | 1 |
| MAJ3_1 typ_1p20V_27C | 9 | 18 |
| MAJ3_1 slow_1p08V_125C | 10 | 19 |
| STANDIN typ_1p20V_27C | 123 | 233 |
| STANDIN slow_1p08V_125C | 137 | 268 |
| signoff run | 77 | 143 |

STANDIN is five extracted MAJ3_1 in three levels (60 devices, five inputs, three outputs), a stand-in for CMPR42_1 and CMPR42_2. The grids are subsets of the kit's 7x7 index with both ends kept:

| cells | slews (ns) | loads (pF) |
|---|---|---|
| up to 3 inputs | 0.0186, 0.174, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| more than 3 inputs | 0.0186, 0.6408, 2.5074 | 0.001, 0.0648, 0.3 |

## Characterisation of the release

The release has 10 cells. The projection counts each of the 2 compressors as STANDIN and each of the other 8 as MAJ3_1, at both corners.

| corner | small cell (core-s) | compressor (core-s) |
|---|---|---|
| typ_1p20V_27C | 18 | 233 |
| slow_1p08V_125C | 19 | 268 |

Projected: 1300 core-seconds, 10.8 minutes on two cores, against a budget of 25 minutes. The budget holds.

The parts of today's `make check` above, without STANDIN, took 2.0 minutes of wall time together, against 50 for the whole release.

## Cell build

Each cell is built alone with `sulvo build --jobs 2`. The lower bound is the gate columns at the contacted gate pitch, rounded up to whole sites.

| cell | wall (s) | core-seconds | width (sites) | gate columns | lower bound (sites) | allowed (s, sites) |
|---|---|---|---|---|---|---|
| MAJ3_1 | 5 | 9 | 8 | 6 | 7 | 10, 8 |
| SCALE14 | 9 | 14 | 11 | 7 | 8 | 60, 10 |
| SCALE28 | 48 | 85 | 20 | 14 | 15 | 60, 19 |
| SCALE42 | 173 | 266 | 34 | 21 | 23 | 60, 29 |
| SCALE56 | 302 | 469 | 44 | 28 | 30 | 60, 39 |

Targets missed: SCALE14 is 11 sites wide, more than 10; SCALE28 is 20 sites wide, more than 19; SCALE42 took 173 s, more than 60; SCALE42 is 34 sites wide, more than 29; SCALE56 took 302 s, more than 60; SCALE56 is 44 sites wide, more than 39.

## Time step

Delays and slews of the first input of MAJ3_1 against runs with a 0.25 ps fixed step and ngspice's default tolerances, at the four corners and the centre of the grid:

- accuracy MAJ3_1 A typ_1p20V_27C: 1.032 ps at most over 5 grid points
- accuracy MAJ3_1 A slow_1p08V_125C: 1.466 ps at most over 5 grid points
