"""Deck builder of the flop studies: one extracted flop (VPWR split into measured branches, see
common.split_supply), biased from the extracted biasmirror_1 fed IREF = 10 uA, D toggling every
clock cycle so that Q toggles every cycle. Every supply branch has its own 0 V source from the
one ideal VDD source, so that their sum is what a single VDD source of flop + mirror + IREF
delivers:
  mir    the mirror's VPWR and VPB pins        iref   the ideal 10 uA reference source
  src_<g> the bias devices of gate g (CS M5 / CSL load / CBL load)
  nw_<class> flop FET bodies on VPWR (n-well), by device class (bias, pullup, m3, tg)
  cvp    extracted capacitors to VPWR
  oth    other device terminals on VPWR (CBL tie-low pfet)
Also measured: ivbp, the current from the mirror's VBP into the flop's VBP pin.

Options (keyword arguments of deck()):
  vbp="mirror" | "ideal"     ideal: the flop's VBP pin on an ideal source at the mirror's DC
                             value (the mirror still runs and is counted, on its own VBP node)
  bias="fet" | "isrc"        isrc: every bias device replaced by an ideal IB source
                             (VPWR -> gate node), IB = `ib`
  period, tr (input edges), cl (load on Q and Q_N), ncyc, corner.
"""
import re

import numpy as np

import common as c

OUT_V = ["CLK", "D", "Q", "Q_N", "vbp_f"]


def strip_bias(text, bias_gate):
    """Remove the bias devices (pfets with gate bias_gate and a terminal on a VPWR_SRC_ net)."""
    out = []
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and "pfet" in f[5] and f[2] in bias_gate and \
                (f[1].startswith("VPWR_SRC_") or f[3].startswith("VPWR_SRC_")):
            continue
        out.append(ln)
    return "\n".join(out)


def flop_text(cell, bias="fet", ib=10e-6):
    """(subckt text, ports, extra ports, gate names, internal nodes to probe, bias gate)."""
    if cell == "cs_dfbbp_1":
        t = c.cs_named()
        gates, bg = c.CS_GATES, "VBP"
        groups = {"X_" + g: g for g in gates}
        probes = ["CLKN", "CLKI", "M1", "M2", "S1", "S2", "SFB", "MFB"] + ["X_" + g for g in gates]
    else:
        t, gates, bg = c.lowswing_named(cell)
        groups = {g: g for g in gates}
        probes = [g for g in gates if g not in ("Q", "Q_N")] + (["TL"] if bg == "TL" else [])
    xs = set(groups)

    def body_class(f):
        d, g, s_ = f[1], f[2], f[3]
        if g == bg:
            return "bias"            # CS M5 / CSL, CBL load: drain on X (CS) or on the output
        if "VGND" in (d, s_):
            return "m3"              # CS M3 (X -> VGND)
        if d in xs or s_ in xs:
            return "pullup"          # CS gate pull-up pfets (source on X, drain on the output)
        return "tg"                  # CS transmission gates; CBL tie-low pfet
    s, ports, extra = c.split_supply(t, "dut_" + cell, groups, bias_gate=(bg,),
                                     body_class=body_class)
    if bias == "isrc":
        s = strip_bias(s, (bg,))
        # an ideal source per gate from its VPWR_SRC_ port into the node the bias device fed
        lines = s.rstrip().splitlines()
        assert lines[-1].strip().lower() == ".ends"
        for node, g in groups.items():
            lines.insert(-1, f"IB_{g} VPWR_SRC_{g} {node} {ib}")
        s = "\n".join(lines) + "\n"
    return s, ports, extra, gates, probes, bg


