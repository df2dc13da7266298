* sky130_sh_sc_12t__buf_2: non-inverting buffer, X = A. Hand-written schematic.
* Topology: input inverter A -> XB (small), output inverter XB -> X made of two parallel
* nfets and two parallel pfets (drive 2: about twice inv_1).
* Sizes: input stage n 0.42 / p 0.64; output stage 2 x n 0.64 and 2 x p 0.84
* (1.28 / 1.68 total). The output stage's gate width (2.96 um) is ~2.8x the input stage's
* (1.06 um), a fanout near the optimum for two stages, and the input load stays ~ inv_1's.
.subckt sky130_sh_sc_12t__buf_2 A X VGND VNB VPB VPWR VBP
XMN0 XB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 XB A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP2 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
