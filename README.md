# supply-hush: `sky130_sh_sc_12t`

A SKY130 standard-cell library, together with the C++ tool that generates it, for mixed-signal designers.
Its purpose is to answer one question: does a current-steered flip-flop still hold up on SKY130 once process
spread and mismatch are added? That D flip-flop has asynchronous active-low SET_B and RESET_B, and comes in
four topologies: static CMOS, CS-CMOS, CSL and CBL. Every cell is generated from a hand-written
transistor schematic, drawn on a 12-track template, checked for DRC and LVS, extracted, characterised,
and placed and routed in a real block.

## Two commands

On a fresh machine of the `chip` kind (the EDA tools and the PDK come with it):

```
make setup && make          # builds the tool, every cell, every view, the routed block and the reports
make setup && make test     # all of the above, then every check (ctest); .ci/run runs this
```

`make unmet` prints what the spec (`spec/`) promises that this build and the last `make test` do not meet (below,
"What the library promises"); `.ci/run` prints it last. `make release` refuses while it holds a row.

`make setup` runs `flow/setup.sh`. That script checks the tools and the PDK and pip-installs any Python
package that is missing. It then configures the C++ tool. Running it twice is harmless.

**How long CI takes.** `.ci/run` on a fresh clone with an empty HOME, pinned to 2 cores of this
8-core machine (`taskset -c 0,1`), at f5d5a04 (all 27 cells laid out, the comparison report):
**green, 99/99 checks, 25.1 min of wall time, 49.4 CPU-minutes** (user + sys, the kernel's account of
every process; checks 965 CPU-s, drc_arrays 279 s of wall time the longest, the comparison report 491
(265 / 113 / 112 at tt / ss / ff; its ngspice sessions then kept every run's vectors, up to 989 MB;
the commit after it frees them: 395 CPU-s and 254 MB on 8 cores), characterisation 462, generation 304).
At 7abf5f4, before the report, the same run took 17.6 min and 34.5 CPU-minutes. At 804339c the same run took 23.8 min and 46.1 CPU-minutes on a busier
host (its tool build 189 CPU-s against 130 at 7abf5f4). At 23f7820 the
same run took 20.7 min and 40.8 CPU-minutes, at 58aa0b3 30.0 min and 59.4, at 741fffc
it was red after 83 minutes and 151 CPU-minutes. CPU time on this machine drifts with the load of
its host: during the 804339c run the same compile of the tool took 189 CPU-s against 103 at 23f7820,
and the old characteriser took 1263 CPU-s on 2 cores where it had taken 746, so compare figures taken
at the same time (below, characterisation).

- **`make` and `make test` run in parallel**: `-j` from `nproc` (the Makefile sets it; the two commands
  stay as they are), every job in its own scratch folder, one thread per ngspice. Layout generator jobs
  hold one of `GEN_SLOTS` slots (one per GiB of memory: one generator process stays under 1 GB),
  `flow/machine/slot.sh`. Characterisation is one make job per cell and corner, flops first.
- **The cost table.** `make test` ends by printing `build/reports/ci_cost.md` (then ctest's summary line
  again): CPU and wall time of every stage (setup, tool build, each cell's generation, Magic views,
  characterisation per cell and corner with a sum per corner, each bench, the block steps, the reports,
  each check), the whole run's wall and CPU from the kernel, and a projection for every cell of the release from
  the measured per-cell costs. `make cost` rewrites it from the records so far (`build/cost/`).
- **The budget.** CI on 2 cores within 45 minutes (`spec/figures.txt` `ci_2core_wall`):
  90 CPU-minutes with perfect overlap. Each kind of stage has a CPU budget (`spec/budgets.txt`, sized
  for every cell of the release): the checks 1300 CPU-s, characterisation 600 (the figure `char_cpu`:
  every characterised cell at the three corners in 10 CPU-minutes), layout generation 600, the
  pending cells' generation and the clk2q benches 250 each, the comparison report 600, the tool build,
  sizing and the block 150 each, the rest 10–100; 4370 CPU-s (72.8 CPU-min) in all, the rest of the 90 left for imperfect
  overlap on 2 cores and time no record covers. The cost table's "By kind of stage" gives each
  kind's budget beside its CPU and marks it **over** where the CPU exceeds it. The projection for the
  whole release may take at most 80 CPU-minutes (figure `brief_cpu_projected`).
- **Where the 46 CPU-minutes go** (the 804339c run): the 88 checks 615 CPU-s (drc_arrays 86 s of
  wall time the longest), characterisation 554 (182 / 179 / 194 at tt / ss / ff; dfbbp_1 70–76 per
  corner), layout generation 420, the nine layout-pending cells' generation 253, the clk2q benches
  277, CS-CMOS sizing 230, the tool build 189. At 23f7820 the checks took 793 and characterisation
  746 (239 / 246 / 260; dfbbp_1 79–98), on a host that compiled the tool in 103 CPU-s.
- **Projection** (same table): the release's 27 cells about 63 CPU-minutes, 32 min on 2 cores with
  perfect overlap; with the next release (scan flops, a 2x drive of each flop; 42 cells) about
  113 CPU-minutes, 57 min. Cells not laid out yet are costed as the CS-CMOS cell of the same function
  (with their own generation, measured), and the low-noise cells have no characterisation yet, so both
  figures are low.

What keeps it down:
- every ngspice bench loads only the kit's FET models (`flow/char/kitmodels.py`, `chr::fet_models`)
  and runs one thread (below);
- characterisation runs one ngspice session per cell and corner, one instance at a time, and seeds
  each setup/hold search from its found neighbours ("Conventions used in characterisation");
- planted faults re-run only what they damage (one cell, one layout, the typical corner; `DRC_ONLY`,
  `LVS_ONLY`);
- a check reads what make has already simulated (the kit flops' clk2q results, the CS flops'
  operating points) rather than simulating it again, and no two checks compare the same file;
- the KLayout deck runs once over all DRC layouts; the XOR compares each cell only with the kit cells
  within one site of its width;

## What the library promises: `spec/` and the unmet list

`spec/` is the specification as data, one file a concept (`spec/README.md`): the library's template figures,
the corners (section, temperature, VDD, the kit RC rules each is paired with in the block flow, and
which steps run at each), every cell of this release (`brief` in `spec/cells.txt`) and of the next with its style, function,
kind and the views not built yet (with why), the checks that prove each view, the use cases, the
planted faults, the figures with their limits, the block's constraints and the stated swings.
`flow/spec/spec.py` is its reader for the scripts, the Makefile (`flow/spec.mk`) and CMake (`tests/spec.cmake`);
the C++ tool reads the corners and swings with `tool/src/spec/`.

- **Nothing is skipped silently.** The cell lists of the Makefile and of every check that loops over
  cells come from `spec/cells.txt`. A cell whose layout the spec says is built but whose `.mag` (or
  GDS, LEF macro, generator log, datasheet) is missing fails the check, naming it; a pending view is
  the spec's word, never inferred from a missing file. `spec_mag_removed` plants a removed `.mag` and
  shows lvs_cells and the array builder fail on it, and pass once a spec copy marks the cell not built.
