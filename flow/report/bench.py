#!/usr/bin/env python3
"""The comparison report's bench: every flop of the report at one corner, one ngspice session.

  bench.py --corner C --out RESULT.json --work DIR --mirror MIRROR.pex.spice
           --flop CELL=NETLIST [--flop ...] [--kit CELL=NETLIST ...] [--steps N]

Each flop is its own circuit in the session (loaded once with an ideal supply and once behind a
package), run after run with its sources altered. What it measures, per flop (doc/report.md,
"How it was measured", says the same in prose):

* Supply: one ideal source VDD of the corner on VPWR (and VPB); VGND (VNB) at 0. Its current is
  the flop's supply current. A flop with a gate on VBP (CS, CSL) is biased as in a row: an
  extracted biasmirror_1 on the same source, its IREF pin fed the stated reference current by an
  ideal source from VDD, so the mirror's and the reference's current count. Otherwise VBP, where
  the cell has the pin, is tied to 0.
* Inputs: ideal linear edges, 20-80 % in SLEW; loads LOAD on each output.
* Delays: input at 50 % of VDD to the output at half its high level (the output's least high
  level over the held states of the same run; ~VDD for full-swing flops).
* Held states: every input held HOLD; the static current is the mean supply current over the
  last fifth of the hold. The output levels are read there too; a reduced-swing output
  outside its stated levels (spec/swings.txt) fails the run.
* Setup and hold for both D edges (Liberty naming: the D edge near the clock edge), by BISECT
  rounds of bisection over a window of +-WINDOW times the flop's slowest clock-to-Q. Pass: at the
  tested edge Q makes the transition the capture should give, reaches half its high level at most
  PUSHOUT times the clock-to-Q of that Q edge (D settled), and holds it to the end of the run.
  A result at either end of the window is not bracketed: the run fails.
* Toggling (Q toggles every clock; CLK rises at 1/4 of each period and falls at 3/4, D changes at
  9/10): after SETTLE cycles (behind the package, RING_DOWNS of its ring-down times), over MEASURE
  cycles: the average
  supply current, its peak-to-peak (max - min) and the energy per cycle (average x VDD x period),
  at MAIN_RATE (the report's main figures); at the typical corner the dfbbp_1 flops also at the
  clock rates RATES_* and, the biased ones, at the reference currents IREF_SWEEP.
* Package (typical corner): the external source -> PKG_R -> L -> on-chip VDD; on-chip ground -> L -> PKG_R -> 0;
  DECAP between the on-chip rails; inputs and loads on the on-chip ground. Toggling at MAIN_RATE:
  the on-chip VDD's and ground's peak-to-peak; the dfbbp_1 flops behind every L and DECAP, the
  others behind PKG_ONE.
Transient step ceiling STEP_MAX (static and kit flops STEP_MAX_FAST: their spikes are narrower).

Exit: 0 measured; 1 a flop did not work as a flop must or missed its stated swing (the line
names it); 2 bad input or ngspice failure (one line naming the file and cause). The JSON is
written to a temporary file and renamed: a failed run leaves none.
"""
import argparse
import json
import math
import os
import sys
import tempfile
import time

HERE = os.path.dirname(os.path.abspath(__file__))
for sub in ("bench", "func", "char", "machine", "spec"):
    sys.path.insert(0, os.path.join(HERE, "..", sub))
import cellfunc  # noqa: E402
import clk2q  # noqa: E402  (corners, pin roles and input waves: the flop benches' common reading)
import hang_guard  # noqa: E402
import kitmodels  # noqa: E402
import spec  # noqa: E402
from session import Session, SessionError  # noqa: E402

REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
SLEW = 0.1e-9          # s, 20-80 % of every input edge
LOAD = 5e-15           # F on each output
PERIOD_FULL = 5e-9     # s: the delay and held-state run's cycle, full-swing flops
PERIOD_LOW = 20e-9     # s: the same for reduced-swing flops (IB-limited rising edges)
HOLD = 5e-6            # s: each held state (high-impedance nodes settle through leakage)
HOLD_STEP = 50e-9      # s: step ceiling of the held-state run (nothing switches for long), with
                       # Gear integration: the trapezoidal rule's step-to-step ringing in a quiet
                       # circuit's branch currents is larger than a static flop's leakage
