#!/usr/bin/env python3
"""Static Vx of every gate inside a CS-CMOS flop (extracted) at the corners spec/corners.txt marks
`vx`, against the bands that shsize predicted for the CS inverter and NAND2
(build/reports/size_cs_*.md) and the condition Vx <= |VT1| + VT2 (+10 mV).

The gates are found in the netlist itself: each node X is the drain of pfets gated by VBP
(M5 and its fingers); the gate's output N is the gate of the pfet from X to VGND (M3); the
gate is an inverter or a NAND2 by the number of other pfets on X (its pull-ups). The flop,
biased from an extracted biasmirror_1, is taken through held states (reset, set, capture 1
and 0 with the clock low and high, each held 20 ns) and every X and N is read at the end of
each hold: the state of each gate (N above half of Vx: output high) picks the band.
usage: flop_vx.py FLOP.pex.spice MIRROR.pex.spice REPORT_INV.md REPORT_NAND2.md [--report OUT.md]
                  [--record OUT.json | --from-record IN.json] [--typical]
Check (no --report): exit 1 if a gate's Vx is off its band. With --report it writes the measured
operating points (Vx per state, static current, per corner) for the cell's datasheet and exits 0
whatever the Vx (the check is the ctest size_vx_<cell>); exit 2 on bad input either way.
--record: also write the measured values with a hash of the deck of each corner (make, beside the
datasheet's report); --from-record: judge those values instead of simulating again, refused
unless every corner's deck is the one recorded (the check: make has run this very simulation).
--typical: the typical corner only (a planted fault in one gate shows at every corner)."""
import hashlib
import json
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "machine"))
from ngspice_threads import one_thread  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
import spec  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
from held_states import HOLD, flop_states, held_pwl  # noqa: E402

TOL = 0.010
MIRROR_SCHEMATIC = "cells/sky130_sh_sc_12t__biasmirror_1/sky130_sh_sc_12t__biasmirror_1.spice"


def die(msg):
    print("flop_vx: " + msg); sys.exit(2)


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


def write_report(path, fname, ngates, nstates, points, iref):
    """Datasheet figures of a CS flop (read by flow/doc/gen_docs.py): a table and a data block."""
    L = [f"# CS flop operating points: {fname} (extracted)", "",
         f"{ngates} CS gates; bias from an extracted biasmirror_1 fed {iref * 1e6:g} uA; {nstates} held states "
         "(reset/set where present, capture 0 and 1 with the clock low and high), each held "
         f"{HOLD * 1e9:g} ns. Vx is read on every gate's node X; the static current is the flop's own supply "
         "current (the mirror's not included).", "",
         "| Corner | Vx out low (V) | Vx out high (V) | Static current (uA) | Per gate (uA) |",
         "|---|---|---|---|---|"]
    for c, lo1, lo2, hi1, hi2, i1, i2 in points:
        L.append(f"| {c} | {lo1:.3f}..{lo2:.3f} | {hi1:.3f}..{hi2:.3f} | {i1:.1f}..{i2:.1f} | "
                 f"{i1 / ngates:.2f}..{i2 / ngates:.2f} |")
    L += ["", "```flop-data", f"gates {ngates}"]
    for c, lo1, lo2, hi1, hi2, i1, i2 in points:
        L.append(f"corner {c} {lo1:.4f} {lo2:.4f} {hi1:.4f} {hi2:.4f} {i1:.2f} {i2:.2f}")
    L += ["```", ""]
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L))
    os.replace(tmp, path)


def option(args, name):
    """The value of `name FILE` in args (removed from them), or None."""
    if name not in args:
        return None
    i = args.index(name)
    if i + 1 >= len(args):
        die(f"{name} needs a file")
    value = args[i + 1]
    del args[i:i + 2]
    return value


def deck_sha(deck):
    return hashlib.sha256(deck.encode()).hexdigest()


def recorded_values(path, decks):
    """Per corner the values `--record` wrote to path, from exactly these decks."""
    try:
        with open(path) as f:
            rec = json.load(f)
    except (OSError, ValueError) as e:
        die(f"{path}: cannot read the record ({e}; run make)")
    out = {}
    for cname, deck in decks.items():
        r = rec.get(cname)
        if r is None or r.get("deck_sha256") != deck_sha(deck):
            die(f"{path}: no record of this deck at {cname} (the netlists or the bench changed since: run make)")
        out[cname] = r["values"]
    return out


