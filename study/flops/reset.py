#!/usr/bin/env python3
"""Finding 3: why cs_dfbbp_1's Q_N answers RESET_B slowly.

Extracted cs_dfbbp_1, the typical corner (tt), 5 fF on Q and Q_N, input edges 0.1 ns, bias from the
extracted biasmirror_1 (10 uA). D = 1; a clock edge at 10 ns captures Q = 1 (clock-to-Q measured
there for comparison); RESET_B falls at 30 ns with CLK low (case clk0: CLK falls at 20 ns) or
with CLK high (case clk1). Times from RESET_B at 0.9 V to each node of the reset path crossing
half its swing (SFB, S1 rising; S2 falling) and to Q_N crossing 0.9 V (rising) and Q 0.9 V.
Variants: base; vbpideal (VBP from an ideal source at the mirror's DC value); ib3 (M5 of gates
SFB and Q_N three times wider: IB x3 on the reset path -- a modified copy of the netlist).

usage (from the repository root): python3 study/flops/reset.py
writes build/study_flops/reset/{results.md,reset_clk0.png}"""
import os
import sys as _s
_s.dont_write_bytecode = True
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402

import bench as b  # noqa: E402
import common as c  # noqa: E402

OUT = os.path.join(c.SCRATCH, "reset")
VBP_DC = 0.7056  # the mirror's DC VBP at tt with 10 uA (study/flops/supply.py prints it)
PROBES = ["CLK", "RESET_B", "Q", "Q_N", "SFB", "S1", "S2", "X_SFB", "X_Q_N", "M2", "CLKN", "CLKI"]


def widen_m5(text, xnodes, factor):
    out = []
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][0] == "X" and "pfet" in f[5] and f[2] == "VBP" and (f[1] in xnodes or f[3] in xnodes):
            w = float(re.search(r"\bw=([0-9.]+)", ln).group(1))
            ln = re.sub(r"\bw=[0-9.]+", f"w={w * factor:.3f}", ln)
            for k in ("ad", "as"):
                v = float(re.search(rf"\b{k}=([0-9.]+)", ln).group(1))
                ln = re.sub(rf"\b{k}=[0-9.]+", f"{k}={v * factor:.4f}", ln)
        out.append(ln)
    return "\n".join(out)


def one(job):
    case, var = job
    text = c.cs_named()
    if var == "ib3":
        text = widen_m5(text, {"X_SFB", "X_Q_N"}, 3.0)
    tr = 0.1e-9
    clk = c.pwl_steps([(10e-9, 1.8)] + ([(20e-9, 0)] if case == "clk0" else []), tr, 0)
    stim = {"CLK": clk, "D": "1.8", "SET_B": "1.8",
            "RESET_B": c.pwl_steps([(3e-9, 1.8), (30e-9, 0)], tr, 0)}
    deck = b.plain_deck(text, stim, PROBES, 45e-9, vbp="ideal" if var == "vbpideal" else "mirror",
                        vbp_value=VBP_DC, title=f"reset {case} {var}")
    d, _ = c.run(deck, f"reset/{case}_{var}")
    return case, var, b.load(d)


def main():
    os.makedirs(OUT, exist_ok=True)
    jobs = [(cs, v) for cs in ("clk0", "clk1") for v in ("base", "vbpideal", "ib3")]
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(one, jobs))
    lines = ["| case | variant | clk->Q rise (0.9 V) | clk->Q_N fall | RESET_B -> SFB 50 % | S1 50 % | S2 50 % | Q 0.9 V fall | Q_N 0.9 V rise | Q_N 50 % of its high level | Q_N high level |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for case, var, d in res:
        t = d["time"]
        tc = b.cross(t, d["CLK"], 0.9, 9e-9)
        tq = b.cross(t, d["Q"], 0.9, 9e-9)
        tqn = b.cross(t, d["Q_N"], 0.9, 9e-9, rising=False)
        t0 = b.cross(t, d["RESET_B"], 0.9, 29e-9, rising=False)
        voh = float(np.max(d["Q_N"][t > 43e-9]))
        hs = float(np.max(d["SFB"]))

        def dl(n, lev, rising):
            x = b.cross(t, d[n], lev, t0, rising)
            return "-" if x is None else f"{(x - t0) * 1e9:.2f}"
        lines.append(f"| {case} | {var} | {(tq - tc) * 1e9:.2f} | {(tqn - tc) * 1e9:.2f} | "
                     f"{dl('SFB', hs / 2, True)} | {dl('S1', hs / 2, True)} | {dl('S2', hs / 2, False)} | "
                     f"{dl('Q', 0.9, False)} | {dl('Q_N', 0.9, True)} | {dl('Q_N', voh / 2, True)} | {voh:.3f} |")
        if case == "clk0" and var == "base":
            plot(d, t0, os.path.join(OUT, "reset_clk0.png"))
    with open(os.path.join(OUT, "results.md"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def plot(d, t0, path):
    c.plot_nodes(d, t0, ("RESET_B", "SFB", "S1", "S2", "Q_N", "Q", "X_SFB"), 6, "ns after RESET_B falls through 0.9 V",
                 "cs_dfbbp_1 extracted, tt, reset with CLK low: SFB and Q_N rise at IB", path, mark=0.9)


if __name__ == "__main__":
    main()
