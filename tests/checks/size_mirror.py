#!/usr/bin/env python3
"""biasmirror_1 DC test: VBP and the current mirrored into each of N sized cs_inv_1 gates
(N = 1, 8 and 64; 64 = one mirror per ~64 gates, a row segment of a small block) at
tt/ss/ff. Limits: every gate's IB within 15 % of IREF * W5/W_diode (M5 is a current
source, CLM included); VPWR - VBP between 0.5 V and 1.5 V (the diode on, not collapsed);
VBP equal within 2 mV for N = 1, 8, 64 (the gates draw no DC gate current).
usage: size_mirror.py MIRROR.spice GATE.sized.spice"""
import os, re, subprocess, sys, tempfile

CORNERS = [("tt", 25, 1.80), ("ss", 100, 1.60), ("ff", -40, 1.95)]
NS = (1, 8, 64)


def die(m):
    print("size_mirror: " + m); sys.exit(1)


mir, gate = sys.argv[1:3]
try:
    mt, gt = open(mir).read(), open(gate).read()
except OSError as e:
    die(f"{e.filename}: {e.strerror}")
mname = re.search(r"^\.subckt\s+(\S+)", mt, re.M | re.I).group(1)
gname = re.search(r"^\.subckt\s+(\S+)", gt, re.M | re.I).group(1)
iref = float(re.search(r"mirror-iref:\s*([0-9.]+)u", mt).group(1)) * 1e-6
wd = float(re.search(r"^\S+\s+VBP\s+VBP\s+VPWR\s+\S+\s+\S+\s+w=([0-9.]+)", mt, re.M).group(1))
w5 = float(re.search(r"^XM5\s.*?w=([0-9.]+)", gt, re.M).group(1))
ib = iref * w5 / wd
lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
fails = 0
with tempfile.TemporaryDirectory() as tmp:
    for sec, temp, vdd in CORNERS:
        d = [f"* size_mirror {sec}", f'.lib "{lib}" {sec}', f".temp {temp}", mt, gt, f"Vdd vdd 0 {vdd}"]
        pr = []
        for n in NS:
            d += [f"Iref{n} vdd iref{n} {iref}", f"Xbm{n} iref{n} vbp{n} 0 0 vdd vdd {mname}"]
            pr.append(f"print v(vbp{n})")
            for k in range(n):
                d += [f"Vm{n}_{k} vdd p{n}_{k} 0", f"X{n}_{k} 0 y{n}_{k} 0 0 vdd p{n}_{k} vbp{n} {gname}"]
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
            ok_i = all(abs(c / ib - 1) <= 0.15 for c in cur)
            ok_v = 0.5 <= vdd - vb[n] <= 1.5
            print(f"{sec} N={n}: VBP = {vb[n]:.3f} V (VPWR-VBP {vdd - vb[n]:.3f}), IB {lo*1e6:.2f}..{hi*1e6:.2f} uA "
                  f"(nominal {ib*1e6:.2f}): {'ok' if ok_i and ok_v else 'FAIL'}")
            fails += (not ok_i) + (not ok_v)
        if max(vb.values()) - min(vb.values()) > 0.002:
            print(f"{sec}: FAIL: VBP depends on the number of gates"); fails += 1
if fails:
    die(f"{mir}: {fails} failure(s)")
print("size_mirror: ok")
