# Run-time budget

Made by `benches/budget.py` on CPUs 2,3 (`make bench` runs it on CPUs 0,1) on 2026-12-22, at commit a57863b, with 2 cores given. Core-seconds are the CPU time of each command and of every process it waited for.

| part | wall (s) | core-seconds |
|---|---|---|
| unit tests | 63 | 63 |
| cell build | 92 | 139 |
| sign-off extraction | 1 | 2 |
| XX2_1 typ_1p20V_27C | 13 | 26 |
| XX2_1 slow_1p08V_125C | 14 | 26 |
| MUX2T_1 typ_1p20V_27C | 18 | 35 |
| MUX2T_1 slow_1p08V_125C | 18 | 35 |
| MAJ3_1 typ_1p20V_27C | 17 | 33 |
| MAJ3_1 slow_1p08V_125C | 18 | 35 |
| CMPR42_1 typ_1p20V_27C | 748 | 1483 |
| CMPR42_1 slow_1p08V_125C | 748 | 1482 |
| driven-input bench | 126 | 249 |
| between-points bench | 151 | 291 |
| block flow | 113 | 144 |
| signoff run | 435 | 684 |

The grids span the kit's 7x7 index with both ends kept (Characterisation, section Tables):

| cells | slews (ns) | loads (pF) |
|---|---|---|
| up to 3 inputs | 0.0186, 0.0569, 0.174, 0.3294, 0.6408, 1.263, 2.5074 | 0.001, 0.005, 0.01, 0.0234, 0.039, 0.108, 0.3 |
| more than 3 inputs | 0.0186, 0.174, 0.3294, 0.6408, 1.263, 2.5074 | 0.001, 0.0025, 0.005, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.3 |

## Characterisation of the release

The release has 10 cells. The projection counts each of the 2 compressors as the slowest of CMPR42_1 and each of the other 8 as the slowest of XX2_1, MUX2T_1, MAJ3_1 at that corner.

| corner | small cell (core-s) | compressor (core-s) |
|---|---|---|
| typ_1p20V_27C | 35 | 1483 |
| slow_1p08V_125C | 35 | 1482 |

Projected: 6492 core-seconds, 54.1 minutes on two cores, against a budget of 25 minutes. The budget does not hold.

The parts of today's `make check` above took 42.9 minutes of wall time together, against 50 for the whole release.

## Cell build

Each cell is built alone with `sulvo build --jobs 2`. The lower bound is the gate columns at the contacted gate pitch, rounded up to whole sites.

| cell | wall (s) | core-seconds | width (sites) | gate columns | lower bound (sites) | allowed (s, sites) |
|---|---|---|---|---|---|---|
| XX2_1 | 13 | 18 | 14 | 9 | 10 | 30, 13 |
| MUX2T_1 | 6 | 10 | 11 | 6 | 7 | 60, 9 |
| MAJ3_1 | 1 | 2 | 8 | 6 | 7 | 10, 8 |
| CMPR42_1 | 74 | 110 | 83 | 32 | 34 | 60, 44 |
| SCALE14 | 4 | 7 | 11 | 7 | 8 | 60, 10 |
| SCALE28 | 13 | 21 | 20 | 14 | 15 | 60, 19 |
| SCALE42 | 4 | 6 | 34 | 21 | 23 | 60, 29 |
| SCALE56 | 7 | 13 | 44 | 28 | 30 | 60, 39 |
| PASS18 | 14 | 23 | 18 | 9 | 10 | 60, 13 |
| PASS20 | 19 | 29 | 20 | 10 | 11 | 60, 14 |
| PASS20S | 23 | 37 | 24 | 10 | 11 | 60, 14 |
| PASS26 | 16 | 27 | 23 | 13 | 14 | 60, 18 |
| PASS58 | 93 | 144 | 67 | 29 | 31 | 240, 40 |

Targets missed: XX2_1 is 14 sites wide, more than 13; MUX2T_1 is 11 sites wide, more than 9; CMPR42_1 took 74 s, more than 60; CMPR42_1 is 83 sites wide, more than 44; SCALE14 is 11 sites wide, more than 10; SCALE28 is 20 sites wide, more than 19; SCALE42 is 34 sites wide, more than 29; SCALE56 is 44 sites wide, more than 39; PASS18 is 18 sites wide, more than 13; PASS20 is 20 sites wide, more than 14; PASS20S is 24 sites wide, more than 14; PASS26 is 23 sites wide, more than 18; PASS26 is 23 sites wide, wider than 21 at f58f97d; PASS58 is 67 sites wide, more than 40; PASS58 is 67 sites wide, wider than 55 at f58f97d.

## Profile

One routing of PASS58's first placement with every gate spread one step, as an attempt runs it (`benches/budget.py --profile PASS58`, one core). PASS58 placement 0 level 1: 4.9 s without the profiler, 6.3 s with it; congestion left after 4 starts. The entries that took the most time of their own under cProfile:

| entry | calls | own (s) | share of the run | cumulative (s) |
|---|---|---|---|---|
| <method 'search' of 'sulvo._maze.Maze' objects> | 14378 | 2.4 | 38 % | 2.4 |
| <method 'add' of 'sulvo._maze.Conflicts' objects> | 7560 | 0.9 | 14 % | 0.9 |
| <built-in method sulvo._maze.fill_costs> | 3792 | 0.3 | 5 % | 0.3 |
| routing.py:604 _route_net | 3792 | 0.2 | 4 % | 3.6 |
| routing.py:528 <listcomp> | 322 | 0.2 | 3 % | 0.4 |
| <method 'extend' of 'list' objects> | 339599 | 0.2 | 3 % | 0.3 |
| routing.py:194 _owner | 45198 | 0.2 | 3 % | 0.2 |
| routing.py:223 _build | 1 | 0.2 | 2 % | 1.0 |

## Time step

Delays and slews of the first input of XX2_1 against runs with a 0.25 ps fixed step and ngspice's default tolerances, at the four corners and the centre of the grid:

- accuracy XX2_1 A typ_1p20V_27C: 1.781 ps at most over 5 grid points
- accuracy XX2_1 A slow_1p08V_125C: 1.756 ps at most over 5 grid points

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
