#!/usr/bin/env python3
"""Independent check of the flop comparison report (doc/report.md): re-measure at the typical corner,
with a bench written apart from the one that generates the report, at least one figure of each
kind and compare each with the report's cell.

usage: report_indep.py REPORT.md [--work DIR]      (scratch under DIR, default $BUILD/report_indep)

Exit 0: every figure agrees; 1: the figures that disagree are named (one line per figure is
printed either way); 2: one line naming what the check could not use (a missing file, section,
table, column or row, a cell that does not parse, an ngspice failure or a measurement ngspice
could not make); 75: the hang guard stopped ngspice (a machine fault). Every cell is read
before the first simulation.

Bench (its own decks, from the report's definitions): extracted netlists $BUILD/ext/*.pex.spice
with their pins connected by name; the FET models of section tt (flow/char/kitmodels.py), 25 C,
one ideal 1.80 V source on VPWR (and VPB) whose current is the supply current; cs_/csl_ flops
share it with an extracted biasmirror_1 fed 10 uA into IREF from the same node, whose VBP drives
the flop's VBP; other flops have VBP at 0 V. Inputs: linear edges, 20-80 % in 0.1 ns; 5 fF on Q
and Q_N. Delays from the input's 0.9 V to Q crossing half of its high level (Q's mean while held
high). At most 2 ngspice processes at a time, one thread each; limits by count (bisection
rounds), none by seconds.

Figures re-measured, fixed choices made from measurements (max step of each run in brackets):
  csl_dfbbp_1 CLK->Q rise 2930.4 ps, fall 2000.5 ps [50 ps]: rise/fall = 1.46 (cs_dfbbp_1: 2546 /
      2000 ps = 1.27: under the 30 % difference wanted). Over max steps of 20 ps..1 ns the rise moved
      2848..2948 ps and the fall 1982..2001 ps.
  cs_dfbbp_1 setup D fall 1875 ps and hold D rise 1010 ps [100 ps, their CLK->Q reference
      2551 / 1997 ps at the same step], by bisection in one ngspice run each: 12 rounds over
      -2..6 ns (setup) and -4..6 ns (hold), resolution 2.0 / 2.4 ps, each trial a transient with
      the D source altered. Max step 20 / 50 / 100 / 200 ps gave setup D fall 1865 / 1865 / 1875
      / 1910 ps and hold D rise 990 / 998 / 1010 / 1015 ps.
  dfrtp_1 static least 0.0001863 uA ('Q=1 CLK=0 D=1') and greatest 0.0004887 uA ('Q=0 CLK=0
      D=1') [2 ns], ratio 2.62: each state held 40 ns, mean over the second half (400 ns holds,
      or a 0.2 ns max step, gave the same 4 digits). cs_, csl_ and cbl_dfbbp_1 differ by under
      3 % between their held states (no 2x there); dfbbp_1's SET_B=RESET_B=0 was still settling
      (1.82 nA after 40 ns, 0.68 nA after 400 ns). ngspice's gmin (1e-12 S; 1e-15 S gave 0.1611 / 0.4654 nA) moves
      these leakage figures by up to 14 %, hence their 15 % tolerance.
  cbl_dfbbp_1 toggling: average 80.42 uA, p-p 25.79 uA, energy/cycle 7238 fJ [50 ps] at a 20 MHz
      clock, D = not Q changing 12.5 ns before each rising edge, two settling cycles, then two
      cycles (one Q rise, one Q fall). p-p stayed within 24.7..25.8 uA over max steps 20 ps..1 ns,
      gear or trap integration and D changing at 1/4, 1/2 or 3/4 of the period (csl_dfbbp_1:
      42.0..49.4 uA over the same variants). The report toggles at 50 MHz (CLK rising at 1/4 of the
      period, D changing at 9/10): PERIOD and the D instant follow it; at 50 MHz this bench gives
      80.57 uA, 25.88 uA and 2901 fJ.
  dfbbp_1 package bounce, L = 10 nH with the report's 1 pF between the on-chip rails ("no
      decap"): first measured with no capacitor and the inputs on the external ground, 54.79 mV at
      20 MHz [50 ps]. The wires ring with the rails' capacitance (period ~0.9 ns, quality factor
      ~140, ring-down ~40 ns), so the step decides the figure: with 1 pF, the inputs on the on-chip
      ground and a 50 ps step this bench gave 21.35 mV (Gear), the report's own bench 20.7 (Gear)
      and 42.7 mV (trapezoidal), and that bench at 3 ps 31.6..31.8 mV with either. Hence a 3 ps
      step and six settling cycles (three ring-down times): 31.47 mV.
Tolerances: |report - re-measured| <= tol + half a unit of the report's last printed digit,
tol = 10 % of the re-measured value (15 % for the static currents; max(10 %, 30 ps) for setup
and hold); a cell printed so coarsely that its rounding alone exceeds tol disagrees. The static
state named in the report must be a held state whose re-measured current agrees with the
report's figure within the same tolerance. The allowance is at most 2 x tol (20 %; 30 % static),
and with the figures above:
  x2 or /2: every figure moves by 100 % or 50 % of itself (setup 1875 ps: 1875 / 938 ps against
      a tolerance of 188 ps; hold 1010 ps: 1010 / 505 ps against 101 ps): each fails;
  CLK->Q rise and fall swapped: the rise cell 2000.5 against 2930.4 ps (-32 %), the fall cell
      2930.4 against 2000.5 ps (+46 %): both fail;
  static least and greatest swapped: least 0.0004887 against 0.0001863 uA (+162 %), greatest
      0.0001863 against 0.0004887 uA (-62 %): both fail, and so do both state checks.
Cost of one run: 15-18 CPU-s (8-10 s wall), measured with /usr/bin/time over four runs.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import threading

import numpy as np

REPO = os.environ.get("REPO") or os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BUILD = os.environ.get("BUILD") or os.path.join(REPO, "build")
sys.path.insert(0, os.path.join(REPO, "flow", "char"))
import kitmodels  # noqa: E402
sys.path.insert(0, os.path.join(REPO, "flow", "machine"))
import hang_guard  # noqa: E402
from ngspice_threads import one_thread  # noqa: E402

LIB = "sky130_sh_sc_12t"
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
import spec  # noqa: E402

# The typical corner of spec/corners.txt (its name, model section, temperature, VDD).
try:
    _typ = spec.load().typical()
except spec.SpecError as _e:
    print(f"report_indep: error: {_e}", file=sys.stderr)
    sys.exit(2)
CORNER, SECTION, TEMP, VDD = _typ.name, _typ.section, _typ.temp, _typ.vdd
RAMP = 0.1e-9 / 0.6          # 0-100 % time of a linear edge whose 20-80 % time is 0.1 ns
LOAD = 5e-15                 # on Q and Q_N
IREF = 10e-6                 # into the mirror's IREF, from the flop's VDD node
PERIOD = 20e-9               # toggling clock, 50 MHz (the report's)
SETTLE = 6                   # clock cycles before the window (the package's wires ring down over ~40 ns)
MAX_NGSPICE = 2
NS, PS = 1e-9, 1e-12

# The figures re-measured (fixed choices, made from the measurements in the docstring).
DELAY_FLOP = "csl_dfbbp_1"     # CLK->Q rise and fall
SH_FLOP = "cs_dfbbp_1"         # setup D fall, hold D rise
STATIC_FLOP = "dfrtp_1"        # static least and greatest
TOGGLE_FLOP = "cbl_dfbbp_1"    # average, p-p, energy/cycle
BOUNCE_FLOP = "dfbbp_1"        # VDD p-p with L = 10 nH, no decap
BOUNCE_L, BOUNCE_C = 10e-9, 1e-12  # the report's package without decoupling: 1 pF between the rails

# Tolerances: relative, with an absolute floor for setup/hold (values can be near zero).
TOL_REL = 0.10
TOL_STATIC = 0.15
TOL_SH_ABS = 30 * PS
# Maximum time steps (smaller ones moved the figures by at most 2 %, see the docstring).
STEP_DELAY = 50 * PS
STEP_SH = 100 * PS           # setup/hold trials and their CLK->Q reference
STEP_TOGGLE = 50 * PS
STEP_BOUNCE = 3 * PS         # the wires ring with the rails' 1 pF at ~0.9 ns, Q ~ 140: 1/300 of it
STEP_STATIC = 2 * NS
# Bisection: fixed bracket and number of rounds (a count, not a time).
SETUP_BRACKET = (-2 * NS, 6 * NS)
HOLD_BRACKET = (-4 * NS, 6 * NS)
BISECT_ROUNDS = 12


class BadInput(Exception):
    """Input the check cannot use (exit 2): missing file/section/table/column/row, a cell that
    does not parse, an ngspice failure, a measurement that could not be made."""


# ----------------------------------------------------------------------------- the report

TABLES = {
    "delays": ("Delays (ps)", ["flop", "CLK->Q rise", "CLK->Q fall", "CLK->Q_N rise", "CLK->Q_N fall",
                               "SET_B->Q rise", "SET_B->Q_N fall", "RESET_B->Q fall", "RESET_B->Q_N rise"]),
    "sh": ("Setup and hold (ps)", ["flop", "setup D rise", "setup D fall", "hold D rise", "hold D fall"]),
    "supply": ("Supply current", ["flop", "static least uA", "least state", "static greatest uA", "greatest state",
                                  "average uA", "p-p uA", "energy/cycle fJ"]),
    "bounce": ("Package bounce (mV)", ["flop", "L nH", "decap pF", "VDD p-p mV", "VGND p-p mV"]),
}
NUM_RE = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def split_row(line):
    s = line.strip()
    if s.startswith("|"):
        s = s[1:]
    if s.endswith("|"):
        s = s[:-1]
    return [c.strip() for c in s.split("|")]


def read_report(path):
    """{table key: (header list, rows as lists of cells)} for the tables of section CORNER."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise BadInput(f"{path}: cannot read ({e.strerror})") from None
    start = next((i for i, ln in enumerate(lines) if ln.strip() == f"## {CORNER}"), None)
    if start is None:
        raise BadInput(f"{path}: no section '## {CORNER}'")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"##\s", lines[i])), len(lines))
    sec = lines[start + 1:end]
    out = {}
    for key, (title, cols) in TABLES.items():
        at = next((i for i, ln in enumerate(sec) if ln.strip() == f"### {title}"), None)
        if at is None:
            raise BadInput(f"{path}: no table '### {title}' in section '## {CORNER}'")
        stop = next((i for i in range(at + 1, len(sec)) if sec[i].startswith("#")), len(sec))
        body = [ln for ln in sec[at + 1:stop] if ln.strip().startswith("|")]
        if len(body) < 2 or not re.fullmatch(r"[\s|:-]+", body[1]):
            raise BadInput(f"{path}: '### {title}' ({CORNER}) has no pipe table")
        head = split_row(body[0])
        if not head or head[0] != "flop":
            raise BadInput(f"{path}: '### {title}' ({CORNER}): first column is not 'flop'")
        missing = [c for c in cols if c not in head]
        if missing:
            raise BadInput(f"{path}: '### {title}' ({CORNER}): no column " + ", ".join(f"'{c}'" for c in missing))
        rows = []
        for ln in body[2:]:
            r = split_row(ln)
            if len(r) != len(head):
                raise BadInput(f"{path}: '### {title}' ({CORNER}): row '{ln.strip()}' has {len(r)} cells, header {len(head)}")
            rows.append(r)
        out[key] = (head, rows)
    return out


