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
