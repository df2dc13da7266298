#!/usr/bin/env python3
"""The unmet list: every row of the specification (spec/) that this build and this run's checks do not
meet, one line each with the reason, then `unmet: N`. Computed, never typed: a cell's view counts
only when its file exists and every check views.txt names for it passed in this run.

usage: unmet.py [--root DIR] [--ctest-xml FILE] [--cost FILE] [--projection FILE] [--out FILE] [--release]

--root: where spec/, cells/ and lib/ are (default: the repository). --ctest-xml: this run's
ctest results (JUnit, `ctest --output-junit`; default build/reports/ctest.xml); without it no
check ran, and nothing that needs one is met. --cost: the run's totals from cost_report.py
(default build/reports/ci_total.txt), for the CI-time figure. --projection: the cost table's
projection (default build/reports/ci_projection.txt), for figure brief_cpu_projected. The
characterisation figure (char_cpu) and the generation figures read the records in $BUILD/cost.
--release: exit 1 ("release refused") while the list holds a row. Exit 2 on a malformed spec or
results file.
"""
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "machine"))
from run_stage import Record  # noqa: E402
from gen_outputs import gen_files, macro_widths  # noqa: E402
from char_jobs import char_jobs  # noqa: E402

REPO = spec.ROOT


def read(path):
    try:
        with open(path, errors="replace") as f:
            return f.read()
    except OSError:
        return None


def check_results(path):
    """{check name: 'passed' | 'failed' | 'not run'} from ctest's JUnit file, or None."""
    if not os.path.isfile(path):
        return None
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise spec.SpecError(f"{path}: not a ctest JUnit file ({e})")
    out = {}
    for tc in root.iter("testcase"):
        st = tc.get("status", "")
        if tc.find("failure") is not None or tc.find("error") is not None or st == "fail":
            out[tc.get("name")] = "failed"
        elif tc.find("skipped") is not None or st in ("disabled", "notrun"):
            out[tc.get("name")] = "not run"
        else:
            out[tc.get("name")] = "passed"
    return out


class Views:
    """Where each view of a cell is looked for."""

    def __init__(self, root, s):
        self.root, self.s = root, s
        lib = s.lib
        self.lef = read(os.path.join(root, "lib", lib + ".lef")) or ""
        self.cdl = read(os.path.join(root, "lib", lib + ".cdl")) or ""
        self.verilog = read(os.path.join(root, "lib", lib + ".v")) or ""
        self.libs = {c.name: read(os.path.join(root, "lib", f"{lib}__{c.name}.lib")) or ""
                     for c in s.corners_for("char")}

    def missing(self, cell, view):
        """Why the view does not exist, or None when it does."""
        d = os.path.join(self.root, "cells", cell.name)
        n = cell.name
        if view == "schematic":
            return None if os.path.isfile(os.path.join(d, n + ".spice")) else f"no cells/{n}/{n}.spice"
        if view == "mag":
            return None if os.path.isfile(os.path.join(d, n + ".mag")) else f"no cells/{n}/{n}.mag"
        if view == "datasheet":
            return None if os.path.isfile(os.path.join(d, "README.md")) else f"no cells/{n}/README.md"
        if view == "cdl":
            return None if re.search(rf"^\.subckt {n}\s", self.cdl, re.M | re.I) else "not in the CDL"
        if view == "lef":
            return None if re.search(rf"^MACRO {n}\s*$", self.lef, re.M) else "no LEF MACRO"
        if view == "liberty":
            lost = [k for k, t in self.libs.items() if f'cell ("{n}")' not in t]
            return f"no Liberty cell at {', '.join(lost)}" if lost else None
        if view == "verilog":
            m = re.search(rf"^module {n}\b.*?^endmodule", self.verilog, re.M | re.S)
            if not m:
                return "no Verilog module"
            if cell.kind in ("logic", "flop") and "specify" not in m.group(0):
                return "Verilog module without specify"
            return None
        raise spec.SpecError(f"unknown view {view}")


def ci_time(path, limit_min):
    """(measured text, over the limit?) for the 2-core CI figure, from cost_report's totals."""
    t = read(path)
    if not t:
        return "not measured (no cost totals: run make test)", True
    try:
        cores, wall, cpu = (float(x) for x in t.split()[:3])
    except ValueError:
        raise spec.SpecError(f"{path}: expected `cores wall_s cpu_s`")
    if cores <= 2:
        est, how = wall / 60, f"{wall / 60:.1f} min measured on {cores:g} cores"
    else:  # 2 cores cannot do better than the CPU time shared perfectly
        est, how = max(cpu / 2, wall) / 60, f"at least {max(cpu / 2, wall) / 60:.1f} min on 2 cores ({cpu / 60:.1f} CPU-min on {cores:g} cores)"
    return how, est > limit_min


