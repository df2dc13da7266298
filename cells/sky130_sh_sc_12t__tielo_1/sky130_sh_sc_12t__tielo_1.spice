* sky130_sh_sc_12t__tielo_1: constant 0. A diode-connected pfet holds node HII near VPWR;
* HII turns on the nfet that pulls LO to VGND.
.subckt sky130_sh_sc_12t__tielo_1 LO VGND VNB VPB VPWR VBP
XMN LO HII VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HII HII VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
