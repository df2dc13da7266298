* Bad input: L = 0.5 um cannot be drawn by the generator (gate pitch 0.46 um).
.subckt bad_long_channel A Y VGND VNB VPB VPWR VBP
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.5
.ends
