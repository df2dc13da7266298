#!/usr/bin/env python3
"""Flop timing bench: one subckt (ours or the kit's), one corner, one common ngspice bench.

  clk2q.py --netlist FILE --cell NAME --corner CORNER --out RESULT.csv
           [--source extracted|schematic|kit] [--func CELL_DIR] [--vbp SPEC]
           [--slew 0.1] [--loads 5,15] [--step 5] [--work DIR]

Measures, at every load, for every output (Q, Q_N):
  * clock-to-output, rise and fall: 50 % of the clock's active edge to 50 % of the output;
  * async control to output (clear / preset, where present): 50 % of the asserting edge to
    50 % of the output;
  * the output transition (20-80 %).
Input edges are linear ramps whose 20 %-80 % time is --slew (ns), the kit Liberty's
slew definition (slew_lower/upper_threshold 20/80, derate 1), so the numbers sit on
the Liberty tables' axis. Loads are ideal capacitors (fF) on each output. Both loads are
two instances of the DUT in one transient, driven by the same ideal sources.

Roles of the pins: from the cell's .func ff line (--func cells/<c>) when given, else from
the kit's pin names: CLK (rising) / CLK_N (falling), D, RESET_B / SET_B (active low),
RESET / SET (active high), outputs Q (state) and Q_N (complement). Supplies by name:
VPWR, VPB = VDD; VGND, VNB = 0; VBP = the bias (--vbp). Pins are connected by name, so
the .subckt pin order does not matter. Any other pin is an error.

--vbp SPEC (only used when the DUT has a VBP pin):
  VOLTS                 VBP tied to that voltage
  frac=F                VBP tied to F * VDD of the corner (default frac=0.5)
  cell=FILE:CELL[:PIN]  a bias-cell netlist: subckt CELL from FILE, its pin PIN (default
                        VBP) drives the DUT's VBP; its VPWR/VPB/VGND/VNB by name, an IREF
                        pin fed the current the bias cell's schematic states (mirror-iref).
The VBP voltage reached is reported (column vbp_v).

Corners: a corner of spec/corners.txt (its model section, temperature and VDD), else a name
in the kit's scheme SECTION_TEMPC_VvVV (section, temperature in C with `n` for minus, VDD with
`v` for the point); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.

Exit: 0 measured; 1 the DUT did not switch as a flop must (message names the arc);
2 bad input or tool failure (one line naming the file and cause). The CSV is written
to a temporary file and renamed, so a failed run leaves none.
"""
import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "func"))
import cellfunc  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import kitmodels  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "machine"))
import hang_guard  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
import spec  # noqa: E402
from ngspice_threads import one_thread  # noqa: E402

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
# Kit pin-name convention: pin -> (role, active level / edge)
NAME_ROLES = {"CLK": ("clock", 1), "CLK_N": ("clock", 0), "D": ("data", 1),
              "RESET_B": ("clear", 0), "RESET": ("clear", 1),
              "SET_B": ("preset", 0), "SET": ("preset", 1),
              "Q": ("out", 1), "Q_N": ("out", 0)}
# Bench timing (ns). One step per clock cycle; the active clock edge (50 %) at CLK_AT,
# data changes well before it, async asserts after the inactive edge and releases at
# the start of the next step (recovery time STEP - ASYNC_AT + CLK_AT - REL_AT).
STEP, D_AT, CLK_AT, CLK_OFF, ASYNC_AT, REL_AT = 5.0, 0.3, 1.5, 3.0, 3.3, 0.3
FIELDS = ["cell", "corner", "source", "vbp", "vbp_v", "arc", "from", "to", "edge",
          "slew_ns", "load_ff", "delay_ps", "out_slew_ps"]


class BenchError(Exception):
    pass


class DutError(Exception):
    pass


def parse_corner(name):
    """(section, temperature, VDD): the spec's corner of that name, else read from the name."""
    try:
        k = next((c for c in spec.load().corners if c.name == name), None)
    except spec.SpecError as e:
        raise BenchError(str(e))
    if k:
        return k.section, k.temp, k.vdd
    m = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d)v(\d+)", name)
    if not m:
        raise BenchError(f"corner {name!r}: not in spec/corners.txt nor of the form SECTION_TEMPC_VvVV")
    temp = -int(m.group(3)) if m.group(2) else int(m.group(3))
    return m.group(1), float(temp), float(f"{m.group(4)}.{m.group(5)}")


