"""The report's words that depend on its figures: the verdict, the papers' claims beside the
SKY130 figures, and where a topology misses its own design intent. Every sentence that judges is
computed from the figures, so a fresh run that changes them changes the sentence."""
import math

STYLES = ("static", "cs", "csl", "cbl")
NAMES = {"static": "static CMOS", "cs": "CS-CMOS", "csl": "CSL", "cbl": "CBL", "kit": "kit"}
PAPER = "CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits"
RING = "Design of Ring Oscillator Using CS-CMOS for Mixed Signal SoCs"


def sig(x, n=3):
    """x to n significant digits, never in exponent form (every figure of the report)."""
    if x == 0:
        return "0"
    d = max(0, n - 1 - int(math.floor(math.log10(abs(x)))))
    return f"{x:.{d}f}"


def dfbbp(corner):
    """{style: flop} of the dfbbp_1 flops (and the kit's) at one corner."""
    out = {}
    for f in corner["flops"]:
        if f["short"].endswith("dfbbp_1"):
            out[f["style"]] = f
    return out


def clk2q(f):
    """The slower clock-to-Q edge (s)."""
    return max(f["delays"]["CLK->Q rise"], f["delays"]["CLK->Q fall"])


def span(values, fmt=lambda x: sig(x, 2)):
    lo, hi = min(values), max(values)
    return fmt(lo) if fmt(lo) == fmt(hi) else f"{fmt(lo)}-{fmt(hi)}"


def bounce(f, L, C):
    return next((p for p in f.get("package", []) if abs(p["l_h"] - L) < 1e-12 and abs(p["decap_f"] - C) < 1e-15), None)


