#!/usr/bin/env python3
"""Functional agreement: the Magic-extracted netlist with parasitic C
(build/ext/<cell>.pex.spice), simulated in ngspice, must give the outputs the behavioural
Verilog model gives (Icarus), for the same input vectors, at the corners spec/corners.txt
marks `func`.

Per logic cell (a cell with a .func file):
  * Cells with inputs: a seeded random vector file (every input combination in shuffled
    order when there are at most 32, then random vectors up to 32 or 64 in all) is stored in
    build/func/<cell>/vectors.txt. Icarus runs the Verilog model on it twice (without and
    with USE_POWER_PINS, supplies tied 1/0; both must agree) to give the expected outputs.
    ngspice drives the same vectors as PWL sources (period 2 ns; for a cell biased from VBP
    or of reduced swing (rows in spec/swings.txt) 10 ns, or 20 ns for a flop; 100 ps edges),
    each output loaded with 5 fF, and samples the outputs 10 ps before the end of each period.
    Logic levels: v >= 0.8*VDD is 1, v <= 0.2*VDD is 0, anything between is X (a failure).
  * Sequential cells (an `ff` line in the .func): 48 seeded random steps (func_seq.py), redrawn
    until the model's outputs show capture of 0 and of 1, assertion of each asynchronous
    control, its release (a later capture changes the output), and with clear and preset
    both active and leaving that state by either one first. Data and controls change at
    the start of a step, the clock at mid-step; outputs are sampled 10 ps before mid-step
    and before the end of the step (period 2 ns).
  * Cells without inputs (tie cells): Icarus gives the constant; ngspice .op with a load
    current of 0 and of 10 uA on each output (drawn out of a 1 output, pushed into a 0
    output). Limits: a 1 output >= 0.95*VDD, a 0 output <= 0.05*VDD, at both loads.
Corners (--corners, by model section): VDD and temperature from spec/corners.txt; models
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <section>. VPWR=VPB=VDD,
VGND=VNB=0, VBP = 0.5*VDD (a level distinct from both rails, so a VBP short would show).
A cell biased from VBP (a device terminal on VBP: the low-noise families) gets VBP from an
extracted biasmirror_1 fed its IREF instead, as in a row; its outputs are judged against the
swing stated in spec/swings.txt (its rows `CELL CORNER PIN VOL_MAX VOH_MIN`, volts): 1 if
v >= VOH_MIN, 0 if v <= VOL_MAX, X between.

--schematics checks the hand schematics (cells/<c>/<c>.spice, the subckt itself is the DUT);
with --pending-only, only those of cells whose layout is pending (the others' extractions, tied
to their schematics by LVS, are what func_spice checks).
instead of the extracted netlists, for every logic cell. Without it, a cell whose layout is
still pending (no cells/<c>/<c>.mag, hence no extraction) is reported SKIP.

Exit: 0 all agree, 1 some disagreement (lines start with MISMATCH), 2 bad input or tool
failure (one line naming the file and cause).
"""
import argparse
import concurrent.futures as cf
import os
import random
import re
import subprocess
import sys
import time
import zlib

REPO = os.environ.get("REPO", os.getcwd())
BUILD = os.environ.get("BUILD", os.path.join(REPO, "build"))
sys.path.insert(0, os.path.join(REPO, "flow", "func"))
from cellfunc import FuncError, load_cell, read_subckt_pins, read_swing  # noqa: E402
from cellfunc import uses_vbp as cellfunc_uses_vbp, mirror_iref  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from func_seq import CoverageError, covering_steps  # noqa: E402

sys.path.insert(0, os.path.join(os.environ.get("REPO", os.getcwd()), "flow", "char"))
import kitmodels  # noqa: E402
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
import spec  # noqa: E402
sys.path.insert(0, os.path.join(os.environ.get("REPO", os.getcwd()), "flow", "machine"))
import hang_guard  # noqa: E402
from ngspice_threads import one_thread  # noqa: E402
sys.path.insert(0, os.path.join(os.environ.get("REPO", os.getcwd()), "flow", "spec"))
import spec  # noqa: E402

# The corners of spec/corners.txt marked `func`, keyed by model section (--corners tt,ss).
try:
    FUNC_CORNERS = spec.load().corners_for("func")
