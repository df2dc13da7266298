# spec/: the brief as data

What the library promises, in one place. The Makefile, the C++ tool
(`tool/src/spec/`), the Python flow and checks (`flow/spec/spec.py`) and CMake (`tests/spec.cmake`)
read these files; nothing else writes a corner name, a cell list or a limit. `make unmet` compares
them with what the build made and what this run's checks found (`build/reports/unmet.txt`).

Every file: one row a line, columns split on whitespace, `#` starts a comment, `-` is an empty column.
A last column may be free text after `|`.

A planted fault reads a copy: `SH_SPEC_ROOT` names a folder holding `spec/` (every reader, make and
CMake through `flow/spec/spec.py`); the C++ tool also takes `SH_SPEC_DIR`, the spec folder itself.

| file | one row is |
|---|---|
| `library.txt` | a figure of the template or the library (`name value unit | source`) |
| `corners.txt` | a PVT corner: model section, temperature, VDD, the kit RC rules it is paired with in the block flow, its role, and what runs at it |
| `cells.txt` | a cell of the brief or of the next release: style, function, kind, release, the views not built yet |
| `views.txt` | a view: the checks that must have passed for a cell to have it |
| `usecases.txt` | a use case of the brief: the checks that show it met |
| `faults.txt` | a planted fault the brief names: the check that must catch it |
| `figures.txt` | a figure with its limit: the checks that hold it, or where it is measured |
| `swings.txt` | a reduced-swing cell's stated output levels on one pin at one corner (`cell corner pin vol_max voh_min`, V); a cell with rows is a reduced-swing cell |
| `block.txt` | the routed block's constraints: SDC values and timing derates |
| `budgets.txt` | the CPU budget of a kind of stage in the cost table (`kind cpu_s | why`): CPU-s, or `figure:NAME`, the limit of a CPU-s figure; together at most the CI budget (`ci_2core_wall` on 2 cores, shown by `unmet_ci_budget`) |