def verdict(corners, tt, size):
    rate = tt["flops"][0]["toggle"]["rate_hz"] / 1e6
    head = ["flop", "area um2"]
    for c in corners:
        head += [f"{c['corner']} average uA", "p-p uA", "CLK->Q ps"]
    rows = []
    for s in STYLES + ("kit",):
        f = dfbbp(tt).get(s)
        if f is None:
            continue
        w, h = size[f["short"]]
        r = [f["short"], f"{w * h:.1f}"]
        for c in corners:
            g = dfbbp(c).get(s)
            r += [sig(g["toggle"]["average_a"] * 1e6), sig(g["toggle"]["pp_a"] * 1e6), f"{clk2q(g) * 1e12:.0f}"]
        rows.append(r)
    out = ["## Verdict", "",
           f"The four dfbbp_1 topologies and the kit's, Q toggling at every edge of a {rate:g} MHz clock, 5 fF "
           "on each output; supply current with the bias cell and its reference where the flop has one; "
           "CLK->Q the slower of its two edges:", ""]
    out += ["| " + " | ".join(head) + " |", "|---|" + "---:|" * (len(head) - 1)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    out += [""]
    # Buys: ripple and bounce against the static flop; costs: current, delay, area, hold.
    for c in corners:
        d = dfbbp(c)
        st = d.get("static")
        low = [d[s] for s in ("cs", "csl", "cbl") if s in d]
        if st is None or not low:
            continue
        pp = [st["toggle"]["pp_a"] / f["toggle"]["pp_a"] for f in low]
        avg = [f["toggle"]["average_a"] / st["toggle"]["average_a"] for f in low]
        dl = [clk2q(f) / clk2q(st) for f in low]
        hold = max((f["constraints"]["hold D rise"], f["short"]) for f in low)
        out.append(f"- **{c['corner']}**: against the static dfbbp_1 the current-steered ones cut the "
                   f"supply current's peak-to-peak {span(pp)} times ({', '.join(NAMES[f['style']] + ' ' + sig(st['toggle']['pp_a'] / f['toggle']['pp_a'], 2) + 'x' for f in low)}), "
                   f"at {span(avg)} times its average current and {span(dl)} times its clock-to-Q; "
                   f"the largest hold is {hold[1]}'s {hold[0] * 1e12:.0f} ps (D rise) against "
                   f"{st['constraints']['hold D rise'] * 1e12:.0f} ps.")
    d = dfbbp(tt)
    st = d.get("static")
    if st is not None:
        w0, h0 = size[st["short"]]
        ar = [size[d[s]["short"]][0] * size[d[s]["short"]][1] / (w0 * h0) for s in ("cs", "csl", "cbl") if s in d]
        out.append(f"- **Area**: {span(ar)} times the static dfbbp_1's ({', '.join(NAMES[s] + ' ' + sig(size[d[s]['short']][0] * size[d[s]['short']][1] / (w0 * h0), 2) + 'x' for s in ('cs', 'csl', 'cbl') if s in d)}).")
        b = {s: bounce(f, 10e-9, 1e-12) for s, f in d.items()}
        if all(b.values()):
            worse = [NAMES[s] for s in ("cs", "csl", "cbl") if s in b and b[s]["vdd_pp_v"] > b["static"]["vdd_pp_v"]]
            out.append(f"- **Behind 10 nH, no decap (the rails' own 1 pF)** ({tt['corner']}): on-chip VDD bounce "
                       + ", ".join(f"{NAMES[s]} {sig(b[s]['vdd_pp_v'] * 1e3)} mV" for s in ("static", "cs", "csl", "cbl", "kit") if s in b)
                       + " p-p; " + (f"{', '.join(worse)} bounce{'s' if len(worse) == 1 else ''} more than static CMOS there."
                                     if worse else "every current-steered flop bounces less than static CMOS there."))
    st = d.get("static")
    low = [d[s] for s in ("cs", "csl", "cbl") if s in d]
    if st is not None and low:
        w0, h0 = size[st["short"]]
        b0 = bounce(st, 10e-9, 1e-12)
        bl = [bounce(f, 10e-9, 1e-12) for f in low]
        bounce_txt = (f", {span([b0['vdd_pp_v'] / b['vdd_pp_v'] for b in bl])} times less rail bounce behind 10 nH"
                      if b0 and all(bl) else "")
        hold = max(f["constraints"]["hold D rise"] for f in low)
        out += ["", f"So, on SKY130 at {tt['corner']}: a current-steered dfbbp_1 buys "
                f"{span([st['toggle']['pp_a'] / f['toggle']['pp_a'] for f in low])} times less supply-current "
                f"ripple than the static one{bounce_txt}; it pays with "
                f"{span([f['toggle']['average_a'] / st['toggle']['average_a'] for f in low])} times its average "
                f"current at {rate:g} MHz (a constant current, so the ratio falls as the static flop's clock rises), "
                f"{span([clk2q(f) / clk2q(st) for f in low])} times its clock-to-Q, "
                f"{span([size[f['short']][0] * size[f['short']][1] / (w0 * h0) for f in low])} times its area, "
                f"and a hold of up to {hold * 1e12:.0f} ps. The figures below are the measure of each, per corner."]
    return out


def papers(corners, tt):
    d = dfbbp(tt)
    out = ["## The papers' claims beside SKY130", "",
           "Their figures are for 180 nm (and 90 and 45 nm) gates or ring oscillators, context only; what is "
           f"compared is the claim, with this report's {tt['corner']} figures of the dfbbp_1 flops.", "",
           "| claim (source) | there | here | holds here? |", "|---|---|---|---|"]
    st, cs, csl, cbl = (d.get(s) for s in STYLES)
    if not all((st, cs, csl, cbl)):
        return out + ["", "Not every topology has a result: no comparison."]
    avg = {s: d[s]["toggle"]["average_a"] for s in STYLES}
    pp = {s: d[s]["toggle"]["pp_a"] for s in STYLES}
    dl = {s: clk2q(d[s]) for s in STYLES}
    rate = st["toggle"]["rate_hz"] / 1e6
    r = avg["csl"] / avg["static"], avg["cbl"] / avg["static"]
    out.append(f"| CSL and CBL draw a constant current and at least 10 times the power of CMOS ({PAPER}, Sec. I) "
               f"| - | CSL {sig(r[0], 2)}x, CBL {sig(r[1], 2)}x the static flop's average at {rate:g} MHz | "
               + ("yes, at these clock rates" if min(r) >= 10 else "not at every rate: the ratio falls as the static flop's clock rate rises")
               + " |")
    order_here = sorted(("cs", "csl", "cbl"), key=lambda s: avg[s])
    out.append(f"| CS-CMOS uses less power than CSL and CBL (Sec. IV, Table II: 104.9 / 125.1 / 482.8 at 180 nm) "
               f"| CS-CMOS < CSL < CBL | " + " < ".join(f"{NAMES[s]} {sig(avg[s] * 1e6)} uA" for s in order_here)
               + f" | {'yes' if order_here[0] == 'cs' else 'no'}: "
               + ("each family's current is its bias per gate times its gates; "
                  f"here CBL's pull-ups carry less than the {sig(tt['iref_a'] * 1e6)} uA of the biased gates" if order_here[0] != "cs"
                  else "the bias per gate times the gates") + " |")
    faster = [s for s in ("cs", "csl", "cbl") if dl[s] < dl["static"]]
    out.append(f"| The low-noise families switch faster than CMOS (Sec. IV, Table III) | CS-CMOS 10 ns, CMOS 20.01 ns "
               f"(180 nm) | CLK->Q static {dl['static'] * 1e12:.0f} ps; "
               + ", ".join(f"{NAMES[s]} {dl[s] * 1e12:.0f} ps" for s in ("cs", "csl", "cbl"))
               + f" | {'no' if not faster else 'partly'}: a current-steered gate's rising edge is its bias "
                 "current charging the load (about C x swing / IB), far slower than a static gate's pull-up |")
    ring = sorted(("cs", "csl", "cbl", "static"), key=lambda s: dl[s])
    out.append(f"| Delay order CMOS < CS-CMOS < CSL < CBL ({RING}, Table 1: 0.18 / 4.2 / 8.8 / 27.3 ns) | as stated | "
               + " < ".join(f"{NAMES[s]}" for s in ring)
               + " | " + ("yes" if ring == ["static", "cs", "csl", "cbl"] else
                          f"no: CMOS is the fastest, but {NAMES[ring[1]]} comes before "
                          + " and ".join(NAMES[s] for s in ring[2:])
                          + "; each current-steered flop's delay is its gates' C x swing / I, and the three "
                          "families here share one bias current per gate, not the paper's sizes") + " |")
    lo = min(("cs", "csl", "cbl"), key=lambda s: pp[s])
    out.append(f"| CSL's current spikes are up to two orders of magnitude smaller than static CMOS's (Sec. II-A) "
               f"| 100x | static {sig(pp['static'] * 1e6)} uA p-p, CSL {sig(pp['csl'] * 1e6)} uA "
               f"({sig(pp['static'] / pp['csl'], 2)}x); least: {NAMES[lo]} {sig(pp[lo] * 1e6)} uA | "
               + ("yes" if pp["static"] / pp["csl"] >= 100 else "smaller, but not by 100x: the flop's bias and "
                  "the charge its output and internal nodes draw through the current sources' drain capacitance "
                  "leave tens of microamperes") + " |")
    out.append(f"| At equal average current, CS-CMOS has less supply-current ripple than CMOS (Sec. IV, Fig. 8) "
               f"| - | see *Ripple at equal average current* | see there |")
    out.append("| Output noise density at 1 MHz: CS-CMOS 1.812f, CSL 1.909f, CMOS 43.768a V^2/Hz (Sec. IV, Table IV, "
               "180 nm) | CMOS lowest | not measured: this report measures the supply current and the rails, not "
               "a gate's output noise density | - |")
    out.append(f"| Phase noise of ring oscillators at 1 MHz offset: CS-CMOS -97.54, CSL -90.47, CBL -65.81, CMOS "
               f"-64.08 dBc/Hz ({RING}, Table 1) | CS-CMOS best | not measured: no ring oscillator here | - |")
    b = {s: bounce(d[s], 10e-9, 1e-12) for s in STYLES}
    if all(b.values()):
        noisier = b["csl"]["vdd_pp_v"] > b["static"]["vdd_pp_v"]
        out.append(f"| With about 10 nH in the supply path CSL is noisier than CMOS (the 2005 measurement comparison "
                   f"of CMOS, CSL and CBL substrate noise, cited by {RING}) | CSL noisier | 10 nH, no decap (1 pF rails): static "
                   f"{sig(b['static']['vdd_pp_v'] * 1e3)} mV, CSL {sig(b['csl']['vdd_pp_v'] * 1e3)} mV VDD p-p | "
                   + ("yes" if noisier else "no, not in this bench (one flop on the wire; the comparison measured "
                      "substrate noise of whole circuits)") + " |")
    return out


STUDY = "study/flops/causes.md (its scripts, run at b083530 on the extracted netlists at {})"


def intent(corners, tt):
    """The causes come from the study (a separate set of benches, named with the run); the figures
    in each item's first clause are this report's."""
    d = dfbbp(tt)
    out = ["## Where a topology misses its design intent", "",
           f"Each cause was found, and each fix tried where it says so, with the benches of {STUDY.format(tt['corner'])}; "
           "the figures quoted from there carry *(study)*, the others are this report's.", ""]
    cs, csl, cbl = d.get("cs"), d.get("csl"), d.get("cbl")
    if cs:
        t = cs["toggle"]
        out.append(
            f"- **CS-CMOS: the supply current is not constant.** cs_dfbbp_1 draws {sig(t['average_a'] * 1e6)} uA "
            f"on average with {sig(t['pp_a'] * 1e6)} uA peak-to-peak at {t['rate_hz'] / 1e6:g} MHz. Its bias part "
            "is constant (78.1 uA held with Q high and with Q low *(study)*); the rest are displacement currents "
            "about 0.1 ns after each input edge into capacitance to VPWR: the pfets' n-well junctions and "
            "gate-to-well capacitance (-18..26 uA of the spike) and the extracted wiring to VPWR (-9..14 uA) "
            "*(study)*. CS-CMOS steers the bias current (CS-CMOS: A Low Noise Logic Family for Mixed Signal "
            "Integrated Circuits, Sec. III) but says nothing of charge on capacitance to the supply; a CS gate's "
            "falling edges are fast (nfet pull-downs, not limited by IB), and the 0.1 ns full-swing inputs bring "
            "their own charge. With every M5 an ideal 10 uA source the spikes stay (72..139 uA); with 1 ns input "
            "edges the peak-to-peak falls from 75 to 24 uA *(study, 20 MHz)*. VBP's kick-back through M5 is a "
            "smaller share (the M5 sum moves 8.8 uA p-p, 1.9 with an ideal VBP *(study)*). Fix, not built: the "
            "signal pfets' wells off the measured VPWR (a well pin on a quiet supply, or wells on each gate's X), "
            "wiring away from the rail, local decoupling, VBP decoupled at the mirror.")
        lv = cs["levels"]["Q"]["high"]
        out.append(
            f"- **CS-CMOS: Vx differs between the output states.** The output's high level is Vx with the output "
            f"high ({lv:.3f} V here); with the output low Vx is 1.447..1.454 V, +0.206 V *(study, reset state)*. "
            "Two different diodes set it: M3, a pfet, with the output low; M4, an nfet, with it high. The sizing "
            "matched them at the slow corner (+0.003 V); they part at every other condition (+0.363 V at ff) "
            "*(study)*. No re-sizing holds across corners; a pfet of M3's size gated by the gate's input, in "
            "place of M4, makes Vx equal within 1 mV at tt, ss, ff, sf and fs *(study: the four inverters, DC "
            "only)*.")
        dl = cs["delays"]
        out.append(
            f"- **CS-CMOS: Q_N answers RESET_B late**: {dl['RESET_B->Q_N rise'] * 1e12:.0f} ps against "
            f"{dl['CLK->Q rise'] * 1e12:.0f} ps from CLK to a rising Q. Two IB-limited rises and a slow fall in "
            "series: SFB rises at IB and through the open transmission gate charges S1 as well, S2 falls as S1 "
            "ramps through its threshold, then Q_N rises at IB. Three times the M5 width on SFB and Q_N: 1.94 ns "
            "instead of 3.94 ns *(study, CLK low)*, at 20 uA more per gate.")
        c = cs["constraints"]
        out.append(
            f"- **CS-CMOS: a rising D is captured late**: hold D rise {c['hold D rise'] * 1e12:.0f} ps and setup "
            f"D rise {c['setup D rise'] * 1e12:.0f} ps. The master's input transmission gate closes through its "
            "pfet, gated by CLKI, a CS inverter whose rise is limited by IB: 0.92 ns after the clock edge CLKI is "
            "at 0.42 V and the pfet still passes a full-swing D *(study)*. A D at a CS gate's high level (1.244 V) "
            "is captured only up to 0.14 ns, and with that pfet gated by CLK instead the limit is -0.13 ns "
            "*(study; setup and clock-to-Q not re-checked)*.")
    if csl and cbl:
        out.append(
            f"- **CSL and CBL: the supply current is not constant either** ({sig(csl['toggle']['pp_a'] * 1e6)} and "
            f"{sig(cbl['toggle']['pp_a'] * 1e6)} uA peak-to-peak). The same displacement currents (CSL's CLK pin "
            "has 1.13 fF to VPWR: 20 uA at its edges *(study)*); CSL's 4 um loads kick VBP through their "
            "gate-drain capacitance (load sum 74.6..87.0 uA, 77.9..79.8 with an ideal VBP *(study)*); CBL's "
            "pseudo-NMOS loads work in triode, about 9.3 uA with their output high and 11.3 uA with it low, so "
            "the sum moves while an edge's outputs overlap *(study)*. Fix, not built: a cascode or VBP "
            "decoupling for CSL; a CBL load that stays in saturation at its high level.")
    return out
