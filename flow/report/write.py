#!/usr/bin/env python3
"""Writes the comparison report (doc/report.md and its plots) from the report bench's results.

  write.py --md doc/report.md --png-dir doc/report --lef LIB.lef --kit-lef KIT.lef CORNER.json...

One JSON per corner (flow/report/bench.py). The typical corner's carries the sweeps and the
package runs. Every figure printed is rounded here, once (the committed report is compared with
a fresh one at that precision). Bad input: one line naming the file and the cause, exit 2, and
nothing written.
"""
import argparse
import json
import math
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
sys.path.insert(0, os.path.join(HERE, "..", "spec"))
import lef  # noqa: E402
from docerr import DocError  # noqa: E402
import spec  # noqa: E402
import claims  # noqa: E402
from claims import sig  # noqa: E402

STYLE_NAMES = {"static": "static CMOS", "cs": "CS-CMOS", "csl": "CSL", "cbl": "CBL", "kit": "kit (sky130_fd_sc_hd)"}
FUNCTIONS = ("dfbbp_1", "dfrtp_1", "dfstp_1")
DELAY_COLS = ("CLK->Q rise", "CLK->Q fall", "CLK->Q_N rise", "CLK->Q_N fall", "SET_B->Q rise",
              "SET_B->Q_N fall", "RESET_B->Q fall", "RESET_B->Q_N rise")
CONSTRAINT_COLS = ("setup D rise", "setup D fall", "hold D rise", "hold D fall")


class WriteError(Exception):
    pass


def ps(x):
    return f"{x * 1e12:.0f}"


def ua(x):
    return sig(x * 1e6)


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "|".join("---" if i == 0 else "---:" for i in range(len(head))) + "|"]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out


def order(flops):
    """Flops in the report's order: the dfbbp_1 of each style, the kit's, then reset and set flops."""
    styles = ("static", "cs", "csl", "cbl", "kit")

    def key(f):
        fn = f["short"].split("__")[-1]
        for s in ("cs_", "csl_", "cbl_"):
            if fn.startswith(s):
                fn = fn[len(s):]
        return (FUNCTIONS.index(fn) if fn in FUNCTIONS else 9, styles.index(f["style"]))
    return sorted(flops, key=key)


def load(paths):
    corners = []
    for p in paths:
        try:
            with open(p) as fh:
                r = json.load(fh)
        except (OSError, ValueError) as e:
            raise WriteError(f"{p}: cannot read ({e})")
        for k in ("corner", "vdd_v", "flops", "iref_a"):
            if k not in r:
                raise WriteError(f"{p}: no {k!r}")
        for f in r["flops"]:
            for k in ("short", "style", "delays", "constraints", "held", "levels", "toggle"):
                if k not in f:
                    raise WriteError(f"{p}: flop {f.get('short', '?')} has no {k!r}")
        r["path"] = p
        corners.append(r)
    return corners


# ---------------------------------------------------------------- per corner