def subckt_pins(path, cell):
    try:
        return cellfunc.read_subckt_pins(path, cell)
    except cellfunc.FuncError as e:
        raise BenchError(str(e))


def roles_from_func(cell_dir, pins):
    try:
        c = cellfunc.load_cell(cell_dir)
    except cellfunc.FuncError as e:
        raise BenchError(str(e))
    where = os.path.join(cell_dir, c.name + ".func")
    ff = c.ff
    if ff is None:
        raise BenchError(f"{where}: no ff line, not a flop")
    if ff.next_state[0] != "id":
        raise BenchError(f"{where}: next_state {ff.next_text!r} is not a single pin "
                         "(only plain D flops are benched)")
    r = {ff.clock[0]: ("clock", ff.clock[1]), ff.next_state[1]: ("data", 1)}
    for role, pin, act in ff.asyncs:
        r[pin] = (role, act)
    for out, text, ast in c.outputs:
        if ast == ("id", ff.state):
            r[out] = ("out", 1)
        elif ast == ("id", ff.state_n):
            r[out] = ("out", 0)
        else:
            raise BenchError(f"{where}: output {out} = {text} is not the state or its complement")
    extra = [p for p in pins if p not in r and p not in SUPPLY and p != "VBP"]
    if extra or set(r) - set(pins):
        raise BenchError(f"{where}: pins of the .func ({' '.join(sorted(r))}) do not match "
                         f"the DUT subckt ({' '.join(pins)})")
    return r


def roles_from_names(pins, where):
    r = {}
    for p in pins:
        if p in SUPPLY or p == "VBP":
            continue
        if p not in NAME_ROLES:
            raise BenchError(f"{where}: pin {p} has no known flop role "
                             f"(known: {' '.join(NAME_ROLES)}); give --func")
        r[p] = NAME_ROLES[p]
    return r


def check_roles(r, where):
    kinds = [v[0] for v in r.values()]
    for k in ("clock", "data", "out"):
        if k not in kinds:
            raise BenchError(f"{where}: no {k} pin")
    for k in ("clock", "data", "clear", "preset"):
        if kinds.count(k) > 1:
            raise BenchError(f"{where}: more than one {k} pin")


def pin_of(r, kind):
    for p, (k, a) in r.items():
        if k == kind:
            return p, a
    return None, None


class Wave:
    """Logic level of one input over time -> PWL with 20-80 % time `slew` (ns)."""

    def __init__(self, level0):
        self.ev = [(0.0, level0)]

    def set(self, t, level):
        if level != self.ev[-1][1]:
            self.ev.append((t, level))

    def points(self, vdd, slew):
        """[(time in ns, volts)]: each change a linear ramp centred on its time."""
        full = slew / 0.6  # 0-100 % ramp
        pts = [(0.0, self.ev[0][1] * vdd)]
        for t, lv in self.ev[1:]:
            pts.append((t - full / 2, (1 - lv) * vdd))
            pts.append((t + full / 2, lv * vdd))
        return pts

    def pwl(self, vdd, slew):
        return " ".join(f"{t:.6g}n {v:.6g}" for t, v in self.points(vdd, slew))


