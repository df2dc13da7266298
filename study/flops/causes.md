# Why the current-steered flops miss their design intent (tt_025C_1v80)

Every figure here comes from ngspice 45 runs on the extracted netlists (`build/ext/*.pex.spice`),
using the kit's FET models loaded as `flow/char/kitmodels.py` `fet_models` does. The bias comes from the
extracted `biasmirror_1` fed an ideal IREF = 10 uA, unless a variant says otherwise. Loads are 5 fF on Q and Q_N, and
input edges are 0.1 ns full-swing (0 / VDD) ramps. Run the scripts from the repository root. They
write only under `build/study_flops/` (ngspice one thread per run, at most two at a time).
Shared code: `study/flops/common.py` (models, renaming of the extracted nodes, splitting VPWR into
branches) and `study/flops/bench.py` (decks).

| finding | command | output |
|---|---|---|
| 1 supply current | `python3 study/flops/supply.py` (~2 min) | `build/study_flops/supply/results.md`, `cs_base.png` |
| 2 Vx per state | `python3 study/flops/vx.py` (~10 s) | `build/study_flops/vx/results.md` |
| 3 RESET_B -> Q_N | `python3 study/flops/reset.py` (~20 s) | `build/study_flops/reset/results.md`, `reset_clk0.png` |
| 4 hold of a rising D | `python3 study/flops/hold.py` (~1.5 min) | `build/study_flops/hold/results.md`, `hold_rise.png` |

The PNGs in this folder are copies of those plots.

Node names of the extracted cs_dfbbp_1 are the schematic's: the decks rename `a_863_46#` to CLKN, and so on.
The full list is `CS_NODES` in `common.py`, which checks the renamed netlist against the schematic's device roles.
In csl/cbl_dfbbp_1 the gate outputs are named from `flow/lowswing/dfbbp.gates`, found by following each gate's nfet
stack back from Q and Q_N.

## 1. The supply current is not constant (cs_, csl_, cbl_dfbbp_1)

**Measured.** Clock 20 MHz. D changes a quarter period after each falling clock edge, so Q
toggles every cycle. One ideal VDD source (1.80 V) feeds flop + mirror + IREF. Its current is split
by 0 V sources into these branches:
- the mirror;
- IREF;
- each gate's bias device (CS M5, CSL/CBL load);
- the flop's FET bodies on VPWR (n-well), by device class;
- the extracted capacitors to VPWR.

Statistics are taken over two whole cycles (one Q rise, one Q fall).

| cell, variant | avg (uA) | min..max (p-p) | 1 ns running avg | sum of bias devices | n-well bodies | C to VPWR | mirror |
|---|---|---|---|---|---|---|---|
| cs, as built | 98.0 | 67..142 (75) | 95..103 | 74.8..83.6 | -18..26 | -9..14 | 9.3..10.7 |
| cs, input edges 1 ns | 98.0 | 93..117 (24) | 95..102 | 75.1..81.9 | -3..9 | -2..7 | 9.5..10.4 |
| cs, VBP ideal (0.7056 V) | 98.0 | 72..135 (64) | 96..102 | 76.9..78.8 | -17..24 | -9..13 | 9.9 |
| cs, M5 -> ideal 10 uA | 99.9 | 72..139 (67) | 97..104 | 80.0 flat | -15..19 | -11..18 | 8.1..12.6 |
| cs, ideal 10 uA + 1 ns edges | 99.9 | 95..115 (20) | 97..103 | 80.0 flat | -3..7 | -2..7 | 8.8..11.2 |
| csl, as built | 98.6 | 66..135 (69) | 95..108 | 74.6..87.0 | -5..13 | -24..26 | 9.2..11.0 |
| csl, input edges 1 ns | 98.6 | 94..113 (19) | 95..108 | 75.2..86.9 | -1..6 | -3..4 | 9.5..10.9 |
| csl, VBP ideal | 98.6 | 71..128 (57) | 96..102 | 77.9..79.8 | -4..12 | -23..25 | 9.9 |
| csl, loads -> ideal 10 uA + 1 ns edges | 99.9 | 96..106 (10) | 98..102 | 80.0 flat | 0 | -4..5 | 9.2..12.2 |
| cbl, as built | 100.3 | 82..121 (39) | 99..103 | 77.4..85.5 | -1..3 | -11..13 | 7.0..13.1 |
| cbl, input edges 1 ns | 100.3 | 98..110 (12) | 99..103 | 79.3..84.4 | -0..1 | -1..5 | 9.4..10.3 |
| cbl, loads -> ideal 10 uA | 99.9 | 85..117 (32) | 99..101 | 80.0 flat | 0 | -12..15 | 7.0..13.1 |

