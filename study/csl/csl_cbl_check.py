#!/usr/bin/env python3
"""Reproduce the CSL / CBL measurements of study/csl/csl_cbl_notes.md.

Runs ngspice -b (pinned with `taskset -c 2-7`) on decks built here from the cell files
study/csl/csl_{inv,nand2,nand3}_1.spice, study/cbl/cbl_{inv,nand2,nand3}_1.spice and the
restorer study/csl/csl2cmos_1.spice, with the FET models of the kit (flow/char/kitmodels)
and the row bias from cells/sky130_sh_sc_12t__biasmirror_1 fed 10 uA at IREF (its VPB on
VPWR, VNB on VGND). Corners: tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

Every gate gets its own 0 V source VS<name> in series with its VPWR pin, so its supply
current is measured alone (bodies VPB stay on the global VPWR).

Usage: python3 study/csl/csl_cbl_check.py [--out FILE]
Prints the tables; with --out also writes them to FILE (written to FILE.tmp, then renamed,
so FILE is either complete or untouched). On any failure: one line `error: ...`, exit 1.
"""
import argparse
import concurrent.futures as cf
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "flow", "char"))
import kitmodels  # noqa: E402

CORNERS = {"tt": (25, 1.80), "ss": (100, 1.60), "ff": (-40, 1.95)}
BIAS = os.path.join(ROOT, "cells", "sky130_sh_sc_12t__biasmirror_1",
                    "sky130_sh_sc_12t__biasmirror_1.spice")
FAMS = ("csl", "cbl")
GATES = {"inv": 1, "nand2": 2, "nand3": 3}
RESTORER = os.path.join(ROOT, "study", "csl", "csl2cmos_1.spice")
CMOS_INV = [".subckt cmos_inv_1 A Y VGND VNB VPB VPWR VBP",
            "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15",
            "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", ".ends"]


class CheckError(Exception):
    pass


def cell_file(fam, gate):
    return os.path.join(ROOT, "study", fam, f"{fam}_{gate}_1.spice")


def cell(fam, gate):
    return f"{fam}_{gate}_1"


def inst(name, subckt, ins, out):
    """Instance with its own supply source VS<name> (supply current of this gate alone)."""
    return [f"VS{name} VPWR P{name} 0",
            f"X{name} {' '.join(ins)} {out} VGND VGND VPWR P{name} VBP {subckt}"]