def schedule(r):
    """Input waves and the arcs to measure [(name, trigger pin, time, time the outputs
    must have settled by, edge of trigger, {output: expected output edge})]."""
    clk, ca = pin_of(r, "clock")
    d, _ = pin_of(r, "data")
    outs = [(p, a) for p, (k, a) in r.items() if k == "out"]
    w = {clk: Wave(1 - ca), d: Wave(0)}
    asyncs = [(k, *pin_of(r, k)) for k in ("clear", "preset") if pin_of(r, k)[0]]
    for _, p, a in asyncs:
        w[p] = Wave(1 - a)
    arcs = []
    steps = [(0, None), (1, None), (0, None)]   # (D, async asserted after the edge)
    for k, p, a in asyncs:
        steps.append((1 if k == "clear" else 0, (k, p, a)))
    steps.append((0, None))
    state, clk_seen = None, set()
    for i, (dv, asy) in enumerate(steps):
        t0 = i * STEP
        for _, p, a in asyncs:      # release any control asserted in the previous step
            w[p].set(t0 + REL_AT, 1 - a)
        w[d].set(t0 + D_AT, dv)
        w[clk].set(t0 + CLK_AT, ca)
        w[clk].set(t0 + CLK_OFF, 1 - ca)
        if state is not None and dv != state and dv not in clk_seen:
            clk_seen.add(dv)  # later captures only restore the state: measured once
            edge_q = "rise" if dv else "fall"
            arcs.append(("clk2q", clk, t0 + CLK_AT, t0 + ASYNC_AT - 0.1, "rise" if ca else "fall",
                         {o: edge_q if oa else ("fall" if dv else "rise") for o, oa in outs}))
        state = dv
        if asy:
            k, p, a = asy
            w[p].set(t0 + ASYNC_AT, a)
            new = 0 if k == "clear" else 1
            if new == state:
                raise BenchError("internal: async step does not change the state")
            arcs.append((k + "2q", p, t0 + ASYNC_AT, t0 + STEP + CLK_AT - 0.3, "rise" if a else "fall",
                         {o: ("rise" if new else "fall") if oa else ("fall" if new else "rise")
                          for o, oa in outs}))
            state = new
    return w, arcs, len(steps) * STEP


def out_high(a, outs, vdd):
    """High level of each output: VDD, or the VOH spec/swings.txt states for the cell at this
    corner (reduced-swing outputs). Output slews are 20-80 % of it."""
    try:
        sw = cellfunc.read_swing(a.func, outs) if a.func else None
    except cellfunc.FuncError as e:
        raise BenchError(str(e))
    at = (sw or {}).get(a.corner, {})
    return {o: at[o][1] if o in at else vdd for o in outs}


def bias_lines(spec, vdd, where, supply=SUPPLY):
    """(netlist lines, include files, label) driving net vbp. supply: the net of each supply pin
    (the bias cell's, and the IREF source's from VPWR's)."""
    if spec.startswith("cell="):
        parts = spec[5:].split(":")
        if len(parts) not in (2, 3):
            raise BenchError(f"--vbp {spec}: expected cell=FILE:CELL[:PIN]")
        f, c = parts[0], parts[1]
        pin = parts[2] if len(parts) == 3 else "VBP"
        pins = subckt_pins(f, c)
        if pin not in pins:
            raise BenchError(f"{f}: bias cell {c} has no pin {pin}")
        nets, lines = [], []
        for p in pins:
            if p == pin:
                nets.append("vbp")
            elif p in supply:
                nets.append(supply[p])
            elif p == "IREF":  # the mirror's reference current, as its schematic states it
                try:
                    iref = cellfunc.mirror_iref(os.path.join(REPO, "cells"))
                except cellfunc.FuncError as e:
                    raise BenchError(str(e))
                lines.append(f"Iref {supply['VPWR']} iref {iref:g}")
                nets.append("iref")
            else:
                raise BenchError(f"{f}: bias cell {c} pin {p} is neither {pin}, IREF nor a supply")
        return lines + [f"Xbias {' '.join(nets)} {c}"], [f], f"cell {c}:{pin}"
    try:
        v = vdd * float(spec[5:]) if spec.startswith("frac=") else float(spec)
    except ValueError:
        raise BenchError(f"--vbp {spec}: expected VOLTS, frac=F or cell=FILE:CELL[:PIN]")
    return [f"Vvbp vbp 0 {v:.6g}"], [], f"{v:.3f} V"