def corner_section(c, swings):
    flops = order(c["flops"])
    out = [f"## {c['corner']}", "",
           f"Models {c['section']}, {c['temp_c']:g} C, VDD {c['vdd_v']:.2f} V.", "", "### Delays (ps)", ""]
    rows = []
    for f in flops:
        rows.append([f["short"]] + [ps(f["delays"][k]) if k in f["delays"] else "-" for k in DELAY_COLS])
    out += table(("flop",) + DELAY_COLS, rows)
    res = {f["short"]: f["constraint_resolution_s"] for f in flops}
    lo, hi = min(res.values()), max(res.values())
    out += ["", "### Setup and hold (ps)", "",
            f"Bisection to {lo * 1e12:.1f}-{hi * 1e12:.1f} ps (the window over the number of rounds); a "
            "negative hold lets D change before the clock edge.", ""]
    out += table(("flop",) + CONSTRAINT_COLS,
                 [[f["short"]] + [ps(f["constraints"][k]) for k in CONSTRAINT_COLS] for f in flops])
    rate = flops[0]["toggle"]["rate_hz"]
    out += ["", "### Supply current", "",
            f"Static: the least and the greatest over the held states. Toggling: Q toggles at every edge "
            f"of a {rate / 1e6:g} MHz clock.", ""]
    rows = []
    for f in flops:
        h = f["held"]
        lo = min(h, key=lambda s: s["current_a"])
        hi = max(h, key=lambda s: s["current_a"])
        t = f["toggle"]
        rows.append([f["short"], ua(lo["current_a"]), lo["state"], ua(hi["current_a"]), hi["state"],
                     ua(t["average_a"]), ua(t["pp_a"]), sig(t["energy_j"] * 1e15)])
    out += table(("flop", "static least uA", "least state", "static greatest uA", "greatest state",
                  "average uA", "p-p uA", "energy/cycle fJ"), rows)
    states = []
    for f in flops:
        states += [h["state"] for h in f["held"] if h["state"] not in states]
    out += ["", "### Static current per held state (uA)", "",
            "Every input held 5 us; Q is the stored value (a dash: the flop has no such state).", ""]
    rows = []
    for f in flops:
        cur = {h["state"]: h["current_a"] for h in f["held"]}
        rows.append([f["short"]] + [ua(cur[st]) if st in cur else "-" for st in states])
    out += table(("flop",) + tuple(states), rows)
    out += ["", "### Output levels (V)", "",
            "The least high and the greatest low level over the held states; *stated*: the reduced-swing "
            "outputs' levels of spec/swings.txt at this corner (high at least, low at most), met or the run fails.", ""]
    rows = []
    for f in flops:
        cells = [f["short"]]
        for o in ("Q", "Q_N"):
            lv = f["levels"].get(o)
            cells += [f"{lv['high']:.3f}", f"{lv['low']:.3f}"] if lv else ["-", "-"]
        st = swings.get((f["short"], c["corner"]), {})
        cells.append(", ".join(f"{p} >= {st[p][1]:g} / <= {st[p][0]:g}" for p in sorted(st)) or "-")
        rows.append(cells)
    out += table(("flop", "Q high", "Q low", "Q_N high", "Q_N low", "stated"), rows)
    return out


# ---------------------------------------------------------------- sweeps and package

def sweep_points(f):
    return [p for p in f.get("sweep", []) if not p.get("fails")]


