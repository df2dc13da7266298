#!/usr/bin/env python3
"""The CI-cost figures of the unmet list (ci_2core_wall, char_cpu, brief_cpu_projected in
spec/figures.txt), each exactly at its limit and one step past it, on made-up totals and records;
and the cost table's budgets (spec/budgets.txt).

ci_2core_wall: measured on 2 cores (the wall time), and on more cores the least 2 cores could take
(CPU / 2, or the wall time if longer): each at the limit holds, 0.1 min past it is a row naming the
figure, and no totals is a row. char_cpu: a job per laid-out cell and char corner, summing to the
limit, holds; 0.1 CPU-s more on one job at each corner, or on the job of a cell without a Liberty
view (every job counts), is a row; a Liberty cell's job missing at a corner, or a failed job, is a
row naming it; a cell without a Liberty view may have no job; no records is a row.
brief_cpu_projected: the projection at the limit holds, 0.1 CPU-min past it is a row, none is a
row, and cost_report.py writes the total its table shows. The budgets sum to at most the CI budget
(ci_2core_wall on 2 cores), every kind of stage has one, and the table marks a kind 0.1 CPU-s over
its budget, not one at it. Limits are read from the spec, not written here.
usage: unmet_ci_budget.py      (writes under $BUILD/checks/unmet_ci_budget/)
"""
import os
import shutil
import subprocess
import sys

REPO = os.environ.get("REPO", os.getcwd())
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
sys.path.insert(0, os.path.join(REPO, "flow", "machine"))
import spec  # noqa: E402
import unmet  # noqa: E402
import cost_report  # noqa: E402

FIGURES = ("ci_2core_wall", "char_cpu", "brief_cpu_projected")
NONE = "/nonexistent"  # a totals, projection or cost folder that is not there


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def record(cost, stage, cpu, exit_=0):
    """A made-up record in run_stage.py's format: CPU all user time."""
    write(os.path.join(cost, stage + ".tsv"), f"{stage}\t1.00\t{cpu:.2f}\t0.00\t{exit_}\t0\t100\n")


def char_build(root, s, limit, past=None, drop=None, fail=None):
    """Made-up characterisation records under root/cost: one job per laid-out cell and char corner
    (what flow/char.mk runs), summing to `limit` CPU-s in whole hundredths; `past` (corner, cell) gets
    0.1 CPU-s more, `drop` no record, `fail` exit 1."""
    shutil.rmtree(root, ignore_errors=True)
    cost = os.path.join(root, "cost")
    jobs = [(k.name, c.short) for k in s.corners_for("char") for c in s.cells if c.has("mag")]
    base, extra = divmod(round(limit * 100), len(jobs))
    for i, (k, c) in enumerate(jobs):
        if (k, c) == drop:
            continue
        cpu = (base + (i < extra)) / 100 + (0.1 if (k, c) == past else 0.0)
        record(cost, f"char/{k}/{s.lib}__{c}", cpu, 1 if (k, c) == fail else 0)
    return cost


def table_row(text, title):
    """The cells of the cost table's row whose first cell is `title`."""
    for ln in text.splitlines():
        cells = [x.strip() for x in ln.strip().strip("|").split("|")]
        if cells[0] == title:
            return cells
    return None


