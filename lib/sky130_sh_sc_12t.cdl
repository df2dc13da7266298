* sky130_sh_sc_12t: hand-written transistor-level schematics (LVS references)

* sky130_sh_sc_12t__buf_2: non-inverting buffer, X = A. Hand-written schematic.
* Topology: input inverter A -> XB (small), output inverter XB -> X made of two parallel
* nfets and two parallel pfets (drive 2: about twice inv_1).
* Sizes: input stage n 0.42 / p 0.64; output stage 2 x n 0.64 and 2 x p 0.84
* (1.28 / 1.68 total). The output stage's gate width (2.96 um) is ~2.8x the input stage's
* (1.06 um), a fanout near the optimum for two stages, and the input load stays ~ inv_1's.
.subckt sky130_sh_sc_12t__buf_2 A X VGND VNB VPB VPWR VBP
XMN0 XB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 XB A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP2 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

* sky130_sh_sc_12t__dfbbp_1: positive-edge D flip-flop with active-low async reset RESET_B
* and set SET_B, outputs Q and Q_N. Static CMOS, transmission-gate master-slave with NAND
* loops. Hand-written schematic.
*
* Topology (32 devices):
*   clock:   CLKN = !CLK, CLKI = !CLKN
*   master (transparent while CLK = 0):
*     TG_MIN  D  -> M1   on CLK=0 (n gate CLKN, p gate CLKI)
*     M2  = NAND(M1, RESET_B)            forward gate, M2 = !D when both controls are high
*     MFB = NAND(M2, SET_B), TG_MFB MFB -> M1 on CLK=1, closes the master loop
*   slave (transparent while CLK = 1):
*     TG_SIN  M2 -> S1   on CLK=1 (n gate CLKI, p gate CLKN)
*     S2  = NAND(S1, SET_B)              forward gate, S2 = Q normally
*     SFB = NAND(S2, RESET_B), TG_SFB SFB -> S1 on CLK=0, closes the slave loop
*   outputs: Q = !S1, Q_N = !S2
* Reset (RESET_B=0, SET_B=1): M2 = 1; S1 = 1 (slave holding via SFB, or passing M2): Q=0, Q_N=1.
* Set   (SET_B=0, RESET_B=1): S2 = 1 and S1 = 0 (slave holding); with CLK=1 the master
*   holds M1 = 1, M2 = 0 and the slave passes S1 = 0: Q=1, Q_N=0.
* SET_B AND RESET_B BOTH LOW: every NAND with a low control outputs 1, so M1 = M2 = 1 (when
*   the master holds) and S1 = S2 = 1 in either clock phase: Q = 0 AND Q_N = 0 (both outputs
*   low, Q_N is then not the complement of Q). When one control is released first, the
*   other one wins: releasing RESET_B first leaves the set state (Q=1, Q_N=0), releasing
*   SET_B first leaves the reset state (Q=0, Q_N=1). Releasing both together is a race
*   (the Verilog model gives X).
* Sizes (L = 0.15): clock inverters n 0.42 / p 0.64; TGs n 0.42 / p 0.42; forward NANDs
* n 0.64 (series) / p 0.42; feedback NANDs n 0.42 / p 0.42; output inverters n 0.64 / p 0.84.
.subckt sky130_sh_sc_12t__dfbbp_1 CLK D RESET_B SET_B Q Q_N VGND VNB VPB VPWR VBP
* clock phases
XMN_CKN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_CKN CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN_CKI CLKI CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_CKI CLKI CLKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master input TG (CLK=0)
XMN_MIN M1 CLKN D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_MIN M1 CLKI D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master forward NAND(M1, RESET_B) -> M2
XMN_M2A M2 M1 M2_NS VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN_M2R M2_NS RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP_M2A M2 M1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_M2R M2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master feedback NAND(M2, SET_B) -> MFB and TG MFB -> M1 (CLK=1)
XMN_MFA MFB M2 MFB_NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_MFS MFB_NS SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_MFA MFB M2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_MFS MFB SET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN_MFT M1 CLKI MFB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_MFT M1 CLKN MFB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input TG M2 -> S1 (CLK=1)
XMN_SIN S1 CLKI M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SIN S1 CLKN M2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave forward NAND(S1, SET_B) -> S2
XMN_S2A S2 S1 S2_NS VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN_S2S S2_NS SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP_S2A S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_S2S S2 SET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave feedback NAND(S2, RESET_B) -> SFB and TG SFB -> S1 (CLK=0)
XMN_SFA SFB S2 SFB_NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_SFR SFB_NS RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SFA SFB S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_SFR SFB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN_SFT S1 CLKN SFB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SFT S1 CLKI SFB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverters
XMN_Q Q S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP_Q Q S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN_QN Q_N S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP_QN Q_N S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

