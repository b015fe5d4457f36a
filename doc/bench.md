# Run-time budget

Made by `benches/budget.py` on CPUs 0,1 (`make bench` runs it on CPUs 0,1) on 2026-12-21, at commit 8c61d43, with 2 cores given. Core-seconds are the CPU time of each command and of every process it waited for.

| part | wall (s) | core-seconds |
|---|---|---|
| unit tests | 86 | 89 |
| cell build | 37 | 57 |
| sign-off extraction | 2 | 2 |
| XX2_1 typ_1p20V_27C | 16 | 30 |
| XX2_1 slow_1p08V_125C | 15 | 27 |
| MUX2T_1 typ_1p20V_27C | 21 | 40 |
| MUX2T_1 slow_1p08V_125C | 25 | 47 |
| MAJ3_1 typ_1p20V_27C | 20 | 38 |
| MAJ3_1 slow_1p08V_125C | 21 | 40 |
| STANDIN typ_1p20V_27C | 237 | 455 |
| STANDIN slow_1p08V_125C | 265 | 518 |
| driven-input bench | 102 | 200 |
| block flow | 158 | 188 |
| signoff run | 255 | 486 |

STANDIN is five extracted MAJ3_1 in three levels (60 devices, five inputs, three outputs), a stand-in for CMPR42_1 and CMPR42_2. The grids are subsets of the kit's 7x7 index with both ends kept:

| cells | slews (ns) | loads (pF) |
|---|---|---|
| up to 3 inputs | 0.0186, 0.174, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| more than 3 inputs | 0.0186, 0.6408, 2.5074 | 0.001, 0.0648, 0.3 |

## Characterisation of the release

The release has 10 cells. The projection counts each of the 2 compressors as STANDIN and each of the other 8 as the slowest of XX2_1, MUX2T_1, MAJ3_1 at that corner.

| corner | small cell (core-s) | compressor (core-s) |
|---|---|---|
| typ_1p20V_27C | 40 | 455 |
| slow_1p08V_125C | 47 | 518 |

Projected: 2644 core-seconds, 22.0 minutes on two cores, against a budget of 25 minutes. The budget holds.

The parts of today's `make check` above, without STANDIN, took 12.6 minutes of wall time together, against 50 for the whole release.

## Cell build

Each cell is built alone with `sulvo build --jobs 2`. The lower bound is the gate columns at the contacted gate pitch, rounded up to whole sites.

| cell | wall (s) | core-seconds | width (sites) | gate columns | lower bound (sites) | allowed (s, sites) |
|---|---|---|---|---|---|---|
| XX2_1 | 20 | 30 | 14 | 9 | 10 | 30, 13 |
| MUX2T_1 | 12 | 20 | 11 | 6 | 7 | 60, 9 |
| MAJ3_1 | 4 | 6 | 8 | 6 | 7 | 10, 8 |
| SCALE14 | 9 | 13 | 11 | 7 | 8 | 60, 10 |
| SCALE28 | 24 | 38 | 20 | 14 | 15 | 60, 19 |
| SCALE42 | 9 | 13 | 34 | 21 | 23 | 60, 29 |
| SCALE56 | 11 | 20 | 44 | 28 | 30 | 60, 39 |
| PASS18 | 24 | 39 | 18 | 9 | 10 | 60, 13 |
| PASS20 | 31 | 49 | 20 | 10 | 11 | 60, 14 |
| PASS20S | 47 | 73 | 24 | 10 | 11 | 60, 14 |
| PASS26 | 20 | 34 | 21 | 13 | 14 | 60, 18 |
| PASS58 | 114 | 181 | 55 | 29 | 31 | 240, 40 |

Targets missed: XX2_1 is 14 sites wide, more than 13; MUX2T_1 is 11 sites wide, more than 9; SCALE14 is 11 sites wide, more than 10; SCALE28 is 20 sites wide, more than 19; SCALE42 is 34 sites wide, more than 29; SCALE56 is 44 sites wide, more than 39; PASS18 is 18 sites wide, more than 13; PASS20 is 20 sites wide, more than 14; PASS20S is 24 sites wide, more than 14; PASS26 is 21 sites wide, more than 18; PASS58 is 55 sites wide, more than 40.

## Profile

One routing of PASS58's first placement with every gate spread one step, as an attempt runs it (`benches/budget.py --profile PASS58`, one core). PASS58 placement 0 level 1: 10.0 s without the profiler, 13.9 s with it; congestion left after 4 starts. The entries that took the most time of their own under cProfile:

| entry | calls | own (s) | share of the run | cumulative (s) |
|---|---|---|---|---|
| <method 'search' of 'sulvo._maze.Maze' objects> | 14378 | 4.9 | 35 % | 4.9 |
| <method 'add' of 'sulvo._maze.Conflicts' objects> | 7560 | 1.9 | 14 % | 1.9 |
| <built-in method sulvo._maze.fill_costs> | 3792 | 0.8 | 5 % | 0.8 |
| routing.py:590 _route_net | 3792 | 0.7 | 5 % | 8.2 |
| <method 'extend' of 'list' objects> | 339599 | 0.5 | 3 % | 0.9 |
| routing.py:514 <listcomp> | 322 | 0.5 | 3 % | 0.9 |
| routing.py:515 <genexpr> | 737861 | 0.3 | 2 % | 0.3 |
| routing.py:180 _owner | 45198 | 0.3 | 2 % | 0.4 |

## Time step

Delays and slews of the first input of XX2_1 against runs with a 0.25 ps fixed step and ngspice's default tolerances, at the four corners and the centre of the grid:

- accuracy XX2_1 A typ_1p20V_27C: 1.781 ps at most over 5 grid points
- accuracy XX2_1 A slow_1p08V_125C: 1.890 ps at most over 5 grid points
