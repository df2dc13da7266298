* sky130_sh_sc_12t__nand2_1: static CMOS 2-input NAND, Y = !(A & B). Hand-written schematic.
* Topology: two nfets in series Y -> NAB -> VGND (A at the output end, B at the rail end),
* two pfets in parallel Y -> VPWR.
* Sizes: series nfets 0.64/0.15 each (stack ~ one 0.32 device), parallel pfets 0.84/0.15
* each (one pfet alone ~ 1.3x the stack's strength, since holes are ~2.5x slower at equal W).
.subckt sky130_sh_sc_12t__nand2_1 A B Y VGND VNB VPB VPWR VBP
XMNA Y A NAB VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB NAB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
