#!/usr/bin/env python3
"""The generator's statistics (`make bench-gen`): each cell's `shgen cell` CPU time and peak memory
beside the spec's limits (gen_cpu_flop, gen_cpu_gate, gen_peak_rss in spec/figures.txt), and its
width beside the generator's lower bound (place::width_lower_bound, from its report line), the library
LEF's and its limit (spec/widths.txt).

usage: bench_gen_report.py --build BUILD --lef LIB.lef --out FILE [--from-make] CELL...
Each cell's record, MACRO and log are where `make bench-gen` left them under BUILD; with --from-make
(`make test`), a laid-out cell's are make's own generation (gen_outputs.gen_files): no cell is
generated twice.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
import spec  # noqa: E402
from run_stage import Record  # noqa: E402
from gen_outputs import gen_files, macro_widths, width_bound  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--build", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--from-make", action="store_true")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args()
    try:
        s = spec.load()
        limit = {f[0]: float(f[2]) for f in s.figures if f[0].startswith("gen_")}
        site = float(s.library["site_width"][0])
    except (spec.SpecError, KeyError, ValueError) as e:
        print(f"bench_gen_report: {e}", file=sys.stderr)
        return 2
    today = macro_widths(a.lef)
    title = "make's generation and make test's bench-gen-pending" if a.from_make else "make bench-gen"
    L = [f"# Generator statistics ({title})", "",
         f"One `shgen cell` process a cell; limits from spec/figures.txt: a flop <= {limit['gen_cpu_flop']:g} CPU-s, "
         f"any other cell <= {limit['gen_cpu_gate']:g} CPU-s, peak memory <= {limit['gen_peak_rss']:g} MB.", "",
         "| cell | layout | CPU s | limit | peak RSS (MB) | width (sites) | lower bound (sites) | library LEF (sites) "
         "| width limit (sites) | verdict |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    total, over = 0.0, 0
    for name in a.cells:
        c = s.cell(name)
        lim = limit["gen_cpu_flop"] if c.kind == "flop" else limit["gen_cpu_gate"]
        record, macro, log = gen_files(c, a.build, bench_every_cell=not a.from_make)
        try:
            r = Record(record)
            cpu, rc, rss = r.cpu, r.exit, r.rss
        except ValueError:
            L.append(f"| {c.short} | | not run | {lim:g} | | | | | | no record |")
            over += 1
            continue
        total += cpu
        w = macro_widths(macro).get(name)
        t = today.get(name)
        bad = []
        if rc != 0:
            said = [ln for ln in open(log).read().splitlines() if ln.startswith("shgen:")] if os.path.exists(log) else []
            last = said[-1] if said else "?"  # the generator's own error line, not the progress line
            bad.append(f"generation failed: {last}")
        if cpu > lim:
            bad.append("CPU over")
        if rss > limit["gen_peak_rss"]:
            bad.append("memory over")
        wl = s.widths.get(c.short)
        if w and (wl is None or round(w / site) > wl):
            bad.append("wider than its limit")
        over += bool(bad)
        lb = width_bound(log)
        L.append(f"| {c.short} | {'built' if c.has('mag') else 'pending'} | {cpu:.1f} | {lim:g} | {rss:.0f} | "
                 f"{round(w / site) if w else '-'} | {lb if lb is not None else '-'} | {round(t / site) if t else '-'} | "
                 f"{wl if wl is not None else '-'} | "
                 f"{'; '.join(bad) or 'ok'} |")
    L += ["", f"Whole library: {total:.0f} CPU-s over {len(a.cells)} cells; {over} over a limit or failed.", ""]
    with open(a.out + ".part", "w") as f:
        f.write("\n".join(L))
    os.replace(a.out + ".part", a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