def build_deck(a, pins, r, corner, loads):
    section, temp, vdd = corner
    w, arcs, tend = schedule(r)
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        raise BenchError(f"{lib}: model library not found (PDK_ROOT?)")
    # FET models only (fast) unless the netlist uses the kit's special devices.
    with open(a.netlist) as f:
        models = [f'.lib "{lib}" {section}'] if "special_" in f.read() else kitmodels.fet_models(section, lib)
    L = [f"* clk2q bench: {a.cell} {a.corner}", *models,
         f'.include "{os.path.abspath(a.netlist)}"', f".temp {temp:g}",
         f"Vdd vdd 0 {vdd:g}"]
    vbp_label = ""
    if "VBP" in pins:
        bl, inc, vbp_label = bias_lines(a.vbp, vdd, a.netlist)
        L += [f'.include "{os.path.abspath(f)}"' for f in inc] + bl
    for p, wave in w.items():
        L.append(f"V{p} in_{p} 0 PWL({wave.pwl(vdd, a.slew)})")
    outs = [p for p, (k, _) in r.items() if k == "out"]
    for li, cl in enumerate(loads):
        nets = []
        for p in pins:
            if p in SUPPLY:
                nets.append(SUPPLY[p])
            elif p == "VBP":
                nets.append("vbp")
            elif r[p][0] == "out":
                nets.append(f"o{li}_{p}")
            else:
                nets.append(f"in_{p}")
        L.append(f"Xdut{li} {' '.join(nets)} {a.cell}")
        L += [f"Cl{li}_{o} o{li}_{o} 0 {cl:g}f" for o in outs]
    high = out_high(a, outs, vdd)
    meas, plan = [], []
    for ai, (name, trig, t, tcheck, tedge, exp) in enumerate(arcs):
        tnode = f"in_{trig}"
        tw = t - 0.5   # window opens before the trigger's ramp
        for li in range(len(loads)):
            for o, oe in exp.items():
                node = f"o{li}_{o}"
                tag = f"m{ai}_{li}_{o}".lower()
                lo, hi = (0.2, 0.8) if oe == "rise" else (0.8, 0.2)
                lo, hi = lo * high[o] / vdd, hi * high[o] / vdd
                meas += [
                    f"meas tran d_{tag} TRIG v({tnode}) VAL={vdd/2:g} {tedge.upper()}=1 TD={tw:g}n "
                    f"TARG v({node}) VAL={vdd/2:g} {oe.upper()}=1 TD={tw:g}n",
                    f"meas tran s_{tag} TRIG v({node}) VAL={lo*vdd:g} {oe.upper()}=1 TD={tw:g}n "
                    f"TARG v({node}) VAL={hi*vdd:g} {oe.upper()}=1 TD={tw:g}n",
                    f"meas tran v_{tag} FIND v({node}) AT={tcheck:g}n"]
                plan.append((tag, name, trig, o, oe, loads[li]))
    if "VBP" in pins:
        meas.append(f"meas tran vbp_end FIND v(vbp) AT={tend - 0.1:g}n")
    # Step ceiling 5 ps at the 5 ns cycle, scaled with --step (a slow cell's edges are slower).
    L += [".control", "set ngbehavior=hsa", f"tran 1p {tend:g}n 0 {STEP:g}p"] + meas + [
        "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", plan, vbp_label, vdd, arcs


def run(a):
    corner = parse_corner(a.corner)
    if not os.path.isfile(a.netlist):
        raise BenchError(f"{a.netlist}: netlist not found")
    pins = subckt_pins(a.netlist, a.cell)
    r = roles_from_func(a.func, pins) if a.func else roles_from_names(pins, a.netlist)
    check_roles(r, a.netlist)
    try:
        loads = [float(x) for x in a.loads.split(",")]
    except ValueError:
        raise BenchError(f"--loads {a.loads}: expected fF values like 5,15")
    deck, plan, vbp_label, vdd, arcs = build_deck(a, pins, r, corner, loads)
    high = out_high(a, sorted({row[3] for row in plan}), vdd)
    os.makedirs(a.work, exist_ok=True)
    with open(os.path.join(a.work, "bench.spice"), "w") as f:
        f.write(deck)
    log = os.path.join(a.work, "ngspice.log")
    one_thread(a.work)
    try:
        with open(log, "w") as lf:
            # One thread per ngspice: make runs several benches side by side.
            p = hang_guard.run(["ngspice", "-b", "bench.spice"], f"ngspice for {a.cell} {a.corner} in {a.work}", cwd=a.work,
                               stdout=lf, stderr=subprocess.STDOUT,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as e:
        raise BenchError(f"ngspice: cannot run ({e})")
    vals = {}
    for ln in open(log, errors="replace"):
        m = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", ln)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
        # A measurement that finds no edge is a DUT problem, judged below per arc.
        if re.search(r"\berror\b", ln, re.I) and "measure" not in ln.lower():
            raise BenchError(f"{a.netlist}: ngspice error for {a.cell} {a.corner}: "
                             f"{ln.strip()} (see {log})")
    if p.returncode != 0:
        raise BenchError(f"{a.netlist}: ngspice exited {p.returncode} for {a.cell} "
                         f"{a.corner} (see {log})")
    rows = []
    vbp_v = f"{vals['vbp_end']:.4f}" if "vbp_end" in vals else ""
    for tag, name, trig, o, oe, cl in plan:
        d, s, v = vals.get(f"d_{tag}"), vals.get(f"s_{tag}"), vals.get(f"v_{tag}")
        settled = v is not None and (v > 0.9 * high[o] if oe == "rise" else v < 0.1 * vdd)
        if d is None or s is None or not settled or d <= 0:
            raise DutError(f"{a.netlist}: {a.cell} {a.corner}: {o} did not {oe} after "
                           f"{trig} ({name}, load {cl:g} fF; see {log})")
        rows.append({"cell": a.cell, "corner": a.corner, "source": a.source,
                     "vbp": vbp_label, "vbp_v": vbp_v, "arc": name, "from": trig, "to": o,
                     "edge": oe, "slew_ns": f"{a.slew:g}", "load_ff": f"{cl:g}",
                     "delay_ps": f"{d * 1e12:.2f}", "out_slew_ps": f"{s * 1e12:.2f}"})
    out_dir = os.path.dirname(os.path.abspath(a.out))
    os.makedirs(out_dir, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out_dir, prefix=".clk2q.")
    with os.fdopen(fd, "w", newline="") as f:
        wr = csv.DictWriter(f, FIELDS)
        wr.writeheader()
        wr.writerows(rows)
    os.replace(tmp, a.out)
    return rows


def main():
    global STEP, D_AT, CLK_AT, CLK_OFF, ASYNC_AT, REL_AT
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--source", choices=("extracted", "schematic", "kit"),
                    help="label; default: extracted for *.pex.spice, else schematic")
    ap.add_argument("--func", help="cell folder with <cell>.func (pin roles); default: pin names")
    ap.add_argument("--vbp", default="frac=0.5")
    ap.add_argument("--slew", type=float, default=0.1, help="input 20-80 %% time, ns")
    ap.add_argument("--loads", default="5,15", help="fF, comma separated")
    ap.add_argument("--work", help="scratch folder (default: next to --out)")
    ap.add_argument("--step", type=float, default=STEP,
                    help="clock cycle, ns; every bench time scales with it (IB-limited CS-CMOS cells)")
    a = ap.parse_args()
    if a.step <= 0:
        print(f"clk2q: error: --step {a.step}: must be positive", file=sys.stderr)
        return 2
    k = a.step / STEP
    STEP, D_AT, CLK_AT, CLK_OFF, ASYNC_AT, REL_AT = (k * t for t in (STEP, D_AT, CLK_AT, CLK_OFF, ASYNC_AT, REL_AT))
    if a.source is None:
        a.source = "extracted" if a.netlist.endswith(".pex.spice") else "schematic"
    if a.work is None:
        a.work = os.path.join(os.path.dirname(os.path.abspath(a.out)), "work", a.cell)
    t0 = time.time()
    print(f"clk2q: {a.cell} ({a.source}) {a.corner} ...", flush=True)
    try:
        rows = run(a)
    except BenchError as e:
        print(f"clk2q: error: {e}", file=sys.stderr)
        return 2
    except DutError as e:
        print(f"clk2q: FAIL: {e}", file=sys.stderr)
        return 1
    for rw in rows:
        print(f"  {rw['arc']:9s} {rw['from']:>7s}->{rw['to']:<4s} {rw['edge']:4s} "
              f"{rw['load_ff']:>3s} fF  {rw['delay_ps']:>8s} ps  (out slew {rw['out_slew_ps']} ps)")
    print(f"clk2q: {a.cell} {a.corner} done in {time.time() - t0:.1f} s -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(hang_guard.exit_on_fault(main))