def ripple_section(c, png_dir, md_dir):
    flops = [f for f in order(c["flops"]) if f["short"].endswith("dfbbp_1")]
    out = ["### Ripple at equal average current", "",
           "The papers compare the supply current's peak-to-peak ripple of CMOS and CS-CMOS *at the same "
           "average current* (CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. IV): a "
           "static flop's average grows with its clock rate while a current-steered flop's is set by its bias, so "
           "comparing both at one clock rate compares a small current with a large one. Here each flop's "
           "(average, p-p) is measured as its clock rate is swept and, for the biased flops, as the reference "
           "current is swept (the CBL flops have no bias input: their load current is set by their pull-up's "
           f"size). Measured at {c['corner']}:", ""]
    rows = []
    for f in flops:
        for p in f.get("sweep", []):
            iref = p.get("iref_a")
            rows.append([f["short"], f"{p['rate_hz'] / 1e6:g}", "-" if iref is None else sig(iref * 1e6),
                         "fails" if p.get("fails") else ua(p["average_a"]), "-" if p.get("fails") else ua(p["pp_a"])])
    out += table(("flop", "clock MHz", "IREF uA", "average uA", "p-p uA"), rows)
    # Where the curves share an average: the static flops' p-p interpolated (log average) at each
    # biased flop's lowest average, if inside the static sweep.
    out += [""]
    ref = [f for f in flops if f["style"] in ("static", "kit")]
    low = [f for f in flops if f["style"] in ("cs", "csl", "cbl")]
    lines = []
    for lf in low:
        pts = sweep_points(lf)
        if not pts:
            continue
        p0 = min(pts, key=lambda p: p["average_a"])
        for rf in ref:
            rp = sorted(sweep_points(rf), key=lambda p: p["average_a"])
            if len(rp) < 2:
                continue
            a = p0["average_a"]
            if rp[0]["average_a"] <= a <= rp[-1]["average_a"]:
                for p, q in zip(rp, rp[1:]):
                    if p["average_a"] <= a <= q["average_a"]:
                        u = math.log(a / p["average_a"]) / math.log(q["average_a"] / p["average_a"])
                        pp = p["pp_a"] + u * (q["pp_a"] - p["pp_a"])
                        lines.append(f"- At {ua(a)} uA average ({lf['short']} at IREF "
                                     f"{sig((p0.get('iref_a') or 0) * 1e6) if p0.get('iref_a') else '-'} uA, "
                                     f"{p0['rate_hz'] / 1e6:g} MHz): {lf['short']} {ua(p0['pp_a'])} uA p-p, "
                                     f"{rf['short']} {ua(pp)} uA p-p (interpolated between its "
                                     f"{q['rate_hz'] / 1e6:g} and {p['rate_hz'] / 1e6:g} MHz points): "
                                     f"{sig(pp / p0['pp_a'], 2)} x.")
                        break
            else:
                near = min(rp, key=lambda p: abs(math.log(p["average_a"] / a)))
                lines.append(f"- {lf['short']}'s least average, {ua(a)} uA, is outside {rf['short']}'s sweep "
                             f"({ua(rp[0]['average_a'])}-{ua(rp[-1]['average_a'])} uA): nearest, "
                             f"{rf['short']} at {near['rate_hz'] / 1e6:g} MHz, {ua(near['average_a'])} uA with "
                             f"{ua(near['pp_a'])} uA p-p against {ua(p0['pp_a'])} uA p-p.")
    out += lines
    png = plot_ripple(flops, [f for f in c["flops"] if f not in flops], c["corner"], png_dir)
    out += ["", "In the plot the reset and set flops (dfrtp_1, dfstp_1) of each style are their one toggling point, "
            "in their style's colour.", "",
            f"![p-p against average supply current, {c['corner']}]({os.path.relpath(png, md_dir)})"]
    png = plot_supply(flops, c["corner"], png_dir)
    rate = flops[0]["toggle"]["rate_hz"] / 1e6
    out += ["", f"The supply current itself over two cycles at {rate:g} MHz (Q rises at the first rising clock "
            "edge, falls at the second):", "",
            f"![supply current over two clock cycles, {c['corner']}]({os.path.relpath(png, md_dir)})"]
    return out


def read_wave(f):
    """(t - t0 in ns, supply current in uA) over the toggling window of a flop's waveform file."""
    t = f["toggle"]
    if "wave" not in t:
        raise WriteError(f"flop {f['short']}: no supply waveform in its results")
    t0, t1 = t["window_s"]
    xs, ys = [], []
    try:
        with open(t["wave"]) as fh:
            for ln in fh:
                v = ln.split()
                if len(v) < 2:
                    continue
                x, y = float(v[0]), float(v[1])
                if t0 <= x <= t1:
                    xs.append((x - t0) * 1e9)
                    ys.append(-y * 1e6)
    except (OSError, ValueError) as e:
        raise WriteError(f"{t['wave']}: cannot read ({e})")
    if len(xs) < 10:
        raise WriteError(f"{t['wave']}: fewer than 10 points in the toggling window")
    return xs, ys