BISECT = 10            # bisection rounds per setup/hold search
WINDOW = 1.5           # search window half-width, in slowest clock-to-Q
PUSHOUT = 1.1          # pass: clock-to-Q at most this times the settled-D one
MAIN_RATE = 50e6       # Hz: the report's toggling figures and the package runs
RATES_FULL = (50e6, 200e6, 800e6)
RATES_LOW = (20e6, 50e6)
IREF_RATE = 20e6       # Hz: the reference-current sweep (a smaller IB is slower)
SWEEP_FUNCTION = "dfbbp_1"  # the flops swept (rate, IREF): the four topologies' and the kit's
IREF_SWEEP = (2.5e-6, 5e-6, 20e-6)  # A, besides the stated IREF (biased flops)
SETTLE, MEASURE = 1, 2      # toggling cycles
RING_DOWNS = 3         # behind the package, settling cycles cover this many ring-down times of
                       # the wires (2 x 2L / 2 PKG_R: 40 ns at 10 nH), so the window is near the
                       # periodic steady state
PKG_R = 0.5            # ohm, each bond wire
PKG_L = (10e-9,)       # H: 10 nH, where the 2005 comparison found CSL noisier than CMOS (1 nH, with
                       # the rails' 1 pF, needs steps of 3 ps: more than the CI budget leaves)
# F between the on-chip rails: without decoupling only the rails' own capacitance (of the order of
# a small block's wells, wiring and idle gates; zero would leave the bond wires resonating with
# the flop's few fF, tens of GHz), with decoupling a decap of 10 pF.
DECAP = (1e-12, 10e-12)
STEP_MAX = 50e-12
STEP_MAX_FAST = 20e-12
STEP_PER_TAU = 20      # bisection trials: step ceiling clock-to-Q / 20 (delays come from the
                       # truncation-error control, not the ceiling)
STEP_PER_LC = 100      # package runs: at most 1/100 of the rails' LC period (the wires ring with
                       # the rails' capacitance at Q ~ 100; at 1/20 the trapezoidal rule's p-p was
                       # 35 % high, at 1/90 within 2 % of a 1/300 run)
PKG_ALL = "dfbbp_1"    # the flops run behind every package variant; the others behind PKG_ONE
PKG_ONE = (10e-9, 1e-12)  # 10 nH without decoupling, where the 2005 comparison found CSL noisier


class BenchError(Exception):
    pass


class FlopError(Exception):
    pass


def fmt(x):
    return f"{x:.6g}"


class Flop:
    """One flop of the report: its netlist, pin roles and the figures measured so far."""

    def __init__(self, cell, netlist, kit, swing_rows):
        self.cell, self.netlist, self.kit = cell, netlist, kit
        self.short = cell if kit else cell.split("__", 1)[1]
        if not os.path.isfile(netlist):
            raise BenchError(f"{netlist}: netlist not found")
        try:
            self.pins = cellfunc.read_subckt_pins(netlist, cell)
        except cellfunc.FuncError as e:
            raise BenchError(str(e))
        cell_dir = os.path.join(REPO, "cells", cell)
        try:
            self.roles = (clk2q.roles_from_names(self.pins, netlist) if kit
                          else clk2q.roles_from_func(cell_dir, self.pins))
            clk2q.check_roles(self.roles, netlist)
            self.biased = (not kit) and cellfunc.uses_vbp(cell_dir)
        except (clk2q.BenchError, cellfunc.FuncError) as e:
            raise BenchError(str(e))
        self.style = "kit" if kit else next((s for s in ("cs", "csl", "cbl")
                                             if self.short.startswith(s + "_")), "static")
        self.swing = {w.pin: (w.vol_max, w.voh_min) for w in swing_rows}
        self.reduced = bool(swing_rows) or self.style in ("cs", "csl", "cbl")
        self.period = PERIOD_LOW if self.reduced else PERIOD_FULL
        self.step_max = STEP_MAX if self.reduced else STEP_MAX_FAST
        self.clk, _ = clk2q.pin_of(self.roles, "clock")
        self.d, _ = clk2q.pin_of(self.roles, "data")
        self.clear, _ = clk2q.pin_of(self.roles, "clear")
        self.preset, _ = clk2q.pin_of(self.roles, "preset")
        for p, (k, a) in self.roles.items():
            if (k == "clock" and a != 1) or (k in ("clear", "preset") and a != 0):
                raise BenchError(f"{netlist}: {cell} pin {p}: only a rising clock and active-low "
                                 "SET_B/RESET_B are benched")
        self.outs = {p: a for p, (k, a) in self.roles.items() if k == "out"}  # pin -> 1 (Q) / 0 (Q_N)
        self.q = next(p for p, a in self.outs.items() if a == 1)
        self.inputs = [p for p, (k, _) in self.roles.items() if k != "out"]
        self.fig = {"cell": cell, "short": self.short, "style": self.style, "biased": self.biased,
                    "outputs": sorted(self.outs, key=lambda p: -self.outs[p])}