except spec.SpecError as e:
    print(f"func_spice: {e}")
    sys.exit(2)
CORNERS = {c.section: (c.vdd, c.temp) for c in FUNC_CORNERS}
HI_FRAC, LO_FRAC = 0.8, 0.2          # transient logic thresholds
TIE_HI_FRAC, TIE_LO_FRAC = 0.95, 0.05  # tie-cell DC limits
TIE_LOAD = 10e-6                     # A
VBP_FRAC = 0.5
MIRROR = "sky130_sh_sc_12t__biasmirror_1"   # the row bias cell (extracted netlist in --ext)
CORNER_NAMES = {c.section: c.name for c in FUNC_CORNERS}
PERIOD, EDGE, SAMPLE_BEFORE = 2e-9, 100e-12, 10e-12
# A biased cell's rising edge is IB-limited (~C * Vx / IB: a few ns at 10 uA): longer steps.
# A biased flop's clock-to-Q passes several such edges (3-6 ns at ss): 20 ns steps, so the
# output is settled half a step after the clock edge.
BIASED_PERIOD, BIASED_FLOP_PERIOD = 10e-9, 20e-9
# Step ceiling: 20 ps resolves the 100 ps input edges of a static cell; a biased cell's
# edges are ns long, and its longer steps would cost 5x the time points at 20 ps.
MAX_STEP, BIASED_MAX_STEP = 20e-12, 100e-12


def slow_edges(cell):
    """A low-noise cell (biased from VBP, or reduced-swing like CBL): its rising edges are
    limited by one gate's bias current, so it gets the longer steps."""
    return uses_vbp(cell) or bool(spec.load().swing(cell.name))


def period_of(cell):
    if not slow_edges(cell):
        return PERIOD
    return BIASED_FLOP_PERIOD if cell.ff else BIASED_PERIOD
CLOAD = "5f"


class CheckError(Exception):
    pass