- **The unmet list** (`flow/spec/unmet.py`, `make unmet`, `build/reports/unmet.txt`): for every cell,
  each pending view with why, and each view the spec says is built whose file is missing or one of whose
  checks (`spec/views.txt`) did not pass in this run (read from ctest's JUnit results,
  `build/reports/ctest.xml`); every use case, planted fault and figure whose checks did not all pass
  (a check that does not exist yet is a row: "not built"); the CI time on 2 cores against its 45
  minutes (measured, or on more cores the CPU time / 2, the least 2 cores could take); the
  characterisation's CPU, every `shchar --only-corner` job summed, against its 600 CPU-s (with the
  sum per corner; a cell with a Liberty view not measured at a corner, or a failed job, is a row);
  the cost table's projection for the whole release against its 80 CPU-minutes (`cost_report.py`
  writes it to `build/reports/ci_projection.txt` beside the table; the list only reads it); and cell
  folders the spec does not list. It ends with `unmet: N`. `make release` exits 1 while N > 0
  (`unmet_release` shows it refuses, allows a planted spec whose every row is met, and refuses again
  when one check of that spec fails). The generation limits (CPU, memory, width: below, "Generation
  cost") are measured on every cell of the release; `unmet_gen_limits` shows on made-up records that
  every cell at its limit holds them and one cell one step past any of them (0.1 CPU-s, 1 MB, 1 site;
  a laid-out and a pending cell) is a row naming it, as is a cell not measured or whose generation
  failed. `unmet_ci_budget` does the same for the CI-cost figures: the 2-core time (measured on 2
  cores, and on more from the CPU time or the wall time), the characterisation CPU (0.1 CPU-s past
  at each corner, and on the job of a cell without Liberty; a job missing or failed) and the
  projection (0.1 min past); it also shows the budgets fit the CI budget and the cost table marks a
  kind 0.1 CPU-s over its budget.

## No result depends on seconds

Work is bounded by counts everywhere: vectors and steps in the benches, bisection rounds in
characterisation, CP-SAT's deterministic time in the generator. A loaded or slow machine takes longer
but gives the same layouts, Liberty files and verdicts.

- **The one hang guard.** A wall-clock limit stays only to stop a tool that hangs:
  `SH_HANG_GUARD_S`, 7200 s for one tool run by default (a whole CI run has 3600 s). It sits in
  `flow/machine/hang_guard.py` (ngspice in `func_spice`, the clk2q bench and `char_resim`, Yosys in
  `char_yosys`, OpenSTA in `char_sta`) and `tool/src/solve/hang_guard.hpp` (the generator's CP-SAT
  placement and routing; a solve that stops unproven before spending its deterministic budget was
  stopped by the guard, since nothing else stops it early). Hitting it is a **machine fault**: one line
  `machine fault: <stage> still running after the N s hang guard ...`, exit 75, no output written,
  never a failed cell or a check verdict. A planted-fault harness that sees exit 75 reports a machine
  fault, not a catch. The cost table lists machine faults apart from failures.
- **ctest has no TIMEOUT.** `machine_no_wall_limits` fails on any subprocess timeout, ctest TIMEOUT,
  `timeout` command or solver wall limit written outside the guard.
- **One thread per ngspice.** ngspice takes its OpenMP thread count from `num_threads` in the
  `.spiceinit` of the folder it runs in (2 when unset), not from OMP_NUM_THREADS. Every bench writes
  that file (`flow/machine/ngspice_threads.py`; `tool/src/char/ngspice.cpp`). With two threads each,
  side by side on every core, their idle threads spin: the 75 checks took 1708 CPU-s on 8 cores with
  two threads each, and 726 CPU-s on 6 cores with one (func_spice 160 s of wall time before, 24 s after;
  same verdicts, and every committed figure unchanged).

## Dependencies

| what | version seen | where it comes from |
|---|---|---|
| SKY130 PDK `sky130A` | open_pdks build in `$PDK_ROOT` (`/opt/pdk`) | machine image |
| Magic | 8.3.629 | machine image (`magic`) |
| Netgen | 1.5.321 | machine image |
| ngspice | 45 | machine image |
| KLayout | 0.30.8 (binary); Python module `klayout` 0.30.12 | machine image; pip if missing |
| OpenROAD / OpenSTA | 26Q2 / 3.1.0 | machine image (`openroad`, `sta`) |
| Yosys, Icarus Verilog | 0.69, 13.0 | machine image |
| OR-Tools (CP-SAT, C++) | 9.15 | `/opt/or-tools` (machine image) |
| Boost (Graph) | 1.83 | Debian package on the image |
| CMake, g++ | 3.31.6, 12.4 | Debian |
| Python 3.11 with numpy 2.x, matplotlib 3.11 | | image; `flow/setup.sh` pip-installs what is missing |

The build never compiles with `-march=native`: gcc 12 miscompiles under it on some hosts.

## Layout of the repository

- `cells/<cell>/`: one folder per cell, as in the skywater-pdk libraries. Each holds:
  - the hand schematic `<cell>.spice`, which is the LVS reference;
  - the function `<cell>.func` (a bias cell lists its analog pins there: `analog IREF`);
  - the generated `.mag` source;
  - a generated `README.md` datasheet.
- `spec/`: the specification as data (`spec/README.md`), read through `flow/spec/spec.py` (Python, make, CMake)
  and `tool/src/spec/` (C++). Among its files: `corners.txt`, the PVT corners (model section,
  temperature, VDD) and the steps that run at each, and `swings.txt`, the stated output swing of each
  reduced-swing cell per corner and pin. No other source file writes a corner name
  (`spec_corners_one_place`), and `shgen template` must give the template figures of `library.txt`
  (`spec_template`).
- `lib/`: the library views. All are generated and committed, and a test checks that they equal what
  `make` regenerates:
  - `sky130_sh_sc_12t.lef` (SITE `unitsh12t` and the macros);
  - `sky130_sh_sc_12t__<corner>.lib`, one per corner `spec/corners.txt` marks `char`
    (`tt_025C_1v80`, `ss_100C_1v60`, `ff_n40C_1v95`);
  - `sky130_sh_sc_12t.v` (behavioural Verilog with specify blocks). Its path delays come from the
    Liberty file of the typical corner (tt) at 0.06 ns and 5 fF. Each timing check takes the largest value of its table, with a floor
    of 0. Icarus (`-gspecify`) uses the path delays but does not support the timing checks; it warns and
    ignores them.
  - `sky130_sh_sc_12t.cdl`.
- `tool/`: the C++ tool, one CMake project, with kit data kept apart from the algorithms.
  - `tech/`: rule values read from the kit's Magic tech file by rule id.
  - `template/`: the 12-track template.
  - `netlist/`: the schematic reader.
  - `place/`: folding into fingers, the CP-SAT placer, and the Euler bound (Boost Graph).
  - `route/`: the CP-SAT router and the negotiated-congestion seed router.
  - `layout/`: geometry, the frame, synthesis, composition from slices, and the fill of metal holes
    below met1.7/met2.7 (`holes.cpp`).
  - `write/`: `.mag` and LEF writers.
  - `char/`: ngspice characterisation and the Liberty writer.
  - `size/`: CS-CMOS sizing (VT extraction, the Vx condition, M3/M4/M5).
  - `cli/`: thin front ends `shgen`, `shchar` and `shsize`.
- `flow/`: the Magic, OpenROAD and KLayout scripts, the bench and report scripts, and one
  `flow/<area>.mk` per area. `flow/cs/cs_flop.py` writes a CS-CMOS flop schematic from a static one;
  `flow/lowswing/nand_flop.py` writes a CSL or CBL flop from its gate-level description
  (`flow/lowswing/<function>.gates`) and the family's gates. `flow/machine/` is about the machine the
  run is on: the hang guard (`hang_guard.py`), the per-stage cost record (`run_stage.py`) and its table
  (`cost_report.py`), where a cell's generation left its record, MACRO and log and the one reader of a
  MACRO's width (`gen_outputs.py`, for the unmet list and the generator's statistics), and the slots
  that bound memory-heavy jobs (`slot.sh`).
