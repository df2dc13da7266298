#!/usr/bin/env python3
"""biasmirror_1 DC test: VBP and the current mirrored into each of N CS-CMOS inverters
(N = 1, 8 and 64, every other one with its output low; 64 is the library's stated maximum per bias cell, one row segment of a
block) at the corners spec/corners.txt marks `mirror`. The mirror and the gate may be extracted
netlists (ports are connected by name). Limits (README): every gate's IB within 10 % of the IB
stated in the gate's schematic (`cs-ib:`), M5's headroom loss included; VPWR - VBP between 0.5 V
and 1.5 V (the diode on, not collapsed); VBP equal within 2 mV for N = 1, 8, 64 (the gates draw
no DC gate current).
usage: size_mirror.py [--typical] [--gate-counts N,...] MIRROR.spice GATE.spice GATE_SCHEMATIC.spice
  --typical, --gate-counts: only the typical corner, only these gate counts (a planted fault in the
  mirror shows at every corner and whatever the number of gates it feeds)."""
import argparse, os, re, subprocess, sys, tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "machine"))
from ngspice_threads import one_thread  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "char"))
import kitmodels  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "func"))
from cellfunc import FuncError, mirror_iref  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "spec"))
import spec  # noqa: E402

NS = (1, 8, 64)
IB_TOL = 0.10


def die(m):
    print("size_mirror: " + m); sys.exit(1)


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


def value(path, text, key):
    m = re.search(key + r":\s*([0-9.]+)u", text)
    if not m:
        die(f"{path}: no '{key}:' header")
    return float(m.group(1)) * 1e-6


ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
ap.add_argument("--typical", action="store_true")
ap.add_argument("--gate-counts", default=",".join(map(str, NS)))
ap.add_argument("mirror")
ap.add_argument("gate")
ap.add_argument("gate_schematic")
a = ap.parse_args()
mir, gate, gsch = a.mirror, a.gate, a.gate_schematic
try:
    NS = tuple(int(n) for n in a.gate_counts.split(","))
except ValueError:
    die(f"--gate-counts {a.gate_counts}: not a list of numbers")
mt, gt = read(mir), read(gate)
mname, mports = subckt(mir, mt)
gname, gports = subckt(gate, gt)
try:
    iref = mirror_iref("cells")
    sp = spec.load()
    CORNERS = [(c.section, c.temp, c.vdd) for c in ([sp.typical()] if a.typical else sp.corners_for("mirror"))]
except (FuncError, spec.SpecError) as e:
    die(str(e))
ib = value(gsch, read(gsch), "cs-ib")
lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def inst(name, ports, conn, sub):
    try:
        return f"{name} " + " ".join(conn[p] for p in ports) + f" {sub}"
    except KeyError as e:
        die(f"{sub}: unexpected port {e.args[0]}")


fails = 0
with tempfile.TemporaryDirectory() as tmp:
    one_thread(tmp)
    for sec, temp, vdd in CORNERS:
        d = [f"* size_mirror {sec}", *kitmodels.fet_models(sec, lib), f".temp {temp:g}", mt, gt, f"Vdd vdd 0 {vdd}"]
        pr = []
        for n in NS:
            d += [f"Iref{n} vdd iref{n} {iref}",
                  inst(f"Xbm{n}", mports, {"IREF": f"iref{n}", "VBP": f"vbp{n}", "VGND": "0", "VNB": "0",
                                           "VPB": "vdd", "VPWR": "vdd"}, mname)]
            pr.append(f"print v(vbp{n})")
            for k in range(n):
                d += [f"Vm{n}_{k} vdd p{n}_{k} 0",
                      inst(f"X{n}_{k}", gports, {"A": "0" if k % 2 == 0 else "vdd", "Y": f"y{n}_{k}", "VGND": "0", "VNB": "0", "VPB": "vdd",
                                                 "VPWR": f"p{n}_{k}", "VBP": f"vbp{n}"}, gname)]
                pr.append(f"print i(vm{n}_{k})")
        d += [".control", "op", *pr, ".endc", ".end"]
        sp = os.path.join(tmp, f"{sec}.sp")
        open(sp, "w").write("\n".join(d) + "\n")
        p = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=tmp)
        v = dict((k.lower(), float(x)) for k, x in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M))
        vb = {}
        for n in NS:
            if f"v(vbp{n})" not in v:
                die(f"{mir}: ngspice gave no operating point at {sec}")
            vb[n] = v[f"v(vbp{n})"]
            cur = [abs(v[f"i(vm{n}_{k})"]) for k in range(n)]
            lo, hi = min(cur), max(cur)
            ok_i = all(abs(c / ib - 1) <= IB_TOL for c in cur)
            ok_v = 0.5 <= vdd - vb[n] <= 1.5
            print(f"{sec} N={n}: VBP = {vb[n]:.3f} V (VPWR-VBP {vdd - vb[n]:.3f}), IB {lo*1e6:.2f}..{hi*1e6:.2f} uA "
                  f"(stated {ib*1e6:.2f} +-{IB_TOL*100:.0f} %): {'ok' if ok_i and ok_v else 'FAIL'}")
            fails += (not ok_i) + (not ok_v)
        if max(vb.values()) - min(vb.values()) > 0.002:
            print(f"{sec}: FAIL: VBP depends on the number of gates"); fails += 1
if fails:
    die(f"{mir}: {fails} failure(s)")
print("size_mirror: ok")
