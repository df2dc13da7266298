#!/usr/bin/env python3
"""Re-simulation check of Liberty tables. For every cell with a timing arc, take its
first arc and a point between grid points (slew and load both off-grid), simulate it
fresh with ngspice on the extracted netlist $BUILD/ext/<cell>.pex.spice and compare
delay and output transition with bilinear interpolation of the tables: within 10 %.
This bench is written independently of shchar (same conventions: linear input ramp,
20-80 % slew, 50 % delay, VPB/VBP tied to VPWR, VNB to VGND).
usage: char_resim.py LIB.lib...   (one ngspice run per library file)"""
import math
import os
import re
import subprocess
import sys

REPO = os.environ.get("REPO", ".")
BUILD = os.environ.get("BUILD", "build")
sys.path.insert(0, os.path.join(REPO, "flow", "char"))
import liberty  # noqa: E402

TOL = 0.10
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
SPICE_LIB = os.path.join(PDK, "libs.tech", "combined", "sky130.lib.spice")


def eval_func(text, vals):
    """Liberty function (! & ^ | parentheses, 0/1) evaluated for a dict of pin values."""
    toks = re.findall(r"[A-Za-z_]\w*|[01]|[!&|^()]", text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def binary(level):
        ops = "|^&"
        if level == 3:
            return unary()
        v = binary(level + 1)
        while peek() == ops[level]:
            pos[0] += 1
            r = binary(level + 1)
            v = {"|": v or r, "^": v != r, "&": v and r}[ops[level]]
        return v

    def unary():
        t = peek()
        pos[0] += 1
        if t == "!":
            return not unary()
        if t == "(":
            v = binary(0)
            pos[0] += 1
            return v
        if t in ("0", "1"):
            return t == "1"
        return vals[t]

    return binary(0)


def pex_ports(cell):
    path = os.path.join(BUILD, "ext", cell + ".pex.spice")
    with open(path) as f:
        text = f.read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise liberty.LibertyError(f"{path}: no .subckt {cell}")
    return path, [t for t in m.group(1).split() if "=" not in t]


def mid(ix, k):
    return math.sqrt(ix[k] * ix[k + 1])  # geometric midpoint of a grid interval


def check(path):
    lib = liberty.parse(path)
    name = lib.args[0]
    corner = name.split("__")[-1]
    section = corner.split("_")[0]
    oc = lib.one("operating_conditions")
    vdd, temp = float(oc.attrs["voltage"]), float(oc.attrs["temperature"])
    deck = [f"* re-simulation of {name}", f'.lib "{SPICE_LIB}" {section}', f".temp {temp:g}"]
    meas, expect, included = [], [], set()
    for cname, c in liberty.cells(lib).items():
        arcs = liberty.arcs(lib, c)
        if not arcs:
            continue
        frm, to, tg = arcs[0]
        tabs = {k: liberty.Table(lib, tg.one(k)) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        t = tabs["cell_rise"]
        # Off-grid point: between the 4th/5th slew and the 3rd/4th load index (mid-table).
        slew, load = mid(t.i1, min(3, len(t.i1) - 2)), mid(t.i2, min(2, len(t.i2) - 2))
        ins = [p.args[0] for p in c.sub("pin") if p.attrs.get("direction") == "input"]
        func = c.one("pin", to).attrs["function"].strip('"')
        others = [p for p in ins if p != frm]
        vecs = {}  # polarity -> side-input values (first sensitising state of each)
        for row in range(1 << len(others)):
            side = {p: bool(row >> b & 1) for b, p in enumerate(others)}
            lo, hi = eval_func(func, {**side, frm: False}), eval_func(func, {**side, frm: True})
            if lo != hi and hi not in vecs:
                vecs[hi] = side
        if not vecs:
            return [f"{path}: {cname} {frm}->{to}: function {func} never depends on {frm}"]
        pex, ports = pex_ports(cname)
        if pex not in included:
            deck.append(f'.include "{os.path.abspath(pex)}"')
            included.add(pex)
        T = slew / 0.6  # 0-100 % ramp for a 20-80 % slew
        t1, W = 0.2, 2 * T + 15.0
        for pos, side in sorted(vecs.items()):
            k = len(expect)
            node = {"VGND": "0", "VNB": "0", "VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VBP": f"vdd{k}", frm: f"in{k}", to: f"y{k}"}
            for p, v in side.items():
                node[p] = f"vdd{k}" if v else "0"
            conn = " ".join(node.get(p, f"nc{k}_{p}") for p in ports)
            deck += [f"Vdd{k} vdd{k} 0 {vdd:g}", f"X{k} {conn} {cname}", f"Cl{k} y{k} 0 {load:.6g}p",
                     f"Vin{k} in{k} 0 PWL(0 0 {t1}n 0 {t1 + T:.6g}n {vdd:g} {t1 + W:.6g}n {vdd:g} {t1 + W + T:.6g}n 0)"]
            for ie, edge in (("RISE", "r"), ("FALL", "f")):
                orise = (ie == "RISE") == pos
                oe = "RISE" if orise else "FALL"
                a, b = (0.2 * vdd, 0.8 * vdd) if orise else (0.8 * vdd, 0.2 * vdd)
                meas.append(f".meas tran d{k}{edge} TRIG v(in{k}) VAL={vdd / 2:g} {ie}=1 TARG v(y{k}) VAL={vdd / 2:g} {oe}=1")
                meas.append(f".meas tran s{k}{edge} TRIG v(y{k}) VAL={a:g} {oe}=1 TARG v(y{k}) VAL={b:g} {oe}=1")
                kind = "rise" if orise else "fall"
                expect.append((f"d{k}{edge}", cname, f"{frm}->{to} cell_{kind}", tabs[f"cell_{kind}"].at(slew, load), slew, load))
                expect.append((f"s{k}{edge}", cname, f"{frm}->{to} {kind}_transition", tabs[f"{kind}_transition"].at(slew, load), slew, load))
    if not expect:
        print(f"{name}: no cell with a timing arc")
        return []
    tstop = max(2 * (0.2 + 2 * (e[4] / 0.6) + 15.0) for e in expect)
    deck += meas + [f".tran 1p {tstop:.6g}n 0 10p", ".end", ""]
    scratch = os.path.join(BUILD, "char_checks", "resim")
    os.makedirs(scratch, exist_ok=True)
    sp = os.path.join(scratch, name + ".sp")
    with open(sp, "w") as f:
        f.write("\n".join(deck))
    try:
        p = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as e:
        return [f"{sp}: cannot run ngspice ({e})"]
    with open(sp[:-3] + ".log", "w") as f:
        f.write(p.stdout + p.stderr)
    got = {m.group(1).lower(): float(m.group(2))
           for m in re.finditer(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", p.stdout, re.M | re.I)}
    bad = []
    # Several arcs' rise (or fall) tables may be merged over polarities: compare the
    # worst simulated value of each table, as the characteriser does.
    worst = {}
    for key, cname, what, table, slew, load in expect:
        if key not in got:
            bad.append(f"{sp}: measurement {key} ({cname} {what}) failed in ngspice")
            continue
        w = worst.setdefault((cname, what), [table, -1e30, slew, load])
        w[1] = max(w[1], got[key] * 1e9)
    for (cname, what), (table, sim, slew, load) in sorted(worst.items()):
        err = abs(table - sim) / sim
        line = f"{name} {cname} {what} @ slew {slew:.4g} ns, load {load:.4g} pF: table {table:.5f} ns, ngspice {sim:.5f} ns, {err * 100:.1f} %"
        print(("ok   " if err <= TOL else "FAIL ") + line)
        if err > TOL:
            bad.append(line)
    return bad


def main():
    if len(sys.argv) < 2:
        print("usage: char_resim.py LIB.lib...", file=sys.stderr)
        return 2
    bad = []
    for path in sys.argv[1:]:
        try:
            bad += check(path)
        except (liberty.LibertyError, OSError, KeyError) as e:
            bad.append(f"{path}: {e}")
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
