#!/usr/bin/env python3
"""The generation limits of the unmet list (gen_cpu_flop, gen_cpu_gate, gen_peak_rss, gen_width in
spec/figures.txt), each just inside its limit and just past it, on made-up cost records.

For every figure: a build where every cell of the brief sits exactly at its limit must hold it (no
row); one cell one step past it (0.1 CPU-s, 1 MB, 1 site) must be a row naming that cell; a laid-out
and a layout-pending cell are each tried past the limit (their records come from make's generation
and from make test's bench-gen-pending). A cell with no record, or whose generation failed, is a
row too. The figures are read from the spec, not written here.
usage: unmet_gen_limits.py      (writes under $BUILD/checks/unmet_gen_limits/)
"""
import os
import shutil
import sys

REPO = os.environ.get("REPO", os.getcwd())
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
sys.path.insert(0, os.path.join(REPO, "flow", "machine"))
import spec  # noqa: E402
import unmet  # noqa: E402

FIGURES = ("gen_cpu_flop", "gen_cpu_gate", "gen_peak_rss", "gen_width")


def build(root, s, limit, past=None, step=0.0, drop=None, fail=None):
    """A made-up build under root: a record and a LEF macro for every cell of the brief with a
    schematic, each at its limit; `past` one step over it; `drop` without a record; `fail` failed."""
    shutil.rmtree(root, ignore_errors=True)
    cost = os.path.join(root, "cost")
    site = float(s.library["site_width"][0])
    for c in s.cells:
        if c.release != "brief" or not c.has("schematic") or c.short == drop:
            continue
        kind = "gen" if c.has("mag") else "bench_gen"
        cpu = limit["gen_cpu_flop"] if c.kind == "flop" else limit["gen_cpu_gate"]
        rss = limit["gen_peak_rss"]
        sites = s.widths[c.short]
        if c.short == past:
            cpu, rss, sites = cpu + step["cpu"], rss + step["rss"], sites + step["sites"]
        os.makedirs(os.path.join(cost, kind), exist_ok=True)
        with open(os.path.join(cost, kind, c.name + ".tsv"), "w") as f:  # run_stage.py's format
            f.write(f"{kind}/{c.name}\t1.00\t{cpu:.2f}\t0.00\t{1 if c.short == fail else 0}\t0\t{rss:.0f}\n")
        lef = os.path.join(root, "lef" if c.has("mag") else "bench_gen", c.name + ".lef")
        os.makedirs(os.path.dirname(lef), exist_ok=True)
        with open(lef, "w") as f:
            f.write(f"MACRO {c.name}\n  SIZE {sites * site:.3f} BY 4.080 ;\nEND {c.name}\n")
    return cost


def main():
    out = os.path.join(os.environ.get("BUILD", os.path.join(REPO, "build")), "checks", "unmet_gen_limits")
    s = spec.load()
    limit = {f[0]: float(f[2]) for f in s.figures if f[0] in FIGURES}
    missing = set(FIGURES) - set(limit)
    if missing:
        print(f"unmet_gen_limits: spec/figures.txt has no {', '.join(sorted(missing))}")
        return 1
    cells = [c for c in s.cells if c.release == "brief" and c.has("schematic")]
    built_flop = next(c.short for c in cells if c.kind == "flop" and c.has("mag"))
    pending_flop = next((c.short for c in cells if c.kind == "flop" and not c.has("mag")), None)
    built_gate = next(c.short for c in cells if c.kind != "flop" and c.has("mag"))
    pending_gate = next((c.short for c in cells if c.kind != "flop" and not c.has("mag")), None)
    step = {"cpu": 0.1, "rss": 1, "sites": 1}
    bad = 0

    def expect(what, cost, figure, row, name=None):
        nonlocal bad
        text, over = unmet.gen_cost(s, cost, figure, limit[figure])
        ok = over == row and (name is None or name in text)
        print(f"unmet_gen_limits: {what}: {figure}: {'row' if over else 'held'} ({text}): {'ok' if ok else 'WRONG'}")
        bad += not ok

    at = build(os.path.join(out, "at_limit"), s, limit)
    for fig in FIGURES:
        expect("every cell at its limit", at, fig, False)
    cases = [("gen_cpu_flop", built_flop), ("gen_cpu_flop", pending_flop), ("gen_cpu_gate", built_gate),
             ("gen_cpu_gate", pending_gate), ("gen_peak_rss", built_flop), ("gen_peak_rss", pending_gate),
             ("gen_width", built_flop), ("gen_width", pending_flop)]
    for fig, cell in cases:
        if cell is None:
            continue
        past = build(os.path.join(out, f"past_{fig}_{cell}"), s, limit, past=cell, step=step)
        expect(f"{cell} one step past", past, fig, True, cell)
    for fig in FIGURES:
        cell = pending_flop or built_flop if fig != "gen_cpu_gate" else pending_gate or built_gate
        gone = build(os.path.join(out, f"missing_{fig}"), s, limit, drop=cell)
        expect(f"{cell} not measured", gone, fig, True, cell)
    failed = build(os.path.join(out, "failed"), s, limit, fail=pending_flop or built_flop)
    expect(f"{pending_flop or built_flop} generation failed", failed, "gen_cpu_flop", True, pending_flop or built_flop)
    print(f"unmet_gen_limits: {'PASS' if not bad else f'FAIL: {bad} case(s) wrong'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
