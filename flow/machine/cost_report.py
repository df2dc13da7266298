#!/usr/bin/env python3
"""The cost table CI prints at its end: build/reports/ci_cost.md.

usage: cost_report.py --cost DIR --out FILE [--make-pid PID --shell-pid PID]

Reads the records run_stage.py wrote (DIR/<stage>.tsv: wall, user, sys, exit) and gives:
  * the whole run's wall and CPU time, from the kernel's account of `make` and of the shell
    that ran ctest (/proc/<pid>/stat: children's user + sys time, process start), so stages
    that no record covers still count;
  * CPU and wall per kind of stage (tool build, generation, Magic views, characterisation per
    corner, benches, block, checks, ...) beside its budget (spec/budgets.txt), and every stage on
    its own line;
  * a projection for the whole release (`brief` in spec/cells.txt: its 27 cells, then the next release's scan flops and a 2x
    drive of each flop) from the measured per-cell costs. A cell not measured yet costs what
    its model cell cost (the rule is printed beside it); the checks grow with the library, so
    their measured cost is scaled by the ratio of projected to measured per-cell cost. The two
    totals go to ci_projection.txt beside the table, for the unmet list (figure brief_cpu_projected).
A record's stage names its kind by its first part: gen/<cell>, views/<cell>, char/<corner>/<cell>,
bench/<corner>/<cell>, png/<cell>, check/<name>, block/<step>, report/<name>, size/<gate>, ...
"""
import argparse
import glob
import os
import sys

from char_jobs import char_jobs
from hang_guard import MACHINE_FAULT_EXIT
from run_stage import Record

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
import spec  # noqa: E402

SPEC = spec.load()
LIB = SPEC.lib
BRIEF = [c.short for c in SPEC.cells if c.release == "brief"]
NEXT = [c.short for c in SPEC.cells if c.release == "next"]
# CI's budget: the spec's figure ci_2core_wall (minutes) on 2 cores.
BUDGET_MIN = next(float(f[2]) for f in SPEC.figures if f[0] == "ci_2core_wall")
BUDGET_CORES = 2
# Each kind of stage's CPU-s budget (spec/budgets.txt).
KIND_BUDGET = SPEC.budgets
# Kinds of stage whose records are per cell (the cell is the last part of the stage name).
PER_CELL = ("gen", "views", "char", "bench", "png")
KIND_TITLE = {
    "setup": "setup (tools check, pip)", "tool": "C++ tool build", "gen": "layout generation (shgen cell)",
    "views": "Magic views (GDS, extraction)", "lef": "library LEF", "size": "CS-CMOS sizing (shsize)",
    "char": "characterisation (shchar)", "bench": "flop timing bench (clk2q)", "block": "routed block",
    "report": "reports", "docs": "datasheets and index", "verilog": "Verilog model", "png": "layout pictures",
    "check": "checks (ctest)", "bench_gen": "generation of layout-pending cells (make test's bench-gen-pending)",
    "compare": "comparison report (flow/report, one ngspice session per corner)",
}


class Rec(Record):
    def __init__(self, path):
        super().__init__(path)
        parts = self.stage.split("/")
        self.kind = parts[0]
        # A library cell's own stage: gen/, views/, png/<cell>; char/, bench/<corner>/<cell>
        # (not the kit's cells on the bench, nor char/liberty, which writes the files).
        per_cell = len(parts) == (3 if self.kind in ("char", "bench") else 2)
        self.cell = parts[-1] if self.kind in PER_CELL and per_cell and parts[-1].startswith(LIB + "__") else None
        self.corner = parts[1] if self.kind in ("char", "bench") and len(parts) == 3 else None


def read_records(costdir):
    recs = []
    for path in sorted(glob.glob(os.path.join(costdir, "**", "*.tsv"), recursive=True)):
        recs.append(Rec(path))
    return recs


def proc_times(pid):
    """(children CPU s, own CPU s, age s) of a live process, from /proc."""
    with open(f"/proc/{pid}/stat") as f:
        rest = f.read().rsplit(")", 1)[1].split()
    tick = os.sysconf("SC_CLK_TCK")
    # After the ')': state is field 3; utime 14, stime 15, cutime 16, cstime 17, starttime 22.
    utime, stime, cutime, cstime = (int(rest[i - 3]) for i in (14, 15, 16, 17))
    start = int(rest[22 - 3]) / tick
    with open("/proc/uptime") as f:
        up = float(f.read().split()[0])
    return (cutime + cstime) / tick, (utime + stime) / tick, up - start


