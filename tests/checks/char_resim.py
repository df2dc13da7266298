#!/usr/bin/env python3
"""Re-simulation check of Liberty tables. For every cell with a timing arc, take its
first arc and a point between grid points (slew and load both off-grid), simulate it
fresh with ngspice on the extracted netlist $BUILD/ext/<cell>.pex.spice and compare
delay and output transition with bilinear interpolation of the tables: within 10 %.
This bench is written independently of shchar (same conventions: linear input ramp,
20-80 % slew, 50 % delay, VPB/VBP tied to VPWR, VNB to VGND).
Flops (cells with an ff group): the CLK->Q arc at an off-grid clock slew and load, and
one setup value at an off-grid (D slew, CLK slew) point: with D then held, D moved
S + tol before the clock must pass and S - tol must fail, S the interpolated table value
and tol = max(10 % of S, 10 ps) (the search resolution is 5 ps). Pass is the Liberty
header's criterion: the flop ends in the captured state and CLK->Q is at most 10 % over
its value with a 2.5 ns setup. Each flop is its own ngspice run (runs in parallel).
usage: char_resim.py [--only CELL] LIB.lib...   (--only: that cell alone, for the planted
faults; decks of one library run side by side)"""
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

sys.path.insert(0, os.path.join(os.environ.get("REPO", os.getcwd()), "flow", "char"))
import kitmodels  # noqa: E402
sys.path.insert(0, os.path.join(os.environ.get("REPO", os.getcwd()), "flow", "machine"))
import hang_guard  # noqa: E402
from ngspice_threads import one_thread  # noqa: E402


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


def pwl(node, v0, edges, vdd):
    """PWL source: level v0 (0/1) at t=0, toggles at the 50 % times of edges [(t, ramp)] in ns."""
    pts, v = [f"0 {vdd * v0:g}"], v0
    for t, r in sorted(edges):
        pts.append(f"{t - r / 2:.6g}n {vdd * v:g}")
        v = 1 - v
        pts.append(f"{t + r / 2:.6g}n {vdd * v:g}")
    return f"V{node} {node} 0 PWL({' '.join(pts)})"