- `study/cs/`: the hand-written CS-CMOS gate topologies that `shsize` sizes into library cells.
- `study/csl/`, `study/cbl/`: the CSL and CBL topologies and their sizing study (`csl_cbl_notes.md`, with
  the script `csl_cbl_check.py` that reproduces its tables at schematic level).
- `study/flops/`: why the current-steered flops miss their design intent (`causes.md`, with the benches
  that show each cause on the extracted netlists).
- `doc/`: the comparison report (`report.md`, its plots in `report/`), the library index and generator
  statistics.
- `tests/`: the checks. `tests/<area>.cmake` registers them; `tests/checks/` holds the scripts.
  `tests/cases/` holds inputs the project wrote itself.

## The template (`build/tool/shgen template`)

The rule values are read from `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` by rule id. Every figure
is checked, not assumed: the DRC arrays below exercise it.

| figure | value (um) | from |
|---|---|---|
| row height (12 tracks) | 4.080 | library definition |
| track pitch / first track | 0.340 / 0.170 | library definition |
| SITE `unitsh12t` width (= gate pitch) | 0.460 | library definition |
| VPWR/VGND met1 rail width | 0.480 | library definition |
| VBP met1 track centre / width | 3.570 / 0.190 | track 10; met1.2 to the VPWR rail; met1.6 area in fill_1 |
| nwell bottom edge / overhang | 1.900 / 0.190 | nwell.1, nwell.2a |
| highest n-diffusion edge | 1.560 | diff/tap.9 = 0.340 |
| lowest p-diffusion edge | 2.080 | diff/tap.8 = 0.180 |
| highest p-tap edge | 1.770 | diff/tap.11 = 0.130 |
| lowest n-tap edge | 2.080 | diff/tap.10 = 0.180 |
| diffusion to cell edge | 0.135 | half of diff/tap.3 = 0.270 |
| max tap-cell to tap-cell pitch (origin to origin) | **28.98** | LU.2 / LU.3 (diffusion within 15 um of a tap of the right type) |

**Tap distance.** Place a `tapvpwrvgnd_1` at least every 28.98 um in every row, measured origin to
origin, and within 14.49 um of each row end. This limit comes from the latch-up rules LU.2 (N-diff to
P-tap < 15 um) and LU.3 (P-diff to N-tap < 15 um), which only Magic's `drc(full)` style checks.
Two checks show the limit is real:
- `drc_arrays` places a row of inverters between taps at exactly this pitch, and it is clean;
- `latchup_limit` places the taps 1.5 times as far apart, and that must give LU errors.

**Other template rules.**
- Row cells carry no taps; the tap cell is the only well tie.
- Implants (nsdm/psdm), npc and areaid.standardc are generated by Magic's GDS output. Magic only emits
  areaid.standardc for cells that contain transistors, so taps and fills do not get it, exactly as with
  the kit's cells.
- The VBP track runs through every cell, tap and fill included, and abuts along a row. It never touches
  the rails.

## How the cells are generated (`shgen`)

1. **Folding.** The hand schematic (nfet_01v8 and pfet_01v8) is folded into equal fingers that fit
   the row. A gate longer than 0.15 um spans more columns (see the CS-CMOS section below). A pfet on VGND
   (CS-CMOS M3) reaches the rail through a li1 strap down the cell, so no gate may stand within one
   column of that strap. A pfet gated by VBP is contacted to the VBP track.
2. **Placement.** A CP-SAT model (OR-Tools, one worker) places the fingers.
   - It chooses each finger's gate column (0.23 um grid) and its orientation.
   - Fingers two columns apart share diffusion and must agree on that net and on width. An island may
     hold any number of fingers: gates four columns apart are the first and third of one island, with a
     finger between them sharing with both (until 7abf5f4 the model forbade four columns outright,
     so no island held more than two fingers and every longer chain cost a break).
   - A diffusion break costs five columns (diff/tap.3 with licon.5a, licon.11 and poly.7 at both ends).
   - Columns whose n and p gates are on different nets, as in transmission gates, get two poly contacts.
     Rules keep those contacts feasible.
   - No column cut may be crossed by more than five nets, so that the cell stays routable.
   - The objective puts width first, then breaks, routing density and wire span.
   - It fills the row left to right first (a decision strategy on the columns), so a first placement
     comes at once. Every improving placement the search finds is kept, best first: a placement the
     router cannot route is followed by the next one of the same search, not by a new search.
   - Its deterministic budget grows with the square of the device count (0.015 s per device², at
     least 1 s, at most 6 s: a NAND2 1 s, a flop of 20 devices or more 6 s). At 6, 8 and 10 s
     dfrtp_1 and dfstp_1 get byte-identical layouts and dfbbp_1 one of the same width and breaks; 8 s
     cost dfbbp_1 64.7 CPU-s in a CI run on all eight cores of this machine (7323ec7; 45.5 on two
     cores at 7abf5f4), over its limit of 60.
3. **Euler bound.** Boost Graph computes the Euler lower bound on diffusion breaks per row. The test
   `gen_euler` asserts that the solver reaches it for every series-parallel cell.
4. **Routing.** A negotiated-congestion (PathFinder) maze router proposes; a CP-SAT model on the
   li1/met1 grid judges, and searches only where the maze router found nothing.
   - The grid has columns every 0.23 um and tracks every 0.34 um. li1 uses tracks 1–10, met1 tracks 1–9
     (track 10 is VBP, which the router never touches), and mcon tracks 1–8.
   - It chooses nodes, edges and vias per net, with one commodity flow per net to connect its terminals.
   - The spacing rules are clauses: li.3, met1.2, mcon.2, poly.2 between poly-contact pads, and li.3
     against the li.5 end extension of contact straps.
   - It chooses a poly-contact track per gate piece, legal under licon.14.
   - Every input and output keeps two pin access points where an mcon can land from above.
   - **The maze routing is kept when the model accepts it as it is**: every variable of the model fixed
     to the maze routing's value (`fix_variables_to_their_hinted_value`), so presolve alone decides,
     in milliseconds. The maze router negotiates access points as well as wires: a slice's met2 net
     reaches its track inside the negotiation, a port with a lone poly pad grows its two points there,
     and other nets' met1 and vias are priced away from them (mcon.2, met1.2). Dead ends are trimmed:
     the model rejects metal that carries no flow.
   - **Order of tries.** The placements of one search as narrow as its best, each with the maze router
     alone; then, for a cell of at most 16 fingers (a gate, a slice), the model's own search on the
     best (budget 0.25 s per device, at least 3 s, stopping at its first routing); then the wider
     placements of that search once a second search found none as narrow that routes (at once when
     none as narrow has legal poly-contact tracks, and on a cell of more than 16 fingers, where a second
     search would cost a whole placement budget while the maze router tries a placement in under a
     second). When nothing routes, those placements are excluded
     and the cell is placed again, one site wider after two failures. On a flop the model's search cost
     minutes and gigabytes and found nothing the next placement did not.
   - Every budget is a deterministic count with one worker, so every machine generates the same layout.
   - **Shorter fingers.** Neighbouring gates need poly-contact tracks two apart (poly.2). Tall fingers in
     both rows can leave a single legal track between them (licon.14): a CSL NAND3's stack under its
     1.00 um load fingers. When every placement of a cell has failed on that, the cell is folded again
     with n fingers low enough for track 3 and p fingers high enough for track 6 (`short_finger_limits`
     in `layout/synth.cpp`), and placed afresh. Cells that route with full fingers never reach this step,
     so their layouts do not change.