The DC part is constant. The bias current held before each clock edge is 78.10 uA with Q high and
78.08 uA with Q low (cs). It is 78.38 / 78.35 uA (csl) and 79.84 / 79.84 uA (cbl). IREF is 10.00 uA flat.
The average is therefore right (8 gates x ~9.8 uA + mirror + IREF ≈ 98 uA). The variation is a set of
spikes, each about 0.1 ns after an input edge: 142 uA after CLK rises, and 67..130 uA at the D edges.
Averaged over 1 ns, the current of cs stays within 95..103 uA.

**Cause, cs_dfbbp_1.** The spikes are displacement currents. CS-CMOS keeps the *bias*
current steered and constant (CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. III), but it
says nothing about charge stored on capacitance *to VPWR*. Every p+ diffusion of the cell's pfets sits in the n-well on VPWR,
and so does every gate-to-well capacitance. Every wire also has extracted capacitance to the VPWR rail. A node that
falls fast discharges that capacitance to VGND, and VDD then supplies the charge. In a CS gate the falls are
the fast edges: nfet pull-downs, not limited by IB. The 0.1 ns full-swing inputs add their own
charge: CLK and D reach the TG diffusions and the pfet gates directly.

The evidence:
- Replacing every M5 by an ideal 10 uA source leaves 72..139 uA, although the M5 sum is then 80.0 uA flat.
- At the peak after CLK rises, CLKN falls at 9.8 V/ns. Its 1.00 fF extracted to VPWR alone carries 9.8 uA.
  The current rebuilt as C*dV/dt over the probed nodes matches the measured C-to-VPWR branch (14.4 uA).
- The n-well currents by device class are: transmission gates -11..11, pull-up pfets -5..8, M5 (X-node
  drains) -4..10, M3 -1..5 uA.
- Slowing the input edges to 1 ns cuts the peak-to-peak from 75 to 24 uA.

Two smaller shares:
- **VBP kick-back.** VBP moves 700.2..708.8 mV, kicked through M5's gate-drain and the extracted VBP-X capacitance
  (0.65..0.84 fF per gate). All 8 M5 move together: with VBP ideal, the M5 sum shrinks from 8.8 to 1.9 uA p-p.
- **The mirror's own current** moves by 1.4 uA p-p.

Layout and topology split this way: about a third of the spike current comes from the extracted wire capacitance to VPWR (-9..14 uA),
and the rest from the devices' own n-well junction and gate capacitance (-18..26 uA).

**Cause, csl_dfbbp_1.** CSL has the same displacement mechanism. The largest term is at the clock pin: CLK drives
three NAND3 stacks of 2 um nfets and has 1.13 fF extracted to VPWR. At 18 V/ns that makes 20 uA. The loads' drains
(the outputs, 1.1 V swing) sit in the n-well (-5..13 uA).

On the bias side, VBP kick-back dominates. The 4 um loads' gate-drain capacitance sees the full output swing, so
VBP moves 696..709.5 mV. The load sum swings 74.6..87.0 uA, against 77.9..79.8 uA with VBP ideal. This matches
the kick-back noted in `study/csl/csl_cbl_notes.md`.

**Cause, cbl_dfbbp_1.** CBL has no VBP, and its tie-low TL moves only -24..+7 mV. Its bias-side variation is the
pseudo-NMOS load itself. The load runs in triode (VSD = VDD - Vout), so each load carries about 9.3 uA with its output high and
about 11.3 uA with it low. The static sum is the same in both Q states, because four outputs are low
either way. During an edge, a falling node (fast) and its complement's rise (IB-limited) overlap, and more
outputs are low at once. At the 84.4 uA maximum (1 ns edges), N4, QI and Q are low together and N2 is halfway.
Ideal 10 uA loads make the sum flat (80.0 uA). The rest is displacement current:
- the CLK pin (0.35 fF) and N2 (1.58 fF) to VPWR;
- the mirror, which CBL does not use. It still moves 7.0..13.1 uA because the cell's coupling to its VBP pin kicks it.