def flop_bench(lib, cname, c, ports, vdd, k, deck, meas, cl):
    """Instances of one flop: CLK->Q at an off-grid point, and the setup bracket."""
    ff = c.one("ff")
    data = ff.attrs["next_state"].strip('"')
    clk = ff.attrs["clocked_on"].strip('"')
    asyncs = [ff.attrs[a].strip('"!') for a in ("clear", "preset") if a in ff.attrs]
    q = [p.args[0] for p in c.sub("pin") if p.attrs.get("direction") == "output"
         and p.attrs.get("function", "").strip('"') == ff.args[0]][0]
    qpin = c.one("pin", q)
    tg = [t for t in qpin.sub("timing") if t.attrs.get("timing_type") == "rising_edge"][0]
    tabs = {x: liberty.Table(lib, tg.one(x)) for x in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    t = tabs["cell_rise"]
    slew, load = mid(t.i1, min(3, len(t.i1) - 2)), mid(t.i2, min(2, len(t.i2) - 2))
    # Setup: the larger of the rise/fall tables at an off-grid point.
    dtg = {x.attrs.get("timing_type"): x for x in c.one("pin", data).sub("timing")}
    cands = []
    for edge in ("rise_constraint", "fall_constraint"):
        st = liberty.Table(lib, dtg["setup_rising"].one(edge))
        ds, cs = mid(st.i1, len(st.i1) - 3), mid(st.i2, 0)
        cands.append((abs(st.at(ds, cs)), edge, st.at(ds, cs), ds, cs))
    _, edge, s_tab, ds, cs = max(cands)
    tol = max(0.1 * abs(s_tab), 0.010)
    inst = []

    def instance(tag, drives, cload):
        node = {"VGND": "0", "VNB": "0", "VPWR": f"vdd{tag}", "VPB": f"vdd{tag}", "VBP": f"vdd{tag}"}
        deck.append(f"Vdd{tag} vdd{tag} 0 {vdd:g}")
        for pin, (v0, edges) in drives.items():
            node[pin] = f"{pin.lower()}{tag}"
            deck.append(pwl(node[pin], v0, edges, vdd))
        for p in ports:
            if p not in node:
                node[p] = f"o{tag}_{p}"
                deck.append(f"C{tag}_{p} {node[p]} 0 {cload:.6g}p")
        deck.append(f"X{tag} {' '.join(node[p] for p in ports)} {cname}")
        return node

    # CLK->Q: capture 0, then 1 (Q rises at 10 ns), then 0 (Q falls at 20 ns).
    r = slew / 0.6
    tag = f"f{k}c"
    drv = {clk: (0, [(1, r), (4, r), (10, r), (14, r), (20, r)]), data: (0, [(6, r), (16, r)])}
    for a in asyncs:
        drv[a] = (1, [])
    n = instance(tag, drv, load)
    h = vdd / 2
    for name, td, oe in (("r", 8, "RISE"), ("f", 18, "FALL")):
        meas.append(f".meas tran fd{tag}{name} TRIG v({n[clk]}) VAL={h:g} TD={td}n RISE=1 TARG v({n[q]}) VAL={h:g} TD={td}n {oe}=1")
        a, b = (0.2 * vdd, 0.8 * vdd) if oe == "RISE" else (0.8 * vdd, 0.2 * vdd)
        meas.append(f".meas tran fs{tag}{name} TRIG v({n[q]}) VAL={a:g} TD={td}n {oe}=1 TARG v({n[q]}) VAL={b:g} TD={td}n {oe}=1")
    # Setup: capture the old value at 1 ns, then D moves to the new value `off` before the
    # clock edge at 12 ns. Offsets: generous (reference), S + tol, S - tol.
    new = 1 if edge == "rise_constraint" else 0
    rd, rc = ds / 0.6, cs / 0.6
    tc = 12.0
    for lab, off in (("g", 2.5), ("p", s_tab + tol), ("x", s_tab - tol)):
        stag = f"f{k}s{lab}"
        drv = {clk: (0, [(1, rc), (4, rc), (tc, rc)]), data: (1 - new, [(tc - off, rd)])}
        for a in asyncs:
            drv[a] = (1, [])
        n2 = instance(stag, drv, cl)
        meas.append(f".meas tran sd{stag} TRIG v({n2[clk]}) VAL={h:g} TD={tc - 2}n RISE=1 TARG v({n2[q]}) VAL={h:g} TD={tc - 2}n "
                    f"{'RISE' if new else 'FALL'}=1")
        meas.append(f".meas tran sf{stag} FIND v({n2[q]}) AT=20n")
    return {"cell": cname, "tag": f"f{k}", "tabs": tabs, "slew": slew, "load": load, "setup": s_tab, "tol": tol,
            "edge": edge, "ds": ds, "cs": cs, "new": new, "vdd": vdd, "tstop": 26.0}


def flop_verdict(fc, got, sp):
    bad, tag, cname = [], fc["tag"], fc["cell"]
    for name, kind in (("r", "rise"), ("f", "fall")):
        for key, what in ((f"fd{tag}c{name}", f"cell_{kind}"), (f"fs{tag}c{name}", f"{kind}_transition")):
            if key not in got:
                bad.append(f"{sp}: measurement {key} ({cname} CLK->Q {what}) failed in ngspice")
                continue
            sim = got[key] * 1e9
            table = fc["tabs"][what].at(fc["slew"], fc["load"])
            err = abs(table - sim) / sim
            line = (f"{cname} CLK->Q {what} @ slew {fc['slew']:.4g} ns, load {fc['load']:.4g} pF: "
                    f"table {table:.5f} ns, ngspice {sim:.5f} ns, {err * 100:.1f} %")
            print(("ok   " if err <= TOL else "FAIL ") + line)
            if err > TOL:
                bad.append(line)
    ref = got.get(f"sd{tag}sg")

    def final_ok(lab):
        fin = got.get(f"sf{tag}s{lab}")
        return fin is not None and abs(fin - fc["vdd"] * fc["new"]) < 0.1 * fc["vdd"]

    def held_ok(lab):
        d = got.get(f"sd{tag}s{lab}")
        return final_ok(lab) and d is not None and ref is not None and d <= 1.1 * ref

    verdict = {lab: held_ok(lab) for lab in ("g", "p", "x")}
    line = (f"{cname} setup ({fc['edge']}) @ D slew {fc['ds']:.4g} ns, CLK slew {fc['cs']:.4g} ns: table {fc['setup']:.4f} ns; "
            f"+{fc['tol'] * 1000:.0f} ps {'passes' if verdict['p'] else 'FAILS'}, "
            f"-{fc['tol'] * 1000:.0f} ps {'fails' if not verdict['x'] else 'PASSES'}")
    good = verdict["g"] and verdict["p"] and not verdict["x"]
    print(("ok   " if good else "FAIL ") + line)
    if not good:
        bad.append(line)
    return bad


def check(path, only=None):
    lib = liberty.parse(path)
    name = lib.args[0]
    corner = name.split("__")[-1]
    section = corner.split("_")[0]
    oc = lib.one("operating_conditions")
    vdd, temp = float(oc.attrs["voltage"]), float(oc.attrs["temperature"])
    deck = [f"* re-simulation of {name}", *kitmodels.fet_models(section, SPICE_LIB), f".temp {temp:g}"]
    head_len = len(deck)  # title, models and temperature: shared by the per-flop decks
    meas, expect, included = [], [], set()
    flop_checks, flop_decks = [], []
    for cname, c in liberty.cells(lib).items():
        if only and cname != only:
            continue
        if c.sub("ff"):  # a deck of its own: one big deck costs far more than several small ones
            pex, ports = pex_ports(cname)
            fdeck, fmeas = deck[:head_len] + [f'.include "{os.path.abspath(pex)}"'], []
            m = re.search(r"outputs loaded\s+with ([0-9.eE+-]+) pF", open(path).read())
            if not m:
                return [f"{path}: the header does not state the constraint probes' load"]
            fc = flop_bench(lib, cname, c, ports, vdd, len(flop_checks), fdeck, fmeas, float(m.group(1)))
            flop_checks.append(fc)
            flop_decks.append((cname, fdeck + fmeas + [f".tran 1p {fc['tstop']:.6g}n 0 10p", ".end", ""]))
            continue
        arcs = [a for a in liberty.arcs(lib, c) if a[2].attrs.get("timing_type", "combinational") == "combinational"]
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
    if not expect and not flop_checks:
        print(f"{name}: no cell with a timing arc")
        return []
    # One scratch folder per checked file and cell: planted copies carry the same library name
    # and run side by side with this check under ctest -j.
    tag = os.path.splitext(os.path.basename(path))[0] + (f"_{only}" if only else "")
    scratch = os.path.join(BUILD, "char_checks", "resim", tag)
    os.makedirs(scratch, exist_ok=True)
    one_thread(scratch)
    sp = os.path.join(scratch, name + ".sp")
    decks = []
    if expect:
        tstop = max(2 * (0.2 + 2 * (e[4] / 0.6) + 15.0) for e in expect)
        decks.append((sp, deck + meas + [f".tran 1p {tstop:.6g}n 0 10p", ".end", ""]))
    for cname, lines in flop_decks:
        decks.append((os.path.join(scratch, f"{name}.{cname}.sp"), lines))
    procs = []
    for path_sp, lines in decks:
        with open(path_sp, "w") as f:
            f.write("\n".join(lines))
        try:
            procs.append((path_sp, subprocess.Popen(["ngspice", "-b", os.path.abspath(path_sp)], cwd=scratch, stdout=subprocess.PIPE,
                                                    stderr=subprocess.STDOUT, text=True)))
        except OSError as e:
            return [f"{path_sp}: cannot run ngspice ({e})"]
    got = {}
    for path_sp, pr in procs:
        out, _ = hang_guard.communicate(pr, f"ngspice on {path_sp}")
        with open(path_sp[:-3] + ".log", "w") as f:
            f.write(out)
        got.update({m.group(1).lower(): float(m.group(2))
                    for m in re.finditer(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", out, re.M | re.I)})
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
    for fc in flop_checks:
        bad += flop_verdict(fc, got, sp)
    for (cname, what), (table, sim, slew, load) in sorted(worst.items()):
        err = abs(table - sim) / sim
        line = f"{name} {cname} {what} @ slew {slew:.4g} ns, load {load:.4g} pF: table {table:.5f} ns, ngspice {sim:.5f} ns, {err * 100:.1f} %"
        print(("ok   " if err <= TOL else "FAIL ") + line)
        if err > TOL:
            bad.append(line)
    return bad


def main():
    args, only = sys.argv[1:], None
    if args[:1] == ["--only"] and len(args) >= 2:
        only, args = args[1], args[2:]
    if not args:
        print("usage: char_resim.py [--only CELL] LIB.lib...", file=sys.stderr)
        return 2
    bad = []
    for path in args:
        try:
            bad += check(path, only)
        except (liberty.LibertyError, OSError, KeyError) as e:
            bad.append(f"{path}: {e}")
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(hang_guard.exit_on_fault(main))
