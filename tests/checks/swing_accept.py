#!/usr/bin/env python3
"""Reduced-swing outputs are accepted by the library's inputs.

For every cell with a stated swing (its rows in spec/swings.txt: `CELL CORNER PIN VOL_MAX
VOH_MIN`) and every corner spec/corners.txt marks `swing`, every combinational logic cell of
the library (the receivers, extracted netlists) is driven in DC with all its inputs at the
stated levels: logic 0 at VOL_MAX and logic 1 at VOH_MIN of the weakest stated swing at that
corner, in every input combination. Each receiver output must then be its .func value at the receiver's own
levels: a full-swing cell <= 0.2*VDD / >= 0.8*VDD, a reduced-swing cell within its own
stated VOL_MAX / VOH_MIN. A receiver biased from VBP gets VBP from an extracted
biasmirror_1. The supply current each receiver draws at those input levels is printed: a
static CMOS gate whose pfet sees VDD - VOH_MIN conducts a crowbar current (the price of
driving it from a reduced swing), which the datasheets state.
usage: swing_accept.py [--ext DIR]   (the planted test gives a spec copy through $SH_SPEC_ROOT)
exit 0 all accepted, 1 a failure, 2 bad input
"""
import argparse
import itertools
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "machine"))
from ngspice_threads import one_thread  # noqa: E402

REPO = os.environ.get("REPO", os.getcwd())
BUILD = os.environ.get("BUILD", os.path.join(REPO, "build"))
sys.path.insert(0, os.path.join(REPO, "flow", "func"))
from cellfunc import FuncError, evaluate, load_cell, read_subckt_pins, read_swing, uses_vbp, mirror_iref  # noqa: E402

sys.path.insert(0, os.path.join(os.environ.get("REPO", os.getcwd()), "flow", "char"))
import kitmodels  # noqa: E402
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
import spec  # noqa: E402

LIB = "sky130_sh_sc_12t"
MIRROR = LIB + "__biasmirror_1"
HI_FRAC, LO_FRAC = 0.8, 0.2


class CheckError(Exception):
    pass


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--ext", default=os.path.join(BUILD, "ext"))
    a = ap.parse_args()
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    cdir = os.path.join(REPO, "cells")
    try:
        cells, swings = [], {}
        for name in sorted(os.listdir(cdir)):
            d = os.path.join(cdir, name)
            c = load_cell(d)
            if not c.is_logic:
                continue
            sw = read_swing(d, [o[0] for o in c.outputs])
            if sw:
                swings[name] = sw
            # Receivers: the laid-out combinational cells (a layout-pending cell, with no .mag and
            # so no extraction, still counts as a driver through its stated swing).
            if not c.is_sequential and c.inputs and spec.load().cell(name).has("mag"):
                cells.append(c)
        if not swings:
            raise CheckError(f"{cdir}: no cell states a reduced swing (spec/swings.txt)")
        iref = mirror_iref(cdir)
        fails = 0
        for pvt in spec.load().corners_for("swing"):
            corner, sec, temp, vdd = pvt.name, pvt.section, pvt.temp, pvt.vdd
            levels = [s[corner][p] for s in swings.values() for p in s.get(corner, {})]
            if not levels:
                continue
            vol = max(v[0] for v in levels)   # the weakest stated swing at this corner
            voh = min(v[1] for v in levels)
            print(f"{corner}: inputs at logic 0 = {vol:.3f} V, logic 1 = {voh:.3f} V (weakest stated swing)")
            mnet = os.path.join(a.ext, MIRROR + ".pex.spice")
            deck = [f"* swing_accept {corner}", *kitmodels.fet_models(sec, lib), f".temp {temp:g}",
                    f'.include "{os.path.abspath(mnet)}"', f"Vdd vdd 0 {vdd}", f"Iref vdd iref {iref:g}",
                    "Xbm " + " ".join({"IREF": "iref", "VBP": "vbp", "VGND": "0", "VNB": "0", "VPB": "vdd",
                                       "VPWR": "vdd"}[p] for p in read_subckt_pins(mnet, MIRROR)) + f" {MIRROR}",
                    f"Vlo lo 0 {vol}", f"Vhi hi 0 {voh}"]
            cases, prints = [], []
            for c in cells:
                net = os.path.join(a.ext, c.name + ".pex.spice")
                if not os.path.isfile(net):
                    raise CheckError(f"{net}: missing (run make views)")
                deck.append(f'.include "{os.path.abspath(net)}"')
                biased = uses_vbp(os.path.join(cdir, c.name))
                own = swings.get(c.name, {}).get(corner)
                for combo in itertools.product((0, 1), repeat=len(c.inputs)):
                    k = len(cases)
                    env = dict(zip(c.inputs, combo))
                    conn = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": f"s{k}", "VBP": "vbp" if biased else "vdd"}
                    conn.update({p: ("hi" if v else "lo") for p, v in env.items()})
                    conn.update({o[0]: f"o{k}_{o[0]}" for o in c.outputs})
                    deck += [f"Vs{k} vdd s{k} 0",
                             f"X{k} " + " ".join(conn[p] for p in read_subckt_pins(net, c.name)) + f" {c.name}"]
                    cases.append((c, env, own, k))
                    prints += [f"print i(vs{k})"] + [f"print v(o{k}_{o[0]})" for o in c.outputs]
            deck += [".control", "op", *prints, ".endc", ".end"]
            with tempfile.TemporaryDirectory() as tmp:
                one_thread(tmp)
                sp = os.path.join(tmp, "accept.sp")
                open(sp, "w").write("\n".join(deck) + "\n")
                p = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=tmp)
            vals = dict((k.lower(), float(v)) for k, v in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M))
            if p.returncode or not vals:
                raise CheckError(f"ngspice failed at {corner}: {(p.stderr or p.stdout).strip().splitlines()[-1:]}")
            for c, env, own, k in cases:
                for o in c.outputs:
                    v = vals.get(f"v(o{k}_{o[0].lower()})")
                    if v is None:
                        raise CheckError(f"ngspice gave no value for {c.name} at {corner}")
                    want = evaluate(o[2], env)
                    lo, hi = own[o[0]] if own else (LO_FRAC * vdd, HI_FRAC * vdd)
                    ok = v >= hi if want else v <= lo
                    fails += not ok
                    ins = " ".join(f"{p}={'hi' if x else 'lo'}" for p, x in env.items())
                    print(f"  {c.name} {ins}: {o[0]} = {v:.3f} V (want {want}: {'>= %.3f' % hi if want else '<= %.3f' % lo}), "
                          f"supply {abs(vals[f'i(vs{k})']) * 1e6:.2f} uA: {'ok' if ok else 'FAIL'}")
        if fails:
            print(f"swing_accept: {fails} output(s) not at a valid level")
            return 1
        print("swing_accept: every logic input of the library accepts the stated reduced swings")
        return 0
    except (CheckError, FuncError, spec.SpecError, OSError) as e:
        print(f"swing_accept: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