def run(cmd, cwd, log):
    with open(os.path.join(cwd, log), "w") as f:
        try:
            r = hang_guard.run(cmd, f"{cmd[0]} in {cwd}", cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CheckError(f"{cmd[0]}: not found on PATH")
    return r.returncode


def make_vectors(cell, seed):
    n = len(cell.inputs)
    if n == 0:
        return [""]
    rng = random.Random(zlib.crc32(cell.name.encode()) ^ seed)
    total = 32 if n <= 4 else 64
    vecs = []
    if 2 ** n <= 32:
        allv = list(range(2 ** n))
        rng.shuffle(allv)
        vecs += allv
    while len(vecs) < total:
        vecs.append(rng.randrange(2 ** n))
    return [format(v, f"0{n}b") for v in vecs]


def schedule(cell, vecs):
    """Input waveforms and sample points shared by Icarus and ngspice.
    Returns ({pin: [(t, level)...]} with the level at t=0 first, [(t, label)...])."""
    ins = cell.inputs
    clk = cell.ff.clock[0] if cell.ff else None
    wave = {p: [] for p in ins}
    samples = []
    PERIOD = period_of(cell)
    for k, v in enumerate(vecs):
        t0 = k * PERIOD
        for i, p in enumerate(ins):
            if p == clk:
                if k == 0:
                    wave[p].append((0.0, 1 - cell.ff.clock[1]))
                wave[p].append((t0 + PERIOD / 2, int(v[i])))
            else:
                wave[p].append((t0, int(v[i])))
        if clk:
            samples.append((t0 + PERIOD / 2 - SAMPLE_BEFORE, f"step {k} before clock"))
            samples.append((t0 + PERIOD - SAMPLE_BEFORE, f"step {k} end"))
        else:
            samples.append((t0 + PERIOD - SAMPLE_BEFORE, f"vector {k}"))
    return wave, samples


def verilog_expected(cell, verilog, vecs, wdir):
    """Outputs at each sample point from Icarus, as strings of 0/1/x in cell.outputs order."""
    ins, outs = cell.inputs, [o[0] for o in cell.outputs]
    conns = [f".{p}({p})" for p in ins + outs]
    pconns = [f".{p}(1'b{1 if p in ('VPWR', 'VPB', 'VBP') else 0})" for p in cell.power]
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    tb.append(f"  {cell.name} dut({', '.join(conns)}")
    if pconns:
        tb.append("`ifdef USE_POWER_PINS")
        tb.append("    , " + ", ".join(pconns))
        tb.append("`endif")
    tb.append("  );")
    if ins:
        wave, samples = schedule(cell, vecs)
        ev = [(int(round(t * 1e12)), 0, f"{p} = 1'b{v};") for p in ins for t, v in wave[p]]
        ev += [(int(round(t * 1e12)), 1, f'$display("OUT %b", {{{", ".join(outs)}}});')
               for t, _ in samples]
    else:
        samples = [(0, "constant")]
        ev = [(10000, 1, f'$display("OUT %b", {{{", ".join(outs)}}});')]
    # Time 0 events run after a 1 ps start so that the model's always blocks are waiting.
    tb.append("  initial begin")
    now = -1
    for t_ps, _, stmt in sorted(ev, key=lambda e: (e[0], e[1])):
        if t_ps + 1 != now:
            tb.append(f"    #{(t_ps + 1 - max(now, 0)) / 1000:.3f};")
            now = t_ps + 1
        tb.append(f"    {stmt}")
    tb += ["    #1 $finish;", "  end", "endmodule", ""]
    with open(os.path.join(wdir, "tb.v"), "w") as f:
        f.write("\n".join(tb))
    results = []
    for tag, defs in (("nopwr", []), ("pwr", ["-DUSE_POWER_PINS"])):
        rc = run(["iverilog", "-g2012", *defs, "-o", f"tb_{tag}.vvp", "tb.v",
                  os.path.abspath(verilog)], wdir, f"iverilog_{tag}.log")
        if rc:
            raise CheckError(f"{verilog}: iverilog failed for {cell.name} "
                             f"(see {wdir}/iverilog_{tag}.log)")
        rc = run(["vvp", "-n", f"tb_{tag}.vvp"], wdir, f"vvp_{tag}.log")
        lines = [ln.split()[1] for ln in open(os.path.join(wdir, f"vvp_{tag}.log"))
                 if ln.startswith("OUT ")]
        if rc or len(lines) != len(samples):
            raise CheckError(f"{verilog}: vvp failed for {cell.name} (see {wdir}/vvp_{tag}.log)")
        results.append(lines)
    if results[0] != results[1]:
        raise CheckError(f"{verilog}: {cell.name} model differs with and without USE_POWER_PINS")
    for (_, label), o in zip(samples, results[0]):
        # A sequential model may be X where the circuit state is not determined yet;
        # such samples are not compared. A combinational model must never give X.
        if not re.fullmatch(r"[01]+" if not cell.ff else r"[01xX]+", o):
            raise CheckError(f"{verilog}: {cell.name} model gives {o} at {label}")
    return [o.lower() for o in results[0]]


def uses_vbp(cell):
    return cellfunc_uses_vbp(os.path.join(REPO, "cells", cell.name))


def stated_swing(cell, corner):
    """{pin: (VOL_MAX, VOH_MIN)} at this corner, or None for a full-swing cell."""
    sw = read_swing(os.path.join(REPO, "cells", cell.name), [o[0] for o in cell.outputs])
    if sw is None:
        return None
    at = sw.get(CORNER_NAMES[corner], {})
    missing = [o[0] for o in cell.outputs if o[0] not in at]
    if missing:
        raise CheckError(f"spec/swings.txt: no swing for {cell.name} {' '.join(missing)} at {CORNER_NAMES[corner]}")
    return at


def bench_head(cell, netlist, corner, ext_pins, mnet):
    vdd, temp = CORNERS[corner]
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "combined", "sky130.lib.spice")
    levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0, "VBP": VBP_FRAC * vdd}
    b = [f"* func check: {cell.name} at {corner} ({vdd} V, {temp} C)",
         *kitmodels.fet_models(corner, lib), f'.include "{os.path.abspath(netlist)}"', f".temp {temp}"]
    if uses_vbp(cell):
        # VBP from the row's bias cell (extracted, or its schematic in --schematics mode: a
        # schematic's single wide M5 and the layout's fingers differ in narrow-width effects,
        # so the two are not mixed), fed its reference current.
        if not os.path.isfile(mnet):
            raise CheckError(f"{mnet}: missing (run make views)")
        del levels["VBP"]
        # Its wells on the rails (as the row's taps tie them): the DUT may have no VPB/VNB pins.
        conn = {"IREF": "iref", "VBP": "VBP", "VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
        b += [f'.include "{os.path.abspath(mnet)}"', f"I_REF VPWR iref {mirror_iref(os.path.join(REPO, 'cells')):g}",
              "XBIAS " + " ".join(conn[p] for p in read_subckt_pins(mnet, MIRROR)) + f" {MIRROR}"]
    for p in ext_pins:
        if p in levels:
            b.append(f"V_{p} {p} 0 DC {levels[p]}")
    b.append(f"XDUT {' '.join(ext_pins)} {cell.name}")
    return b, vdd


def spice_tran(cell, netlist, corner, ext_pins, vecs, wdir, mnet):
    b, vdd = bench_head(cell, netlist, corner, ext_pins, mnet)
    wave, samples = schedule(cell, vecs)
    tend = period_of(cell) * len(vecs)
    for p in cell.inputs:
        pts = [(0.0, wave[p][0][1] * vdd)]
        for (t, lv), (_, prev) in zip(wave[p][1:], wave[p]):
            if t == 0.0:
                pts = [(0.0, lv * vdd)]
            elif lv != prev:
                pts += [(t, prev * vdd), (t + EDGE, lv * vdd)]
        b.append(f"V_{p} {p} 0 PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")")
    outs = [o[0] for o in cell.outputs]
    for p in outs:
        b.append(f"C_{p} {p} 0 {CLOAD}")
    b += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"tran 5p {tend:.4g} 0 {(BIASED_MAX_STEP if slow_edges(cell) else MAX_STEP):.3g}",
          "wrdata tran.txt " + " ".join(f"v({p})" for p in outs),
          "quit", ".endc", ".end", ""]
    with open(os.path.join(wdir, "bench.spice"), "w") as f:
        f.write("\n".join(b))
    one_thread(wdir)
    rc = run(["ngspice", "-b", "bench.spice"], wdir, "ngspice.log")
    data = read_table(os.path.join(wdir, "tran.txt"), len(outs) + 1)
    if rc or not data:
        raise CheckError(f"{netlist}: ngspice failed for {cell.name} {corner} "
                         f"(see {wdir}/ngspice.log)")
    sw = stated_swing(cell, corner) or {p: (LO_FRAC * vdd, HI_FRAC * vdd) for p in outs}
    got, volts = [], []
    for t, _ in samples:
        vs = [interp(data, t, j + 1) for j in range(len(outs))]
        volts.append(vs)
        got.append("".join("1" if v >= sw[p][1] else "0" if v <= sw[p][0] else "X"
                           for p, v in zip(outs, vs)))
    return got, volts, samples


