#!/usr/bin/env python3
"""Static Vx of a CS-CMOS gate at the corners spec/corners.txt marks `vx` against the band and
the condition Vx <= |VT1| + VT2 (+10 mV) predicted in build/reports/size_<cell>.md. The gate,
the driver and the mirror may be schematics or extracted netlists (ports are read from each
.subckt line; node X is the drain of the pfet whose gate is VBP, i.e. M5). Inputs that are high
are driven by a CS-CMOS inverter (a real CS high level ~Vx, not VDD); everything is biased from
one biasmirror_1 fed its IREF.
usage: size_vx.py REPORT.md GATE.spice DRIVER_INV.spice MIRROR.spice"""
import os, re, subprocess, sys, tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "machine"))
from ngspice_threads import one_thread  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "char"))
import kitmodels  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "func"))
from cellfunc import FuncError, mirror_iref  # noqa: E402  (IREF: the mirror's hand schematic)
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "spec"))
import spec  # noqa: E402

TOL = 0.010  # simulator/step tolerance above the condition
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR", "VBP"}


def die(msg):
    print("size_vx: " + msg); sys.exit(1)


def subckt(path):
    try:
        t = open(path).read()
    except OSError as e:
        die(f"{path}: {e.strerror}")
    m = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*)", t, re.M | re.I)
    if not m:
        die(f"{path}: no .subckt")
    return m.group(1), [p for p in m.group(2).split() if "=" not in p], t


def m5_drain(path, text):
    """X: the non-VPWR diffusion of the pfet gated by VBP (M5 or one of its fingers)."""
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 6 and f[0][0] in "xXmM" and "pfet" in f[5] and f[2] == "VBP":
            return f[3] if f[1] == "VPWR" else f[1]
    die(f"{path}: no pfet with its gate on VBP (M5)")


def main():
    if len(sys.argv) != 5:
        die("usage: size_vx.py REPORT SIZED DRIVER MIRROR")
    rep, gate, drv, mir = sys.argv[1:]
    try:
        data = re.search(r"```size-data\n(.*?)```", open(rep).read(), re.S).group(1)
    except (OSError, AttributeError):
        die(f"{rep}: missing or without a size-data block")
    band, target = {}, {}
    for line in data.splitlines():
        f = line.split()
        if f[0] == "band": band[(f[1], f[2])] = (float(f[3]), float(f[4]))
        if f[0] == "target": target[f[1]] = float(f[2])
    gname, gports, gtext = subckt(gate)
    dname, dports, dtext = subckt(drv)
    mname, mports, mtext = subckt(mir)
    try:
        iref = mirror_iref("cells")
        corners = spec.load().corners_for("vx")
    except (FuncError, spec.SpecError) as e:
        die(str(e))
    xnode = m5_drain(gate, gtext)
    m = re.search(r"output `(\S+)`", open(rep).read())
    if not m:
        die(f"{rep}: no output named")
    out = m.group(1)
    sig = [p for p in gports if p not in SUPPLIES]
    if out not in sig:
        die(f"{gate}: output {out} is not a port")
    ins = [p for p in sig if p != out]
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    fails = 0
    with tempfile.TemporaryDirectory() as tmp:
        one_thread(tmp)
        for pvt in corners:
            cname, sec, temp, vdd = pvt.name, pvt.section, pvt.temp, pvt.vdd
            d = [f"* size_vx {gname} {cname}", *kitmodels.fet_models(sec, lib), f".temp {temp:g}",
                 mtext, dtext if dname != gname else "", gtext,
                 f"Vdd vdd 0 {vdd}", f"Iref vdd iref {iref}",
                 f"Xbm " + " ".join({"IREF": "iref", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd",
                                      "VBP": "vbp"}[p] for p in mports) + f" {mname}",
                 # the driver inverter: input low, output high at its own Vx
                 f"Xdrv " + " ".join({"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "VBP": "vbp",
                                      "A": "0", "Y": "hi"}[p] for p in dports) + f" {dname}"]
            pr = []
            for r in range(1 << len(ins)):
                conn = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "VBP": "vbp", out: f"y{r}"}
                for b, p in enumerate(ins):
                    conn[p] = "hi" if r >> b & 1 else "0"
                d.append(f"X{r} " + " ".join(conn[p] for p in gports) + f" {gname}")
                pr.append(f"print v(x{r}.{xnode}) v(y{r})")
            d += [".control", "op", *pr, ".endc", ".end"]
            sp = os.path.join(tmp, f"{cname}.sp")
            open(sp, "w").write("\n".join(d) + "\n")
            p = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=tmp)
            vals = dict((k.lower(), float(v)) for k, v in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M))
            for r in range(1 << len(ins)):
                vx, vy = vals.get(f"v(x{r}.{xnode.lower()})"), vals.get(f"v(y{r})")
                if vx is None or vy is None:
                    die(f"{gate}: ngspice gave no operating point at {cname} (see {sp})")
                state = "high" if vy > 0.5 * vx else "low"
                lo, hi = band[(state, cname)]
                ok = lo <= vx <= hi and vx <= target[cname] + TOL
                print(f"{gname} {cname} inputs={r:0{len(ins)}b} out {state}: Vx = {vx:.3f} V, band {lo:.3f}..{hi:.3f}, "
                      f"|VT1|+VT2 = {target[cname]:.3f} V: {'ok' if ok else 'FAIL'}")
                if not lo <= vx <= hi:
                    print(f"  FAIL: Vx outside the predicted band"); fails += 1
                if vx > target[cname] + TOL:
                    print(f"  FAIL: Vx exceeds |VT1|+VT2 (crowbar region)"); fails += 1
    if fails:
        die(f"{gate}: {fails} failure(s)")
    print(f"size_vx: {gname}: all static states inside the band and not above |VT1|+VT2")


main()