5. **Composed cells.** A cell of more than 40 fingers (the CS-CMOS flops, ~70) is too large for one
   placement and routing model, so `tool/src/layout/compose.cpp` draws it as slices.
   - **Cutting.** The schematic is cut at its logic nodes, the nets that drive a gate. A slice holds the
     devices joined by other nets: series stacks and a CS gate's node X. It also holds the pull-up and
     pull-down that drive one node, or the two devices of a transmission gate.
   - **Order.** The slices are ordered along the row by a deterministic local search. It first minimises
     the number of nets crossing a slice, then the met2 length.
   - **Joining.** Each slice is synthesised as a row cell (steps 1–4, a placement budget of 2 s), one
     after another (one solver model in memory at a time). Slices that are the same gate on other nets
     are placed once: the placer sees net names made canonical (`place/memo.cpp`), so a remembered
     placement is the one a fresh search would give, whichever slice came first. A slice whose access
     point is a lone via landing that cannot grow to li.6's area is rejected like an unroutable one. Every
     net that leaves a slice gets exactly one access point, on a met1 track assigned to that net
     (left-edge assignment over tracks 1–8). The router keeps other nets' access points off its eight
     neighbours. The slices abut, and each such net is joined by an mcon, via1 and a horizontal met2
     wire on its track (via.5a and met2.5 enclosure along the wire). The cell's LEF therefore has met2
     obstructions.
   - **Taps.** A cell wider than the tap pitch (LU.2/LU.3: 28.98 um) cannot rely on the row's tap cells,
     so it carries tap columns between slices. Each diffusion is within half the tap pitch of one.
     This is the one exception to "no taps inside row cells", and it cannot be avoided at that width.
     Such a cell ties its wells to the rails, like the tap cell, so it has no VPB/VNB pins. Its
     schematic puts the bodies on VPWR/VGND (`flow/cs/cs_flop.py` says so in its header).
6. **Bad input.** An unknown device, a floating net, a malformed netlist, a cell that cannot be drawn or
   routed, or a solver that spends its deterministic budget without a solution each gives one error line
   naming the cell and the cause, exit 1, and no output. A solver stopped by the hang guard (below,
   "No result depends on seconds") is a machine fault instead: exit 75, no output, the stage named.

**Generation cost.** Limits in `spec/figures.txt`: one `shgen cell` of a flop at most
60 CPU-s, of any other cell 10 CPU-s, at most 1 GB of memory, and no cell wider than before the rework
(`spec/widths.txt`, figure `gen_width`). `make test` also generates the layout-pending cells
(`bench-gen-pending`, into `build/bench_gen/`), so the unmet list measures every cell of the release:
the laid-out ones from `make`'s own generation records, the pending ones from these; a cell not
measured, or whose generation failed, is a row. `make test` prints the table of every cell
(`build/reports/generation.md`: CPU and peak memory beside the limits, width beside its lower bound, the
library LEF and its width limit) from those records, generating nothing twice. The lower bound
(`place::width_lower_bound`, printed on each generator report line) counts, in each row, two columns
per finger of L 0.15 (more for a longer gate), three more per break the Euler bound demands and two
at each cell edge; it leaves out the rows that long gates keep apart and the tap columns of a wide
cell, so the low-noise cells sit well above it. `make bench-gen` generates every cell again, one
process a cell under the generator's memory slots, and writes `build/reports/bench_gen.md`: CPU and
peak memory beside the limits, width beside the library LEF and the width limit, and the whole
library's generation CPU. An older statistics table (devices, widths against the lower bound, solve
times) is in `doc/bench_gen.md`.

**Determinism.** `gen_deterministic_static` and `gen_deterministic_composed` generate dfrtp_1 and
cs_dfrtp_1 again pinned to one CPU and compare the bytes with the committed `.mag`, which `make`
generated on every core. Planted: `--workers 2` (a CP-SAT worker count other than the tool's fixed
one, as a machine-dependent setting would give) makes nand2_1 differ.

## Low-noise cells: CS-CMOS

CS-CMOS (CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. III, Fig. 4) keeps the CMOS core of a gate, with its pull-up pfets'
sources on a node X. A pfet M5 on VBP sources a constant IB into X. In each static state IB leaves
through a diode-connected device gated by the gate's own output: M3 (pfet X -> VGND) when the output is
low, M4 (nfet X -> VGND) when it is high. The high output level is therefore Vx, not VDD.

- **Cells.** `cs_inv_1`, `cs_nand2_1`, the row bias cell `biasmirror_1`, and the flops `cs_dfrtp_1`,
  `cs_dfstp_1` and `cs_dfbbp_1`. `flow/cs/cs_flop.py` writes each flop's schematic from the static flop
  of the same function. Every static gate of that flop becomes a CS gate with the sized cs_inv_1 or
  cs_nand2_1 M3/M4/M5; transmission gates are kept. The generator composes the flops from slices
  (above). They are wide, because every gate carries a 1.95 um long M4 and a 4.48 um wide M5.
- **Topology and sizing.** The hand-written topologies are `study/cs/cs_inv_1.spice` and
  `cs_nand2_1.spice`. `shsize` (`tool/src/size/`, run by `flow/size.mk`) writes the library cell's
  schematic from each topology, with sized M3, M4 and M5, and a report
  (`build/reports/size_<gate>.md`). It works in four steps:
  1. It extracts VT of M1 (against its source-body bias) and of M2 at their own W/L from ngspice runs
     at tt, ss and ff.
  2. It solves the condition Vx = |VT1(VDD - Vx)| + VT2 per corner: 1.536 / 1.390 / 1.663 V for the
     inverter at tt / ss / ff.
  3. It sizes each diode at its **binding corner**: the corner where that state's Vx stands highest above
     the corner's own condition. Above the condition the core crowbars during a transition, which is the
     noise this family removes; below it only hysteresis and delay are added. Both diodes bind at ss.
     So Vx sits on the condition at ss and below it at tt and ff (the diode's VGS and |VT1| + VT2 do not
     track across corners).
  4. It widens M5 until the gate draws IB at tt. The condition leaves M5 only VDD - Vx ~ 0.26 V, where
     its channel-length modulation against the mirror's diode costs ~10 % of IB.
- **Sizes (both gates).** M3 0.42/0.40 (inverter) and 0.42/0.39 (NAND2), M4 0.42/1.95, M5 4.48/0.50.
  The generator draws long gates (L on a 0.01 um grid; a gate of length L spans
  ceil((L/2 + licon.11 + licon/2) / 0.23 um) columns to each contact).
- **IB = 10 uA per gate.** The reason is in the topology header: ~C·Vx/IB ≈ 0.5 ns output rise at a few
  fF. Static current per gate is IB, about 18 uW at tt.
- **Bias.** `biasmirror_1` takes a reference current IREF of 10 uA into its IREF pin. An nfet 1:1 mirror
  feeds the diode pfet MPD (4.00/0.50), which sets VBP on the row's met1 VBP track. Every M5 has the
  same L. Each M5 finger's gate is contacted below its diffusion, with li1 straight up the gate column
  to an mcon on the VBP track. Only gates of L >= 0.3 leave room for that li1 between their contacts.
  The row's single bias cell drives the track through abutment.
