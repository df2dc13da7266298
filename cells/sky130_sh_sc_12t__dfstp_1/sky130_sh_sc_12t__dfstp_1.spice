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
