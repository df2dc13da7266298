#!/usr/bin/env python3
"""Finding 2: why Vx (node X_<gate>) of cs_dfbbp_1 differs between the two output states.

A. Extracted cs_dfbbp_1 + extracted biasmirror_1 (10 uA), DC operating point held in reset
   (RESET_B = 0, SET_B = 1, CLK = 0, D = 0: outputs high CLKN, M2, SFB, Q_N; low CLKI, MFB, S2,
   Q), at several process sections / temperatures / VDD. Vx per gate, by output state.
B. The same at tt with every M5 replaced by an ideal 10 uA source (the mirror taken out).
C. The two diodes alone, at 10 uA from an ideal source: |VGS| of M3 (pfet 0.42/0.40, gate =
   drain = 0 V, body on VPWR, and with the body on its source) and VGS of M4 (nfet 0.42/1.95,
   gate = drain).
D. Two changes (modified copies of the netlist, not the design):
   m4L35   M4 L 1.95 -> 3.50 (M4 re-sized so that the two states match at tt)
   m4p     in the four inverters (CLKN, CLKI, Q, Q_N) M4 replaced by a pfet of M3's size from
           X to VGND gated by the inverter's INPUT: when the output is high the input is low and
           this pfet is the diode, so both states' Vx are the |VGS| of the same pfet.

usage (from the repository root): python3 study/flops/vx.py
writes build/study_flops/vx/results.md"""
import os
import sys as _s
_s.dont_write_bytecode = True
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench as b  # noqa: E402
import common as c  # noqa: E402

OUT = os.path.join(c.SCRATCH, "vx")
PVT = [("tt", 25, 1.80), ("ss", 100, 1.60), ("ff", -40, 1.95), ("sf", 25, 1.80), ("fs", 25, 1.80),
       ("ss", 25, 1.80), ("tt", 100, 1.80), ("tt", -40, 1.80), ("tt", 25, 1.60), ("tt", 25, 1.95)]
HIGH = ["CLKN", "M2", "SFB", "Q_N"]
LOW = ["CLKI", "MFB", "S2", "Q"]
INV_IN = {"CLKN": "CLK", "CLKI": "CLKN", "Q": "S1", "Q_N": "S2"}


def variant(var):
    t = c.cs_named()
    if var == "isrc":
        s, ports, extra = c.split_supply(t, c.LIB + "cs_dfbbp_1", {"X_" + g: g for g in c.CS_GATES})
        s = b.strip_bias(s, ("VBP",))
        ln = s.rstrip().splitlines()
        for g in c.CS_GATES:
            ln.insert(-1, f"IB_{g} VPWR X_{g} 10u")
        s = "\n".join(ln) + "\n"
        # tie the split supply ports back to VPWR inside a wrapper
        name = c.LIB + "cs_dfbbp_1"
        s = s.replace(f".subckt {name} ", ".subckt inner_cs ", 1)
        wrap = [f".subckt {name} " + " ".join(ports),
                "Xin " + " ".join(ports + ["VPWR"] * len(extra)) + " inner_cs", ".ends"]
        return s + "\n" + "\n".join(wrap) + "\n"
    if var == "m4L35":
        out = []
        for ln in t.splitlines():
            f = ln.split()
            if f and f[0][0] == "X" and "nfet" in f[5] and "l=1.95" in ln:
                ln = ln.replace("l=1.95", "l=3.5")
            out.append(ln)
        return "\n".join(out)
    if var == "m4p":
        out, n = [], 0
        for ln in t.splitlines():
            f = ln.split()
            if f and f[0][0] == "X" and "nfet" in f[5] and "l=1.95" in ln:
                x = f[1] if f[1].startswith("X_") else f[3]
                g = x[2:]
                if g in INV_IN:
                    ln = f"{f[0]} VGND {INV_IN[g]} {x} VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.4"
                    n += 1
            out.append(ln)
        assert n == 4
        return "\n".join(out)
    return t


