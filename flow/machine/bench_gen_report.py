#!/usr/bin/env python3
"""The generator's statistics (`make bench-gen`): each cell's `shgen cell` CPU time and peak memory
beside the spec's limits (gen_cpu_flop, gen_cpu_gate, gen_peak_rss in spec/figures.txt), and its
width beside the library LEF's and its limit (spec/widths.txt: its width before issue 14).

usage: bench_gen_report.py --cost DIR --dir GENDIR --lef LIB.lef --out FILE [--from-make MAKEDIR] CELL...
DIR holds run_stage.py's records (<cell>.tsv), GENDIR the generated <cell>.mag/.lef/.log. With
--from-make (`make test`), a laid-out cell is read from make's own generation instead (records in
DIR/../gen, its MACRO in MAKEDIR/lef, its log in MAKEDIR/gen): no cell is generated twice.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
import spec  # noqa: E402
from run_stage import Record  # noqa: E402


def macro_widths(path):
    """{macro: width um} of a LEF file ({} if it cannot be read)."""
    try:
        text = open(path).read()
    except OSError:
        return {}
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^MACRO (\S+)\n(?:(?!^END \1).*\n)*?\s*SIZE ([\d.]+) BY", text, re.M)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cost", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--from-make", metavar="MAKEDIR")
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
         "| cell | layout | CPU s | limit | peak RSS (MB) | width (sites) | library LEF (sites) | width limit (sites) | verdict |",
         "|---|---|---|---|---|---|---|---|---|"]
    total, over = 0.0, 0
    for name in a.cells:
        c = s.cell(name)
        lim = limit["gen_cpu_flop"] if c.kind == "flop" else limit["gen_cpu_gate"]
        make = a.from_make and c.has("mag")
        cost = os.path.join(os.path.dirname(os.path.abspath(a.cost)), "gen") if make else a.cost
        gendir = os.path.join(a.from_make, "lef") if make else a.dir
        logdir = os.path.join(a.from_make, "gen") if make else a.dir
        try:
            r = Record(os.path.join(cost, name + ".tsv"))
            cpu, rc, rss = r.cpu, r.exit, r.rss
        except ValueError:
            L.append(f"| {c.short} | | not run | {lim:g} | | | | | no record |")
            over += 1
            continue
        total += cpu
        w = macro_widths(os.path.join(gendir, name + ".lef")).get(name)
        t = today.get(name)
        bad = []
        if rc != 0:
            log = os.path.join(logdir, name + ".log")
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
        L.append(f"| {c.short} | {'built' if c.has('mag') else 'pending'} | {cpu:.1f} | {lim:g} | {rss:.0f} | "
                 f"{round(w / site) if w else '-'} | {round(t / site) if t else '-'} | {wl if wl is not None else '-'} | "
                 f"{'; '.join(bad) or 'ok'} |")
    L += ["", f"Whole library: {total:.0f} CPU-s over {len(a.cells)} cells; {over} over a limit or failed.", ""]
    with open(a.out + ".part", "w") as f:
        f.write("\n".join(L))
    os.replace(a.out + ".part", a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
