* sky130_sh_sc_12t__tiehi_1: constant 1. A diode-connected nfet holds node LOI near VGND;
* LOI turns on the pfet that pulls HI to VPWR. No gate connects to a rail directly.
.subckt sky130_sh_sc_12t__tiehi_1 HI VGND VNB VPB VPWR VBP
XMN LOI LOI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HI LOI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
