#!/usr/bin/env python3
"""Static Vx of every gate inside a CS-CMOS flop (extracted) at tt and ss, against the bands
that shsize predicted for the CS inverter and NAND2 (build/reports/size_cs_*.md) and the
condition Vx <= |VT1| + VT2 (+10 mV).

The gates are found in the netlist itself: each node X is the drain of pfets gated by VBP
(M5 and its fingers); the gate's output N is the gate of the pfet from X to VGND (M3); the
gate is an inverter or a NAND2 by the number of other pfets on X (its pull-ups). The flop,
biased from an extracted biasmirror_1, is taken through held states (reset, set, capture 1
and 0 with the clock low and high, each held 20 ns) and every X and N is read at the end of
each hold: the state of each gate (N above half of Vx: output high) picks the band.
usage: size_vx_flop.py FLOP.pex.spice MIRROR.pex.spice REPORT_INV.md REPORT_NAND2.md"""
import os
import re
import subprocess
import sys
import tempfile

CORNERS = {"tt_025C_1v80": ("tt", 25, 1.80), "ss_100C_1v60": ("ss", 100, 1.60)}
TOL = 0.010
HOLD = 20e-9
MIRROR_SCHEMATIC = "cells/sky130_sh_sc_12t__biasmirror_1/sky130_sh_sc_12t__biasmirror_1.spice"


def die(msg):
    print("size_vx_flop: " + msg); sys.exit(2)


def read(path):
    try:
        return open(path).read()
    except OSError as e:
        die(f"{path}: {e.strerror}")


def subckt(path, text):
    m = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.M | re.I)
    if not m:
        die(f"{path}: no .subckt")
    return m.group(1), [p for p in m.group(2).split() if "=" not in p]


def bands(path):
    m = re.search(r"```size-data\n(.*?)```", read(path), re.S)
    if not m:
        die(f"{path}: no size-data block")
    b, t = {}, {}
    for ln in m.group(1).splitlines():
        f = ln.split()
        if f[0] == "band":
            b[(f[1], f[2])] = (float(f[3]), float(f[4]))
        if f[0] == "target":
            t[f[1]] = float(f[2])
    return b, t


def gates(path, text):
    """[(X, N, kind)] of the CS gates in an extracted netlist."""
    devs = [ln.split() for ln in text.splitlines() if ln[:1] in "xX" and len(ln.split()) > 5]
    xs = sorted({(f[3] if f[1] == "VPWR" else f[1]) for f in devs if f[2] == "VBP" and "pfet" in f[5]})
    out = []
    for x in xs:
        m3 = {f[2] for f in devs if "pfet" in f[5] and {f[1], f[3]} == {x, "VGND"}}
        ups = {(f[2], f[1] if f[3] == x else f[3]) for f in devs
               if "pfet" in f[5] and x in (f[1], f[3]) and f[2] != "VBP" and "VGND" not in (f[1], f[3])}
        if len(m3) != 1 or not ups:
            die(f"{path}: node {x} (an M5 drain) has no single M3 or no pull-up")
        n = m3.pop()
        kind = {1: "inv", 2: "nand2"}.get(len({g for g, _ in ups}))
        if kind is None:
            die(f"{path}: gate {n} has {len(ups)} pull-up inputs (inverter or NAND2 expected)")
        out.append((x, n, kind))
    if not out:
        die(f"{path}: no CS gate (no pfet gated by VBP)")
    return out