- **Limits (`size_mirror`).** Up to 64 CS gates per bias cell. Each gate's IB must be within 10 % of
  the stated 10 uA at tt, ss and ff. VPWR - VBP must be between 0.5 and 1.5 V. VBP must agree within
  2 mV for 1, 8 and 64 gates.
- **Stated swing (`spec/swings.txt`).** VOL <= 0.05 V at tt and ss. VOH >= 1.15 V at tt and
  >= 1.30 V at ss.
  - Measured on the extracted inverter: 1.244 V at tt and 1.381 V at ss.
  - Every logic input of the library accepts these levels (`swing_accept`). A static inverter driven at
    1.15 V draws 3.4 uA at tt (its pfet is not fully off), and a static nand2 draws 5.1 uA. At ss the
    figures are 0.09 and 0.14 uA.
- **Function.** CS cells are simulated with VBP from an extracted `biasmirror_1` fed IREF. Vectors
  last 10 ns (20 ns for a flop), because the rising edge is IB-limited, with a 100 ps step ceiling.
  Outputs are judged against the stated swing. Planted fault (`func_fault_cs_dfbbp_setreset`): SET_B
  and RESET_B swapped in the extracted cs_dfbbp_1.
- **Flop timing.** `make clk2q` benches the CS flops with VBP from the extracted bias cell and a 20 ns
  cycle (`clk2q.py --step 20`). Their output slews are taken between 20 % and 80 % of the stated VOH.
  Each is compared with the kit cell of the same function (cs_dfbbp_1 with sky130_fd_sc_hd__dfbbp_1).

## Low-noise cells: CSL and CBL

The two rival families, sized for SKY130 in `study/csl/csl_cbl_notes.md` (schematic level, kit FET models,
bias from biasmirror_1). Both are a single nfet pull-down network on the output with a load from VPWR and
a long diode-connected nfet (0.42/1.50) that takes the load current while the output is high. Each gate
draws its load current in both states, so the supply current does not follow the logic.

- **CSL** (current-steering logic, CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. II-A): the load is a pfet current source on VBP,
  4.00/0.50, the same W/L as biasmirror_1's diode, so IB = IREF = 10 uA from the row's bias cell and
  track. `csl_inv_1`, `csl_nand2_1`.
- **CBL** (current-balanced logic, CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. II-B): a pseudo-NMOS gate. The load is a pfet 0.42/1.10
  with its gate held low; the balancing nfet M3 (the diode) takes the load current when the pull-down M2
  turns off, so iD2 + iD3 stays constant. M3 is matched to M2 in current, not in W/L: an M3 equal to M2
  leaves no valid high level. The load's gate is on a tie-low node TL inside the cell (a diode-connected
  pfet and an nfet, as in tielo_1), because no gate of the library is tied to a rail directly. CBL does
  not use VBP (the track runs through for abutment); the price is a load current that follows the corner
  (about 5.5 uA at ss and 15 uA at ff for 10 uA at tt). `cbl_inv_1`, `cbl_nand2_1`.
- **Sizes.** Pull-down W 2.00 (inverter) and 3.00 per stack device (NAND2), L 0.15: VOL about 10 mV and
  the input threshold about 0.72 V. The diode's L of 1.50 sets VOH about 0.35 V above the family's VIH.
- **Stated swing (`spec/swings.txt`).** VOL <= 0.05 V; VOH >= 1.10 V at tt; VOH >= 1.20 V (CSL) and
  >= 1.00 V (CBL) at ss. The outputs are not restored to full swing. `swing_accept` shows every logic input of
  the library accepts the weakest of these levels. A static gate driven at a reduced high level draws a
  crowbar current, which it prints: at 1.10 V (tt) inv_1 draws 5.4 uA and nand2_1 8.2 uA, at 1.00 V
  (ss) 2.9 and 4.4 uA. Only laid-out cells are receivers; a layout-pending cell counts as a driver. At ff, outside the stated corners, a CSL high level of about 1.06 V
  leaves a static inverter only ~0.03 V above its VIH (`study/csl/csl_cbl_notes.md`, section (d)).
- **Flops (`csl_dfrtp_1`, `csl_dfstp_1`, `csl_dfbbp_1` and the CBL three).** A reduced-swing family has
  no rail-to-rail clock for a transmission gate, so the flops are the 6-NAND edge-triggered structure
  of the 7474 (`flow/lowswing/dfbbp.gates`), with SET_B and RESET_B on the NANDs and each output from a
  family inverter. Both low gives Q = Q_N = 0, as dfbbp_1's function states. `nand_flop.py` builds them
  from the family's inverter and NAND2 and the NAND3 of `study/<family>/` (stack W 2.00: the 4.00 of the
  first study leaves no poly-contact band in the row, and 2.00 keeps VOL <= 36 mV and VIH <= 0.86 V at
  all corners). 8 gates for dfbbp, 7 for the others, as in the CS flops.
- **Layouts.** All ten cells are laid out by the generator and pass every library check:
  Magic drc(full) and the kit's KLayout deck between taps and in the abutment array, netgen LVS unique
  against the hand schematic, LEF against layout, XOR against the kit, `vbp_row`, and `func_spice` on
  the extraction at tt and ss against the Verilog model, outputs judged against the stated swing. The
  flops are composed of slices (`compose.cpp`: a gate's stack, load and diode in one) with tap columns,
  since they are wider than the tap pitch. Widths (sites of 0.46 um; `make test` at 7abf5f4 on 8 cores, `generation.md`), beside
  the generator's lower bound, which ignores the long gates that keep a gate's rows apart:

  | cell | sites | lower bound | area (um^2) |
  |---|---|---|---|
  | csl_inv_1 / csl_nand2_1 | 16 / 20 | 10 / 14 | 30.03 / 37.54 |
  | cbl_inv_1 / cbl_nand2_1 | 12 / 16 | 11 / 15 | 22.52 / 30.03 |
  | csl_dfrtp_1 / dfstp_1 / dfbbp_1 | 139 / 139 / 155 | 74 / 76 / 80 | 260.88 / 260.88 / 290.90 |
  | cbl_dfrtp_1 / dfstp_1 / dfbbp_1 | 109 / 109 / 120 | 75 / 77 / 83 | 204.57 / 204.57 / 225.22 |

  For comparison: our static dfbbp_1 29 sites (54.43 um^2), cs_dfbbp_1 153 (287.15 um^2), and the kit's
  sky130_fd_sc_hd__dfbbp_1 32.53 um^2. A low-noise flop pays for its eight constant-current gates: each
  gate's load, diode and stack stand side by side, because a long gate (the CSL source's L 0.50, the
  CBL load's 1.10, the diode's 1.50) shares its columns with no gate of the other row.
- **Operating points on the extraction** (`build/reports/lowswing_<cell>.md`, the same run): VOL at most
  10 mV everywhere; VOH 1.139 / 1.243 / 1.058 V (CSL) and 1.142 / 1.050 / 1.178 V (CBL) at tt / ss / ff,
  against the stated 1.10 / 1.20 (CSL) and 1.10 / 1.00 (CBL) at tt / ss. Static current of one gate
  (inv_1, nand2_1) 9.1-10.5 uA (CSL, every corner; IB from the mirror) and 9.6-10.6 / 5.3-5.9 /
  15.0-16.1 uA (CBL at tt / ss / ff: the load follows the corner); the flops draw 64.8-80.6 uA (CSL,
  every corner) and 68.3-81.1 / 37.4-44.6 / 106.4-124.6 uA (CBL), moving by at most 5.1 % from one
  held state to another.
