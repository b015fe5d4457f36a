# Run-time budget

Made by `make bench` (`taskset -c 0,1 python benches/budget.py`) on 2026-12-20, at commit ce9af8e, with 2 cores given. Core-seconds are the CPU time of each command and of every process it waited for.

| part | wall (s) | core-seconds |
|---|---|---|
| unit tests | 26 | 30 |
| cell build | 65 | 103 |
| sign-off extraction | 2 | 2 |
| MAJ3_1 typ_1p20V_27C | 20 | 38 |
| MAJ3_1 slow_1p08V_125C | 23 | 45 |
| STANDIN typ_1p20V_27C | 303 | 585 |
| STANDIN slow_1p08V_125C | 414 | 817 |
| signoff run | 219 | 435 |

STANDIN is five extracted MAJ3_1 in three levels (60 devices, five inputs, three outputs), a stand-in for CMPR42_1 and CMPR42_2. The grids are subsets of the kit's 7x7 index with both ends kept:

| cells | slews (ns) | loads (pF) |
|---|---|---|
| up to 3 inputs | 0.0186, 0.174, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| more than 3 inputs | 0.0186, 0.6408, 2.5074 | 0.001, 0.0648, 0.3 |

## Characterisation of the release

The release has 10 cells. The projection counts each of the 2 compressors as STANDIN and each of the other 8 as MAJ3_1, at both corners.

| corner | small cell (core-s) | compressor (core-s) |
|---|---|---|
| typ_1p20V_27C | 38 | 585 |
| slow_1p08V_125C | 45 | 817 |

Projected: 3463 core-seconds, 28.9 minutes on two cores, against a budget of 25 minutes. The budget does not hold.

The parts of today's `make check` above, without STANDIN, took 5.9 minutes of wall time together, against 50 for the whole release.

## Time step

Delays and slews of the first input of MAJ3_1 against runs with a 0.25 ps fixed step and ngspice's default tolerances, at the four corners and the centre of the grid:

- accuracy MAJ3_1 A typ_1p20V_27C: 1.012 ps at most over 5 grid points
- accuracy MAJ3_1 A slow_1p08V_125C: 1.521 ps at most over 5 grid points