**Fix.**
1. *Checked, as a bench condition:* drive the flops as a CS or low-swing system would, with
   slower, reduced-swing inputs. With 1 ns edges the p-p falls to 24 (cs), 19 (csl) and 12 (cbl) uA.
2. *Not simulated:*
   - Take the signal pfets' n-well off the measured VPWR: give the cell a separate VPB well pin on a quiet,
     decoupled supply, or put each CS gate's pull-up pfets and M3 in a well tied to that gate's X node.
   - Route the signal wires away from the VPWR rail, since the extracted wire-to-VPWR capacitance is about a third of the spike current.
   - Add local VPWR-VGND decoupling. The charge is zero-mean per edge (1 ns running average 95..103 uA), so a local
     decap behind the rail resistance absorbs it.
3. *VBP kick-back:* decouple VBP to VPWR at the mirror, or cascode M5 / the CSL load so that their drains' swing does not reach VBP.
   This is shown only through the ideal-VBP proxy (M5 sum 8.8 -> 1.9 uA p-p, csl loads 12.4 -> 1.9 uA p-p); the capacitor
   itself was not simulated.
4. *CBL:* a load that stays in saturation at VOH (for example a longer L with a lower VOH, or a cascode) would remove the
   9.3 / 11.3 uA state dependence. Not simulated. A CBL row should also not carry a mirror on its VBP.

## 2. Vx differs by 0.21 V between the output states

**Measured.** This is a DC operating point of the extracted cs_dfbbp_1 held in reset (outputs CLKN, M2, SFB, Q_N high;
CLKI, MFB, S2, Q low). At tt 25 C 1.80 V, Vx is 1.447..1.454 V with the output low and 1.244 V with the output high,
a difference of +0.206 V. The output's high level is Vx(high) = 1.244 V.

**Cause.** In each state a different diode sets Vx, as the schematic header of `cs_inv_1` and its sizing report state:
- output low: M3, a pfet 0.42/0.40 with its body on VPWR, so Vx = |VGS3(IB)|;
- output high: M4, an nfet 0.42/1.95, so Vx = VGS4(IB).

`shsize` sized both at their binding corner, ss_100C_1v60 (`build/reports/size_cs_inv_1.md`). There they match:
1.381 V in both states, +0.003 V. An nfet diode and a pfet diode do not track across temperature, process or VDD, so they
part everywhere else:

| | tt 25 C 1.80 | ss 100 C 1.60 | ff -40 C 1.95 | sf 25 C | fs 25 C | tt 100 C | tt -40 C | tt 1.60 V | tt 1.95 V |
|---|---|---|---|---|---|---|---|---|---|
| flop, Vx low - Vx high (V) | +0.206 | +0.003 | +0.363 | +0.325 | +0.088 | +0.069 | +0.321 | +0.176 | +0.225 |
| diodes alone at 10 uA, M3 - M4 (V) | +0.215 | -0.010 | +0.374 | +0.339 | +0.091 | +0.078 | +0.330 | +0.183 | +0.238 |

The two diodes alone (ideal 10 uA, no flop, no mirror) reproduce the flop's difference to within 10 mV.
The difference is mostly temperature: 25 -> 100 C at tt takes it from 0.215 to 0.078 V. Process comes next (sf/fs).
VDD contributes through M3's body effect: M3's |VGS| is 1.463 V with its body on VPWR and 1.395 V with its body on its source.
The mirror plays no part: with every M5 replaced by an ideal 10 uA source, the difference is +0.211 V.

**Fix.** Re-sizing cannot fix it across corners. M4 L = 3.5 (a modified copy) makes tt match (-0.037 V), but the
difference then spans -0.153..+0.164 V over ss/ff/sf/fs, and at ss it puts the high level at 1.493 V, 0.107 V from VDD.

A topology change does fix it. Set both states with the same device: replace M4 by a pfet of M3's size, from X to VGND,
gated by the gate's *input*. When the output is high the input is low, and this pfet is the diode. In a modified copy,
applied to the four inverters (CLKN, CLKI, Q, Q_N), Vx is equal in both states to better than 1 mV at tt, ss, ff, sf and fs.
For example, 1.454 / 1.454 V at tt.

Not checked:
- the NAND2 gates, where the two input pfets in parallel would set Vx when both inputs are low;
- the transient behaviour and delays with this change;
- that the output high level then becomes Vx = |VGS3| (1.454 V at tt, leaving 0.213 V of headroom at ss as now).

## 3. Q_N answers RESET_B in ~4 ns