def simulate(deck, cname, tmp):
    sp = os.path.join(tmp, f"{cname}.sp")
    open(sp, "w").write(deck)
    p = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=tmp)
    return dict((k.lower(), float(v)) for k, v in re.findall(r"^(p\d+_\d+|istat\d+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M))


def main():
    args = sys.argv[1:]
    report = option(args, "--report")
    record = option(args, "--record")
    from_record = option(args, "--from-record")
    typical_only = "--typical" in args
    if typical_only:
        args.remove("--typical")
    if len(args) != 4:
        die("usage: flop_vx.py FLOP MIRROR REPORT_INV REPORT_NAND2 [--report OUT.md] [--record OUT.json] "
            "[--from-record IN.json] [--typical]")
    flop, mir, rinv, rnand = args
    points = []
    ft, mt = read(flop), read(mir)
    fname, fports = subckt(flop, ft)
    mname, mports = subckt(mir, mt)
    band = {"inv": bands(rinv), "nand2": bands(rnand)}
    m = re.search(r"mirror-iref:\s*([0-9.]+)u", read(MIRROR_SCHEMATIC))
    if not m:
        die(f"{MIRROR_SCHEMATIC}: no 'mirror-iref:' header")
    iref = float(m.group(1)) * 1e-6
    gs = gates(flop, ft)
    seq = flop_states(fports)
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    try:
        corners = [spec.load().typical()] if typical_only else spec.load().corners_for("vx")
    except spec.SpecError as e:
        die(str(e))
    decks = {}
    for pvt in corners:
        cname, sec, temp, vdd = pvt.name, pvt.section, pvt.temp, pvt.vdd
        d = [f"* flop_vx {fname} {cname}", f'.lib "{lib}" {sec}', f".temp {temp:g}", mt, ft,
             f"Vdd vdd 0 {vdd}", f"Iref vdd iref {iref:g}",
             "Xbm " + " ".join({"IREF": "iref", "VBP": "vbp", "VGND": "0", "VNB": "0", "VPB": "vdd",
                                "VPWR": "vdd"}[p] for p in mports) + f" {mname}"]
        # The flop has its own supply source, so its static current is read apart from the mirror's.
        d.append(f"Vddf vddf 0 {vdd}")
        conn = {"VGND": "0", "VNB": "0", "VPB": "vddf", "VPWR": "vddf", "VBP": "vbp"}
        for p in fports:
            if p in ("CLK", "D", "RESET_B", "SET_B"):
                d.append(f"V{p} in_{p} 0 PWL({held_pwl([lv[p] for _, lv in seq], vdd)})")
                conn[p] = f"in_{p}"
            elif p not in conn:
                conn[p] = f"out_{p}"
                d.append(f"C{p} out_{p} 0 5f")
        d.append("Xf " + " ".join(conn[p] for p in fports) + f" {fname}")
        probes = [f"v(xf.{x})" for x, _, _ in gs] + [f"v(xf.{n})" if n not in fports else f"v({conn[n]})"
                                                    for _, n, _ in gs]
        meas = [f"meas tran istat{k} find i(Vddf) at={(k + 1) * HOLD - 0.1e-9:.4g}" for k in range(len(seq))]
        for k in range(len(seq)):
            for j, pr in enumerate(probes):
                meas.append(f"meas tran p{k}_{j} find {pr} at={(k + 1) * HOLD - 0.1e-9:.4g}")
        d += [".control", f"tran 20p {len(seq) * HOLD:.4g} 0 200p", *meas, ".endc", ".end"]
        decks[cname] = "\n".join(d) + "\n"
    # The check (ctest size_vx_<cell>) judges the very run make recorded for the datasheet.
    measured = recorded_values(from_record, decks) if from_record else {}
    fails = 0
    with tempfile.TemporaryDirectory() as tmp:
        one_thread(tmp)
        for cname, deck in decks.items():
            vals = measured[cname] if from_record else simulate(deck, cname, tmp)
            measured[cname] = vals
            where = f"the record {from_record}" if from_record else f"the deck: {tmp}/{cname}.sp"
            ng = len(gs)
            for k, (label, _) in enumerate(seq):
                for j, (x, n, kind) in enumerate(gs):
                    vx, vn = vals.get(f"p{k}_{j}"), vals.get(f"p{k}_{j + ng}")
                    if vx is None or vn is None:
                        die(f"{flop}: ngspice gave no value at {cname} (see {where})")
                    state = "high" if vn > 0.5 * vx else "low"
                    b, t = band[kind]
                    lo, hi = b[(state, cname)]
                    ok = lo <= vx <= hi and vx <= t[cname] + TOL
                    if not ok:
                        fails += 1
                        why = "outside the predicted band" if not lo <= vx <= hi else "Vx exceeds |VT1|+VT2"
                        print(f"  FAIL {fname} {cname} {label}: gate {n} ({kind}, out {state}) Vx = {vx:.3f} V, "
                              f"band {lo:.3f}..{hi:.3f}, |VT1|+VT2 {t[cname]:.3f}: {why}")
            vxs = {st: [vals[f"p{k}_{j}"] for k in range(len(seq)) for j in range(ng)
                        if (vals[f"p{k}_{j + ng}"] > 0.5 * vals[f"p{k}_{j}"]) == (st == "high")] for st in ("low", "high")}
            ist = [-vals[f"istat{k}"] for k in range(len(seq)) if f"istat{k}" in vals]
            if len(ist) != len(seq):
                die(f"{flop}: ngspice gave no supply current at {cname} (see {where})")
            points.append((cname, min(vxs["low"]), max(vxs["low"]), min(vxs["high"]), max(vxs["high"]),
                           min(ist) * 1e6, max(ist) * 1e6))
            print(f"{fname} {cname}: {ng} gates x {len(seq)} held states checked; Vx out low "
                  f"{min(vxs['low']):.3f}..{max(vxs['low']):.3f} V, out high {min(vxs['high']):.3f}..{max(vxs['high']):.3f} V; "
                  f"static current {min(ist) * 1e6:.1f}..{max(ist) * 1e6:.1f} uA ({ng} gates x IB)")
    if record:
        tmp = record + ".tmp"
        with open(tmp, "w") as f:
            json.dump({c: {"deck_sha256": deck_sha(decks[c]), "values": measured[c]} for c in decks}, f, indent=0)
        os.replace(tmp, record)
    if report:
        write_report(report, fname, len(gs), len(seq), points, iref)
        print(f"flop_vx: wrote {report}")
        return 0
    if fails:
        print(f"flop_vx: {fname}: {fails} failure(s)")
        return 1
    print(f"flop_vx: {fname}: every gate's Vx inside its band and not above |VT1|+VT2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
