* Bad input: internal net N1 touches one terminal only.
.subckt bad_floating_net A Y VGND VNB VPB VPWR VBP
XMN Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