def spice_tie(cell, netlist, corner, ext_pins, expected, wdir, mnet):
    b, vdd = bench_head(cell, netlist, corner, ext_pins, mnet)
    outs = [o[0] for o in cell.outputs]
    for p, e in zip(outs, expected):
        # Current source n+ n-: flows out of n+ into n-. Draw from a 1, push into a 0.
        b.append(f"I_{p} {p} 0 DC 0" if e == "1" else f"I_{p} 0 {p} DC 0")
    ctl = [".control", "op"] + [f'echo "LOAD0 {p} $&v({p})"' for p in outs]
    ctl += [f"alter I_{p} dc={TIE_LOAD}" for p in outs] + ["op"]
    ctl += [f'echo "LOAD1 {p} $&v({p})"' for p in outs] + ["quit", ".endc", ".end", ""]
    with open(os.path.join(wdir, "bench.spice"), "w") as f:
        f.write("\n".join(b + ctl))
    one_thread(wdir)
    rc = run(["ngspice", "-b", "bench.spice"], wdir, "ngspice.log")
    vals = {}
    for ln in open(os.path.join(wdir, "ngspice.log"), errors="replace"):
        m = re.match(r"(LOAD[01]) (\S+) (\S+)", ln)
        if m:
            try:
                vals[(m.group(1), m.group(2))] = float(m.group(3))
            except ValueError:
                pass
    if rc or len(vals) != 2 * len(outs):
        raise CheckError(f"{netlist}: ngspice failed for {cell.name} {corner} "
                         f"(see {wdir}/ngspice.log)")
    bad = []
    for p, e in zip(outs, expected):
        for load, amps in (("LOAD0", 0.0), ("LOAD1", TIE_LOAD)):
            v = vals[(load, p)]
            ok = v >= TIE_HI_FRAC * vdd if e == "1" else v <= TIE_LO_FRAC * vdd
            lim = f">= {TIE_HI_FRAC * vdd:.3f}" if e == "1" else f"<= {TIE_LO_FRAC * vdd:.3f}"
            line = f"{p}={v:.4f} V (load {amps * 1e6:.0f} uA, expected {e}: {lim})"
            if not ok:
                bad.append(line)
            print(f"    {cell.name} {corner}: {line}", flush=True)
    return bad


