* Bad input: a gate tied straight to VPWR (a tie cell must be used); cannot be routed.
.subckt bad_gate_on_rail Y VGND VNB VPB VPWR VBP
XMN Y VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
