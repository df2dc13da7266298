#!/usr/bin/env python3
"""Summarise the routed-block run: report.py BLOCK_DIR OUT.txt

Reads what each step wrote in BLOCK_DIR: or_metrics.txt and or.log (OpenROAD), drc_magic.rpt,
drc_klayout.lyrdb, lvs.out, used.json (timing per corner), time_<step>.txt. Written to a temp
file and renamed.
"""
import json
import os
import re
import sys


def die(msg):
    sys.stderr.write(f"report.py: {msg}\n")
    sys.exit(1)


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        die(f"{path}: {e.strerror}")


def main():
    if len(sys.argv) != 3:
        die("usage: report.py BLOCK_DIR OUT.txt")
    d, out = sys.argv[1:]
    metrics = {}
    for line in read(os.path.join(d, "or_metrics.txt")).splitlines():
        if line.strip():
            k, v = line.split(None, 1)
            metrics[k] = v
    wl = re.findall(r"^Total wire length = ([\d.]+) um", read(os.path.join(d, "or.log")), re.M)
    m = re.search(r"^total (\d+)", read(os.path.join(d, "drc_magic.rpt")), re.M)
    if not m:
        die(f"{d}/drc_magic.rpt: no 'total' line")
    magic_drc = int(m.group(1))
    klayout_drc = read(os.path.join(d, "drc_klayout.lyrdb")).count("<item>")
    lvs = read(os.path.join(d, "lvs.out"))
    lvs_ok = "Final result: Circuits match uniquely." in lvs
    prop = "Property errors were found." in lvs or "with property errors" in lvs
    try:
        used = json.loads(read(os.path.join(d, "used.json")))
    except ValueError as e:
        die(f"{d}/used.json: {e}")

    L = ["Routed block: " + metrics.get("top", "block"), ""]
    L.append(f"rows                 {metrics['rows']} x {metrics['sites_per_row']} sites")
    L.append(f"core area            {metrics['core_area_um2']} um^2")
    L.append(f"utilization          {metrics['utilization_pct']} % (cells without fillers)")
    L.append(f"wirelength (routed)  {wl[-1] if wl else '?'} um")
    L.append(f"router violations    {metrics['route_drvs']}")
    L.append("taps per row         " + " ".join(
        metrics[k] for k in sorted(metrics) if k.startswith("taps_")))
    L += ["", "cells:"]
    for k in sorted(metrics):
        if k.startswith("cells_"):
            L.append(f"  {k[6:]:40s} {metrics[k]}")
    L += ["", "checks:",
          f"  Magic DRC drc(full)   {magic_drc} errors",
          f"  KLayout sky130A_mr    {klayout_drc} items",
          "  netgen LVS            " + ("match" if lvs_ok else "MISMATCH")
          + (", property errors" if prop else ", no property errors")]
    L += ["", "timing (spec/block.txt as OpenSTA read it back: build/block/used.sdc):"]
    L += ["  " + ln for ln in used["sdc"] if ln.strip() and not ln.startswith("#")]
    L += ["", "  worst slack (ns) and design-rule violations (pins) per corner:",
          f"  {'corner':14s} {'RC rules':10s} {'setup':>8s} {'hold':>8s} {'max_tran':>8s} {'max_cap':>8s} {'max_fo':>8s}"]
    for name, s in used["scenes"].items():
        rc = os.path.basename(s["rc_rules"]).split(".")[-2]
        L.append(f"  {name:14s} {rc:10s} {s['setup_worst_slack_s'] * 1e9:8.3f} {s['hold_worst_slack_s'] * 1e9:8.3f}"
                 f" {s['max_slew_violations']:8d} {s['max_capacitance_violations']:8d} {s['max_fanout_violations']:8d}")
    L += ["", "runtime (s):"]
    for k in metrics:  # flow order
        if k.startswith("time_"):
            L.append(f"  openroad {k[5:]:24s} {metrics[k]}")
    steps = ["pnr", "merge", "drc_magic", "drc_klayout", "extract", "lvs", "sta"]
    for s in steps:
        L.append(f"  step {s:28s} {read(os.path.join(d, f'time_{s}.txt')).strip()}")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out + ".tmp", "w") as fh:
        fh.write("\n".join(L) + "\n")
    os.replace(out + ".tmp", out)


if __name__ == "__main__":
    main()