def main():
    out = os.path.join(os.environ.get("BUILD", os.path.join(REPO, "build")), "checks", "unmet_ci_budget")
    s = spec.load()
    fig = {f[0]: f for f in s.figures if f[0] in FIGURES}
    missing = set(FIGURES) - set(fig)
    if missing:
        print(f"unmet_ci_budget: spec/figures.txt has no {', '.join(sorted(missing))}")
        return 1
    limit = {k: float(f[2]) for k, f in fig.items()}
    bad = 0

    def verdict(what, ok, got):
        nonlocal bad
        print(f"unmet_ci_budget: {what}: {got}: {'ok' if ok else 'WRONG'}")
        bad += not ok

    def expect(what, figure, row, name=None, cost=NONE, projection=NONE, costdir=NONE):
        r = unmet.figure_row(s, fig[figure], cost, projection, costdir)
        ok = (r is not None) == row and (r is None or r.startswith(f"figure {figure}: ")) and (
            name is None or (r is not None and name in r))
        verdict(f"{what}: {figure}", ok, f"row ({r.split(' | ')[0]})" if r else "held")

    # ci_2core_wall: the 2-core wall time, and on more cores CPU / 2 or the wall time.
    L = limit["ci_2core_wall"]
    for cores, wall, cpu, what in (
            (2, L, 2 * L, "2 cores, wall at the limit"), (2, L + 0.1, 2 * L, "2 cores, wall 0.1 min past"),
            (8, 1, 2 * L, "8 cores, CPU / 2 at the limit"), (8, 1, 2 * (L + 0.1), "8 cores, CPU / 2 0.1 min past"),
            (8, L, 2, "8 cores, wall at the limit"), (8, L + 0.1, 2, "8 cores, wall 0.1 min past")):
        path = os.path.join(out, "ci_total", f"{cores}_{wall:.1f}_{cpu:.1f}.txt")
        write(path, f"{cores}\t{wall * 60:.1f}\t{cpu * 60:.1f}\n")
        expect(what, "ci_2core_wall", "past" in what, cost=path)
    expect("no totals", "ci_2core_wall", True, "not measured")

    # char_cpu: every job at the char corners, summed.
    L = limit["char_cpu"]
    corners = [k.name for k in s.corners_for("char")]
    lib_cell = next(c.short for c in s.cells if c.has("liberty"))
    lib_flop = next(c.short for c in s.cells if c.has("liberty") and c.kind == "flop")
    nolib_cell = next(c.short for c in s.cells if c.has("mag") and not c.has("liberty"))
    at = char_build(os.path.join(out, "char", "at_limit"), s, L)
    expect("every job, summed to the limit", "char_cpu", False, costdir=at)
    for k in corners:
        past = char_build(os.path.join(out, "char", f"past_{k}"), s, L, past=(k, lib_cell))
        expect(f"{lib_cell} at {k} 0.1 CPU-s past", "char_cpu", True, costdir=past)
    past = char_build(os.path.join(out, "char", "past_nolib"), s, L, past=(corners[0], nolib_cell))
    expect(f"{nolib_cell} (no Liberty view) at {corners[0]} 0.1 CPU-s past", "char_cpu", True, costdir=past)
    gone = char_build(os.path.join(out, "char", "missing"), s, L, drop=(corners[-1], lib_flop))
    expect(f"{lib_flop} at {corners[-1]} not measured", "char_cpu", True, f"{lib_flop} at {corners[-1]}", costdir=gone)
    gone = char_build(os.path.join(out, "char", "missing_nolib"), s, L, drop=(corners[0], nolib_cell))
    expect(f"{nolib_cell} (no Liberty view) at {corners[0]} without a job", "char_cpu", False, costdir=gone)
    failed = char_build(os.path.join(out, "char", "failed"), s, L, fail=(corners[1 % len(corners)], lib_cell))
    expect(f"{lib_cell} at {corners[1 % len(corners)]} failed", "char_cpu", True,
           f"job failed: {lib_cell} at {corners[1 % len(corners)]}", costdir=failed)
    empty = os.path.join(out, "char", "none", "cost")
    shutil.rmtree(os.path.dirname(empty), ignore_errors=True)
    expect("no records", "char_cpu", True, "not measured", costdir=empty)

    # brief_cpu_projected: the cost table's projection for this release.
    L = limit["brief_cpu_projected"]
    for cpu, what in ((L, "projection at the limit"), (L + 0.1, "projection 0.1 CPU-min past")):
        path = os.path.join(out, "projection", f"{cpu:.1f}.txt")
        write(path, f"brief\t27\t{cpu * 60:.1f}\nnext\t42\t{2 * cpu * 60:.1f}\n")
        expect(what, "brief_cpu_projected", "past" in what, projection=path)
    expect("no projection", "brief_cpu_projected", True, "not measured")

    # The budgets, and the cost table on made-up records: characterisation at the limit and checks
    # at their budget (neither over), the block 0.1 CPU-s past its budget (over).
    budgets = s.budgets
    ci = limit["ci_2core_wall"] * cost_report.BUDGET_CORES * 60
    verdict("budgets sum to at most the CI budget", sum(budgets.values()) <= ci,
            f"{sum(budgets.values()):.0f} of {ci:.0f} CPU-s")
    unbudgeted = sorted(set(cost_report.KIND_TITLE) - set(budgets))
    unknown = sorted(set(budgets) - set(cost_report.KIND_TITLE))
    verdict("every kind of stage has a budget", not unbudgeted and not unknown,
            f"without one: {unbudgeted or 'none'}; not a kind: {unknown or 'none'}")
    cost = char_build(os.path.join(out, "table"), s, limit["char_cpu"])
    for c in s.cells:
        if c.has("mag"):
            record(cost, f"gen/{c.name}", 2.0)
    record(cost, "check/made_up", budgets["check"])
    record(cost, "block/pnr", budgets["block"] + 0.1)
    md = os.path.join(out, "table", "reports", "ci_cost.md")
    r = subprocess.run([sys.executable, os.path.join(REPO, "flow", "machine", "cost_report.py"), "--cost", cost,
                        "--out", md], capture_output=True, text=True)
    text = open(md).read() if r.returncode == 0 else ""
    verdict("cost_report.py on made-up records", r.returncode == 0, f"exit {r.returncode} {r.stderr.strip()}")
    for kind, over in (("char", False), ("check", False), ("block", True)):
        row = table_row(text, cost_report.KIND_TITLE[kind]) or [""] * 5
        ok = row[3] == f"{budgets[kind]:.0f}" and (row[4] == "**over** by 0.1" if over else row[4] == "")
        verdict(f"table: {kind} {'0.1 CPU-s past' if over else 'at'} its budget", ok,
                f"budget {row[3]!r}, over {row[4]!r}")
    brief = table_row(text, f"this release ({sum(c.release == 'brief' for c in s.cells)} cells)") or [""] * 5
    got = unmet.ci_projection(os.path.join(out, "table", "reports", "ci_projection.txt"), limit["brief_cpu_projected"])
    verdict("the unmet list reads the projection the table shows", got[0].startswith(f"{brief[4]} CPU-min"),
            f"table {brief[4]!r} CPU-min, ci_projection.txt {got[0]!r}")
    print(f"unmet_ci_budget: {'PASS' if not bad else f'FAIL: {bad} case(s) wrong'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