**Measured.** Extracted cs_dfbbp_1, tt, D = 1 captured at a clock edge, then RESET_B falls (0.1 ns). The delay to Q_N
rising through 0.9 V is 3.94 ns with CLK low and 4.49 ns with CLK high. For comparison, in the same bench
clock-to-Q (rise, 0.9 V) is 2.89 ns and clock-to-Q_N (fall) is 3.41 ns.

**Cause.** The reset path has two rising edges limited by IB, plus a fall driven by a slowly rising input. With CLK low:
1. RESET_B turns on SFB's pull-up. SFB rises at IB (10 uA) and, through the open SFT TG, charges S1 and S1's fan-out
   with the same current. SFB reaches 50 % at 1.00 ns and S1 at 1.82 ns.
2. S2 falls only as S1 ramps through its threshold (2.80 ns).
3. Q_N then rises at IB into 5 fF plus its own capacitance, and crosses 0.9 V at 3.94 ns.

With CLK high the path runs through M2 (IB) and the SIN TG instead: 4.49 ns. Clock-to-Q has a single IB-limited rise
after a TG path that is already settled.

The evidence:
- With M5 three times wider on SFB and Q_N only (a modified copy, IB x3), the delay is 1.94 ns with CLK low, where both of
  those gates are on the path. With CLK high it is 3.84 ns; there M2, which was not widened, is on the path.
- With VBP ideal, the delay is 4.00 ns, so the mirror has no share.

**Fix.** More bias current in the gates on the reset path (SFB, M2, Q_N). The check above also shows the cost:
- 20 uA more per gate at x3;
- M4 must be re-sized with it, because at IB x3 Q_N's high level rises to 1.539 V.

A cheaper topology exists, making Q_N a CS NAND2(S2, RESET_B) so that RESET_B raises Q_N in one IB-limited stage. It was
not simulated, and it would change the state with both SET_B and RESET_B low to Q_N = 1, which the cell's `.func` does not allow.

## 4. A rising D is still captured ~0.9 ns after the clock edge

**Measured.** Extracted cs_dfbbp_1, tt, CLK rising at 10 ns. D changes at 10 ns + delta, and bisection (10 ps) finds the
last delta for which Q has the new D at the end of the clock-high phase. A rising full-swing D (0 -> 1.8 V) is still captured
when it crosses 0.9 V **0.92 ns** after CLK crosses 0.9 V. A falling D is captured only up to -0.27 ns.

**Cause.** The master's input TG opens and closes through its pfet, gated by CLKI. CLKI is a CS inverter of CLKN:
CLKN falls fast after CLK rises, but CLKI rises at IB into the four TG gates and its wiring. When D arrives 0.92 ns late,
CLKI is still at 0.418 V, so the pfet, with D = 1.8 V on its source, is fully on (VSG ≈ 1.4 V). A falling D has to pass the
nfet, gated by CLKN, and that nfet turns off within the CLK edge; hence the asymmetry.

The checks:
- With D's high level at 1.244 V (the high level of a CS output driving D), the limit is 0.14 ns. Most of the 0.9 ns comes
  from a full-swing D, which the pfet stops only once CLKI > D - |VTp|.
- With the pfet gated by CLK instead of CLKI (a modified copy), the limit is -0.13 ns.
- With VBP ideal, the limit is 0.94 ns, so the mirror has no share.

**Fix.** Gate the master input TG's pfet with CLK directly, not with CLKI, which is IB-limited. This was checked for the hold of a
rising D only. Not checked with this change: setup time, clock-to-Q, and the case where CLK itself comes at CS level (1.24 V)
from a CS driver. The other option, a faster CLKI rise through larger IB in CLKI, costs static current and was not simulated.

## What was not checked

- Corners other than tt, for findings 1, 3 and 4.
- Other clock rates: the 50 MHz case was not re-run.
- The static dfbbp_1: no run here (doc/report.md has its figures).
- The hand schematics: every run here is on the extracted netlists. Layout and devices are separated only through the
  extracted-C-to-VPWR branch versus the n-well branches.
- Mismatch.
- The fixes marked "not simulated" above.

The 20 MHz peak-to-peak here (75 uA, cs) is lower than the ~98 uA of a first run quoted when this study was asked
for, whose sampling and window are not known. The statistics here use two cycles of data linearized at 5 ps; the
report's bench (doc/report.md), with its own stimulus timing, finds 65-68 uA at 20 and 50 MHz.
