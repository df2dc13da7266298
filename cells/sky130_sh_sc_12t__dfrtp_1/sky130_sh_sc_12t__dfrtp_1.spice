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