# ---------------------------------------------------------------- decks

def models(section, netlists):
    lib = kitmodels.spice_lib()
    try:
        text = "".join(open(n).read() for n in netlists)
        # The kit's cells also use special_nfet_01v8, outside the FET models.
        return kitmodels.fet_models(section, lib, special="special_nfet_01v8" in text)
    except (OSError, ValueError) as e:
        raise BenchError(str(e))


def deck(f, corner, mirror, package):
    """The flop's circuit. Ideal: source vsup straight on the rails (vdd, 0). Package: vsup
    behind R + L on each rail (on-chip vddc, gndc), decap cdec between them."""
    section, temp, vdd = corner
    vd, gd = ("vddc", "gndc") if package else ("vdd", "0")
    nets = {"VPWR": vd, "VPB": vd, "VGND": gd, "VNB": gd, "VBP": "vbp"}
    L = [f"* report bench: {f.cell} {'behind a package' if package else 'ideal supply'}",
         *models(section, [f.netlist] + ([mirror] if f.biased else [])),
         f'.include "{os.path.abspath(f.netlist)}"', f".temp {temp:g}"]
    if package:
        L += [f"Vsup ext 0 {vdd:g}", f"Rp ext pw {PKG_R:g}", f"Lp pw vddc {PKG_L[0]:g}",
              f"Lg gndc gw {PKG_L[0]:g}", f"Rg gw 0 {PKG_R:g}", f"Cdec vddc gndc {DECAP[0]:g}"]
    else:
        L += [f"Vsup vdd 0 {vdd:g}"]
    if f.biased:  # the mirror fed its stated IREF (Iref, Xbias), as the clk2q bench biases a flop
        try:
            lines, _, _ = clk2q.bias_lines(f"cell={os.path.abspath(mirror)}:{cellfunc.MIRROR}", vdd, f.netlist,
                                           supply={p: n for p, n in nets.items() if p != "VBP"})
        except clk2q.BenchError as e:
            raise BenchError(str(e))
        L += [f'.include "{os.path.abspath(mirror)}"'] + lines
    elif "VBP" in f.pins:
        L.append(f"Vvbp vbp {gd} 0")
    for p in f.inputs:
        L.append(f"V{p.lower()} in_{p} {gd} PWL(0 0 1 0)")
    conn = []
    for p in f.pins:
        if p in nets:
            conn.append(nets[p])
        elif p in f.outs:
            conn.append(f"o_{p}")
        else:
            conn.append(f"in_{p}")
    L.append(f"Xdut {' '.join(conn)} {f.cell}")
    L += [f"Cl_{o.lower()} o_{o} {gd} {LOAD:g}" for o in f.outs]
    return "\n".join(L + [".end"]) + "\n"


