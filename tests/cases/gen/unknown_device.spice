* Bad input: a 5 V device the library does not use.
.subckt bad_unknown_device A Y VGND VNB VPB VPWR VBP
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
