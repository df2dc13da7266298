# Generator statistics (`make bench-gen`)

Recorded on 2026-12-16 on an 8-core machine of the `chip` kind (6 cores given to the run), one cell after another. Lower bound: rows of fingers at the Euler bound on breaks (see README). Solve times are wall-clock; the layouts do not depend on them (deterministic CP-SAT budgets).

| cell | devices | fingers | width (sites) | lower bound (sites) | area (um2) | breaks n/p | Euler bound n/p | place (s) | route (s) |
|---|---|---|---|---|---|---|---|---|---|
| buf_2 | 6 | 6 | 7 | 7 | 13.14 | 1/1 | 1/1 | 0.3 | 9.6 |
| dfbbp_1 | 32 | 32 | 33 | 23 | 61.93 | 9/10 | 3/3 | 10.0 | 70.3 |
| dfrtp_1 | 26 | 26 | 27 | 21 | 50.67 | 7/7 | 3/4 | 8.7 | 56.4 |
| dfstp_1 | 26 | 26 | 28 | 21 | 52.55 | 7/7 | 2/4 | 11.0 | 55.5 |
| inv_1 | 2 | 2 | 3 | 3 | 5.63 | 0/0 | 0/0 | 0.1 | 5.6 |
| nand2_1 | 4 | 4 | 4 | 4 | 7.51 | 0/0 | 0/0 | 0.1 | 8.1 |
| tiehi_1 | 2 | 2 | 3 | 3 | 5.63 | 0/0 | 0/0 | 0.0 | 0.3 |
| tielo_1 | 2 | 2 | 3 | 3 | 5.63 | 0/0 | 0/0 | 0.0 | 0.4 |

Whole library generation: 275.2 s