class Waves:
    """Every input of a flop over one run: logic levels at times, as PWL with SLEW edges."""

    def __init__(self, f, levels):
        self.f = f
        self.w = {p: clk2q.Wave(levels[p]) for p in f.inputs}

    def set(self, t, **lv):
        for role, v in lv.items():
            p = getattr(self.f, role)
            if p:
                self.w[p].set(t * 1e9, v)

    def alters(self, vdd):
        out = []
        for p, wave in self.w.items():
            vals = " ".join(f"{fmt(t * 1e-9)} {fmt(v)}" for t, v in wave.points(vdd, SLEW * 1e9))
            out.append(f"alter @v{p.lower()}[pwl] = [ {vals} ]")
        return out


def idle(f):
    lv = {f.clk: 0, f.d: 0}
    for p in (f.clear, f.preset):
        if p:
            lv[p] = 1
    return lv


# ---------------------------------------------------------------- runs

class Bench:
    def __init__(self, sess, f, corner, mirror, iref, work):
        self.s, self.f, self.corner = sess, f, corner
        self.vdd = corner[2]
        self.mirror, self.iref, self.work = mirror, iref, work

    def load(self, package):
        name = f"{self.f.short}_{'pkg' if package else 'ideal'}.cir"
        with open(os.path.join(self.work, name), "w") as fh:
            fh.write(deck(self.f, self.corner, self.mirror, package))
        self.s.run(f"source {name}", f"loading {name}")

    def tran(self, waves, tend, meas, what, extra=(), step=None):
        step = step or self.f.step_max
        # destroy: ngspice keeps every run's vectors; the session makes hundreds of runs.
        cmds = ["destroy all"] + list(extra) + waves.alters(self.vdd) + [
            f"tran {fmt(step)} {fmt(tend)} 0 {fmt(step)}"] + meas
        vals, _ = self.s.run("\n".join(cmds), f"{self.f.short}: {what}")
        return vals

    def need(self, vals, key, what):
        if key not in vals:
            raise FlopError(f"{self.f.netlist}: {self.f.short} at {self.corner_name}: {what}")
        return vals[key]

    # -- held states and output levels
    def held_run(self):
        """Every held state in turn: capture q, then each (CLK, D) without a rising clock edge;
        then the asynchronous states with CLK and D low. Static current and output levels."""
        f, vdd, T = self.f, self.vdd, self.f.period
        w = Waves(f, idle(f))
        held, t = [], 0.0
        for q in (0, 1):
            w.set(t + 0.05 * T, d=q)
            w.set(t + 0.3 * T, clk=1)
            t += 0.3 * T
            for clk, dv in ((1, q), (1, 1 - q), (0, 1 - q), (0, q)):
                w.set(t, clk=clk, d=dv)
                held.append((f"Q={q} CLK={clk} D={dv}", t + HOLD, {o: q if a else 1 - q for o, a in f.outs.items()}))
                t += HOLD
        w.set(t, clk=0, d=0)
        asyncs = [(f"{p}=0", {r: 0}, v) for r, p, v in (("clear", f.clear, 0), ("preset", f.preset, 1)) if p]
        if f.clear and f.preset:  # both: the outputs the function states for it, not judged here
            asyncs.append((f"{f.preset}={f.clear}=0", {"clear": 0, "preset": 0}, None))
        for label, lv, v in asyncs:
            w.set(t + 0.02 * T, clear=1, preset=1)
            w.set(t + 0.05 * T, **lv)
            held.append((label, t + HOLD, None if v is None else {o: v if a else 1 - v for o, a in f.outs.items()}))
            t += HOLD
        m = []
        for k, (_, te, _) in enumerate(held):
            te -= 0.5e-9    # before the next state's first edge begins
            m.append(f"meas tran h{k} avg i(vsup) from={fmt(te - HOLD / 5)} to={fmt(te)}")
            m += [f"meas tran l{k}_{o.lower()} find v(o_{o}) at={fmt(te)}" for o in f.outs]
        vals = self.tran(w, t + 0.02 * T, m, "held states", step=HOLD_STEP, extra=["option method=gear"])
        self.s.run("option method=trap", "back to the trapezoidal rule")
        states, levels = [], {o: {"high": None, "low": None} for o in f.outs}
        for k, (label, _, expect) in enumerate(held):
            cur = -self.need(vals, f"h{k}", f"no supply current in held state {label}")
            states.append({"state": label, "current_a": cur})
            for o in f.outs:
                v = self.need(vals, f"l{k}_{o.lower()}", f"no level of {o} in held state {label}")
                if expect is None:
                    continue
                high = levels[o]["high"]
                if expect[o]:
                    if v < 0.3 * vdd:
                        raise FlopError(f"{f.netlist}: {f.short} at {self.corner_name}: {o} = {v:.3f} V "
                                        f"in held state {label}, expected high")
                    levels[o]["high"] = v if high is None else min(high, v)
                else:
                    if v > 0.25 * vdd:
                        raise FlopError(f"{f.netlist}: {f.short} at {self.corner_name}: {o} = {v:.3f} V "
                                        f"in held state {label}, expected low")
                    levels[o]["low"] = v if levels[o]["low"] is None else max(levels[o]["low"], v)
        f.fig["held"] = states
        f.fig["levels"] = levels
        self.vhalf = {o: levels[o]["high"] / 2 for o in f.outs}
        for o, (vol_max, voh_min) in f.swing.items():
            lv = levels[o]
            if lv["high"] < voh_min or lv["low"] > vol_max:
                raise FlopError(f"{f.netlist}: {f.short} at {self.corner_name}: {o} swings "
                                f"{lv['low']:.3f} .. {lv['high']:.3f} V, the stated levels are at most "
                                f"{vol_max:g} low and at least {voh_min:g} high (spec/swings.txt)")

    # -- delays
    def delay_run(self):
        """CLK to the outputs on both edges, then RESET_B and SET_B each from the state they
        change. Inputs at 50 % of VDD, outputs at half their held high level."""
        f, T, vdd = self.f, self.f.period, self.vdd
        w = Waves(f, idle(f))
        arcs, state, t = [], 0, 0.0

        def clock(t0, dv):
            w.set(t0 + 0.05 * T, d=dv)
            w.set(t0 + 0.3 * T, clk=1)
            w.set(t0 + 0.8 * T, clk=0)
        clock(t, 0)                                     # capture 0
        t += T
        for dv in (1, 0):
            clock(t, dv)
            arcs.append(("CLK", f.clk, "rise", t + 0.3 * T, dv))
            state, t = dv, t + T
        for role, pin, new in (("clear", f.clear, 0), ("preset", f.preset, 1)):
            if not pin:
                continue
            if state == new:                            # load the other value first
                clock(t, 1 - new)
                t += T
            w.set(t + 0.1 * T, **{role: 0})
            w.set(t + 0.9 * T, **{role: 1})
            arcs.append((pin, pin, "fall", t + 0.1 * T, new))
            state, t = new, t + T
        m, plan = [], []
        for k, (name, pin, edge, t0, new) in enumerate(arcs):
            for o, a in f.outs.items():
                oe = "rise" if (new if a else 1 - new) else "fall"
                tag = f"a{k}_{o.lower()}"
                m.append(f"meas tran {tag} trig v(in_{pin}) val={fmt(vdd / 2)} {edge}=1 td={fmt(t0 - 0.2 * T)} "
                         f"targ v(o_{o}) val={fmt(self.vhalf[o])} {oe}=1 td={fmt(t0 - 0.2 * T)}")
                plan.append((tag, f"{name}->{o} {oe}", name, o, oe, t0))
        vals = self.tran(w, t, m, "delays")
        delays = {}
        for tag, label, name, o, oe, t0 in plan:
            d = vals.get(tag)
            if d is None or d <= 0 or d > 0.6 * T:
                raise FlopError(f"{f.netlist}: {f.short} at {self.corner_name}: {o} did not {oe} within "
                                f"{0.6 * T * 1e9:g} ns of {name} at {t0 * 1e9:g} ns ({label})")
            delays[label] = d
        f.fig["delays"] = delays
        self.clk2q = {oe: delays[f"CLK->{f.q} {oe}"] for oe in ("rise", "fall")}
        self.tau = max(v for k, v in delays.items() if k.startswith("CLK->"))

    # -- setup and hold
    def constraint_run(self, kind, dedge, x):
        """One trial: kind setup/hold, D edge rise/fall near the clock edge, offset x (s; setup:
        D edge x before the clock edge, hold: x after it). True when it passes."""
        f, tau = self.f, self.tau
        prior = (0 if dedge == "rise" else 1) if kind == "setup" else (1 if dedge == "rise" else 0)
        cap = 1 - prior                                 # the value the tested edge must capture
        u, gap, W = max(tau, 1e-9), 3 * SLEW, WINDOW * tau  # gap: edges apart by more than a ramp
        c1 = gap                                        # captures the prior value
        fall = c1 + 1.5 * u
        c2 = fall + 2 * gap + W                         # the tested edge
        w = Waves(f, dict(idle(f), **{f.d: prior}))
        w.set(c1, clk=1)
        w.set(fall, clk=0)
        w.set(c2, clk=1)
        if kind == "setup":
            w.set(c2 - x, d=cap)
        else:
            w.set(fall + gap, d=cap)
            w.set(c2 + x, d=prior)
        tend = c2 + max(W, (PUSHOUT + 0.5) * tau) + gap
        qe = "rise" if cap else "fall"
        m = [f"meas tran t0 when v(o_{f.q})={fmt(self.vhalf[f.q])} {qe}=1 td={fmt(c2 - 0.1 * tau)}",
             f"meas tran vend find v(o_{f.q}) at={fmt(tend)}"]
        vals = self.tran(w, tend + gap, m, f"{kind} {dedge} at {x * 1e12:.1f} ps",
                         step=max(self.f.step_max, tau / STEP_PER_TAU))
        vend = self.need(vals, "vend", f"no Q level at the end of a {kind} trial")
        ok_end = vend > self.vhalf[f.q] if cap else vend < self.vhalf[f.q]
        t0 = vals.get("t0")
        return ok_end and t0 is not None and t0 - c2 <= PUSHOUT * self.clk2q[qe]

    def constraints(self):
        out = {}
        W = WINDOW * self.tau
        for kind in ("setup", "hold"):
            for dedge in ("rise", "fall"):
                lo, hi = -W, W          # lo fails, hi passes (a larger offset is easier)
                for _ in range(BISECT):
                    mid = (lo + hi) / 2
                    if self.constraint_run(kind, dedge, mid):
                        hi = mid
                    else:
                        lo = mid
                step = 2 * W / 2 ** BISECT
                if hi >= W - step or lo <= -W + step:
                    raise FlopError(f"{self.f.netlist}: {self.f.short} at {self.corner_name}: {kind} for D "
                                    f"{dedge} not bracketed in +-{W * 1e12:.0f} ps (ends at "
                                    f"{lo * 1e12:.0f} .. {hi * 1e12:.0f} ps)")
                out[f"{kind} D {dedge}"] = hi
        self.f.fig["constraints"] = out
        self.f.fig["constraint_resolution_s"] = 2 * W / 2 ** BISECT

    # -- toggling and package
    def toggle_waves(self, P, ncyc):
        f = self.f
        w = Waves(f, idle(f))
        for k in range(ncyc):
            w.set(k * P + 0.25 * P, clk=1)
            w.set(k * P + 0.75 * P, clk=0)
            w.set(k * P + 0.9 * P, d=(k + 1) % 2)
        return w

    def toggle(self, rate, extra=(), package=None, step=None, wave=None):
        """Toggling at `rate`; package: None (ideal supply) or the wires' L (H); wave: a file that
        gets the supply current's waveform (the report's plot)."""
        f, P = self.f, 1.0 / rate
        settle = SETTLE if package is None else max(SETTLE, math.ceil(RING_DOWNS * 2 * 2 * package / (2 * PKG_R) / P))
        ncyc = settle + MEASURE + 1
        w = self.toggle_waves(P, ncyc)
        t0, t1 = (settle + 0.2) * P, (settle + MEASURE + 0.2) * P
        m = [f"meas tran ia avg i(vsup) from={fmt(t0)} to={fmt(t1)}",
             f"meas tran imx max i(vsup) from={fmt(t0)} to={fmt(t1)}",
             f"meas tran imn min i(vsup) from={fmt(t0)} to={fmt(t1)}",
             f"meas tran nqa when v(o_{f.q})={fmt(self.vhalf[f.q])} cross={MEASURE} td={fmt(t0)}",
             f"meas tran nqb when v(o_{f.q})={fmt(self.vhalf[f.q])} cross={MEASURE + 1} td={fmt(t0)}"]
        if package is not None:
            m += [f"meas tran vdx max v(vddc) from={fmt(t0)} to={fmt(t1)}",
                  f"meas tran vdn min v(vddc) from={fmt(t0)} to={fmt(t1)}",
                  f"meas tran vgx max v(gndc) from={fmt(t0)} to={fmt(t1)}",
                  f"meas tran vgn min v(gndc) from={fmt(t0)} to={fmt(t1)}"]
        what = f"toggling at {rate / 1e6:g} MHz" + ("" if package is None else " behind the package")
        if wave:
            m.append(f"wrdata {wave} i(vsup)")
        vals = self.tran(w, t1 + 0.05 * P, m, what, extra, step=step)
        # Q crosses its half level once per cycle: MEASURE crossings inside the window, the next
        # one beyond it (the run ends before it).
        if "ia" not in vals or vals.get("nqa", t1 + 1) > t1 or vals.get("nqb", t1 + 1) <= t1:
            return None
        r = {"rate_hz": rate, "average_a": -vals["ia"], "pp_a": vals["imx"] - vals["imn"],
             "energy_j": -vals["ia"] * self.vdd * P}
        if wave:
            r.update(wave=os.path.abspath(os.path.join(self.work, wave)), window_s=[t0, t1])
        if package is not None:
            r["vdd_pp_v"] = self.need(vals, "vdx", "no on-chip VDD") - self.need(vals, "vdn", "no on-chip VDD")
            r["gnd_pp_v"] = self.need(vals, "vgx", "no on-chip ground") - self.need(vals, "vgn", "no on-chip ground")
        return r

    def sweeps(self):
        f = self.f
        sweep = self.typical and f.short.endswith(SWEEP_FUNCTION)
        rates = (RATES_LOW if f.reduced else RATES_FULL) if sweep else (MAIN_RATE,)
        out = []
        for r in rates:
            wave = f"{f.short}_supply.txt" if sweep and r == MAIN_RATE else None
            t = self.toggle(r, wave=wave)
            out.append(dict(t or {"rate_hz": r, "fails": True}, iref_a=self.iref if f.biased else None))
            if r == MAIN_RATE:
                if t is None:
                    raise FlopError(f"{f.netlist}: {f.short} at {self.corner_name}: Q does not toggle "
                                    f"every cycle at {MAIN_RATE / 1e6:g} MHz")
                f.fig["toggle"] = t
        if f.biased and sweep:
            for i in IREF_SWEEP:
                t = self.toggle(IREF_RATE, extra=[f"alter iref = {fmt(i)}"])
                out.append(dict(t or {"rate_hz": IREF_RATE, "fails": True}, iref_a=i))
            self.s.run(f"alter iref = {fmt(self.iref)}", "restoring IREF")
        f.fig["sweep"] = out

    def package(self):
        f = self.f
        out = []
        variants = [(L, C) for L in PKG_L for C in DECAP] if f.short.endswith(PKG_ALL) else [PKG_ONE]
        for L, C in variants:
            extra = [f"alter lp = {fmt(L)}", f"alter lg = {fmt(L)}", f"alter cdec = {fmt(C)}"]
            lc = 2 * math.pi * math.sqrt(2 * L * C)  # both wires in series with the rails' C
            t = self.toggle(MAIN_RATE, extra=extra, package=L, step=min(f.step_max, lc / STEP_PER_LC))
            if t is None:
                raise FlopError(f"{f.netlist}: {f.short} at {self.corner_name}: Q does not toggle every "
                                f"cycle at {MAIN_RATE / 1e6:g} MHz behind {L * 1e9:g} nH, {C * 1e12:g} pF")
            out.append(dict(t, l_h=L, decap_f=C))
        f.fig["package"] = out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--mirror", required=True, help="the extracted bias cell")
    ap.add_argument("--flop", action="append", default=[], help="CELL=NETLIST, one of ours")
    ap.add_argument("--kit", action="append", default=[], help="CELL=NETLIST, a kit flop")
    ap.add_argument("--steps", type=int, default=5,
                    help="run only the first N steps per flop (held states, delays, setup and hold, "
                         "toggling, package): a quick look at levels and delays; the report needs all")
    a = ap.parse_args()
    t_start = time.time()
    try:
        try:
            sp = spec.load()
            c = sp.corner(a.corner)
        except spec.SpecError as e:
            raise BenchError(str(e))
        corner = (c.section, c.temp, c.vdd)
        # The sweeps (clock rate, reference current) and the package runs: at the typical corner.
        typical = c.role == "typical"
        try:
            iref = cellfunc.mirror_iref(os.path.join(REPO, "cells"))
        except cellfunc.FuncError as e:
            raise BenchError(str(e))
        if not os.path.isfile(a.mirror):
            raise BenchError(f"{a.mirror}: bias cell netlist not found")
        flops = []
        for arg, kit in [(x, False) for x in a.flop] + [(x, True) for x in a.kit]:
            if "=" not in arg:
                raise BenchError(f"--{'kit' if kit else 'flop'} {arg}: expected CELL=NETLIST")
            cell, net = arg.split("=", 1)
            rows = [] if kit else [w for w in sp.swing(cell) if w.corner == a.corner]
            flops.append(Flop(cell, net, kit, rows))
        if not flops:
            raise BenchError("no flop given (--flop / --kit)")
        os.makedirs(a.work, exist_ok=True)
        sess = Session(a.work, f"report/{a.corner}")
        result = {"corner": a.corner, "section": c.section, "temp_c": c.temp, "vdd_v": c.vdd,
                  "iref_a": iref, "flops": []}
        try:
            for n, f in enumerate(flops, 1):
                b = Bench(sess, f, corner, a.mirror, iref, a.work)
                b.corner_name, b.typical = a.corner, typical
                steps = [("held states", lambda: (b.load(False), b.held_run())), ("delays", b.delay_run),
                         ("setup and hold", b.constraints), ("toggling", b.sweeps)]
                if typical:
                    steps.append(("package", lambda: (b.load(True), b.package())))
                for step, fn in steps[:a.steps]:
                    print(f"report {a.corner}: flop {n} of {len(flops)} {f.short}: {step} "
                          f"(elapsed {time.time() - t_start:.0f} s)", flush=True)
                    fn()
                sess.run("remcirc\n" * (2 if typical and a.steps >= 5 else 1), f"{f.short}: freeing its circuits")
                result["flops"].append(f.fig)
        finally:
            sess.close()
    except (BenchError, SessionError) as e:
        print(f"report bench: error: {e}", file=sys.stderr)
        return 2
    except FlopError as e:
        print(f"report bench: FAIL: {e}", file=sys.stderr)
        return 1
    out_dir = os.path.dirname(os.path.abspath(a.out))
    os.makedirs(out_dir, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out_dir, prefix=".report.")
    with os.fdopen(fd, "w") as fh:
        json.dump(result, fh, indent=1, sort_keys=True)
    os.replace(tmp, a.out)
    print(f"report {a.corner}: {len(flops)} flops in {time.time() - t_start:.0f} s -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(hang_guard.exit_on_fault(main))