def char_cpu(s, costdir, limit):
    """(measured text, over the limit?) for figure char_cpu: CPU (user + sys) of every
    characterisation job recorded (char_jobs) at the spec's char corners, summed, with the sum
    per corner. A cell with a Liberty view and no job record at one of them, or a failed job,
    counts as over. Records keep 0.01 s: the sums are compared at that resolution."""
    corners = [k.name for k in s.corners_for("char")]
    try:
        jobs = char_jobs(costdir)
    except ValueError as e:
        raise spec.SpecError(str(e))
    jobs = {k: jobs.get(k, {}) for k in corners}
    if not any(jobs.values()):
        return "not measured (no characterisation records: run make)", True
    per = {k: round(sum(r.cpu for r in jobs[k].values()), 2) for k in corners}
    total = round(sum(per.values()), 2)
    lib = s.lib + "__"
    text = (f"{total:.2f} CPU-s in {sum(len(j) for j in jobs.values())} jobs ("
            + ", ".join(f"{k} {per[k]:.2f}" for k in corners) + ")")
    failed = [f"{n[len(lib):] if n.startswith(lib) else n} at {k}" for k in corners for n, r in sorted(jobs[k].items())
              if r.exit != 0]
    missing = [f"{c.short} at {k}" for c in s.cells if c.has("liberty") for k in corners if c.name not in jobs[k]]
    if failed:
        text += f"; job failed: {', '.join(failed)}"
    if missing:
        text += f"; not measured: {', '.join(missing)}"
    return text, bool(total > limit or failed or missing)


def ci_projection(path, limit_min):
    """(measured text, over the limit?) for figure brief_cpu_projected: the whole brief's CPU in
    the cost table's projection (cost_report.py writes `library cells cpu_s` rows beside it)."""
    t = read(path)
    if not t:
        return "not measured (no projection: run make test or make cost)", True
    rows = {}
    for ln in t.splitlines():
        f = ln.split()
        try:
            rows[f[0]] = (int(f[1]), float(f[2]))
        except (IndexError, ValueError):
            raise spec.SpecError(f"{path}: expected `library cells cpu_s` rows")
    if "brief" not in rows:
        raise spec.SpecError(f"{path}: no `brief` row")
    cells, cpu = rows["brief"]
    return (f"{cpu / 60:.1f} CPU-min ({cpu:.1f} CPU-s) projected for this release's {cells} cells",
            cpu / 60 > limit_min)


def gen_record(c, costdir):
    """The cost record of cell c's one `shgen cell` (gen_outputs.gen_files), or None."""
    path = gen_files(c, os.path.dirname(os.path.abspath(costdir)))[0]
    if not os.path.isfile(path):
        return None
    try:
        return Record(path)
    except ValueError as e:
        raise spec.SpecError(str(e))


def gen_width(c, costdir, site):
    """Sites of cell c's generated layout (its MACRO, gen_outputs.gen_files), or None."""
    w = macro_widths(gen_files(c, os.path.dirname(os.path.abspath(costdir)))[1]).get(c.name)
    return round(w / site) if w else None


def gen_cost(s, costdir, figure, limit):
    """(measured text, over the limit?) for a generation figure over every cell of the brief with a
    schematic, the layout-pending ones included: CPU (user + sys) and peak RSS of each cell's one
    `shgen cell`, its width against spec/widths.txt. A cell not measured, or whose generation
    failed, counts as over."""
    flops = figure == "gen_cpu_flop"
    cells = [c for c in s.cells if c.release == "brief" and c.has("schematic")]
    if figure in ("gen_cpu_flop", "gen_cpu_gate"):
        cells = [c for c in cells if (c.kind == "flop") == flops]
    got, missing, failed = {}, [], []
    for c in cells:
        if figure == "gen_width":
            w = gen_width(c, costdir, float(s.library["site_width"][0]))
            if w is None or c.short not in s.widths:
                missing.append(c.short)
            else:
                got[c.short] = w - s.widths[c.short]  # sites over the cell's own limit
            continue
        r = gen_record(c, costdir)
        if r is None or (figure == "gen_peak_rss" and not r.rss):
            missing.append(c.short)
            continue
        if r.exit != 0:
            failed.append(c.short)
        got[c.short] = r.rss if figure == "gen_peak_rss" else r.cpu
    if not got and not failed:
        return "not measured (no generation records: run make test)", True
    over = sorted((v, k) for k, v in got.items() if v > limit)
    worst = max((v, k) for k, v in got.items()) if got else (0, "-")
    what = "sites over its spec/widths.txt limit" if figure == "gen_width" else ""
    fmt = ".1f" if figure.startswith("gen_cpu") else ".0f"
    text = f"{len(over)} of {len(cells)} cells over (worst {worst[1]} {worst[0]:{fmt}}{' ' + what if what else ''})"
    if failed:
        text += f"; generation failed: {', '.join(failed)}"
    if missing:
        text += f"; not measured: {', '.join(missing)}"
    return text, bool(over or failed or missing)


