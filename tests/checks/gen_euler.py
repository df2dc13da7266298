#!/usr/bin/env python3
"""For every series-parallel cell (a combinational cell: no `ff` line in its
.func), the placement's diffusion breaks per row must equal the Euler lower
bound computed with Boost Graph. Reads the generator's report lines
(build/gen/<cell>.log, written by `make mag`), or the files given.

usage: gen_euler.py [LOG...]
"""
import glob
import os
import sys

REPO = os.environ.get("REPO", os.getcwd())
BUILD = os.environ.get("BUILD", os.path.join(REPO, "build"))
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
import spec  # noqa: E402
sys.path.insert(0, os.path.join(REPO, "flow", "machine"))
from gen_outputs import report_lines  # noqa: E402


def sequential(cell):
    f = os.path.join(REPO, "cells", cell, cell + ".func")
    return os.path.exists(f) and any(l.split()[:1] == ["ff"] for l in open(f))


def main():
    logs = sys.argv[1:] or sorted(glob.glob(os.path.join(BUILD, "gen", "*.log")))
    if not logs:
        print(f"gen_euler: no generator logs in {BUILD}/gen (run make mag)")
        return 1
    if not sys.argv[1:]:  # every cell the spec says is laid out has its generator log
        lost = [c.name for c in spec.load().cells
                if c.has("mag") and not os.path.isfile(os.path.join(BUILD, "gen", c.name + ".log"))]
        if lost:
            print(f"gen_euler: FAIL {BUILD}/gen/{lost[0]}.log: missing, but spec/cells.txt says its layout is built")
            return 1
    checked = fails = 0
    for log in logs:
        if not os.path.isfile(log):
            print(f"gen_euler: {log}: cannot read the generator log")
            return 2
        for r in report_lines(log):
            cell = r["cell"]
            (bn, bp), (en, ep) = r["breaks"], r["euler"]
            if sequential(cell):
                print(f"{cell}: flop (not series-parallel), breaks {bn}/{bp}, Euler bound {en}/{ep}: not asserted")
                continue
            checked += 1
            ok = (bn, bp) == (en, ep)
            fails += not ok
            print(f"{cell}: breaks n/p {bn}/{bp}, Euler bound {en}/{ep}: {'ok' if ok else 'MISMATCH'}")
    if checked == 0:
        print("gen_euler: no series-parallel cell found in the logs")
        return 1
    print(f"gen_euler: {checked - fails} of {checked} series-parallel cells at the Euler bound")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