def short(cell):
    return cell[len(LIB) + 2:] if cell.startswith(LIB + "__") else cell


def model_of(name, measured):
    """The measured cell whose cost stands for `name`, and the rule used (None if none)."""
    if name in measured:
        return name, "measured"
    base = "cs_" + name[len("win_s"):] if name.startswith("win_s") else name
    rule = []
    if name.startswith("win_s"):
        rule.append("scan flop as the CS flop of its function (no scan mux yet: a lower bound)")
    if base.endswith("_2") and base[:-1] + "1" != base:
        base = base[:-1] + "1"
        rule.append("2x drive as its 1x")
    if base in measured:
        return base, "; ".join(rule) or "measured"
    for s in ("csl_", "cbl_"):
        if base.startswith(s) and "cs_" + base[len(s):] in measured:
            rule.append(f"{s[:-1].upper()} as the CS-CMOS cell of its function (not laid out yet)")
            return "cs_" + base[len(s):], "; ".join(rule)
    return None, "no measured model"


def fmt_min(s):
    return f"{s / 60:.1f}"


def budget_cells(kind, cpu):
    """The budget and over-budget cells of a kind's row (kind None: every kind's budget summed)."""
    b = sum(KIND_BUDGET.values()) if kind is None else KIND_BUDGET.get(kind)
    if b is None:
        return "- | no budget in spec/budgets.txt"
    return f"{b:.0f} | " + (f"**over** by {cpu - b:.1f}" if round(cpu, 2) > b else "")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cost", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--make-pid", type=int)
    ap.add_argument("--shell-pid", type=int)
    a = ap.parse_args()
    try:
        recs = read_records(a.cost)
    except (OSError, ValueError) as e:
        print(f"cost_report: {e}", file=sys.stderr)
        return 2
    if not recs:
        print(f"cost_report: {a.cost}: no cost records (run make)", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    L = ["# CI cost", ""]
    ncpu = os.cpu_count() or 1
    L.append(f"Machine: {len(os.sched_getaffinity(0))} usable cores of {ncpu}; `make -j` runs jobs side by side. "
             "CPU is user + sys of the stage and every process it waited for.")
    L.append("")
    run_cpu = run_wall = None
    if a.make_pid:
        try:
            c_make, own, age = proc_times(a.make_pid)
            c_shell = proc_times(a.shell_pid)[0] if a.shell_pid else 0.0
            run_cpu, run_wall = c_make + own + c_shell, age
            # The totals the unmet list compares with the CI-time figure (flow/spec/unmet.py).
            # (beside the table, not among the stage records it reads)
            with open(os.path.join(os.path.dirname(os.path.abspath(a.out)), "ci_total.txt"), "w") as f:
                f.write(f"{len(os.sched_getaffinity(0))}\t{run_wall:.1f}\t{run_cpu:.1f}\n")
        except (OSError, IndexError, ValueError) as e:
            L.append(f"(whole-run figures unavailable: {e})")
    # `make test` generates the layout-pending cells (bench-gen-pending): part of the run. A laid-out
    # cell's bench-gen record comes from `make bench-gen` alone (it repeats make's generation): left out.
    laid_out = {c.short for c in SPEC.cells if c.has("mag")}
    recs = [r for r in recs if not (r.kind == "bench_gen" and short(r.stage.split("/")[-1]) in laid_out)]
    rec_cpu = sum(r.cpu for r in recs)
    if run_cpu is not None:
        L.append(f"**This `make test` run: {run_wall:.0f} s wall ({fmt_min(run_wall)} min), {run_cpu:.0f} CPU-s "
                 f"({fmt_min(run_cpu)} CPU-min).** The stages below account for {rec_cpu:.0f} CPU-s of it "
                 "(records of earlier runs included where a stage was up to date).")
    else:
        L.append(f"Recorded stages: {rec_cpu:.0f} CPU-s ({fmt_min(rec_cpu)} CPU-min).")
    L.append(f"Budget: {BUDGET_MIN} min on {BUDGET_CORES} cores, at most {BUDGET_MIN * BUDGET_CORES} CPU-min "
             f"with perfect overlap; the budgets of the kinds of stage (spec/budgets.txt) sum to "
             f"{sum(KIND_BUDGET.values()):.0f} CPU-s ({fmt_min(sum(KIND_BUDGET.values()))} CPU-min).")
    faults = [r for r in recs if r.exit == MACHINE_FAULT_EXIT]
    failed = [r for r in recs if r.exit not in (0, MACHINE_FAULT_EXIT)]
    if faults:
        L += ["", "**Machine faults** (a hang guard stopped the stage: the machine was too slow or too loaded; "
              "these say nothing about the library, and the run is void): " + ", ".join(r.stage for r in faults) + "."]
    if failed:
        L += ["", "Stages that failed: " + ", ".join(f"{r.stage} (exit {r.exit})" for r in failed) + "."]

    # By kind.
    kinds = {}
    for r in recs:
        kinds.setdefault(r.kind, []).append(r)
    L += ["", "## By kind of stage", "",
          "Budgets: each kind's CPU-s in spec/budgets.txt, sized for every cell of this release; **over** where "
          "this run's CPU exceeds one.", "",
          "| kind | stages | CPU s | budget CPU s | over budget | wall s (sum) | longest stage (wall s) | "
          "peak RSS of one process (MB) |",
          "|---|---|---|---|---|---|---|---|"]
    for k in sorted(kinds, key=lambda k: -sum(r.cpu for r in kinds[k])):
        rs = kinds[k]
        top = max(rs, key=lambda r: r.wall)
        big = max(rs, key=lambda r: r.rss)
        cpu = sum(r.cpu for r in rs)
        L.append(f"| {KIND_TITLE.get(k, k)} | {len(rs)} | {cpu:.0f} | {budget_cells(k, cpu)} | "
                 f"{sum(r.wall for r in rs):.0f} | {top.stage} ({top.wall:.0f}) | {big.rss:.0f} ({big.stage}) |")
    for k in KIND_BUDGET:
        if k not in kinds:
            L.append(f"| {KIND_TITLE.get(k, k)} | 0 | 0 | {budget_cells(k, 0.0)} | 0 | | |")
    L.append(f"| **all recorded** | {len(recs)} | {rec_cpu:.0f} | {budget_cells(None, rec_cpu)} | "
             f"{sum(r.wall for r in recs):.0f} | | |")

    jobs = char_jobs(a.cost)
    if jobs:
        L += ["", "## Characterisation per corner", "", "| corner | cells | CPU s | wall s (sum) | slowest cell (CPU s) |",
              "|---|---|---|---|---|"]
        for c in sorted(jobs):
            top = max(jobs[c], key=lambda n: jobs[c][n].cpu)
            L.append(f"| {c} | {len(jobs[c])} | {sum(r.cpu for r in jobs[c].values()):.0f} | "
                     f"{sum(r.wall for r in jobs[c].values()):.0f} | {short(top)} ({jobs[c][top].cpu:.0f}) |")

    # Per cell.
    cells = {}
    for r in recs:
        if r.cell:
            cells.setdefault(short(r.cell), {}).setdefault(r.kind, 0.0)
            cells[short(r.cell)][r.kind] += r.cpu
    for r in recs:  # per-cell reports named after the cell (lowswing_<c>, cs_flop_<c>, size/<gate>)
        for pre in ("report/lowswing_", "report/cs_flop_", "size/"):
            if r.stage.startswith(pre):
                c = r.stage[len(pre):]
                c = "cs_" + c if pre == "report/cs_flop_" else c
                if c in cells:
                    cells[c]["report"] = cells[c].get("report", 0.0) + r.cpu
    cols = ("gen", "views", "char", "bench", "png", "report")
    gen_rss = {short(r.cell): r.rss for r in recs if r.kind == "gen" and r.cell}
    L += ["", "## Per cell (CPU s; a cell without gen is layout-pending: its schematic is benched)", "",
          "| cell | " + " | ".join(cols) + " | total | gen peak RSS (MB) |",
          "|---|" + "---|" * (len(cols) + 2)]
    for c in sorted(cells, key=lambda c: -sum(cells[c].values())):
        L.append(f"| {c} | " + " | ".join(f"{cells[c].get(k, 0):.0f}" for k in cols)
                 + f" | {sum(cells[c].values()):.0f} | {gen_rss.get(c, 0):.0f} |")

    # Projection. A cell counts as measured once it is laid out (a generation record); a
    # layout-pending cell's schematic bench counts with the rest.
    per_cell = {c: sum(v.values()) for c, v in cells.items() if "gen" in v}
    # make test's bench-gen-pending measures the generation of pending cells too.
    bench_gen = {short(r.stage.split("/")[-1]): r.cpu for r in recs if r.kind == "bench_gen" and r.exit == 0}
    measured_cells = sum(per_cell.values())
    checks = sum(r.cpu for r in recs if r.kind == "check")
    # (the pending cells' generation is in their projected cost, not in the fixed part)
    fixed = rec_cpu - measured_cells - checks - sum(r.cpu for r in recs if r.kind == "bench_gen")
    L += ["", "## Projection for the whole release", "",
          "Each cell costs what it cost here, or what its model cell cost (rule given). Checks grow with "
          "the library: their measured cost times (projected per-cell cost / measured per-cell cost). "
          "Everything else (tool, LEF, Liberty assembly, block, reports, docs) as measured.", "",
          "| cell | model | rule | CPU s |", "|---|---|---|---|"]
    proj = {}
    for group, names in (("brief", BRIEF), ("next", NEXT)):
        for n in names:
            m, rule = model_of(n, per_cell)
            cost = per_cell.get(m, 0.0) if m else 0.0
            if m and m != n and n in bench_gen:  # its own generation, measured by make bench-gen
                cost += bench_gen[n] - cells[m].get("gen", 0.0)
                rule += "; generation measured (bench-gen-pending)"
            proj.setdefault(group, []).append((n, m, rule, cost))
            L.append(f"| {n} | {m or '-'} | {rule} | {cost:.0f} |")
    brief_cells = sum(x[3] for x in proj["brief"])
    next_cells = sum(x[3] for x in proj["next"])
    scale_b = brief_cells / measured_cells if measured_cells else 1.0
    scale_n = (brief_cells + next_cells) / measured_cells if measured_cells else 1.0
    tot_b = fixed + brief_cells + checks * scale_b
    tot_n = fixed + brief_cells + next_cells + checks * scale_n
    L += ["", "| library | per-cell CPU s | checks CPU s | other CPU s | total CPU-min | 2-core wall, perfect overlap (min) |",
          "|---|---|---|---|---|---|",
          f"| measured here ({len(per_cell)} cells) | {measured_cells:.0f} | {checks:.0f} | {fixed:.0f} | "
          f"{fmt_min(rec_cpu)} | {rec_cpu / 60 / BUDGET_CORES:.1f} |",
          f"| this release ({len(BRIEF)} cells) | {brief_cells:.0f} | {checks * scale_b:.0f} | {fixed:.0f} | "
          f"{fmt_min(tot_b)} | {tot_b / 60 / BUDGET_CORES:.1f} |",
          f"| with the next release ({len(BRIEF) + len(NEXT)} cells) | {brief_cells + next_cells:.0f} | "
          f"{checks * scale_n:.0f} | {fixed:.0f} | {fmt_min(tot_n)} | {tot_n / 60 / BUDGET_CORES:.1f} |"]
    # The totals the unmet list compares with figure brief_cpu_projected (flow/spec/unmet.py
    # ci_projection): `library cells cpu_s`, computed here only.
    with open(os.path.join(os.path.dirname(os.path.abspath(a.out)), "ci_projection.txt"), "w") as f:
        f.write(f"brief\t{len(BRIEF)}\t{tot_b:.1f}\nnext\t{len(BRIEF) + len(NEXT)}\t{tot_n:.1f}\n")

    L += ["", "## Every stage", "", "| stage | wall s | CPU s | exit |", "|---|---|---|---|"]
    for r in sorted(recs, key=lambda r: (r.kind, -r.cpu)):
        L.append(f"| {r.stage} | {r.wall:.1f} | {r.cpu:.1f} | {r.exit} |")
    L.append("")
    tmp = a.out + ".part"
    with open(tmp, "w") as f:
        f.write("\n".join(L))
    os.replace(tmp, a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
