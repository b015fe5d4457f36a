# Run-time budget

Made by `benches/budget.py` on CPUs 2,3 (`make bench` runs it on CPUs 0,1) on 2026-12-21, at commit 49237a3, with 2 cores given. Core-seconds are the CPU time of each command and of every process it waited for.

| part | wall (s) | core-seconds |
|---|---|---|
| unit tests | 132 | 136 |
| cell build | 274 | 426 |
| sign-off extraction | 3 | 4 |
| XX2_1 typ_1p20V_27C | 17 | 33 |
| XX2_1 slow_1p08V_125C | 18 | 33 |
| MUX2T_1 typ_1p20V_27C | 23 | 44 |
| MUX2T_1 slow_1p08V_125C | 26 | 47 |
| MAJ3_1 typ_1p20V_27C | 26 | 47 |
| MAJ3_1 slow_1p08V_125C | 28 | 48 |
| CMPR42_1 typ_1p20V_27C | 360 | 705 |
| CMPR42_1 slow_1p08V_125C | 355 | 684 |
| STANDIN typ_1p20V_27C | 247 | 455 |
| STANDIN slow_1p08V_125C | 260 | 483 |
| driven-input bench | 324 | 626 |
| block flow | 306 | 367 |
| signoff run | 1275 | 1939 |

STANDIN is five extracted MAJ3_1 in three levels (60 devices, five inputs, three outputs), a stand-in for CMPR42_1 and CMPR42_2. The grids are subsets of the kit's 7x7 index with both ends kept:

| cells | slews (ns) | loads (pF) |
|---|---|---|
| up to 3 inputs | 0.0186, 0.174, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| more than 3 inputs | 0.0186, 0.6408, 2.5074 | 0.001, 0.0648, 0.3 |

## Characterisation of the release

The release has 10 cells. The projection counts each of the 2 compressors as STANDIN and each of the other 8 as the slowest of XX2_1, MUX2T_1, MAJ3_1, CMPR42_1 at that corner.

| corner | small cell (core-s) | compressor (core-s) |
|---|---|---|
| typ_1p20V_27C | 705 | 455 |
| slow_1p08V_125C | 684 | 483 |

Projected: 12983 core-seconds, 108.2 minutes on two cores, against a budget of 25 minutes. The budget does not hold.

The parts of today's `make check` above, without STANDIN, took 52.8 minutes of wall time together, against 50 for the whole release.

## Cell build

Each cell is built alone with `sulvo build --jobs 2`. The lower bound is the gate columns at the contacted gate pitch, rounded up to whole sites.

| cell | wall (s) | core-seconds | width (sites) | gate columns | lower bound (sites) | allowed (s, sites) |
|---|---|---|---|---|---|---|
| XX2_1 | 31 | 47 | 14 | 9 | 10 | 30, 13 |
| MUX2T_1 | 13 | 22 | 11 | 6 | 7 | 60, 9 |
| MAJ3_1 | 4 | 7 | 8 | 6 | 7 | 10, 8 |
| CMPR42_1 | 239 | 364 | 83 | 32 | 34 | 60, 44 |
| SCALE14 | 10 | 16 | 11 | 7 | 8 | 60, 10 |
| SCALE28 | 25 | 42 | 20 | 14 | 15 | 60, 19 |
| SCALE42 | 9 | 14 | 34 | 21 | 23 | 60, 29 |
| SCALE56 | 15 | 29 | 44 | 28 | 30 | 60, 39 |
| PASS18 | 34 | 55 | 18 | 9 | 10 | 60, 13 |
| PASS20 | 38 | 61 | 20 | 10 | 11 | 60, 14 |
| PASS20S | 49 | 77 | 24 | 10 | 11 | 60, 14 |
| PASS26 | 31 | 50 | 23 | 13 | 14 | 60, 18 |
| PASS58 | 304 | 457 | 78 | 29 | 31 | 240, 40 |

