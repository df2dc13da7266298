#!/usr/bin/env python3
"""Finding 4: why cs_dfbbp_1 still captures a rising D ~1 ns after the clock edge.

Extracted cs_dfbbp_1, the typical corner (tt), 5 fF on Q and Q_N, input edges 0.1 ns, bias from the
extracted biasmirror_1 (10 uA). Reset at the start (Q = 0), CLK rises at 10 ns (falls at 20 ns),
D changes at 10 ns + delta. "Captured" = Q has the new D at 19.5 ns. The last delta that is
still captured (bisection to 10 ps) is the hold limit (positive = D may change that long after
the clock edge and still be taken). Cases:
  rise      D 0 -> 1.8 V (full swing, as a bench drives it)
  rise124   D 0 -> 1.244 V (the high level of a CS-CMOS output driving D)
  fall      D 1.8 -> 0 (Q = 1 first: SET_B pulse at the start instead of reset)
  rise_fix  as rise, with the master input TG's pfet gated by CLK instead of CLKI
            (modified copy of the netlist)
  rise_vbp  as rise, VBP from an ideal source (the mirror's DC value)
Also written: CLKN, CLKI, M1 around the edge for delta just inside the limit (png).

usage (from the repository root): python3 study/flops/hold.py
writes build/study_flops/hold/{results.md,hold_rise.png}"""
import os
import sys as _s
_s.dont_write_bytecode = True
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402

import bench as b  # noqa: E402
import common as c  # noqa: E402

OUT = os.path.join(c.SCRATCH, "hold")
VBP_DC = 0.7056
TCLK = 10e-9
TR = 0.1e-9


def netlist(case):
    t = c.cs_named()
    if case == "rise_fix":
        old = "M1 CLKI D VPWR sky130_fd_pr__pfet_01v8"
        lines = []
        n = 0
        for ln in t.splitlines():
            if " ".join(ln.split()[1:]).startswith(old):
                f = ln.split()
                f[2] = "CLK"
                ln = " ".join(f)
                n += 1
            lines.append(ln)
        assert n == 1, "master input TG pfet not found"
        t = "\n".join(lines)
    return t


def sim(case, delta, tag):
    hi = 1.244 if case == "rise124" else 1.8
    rising = case != "fall"
    clk = c.pwl_steps([(TCLK, 1.8), (TCLK + 10e-9, 0)], TR, 0)
    td = TCLK + delta
    if rising:
        dsrc = c.pwl_steps([(td, hi)], TR, 0)
        init = {"RESET_B": c.pwl_steps([(3e-9, 1.8)], TR, 0), "SET_B": "1.8"}
    else:
        dsrc = c.pwl_steps([(max(td, 5e-9), 0)], TR, 1.8)
        init = {"SET_B": c.pwl_steps([(3e-9, 1.8)], TR, 0), "RESET_B": "1.8"}
    stim = {"CLK": clk, "D": dsrc, **init}
    deck = b.plain_deck(netlist(case), stim, ["CLK", "D", "Q", "CLKN", "CLKI", "M1", "M2", "S1"],
                        21e-9, vbp="ideal" if case == "rise_vbp" else "mirror", vbp_value=VBP_DC,
                        tstep="5p", title=f"hold {case} delta {delta}")
    d, _ = c.run(deck, f"hold/{case}_{tag}")
    d = b.load(d)
    q = float(np.interp(19.5e-9, d["time"], d["Q"]))
    return (q > 0.6) == rising, d


def limit(case):
    lo, hi = -0.5e-9, 3e-9      # captured at lo, not at hi
    ok_lo, _ = sim(case, lo, "lo")
    ok_hi, _ = sim(case, hi, "hi")
    if not ok_lo or ok_hi:
        return case, None, None
    while hi - lo > 10e-12:
        mid = 0.5 * (lo + hi)
        ok, _ = sim(case, mid, "mid")
        lo, hi = (mid, hi) if ok else (lo, mid)
    _, d = sim(case, lo, "last")
    return case, lo, d


def main():
    os.makedirs(OUT, exist_ok=True)
    cases = ["rise", "rise124", "fall", "rise_fix", "rise_vbp"]
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(limit, cases))
    lines = ["| case | last D change still captured (ns after CLK rises through 0.9 V) | CLKI then (V) | CLKN then (V) | CLKI high level (V) |",
             "|---|---|---|---|---|"]
    for case, lo, d in res:
        if lo is None:
            lines.append(f"| {case} | not bracketed in -0.5..3 ns | - | - | - |")
            continue
        t = d["time"]
        tc = b.cross(t, d["CLK"], 0.9, TCLK - 1e-9)
        td = TCLK + lo + TR / 2
        ck = float(np.interp(td, t, d["CLKI"]))
        cn = float(np.interp(td, t, d["CLKN"]))
        lines.append(f"| {case} | {(td - tc) * 1e9:.2f} | {ck:.3f} | {cn:.3f} | {np.max(d['CLKI']):.3f} |")
        if case == "rise":
            plot(d, tc, os.path.join(OUT, "hold_rise.png"))
    with open(os.path.join(OUT, "results.md"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def plot(d, tc, path):
    c.plot_nodes(d, tc, ("CLK", "CLKN", "CLKI", "D", "M1", "M2"), 3, "ns after CLK rises through 0.9 V",
                 "cs_dfbbp_1 extracted, tt: rising D at the hold limit; CLKI rises at IB", path, ncol=6)


if __name__ == "__main__":
    main()