- **Clock-to-Q on the extraction at tt** (`make clk2q`, 0.1 ns edges, 5 fF, the same run), Q rise / fall
  in ps: csl_dfrtp_1 2716 / 1826, csl_dfstp_1 3243 / 2094, csl_dfbbp_1 3351 / 1784; cbl_dfrtp_1
  2193 / 1504, cbl_dfstp_1 2564 / 1668, cbl_dfbbp_1 2849 / 1507; cs_dfbbp_1 2897 / 1820; our static
  dfbbp_1 319 / 336. Reported, not judged: no check holds these against a limit or a second bench.
- **Not characterised** in the Liberty files (no bench for reduced levels yet): they are named in each
  file's header.
- **Operating points.** `flow/lowswing/operating_points.py` holds every extracted CSL and CBL cell in
  each state at tt, ss and ff, with VBP from an extracted biasmirror_1, and reads the output levels and
  the cell's own supply current (`build/reports/lowswing_<cell>.md`, in the datasheets).

## The comparison report (`make report`, `doc/report.md`)

The answer the library exists for (use case UC3): the four dfbbp_1 topologies (static CMOS, CS-CMOS,
CSL, CBL), the reset and set flops of each style, and the kit's sky130_fd_sc_hd__dfbbp_1, every one its
layout extracted with C (the kit's by the clk2q bench's Magic run), side by side at the three corners.
`make report` (part of `make`) regenerates `doc/report.md` and its plot `doc/report/ripple_<corner>.png`;
both are committed, and `generated_files_equal` holds the committed report equal to the fresh one.

- **One ngspice session per corner** (`flow/report/bench.py`, driving `ngspice -p` through pipes,
  `flow/report/session.py`; the conversation is kept in `build/report/work_<corner>/session.cmd`). Each
  flop is a circuit of its own in the session, run after run with its sources altered: the held states
  (static current and output levels; a CSL or CBL output short of its stated swing fails the run), the
  delays (CLK, SET_B, RESET_B to Q and Q_N), setup and hold for both D edges by bisection, toggling at
  50 MHz (average and peak-to-peak supply current, energy per cycle). At the typical corner the dfbbp_1
  flops are also swept in clock rate and, the biased ones, in reference current (the ripple at equal
  average current), and every flop runs behind a bond-wire package with and without decoupling
  (`doc/report.md`, "How it was measured", states every condition). The low-noise flops' supply
  current includes an extracted biasmirror_1 and its reference.
- **Thresholds differ from `make clk2q`'s**: the report's delays end at half the output's own high level,
  the clk2q bench's at half VDD, so a reduced-swing output's delay differs between the two (csl_dfbbp_1's
  CLK->Q rise at tt: 2934 ps here, 3351 ps there).
- **The words that judge** (the verdict, the papers' claims beside SKY130) are computed from the figures
  (`flow/report/claims.py`); the causes of each design-intent miss come from `study/flops/causes.md`, a
  separate set of benches run at b083530, and are marked *(study)* where quoted.
- **Independent check** (`report_compare`, `tests/checks/report_indep.py`, written apart from
  `flow/report/`): its own decks re-measure at tt one figure of each kind (csl_dfbbp_1's CLK->Q rise and
  fall, cs_dfbbp_1's setup D fall and hold D rise, dfrtp_1's least and greatest static current with their
  states, cbl_dfbbp_1's average and peak-to-peak current and energy per cycle, dfbbp_1's VDD bounce behind
  10 nH and 1 pF) and compares them with the report's cells (10 %, 15 % for leakage, 30 ps floor for
  setup and hold). Damaged copies of the report (a figure x2, a rise and a fall swapped, a least and a
  greatest swapped, a table removed) must fail it, each for its named reason. The stated-swing gate has
  cases 1 mV past the high and the low level (one row of one flop changed in a copy of `spec/swings.txt`)
  that must fail, and one 1 mV inside that must pass.
- **Cost**: the three sessions are the cost table's `compare` kind (budget 600 CPU-s): 395 CPU-s on 8
  cores with each run's vectors freed before the next (tt 226, ss 82, ff 87; tt holds the sweeps and the
  package runs), 491 in the 2-core CI at f5d5a04, which kept them. The checks add about 95 CPU-s (`report_compare` and
  three planted copies that each re-run it).

## Checks (`make test`, ctest)

Each check has a planted fault that it is shown to catch, registered as its own ctest.
`tests/checks/expect_fail.sh` passes only when the check fails on the damaged copy, and fails it in the
expected way.

- **DRC (`drc_arrays`).** Magic `drc(full)` and the kit's KLayout deck (`sky130A_mr.drc`, with feol, beol
  and offgrid on) run on four kinds of layout:
  - every cell between two taps;
  - an abutment array holding every ordered pair of cells (an Euler circuit), in a normal row, a mirrored
    row above it and a normal row above that, with cells flipped in x;
  - a row of fill with taps at the maximum pitch;
  - a row of inverters with taps at the maximum pitch.

  The report is `build/checks/drc/drc.txt`, one count per layout and per rule. Magic runs once per
  abutment piece and once for all the small layouts; the KLayout deck runs once, over all layouts placed
  20 um apart in one GDS (its longest reach is 6.3 um), each error counted for the layout it lies in.
  Planted fault: an li1 tab that breaks li.3 (`planted_drc_spacing`).
- **LVS (`lvs_cells`).** Netgen compares each cell's Magic extraction (the one make wrote in
  `build/ext`, used by every later step; a planted fault's damaged copy is extracted afresh) with its
  hand schematic and requires "Circuits match uniquely" with no property errors. Cells without devices must have identical
  ports. Planted faults:
  - inv_1's only poly contact removed;
  - a flop inner node (dfrtp_1's M1) left unrouted by a patched copy of the generator (`gen_cut_node`,
    which also checks the cut in simulation);
  - the only poly contact of one M5 finger of cs_inv_1 left out by a patched copy of the generator
    (`gen_no_vbp_contact`);
  - the only poly contact of cbl_inv_1's load gate (its tie-low node TL) removed in a copy of the
    committed layout (`planted_lvs_tie_low`, `tests/checks/plant.py tie_low`).
- **Function (`func_spice`).** Icarus runs the Verilog model and ngspice runs the extracted netlist
  (with parasitic C) on the same random vectors, at tt (1.80 V, 25 °C) and ss (1.60 V, 100 °C).
  - Outputs are sampled at the end of each vector: at or above 0.8·VDD reads 1, at or below 0.2·VDD
    reads 0, anything between fails.
  - Flop vectors cover capture of both data values, assertion and release of SET_B and RESET_B, and both
    low together.
  - The tie cells get a DC test at 0 and 10 uA load: HI ≥ 0.95·VDD and LO ≤ 0.05·VDD.
  - Planted faults: inverted Verilog; a moved gate; SET_B and RESET_B swapped on dfbbp_1; D and CLK
    swapped on dfrtp_1; a cut inner node.
  - The hand schematics are not simulated on their own: every cell of the release has a layout,
    which LVS ties to its schematic and whose extraction this check runs at both corners
    (`spec/views.txt` credits the schematic view to `lvs_cells` and `func_spice`).
    `func_spice.py --schematics --pending-only` still runs the schematics of layout-pending cells.
