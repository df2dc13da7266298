#!/usr/bin/env python3
"""Finding 1: why the supply current of the current-steered flops is not constant.

Extracted cs_dfbbp_1, csl_dfbbp_1, cbl_dfbbp_1 at the typical corner (tt), clock 20 MHz (D toggles every
cycle, a quarter period after the falling clock edge, so Q toggles every cycle), 5 fF on Q and
Q_N, bias from the extracted biasmirror_1 fed IREF = 10 uA. One ideal VDD source feeds flop +
mirror + IREF; its current is split into branches (see bench.py). Variants:
  base     as built, input edges 0.1 ns
  edge1n   input edges 1 ns
  vbpideal the flop's VBP pin on an ideal source at the mirror's DC VBP (CS, CSL)
  isrc     every bias device (CS M5, CSL/CBL load) replaced by an ideal 10 uA source
  isrc1n   isrc with 1 ns input edges
Statistics over clock cycles 2 and 3 (two whole cycles, one Q rise and one Q fall).
Also: the current into the extracted capacitors to VPWR is re-built from the node waveforms
(C * dV/dt per probed node) to name the nodes it comes from.

usage (from the repository root): python3 study/flops/supply.py [--jobs 2]
writes build/study_flops/supply/{results.md,results.json,cs_base.png}"""
import json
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

OUT = os.path.join(c.SCRATCH, "supply")

RUNS = [("cs_dfbbp_1", "base", {}), ("cs_dfbbp_1", "edge1n", {"tr": 1e-9}),
        ("cs_dfbbp_1", "vbpideal", {"vbp": "ideal"}), ("cs_dfbbp_1", "isrc", {"bias": "isrc"}),
        ("cs_dfbbp_1", "isrc1n", {"bias": "isrc", "tr": 1e-9}),
        ("csl_dfbbp_1", "base", {}), ("csl_dfbbp_1", "edge1n", {"tr": 1e-9}),
        ("csl_dfbbp_1", "vbpideal", {"vbp": "ideal"}), ("csl_dfbbp_1", "isrc", {"bias": "isrc"}),
        ("csl_dfbbp_1", "isrc1n", {"bias": "isrc", "tr": 1e-9}),
        ("cbl_dfbbp_1", "base", {}), ("cbl_dfbbp_1", "edge1n", {"tr": 1e-9}),
        ("cbl_dfbbp_1", "isrc", {"bias": "isrc"}),
        ("cbl_dfbbp_1", "isrc1n", {"bias": "isrc", "tr": 1e-9})]


def vbp_dc():
    """The mirror's VBP with 10 uA, alone (the flop's VBP pin draws no DC current)."""
    sec, temp, vdd = c.CORNERS[c.TYPICAL]
    deck = "\n".join(["* mirror DC", c.fet_models(sec), f".temp {temp}",
                      f'.include "{c.pex_path("biasmirror_1")}"', f"Vdd vdd 0 {vdd}",
                      "Iref vdd iref 10u", f"Xbias 0 vdd vbp 0 vdd iref {c.LIB}biasmirror_1",
                      ".control", "op", "print v(vbp)",
                      "quit", ".endc", ".end"])
    _, so = c.run(deck, "supply/mirror_dc")
    return c.meas(so)["v(vbp)"]


def caps_to_vpwr(cell):
    """{node: C (F)} of the extracted capacitors between VPWR and a node (names as probed)."""
    t = c.cs_named() if cell == "cs_dfbbp_1" else c.lowswing_named(cell)[0]
    caps = {}
    for ln in t.splitlines():
        f = ln.split()
        if f and f[0][0] in "Cc" and len(f) >= 4 and "VPWR" in f[1:3]:
            n = f[2] if f[1] == "VPWR" else f[1]
            v = float(re.sub(r"f$", "", f[3])) * 1e-15
            caps[n] = caps.get(n, 0) + v
    return caps


def one(job):
    cell, var, kw = job
    deck, info = b.deck(cell, **kw)
    d, _ = c.run(deck, f"supply/{cell}_{var}")
    return cell, var, b.load(d), info