def number(path, title, flop, col, text):
    """A cell as a float; BadInput naming the cell when it is '-' or not a plain number."""
    if not NUM_RE.fullmatch(text):
        what = "has no figure ('-')" if text == "-" else f"does not parse ('{text}')"
        raise BadInput(f"{path}: '### {title}' ({CORNER}) row {flop} column '{col}' {what}")
    return float(text)


def digits_halfunit(text):
    """Half a unit of the last digit the report printed (its rounding)."""
    m = re.fullmatch(r"[-+]?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?", text)
    dec = len(m.group(2) or "")
    exp = int(m.group(3) or 0)
    return 0.5 * 10.0 ** (exp - dec)


class Report:
    def __init__(self, path):
        self.path = path
        self.tables = read_report(path)

    def row(self, key, flop, match=None):
        title = TABLES[key][0]
        head, rows = self.tables[key]
        hits = [r for r in rows if r[0] == flop and (match is None or match(head, r))]
        if not hits:
            extra = " with the package variant L = 10 nH, no decap" if match else ""
            raise BadInput(f"{self.path}: '### {title}' ({CORNER}): no row {flop}{extra}")
        if len(hits) > 1:
            raise BadInput(f"{self.path}: '### {title}' ({CORNER}): {len(hits)} rows for {flop}")
        return head, hits[0]

    def cell(self, key, flop, col, match=None):
        """(value, printed text) of a numeric cell."""
        head, r = self.row(key, flop, match)
        text = r[head.index(col)]
        return number(self.path, TABLES[key][0], flop, col, text), text

    def text(self, key, flop, col):
        head, r = self.row(key, flop)
        return r[head.index(col)]

    def bounce_match(self, head, r):
        def val(col, zero_words=()):
            t = r[head.index(col)]
            if t.lower() in zero_words:
                return 0.0
            return number(self.path, TABLES["bounce"][0], r[0], col, t)
        return (math.isclose(val("L nH"), BOUNCE_L / NS, rel_tol=1e-6)
                and val("decap pF", ("none", "no")) == BOUNCE_C / 1e-12)