- **Liberty (`char_*`).**
  - OpenSTA reads all three Liberty files. It times a path through an inverter chain, and for each flop a
    flop -> 2 inverters -> flop path whose checks use the library setup and hold times. Planted faults: a
    truncated file, and a missing template.
  - One arc per cell is simulated again at an off-grid slew and load and must land within 10% of the
    bilinear interpolation of its table. For each flop this covers CLK->Q and one setup value at an
    off-grid slew pair. Planted faults: a delay table halved, a flop's CLK->Q halved, and a flop's setup
    lowered by 0.1 ns.
  - Yosys reads each file and maps a counter with asynchronous reset and a register with asynchronous
    set (`tests/cases/char/yosys_map.v`) onto the library, with no generic cell left. Planted fault: the
    ff groups removed.
- **Views (`geom_*`, `func_verilog_*`, `generated_files_equal`).**
  - The LEF is compared with the layout: size against the prBoundary, and every pin shape must sit on
    labelled metal of its layer. Planted fault: a pin moved off its shape.
  - A KLayout XOR shows that no cell equals any sky130_fd_sc_hd cell. Each cell is XORed with the kit
    cells whose shapes span a width within one site of its own: a copy, mirrored or moved, spans
    exactly its kit cell's width. Planted fault: kit inv_1 and a mirrored, shifted nand2_1 under our names.
  - The committed LEF, Liberty, CDL, `.mag` and READMEs must equal their regenerated text
    (`generated_files_equal`), and the committed Verilog a fresh generation (`func_verilog_fresh`,
    the one check of it). Planted faults: a LEF rectangle moved; one Verilog expression inverted.
- **CS-CMOS (`size_*`, `swing_*`).** These checks run on extracted netlists.
  - `size_vx_<gate>`: at tt and ss, Vx in both static states must stay inside the band from the shsize
    report and at most 10 mV above |VT1| + VT2. High inputs are driven by an extracted cs_inv_1, and the
    bias comes from an extracted biasmirror_1. Planted fault: M3 and M4 made 4x longer.
  - `size_vx_<flop>` (cs_dfrtp_1, cs_dfstp_1, cs_dfbbp_1): `flow/cs/flop_vx.py` finds every CS gate of
    the extracted flop by topology (an M5 drain X, its M3 and pull-ups). It holds the flop in each state
    (reset, set, capture 0 and 1 with the clock high and low) at tt and ss, with the bias from an
    extracted biasmirror_1. Every gate's Vx must be inside the inverter's or NAND2's band for the state
    of its output, and not above |VT1| + VT2. The values judged are those make measured for the
    datasheet (`build/reports/cs_flop_<cell>.vx.json`), taken only if recorded from the very deck the
    check builds. Planted fault (`size_vx_planted_cs_dfbbp_1`, simulated at the typical corner): one
    gate's M3 and M4 made 4x longer.
  - `size_mirror`: the bias cell's DC limits (above). Planted fault: the diode tripled.
  - `swing_accept`: every combinational logic cell is driven at the weakest stated swing and must give
    valid levels. Planted fault: a stated VOH of 0.75 V.
  - `vbp_row`: a row of every cell, with one biasmirror_1 and with taps and fill in the middle, is
    extracted by Magic. Every cell's VBP must be one net, driven by the single bias cell. Planted fault:
    an empty site after cs_inv_1.
- **Machine (`machine_*`).** No result depends on seconds (see "No result depends on seconds").
  - `machine_no_wall_limits`: no subprocess timeout, ctest TIMEOUT, `timeout` command or solver wall
    limit is written anywhere in the flow, the checks, the tool or CI outside the hang guard. Planted
    cases (`tests/cases/machine_planted/`: a subprocess timeout, a ctest TIMEOUT, a solver's wall limit)
    must each be found.
  - A slow machine planted (`machine_fault_*`): the guard set to 1 ms or 10 ms, far below what the work
    takes, on the generator (`shgen cell inv_1`), `func_spice`, the clk2q bench, `char_resim`, and a
    planted-fault harness (`func_faults.py dfrtp_dclk`). Each must end as a machine fault naming its
    stage (exit 75), with no PASS, FAIL, MISMATCH or "caught" verdict and no output file written.
- **Block (`block_*`).** OpenROAD places and routes a 4-row block of inverters and tie cells, with taps
  and fill, on `unitsh12t`. The merged GDS must pass Magic DRC, the KLayout deck and netgen LVS against the
  block netlist. The block is then timed (`flow/block/sta.tcl`) at every corner with a Liberty file: one
  OpenSTA scene a corner, with that corner's Liberty and the parasitics OpenRCX extracts with the kit RC
  rules `spec/corners.txt` pairs it with; the SDC (`build/block/block.sdc`, virtual clock `clk`, IO delays,
  max transition, capacitance and fanout, early/late derates) is written from `spec/block.txt` by
  `flow/block/sdc.py`. What OpenROAD reports it used goes to `build/block/used.json` (OpenSTA's
  `write_sdc`, its units, per corner the Liberty, the P/V/T of its delay calculation, the RC rules file
  OpenRCX read, the parasitics' annotation), with the worst setup and hold slack and the design-rule
  violations per corner. The report is `build/reports/block.txt`.
  - `block_spec`: every key of `spec/block.txt` and every corner's RC pair, Liberty, VDD and temperature
    equal what `used.json` records; each difference is named. `block_spec_planted`: copies of the spec
    under `build/planted/block_spec/`, each with one value one step (one unit in its last digit) above or
    below, an RC pair moved to each neighbouring kit RC corner, must each fail `block_spec` naming that
    value alone (32 cases; the one real run is compared, nothing is placed or routed again).
- **Generator (`gen_*`).** The Euler bound (planted fault: a copy of the generator that never shares
  diffusion), the bad-input cases (the solver budget case: `--place-budget 0.001`, too small for any
  placement), and the cut-node and missing-contact faults. A planted generator fault is a patch, a
  deliberate test bug described in its first lines (`tests/cases/gen/*.patch`), applied to a copy of
  `tool/` and built apart (`tests/checks/patched_shgen.sh`, once per patch and tool source; about 80
  CPU-s each): `shgen` itself has no option that plants a fault.
- **Flop timing (`bench_*`).** The clock-to-Q bench is checked against the kit's own Liberty on the
  kit's extracted flops (the results `make clk2q` wrote at the typical corner; only the planted fault, a
  copy of `flow/` patched to drive the clock pin 0.15 ns late, `tests/cases/planted/clk2q_clock_late.patch`,
  runs the bench again). The report is `build/reports/clk2q_<corner>.md`.
- **CSL and CBL.** All ten cells go through every check above (DRC, LVS, LEF, XOR,
  `func_spice` on the extraction at tt and ss judged against the stated swing, `swing_accept`,
  `vbp_row`). Planted faults, each caught:
  - `func_fault_{csl,cbl}_weak_load`: the load pfet of the extracted csl_inv_1 / cbl_inv_1 made 4x
    longer; its high level falls below the stated swing;
  - `func_fault_{csl,cbl}_dfbbp_setreset`: SET_B and RESET_B swapped in the extracted flop;
  - `gen_no_vbp_contact_csl`: one CSL load finger's only poly contact left out fails LVS;
  - `planted_lvs_tie_low`: cbl_inv_1's load-gate poly contact removed fails LVS.

## Reading the reports

All reports are rebuilt under `build/reports/` and never committed:
- `char_summary.txt`: inv_1 against kit inv_1 at the middle table point;
- `lowswing_<cell>.md`: each CSL and CBL cell's output levels and static current per held state;
- `clk2q_tt_025C_1v80.md` and `clk2q_ss_100C_1v60.md`: our extracted flops beside the kit's SPICE and
  its extracted layout;
- `block.txt`: the routed block's figures, checks, and per corner its worst slacks and rule violations;
- `xor.txt`: the closest kit cell for each of our cells, among those within one site of its width;
- `lef_layout.txt`.

Layout pictures are in `build/png/<cell>.png` (`make png`).

## Conventions used in characterisation

- Slews are 20–80% and delays 50–50%, as in the kit.
- Internal power is the energy drawn from VPWR during the event minus the energy that charges the load.
- Static cells are simulated with VBP tied to VPWR (it is unused).
- Decks load only the FET part of the kit's model library: the `.param` lines, parameter files,
  `models_global` and `models_fet` of the corner's section of `libs.tech/combined/sky130.lib.spice`,
  by absolute path (`tool/src/char/deck.cpp`). The cells hold only nfet_01v8 and pfet_01v8, and
  this cuts ngspice's start from about 7 s to 0.1 s with identical results (checked on a flop
  transient). Every ngspice runs one thread (`set num_threads=1` in `.spiceinit`): parallelism
  comes from jobs side by side.