def main():
    os.makedirs(OUT, exist_ok=True)
    vbp = vbp_dc()
    jobs = []
    for cell, var, kw in RUNS:
        kw = dict(kw)
        if kw.get("vbp") == "ideal":
            kw["vbp_value"] = vbp
        jobs.append((cell, var, kw))
    with ThreadPoolExecutor(max_workers=2) as ex:       # at most 2 ngspice at a time
        res = list(ex.map(one, jobs))
    rows, js = [], {"vbp_dc": vbp}
    for cell, var, d, info in res:
        m = b.window(d, info)
        t = d["time"]
        src = sum(d[k] for k in info["branches"] if k.startswith("src_"))
        nw = {k: d[k] for k in info["branches"] if k.startswith("nw_")}
        nwsum = sum(nw.values())
        tot = d["itot"]
        # 1 ns moving average (what a supply path with a ~1 ns time constant would see)
        dt = t[1] - t[0]
        k = max(1, int(round(1e-9 / dt)))
        tot1 = np.convolve(tot, np.ones(k) / k, mode="same")
        r = {"avg": tot[m].mean(), "min": tot[m].min(), "max": tot[m].max(),
             "min1n": tot1[m].min(), "max1n": tot1[m].max(),
             "src_min": src[m].min(), "src_max": src[m].max(), "src_avg": src[m].mean(),
             "nw_min": nwsum[m].min(), "nw_max": nwsum[m].max(),
             "cvp_min": d["cvp"][m].min(), "cvp_max": d["cvp"][m].max(),
             "mir_min": d["mir"][m].min(), "mir_max": d["mir"][m].max(),
             "ivbp_min": d["ivbp"][m].min(), "ivbp_max": d["ivbp"][m].max(),
             "vbp_min": d["vbp_f"][m].min(), "vbp_max": d["vbp_f"][m].max()}
        for kk, v in nw.items():
            r[kk + "_min"], r[kk + "_max"] = v[m].min(), v[m].max()
        # state dependence of the bias currents: mean of src over the last 5 ns before each
        # rising clock edge of the window (Q high vs Q low)
        st = []
        for cyc in (2, 3, 4):
            te = info["t0"] + cyc * info["period"]
            mm = (t > te - 5e-9) & (t < te - 0.5e-9)
            st.append((float(np.mean(d["Q"][mm])), float(np.mean(src[mm])),
                       float(np.mean(tot[mm]))))
        r["static_by_state"] = st
        # capacitors to VPWR: current rebuilt from node waveforms at the worst peak
        if var == "base":
            caps = caps_to_vpwr(cell)
            ipk = int(np.argmax(np.where(m, tot, -1)))
            contrib = {}
            for n, cap in caps.items():
                key = n if n in d else ("vbp_f" if n == "VBP" else None)
                if key is None:
                    continue
                dv = np.gradient(d[key], t)
                contrib[n] = (cap * 1e15, -cap * dv[ipk] * 1e6)
            rebuilt = sum(-caps[n] * np.gradient(d[n if n in d else "vbp_f"], t)
                          for n in contrib)
            r["cvp_rebuilt_err"] = float(np.max(np.abs(rebuilt[m] - d["cvp"][m])))
            r["cvp_rebuilt_max"] = float(np.max(rebuilt[m]))
            r["peak_time_ns"] = float(t[ipk] * 1e9)
            r["peak_contrib"] = sorted(((n, cap, i) for n, (cap, i) in contrib.items()),
                                       key=lambda x: -abs(x[2]))[:6]
            # nodes at the peak: their slopes (V/ns)
            r["peak_slopes"] = {n: float(np.gradient(d[n], t)[ipk] * 1e-9)
                                for n in info["probes"] + ["CLK", "D", "Q", "Q_N"] if n in d}
            js.setdefault("peak", {})[cell] = {k2: r[k2] for k2 in ("peak_time_ns", "peak_contrib",
                                                                       "peak_slopes")}
        rows.append((cell, var, r))
        if cell == "cs_dfbbp_1" and var == "base":
            plot(d, info, m, src, nwsum, os.path.join(OUT, "cs_base.png"))
    js["rows"] = [(cell, var, {k: v for k, v in r.items()}) for cell, var, r in rows]
    with open(os.path.join(OUT, "results.json"), "w") as f:
        json.dump(js, f, indent=1, default=float)
    u = 1e6
    lines = [f"mirror DC VBP = {vbp:.4f} V", "",
             "| cell | variant | avg | min..max (p-p) | 1 ns avg min..max | sum bias devices | n-well bodies | C to VPWR | mirror | VBP min..max (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, var, r in rows:
        lines.append(f"| {cell} | {var} | {r['avg'] * u:.1f} | {r['min'] * u:.0f}..{r['max'] * u:.0f} "
                     f"({(r['max'] - r['min']) * u:.0f}) | {r['min1n'] * u:.0f}..{r['max1n'] * u:.0f} | "
                     f"{r['src_min'] * u:.1f}..{r['src_max'] * u:.1f} | {r['nw_min'] * u:.0f}..{r['nw_max'] * u:.0f} | "
                     f"{r['cvp_min'] * u:.0f}..{r['cvp_max'] * u:.0f} | {r['mir_min'] * u:.1f}..{r['mir_max'] * u:.1f} | "
                     f"{r['vbp_min'] * 1e3:.1f}..{r['vbp_max'] * 1e3:.1f} |")
    lines += ["", "n-well body currents by device class (uA, min..max):"]
    for cell, var, r in rows:
        if var == "base":
            lines.append(f"- {cell}: " + ", ".join(
                f"{k[:-4]} {r[k] * u:.0f}..{r[k[:-4] + '_max'] * u:.0f}" for k in sorted(r)
                if k.startswith("nw_") and k.endswith("_min") and k != "nw_min"))
    lines += ["", "bias-device current (sum) and total, held 5 ns before each rising clock edge, by Q:"]
    for cell, var, r in rows:
        if var in ("base", "isrc"):
            lines.append(f"- {cell} {var}: " + "; ".join(
                f"Q={q:.2f} V: bias {s * u:.2f}, total {tt * u:.2f}" for q, s, tt in r["static_by_state"]))
    lines += ["", "capacitors to VPWR at the peak of the total (base): C (fF), C*dV/dt (uA):"]
    for cell, var, r in rows:
        if var == "base":
            lines.append(f"- {cell} peak at {r['peak_time_ns']:.2f} ns; rebuilt C-to-VPWR current max "
                         f"{r['cvp_rebuilt_max'] * u:.1f} uA (measured {r['cvp_max'] * u:.1f}, "
                         f"max deviation {r['cvp_rebuilt_err'] * u:.1f}); " +
                         ", ".join(f"{n} {cap:.2f} fF {i:.1f} uA" for n, cap, i in r["peak_contrib"]))
            sl = r["peak_slopes"]
            lines.append("  node slopes at the peak (V/ns): " + ", ".join(
                f"{n} {v:.1f}" for n, v in sorted(sl.items(), key=lambda x: -abs(x[1]))[:8]))
    with open(os.path.join(OUT, "results.md"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def plot(d, info, m, src, nwsum, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = d["time"] * 1e9
    te = info["t0"] + 2 * info["period"]
    w = (d["time"] > te - 1e-9) & (d["time"] < te + 4e-9)
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for n in ("CLK", "CLKN", "CLKI", "S1", "Q"):
        ax[0].plot(t[w], d[n][w], label=n, lw=1)
    ax[0].set_ylabel("V")
    ax[0].legend(fontsize=7, ncol=5)
    ax[0].set_title("cs_dfbbp_1 extracted, tt, clock rise (20 MHz, 0.1 ns edges)", fontsize=9)
    ax[1].plot(t[w], d["itot"][w] * 1e6, label="total VDD", lw=1.2, color="k")
    ax[1].plot(t[w], src[w] * 1e6, label="8 x M5", lw=1)
    ax[1].plot(t[w], nwsum[w] * 1e6, label="n-well bodies", lw=1)
    ax[1].plot(t[w], d["cvp"][w] * 1e6, label="extracted C to VPWR", lw=1)
    ax[1].plot(t[w], (d["mir"][w] + d["iref"][w]) * 1e6, label="mirror + IREF", lw=1)
    ax[1].set_ylabel("uA")
    ax[1].set_xlabel("ns")
    ax[1].legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


if __name__ == "__main__":
    main()