Targets missed: XX2_1 took 31 s, more than 30; XX2_1 is 14 sites wide, more than 13; MUX2T_1 is 11 sites wide, more than 9; CMPR42_1 took 239 s, more than 60; CMPR42_1 is 83 sites wide, more than 44; SCALE14 is 11 sites wide, more than 10; SCALE28 is 20 sites wide, more than 19; SCALE42 is 34 sites wide, more than 29; SCALE56 is 44 sites wide, more than 39; PASS18 is 18 sites wide, more than 13; PASS20 is 20 sites wide, more than 14; PASS20S is 24 sites wide, more than 14; PASS26 is 23 sites wide, more than 18; PASS26 is 23 sites wide, wider than 21 at f58f97d; PASS58 took 304 s, more than 240; PASS58 is 78 sites wide, more than 40; PASS58 is 78 sites wide, wider than 55 at f58f97d.

## Profile

One routing of PASS58's first placement with every gate spread one step, as an attempt runs it (`benches/budget.py --profile PASS58`, one core). PASS58 placement 0 level 1: 12.0 s without the profiler, 15.5 s with it; congestion left after 4 starts. The entries that took the most time of their own under cProfile:

| entry | calls | own (s) | share of the run | cumulative (s) |
|---|---|---|---|---|
| <method 'search' of 'sulvo._maze.Maze' objects> | 14378 | 5.3 | 34 % | 5.3 |
| <method 'add' of 'sulvo._maze.Conflicts' objects> | 7560 | 2.1 | 14 % | 2.1 |
| <built-in method sulvo._maze.fill_costs> | 3792 | 0.9 | 6 % | 0.9 |
| routing.py:604 _route_net | 3792 | 0.7 | 5 % | 8.9 |
| <method 'extend' of 'list' objects> | 339599 | 0.5 | 3 % | 0.9 |
| routing.py:528 <listcomp> | 322 | 0.5 | 3 % | 0.9 |
| routing.py:223 _build | 1 | 0.4 | 2 % | 2.3 |
| routing.py:194 _owner | 45198 | 0.3 | 2 % | 0.4 |

## Time step

Delays and slews of the first input of XX2_1 against runs with a 0.25 ps fixed step and ngspice's default tolerances, at the four corners and the centre of the grid:

- accuracy XX2_1 A typ_1p20V_27C: 1.781 ps at most over 5 grid points
- accuracy XX2_1 A slow_1p08V_125C: 1.890 ps at most over 5 grid points

The driven-input bench's delays, output slews and pin slews against the same runs at the ceiling it had before, every input under both loadings (`benches/driven.py --accuracy`):

- accuracy XX2_1 typ_1p20V_27C: 0.517 ps at most over 80 figures against a 2 ps ceiling, 0.26 of the limit at most
- accuracy MUX2T_1 typ_1p20V_27C: 0.385 ps at most over 60 figures against a 2 ps ceiling, 0.19 of the limit at most
- accuracy MAJ3_1 typ_1p20V_27C: 0.492 ps at most over 60 figures against a 2 ps ceiling, 0.25 of the limit at most
- accuracy CMPR42_1 typ_1p20V_27C: 0.726 ps at most over 1440 figures against a 2 ps ceiling, 0.36 of the limit at most
- accuracy sg13g2_xor2_1 typ_1p20V_27C: 0.644 ps at most over 40 figures against a 2 ps ceiling, 0.32 of the limit at most
- accuracy sg13g2_mux2_1 typ_1p20V_27C: 0.457 ps at most over 60 figures against a 2 ps ceiling, 0.23 of the limit at most
- accuracy XX2_1 slow_1p08V_125C: 0.858 ps at most over 80 figures against a 2 ps ceiling, 0.43 of the limit at most
- accuracy MUX2T_1 slow_1p08V_125C: 0.528 ps at most over 60 figures against a 2 ps ceiling, 0.26 of the limit at most
- accuracy MAJ3_1 slow_1p08V_125C: 0.782 ps at most over 60 figures against a 2 ps ceiling, 0.39 of the limit at most
- accuracy CMPR42_1 slow_1p08V_125C: 1.212 ps at most over 1440 figures against a 2 ps ceiling, 0.61 of the limit at most
- accuracy sg13g2_xor2_1 slow_1p08V_125C: 1.208 ps at most over 40 figures against a 2 ps ceiling, 0.60 of the limit at most
- accuracy sg13g2_mux2_1 slow_1p08V_125C: 0.748 ps at most over 60 figures against a 2 ps ceiling, 0.37 of the limit at most