# ----------------------------------------------------------------------------- the bench

def pex_path(flop):
    return os.path.abspath(os.path.join(BUILD, "ext", f"{LIB}__{flop}.pex.spice"))


def subckt_pins(path, name):
    try:
        text = open(path).read().replace("\n+", " ")
    except OSError as e:
        raise BadInput(f"{path}: cannot read ({e.strerror})") from None
    m = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise BadInput(f"{path}: no .subckt {name}")
    return [t for t in m.group(1).split() if "=" not in t]


def flop_pins(flop):
    return subckt_pins(pex_path(flop), f"{LIB}__{flop}")


def has_mirror(flop):
    return flop.startswith(("cs_", "csl_"))


class Stim:
    """A digital input: its level at t=0 and its edges (time of the 50 % point, new level)."""

    def __init__(self, level):
        self.level, self.edges = level, []

    def at(self, t, level):
        self.edges.append((t, level))
        return self

    def points(self):
        pts, lv = [(0.0, self.level * VDD)], self.level
        for t, new in sorted(self.edges):
            if new == lv:
                continue
            if t - RAMP / 2 <= pts[-1][0]:
                raise ValueError(f"edges closer than the ramp at {t:g} s")
            pts += [(t - RAMP / 2, lv * VDD), (t + RAMP / 2, new * VDD)]
            lv = new
        return pts

    def pwl(self):
        return "PWL(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in self.points()) + ")"


