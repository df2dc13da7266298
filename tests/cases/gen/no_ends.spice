* Bad input: malformed netlist, the subckt is never closed.
.subckt bad_no_ends A Y VGND VNB VPB VPWR VBP
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
