#!/usr/bin/env python3
"""Static operating points of a CSL or CBL cell (extracted) at the corners spec/corners.txt marks
`ops`, for its datasheet and the issue's figures: the output levels and the cell's own supply
current in every held state.

The cell is biased as in a row: VBP from an extracted biasmirror_1 fed the IREF its schematic
states (a CBL cell does not use VBP; the mirror is there all the same). The cell has its own
supply source, so its current is read apart from the mirror's. Held states, each HOLD long:
  combinational cell: every input combination (inputs at 0 / VDD);
  flop: reset and set where present, capture 0 and 1 with the clock low and high
  (held_states.flop_states).
At the end of each hold every output and the supply current are read; an output level is
classed low or high against half the highest output level seen.

usage: operating_points.py CELL.pex.spice MIRROR.pex.spice CELLDIR --report OUT.md
Writes OUT (through a temporary file) with a table and a `lowswing-data` block that
flow/doc/gen_docs.py reads. Exit 2 with one line on bad input or an ngspice failure."""
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "machine"))
from ngspice_threads import one_thread  # noqa: E402

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(REPO, "flow", "char"))
sys.path.insert(0, os.path.join(REPO, "flow", "func"))
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
import kitmodels  # noqa: E402
from held_states import HOLD, flop_states, held_pwl  # noqa: E402
import spec  # noqa: E402
from cellfunc import FuncError, load_cell, mirror_iref  # noqa: E402

CLOAD = "5f"


def die(msg):
    print("operating_points: " + msg)
    sys.exit(2)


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


def held_states(cell, ports):
    """[(label, {input: 0/1})] for the cell's inputs."""
    ins = [p for p in cell.inputs]
    if not cell.ff:
        return [(" ".join(f"{p}={(k >> i) & 1}" for i, p in enumerate(ins)),
                 {p: (k >> i) & 1 for i, p in enumerate(ins)}) for k in range(1 << len(ins))]
    return flop_states(ports)


def main():
    args = sys.argv[1:]
    if len(args) != 5 or args[3] != "--report":
        die("usage: operating_points.py CELL.pex.spice MIRROR.pex.spice CELLDIR --report OUT.md")
    net, mir, cdir, _, report = args
    try:
        cell = load_cell(cdir)
        iref = mirror_iref(os.path.join(REPO, "cells"))
        corners = spec.load().corners_for("ops")
    except (FuncError, spec.SpecError) as e:
        die(str(e))
    ct, mt = read(net), read(mir)
    cname, ports = subckt(net, ct)
    mname, mports = subckt(mir, mt)
    outs = [o[0] for o in cell.outputs]
    seq = held_states(cell, ports)
    rows, data = [], []
    with tempfile.TemporaryDirectory() as tmp:
        one_thread(tmp)
        for pvt in corners:
            corner, sec, temp, vdd = pvt.name, pvt.section, pvt.temp, pvt.vdd
            try:
                models = kitmodels.fet_models(sec)
            except (OSError, ValueError) as e:
                die(str(e))
            d = [f"* operating points {cname} {corner}", *models, f".temp {temp:g}", mt, ct,
                 f"Vdd vdd 0 {vdd}", f"Iref vdd iref {iref:g}",
                 "Xbm " + " ".join({"IREF": "iref", "VBP": "vbp", "VGND": "0", "VNB": "0", "VPB": "vdd",
                                    "VPWR": "vdd"}[p] for p in mports) + f" {mname}",
                 f"Vddc vddc 0 {vdd}"]
            conn = {"VGND": "0", "VNB": "0", "VPB": "vddc", "VPWR": "vddc", "VBP": "vbp"}
            for p in ports:
                if p in cell.inputs:
                    d.append(f"V{p} in_{p} 0 PWL({held_pwl([lv[p] for _, lv in seq], vdd)})")
                    conn[p] = f"in_{p}"
                elif p in outs:
                    conn[p] = f"out_{p}"
                    d.append(f"C{p} out_{p} 0 {CLOAD}")
                elif p not in conn:
                    die(f"{net}: port {p} is neither an input, an output nor a supply of {cell.name}")
            d.append("Xc " + " ".join(conn[p] for p in ports) + f" {cname}")
            meas = []
            for k in range(len(seq)):
                at = (k + 1) * HOLD - 0.1e-9
                meas.append(f"meas tran i{k} find i(Vddc) at={at:.4g}")
                meas += [f"meas tran v{k}_{j} find v(out_{o}) at={at:.4g}" for j, o in enumerate(outs)]
            d += [".control", f"tran 20p {len(seq) * HOLD:.4g} 0 200p", *meas, ".endc", ".end"]
            sp = os.path.join(tmp, f"{corner}.sp")
            with open(sp, "w") as f:
                f.write("\n".join(d) + "\n")
            p = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=tmp)
            vals = {k.lower(): float(v) for k, v in re.findall(r"^(v\d+_\d+|i\d+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
            if len(vals) != len(seq) * (len(outs) + 1):
                die(f"{net}: ngspice gave {len(vals)} of {len(seq) * (len(outs) + 1)} values at {corner}")
            vs = [vals[f"v{k}_{j}"] for k in range(len(seq)) for j in range(len(outs))]
            top = max(vs)
            lows = [v for v in vs if v < 0.5 * top]
            highs = [v for v in vs if v >= 0.5 * top]
            ist = [-vals[f"i{k}"] * 1e6 for k in range(len(seq))]
            if not lows or not highs:
                die(f"{net}: outputs never both low and high at {corner}")
            data.append(f"corner {corner} {max(lows):.4f} {min(highs):.4f} {max(highs):.4f} {min(ist):.3f} {max(ist):.3f}")
            rows.append(f"| {corner} | {max(lows):.3f} | {min(highs):.3f}..{max(highs):.3f} | "
                        f"{min(ist):.2f}..{max(ist):.2f} | {max(ist) / min(ist):.3f} |")
            print(f"{cname} {corner}: VOL <= {max(lows):.3f} V, VOH {min(highs):.3f}..{max(highs):.3f} V, "
                  f"static current {min(ist):.2f}..{max(ist):.2f} uA over {len(seq)} held states")
    L = [f"# Operating points: {cname} (extracted)", "",
         f"Bias: an extracted biasmirror_1 fed {iref * 1e6:g} uA drives VBP; {len(seq)} held states "
         f"({'reset/set where present, capture 0 and 1 with the clock high and low' if cell.ff else 'every input combination'}), "
         f"each held {HOLD * 1e9:g} ns, outputs loaded with {CLOAD}F. The static current is the cell's own "
         "supply current (the mirror's not included); its spread over the states is what a "
         "constant-current family keeps small.", "",
         "| Corner | VOL max (V) | VOH (V) | Static current (uA) | max/min |", "|---|---|---|---|---|",
         *rows, "", "```lowswing-data", *data, "```", ""]
    tmp = report + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L))
    os.replace(tmp, report)
    print(f"operating_points: wrote {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