def read_table(path, ncols):
    try:
        lines = open(path).read().splitlines()
    except OSError:
        return None
    rows = []
    for ln in lines[1:]:
        f = ln.split()
        if len(f) == ncols:
            rows.append([float(x) for x in f])
    return rows


def interp(rows, t, col):
    lo, hi = 0, len(rows) - 1
    if t <= rows[0][0]:
        return rows[0][col]
    if t >= rows[-1][0]:
        return rows[-1][col]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if rows[mid][0] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = rows[lo][0], rows[hi][0]
    a = 0.0 if t1 == t0 else (t - t0) / (t1 - t0)
    return rows[lo][col] + a * (rows[hi][col] - rows[lo][col])


def check_corner(cell, netlist, corner, vecs, expected, ext_pins, outdir, mnet):
    wdir = os.path.join(outdir, cell.name, corner)
    os.makedirs(wdir, exist_ok=True)
    if not cell.inputs:
        return spice_tie(cell, netlist, corner, ext_pins, expected[0], wdir, mnet)
    got, volts, samples = spice_tran(cell, netlist, corner, ext_pins, vecs, wdir, mnet)
    outs = [o[0] for o in cell.outputs]
    per = len(samples) // len(vecs)
    bad = []
    for n, ((_, label), e, g, vs) in enumerate(zip(samples, expected, got, volts)):
        if any(a != "x" and a != b for a, b in zip(e, g)):
            detail = ", ".join(f"{p}={x:.3f} V" for p, x in zip(outs, vs))
            bad.append(f"{label} {'/'.join(cell.inputs)}={vecs[n // per]}: "
                       f"Verilog {e}, SPICE {g} ({detail})")
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--lib", default="sky130_sh_sc_12t")
    ap.add_argument("--verilog", help="default lib/<lib>.v")
    ap.add_argument("--ext", default=os.path.join(BUILD, "ext"), help="folder of <cell>.pex.spice")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="use PATH instead of the extracted netlist of CELL")
    ap.add_argument("--schematics", action="store_true",
                    help="check the hand schematics cells/<c>/<c>.spice instead of extractions")
    ap.add_argument("--pending-only", action="store_true",
                    help="with --schematics: only the cells whose layout is pending (no .mag)")
    ap.add_argument("--cells", help="comma list (short names like inv_1 allowed)")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--out", default=os.path.join(BUILD, "func"))
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args()
    verilog = a.verilog or os.path.join(REPO, "lib", a.lib + ".v")
    overrides = {}
    for s in a.netlist:
        c, _, p = s.partition("=")
        overrides[c if "__" in c else f"{a.lib}__{c}"] = p
    corners = a.corners.split(",")
    t0 = time.time()
    try:
        for c in corners:
            if c not in CORNERS:
                raise CheckError(f"unknown corner {c} (known: {' '.join(CORNERS)})")
        if not os.path.isfile(verilog):
            raise CheckError(f"{verilog}: missing (run make verilog)")
        cdir = os.path.join(REPO, "cells")
        names = sorted(d for d in os.listdir(cdir) if d.startswith(a.lib + "__"))
        if a.cells:
            want = [c if "__" in c else f"{a.lib}__{c}" for c in a.cells.split(",")]
            for w in want:
                if w not in names:
                    raise CheckError(f"{cdir}/{w}: no such cell")
            names = want
        cells = [c for c in (load_cell(os.path.join(cdir, n)) for n in names) if c.is_logic]
        if not cells:
            raise CheckError(f"{cdir}: no logic cell with a .func file")
        jobs, skipped = [], 0
        for i, cell in enumerate(cells, 1):
            cdir_c = os.path.join(cdir, cell.name)
            # Whether the layout exists is the spec's word, never inferred from a missing file.
            laid_out = spec.load().cell(cell.name).has("mag")
            if a.schematics and a.pending_only and laid_out:
                print(f"[{i}/{len(cells)}] {cell.name}: not run here (has a layout: its extraction, tied to "
                      "this schematic by LVS, is checked by func_spice)", flush=True)
                skipped += 1
                continue
            if a.schematics:
                default = os.path.join(cdir_c, cell.name + ".spice")
            else:
                default = os.path.join(a.ext, cell.name + ".pex.spice")
            netlist = overrides.get(cell.name, default)
            if not laid_out and cell.name not in overrides and not a.schematics:
                print(f"[{i}/{len(cells)}] {cell.name}: not run (spec/cells.txt: layout pending, so no "
                      "extracted netlist; in the unmet list)", flush=True)
                skipped += 1
                continue
            if not os.path.isfile(netlist):
                raise CheckError(f"{netlist}: missing, but spec/cells.txt says the layout of "
                                 f"{cell.name} is built (run make views)")
            ext_pins = read_subckt_pins(netlist, cell.name)
            if sorted(ext_pins) != sorted(cell.pins):
                raise CheckError(f"{netlist}: pins {' '.join(sorted(ext_pins))} differ from "
                                 f"schematic pins {' '.join(sorted(cell.pins))}")
            wdir = os.path.join(a.out, cell.name)
            os.makedirs(wdir, exist_ok=True)
            vfile = os.path.join(wdir, "vectors.txt")

            def expect(vecs, cell=cell, wdir=wdir, vfile=vfile):
                with open(vfile, "w") as f:
                    f.write("\n".join(vecs) + "\n")
                return verilog_expected(cell, verilog, vecs, wdir)

            if cell.is_sequential:
                try:
                    vecs, expected, covered = covering_steps(cell, a.seed, expect)
                except CoverageError as e:
                    raise CheckError(f"{verilog}: {e}")
                what = f"{len(vecs)} step(s) covering {'; '.join(covered)}"
            else:
                vecs = make_vectors(cell, a.seed)
                expected = expect(vecs)
                what = f"{len(vecs)} vector(s)"
            print(f"[{i}/{len(cells)}] {cell.name}: {what}; Verilog model done "
                  f"({time.time() - t0:.1f} s)", flush=True)
            for corner in corners:
                jobs.append((cell, netlist, corner, vecs, expected, ext_pins))
        if not jobs:
            raise CheckError(f"{cdir}: no cell to check ({skipped} not run: layout pending in the spec)")
        failures = 0
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
            mnet = (os.path.join(cdir, MIRROR, MIRROR + ".spice") if a.schematics
                    else os.path.join(a.ext, MIRROR + ".pex.spice"))
            futs = {pool.submit(check_corner, *j, a.out, mnet): j for j in jobs}
            for n, fut in enumerate(cf.as_completed(futs), 1):
                cell, netlist, corner = futs[fut][:3]
                bad = fut.result()
                status = "PASS" if not bad else f"FAIL ({len(bad)})"
                print(f"[{n}/{len(jobs)}] {cell.name} {corner}: {status} "
                      f"({time.time() - t0:.1f} s)", flush=True)
                for b in bad:
                    print(f"MISMATCH {cell.name} {corner} {netlist}: {b}", flush=True)
                failures += bool(bad)
    except (CheckError, FuncError, spec.SpecError) as e:
        print(f"func_spice: {e}", flush=True)
        return 2
    print(f"func_spice: {len(jobs) - failures}/{len(jobs)} cell-corner runs agree"
          + (f", {skipped} cell(s) not run (layout pending in the spec)" if skipped else "")
          + f" ({time.time() - t0:.1f} s)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(hang_guard.exit_on_fault(main))