### One ngspice session per cell and corner (`tool/src/char/session.cpp`, `cell_bench.cpp`)

Each job starts one `ngspice -p` on its extracted cell and sends it batches of runs through a pipe
(`alter` of every input's PWL and the loads, `tran`, `meas`); the bisection reads one round's results
before it writes the next. The transcript is `build/char/work/<corner>/<cell>/tran.log`, and
`tran.cmd` holds every command sent (`ngspice -p tran.sp < tran.cmd` repeats the job). One instance
at a time, combinational cells too: a deck of 98 instances side by side (nand2_1) steps all of them
at the finest step any one needs.
- Tables (delay, slew, energy, capacitance) run at reltol 1e-4, trtol 1, chgtol 1e-16, a 50 ps step
  ceiling; a flop's timing runs at the larger loads, which give only delay, slew and energy, at
  reltol 3e-4 (within 0.1 %, 1.1 % and 0.26 fJ of a 2 ps ceiling at reltol 1e-5 on dfbbp_1 at ss,
  against 0.04 %, 0.7 % and 0.07 fJ at 1e-4, in four fifths of the time). Against a 2 ps ceiling at reltol 1e-5 the combinational tables are within 0.3 % (delay),
  0.6 % (slew), 0.1 fJ (energy) and 1 % (capacitance); the old many-instance deck (10 ps ceiling,
  default truncation) was 1.5 %, 13 %, 2.7 fJ and 1 % off.
- An event's energy is the supply charge over its window less the leakage, now the mean supply
  current over the 0.2 ns before the edge: trapezoidal integration rings in the branch currents of a
  quiet circuit (+-0.6 uA from step to step on nand2_1), so the one-point reading used before was a
  few fJ off.

### Flops (`flop_timing.cpp`, `flop_constraints.cpp`)

**Timing bench.** One run for each of the 7 x 7 (clock slew, load) points. At the smallest load the
run walks the flop through these events, each at the run's slew:
- capture of 1 and of 0 (CLK->Q rise and fall, `rising_edge`);
- clock edges that change nothing (clock pin power);
- data edges (data pin power);
- assertion of SET_B and RESET_B (`preset`/`clear` arcs, indexed by that pin's slew), and their
  release.
The runs at larger loads feed only the arc tables: they leave out the clock pair that changes nothing,
drive every edge they do not measure at the fastest slew (a data edge together with the clock fall
before it) and stop after the last measured event. The leakage states come from one more run that
pauses 2 us after each.

**Constraints.** Setup and hold tables are 4 x 4: data slew x clock slew, each 0.025, 0.1, 0.4 and
1.5 ns. Recovery and removal of SET_B and RESET_B are one value each, at 0.1 ns. Minimum pulse widths of
CLK (high and low) and of SET_B and RESET_B (low) use 0.025 ns edges and are written as
`min_pulse_width_high/low`. The outputs carry 3 fF.
- Every value comes from a bisection to 5 ps within [-2, 2.5] ns, all probes of a round one batch,
  once a first run and a walk out from it (steps doubling) have found a passing and a failing
  offset. The other points of a setup or hold table go in waves of equal distance from its first
  point and start at what their found neighbours predict (mostly within 10-30 ps), walking out
  10, 30, 70 ... ps; a table's first point and the single values start at 0 (a pulse at its
  narrowest width) and walk out 40, 120, 280 ... ps.
- Every run of a probe has the same history up to its first edge that moves with the offset, and
  the critical clock edge follows: near the border CLK->Q changes by about 1 ps per 10 ps of
  offset, so a history that moved with the bracket (as before 804339c) put about 1 % of noise on
  CLK->Q and moved borders by tens of ps. A setup or hold run starts in its state held by the
  flop's clear or preset pin and released (where it has that pin) rather than clocked in.
- Where CLK->Q is slow to settle the border is noise: at ff, 1.5 ns slews, dfrtp_1's hold passes
  and fails alternately over [-0.07, 0.06] ns in 10 ps steps (CLK->Q jumps by +-5 % from run to
  run), and any change of the bench moves such a value within that band.
- Pass criterion: the flop ends in the right state and, where the clock edge captures, CLK->Q is at
  most 10 % over its value with a 2.5 ns margin.
- Removal passes when the clock edge does not switch the output, i.e. it never crosses 50 %.
  dfstp_1 at ss dips 0.33 V on any clock edge while SET_B is low.

**Setup and hold together.** Setup is found with hold generous, and hold with setup generous: the
usual independent values, which the tables hold. Then D valid only from -setup to +hold (opposite
edges) is checked for capture, with the right final state as the criterion. The delay criterion is not
used there, because the returning D edge lands during the output transition and moves CLK->Q either
way. Where pairs fail, the largest of the smallest extra times x >= 0 on both sides that make them capture
is searched by halving, trying only the pairs that failed in the last round that had a failure. Each
flop's Liberty cell states how many pairs fail and the largest x.

The x is not added to the tables. It differs from point to point, and interpolated grown values sat 20 ps
or more above the true border between grid points, so they failed `char_resim`. A design that clocks D
with both setup and hold at their limits should add that x.

**Cost.** `make` runs one job per cell and corner (`shchar --only-corner C CELL`, one ngspice thread),
flops first, side by side with every other job; the Liberty rule then finds every result cached and
only writes the three files. The cost table (`build/reports/ci_cost.md`) gives each job's CPU time and
the sum per corner. All jobs together may take at most 600 CPU-s (`spec/figures.txt` `char_cpu`):
the unmet list holds a row while they take more. At 804339c on 2 cores they took 554
(182 / 179 / 194 at tt / ss / ff), 746 at 23f7820. Timed side by side at the same moment the new
characteriser takes 0.53 of the old one's CPU (dfbbp_1 at tt: 71.5 against 135.4 CPU-s, one core
each) and 0.53 for all 24 jobs on 2 cores each (673 against 1263, at bc9e9ae). About half of a flop
job is the timing bench and half the constraint search (dfbbp_1 at tt: 50 runs in 33 s, 566 in 36 s).

**Checks.**
- `char_resim` re-simulates CLK->Q of every flop at an off-grid point, written independently in Python.
- It also brackets one interpolated setup value: with D valid from S before the clock to H after it,
  S + tol must pass and S - tol must fail, where tol = max(10 %, 10 ps).
- `char_sta` times a flop -> 2 inverters -> flop path in OpenSTA for each flop. The path must use the
  library setup and hold times.
- Planted faults: a flop's CLK->Q table halved, and its setup lowered by 0.1 ns.
