"""Shared helpers of the flop studies in study/flops/ (run every script from the repository root).

- fet_models(corner): the kit's FET-only model lines (flow/char/kitmodels.py).
- pex(cell): text of build/ext/<cell>.pex.spice.
- split_supply(text, name, groups): the extracted subckt with its VPWR connections split into
  separate ports so that a deck can measure each share of the supply current with a 0 V source:
    VPWR_SRC_<g>  drain/source terminals of the bias devices of gate g (CS M5, CSL/CBL load),
    VPWR_NW       every FET body on VPWR (n-well: junction capacitance of p+ in the well,
                  gate-to-body capacitance),
    VPWR_C        every extracted capacitor to VPWR,
    VPWR_OTHER    anything else on VPWR (drain/source terminals of other devices).
  `groups` maps a node of the pex netlist to a gate label (the node the bias device feeds).
- rename(text, mapping): pex node names -> readable names (whole-word).
- run(deck, folder): run ngspice in batch with one thread in build/study_flops/<folder>/,
  return the columns of the wrdata file `out.txt` as numpy arrays keyed by vector name.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
if not os.path.isfile(os.path.join(ROOT, "flow", "char", "kitmodels.py")):
    sys.exit("run from the repository root (python3 study/flops/<script>.py)")
sys.path.insert(0, os.path.join(ROOT, "flow", "char"))
import kitmodels  # noqa: E402

SCRATCH = os.path.join(ROOT, "build", "study_flops")
LIB = "sky130_sh_sc_12t__"
sys.path.insert(0, os.path.join(ROOT, "flow", "spec"))
import spec  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "flow", "machine"))
import hang_guard  # noqa: E402
from ngspice_threads import one_thread  # noqa: E402

# The corners of spec/corners.txt: name -> (model section, temperature, VDD); TYPICAL, the typical one.
CORNERS = {k.name: (k.section, k.temp, k.vdd) for k in spec.load().corners}
TYPICAL = spec.load().typical().name


def fet_models(section):
    return "\n".join(kitmodels.fet_models(section))


def pex_path(cell):
    return os.path.join(ROOT, "build", "ext", LIB + cell + ".pex.spice")


def pex(cell):
    with open(pex_path(cell)) as f:
        return f.read()


def rename(text, mapping):
    for old, new in mapping.items():
        if not re.search(r"(?<![\w#])" + re.escape(old) + r"(?![\w#])", text):
            raise ValueError(f"node {old} not in the netlist")
        text = re.sub(r"(?<![\w#])" + re.escape(old) + r"(?![\w#])", new, text)
    return text


def subckt_ports(text):
    m = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.M | re.I)
    return m.group(1), m.group(2).split()


def split_supply(text, newname, groups, bias_gate=("VBP",), body_class=None):
    """See the module doc. Bias devices: pfets with gate in bias_gate and drain or source on
    VPWR; their other terminal must be a key of `groups`. body_class(fields) -> label splits
    VPWR_NW further into VPWR_NW_<label> by device."""
    name, ports = subckt_ports(text)
    out, labels = [], set()
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            out.append(ln)
            continue
        if f[0].lower() == ".subckt":
            continue
        if f[0][0] in "Xx" and len(f) >= 6:
            d, g, s, b = f[1:5]
            if "pfet" in f[5] and g in bias_gate and "VPWR" in (d, s):
                x = s if d == "VPWR" else d
                if x not in groups:
                    raise ValueError(f"bias device {f[0]} feeds {x}, which is not in groups")
                lab = "VPWR_SRC_" + groups[x]
                labels.add(lab)
                d, s = (lab if d == "VPWR" else d), (lab if s == "VPWR" else s)
            else:
                d, s = ("VPWR_OTHER" if d == "VPWR" else d), ("VPWR_OTHER" if s == "VPWR" else s)
            if b == "VPWR":
                b = "VPWR_NW" + ("_" + body_class(f) if body_class else "")
                labels.add(b)
            g = "VPWR_OTHER" if g == "VPWR" else g
            out.append(" ".join([f[0], d, g, s, b] + f[5:]))
        elif f[0][0] in "Cc" and len(f) >= 4:
            a, c = ("VPWR_C" if x == "VPWR" else x for x in f[1:3])
            out.append(" ".join([f[0], a, c] + f[3:]))
        else:
            out.append(ln)
    extra = sorted(labels | ({"VPWR_NW"} if not body_class else set())) + ["VPWR_C", "VPWR_OTHER"]
    head = f".subckt {newname} " + " ".join(ports + extra)
    body = "\n".join(out)
    body = re.sub(r"^\.subckt[^\n]*\n", "", body, flags=re.M | re.I)
    return head + "\n" + body, ports, extra


def run(deck, folder):
    """Run a deck in its own folder under SCRATCH, one thread; the hang guard is the only time
    limit (flow/machine/hang_guard.py)."""
    d = os.path.join(SCRATCH, folder)
    os.makedirs(d, exist_ok=True)
    one_thread(d)
    with open(os.path.join(d, "deck.spice"), "w") as f:
        f.write(deck)
    r = hang_guard.run(["ngspice", "-b", "deck.spice"], f"ngspice in {d}", cwd=d,
                       capture_output=True, text=True)
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    out = os.path.join(d, "out.txt")
    if "wrdata" not in deck:
        return None, r.stdout
    if not os.path.isfile(out):
        raise RuntimeError(f"ngspice wrote no out.txt; see {d}/ngspice.log")
    with open(out) as f:
        names = f.readline().split()
    data = np.atleast_2d(np.loadtxt(out, skiprows=1))
    return {n: data[:, i] for i, n in enumerate(names)}, r.stdout


def meas(stdout):
    """name = value lines of .meas / print in the ngspice output."""
    res = {}
    for ln in stdout.splitlines():
        m = re.match(r"^\s*([\w().#]+)\s*=\s*([-+0-9.eE]+)", ln)
        if m:
            try:
                res[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return res


def pwl_clock(period, t0, tr, n, vdd):
    """Clock: low until t0, then n periods of 50 % duty, edges tr (10-90 not meant: full ramp)."""
    pts = [(0, 0)]
    for k in range(n):
        t = t0 + k * period
        pts += [(t, 0), (t + tr, vdd), (t + period / 2, vdd), (t + period / 2 + tr, 0)]
    return "PWL(" + " ".join(f"{a * 1e9:.4f}n {b}" for a, b in pts) + ")"


def pwl_steps(times_levels, tr, v0):
    """Steps: start at v0, at each (t, level) ramp in tr to level."""
    pts, v = [(0, v0)], v0
    for t, lev in times_levels:
        pts += [(t, v), (t + tr, lev)]
        v = lev
    return "PWL(" + " ".join(f"{a * 1e9:.4f}n {b}" for a, b in pts) + ")"


# Readable names of the extracted cs_dfbbp_1's nodes (from its device connections: e.g. the
# nfet gated by CLK drives CLKN, the M5 fingers feeding a gate's pull-up give X_<gate>).
CS_NODES = {"a_863_46#": "CLKN", "a_234_452#": "X_CLKN", "a_2427_46#": "CLKI",
            "a_1798_452#": "X_CLKI", "a_3189_72#": "M1", "a_4221_46#": "M2",
            "a_3546_452#": "X_M2", "a_5127_72#": "MFB", "a_5570_452#": "X_MFB",
            "a_7053_72#": "S1", "a_8943_341#": "S2", "a_7335_72#": "SFB",
            "a_7778_452#": "X_SFB", "a_9342_452#": "X_S2", "a_10923_508#": "X_Q",
            "a_12579_508#": "X_Q_N"}
CS_GATES = ["CLKN", "CLKI", "M2", "MFB", "S2", "SFB", "Q", "Q_N"]


def cs_named():
    """cs_dfbbp_1's pex text with readable node names, checked against the schematic roles."""
    t = rename(pex("cs_dfbbp_1"), CS_NODES)
    must = ["CLKN CLK VGND VGND sky130_fd_pr__nfet", "CLKI CLKN X_CLKI VPWR sky130_fd_pr__pfet",
            "M1 CLKN D VGND sky130_fd_pr__nfet", "Q S1 X_Q VPWR sky130_fd_pr__pfet",
            "Q_N S2 X_Q_N VPWR sky130_fd_pr__pfet", "S1 CLKI SFB VPWR sky130_fd_pr__pfet"]
    flat = "\n".join(" ".join(ln.split()[1:]) for ln in t.splitlines())
    for m in must:
        if m not in flat:
            raise ValueError(f"cs_dfbbp_1 pex: expected a device '{m} ...' after renaming")
    return t


