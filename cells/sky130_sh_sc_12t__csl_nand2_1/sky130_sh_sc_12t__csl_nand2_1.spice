* sky130_sh_sc_12t__csl_nand2_1: CSL 2-input NAND, Y = !(A & B). Hand-written schematic (LVS
* reference); topology as csl_inv_1 (CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Fig. 2) with the pull-down a series stack.
*   MS  pfet VPWR->Y, gate VBP, 4.00/0.50: the current source IB (one per gate, any fan-in).
*   MNA (output end, gate A) / MNB (rail end, gate B), 3.00/0.15 each: 1.5x the inverter's
*       W, so either input's threshold stays at or below the inverter's VIH.
*   MD  nfet diode Y->VGND, 0.42/1.50: sets VOH as in csl_inv_1.
* csl-ib: 10u
.subckt sky130_sh_sc_12t__csl_nand2_1 A B Y VGND VNB VPB VPWR VBP
XMS Y VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.00 l=0.50
XMNA Y A NAB VNB sky130_fd_pr__nfet_01v8 w=3.00 l=0.15
XMNB NAB B VGND VNB sky130_fd_pr__nfet_01v8 w=3.00 l=0.15
XMD Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
.ends
