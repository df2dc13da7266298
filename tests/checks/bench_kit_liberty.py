#!/usr/bin/env python3
"""Validates the flop timing bench (flow/bench/clk2q.py) against an independent reference:
the kit's own Liberty of the typical corner (spec/corners.txt; the kit names its Liberty files
by the same corners). The bench runs on kit flops at that corner with the kit's layout extracted
with C ($BUILD/bench/kitext/<cell>.pex.spice, built by `make clk2q`), and every arc it measures
(CLK->Q rise/fall, RESET_B/SET_B->Q, Q_N) must lie within 25 % of the Liberty table interpolated
(bilinear, as STA does) at the bench's slew and loads. The Liberty is post-layout, hence the extracted netlist: the kit's pre-layout
SPICE netlist is far faster than its Liberty for flops (see build/reports/clk2q_*.md).

  bench_kit_liberty.py [--cells dfrtp_1,...] [--tag NAME] [--bench CLK2Q.py]

The bench's results are those `make clk2q` wrote ($BUILD/bench/<corner>/kitext/<cell>.csv: the same
bench, netlist and corner), checked here, not simulated again.
--bench runs that copy of the bench again instead (the planted fault: a damaged copy of flow/,
tests/cases/planted/clk2q_clock_late.patch, made by tests/checks/patched_copy.sh).
Exit: 0 all within the window, 1 some arc out of the window (lines 'OUT OF WINDOW'),
2 bad input or tool failure.
"""
import argparse
import concurrent.futures as cf
import csv
import os
import subprocess
import sys

REPO = os.environ.get("REPO", os.getcwd())
BUILD = os.environ.get("BUILD", os.path.join(REPO, "build"))
sys.path.insert(0, os.path.join(REPO, "flow", "char"))
import liberty  # noqa: E402
sys.path.insert(0, os.path.join(REPO, "flow", "machine"))
from hang_guard import MACHINE_FAULT_EXIT  # noqa: E402
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
import spec  # noqa: E402

KIT = "sky130_fd_sc_hd"
try:
    CORNER = spec.load().typical().name
except spec.SpecError as e:
    print(f"bench_kit_liberty: error: {e}")
    sys.exit(2)
WINDOW = 0.25


def die(msg):
    print(f"bench_kit_liberty: error: {msg}")
    sys.exit(2)


def lib_table(lib, cell, frm, to, arc, edge):
    groups = []
    for rel, pin, tg in liberty.arcs(lib, cell):
        if rel != frm or pin != to:
            continue
        tt = tg.attrs.get("timing_type", "combinational")
        if (arc == "clk2q") == (tt in ("rising_edge", "falling_edge")) and \
                (arc == "clk2q" or tt in ("clear", "preset")):
            groups += tg.sub(f"cell_{edge}")
    if len(groups) != 1:
        return None, f"{len(groups)} Liberty tables cell_{edge} for {frm}->{to} ({arc})"
    return liberty.Table(lib, groups[0]), None


def bench(cell, a):
    if not a.bench:
        made = os.path.join(BUILD, "bench", CORNER, "kitext", f"{cell}.csv")
        if not os.path.isfile(made):
            return cell, None, f"{made}: missing (run make clk2q)"
        with open(made, newline="") as f:
            return cell, list(csv.DictReader(f)), None
    net = os.path.join(BUILD, "bench", "kitext", f"{cell}.pex.spice")
    if not os.path.isfile(net):
        return cell, None, f"{net}: missing (run make clk2q)"
    out = os.path.join(BUILD, "bench_check", a.tag, f"{cell}.csv")
    cmd = [sys.executable, a.bench, "--netlist", net,
           "--cell", cell, "--corner", CORNER, "--source", "kit", "--out", out,
           "--work", os.path.join(BUILD, "bench_check", a.tag, "work", cell)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode == MACHINE_FAULT_EXIT:  # a hang guard stopped the bench: not a result
        print(p.stdout.strip().splitlines()[-1], flush=True)
        sys.exit(MACHINE_FAULT_EXIT)
    if p.returncode != 0:
        return cell, None, (p.stderr.strip().splitlines() or ["clk2q failed"])[-1]
    with open(out, newline="") as f:
        return cell, list(csv.DictReader(f)), None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", default="dfrtp_1,dfstp_1,dfbbp_1")
    ap.add_argument("--tag", default="kit")
    ap.add_argument("--bench", help="a copy of flow/bench/clk2q.py to run again (a planted fault)")
    a = ap.parse_args()
    if a.bench and not os.path.isfile(a.bench):
        die(f"{a.bench}: bench missing")
    libpath = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                           "libs.ref", KIT, "lib", f"{KIT}__{CORNER}.lib")
    try:
        lib = liberty.parse(libpath)
    except liberty.LibertyError as e:
        die(str(e))
    lcells = liberty.cells(lib)
    names = [f"{KIT}__{c}" for c in a.cells.split(",")]
    for n in names:
        if n not in lcells:
            die(f"{libpath}: no cell {n}")
    with cf.ThreadPoolExecutor(max_workers=min(len(names), os.cpu_count() or 1)) as ex:
        results = list(ex.map(lambda c: bench(c, a), names))
    bad = 0
    print(f"bench vs {os.path.basename(libpath)} (window +-{WINDOW:.0%})"
          + (f"  [bench {a.bench}]" if a.bench else ""))
    for cell, rows, err in results:
        if err:
            die(err)
        if not rows:
            die(f"{cell}: the bench measured no arc")
        for r in rows:
            t, why = lib_table(lib, lcells[cell], r["from"], r["to"], r["arc"], r["edge"])
            if t is None:
                die(f"{libpath}: {cell}: {why}")
            ref = t.at(float(r["slew_ns"]), float(r["load_ff"]) * 1e-3) * 1e3
            got = float(r["delay_ps"])
            ok = abs(got / ref - 1) <= WINDOW
            bad += not ok
            print(f"{cell} {r['arc']:8s} {r['from']}->{r['to']:4s} {r['edge']:4s} "
                  f"{r['load_ff']:>3s} fF  bench {got:7.1f} ps  Liberty {ref:7.1f} ps  "
                  f"ratio {got / ref:5.2f}  {'ok' if ok else 'OUT OF WINDOW'}")
    if bad:
        print(f"bench_kit_liberty: {bad} arc(s) OUT OF WINDOW")
        return 1
    print("bench_kit_liberty: all arcs within the window")
    return 0


if __name__ == "__main__":
    sys.exit(main())