def run(corner, body, ctrl, tag):
    temp, vdd = CORNERS[corner]
    deck = [f"* csl_cbl_check {tag} {corner}"] + kitmodels.fet_models(corner)
    for fam in FAMS:
        deck += [f'.include "{cell_file(fam, g)}"' for g in GATES]
    deck += [f'.include "{RESTORER}"', f'.include "{BIAS}"'] + CMOS_INV
    deck += [f".temp {temp}", f"VDD VPWR 0 {vdd}", "VG VGND 0 0", "IREF VPWR IREF 10u",
             "XBIAS IREF VGND VGND VPWR VPWR VBP sky130_sh_sc_12t__biasmirror_1"]
    deck += body + [".control", "set noaskquit", ctrl, ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="cslcbl_") as td:
        sp = os.path.join(td, "deck.sp")
        with open(sp, "w") as f:
            f.write("\n".join(deck) + "\n")
        ctrl_files = re.findall(r"wrdata (\S+)", ctrl)
        try:
            r = subprocess.run(["taskset", "-c", "2-7", "ngspice", "-b", sp], cwd=td,
                               capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise CheckError(f"{tag} {corner}: ngspice did not run: {e}")
        out = r.stdout + r.stderr
        bad = [ln for ln in out.splitlines()
               if re.search(r"\berror\b|not found|singular|timestep too small", ln, re.I)]
        if r.returncode != 0 or bad:
            raise CheckError(f"{tag} {corner}: ngspice rc={r.returncode}: "
                             f"{(bad or out.strip().splitlines()[-1:] or ['?'])[0].strip()}")
        data = {fn: np.loadtxt(os.path.join(td, fn), ndmin=2) for fn in ctrl_files}
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    return vals, data


def need(vals, key, tag):
    if key.lower() not in vals:
        raise CheckError(f"{tag}: no value {key} in the ngspice output")
    return vals[key.lower()]


# ----------------------------------------------------------------------------------------
def chain_dc(fam, corner):
    """5 inverters IN->Y1..Y5 (Y5 only loads Y4's... X5 is Y4's load), IN = 0 and IN = VDD.
    Family levels: VOH/VOL at Y3/Y4, driven by the family itself."""
    vdd = CORNERS[corner][1]
    body = []
    nodes = ["IN", "Y1", "Y2", "Y3", "Y4", "Y5"]
    for k in range(1, 6):
        body += inst(f"I{k}", cell(fam, "inv"), [nodes[k - 1]], nodes[k])
    body.append("VIN IN 0 0")
    pr = " ".join(f"v(Y{k})" for k in range(1, 6)) + " " + " ".join(f"i(VSI{k})" for k in range(1, 6))
    res = {}
    for vin in (0.0, vdd):
        ctrl = f"alter VIN dc = {vin}\nop\nprint {pr}"
        v, _ = run(corner, body, ctrl, f"{fam} chain vin={vin}")
        res[vin] = ([need(v, f"v(y{k})", fam) for k in range(1, 6)],
                    [need(v, f"i(vsi{k})", fam) for k in range(1, 6)])
    y0, i0 = res[0.0]        # IN=0: Y1 high, Y2 low, Y3 high, Y4 low
    y1, i1 = res[vdd]        # IN=VDD: Y1 low, Y2 high, Y3 low, Y4 high
    voh = min(y0[2], y1[3])
    vol = max(y0[3], y1[2])
    ih = (i0[2] + i1[3]) / 2  # a gate with Y high
    il = (i0[3] + i1[2]) / 2  # a gate with Y low
    alt = all((y0[k] > y0[k + 1]) == (k % 2 == 0) for k in range(4)) and \
        all((y1[k] < y1[k + 1]) == (k % 2 == 0) for k in range(4))
    return dict(voh=voh, vol=vol, i_yhigh=ih, i_ylow=il, alt=alt, y0=y0, y1=y1)


def vtc(fam, gate, corner, voh):
    """DC sweep of each input (others held at the family VOH), output loaded by one family
    inverter. Returns the worst VIL (lowest), worst VIH (highest), VM range."""
    vdd = CORNERS[corner][1]
    n = GATES[gate]
    out = []
    for j in range(n):
        ins = [f"IN{k}" for k in range(n)]
        body = inst("D", cell(fam, gate), ins, "Y") + inst("L", cell(fam, "inv"), ["Y"], "YL")
        body += [f"VIN{k} IN{k} 0 {voh}" for k in range(n)]
        ctrl = f"dc VIN{j} 0 {min(vdd, 1.4)} 0.002\nwrdata vtc.txt v(Y)"
        _, d = run(corner, body, ctrl, f"{fam} {gate} vtc in{j}")
        a = d["vtc.txt"]
        x, y = a[:, 0], a[:, 1]
        g = np.gradient(y, x)
        idx = np.where(g < -1.0)[0]
        if len(idx) == 0:
            raise CheckError(f"{fam} {gate} {corner}: VTC has no gain > 1")
        vm = x[np.argmin(np.abs(y - x))]
        out.append((x[idx[0]], x[idx[-1]], vm))
    return dict(vil=min(o[0] for o in out), vih=max(o[1] for o in out),
                vm_lo=min(o[2] for o in out), vm_hi=max(o[2] for o in out))


def nand_dc(fam, gate, corner):
    """Gate inputs driven by family inverters (ideal 0 / VDD at their inputs), output loaded
    by one family inverter; every input combination. VOL with all inputs at the family VOH,
    VOH = lowest high level; supply current of the gate in each state."""
    vdd = CORNERS[corner][1]
    n = GATES[gate]
    ins = [f"A{k}" for k in range(n)]
    body = []
    for k in range(n):
        body += inst(f"DR{k}", cell(fam, "inv"), [f"S{k}"], f"A{k}")
        body.append(f"VSRC{k} S{k} 0 0")
    body += inst("D", cell(fam, gate), ins, "Y") + inst("L", cell(fam, "inv"), ["Y"], "YL")
    rows = []
    for code in range(2 ** n):
        bits = [(code >> k) & 1 for k in range(n)]    # logic value at the gate's inputs
        alters = "\n".join(f"alter VSRC{k} dc = {0 if b else vdd}" for k, b in enumerate(bits))
        v, _ = run(corner, body, f"{alters}\nop\nprint v(Y) v(YL) i(VSD) " +
                   " ".join(f"v(A{k})" for k in range(n)), f"{fam} {gate} dc {bits}")
        rows.append((bits, need(v, "v(y)", fam), need(v, "v(yl)", fam), need(v, "i(vsd)", fam)))
    lo = [r for r in rows if all(r[0])]
    hi = [r for r in rows if not all(r[0])]
    return dict(vol=lo[0][1], voh=min(r[1] for r in hi), i_ylow=lo[0][3],
                i_yhigh_min=min(r[3] for r in hi), i_yhigh_max=max(r[3] for r in hi),
                ok=all(r[1] > r[2] for r in hi) and lo[0][1] < lo[0][2])


def tran(fam, corner, vol, voh):
    """6-inverter chain, ideal pulse at IN; the measured gate is I3 (Y2 -> Y3) driving I4
    (a copy of itself, FO1). Delays at th = (VOL + VOH) / 2; supply current of I3 and of
    I1..I6 together (min / max over the run after settling)."""
    vdd = CORNERS[corner][1]
    th = 0.5 * (vol + voh)
    nodes = ["IN"] + [f"Y{k}" for k in range(1, 7)]
    body = [f"VIN IN 0 pulse(0 {vdd} 2n 50p 50p 10n 20n)"]
    for k in range(1, 7):
        body += inst(f"I{k}", cell(fam, "inv"), [nodes[k - 1]], nodes[k])
    sumi = " + ".join(f"i(VSI{k})" for k in range(1, 7))
    ctrl = "\n".join([
        "tran 2p 24n 1n",
        f"meas tran tphl trig v(Y2) val={th} rise=1 targ v(Y3) val={th} fall=1",
        f"meas tran tplh trig v(Y2) val={th} fall=1 targ v(Y3) val={th} rise=1",
        f"meas tran trise trig v(Y3) val={vol + 0.1 * (voh - vol)} rise=1 targ v(Y3) val={vol + 0.9 * (voh - vol)} rise=1",
        f"meas tran tfall trig v(Y3) val={vol + 0.9 * (voh - vol)} fall=1 targ v(Y3) val={vol + 0.1 * (voh - vol)} fall=1",
        "meas tran i3max max i(VSI3) from=1.5n to=24n",
        "meas tran i3min min i(VSI3) from=1.5n to=24n",
        f"let itot = {sumi}",
        "meas tran itmax max itot from=1.5n to=24n",
        "meas tran itmin min itot from=1.5n to=24n",
    ])
    v, _ = run(corner, body, ctrl, f"{fam} tran")
    vd, _ = run(corner, body + ["CVBP VBP VPWR 200f"], ctrl, f"{fam} tran vbp-decap")
    v["idmax"], v["idmin"] = need(vd, "itmax", fam), need(vd, "itmin", fam)
    g = lambda k: need(v, k, f"{fam} tran {corner}")  # noqa: E731
    return dict(th=th, tphl=g("tphl"), tplh=g("tplh"), trise=g("trise"), tfall=g("tfall"),
                i3=(g("i3max"), g("i3min")), itot=(g("itmax"), g("itmin")),
                itot_dec=(g("idmax"), g("idmin")))


def cmos_ref_tran(corner):
    """The same 6-stage chain in static CMOS (cmos_inv_1): the supply-current spikes the
    low-noise families avoid."""
    vdd = CORNERS[corner][1]
    nodes = ["IN"] + [f"Y{k}" for k in range(1, 7)]
    body = [f"VIN IN 0 pulse(0 {vdd} 2n 50p 50p 10n 20n)"]
    for k in range(1, 7):
        body += inst(f"I{k}", "cmos_inv_1", [nodes[k - 1]], nodes[k])
    ctrl = "\n".join(["tran 2p 24n 1n",
                      f"meas tran tphl trig v(Y2) val={vdd / 2} rise=1 targ v(Y3) val={vdd / 2} fall=1",
                      f"meas tran tplh trig v(Y2) val={vdd / 2} fall=1 targ v(Y3) val={vdd / 2} rise=1",
                      "meas tran i3max max i(VSI3) from=1.5n to=24n",
                      "meas tran i3min min i(VSI3) from=1.5n to=24n"])
    v, _ = run(corner, body, ctrl, "cmos tran")
    g = lambda k: need(v, k, f"cmos tran {corner}")  # noqa: E731
    return dict(tphl=g("tphl"), tplh=g("tplh"), i3=(g("i3max"), g("i3min")))


def cmos_accept(fam, corner):
    """A family inverter (ideal input 0 or VDD) drives a static CMOS inverter (n 0.65/0.15,
    p 1.00/0.15) and, separately, csl2cmos_1; each is loaded by a CMOS inverter."""
    vdd = CORNERS[corner][1]
    body = ["VSRC S 0 0"] + inst("F", cell(fam, "inv"), ["S"], "A")
    body += inst("C", "cmos_inv_1", ["A"], "YC") + inst("CL", "cmos_inv_1", ["YC"], "YCL")
    body += inst("R", "csl2cmos_1", ["A"], "YR") + inst("RL", "cmos_inv_1", ["YR"], "YRL")
    res = {}
    for lvl, src in (("high", 0.0), ("low", vdd)):   # family output level at A
        v, _ = run(corner, body, f"alter VSRC dc = {src}\nop\nprint v(A) v(YC) v(YR) i(VSC) i(VSR)",
                   f"{fam} cmos accept {lvl}")
        res[lvl] = dict(a=need(v, "v(a)", fam), yc=need(v, "v(yc)", fam), yr=need(v, "v(yr)", fam),
                        ic=need(v, "i(vsc)", fam), ir=need(v, "i(vsr)", fam))
    # static CMOS inverter's own VTC: its switching threshold, for comparison
    body2 = ["VX X 0 0"] + inst("C", "cmos_inv_1", ["X"], "YC")
    _, d = run(corner, body2, f"dc VX 0 {vdd} 0.002\nwrdata vtc.txt v(YC)", "cmos vtc")
    a = d["vtc.txt"]
    x, y = a[:, 0], a[:, 1]
    g = np.gradient(y, x)
    idx = np.where(g < -1.0)[0]
    res["cmos_vm"] = x[np.argmin(np.abs(y - x))]
    res["cmos_vil"], res["cmos_vih"] = x[idx[0]], x[idx[-1]]
    return res


def restorer_tran(fam, corner, vol, voh):
    """Family inverter -> csl2cmos_1 -> CMOS inverter load: delay A(th) -> YR(VDD/2)."""
    vdd = CORNERS[corner][1]
    th = 0.5 * (vol + voh)
    body = [f"VIN IN 0 pulse(0 {vdd} 2n 50p 50p 10n 20n)"]
    body += inst("F0", cell(fam, "inv"), ["IN"], "A0") + inst("F", cell(fam, "inv"), ["A0"], "A")
    body += inst("R", "csl2cmos_1", ["A"], "YR") + inst("RL", "cmos_inv_1", ["YR"], "YRL")
    ctrl = "\n".join(["tran 2p 24n 1n",
                      f"meas tran tr trig v(A) val={th} rise=1 targ v(YR) val={vdd / 2} rise=1",
                      f"meas tran tf trig v(A) val={th} fall=1 targ v(YR) val={vdd / 2} fall=1"])
    v, _ = run(corner, body, ctrl, f"{fam} restorer tran")
    return dict(tr=need(v, "tr", fam), tf=need(v, "tf", fam))


def flop_tran(fam, corner, vol, voh):
    """6-NAND3 positive-edge D flop (7474 style) with async SET_B / RESET_B, all gates of the
    family; D, CLK, SET_B, RESET_B come from family inverters (ideal sources at their inputs).
    G1=nand3(SB,N4,N2)->N1  G2=nand3(N1,CLK,RB)->N2  G3=nand3(N2,CLK,N4)->N3
    G4=nand3(N3,D,RB)->N4   G5=nand3(SB,N2,QB)->Q    G6=nand3(Q,N3,RB)->QB ; Q loads one inv.
    Q is sampled before each next event; clk->Q at th = (VOL + VOH) / 2."""
    vdd = CORNERS[corner][1]
    th = 0.5 * (vol + voh)
    n3, inv = cell(fam, "nand3"), cell(fam, "inv")
    b = [f"VCK CKS 0 pulse({vdd} 0 5n 50p 50p 5n 10n)"] + inst("DCK", inv, ["CKS"], "CLK")
    b += [f"VD DS 0 pwl(0 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0 47n 0 47.05n {vdd})"]
    b += inst("DD", inv, ["DS"], "D")
    b += [f"VR RS 0 pwl(0 0 38n 0 38.05n {vdd} 40n {vdd} 40.05n 0)"] + inst("DR", inv, ["RS"], "RB")
    b += [f"VSS SS 0 pwl(0 0 61n 0 61.05n {vdd} 63n {vdd} 63.05n 0)"] + inst("DS", inv, ["SS"], "SB")
    b += inst("G1", n3, ["SB", "N4", "N2"], "N1") + inst("G2", n3, ["N1", "CLK", "RB"], "N2")
    b += inst("G3", n3, ["N2", "CLK", "N4"], "N3") + inst("G4", n3, ["N3", "D", "RB"], "N4")
    b += inst("G5", n3, ["SB", "N2", "QB"], "Q") + inst("G6", n3, ["Q", "N3", "RB"], "QB")
    b += inst("QL", inv, ["Q"], "QLO")
    # expected Q: E1(5.6n) D=1 ->1, E2 D=0 ->0, E3 D=1 ->1, RESET_B 38-40n ->0, E5(45.6n) D=1 ->1,
    # E6(55.6n) D=0 ->0, SET_B 61-63n ->1
    samples = [(14.5, 1), (24.5, 0), (34.5, 1), (44.5, 0), (54.5, 1), (60.5, 0), (65.5, 1)]
    ctrl = "\n".join(["tran 5p 66n"] +
                     [f"meas tran q{i} find v(Q) at={t}n" for i, (t, _) in enumerate(samples)] +
                     [f"meas tran tcqf trig v(CLK) val={th} rise=2 targ v(Q) val={th} fall=1 td=12n",
                      f"meas tran tcqr trig v(CLK) val={th} rise=3 targ v(Q) val={th} rise=1 td=22n"])
    v, _ = run(corner, b, ctrl, f"{fam} flop")
    q = [need(v, f"q{i}", fam) for i in range(len(samples))]
    ok = all((qq > voh - 0.15) if e else (qq < vol + 0.15) for qq, (_, e) in zip(q, samples))
    return dict(ok=ok, q=q, tcqf=need(v, "tcqf", fam), tcqr=need(v, "tcqr", fam))


# ----------------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="also write the report to this file (atomically)")
    args = ap.parse_args()
    for f in [cell_file(fa, g) for fa in FAMS for g in GATES] + [RESTORER, BIAS]:
        if not os.path.isfile(f):
            raise CheckError(f"missing file {f}")

    pool = cf.ThreadPoolExecutor(max_workers=6)
    ch = {(fa, c): pool.submit(chain_dc, fa, c) for fa in FAMS for c in CORNERS}
    nd = {(fa, g, c): pool.submit(nand_dc, fa, g, c) for fa in FAMS for g in GATES for c in CORNERS}
    acc = {(fa, c): pool.submit(cmos_accept, fa, c) for fa in FAMS for c in CORNERS}
    cref = {c: pool.submit(cmos_ref_tran, c) for c in CORNERS}
    ch = {k: f.result() for k, f in ch.items()}
    vt = {(fa, g, c): pool.submit(vtc, fa, g, c, ch[(fa, c)]["voh"])
          for fa in FAMS for g in GATES for c in CORNERS}
    tr = {(fa, c): pool.submit(tran, fa, c, ch[(fa, c)]["vol"], ch[(fa, c)]["voh"])
          for fa in FAMS for c in CORNERS}
    rt = {(fa, c): pool.submit(restorer_tran, fa, c, ch[(fa, c)]["vol"], ch[(fa, c)]["voh"])
          for fa in FAMS for c in CORNERS}
    fl = {(fa, c): pool.submit(flop_tran, fa, c, ch[(fa, c)]["vol"], ch[(fa, c)]["voh"])
          for fa in FAMS for c in CORNERS}
    nd = {k: f.result() for k, f in nd.items()}
    fl = {k: f.result() for k, f in fl.items()}
    acc = {k: f.result() for k, f in acc.items()}
    cref = {k: f.result() for k, f in cref.items()}
    vt = {k: f.result() for k, f in vt.items()}
    tr = {k: f.result() for k, f in tr.items()}
    rt = {k: f.result() for k, f in rt.items()}
    pool.shutdown()

    L = []
    u = 1e6
    for fa in FAMS:
        L += [f"## {fa.upper()}", "",
              "### (a) inverter chain (IN=0 and IN=VDD; levels of stages 3/4, family-driven)", "",
              "| corner | VOL (V) | VOH (V) | chain alternates | Y1..Y5 (IN=0) |",
              "|---|---|---|---|---|"]
        for c in CORNERS:
            r = ch[(fa, c)]
            L.append(f"| {c} | {r['vol']:.3f} | {r['voh']:.3f} | {'yes' if r['alt'] else 'NO'} | "
                     + " ".join(f"{y:.3f}" for y in r["y0"]) + " |")
        L += ["", "### (a) thresholds (DC sweep of each input, others at VOH; worst input) and margins", "",
              "| gate | corner | VOL (V) | VOH (V) | VIL (V) | VM (V) | VIH (V) | NML=VIL-VOL | NMH=VOH-VIH | next inv OK |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for g in GATES:
            for c in CORNERS:
                v = vt[(fa, g, c)]
                if g == "inv":
                    vol, voh, ok = ch[(fa, c)]["vol"], ch[(fa, c)]["voh"], ch[(fa, c)]["alt"]
                else:
                    n = nd[(fa, g, c)]
                    vol, voh, ok = n["vol"], n["voh"], n["ok"]
                vm = f"{v['vm_lo']:.3f}" if abs(v['vm_hi'] - v['vm_lo']) < 0.0015 else f"{v['vm_lo']:.3f}-{v['vm_hi']:.3f}"
                L.append(f"| {g} | {c} | {vol:.3f} | {voh:.3f} | {v['vil']:.3f} | {vm} | {v['vih']:.3f} | "
                         f"{v['vil'] - vol:.3f} | {voh - v['vih']:.3f} | {'yes' if ok else 'NO'} |")
        L += ["", "### (b) supply current per gate (uA), static", "",
              "| gate | corner | I (Y high) | I (Y low) | ratio high/low |", "|---|---|---|---|---|"]
        for g in GATES:
            for c in CORNERS:
                if g == "inv":
                    ih, il = ch[(fa, c)]["i_yhigh"], ch[(fa, c)]["i_ylow"]
                    hs = f"{ih * u:.2f}"
                else:
                    n = nd[(fa, g, c)]
                    ih, il = n["i_yhigh_min"], n["i_ylow"]
                    hs = f"{n['i_yhigh_min'] * u:.2f}-{n['i_yhigh_max'] * u:.2f}"
                L.append(f"| {g} | {c} | {hs} | {il * u:.2f} | {ih / il:.3f} |")
        L += ["", "### (c) inverter driving a copy of itself (I3 of a 6-stage chain), transient", "",
              "| corner | th (V) | tpHL (ps) | tpLH (ps) | tr 10-90 (ps) | tf 90-10 (ps) | I3 min..max (uA) | I(6 gates) min..max (uA) | same, 200 fF VBP-VPWR decap (uA) |",
              "|---|---|---|---|---|---|---|---|---|"]
        for c in CORNERS:
            t = tr[(fa, c)]
            L.append(f"| {c} | {t['th']:.3f} | {t['tphl'] * 1e12:.0f} | {t['tplh'] * 1e12:.0f} | "
                     f"{t['trise'] * 1e12:.0f} | {t['tfall'] * 1e12:.0f} | "
                     f"{t['i3'][1] * u:.1f}..{t['i3'][0] * u:.1f} | {t['itot'][1] * u:.1f}..{t['itot'][0] * u:.1f} | "
                     f"{t['itot_dec'][1] * u:.1f}..{t['itot_dec'][0] * u:.1f} |")
        L += ["", "### (d) static CMOS inverter (n 0.65/0.15, p 1.00/0.15) and csl2cmos_1 driven by this family", "",
              "| corner | family level at A (V) | CMOS inv out (V) | CMOS inv I (uA) | csl2cmos_1 out (V) | csl2cmos_1 I (uA) | CMOS inv VIL/VM/VIH (V) | restorer delay r/f (ps) |",
              "|---|---|---|---|---|---|---|---|"]
        for c in CORNERS:
            a = acc[(fa, c)]
            r = rt[(fa, c)]
            for lvl in ("high", "low"):
                x = a[lvl]
                L.append(f"| {c} | {lvl} {x['a']:.3f} | {x['yc']:.3f} | {x['ic'] * u:.2f} | {x['yr']:.3f} | "
                         f"{x['ir'] * u:.2f} | {a['cmos_vil']:.3f}/{a['cmos_vm']:.3f}/{a['cmos_vih']:.3f} | "
                         f"{r['tr'] * 1e12:.0f}/{r['tf'] * 1e12:.0f} |")
        L += ["", "### 6-NAND3 edge-triggered D flop with SET_B/RESET_B (all gates of this family)", "",
              "| corner | D/RESET_B/SET_B sequence correct | Q samples (V) | clk->Q fall / rise (ps) |",
              "|---|---|---|---|"]
        for c in CORNERS:
            x = fl[(fa, c)]
            L.append(f"| {c} | {'yes' if x['ok'] else 'NO'} | " + " ".join(f"{q:.2f}" for q in x["q"])
                     + f" | {x['tcqf'] * 1e12:.0f} / {x['tcqr'] * 1e12:.0f} |")
        L.append("")
    L += ["## static CMOS reference (same 6-stage chain, cmos_inv_1)", "",
          "| corner | tpHL (ps) | tpLH (ps) | I3 min..max (uA) |", "|---|---|---|---|"]
    for c in CORNERS:
        r = cref[c]
        L.append(f"| {c} | {r['tphl'] * 1e12:.0f} | {r['tplh'] * 1e12:.0f} | {r['i3'][1] * u:.1f}..{r['i3'][0] * u:.1f} |")
    text = "\n".join(L) + "\n"
    sys.stdout.write(text)
    if args.out:
        tmp = args.out + ".tmp"
        with open(tmp, "w") as f:
            f.write(text)
        os.replace(tmp, args.out)


if __name__ == "__main__":
    try:
        main()
    except CheckError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    except Exception as e:  # noqa: BLE001 -- one-line error, no traceback
        print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