def op_flop(job):
    var, (sec, temp, vdd) = job
    text = variant(var)
    name, ports = c.subckt_ports(c.pex("cs_dfbbp_1"))
    conn = {"VGND": "0", "VPWR": "vdd", "VBP": "vbp", "CLK": "0", "D": "0", "RESET_B": "0",
            "SET_B": "vdd", "Q": "q", "Q_N": "qn"}
    pre = "xdut.xin." if var == "isrc" else "xdut."
    nodes = [f"v({pre}x_{g.lower()})" for g in c.CS_GATES] + \
        [f"v({pre}{g.lower()})" for g in c.CS_GATES if g not in ("Q", "Q_N")] + ["v(q)", "v(qn)", "v(vbp)"]
    deck = "\n".join([f"* vx {var} {sec} {temp} {vdd}", c.fet_models(sec), f".temp {temp}", text,
                      f'.include "{c.pex_path("biasmirror_1")}"', f"Vdd vdd 0 {vdd}",
                      "Iref vdd iref 10u", f"Xbias 0 vdd vbp 0 vdd iref {c.LIB}biasmirror_1",
                      "Xdut " + " ".join(conn[p] for p in ports) + " " + name,
                      ".control", "op", "print " + " ".join(nodes), "quit", ".endc", ".end"])
    _, so = c.run(deck, f"vx/{var}_{sec}_{temp}_{vdd}")
    m = c.meas(so)
    vx = {g: m[f"v({pre}x_{g.lower()})"] for g in c.CS_GATES}
    out = {g: m[f"v({pre}{g.lower()})"] for g in c.CS_GATES if g not in ("Q", "Q_N")}
    out["Q"], out["Q_N"] = m["v(q)"], m["v(qn)"]
    return var, (sec, temp, vdd), vx, out


def diodes(job):
    sec, temp, vdd = job
    deck = "\n".join([f"* diodes {sec} {temp} {vdd}", c.fet_models(sec), f".temp {temp}",
                      f"Vdd vdd 0 {vdd}",
                      "I3 vdd x3 10u", "XM3 0 0 x3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4",
                      "I3b vdd x3b 10u", "XM3b 0 0 x3b x3b sky130_fd_pr__pfet_01v8 w=0.42 l=0.4",
                      "I4 vdd x4 10u", "XM4 x4 x4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.95",
                      ".control", "op", "print v(x3) v(x3b) v(x4)", "quit", ".endc", ".end"])
    _, so = c.run(deck, f"vx/diodes_{sec}_{temp}_{vdd}")
    m = c.meas(so)
    return job, m["v(x3)"], m["v(x3b)"], m["v(x4)"]


def main():
    os.makedirs(OUT, exist_ok=True)
    jobs = [("base", p) for p in PVT] + [("isrc", PVT[0])] + \
        [(v, p) for v in ("m4L35", "m4p") for p in PVT[:5]]
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(op_flop, jobs))
        dio = list(ex.map(diodes, PVT))
    lines = ["A/B/D: extracted cs_dfbbp_1 held in reset; Vx (V) by output state",
             "", "| variant | section | T (C) | VDD | Vx out low (min..max) | Vx out high (min..max) | low - high | VDD - Vx low |",
             "|---|---|---|---|---|---|---|---|"]
    for var, (sec, temp, vdd), vx, out in res:
        gl = LOW if var != "m4p" else [g for g in LOW if g in INV_IN]
        gh = HIGH if var != "m4p" else [g for g in HIGH if g in INV_IN]
        for g in gl:
            assert out[g] < 0.3, (var, g, out[g])
        for g in gh:
            assert out[g] > 0.6, (var, g, out[g])
        lo = [vx[g] for g in gl]
        hi = [vx[g] for g in gh]
        note = " (inverters only)" if var == "m4p" else ""
        lines.append(f"| {var}{note} | {sec} | {temp} | {vdd:.2f} | {min(lo):.3f}..{max(lo):.3f} | "
                     f"{min(hi):.3f}..{max(hi):.3f} | {sum(lo) / len(lo) - sum(hi) / len(hi):+.3f} | "
                     f"{vdd - max(lo):.3f} |")
    lines += ["", "C: the diodes alone at 10 uA (V)", "",
              "| section | T (C) | VDD | M3 |VGS| body on VPWR | M3 |VGS| body on source | M4 VGS | M3 - M4 |",
              "|---|---|---|---|---|---|---|"]
    for (sec, temp, vdd), x3, x3b, x4 in dio:
        lines.append(f"| {sec} | {temp} | {vdd:.2f} | {x3:.3f} | {x3b:.3f} | {x4:.3f} | {x3 - x4:+.3f} |")
    with open(os.path.join(OUT, "results.md"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