def lowswing_named(cell, gates_file="flow/lowswing/dfbbp.gates"):
    """csl/cbl flop pex text with the gate outputs named as in the .gates description
    (propagated from Q and Q_N through each gate's nfet stack), the gate names, and the
    loads' gate node (VBP for CSL; the tie-low, renamed TL, for CBL)."""
    t = pex(cell)
    desc = {}
    for ln in open(os.path.join(ROOT, gates_file)):
        ln = ln.split("#", 1)[0].strip()
        if ln:
            m = re.fullmatch(r"(\w+)\s*=\s*(nand|inv)\s+(.+)", ln)
            desc[m.group(1)] = m.group(3).split()
    devs = [ln.split() for ln in t.splitlines() if ln[:1] in ("X", "x")]
    nf = [f for f in devs if "nfet" in f[5]]
    # the loads: pfets on VPWR sharing one gate node (VBP in CSL, the tie-low in CBL)
    gcount = {}
    for f in devs:
        if "pfet" in f[5] and "VPWR" in (f[1], f[3]) and f[2] not in (f[1], f[3]):
            gcount[f[2]] = gcount.get(f[2], 0) + 1
    bias = max(gcount, key=gcount.get)
    outs = {f[1] if f[1] != "VPWR" else f[3] for f in devs
            if "pfet" in f[5] and f[2] == bias and "VPWR" in (f[1], f[3])}

    def stack_inputs(node):
        ins, cur, seen = [], [node], set()
        while cur:
            n = cur.pop()
            for f in nf:
                for a, b in ((f[1], f[3]), (f[3], f[1])):
                    if a == n and f[1] != f[2] and (f[0], a) not in seen and b != node:
                        if a in outs and a != node:
                            continue
                        seen.add((f[0], a))
                        ins.append(f[2])
                        if b != "VGND":
                            cur.append(b)
        return set(ins)

    m = {"Q": "Q", "Q_N": "Q_N", "CLK": "CLK", "D": "D", "RESET_B": "RESET_B", "SET_B": "SET_B"}
    for _ in range(20):
        for name, pnode in list(m.items()):
            if name not in desc:
                continue
            unk_names = [i for i in desc[name] if i not in m]
            unk_nodes = [n for n in stack_inputs(pnode) if n not in m.values()]
            if len(unk_names) == 1 and len(unk_nodes) == 1:
                m[unk_names[0]] = unk_nodes[0]
    if set(desc) - set(m):
        raise ValueError(f"{cell}: could not name {sorted(set(desc) - set(m))}")
    ren = {v: k for k, v in m.items() if v != k}
    if bias != "VBP":
        ren[bias] = "TL"
    return rename(t, ren), sorted(desc), ("TL" if bias != "VBP" else "VBP")


def plot_nodes(d, t0, nodes, until_ns, xlabel, title, path, ncol=4, mark=None):
    """Node voltages from t0 - 0.5 ns to t0 + until_ns (a study figure, 80 dpi)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = (d["time"] - t0) * 1e9
    w = (t > -0.5) & (t < until_ns)
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    for n in nodes:
        ax.plot(t[w], d[n][w], label=n, lw=1)
    if mark is not None:
        ax.axhline(mark, color="grey", lw=0.5, ls=":")
    ax.set_xlabel(xlabel)
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, ncol=ncol)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
