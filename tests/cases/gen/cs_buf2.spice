* Two CS-CMOS inverters in a row (from cs_inv_1). Not a test yet: the generator cannot
* route it (poly-contact pads of gates two columns apart both limited to tracks 4 and 5 by a
* W=1.00 pfet and a W=0.65 nfet beside them). Kept to reproduce the limit that blocks the CS flops.
.subckt cs_buf2 A Y VGND VNB VPB VPWR VBP
XM1_0 N A X0 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XM2_0 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM3_0 VGND N X0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.40
XM4_0 X0 N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.95
XM5_0 X0 VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.48 l=0.50
XM1_1 Y N X1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XM2_1 Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM3_1 VGND Y X1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.40
XM4_1 X1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.95
XM5_1 X1 VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.48 l=0.50
.ends
