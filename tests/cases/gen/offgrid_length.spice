* Bad input: L = 0.155 um is off the generator's 0.01 um length grid (it cannot be drawn
* with both gate edges on the 5 nm manufacturing grid around a column centre).
.subckt bad_offgrid_length A Y VGND VNB VPB VPWR VBP
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.155
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