def plot_supply(flops, corner, png_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for f in flops:
        xs, ys = read_wave(f)
        ax.plot(xs, ys, lw=0.8, label=f"{f['short']} ({STYLE_NAMES[f['style']].split(' (')[0]})")
    ax.set_xlabel("time in the window (ns)")
    ax.set_ylabel("supply current (uA)")
    ax.set_title(f"Supply current while Q toggles, {corner}", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    return save(fig, plt, png_dir, f"supply_{corner}.png")


def save(fig, plt, png_dir, name):
    os.makedirs(png_dir, exist_ok=True)
    path = os.path.join(png_dir, name)
    fig.savefig(path + ".tmp.png", metadata={"Software": None})
    plt.close(fig)
    os.replace(path + ".tmp.png", path)
    return path


def package_section(c):
    out = ["### Supply bounce behind a package", "",
           "The external supply reaches the chip through a bond wire on VDD and one on ground (each "
           "L in series with 0.5 ohm); between the on-chip rails, either only their own capacitance (1 pF: a "
           "small block's wells, wiring and idle gates) or a 10 pF decap. L is 10 nH, where the 2005 comparison "
           "of CMOS, CSL and CBL found CSL the noisier; the dfbbp_1 flops behind both capacitances, the reset and "
           "set flops behind 1 pF. Inputs and loads sit on the "
           f"on-chip ground. Q toggles at every edge of a {c['flops'][0]['toggle']['rate_hz'] / 1e6:g} MHz clock, "
           "from the periodic steady state (three ring-down times of the wires, 2L/R, settle first); "
           f"peak-to-peak of the on-chip VDD and ground, at {c['corner']}. The two are equal: the wires and "
           "the rails form one series loop, and the flop's inputs and loads return to the on-chip ground.", "",
           "### Package bounce (mV)", ""]
    rows = []
    for f in order(c["flops"]):
        for p in f.get("package", []):
            rows.append([f["short"], f"{p['l_h'] * 1e9:g}", f"{p['decap_f'] * 1e12:g}",
                         sig(p["vdd_pp_v"] * 1e3), sig(p["gnd_pp_v"] * 1e3)])
    out += table(("flop", "L nH", "decap pF", "VDD p-p mV", "VGND p-p mV"), rows)
    return out


def plot_ripple(flops, others, corner, png_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    color = {}
    for f in flops:
        pts = sorted(sweep_points(f), key=lambda p: p["average_a"])
        if not pts:
            continue
        line, = ax.plot([p["average_a"] * 1e6 for p in pts], [p["pp_a"] * 1e6 for p in pts], "o-",
                        label=f"{f['short']} ({STYLE_NAMES[f['style']].split(' (')[0]})", ms=4)
        color[f["style"]] = line.get_color()
    # The reset and set flops: their one toggling point, in their style's colour.
    for fn, mk in (("dfrtp_1", "s"), ("dfstp_1", "^")):
        shown = False
        for f in others:
            if f["short"].endswith(fn) and f["style"] in color:
                t = f["toggle"]
                ax.plot([t["average_a"] * 1e6], [t["pp_a"] * 1e6], mk, ms=5, mfc="none", color=color[f["style"]],
                        label=None if shown else f"{fn} of each style, {t['rate_hz'] / 1e6:g} MHz")
                shown = True
    ax.set_xscale("log")
    ax.set_yscale("log")
    plain = matplotlib.ticker.FuncFormatter(lambda v, _: f"{v:g}")
    for axis in (ax.xaxis, ax.yaxis):  # 1, 2, 5 per decade, written out
        axis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
        axis.set_major_formatter(plain)
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("average supply current (uA)")
    ax.set_ylabel("peak-to-peak (uA)")
    ax.set_title(f"Supply current ripple against its average, {corner}", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    return save(fig, plt, png_dir, f"ripple_{corner}.png")


# ---------------------------------------------------------------- the whole report

def areas(lef_path, kit_lef, flops):
    out = {}
    try:
        _, ours = lef.parse(lef_path)
        _, kit = lef.parse(kit_lef, need_site=False)
    except DocError as e:
        raise WriteError(str(e))
    for f in flops:
        m = (kit if f["style"] == "kit" else ours).get(f["cell"])
        if m is None:
            raise WriteError(f"{kit_lef if f['style'] == 'kit' else lef_path}: no MACRO {f['cell']}")
        out[f["short"]] = m["size"]
    return out


def write(a):
    corners = load(a.json)
    try:
        sp = spec.load()
    except spec.SpecError as e:
        raise WriteError(str(e))
    typical = [c for c in corners if c["corner"] == sp.typical().name]
    if len(typical) != 1:
        raise WriteError(f"{', '.join(a.json)}: no result for the typical corner {sp.typical().name}")
    tt = typical[0]
    for f in tt["flops"]:
        if "sweep" not in f or "package" not in f:
            raise WriteError(f"{tt['path']}: flop {f['short']} has no sweep or package runs")
    swings = {}
    for w in sp.swings:
        swings.setdefault((w.cell, w.corner), {})[w.pin] = (w.vol_max, w.voh_min)
    size = areas(a.lef, a.kit_lef, tt["flops"])
    md_dir = os.path.dirname(os.path.abspath(a.md))
    L = ["# Current-steered flip-flops on SKY130: the comparison report", "",
         "Made by `make report` (flow/report/bench.py measures, one ngspice session per corner; "
         "flow/report/write.py writes this file and the plots in doc/report/); the check "
         "`generated_files_equal` holds the committed file equal to a fresh run, and `report_indep` "
         "re-measures one figure of each kind with a bench of its own. Every flop is its layout "
         "extracted with parasitic capacitance (Magic), the kit's too.", ""]
    L += claims.verdict(corners, tt, size) + [""]
    L += ["## The flops", ""]
    rows = []
    for f in order(tt["flops"]):
        w, h = size[f["short"]]
        rows.append([f["short"], STYLE_NAMES[f["style"]], f"{w:.2f} x {h:.2f}", f"{w * h:.1f}",
                     "yes" if f["biased"] else "-"])
    L += table(("flop", "style", "size um", "area um2", "bias cell"), rows) + [""]
    L += method(corners, tt) + [""]
    for c in corners:
        L += corner_section(c, swings) + [""]
        if c is tt:
            L += ripple_section(tt, a.png_dir, md_dir) + [""]
            L += package_section(tt) + [""]
    L += claims.papers(corners, tt) + [""]
    L += claims.intent(corners, tt)
    text = "\n".join(L).rstrip("\n") + "\n"
    os.makedirs(md_dir, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=md_dir, prefix=".report.")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, a.md)


def method(corners, tt):
    f0 = tt["flops"][0]
    return ["## How it was measured", "",
            "- **Supply**: one ideal source of the corner's VDD on VPWR (and VPB); VGND (VNB) at 0. Its "
            "current is the flop's supply current. The CS-CMOS and CSL flops (a gate on VBP) are biased as in "
            "a row: an extracted biasmirror_1 on the same source, its IREF pin fed "
            f"{sig(tt['iref_a'] * 1e6)} uA (its stated reference current) by an ideal source from VDD, so the "
            "mirror's and the reference's current are in the flop's. The CBL, static and kit flops have no gate "
            "on VBP: VBP, where the cell has the pin, is tied to 0.",
            "- **Stimulus**: ideal inputs, linear edges of 0.1 ns (20-80 %); 5 fF on each output. Delays: "
            "input at 50 % of VDD to output at half its high level (the output's own, from the held states).",
            "- **Held states**: every stored value with every CLK and D level, then SET_B, RESET_B and both "
            "low; each held 5 us, the static current is the mean over its last 1 us (Gear integration, step "
            "ceiling 50 ns: the trapezoidal rule's ringing in a quiet circuit's currents exceeds a static "
            "flop's leakage).",
            "- **Setup and hold**, Liberty's naming (the D edge named is the one near the clock edge), by 10 "
            "rounds of bisection over +-1.5 times the flop's slowest clock-to-Q: a trial passes when Q makes "
            "the transition the capture should give, reaches half its high level at most 1.1 times its "
            "clock-to-Q with D settled, and keeps it to the end of the run. *Hold D rise*: Q held 1, D low at "
            "the edge, D rising after it; the flop must capture the 0.",
            "- **Toggling**: CLK rises at 1/4 of each period and falls at 3/4; D changes at 9/10, every cycle, "
            "so that Q toggles at every rising clock edge. After one settling cycle (behind the package, three "
            "ring-down times of its wires), over two cycles: the average supply current, its "
            "peak-to-peak (max - min) and the energy per cycle (average x VDD x period).",
            "- **Steps**: transient step ceiling 20 ps for the static and kit flops, 50 ps for the others "
            "(their edges are nanoseconds); bisection trials clock-to-Q / 20; package runs "
            "1/100 of the rails' LC period (the wires ring with the rails' capacitance at a quality factor near "
            "100: at 1/20 the bounce came out 35 % high).",
            f"- **Corners**: every figure at {', '.join(c['corner'] for c in corners)}; "
            f"the sweeps and the package runs at the typical corner {tt['corner']}."]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--md", required=True)
    ap.add_argument("--png-dir", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--kit-lef", required=True)
    ap.add_argument("json", nargs="+")
    a = ap.parse_args()
    try:
        write(a)
    except WriteError as e:
        print(f"report writer: error: {e}", file=sys.stderr)
        return 2
    print(f"report: {a.md}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