def deck(flop, stims, tstop, maxstep, package=None):
    """ngspice deck: FLOP (short name), pins connected by name, inputs STIMS (pin -> Stim),
    one ideal VDD source; for cs_/csl_ flops an extracted biasmirror_1 on the same VDD node with
    10 uA into IREF, its VBP on the flop's VBP; otherwise VBP at 0 V. package = (L, C): the
    source reaches the on-chip VDD through 0.5 ohm + L, the on-chip ground reaches 0 through
    L + 0.5 ohm, C (if not 0) between them. Writes time, v(q), v(q_n), i(vdd) [, v(vdd), v(vss)]
    to @DATA@."""
    cell = f"{LIB}__{flop}"
    path = pex_path(flop)
    pins = subckt_pins(path, cell)
    lines = [f"* report_indep: {flop} at {CORNER}"] + kitmodels.fet_models(SECTION)
    lines += [f".temp {TEMP:g}", f'.include "{path}"']
    if package is None:
        g = "0"
        lines.append(f"Vdd vdd 0 {VDD:g}")
    else:
        g = "vss"  # (a node named gnd would be ngspice's 0)
        ind, cap = package
        lines += [f"Vdd vext 0 {VDD:g}", "Rpv vext vp1 0.5", f"Lpv vp1 vdd {ind:g}",
                  f"Lpg vss vg1 {ind:g}", "Rpg vg1 0 0.5"]
        if cap:
            lines.append(f"Cdecap vdd vss {cap:g}")
    net = {"VPWR": "vdd", "VPB": "vdd", "VGND": g, "VNB": g, "Q": "q", "Q_N": "q_n"}
    if has_mirror(flop):
        net["VBP"] = "vbp"
        mname = f"{LIB}__biasmirror_1"
        mpath = pex_path("biasmirror_1")
        mpins = subckt_pins(mpath, mname)
        mnet = {"VPWR": "vdd", "VPB": "vdd", "VGND": g, "VNB": g, "VBP": "vbp", "IREF": "iref"}
        if sorted(mpins) != sorted(mnet):
            raise BadInput(f"{mpath}: pins {' '.join(mpins)}, expected {' '.join(sorted(mnet))}")
        lines += [f'.include "{mpath}"', "Xmirror " + " ".join(mnet[p] for p in mpins) + " " + mname,
                  f"Iref vdd iref {IREF:g}"]
    else:
        net["VBP"] = "0"
    for p in stims:
        if p not in pins:
            raise BadInput(f"{path}: no pin {p}")
        net[p] = p.lower()
    missing = [p for p in pins if p not in net]
    if missing:
        raise BadInput(f"{path}: pin(s) {' '.join(missing)} without a connection in the bench")
    lines.append("Xdut " + " ".join(net[p] for p in pins) + " " + cell)
    for p, s in stims.items():
        lines.append(f"V{p.lower()} {p.lower()} {g} {s.pwl()}")  # inputs on the on-chip ground, as the report defines
    outs = [o for o in ("Q", "Q_N") if o in pins]
    for o in outs:
        lines.append(f"Cl{o.lower()} {net[o]} {g} {LOAD:g}")
    vecs = " ".join(f"v({net[o]})" for o in outs) + " i(vdd)" + ("" if package is None else " v(vdd) v(vss)")
    lines += [".options method=gear", f".tran {maxstep / 10:g} {tstop:g} 0 {maxstep:g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata @DATA@ {vecs}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Runner:
    """Runs decks, at most MAX_NGSPICE ngspice processes at a time, one thread each."""

    def __init__(self, work):
        self.work = os.path.abspath(work)
        os.makedirs(work, exist_ok=True)
        one_thread(work)
        self.sem = threading.Semaphore(MAX_NGSPICE)

    def run_log(self, name, text, data=None):
        """Write deck NAME, run it; its log (BadInput on an ngspice error)."""
        sp = os.path.join(self.work, name + ".spice")
        with open(sp, "w") as f:
            f.write(text if data is None else text.replace("@DATA@", data))
        if data and os.path.exists(data):
            os.remove(data)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        with self.sem:
            try:
                p = subprocess.Popen(["ngspice", "-b", sp], cwd=self.work, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, env=env)
            except OSError as e:
                raise BadInput(f"{sp}: cannot run ngspice ({e})") from None
            log, _ = hang_guard.communicate(p, f"ngspice on {sp}")
        with open(sp[:-len(".spice")] + ".log", "w") as f:
            f.write(log)
        errs = [ln.strip() for ln in log.splitlines() if re.search(r"\berror\b", ln, re.I)]
        if p.returncode != 0 or errs or (data and not os.path.exists(data)):
            raise BadInput(f"{sp}: ngspice failed (exit {p.returncode})" + (f": {errs[0][:200]}" if errs else ""))
        return log

    def run(self, name, text):
        """Write deck NAME, run it, return its waveforms as a dict of numpy arrays."""
        data = os.path.join(self.work, name + ".data")
        self.run_log(name, text, data)
        with open(data) as f:
            head = f.readline().split()
        try:
            arr = np.loadtxt(data, skiprows=1, ndmin=2)
        except ValueError as e:
            raise BadInput(f"{data}: unreadable ngspice output ({e})") from None
        if arr.shape[0] < 10 or arr.shape[1] != len(head):
            raise BadInput(f"{data}: ngspice wrote {arr.shape[0]} points of {arr.shape[1]} columns")
        names = {"time": "t", "v(q)": "q", "v(q_n)": "qn", "i(vdd)": "ivdd", "v(vdd)": "vdd", "v(vss)": "vss"}
        w = {names.get(h.lower(), h.lower()): arr[:, i] for i, h in enumerate(head)}
        w["isup"] = -w["ivdd"]  # the current the source delivers
        return w


def crossing(t, v, thr, rising, after):
    """First time after AFTER at which V crosses THR in the given direction (linear between
    points); None if V is already past THR at AFTER or never crosses."""
    k0 = int(np.searchsorted(t, after))
    if k0 >= len(t):
        return None
    past = v >= thr if rising else v <= thr
    if past[k0]:
        return None
    ks = np.nonzero(past[k0:])[0]
    if not len(ks):
        return None
    k = k0 + int(ks[0])
    return float(t[k - 1] + (thr - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))


def mean(t, y, a, b):
    """Time average of Y over [a, b] (trapezoids on the points inside)."""
    m = (t >= a) & (t <= b)
    if m.sum() < 2:
        raise BadInput(f"fewer than 2 points in the window {a:g}..{b:g} s")
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def value_at(t, y, at):
    return float(np.interp(at, t, y))


# ----------------------------------------------------------------------------- measurements

def async_init(pins, q):
    """Stimuli (CLK = 0, D = Q) holding the flop in state Q from t=0 by SET_B (Q=1) or RESET_B
    (Q=0), released at 1 ns; the other of the two, where the flop has it, held at 1."""
    st = {"CLK": Stim(0), "D": Stim(q)}
    pin = "SET_B" if q else "RESET_B"
    if pin not in pins:
        raise BadInput(f"the bench sets Q={q} by {pin}: no such pin among {' '.join(pins)}")
    for p in ("SET_B", "RESET_B"):
        if p in pins:
            st[p] = Stim(0).at(1 * NS, 1) if p == pin else Stim(1)
    return st


def measure_clk2q(runner, flop, tag, step):
    """CLK->Q rise and fall with D settled 10 ns before the edge, and Q's high level.
    Returns dict(rise, fall, vh) in seconds / volts."""
    pins = flop_pins(flop)
    st = async_init(pins, 0)
    st["D"].at(2 * NS, 1).at(20 * NS, 0)
    st["CLK"].at(12 * NS, 1).at(17 * NS, 0).at(30 * NS, 1).at(35 * NS, 0)
    w = runner.run(f"clk2q_{tag}", deck(flop, st, 40 * NS, step))
    t, q = w["t"], w["q"]
    vh = mean(t, q, 26 * NS, 29.5 * NS)  # Q held high (CLK=0, D=0)
    if vh < 0.3 * VDD:
        raise BadInput(f"{flop}: Q did not capture 1 in the CLK->Q run (Q = {vh:.3f} V)")
    tr = crossing(t, q, vh / 2, True, 12 * NS)
    tf = crossing(t, q, vh / 2, False, 30 * NS)
    if tr is None or tf is None or tr > 17 * NS or tf > 35 * NS:
        raise BadInput(f"{flop}: CLK->Q {'rise' if tr is None else 'fall'}: Q did not cross {vh / 2:.3f} V in the CLK->Q run")
    return {"rise": tr - 12 * NS, "fall": tf - 30 * NS, "vh": vh}


T_EDGE = 20 * NS  # the tested clock edge of a setup/hold trial


def sh_deck(flop, kind, bracket, ref):
    """One ngspice run bisecting KIND of FLOP over BRACKET: trials at the top, at the bottom,
    then BISECT_ROUNDS rounds, each a transient with the D source altered (alter @vd[pwl]), its
    result echoed as 'TRIAL x qb ql qe' (x the offset, Q at the tested edge, at the edge + 1.1 x
    CLK->Q, at the end). kind: 'setup_rise' (Q was 0, D rises x before the edge), 'setup_fall'
    (Q was 1, D falls x before), 'hold_rise' (Q was 1, D = 0 at the edge, D rises x after: Q
    must fall), 'hold_fall' (Q was 0, D = 1 at the edge, falls x after: Q must rise). The
    earlier state is captured by a clock edge at 3 ns, after the set or reset held from 0 to
    1 ns; the tested edge is at T_EDGE."""
    pins = flop_pins(flop)
    q_before = 0 if kind in ("setup_rise", "hold_fall") else 1
    expect_rise = q_before == 0
    lo, hi = bracket
    st = async_init(pins, q_before)
    st["CLK"].at(3 * NS, 1).at(8 * NS, 0).at(T_EDGE, 1)
    setup = kind.startswith("setup")
    if not setup:
        st["D"].at(10 * NS, 1 - q_before)
    fixed = st["D"].points()
    d_old = fixed[-1][1]
    st["D"].at(T_EDGE - hi if setup else T_EDGE + hi, 1 - d_old / VDD)
    limit = 1.1 * (ref["rise"] if expect_rise else ref["fall"])
    tstop = T_EDGE + max(0.0, hi) + limit + 4 * NS
    text = deck(flop, st, tstop, STEP_SH).split(".control")[0]
    pre = " ".join(f"{t:.9e} {v:.6g}" for t, v in fixed)
    thr = ref["vh"] / 2
    cmp = "gt" if expect_rise else "lt"  # (< and > would be redirections in ngspice's control language)
    centre = f"{T_EDGE:.9e} - x" if setup else f"{T_EDGE:.9e} + x"

    def trial():
        return [f"let tc = {centre}", f"let t1 = tc - {RAMP / 2:.9e}", f"let t2 = tc + {RAMP / 2:.9e}",
                f"alter @vd[pwl] = [ {pre} $&t1 {d_old:.6g} $&t2 {VDD - d_old:.6g} ]",
                f"tran {STEP_SH / 10:g} {tstop:.9e} 0 {STEP_SH:g}",
                f"meas tran qb find v(q) at={T_EDGE:.9e}",
                f"meas tran ql find v(q) at={T_EDGE + limit:.9e}",
                f"meas tran qe find v(q) at={tstop - 1 * PS:.9e}",
                'echo "TRIAL $&x $&qb $&ql $&qe"',
                f"let ok = (ql {cmp} {thr:.6g}) and (qe {cmp} {thr:.6g})"]
    ctl = [".control", f"set lo = {lo:.9e}", f"set hi = {hi:.9e}"]
    ctl += [f"let x = {hi:.9e}"] + trial() + ["destroy all"]
    ctl += [f"let x = {lo:.9e}"] + trial() + ["destroy all"]
    ctl += [f"repeat {BISECT_ROUNDS}", "let x = ($lo + $hi) / 2"] + trial()
    ctl += ["if ok", 'set hi = "$&x"', "else", 'set lo = "$&x"', "end", "destroy all", "end", "quit", ".endc", ".end"]
    return text + "\n".join(ctl) + "\n", q_before, expect_rise, thr


def bisect(runner, flop, kind, bracket, ref):
    """Least offset that passes (see sh_deck), replayed from the trials ngspice echoed: the
    top of BRACKET must pass, the bottom fail, the rounds halve the interval."""
    text, q_before, expect_rise, thr = sh_deck(flop, kind, bracket, ref)
    log = runner.run_log(f"{kind}_{flop}", text)
    trials = []
    for ln in log.splitlines():
        if ln.startswith("TRIAL"):
            try:
                trials.append([float(v) for v in ln.split()[1:5]])
            except ValueError:
                raise BadInput(f"{flop} {kind}: ngspice could not measure a trial ('{ln.strip()}')") from None
    if len(trials) != 2 + BISECT_ROUNDS:
        raise BadInput(f"{flop} {kind}: ngspice ran {len(trials)} trials, expected {2 + BISECT_ROUNDS}")
    lo, hi = bracket

    def passed(tr):
        x, qb, ql, qe = tr
        if (qb > thr) != (q_before == 1):
            raise BadInput(f"{flop} {kind} trial at {x / PS:.1f} ps: Q was not {q_before} before the tested edge")
        return (ql > thr) == expect_rise and (qe > thr) == expect_rise

    if not passed(trials[0]):
        raise BadInput(f"{flop} {kind}: fails even at {hi / PS:.0f} ps (top of the bisection bracket)")
    if passed(trials[1]):
        raise BadInput(f"{flop} {kind}: passes even at {lo / PS:.0f} ps (bottom of the bisection bracket)")
    for tr in trials[2:]:
        if abs(tr[0] - (lo + hi) / 2) > 1e-3 * PS + 1e-5 * abs(tr[0]):
            raise BadInput(f"{flop} {kind}: ngspice bisection out of step ({tr[0]:g} s, expected {(lo + hi) / 2:g} s)")
        if passed(tr):
            hi = tr[0]
        else:
            lo = tr[0]
    return hi


def held_sequence(pins):
    """Stimuli walking a flop through every held state, each held 40 ns: the async states
    (RESET_B=0, SET_B=RESET_B=0, SET_B=0 where the pins exist, CLK=0 D=0) and Q=0/1 x CLK=0/1 x
    D=0/1. Returns (stims, windows, tstop); a window (state name, levels of Q CLK D SET_B
    RESET_B, t0, t1) is the second half of the hold, ending 1 ns before the next edge."""
    TH, SHORT = 40 * NS, 5 * NS
    has_s, has_r = "SET_B" in pins, "RESET_B" in pins
    lv = {"Q": 0, "CLK": 0, "D": 0, "SET_B": 1, "RESET_B": 1}
    steps = []  # (state name or None for a passing state, changes, Q after)
    if has_r:
        lv["RESET_B"] = 0
        steps.append(("RESET_B=0", {}, 0))
        if has_s:
            steps += [("SET_B=RESET_B=0", {"SET_B": 0}, 0), ("SET_B=0", {"RESET_B": 1}, 1), (None, {"SET_B": 1}, 1)]
        else:
            steps += [(None, {"RESET_B": 1}, 0), (None, {"D": 1}, 0), (None, {"CLK": 1}, 1),
                      (None, {"CLK": 0}, 1), (None, {"D": 0}, 1)]
    elif has_s:
        lv["SET_B"] = 0
        steps += [("SET_B=0", {}, 1), (None, {"SET_B": 1}, 1)]
    else:
        raise BadInput("held states: the bench needs a SET_B or RESET_B pin")
    steps += [("Q=1 CLK=0 D=0", {}, 1), ("Q=1 CLK=0 D=1", {"D": 1}, 1), ("Q=1 CLK=1 D=1", {"CLK": 1}, 1),
              ("Q=1 CLK=1 D=0", {"D": 0}, 1), (None, {"CLK": 0}, 1), ("Q=0 CLK=1 D=0", {"CLK": 1}, 0),
              ("Q=0 CLK=1 D=1", {"D": 1}, 0), ("Q=0 CLK=0 D=1", {"CLK": 0}, 0), ("Q=0 CLK=0 D=0", {"D": 0}, 0)]
    st = {p: Stim(lv[p]) for p in ("CLK", "D", "SET_B", "RESET_B") if p in pins}
    t, wins = 0.0, []
    for name, ch, q in steps:
        for p, v in ch.items():
            st[p].at(t, v)
            lv[p] = v
        lv["Q"] = q
        if name:
            wins.append((name, dict(lv), t + TH / 2, t + TH - 1 * NS))
        t += TH if name else SHORT
    return st, wins, t


def measure_static(runner, flop):
    """Mean supply current of every held state (second half of a 40 ns hold, ending 1 ns before
    the next edge). Returns [(name, levels, amps, q volts)]."""
    pins = flop_pins(flop)
    st, wins, tstop = held_sequence(pins)
    w = runner.run(f"static_{flop}", deck(flop, st, tstop, STEP_STATIC))
    out = []
    for name, lv, a, b in wins:
        qv = value_at(w["t"], w["q"], b)
        if (qv > VDD / 4) != (lv["Q"] == 1):
            raise BadInput(f"{flop}: static state {name}: Q = {qv:.3f} V, not {lv['Q']}")
        out.append((name, lv, mean(w["t"], w["isup"], a, b), qv))
    return out


def toggle_stims(pins):
    """Clock of PERIOD (rising edges at 10 ns + k x PERIOD), D = not Q changing 3/4 of a period after
    each rising edge, Q toggling every cycle from a reset Q=0. Returns
    (stims, t0, t1): the window of two cycles after two settling cycles."""
    st = async_init(pins, 0)
    st["D"] = Stim(1)
    for k in range(SETTLE + 3):
        e = 10 * NS + k * PERIOD
        st["CLK"].at(e, 1).at(e + PERIOD / 2, 0)
        st["D"].at(e + 0.65 * PERIOD, k % 2)
    t0 = 10 * NS + SETTLE * PERIOD - 5 * NS
    return st, t0, t0 + 2 * PERIOD


def check_toggles(w, flop, t0, t1):
    """Q must toggle in each clock cycle of the window."""
    for k in range(SETTLE, SETTLE + 2):
        e = 10 * NS + k * PERIOD
        a, b = value_at(w["t"], w["q"], e - 1 * NS), value_at(w["t"], w["q"], e + PERIOD / 2 - 1 * NS)
        if (a > VDD / 4) == (b > VDD / 4):
            raise BadInput(f"{flop}: Q did not toggle at the clock edge at {e / NS:g} ns")


def measure_toggle(runner, flop):
    pins = flop_pins(flop)
    st, t0, t1 = toggle_stims(pins)
    w = runner.run(f"toggle_{flop}", deck(flop, st, t1 + 1 * NS, STEP_TOGGLE))
    check_toggles(w, flop, t0, t1)
    m = (w["t"] >= t0) & (w["t"] <= t1)
    avg = mean(w["t"], w["isup"], t0, t1)
    return {"avg": avg, "pp": float(w["isup"][m].max() - w["isup"][m].min()), "energy": avg * VDD * PERIOD}


def measure_bounce(runner, flop, ind, cap):
    pins = flop_pins(flop)
    st, t0, t1 = toggle_stims(pins)
    w = runner.run(f"bounce_{flop}_{ind / NS:g}nH_{cap / 1e-12:g}pF",
                   deck(flop, st, t1 + 1 * NS, STEP_BOUNCE, package=(ind, cap)))
    check_toggles(w, flop, t0, t1)
    m = (w["t"] >= t0) & (w["t"] <= t1)
    return {"vdd": float(w["vdd"][m].max() - w["vdd"][m].min()), "vss": float(w["vss"][m].max() - w["vss"][m].min())}


# ----------------------------------------------------------------------------- the check

def parse_state(text):
    """'Q=1 CLK=0 D=1' / 'SET_B=RESET_B=0' -> {pin: level}; None if it does not parse."""
    out = {}
    for tok in text.replace(",", " ").split():
        parts = tok.split("=")
        if len(parts) < 2 or parts[-1] not in ("0", "1") or not all(parts[:-1]):
            return None
        for p in parts[:-1]:
            out[p] = int(parts[-1])
    return out or None


def state_match(wanted, states):
    """The held states (name, levels, amps, q) whose levels agree with every pin of WANTED,
    SET_B and RESET_B taken as 1 (inactive) where WANTED does not name them."""
    full = {"SET_B": 1, "RESET_B": 1, **wanted}
    return [s for s in states if all(s[1].get(p) == v for p, v in full.items())]


class Verdicts:
    def __init__(self):
        self.lines, self.bad = [], []

    def figure(self, name, unit, scale, rep, text, meas, tol_rel, tol_abs=0.0):
        """Compare report value REP (printed TEXT, in UNIT) with MEAS (SI, UNIT = SI / SCALE)."""
        m = meas / scale
        tol = max(tol_rel * abs(m), tol_abs / scale)
        half = digits_halfunit(text)
        diff = rep - m
        rel = f"{100 * diff / abs(m):+.1f} %" if m else "-"
        tol_s = f"{100 * tol_rel:g} %" + (f" or {tol_abs / scale:g} {unit}" if tol_abs else "")
        if half > tol:
            ok, why = False, f"printed with too few digits (+-{half:g} {unit}) to check within {tol:.3g} {unit}"
        else:
            ok, why = abs(diff) <= tol + half, ""
        self.lines.append(f"{name} ({unit}): report {text}, re-measured {m:.5g}, diff {rel}, tolerance {tol_s}"
                          f" (+ rounding {half:g}): {'ok' if ok else 'DISAGREES'}{': ' + why if why else ''}")
        if not ok:
            self.bad.append(name)
        return ok

    def note(self, name, ok, text):
        self.lines.append(f"{name}: {text}: {'ok' if ok else 'DISAGREES'}")
        if not ok:
            self.bad.append(name)


def run_parallel(tasks):
    """Run callables on MAX_NGSPICE threads (each runs one ngspice at a time); results in order;
    the first exception is raised."""
    results, errors = [None] * len(tasks), []
    lock = threading.Lock()
    queue = list(enumerate(tasks))

    def worker():
        while True:
            with lock:
                if not queue or errors:
                    return
                i, fn = queue.pop(0)
            try:
                results[i] = fn()
            except Exception as e:  # noqa: BLE001 (re-raised below, in the main thread)
                with lock:
                    errors.append(e)

    threads = [threading.Thread(target=worker) for _ in range(MAX_NGSPICE)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    if errors:
        raise errors[0]
    return results


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("report")
    ap.add_argument("--work", default=os.path.join(BUILD, "report_indep"))
    a = ap.parse_args()
    try:
        return check(a.report, a.work)
    except BadInput as e:
        print(f"report_indep: error: {e}", flush=True)
        return 2


def check(path, work):
    rep = Report(path)
    # every cell the check compares, read before any simulation
    cells = {
        "rise": rep.cell("delays", DELAY_FLOP, "CLK->Q rise"),
        "fall": rep.cell("delays", DELAY_FLOP, "CLK->Q fall"),
        "setup": rep.cell("sh", SH_FLOP, "setup D fall"),
        "hold": rep.cell("sh", SH_FLOP, "hold D rise"),
        "least": rep.cell("supply", STATIC_FLOP, "static least uA"),
        "greatest": rep.cell("supply", STATIC_FLOP, "static greatest uA"),
        "avg": rep.cell("supply", TOGGLE_FLOP, "average uA"),
        "pp": rep.cell("supply", TOGGLE_FLOP, "p-p uA"),
        "energy": rep.cell("supply", TOGGLE_FLOP, "energy/cycle fJ"),
        "bounce": rep.cell("bounce", BOUNCE_FLOP, "VDD p-p mV", rep.bounce_match),
    }
    states = {}
    for k, col in (("least", "least state"), ("greatest", "greatest state")):
        text = rep.text("supply", STATIC_FLOP, col)
        st = parse_state(text)
        if st is None:
            raise BadInput(f"{path}: '### Supply current' ({CORNER}) row {STATIC_FLOP} column '{col}' "
                           f"does not parse ('{text}')")
        states[k] = (text, st)

    runner = Runner(work)
    ref_sh, delays, static, toggle, bounce = run_parallel([
        lambda: measure_clk2q(runner, SH_FLOP, f"{SH_FLOP}_ref", STEP_SH),
        lambda: measure_clk2q(runner, DELAY_FLOP, DELAY_FLOP, STEP_DELAY),
        lambda: measure_static(runner, STATIC_FLOP),
        lambda: measure_toggle(runner, TOGGLE_FLOP),
        lambda: measure_bounce(runner, BOUNCE_FLOP, BOUNCE_L, BOUNCE_C),
    ])
    setup, hold = run_parallel([
        lambda: bisect(runner, SH_FLOP, "setup_fall", SETUP_BRACKET, ref_sh),
        lambda: bisect(runner, SH_FLOP, "hold_rise", HOLD_BRACKET, ref_sh),
    ])

    v = Verdicts()
    c = CORNER
    v.figure(f"{c} {DELAY_FLOP} CLK->Q rise", "ps", PS, *cells["rise"], delays["rise"], TOL_REL)
    v.figure(f"{c} {DELAY_FLOP} CLK->Q fall", "ps", PS, *cells["fall"], delays["fall"], TOL_REL)
    v.figure(f"{c} {SH_FLOP} setup D fall", "ps", PS, *cells["setup"], setup, TOL_REL, TOL_SH_ABS)
    v.figure(f"{c} {SH_FLOP} hold D rise", "ps", PS, *cells["hold"], hold, TOL_REL, TOL_SH_ABS)
    least = min(static, key=lambda s: s[2])
    greatest = max(static, key=lambda s: s[2])
    for k, mine in (("least", least), ("greatest", greatest)):
        name = f"{c} {STATIC_FLOP} static {k}"
        v.figure(name, "uA", 1e-6, *cells[k], mine[2], TOL_STATIC)
        text, wanted = states[k]
        hits = state_match(wanted, static)
        if len(hits) > 1:
            raise BadInput(f"{path}: '### Supply current' ({CORNER}) row {STATIC_FLOP} column '{k} state': "
                           f"'{text}' names {len(hits)} of the held states")
        if not hits:
            v.note(f"{name} state", False, f"report '{text}' is none of {STATIC_FLOP}'s held states "
                                           f"(re-measured {k}: '{mine[0]}')")
            continue
        cur = hits[0][2]
        ok = abs(cells[k][0] - cur / 1e-6) <= TOL_STATIC * abs(cur / 1e-6) + digits_halfunit(cells[k][1])
        v.note(f"{name} state", ok, f"report {cells[k][1]} uA in '{text}', re-measured {cur / 1e-6:.5g} uA "
                                    f"in that state (re-measured {k}: '{mine[0]}')")
    v.figure(f"{c} {TOGGLE_FLOP} average", "uA", 1e-6, *cells["avg"], toggle["avg"], TOL_REL)
    v.figure(f"{c} {TOGGLE_FLOP} p-p", "uA", 1e-6, *cells["pp"], toggle["pp"], TOL_REL)
    v.figure(f"{c} {TOGGLE_FLOP} energy/cycle", "fJ", 1e-15, *cells["energy"], toggle["energy"], TOL_REL)
    v.figure(f"{c} {BOUNCE_FLOP} L={BOUNCE_L / NS:g}nH decap={BOUNCE_C / 1e-12:g}pF VDD p-p", "mV", 1e-3,
             *cells["bounce"], bounce["vdd"], TOL_REL)
    for ln in v.lines:
        print(ln)
    if v.bad:
        print(f"report_indep: FAIL: {path}: {len(v.bad)} figure(s) disagree with the re-measurement: "
              + "; ".join(v.bad))
        return 1
    print(f"report_indep: PASS: {path}: {len(v.lines)} figures agree with the re-measurement")
    return 0


if __name__ == "__main__":
    sys.exit(hang_guard.exit_on_fault(main))