* sky130_sh_sc_12t__dfrtp_1: positive-edge D flip-flop with active-low async reset RESET_B.
* Static CMOS, transmission-gate master-slave with NAND loops. Hand-written schematic.
*
* Topology (26 devices):
*   clock:   CLKN = !CLK, CLKI = !CLKN  (the TGs' two phases, generated inside the cell)
*   master (transparent while CLK = 0):
*     TG_MIN  D  -> M1   on CLK=0 (n gate CLKN, p gate CLKI)
*     M2  = NAND(M1, RESET_B)            forward gate, M2 = !D while RESET_B = 1
*     MFB = !M2, TG_MFB MFB -> M1        on CLK=1, closes the master loop
*   slave (transparent while CLK = 1):
*     TG_SIN  M2 -> S1   on CLK=1 (n gate CLKI, p gate CLKN)
*     S2  = !S1                          forward gate
*     SFB = NAND(S2, RESET_B), TG_SFB SFB -> S1 on CLK=0, closes the slave loop
*   output:  Q = !S1
* Reset: RESET_B = 0 forces M2 = 1 (master, either clock phase: with CLK=0 the forward
* NAND drives M2 directly; with CLK=1 it holds the loop), and SFB = 1 forces S1 = 1 in the
* slave when it holds (CLK=0); with CLK=1 the slave follows the forced M2 = 1. So Q = 0 in
* both phases. Release: the loops keep the reset state until the next rising CLK edge.
* SET_B / RESET_B both low: not applicable (this cell has no SET_B).
* Sizes (L = 0.15 everywhere): clock inverters n 0.42 / p 0.64; TGs n 0.42 / p 0.42;
* forward gates (drive the next TG and node): NAND n 0.64 (series) / p 0.42, inverter
* n 0.42 / p 0.64; feedback gates minimum n 0.42 / p 0.42 (they only hold a node whose
* input TG is off, so they need no strength); output inverter n 0.64 / p 0.84 (~ inv_1).
.subckt sky130_sh_sc_12t__dfrtp_1 CLK D RESET_B Q VGND VNB VPB VPWR VBP
* clock phases
XMN_CKN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_CKN CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN_CKI CLKI CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_CKI CLKI CLKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master input TG (CLK=0)
XMN_MIN M1 CLKN D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_MIN M1 CLKI D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master forward NAND(M1, RESET_B) -> M2
XMN_M2A M2 M1 M2_NS VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN_M2R M2_NS RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP_M2A M2 M1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_M2R M2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master feedback inverter M2 -> MFB and TG MFB -> M1 (CLK=1)
XMN_MFB MFB M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_MFB MFB M2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN_MFT M1 CLKI MFB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_MFT M1 CLKN MFB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input TG M2 -> S1 (CLK=1)
XMN_SIN S1 CLKI M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SIN S1 CLKN M2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave forward inverter S1 -> S2
XMN_S2 S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_S2 S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave feedback NAND(S2, RESET_B) -> SFB and TG SFB -> S1 (CLK=0)
XMN_SFA SFB S2 SFB_NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_SFR SFB_NS RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SFA SFB S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_SFR SFB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN_SFT S1 CLKN SFB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SFT S1 CLKI SFB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter
XMN_Q Q S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP_Q Q S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

* sky130_sh_sc_12t__dfstp_1: positive-edge D flip-flop with active-low async set SET_B.
* Static CMOS, transmission-gate master-slave with NAND loops. Hand-written schematic.
*
* Topology (26 devices):
*   clock:   CLKN = !CLK, CLKI = !CLKN
*   master (transparent while CLK = 0):
*     TG_MIN  D  -> M1   on CLK=0 (n gate CLKN, p gate CLKI)
*     M2  = !M1                          forward gate
*     MFB = NAND(M2, SET_B), TG_MFB MFB -> M1 on CLK=1, closes the master loop
*   slave (transparent while CLK = 1):
*     TG_SIN  M2 -> S1   on CLK=1 (n gate CLKI, p gate CLKN)
*     S2  = NAND(S1, SET_B)              forward gate, S2 = Q while SET_B = 1
*     SFB = !S2, TG_SFB SFB -> S1        on CLK=0, closes the slave loop
*   output:  Q = !S1
* Set: SET_B = 0 forces S2 = 1, hence S1 = 0 and Q = 1, while the slave holds (CLK=0);
* while CLK=1 the master holds and MFB = 1 forces M1 = 1, M2 = 0, which the transparent
* slave passes to S1 = 0: Q = 1 in both phases. Release: the state is kept until the next
* rising CLK edge.
* SET_B / RESET_B both low: not applicable (this cell has no RESET_B).
* Sizes (L = 0.15): as dfrtp_1: clock inverters n 0.42 / p 0.64; TGs n 0.42 / p 0.42;
* forward gates NAND n 0.64 (series) / p 0.42, inverter n 0.42 / p 0.64; feedback gates
* n 0.42 / p 0.42; output inverter n 0.64 / p 0.84.
.subckt sky130_sh_sc_12t__dfstp_1 CLK D SET_B Q VGND VNB VPB VPWR VBP
* clock phases
XMN_CKN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_CKN CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN_CKI CLKI CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_CKI CLKI CLKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master input TG (CLK=0)
XMN_MIN M1 CLKN D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_MIN M1 CLKI D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master forward inverter M1 -> M2
XMN_M2 M2 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_M2 M2 M1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master feedback NAND(M2, SET_B) -> MFB and TG MFB -> M1 (CLK=1)
XMN_MFA MFB M2 MFB_NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_MFS MFB_NS SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_MFA MFB M2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_MFS MFB SET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN_MFT M1 CLKI MFB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_MFT M1 CLKN MFB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input TG M2 -> S1 (CLK=1)
XMN_SIN S1 CLKI M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SIN S1 CLKN M2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave forward NAND(S1, SET_B) -> S2
XMN_S2A S2 S1 S2_NS VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN_S2S S2_NS SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP_S2A S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP_S2S S2 SET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave feedback inverter S2 -> SFB and TG SFB -> S1 (CLK=0)
XMN_SFB SFB S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SFB SFB S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN_SFT S1 CLKN SFB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SFT S1 CLKI SFB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter
XMN_Q Q S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP_Q Q S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

* sky130_sh_sc_12t__fill_1: filler, 1 site(s): rails, wells and the VBP track only.
.subckt sky130_sh_sc_12t__fill_1 VGND VNB VPB VPWR VBP
.ends

* sky130_sh_sc_12t__fill_2: filler, 2 site(s): rails, wells and the VBP track only.
.subckt sky130_sh_sc_12t__fill_2 VGND VNB VPB VPWR VBP
.ends

* sky130_sh_sc_12t__inv_1: static CMOS inverter, Y = !A. Hand-written schematic (LVS reference).
* Sizes: nfet 0.65/0.15, pfet 1.00/0.15 (pfet ~1.5x for roughly equal edges at tt).
.subckt sky130_sh_sc_12t__inv_1 A Y VGND VNB VPB VPWR VBP
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends

* sky130_sh_sc_12t__nand2_1: static CMOS 2-input NAND, Y = !(A & B). Hand-written schematic.
* Topology: two nfets in series Y -> NAB -> VGND (A at the output end, B at the rail end),
* two pfets in parallel Y -> VPWR.
* Sizes: series nfets 0.64/0.15 each (stack ~ one 0.32 device), parallel pfets 0.84/0.15
* each (one pfet alone ~ 1.3x the stack's strength, since holes are ~2.5x slower at equal W).
.subckt sky130_sh_sc_12t__nand2_1 A B Y VGND VNB VPB VPWR VBP
XMNA Y A NAB VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB NAB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

* sky130_sh_sc_12t__tapvpwrvgnd_1: the library's only well ties. The n-tap ties the nwell
* to VPWR and the p-tap ties the substrate to VGND; no devices.
.subckt sky130_sh_sc_12t__tapvpwrvgnd_1 VGND VPWR VBP
.ends

* sky130_sh_sc_12t__tiehi_1: constant 1. A diode-connected nfet holds node LOI near VGND;
* LOI turns on the pfet that pulls HI to VPWR. No gate connects to a rail directly.
.subckt sky130_sh_sc_12t__tiehi_1 HI VGND VNB VPB VPWR VBP
XMN LOI LOI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HI LOI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends

* sky130_sh_sc_12t__tielo_1: constant 0. A diode-connected pfet holds node HII near VPWR;
* HII turns on the nfet that pulls LO to VGND.
.subckt sky130_sh_sc_12t__tielo_1 LO VGND VNB VPB VPWR VBP
XMN LO HII VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HII HII VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