def figure_row(s, figure, cost, projection, costdir):
    """The unmet row of a measured figure (a spec.figures entry, measure:NAME), or None when met."""
    name, op, limit, unit, how, text = figure
    if how == "measure:ci_2core_wall":
        got, over = ci_time(cost, float(limit))
    elif how == "measure:char_cpu":
        got, over = char_cpu(s, costdir, float(limit))
    elif how == "measure:brief_cpu_projected":
        got, over = ci_projection(projection, float(limit))
    elif how in ("measure:gen_cpu_flop", "measure:gen_cpu_gate", "measure:gen_peak_rss", "measure:gen_width"):
        got, over = gen_cost(s, costdir, how.split(":")[1], float(limit))
    else:
        got, over = f"no measurement named {how}", True
    return f"figure {name}: {got}, limit {op} {limit} {unit} | {text}" if over else None


def unmet_rows(root, s, results, cost, costdir, projection):
    rows = []
    ran = results or {}

    def checks_short(names):
        """The checks of `names` that did not pass in this run, with why."""
        bad = []
        for c in names:
            st = ran.get(c, "not run" if results is not None else "not run (no ctest results)")
            if c not in ran and results is not None:
                st = "not built (no such check)"
            if st != "passed":
                bad.append(f"{c} {st}")
        return bad

    views = Views(root, s)
    known = {c.name for c in s.cells}
    cdir = os.path.join(root, "cells")
    for d in sorted(os.listdir(cdir)) if os.path.isdir(cdir) else []:
        if d not in known:
            rows.append(f"cell {d}: a cell folder that spec/cells.txt does not list")
    for c in s.cells:
        if c.pending == set(spec.VIEWS):
            rows.append(f"cell {c.short} ({c.release}): not built | {c.why or 'no reason given'}")
            continue
        if c.pending:
            pend = [v for v in spec.VIEWS if v in c.pending]
            rows.append(f"cell {c.short}: {', '.join(pend)} not built | {c.why or 'no reason given'}")
        for v in spec.VIEWS:
            if v in c.pending:
                continue
            why = views.missing(c, v)
            if why:
                rows.append(f"cell {c.short}: {v} missing ({why}), but spec/cells.txt says it is built")
                continue
            bad = checks_short(s.views[v])
            if bad:
                rows.append(f"cell {c.short}: {v} not proven: {'; '.join(bad)}")
    for uid, checks, text in s.usecases:
        bad = checks_short(checks)
        if bad:
            rows.append(f"use case {uid}: not met: {'; '.join(bad)} | {text}")
    for name, check, text in s.faults:
        bad = checks_short([check])
        if bad:
            rows.append(f"planted fault {name}: {bad[0]} | {text}")
    for fig in s.figures:
        name, op, limit, unit, how, text = fig
        if how.startswith("measure:"):
            row = figure_row(s, fig, cost, projection, costdir)
            if row:
                rows.append(row)
            continue
        bad = checks_short(how.split(","))
        if bad:
            rows.append(f"figure {name} ({op} {limit} {unit}): not held: {'; '.join(bad)} | {text}")
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--root", default=REPO)
    ap.add_argument("--ctest-xml")
    ap.add_argument("--cost")
    ap.add_argument("--projection")
    ap.add_argument("--out")
    ap.add_argument("--release", action="store_true")
    a = ap.parse_args()
    build = os.environ.get("BUILD", os.path.join(REPO, "build"))
    xml = a.ctest_xml or os.path.join(build, "reports", "ctest.xml")
    cost = a.cost or os.path.join(build, "reports", "ci_total.txt")
    projection = a.projection or os.path.join(build, "reports", "ci_projection.txt")
    try:
        s = spec.load(os.path.abspath(a.root))
        results = check_results(xml)
        rows = unmet_rows(os.path.abspath(a.root), s, results, cost, os.path.join(build, "cost"), projection)
    except spec.SpecError as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    head = [f"# Unmet: what the specification (spec/) asks that this build and run do not meet",
            f"# checks from {xml}" + ("" if results is not None else " (missing: no check ran)")]
    text = "\n".join(head + rows + [f"unmet: {len(rows)}"]) + "\n"
    if a.out:
        os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
        with open(a.out + ".part", "w") as f:
            f.write(text)
        os.replace(a.out + ".part", a.out)
    sys.stdout.write(text)
    if a.release and rows:
        print(f"release refused: the unmet list holds {len(rows)} row(s)")
        return 1
    if a.release:
        print("release: the unmet list is empty")
    return 0


if __name__ == "__main__":
    sys.exit(main())