def deck(cell, period=50e-9, tr=0.1e-9, cl="5f", ncyc=4, corner=None, vbp="mirror",
         bias="fet", vbp_value=None, tstep="5p", extra_lines="", probes_extra=()):
    corner = corner or c.TYPICAL
    sec, temp, vdd = c.CORNERS[corner]
    s, ports, extra, gates, probes, bg = flop_text(cell, bias)
    t0 = 10e-9
    clk = c.pwl_clock(period, t0, tr, ncyc + 1, vdd)
    # D changes a quarter period after each falling clock edge -> Q toggles every cycle
    dsteps = [(t0 + k * period + 0.75 * period, vdd if k % 2 == 0 else 0) for k in range(ncyc + 1)]
    d = c.pwl_steps(dsteps, tr, 0)
    tstop = t0 + (ncyc + 0.5) * period
    conn = {"VGND": "0", "VPWR": "vdd_oth", "VBP": "vbp_f", "CLK": "CLK", "D": "D",
            "RESET_B": "RESET_B", "SET_B": "SET_B", "Q": "Q", "Q_N": "Q_N"}
    br = []
    for e in extra:
        n = {"VPWR_C": "cvp", "VPWR_OTHER": "oth"}.get(e, None)
        if e.startswith("VPWR_NW_"):
            n = "nw_" + e[len("VPWR_NW_"):]
        elif n is None:
            n = "src_" + e[len("VPWR_SRC_"):]
        conn[e] = "vdd_" + n
        br.append(n)
    br = sorted(set(br))
    inst = "Xdut " + " ".join(conn[p] for p in ports + extra) + " dut_" + cell
    lines = [f"* {cell} supply-current split, {corner}, clock {1e-6 / period:.0f} MHz, edges {tr * 1e9:g} ns, CL {cl}",
             c.fet_models(sec), f".temp {temp}", s,
             f'.include "{c.pex_path("biasmirror_1")}"',
             f"Vdd vdd 0 {vdd}",
             "Vb_mir vdd vdd_mir 0", "Vb_iref vdd vdd_iref 0",
             "Iref vdd_iref iref 10u",
             "Xbias 0 vdd_mir vbpm 0 vdd_mir iref " + c.LIB + "biasmirror_1"]
    for b in br:
        lines.append(f"Vb_{b} vdd vdd_{b} 0")
    if vbp == "mirror":
        lines.append("Vivbp vbpm vbp_f 0")
    else:
        lines.append(f"Vivbp vbp_f 0 {vbp_value}")
    lines += [inst, f"CLQ Q 0 {cl}", f"CLQN Q_N 0 {cl}",
              f"VCLK CLK 0 {clk}", f"VD D 0 {d}",
              f"VR RESET_B 0 PWL(0 0 4n 0 {4e-9 + tr:.4e} {vdd})", f"VS SET_B 0 {vdd}",
              extra_lines]
    vecs = ["-i(Vdd)", "i(Vb_mir)", "i(Vb_iref)"] + [f"i(Vb_{b})" for b in br] + \
        ["i(Vivbp)", "-i(VCLK)", "-i(VD)"] + [f"v({n})" for n in OUT_V] + \
        [f"v(vbpm)"] + [f"v(xdut.{p.lower()})" for p in probes] + list(probes_extra)
    names = ["itot", "mir", "iref"] + br + ["ivbp", "iclk", "id"] + OUT_V + ["VBPM"] + probes + \
        [re.sub(r"\W", "_", p) for p in probes_extra]
    ctl = [".control", "set ngbehavior=hsa", "set wr_singlescale", "set wr_vecnames",
           f"tran {tstep} {tstop:.4e} 0 10p", "linearize"]
    for n, v in zip(names, vecs):
        ctl.append(f"let s_{n} = {v}")
    ctl.append("wrdata out.txt " + " ".join(f"s_{n}" for n in names))
    ctl += ["quit", ".endc", ".end"]
    info = {"t0": t0, "period": period, "ncyc": ncyc, "branches": br, "gates": gates,
            "probes": probes, "vdd": vdd}
    return "\n".join(lines + ctl) + "\n", info


def load(data):
    """Strip the s_ prefix of wrdata columns."""
    return {k[2:] if k.startswith("s_") else k: v for k, v in data.items()}


def window(d, info, first=2, n=2):
    """Mask of cycles first .. first+n-1 (whole cycles from a rising clock edge - 1 ns)."""
    t = d["time"]
    a = info["t0"] + first * info["period"] - 1e-9
    return (t >= a) & (t < a + n * info["period"])


def stats(x, m):
    return float(np.mean(x[m])), float(np.min(x[m])), float(np.max(x[m]))



def plain_deck(text, stim, probes, tstop, corner=None, vbp="mirror", vbp_value=None,
               cl="5f", tstep="2p", title="flop bench"):
    """A deck of one flop subckt `text` (ports VGND VPWR VBP CLK D RESET_B SET_B Q Q_N, as the
    extracted netlists), biased from the extracted mirror (or an ideal VBP), inputs from `stim`
    (dict pin -> source spec), 5 fF on Q and Q_N; writes the probed node voltages."""
    corner = corner or c.TYPICAL
    sec, temp, vdd = c.CORNERS[corner]
    name, ports = c.subckt_ports(text)
    conn = {"VGND": "0", "VPWR": "vdd", "VBP": "vbp", "Q": "Q", "Q_N": "Q_N"}
    lines = [f"* {title}", c.fet_models(sec), f".temp {temp}", text,
             f'.include "{c.pex_path("biasmirror_1")}"', f"Vdd vdd 0 {vdd}"]
    if vbp == "mirror":
        lines += ["Iref vdd iref 10u", f"Xbias 0 vdd vbp 0 vdd iref {c.LIB}biasmirror_1"]
    else:
        lines.append(f"Vvbp vbp 0 {vbp_value}")
    for p, spec in stim.items():
        lines.append(f"V{p} {p} 0 {spec}")
        conn[p] = p
    lines += ["Xdut " + " ".join(conn[p] for p in ports) + " " + name,
              f"CLQ Q 0 {cl}", f"CLQN Q_N 0 {cl}"]
    vec = []
    for p in probes:
        v = f"v({p})" if p in conn.values() or p in ("vbp",) else f"v(xdut.{p.lower()})"
        vec.append((re.sub(r"\W", "_", p), v))
    lines += [".control", "set ngbehavior=hsa", "set wr_singlescale", "set wr_vecnames",
              f"tran {tstep} {tstop:.4e} 0 5p", "linearize"]
    lines += [f"let s_{n} = {v}" for n, v in vec]
    lines += ["wrdata out.txt " + " ".join(f"s_{n}" for n, _ in vec), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cross(t, y, lev, after=0.0, rising=True):
    """First time after `after` that y crosses lev in the given direction (linear interp.)."""
    m = t >= after
    tt, yy = t[m], y[m]
    s = (yy >= lev) if rising else (yy <= lev)
    idx = np.nonzero(s[1:] & ~s[:-1])[0]
    if not len(idx):
        return None
    i = idx[0]
    return float(tt[i] + (lev - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))