def main():
    if len(sys.argv) != 5:
        die("usage: size_vx_flop.py FLOP MIRROR REPORT_INV REPORT_NAND2")
    flop, mir, rinv, rnand = sys.argv[1:]
    ft, mt = read(flop), read(mir)
    fname, fports = subckt(flop, ft)
    mname, mports = subckt(mir, mt)
    band = {"inv": bands(rinv), "nand2": bands(rnand)}
    m = re.search(r"mirror-iref:\s*([0-9.]+)u", read(MIRROR_SCHEMATIC))
    if not m:
        die(f"{MIRROR_SCHEMATIC}: no 'mirror-iref:' header")
    iref = float(m.group(1)) * 1e-6
    gs = gates(flop, ft)
    has = {p: p in fports for p in ("SET_B", "RESET_B")}
    # Held states: (label, {pin: level}) with CLK, D and the active-low controls.
    seq = []
    if has["RESET_B"]:
        seq.append(("reset", {"CLK": 0, "D": 0, "RESET_B": 0, "SET_B": 1}))
    if has["SET_B"]:
        seq.append(("set", {"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 0}))
    seq += [("capture 1, CLK high", {"CLK": 1, "D": 1, "RESET_B": 1, "SET_B": 1}),
            ("capture 1, CLK low", {"CLK": 0, "D": 1, "RESET_B": 1, "SET_B": 1}),
            ("capture 0, CLK high", {"CLK": 1, "D": 0, "RESET_B": 1, "SET_B": 1}),
            ("capture 0, CLK low", {"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 1})]
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    fails = 0
    with tempfile.TemporaryDirectory() as tmp:
        for cname, (sec, temp, vdd) in CORNERS.items():
            d = [f"* size_vx_flop {fname} {cname}", f'.lib "{lib}" {sec}', f".temp {temp}", mt, ft,
                 f"Vdd vdd 0 {vdd}", f"Iref vdd iref {iref:g}",
                 "Xbm " + " ".join({"IREF": "iref", "VBP": "vbp", "VGND": "0", "VNB": "0", "VPB": "vdd",
                                    "VPWR": "vdd"}[p] for p in mports) + f" {mname}"]
            conn = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "VBP": "vbp"}
            for p in fports:
                if p in ("CLK", "D", "RESET_B", "SET_B"):
                    pts = []
                    for k, (_, lv) in enumerate(seq):
                        v = lv[p] * vdd
                        pts += [f"{k * HOLD + (0.1e-9 if k else 0):.4g} {v}", f"{(k + 1) * HOLD:.4g} {v}"]
                    d.append(f"V{p} in_{p} 0 PWL({' '.join(pts)})")
                    conn[p] = f"in_{p}"
                elif p not in conn:
                    conn[p] = f"out_{p}"
                    d.append(f"C{p} out_{p} 0 5f")
            d.append("Xf " + " ".join(conn[p] for p in fports) + f" {fname}")
            probes = [f"v(xf.{x})" for x, _, _ in gs] + [f"v(xf.{n})" if n not in fports else f"v({conn[n]})"
                                                        for _, n, _ in gs]
            meas = []
            for k in range(len(seq)):
                for j, pr in enumerate(probes):
                    meas.append(f"meas tran p{k}_{j} find {pr} at={(k + 1) * HOLD - 0.1e-9:.4g}")
            d += [".control", f"tran 20p {len(seq) * HOLD:.4g} 0 200p", *meas, ".endc", ".end"]
            sp = os.path.join(tmp, f"{cname}.sp")
            open(sp, "w").write("\n".join(d) + "\n")
            p = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=tmp)
            vals = dict((k.lower(), float(v)) for k, v in re.findall(r"^(p\d+_\d+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M))
            ng = len(gs)
            for k, (label, _) in enumerate(seq):
                for j, (x, n, kind) in enumerate(gs):
                    vx, vn = vals.get(f"p{k}_{j}"), vals.get(f"p{k}_{j + ng}")
                    if vx is None or vn is None:
                        die(f"{flop}: ngspice gave no value at {cname} (see the deck: {sp})")
                    state = "high" if vn > 0.5 * vx else "low"
                    b, t = band[kind]
                    lo, hi = b[(state, cname)]
                    ok = lo <= vx <= hi and vx <= t[cname] + TOL
                    if not ok:
                        fails += 1
                        why = "outside the predicted band" if not lo <= vx <= hi else "Vx exceeds |VT1|+VT2"
                        print(f"  FAIL {fname} {cname} {label}: gate {n} ({kind}, out {state}) Vx = {vx:.3f} V, "
                              f"band {lo:.3f}..{hi:.3f}, |VT1|+VT2 {t[cname]:.3f}: {why}")
            print(f"{fname} {cname}: {ng} gates x {len(seq)} held states checked")
    if fails:
        print(f"size_vx_flop: {fname}: {fails} failure(s)")
        return 1
    print(f"size_vx_flop: {fname}: every gate's Vx inside its band and not above |VT1|+VT2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
