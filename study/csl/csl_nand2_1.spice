* csl_nand2_1: CSL 2-input NAND, Y = !(A & B) (see csl_inv_1.spice for the CSL topology,
* CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Fig. 2). The pull-down network is the series stack MNA (output end) / MNB (rail
* end); the current source MS and the level-setting diode MD are the inverter's, unchanged:
* one IB per gate whatever the fan-in, VOH set by MD alone.
*   MNA, MNB W 3.00 each (1.5x the inverter's 2.00): the stack's effective W/L stays near
*   the inverter's so the input threshold / VIH of either input stays close to the
*   inverter's (the output-end device also sees its source at ~VOL, negligible).
* csl-ib: 10u  (same load range as csl_inv_1; the stack, not IB, does the falling edge.)
.subckt csl_nand2_1 A B Y VGND VNB VPB VPWR VBP
XMS Y VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.00 l=0.50
XMNA Y A NAB VNB sky130_fd_pr__nfet_01v8 w=3.00 l=0.15
XMNB NAB B VGND VNB sky130_fd_pr__nfet_01v8 w=3.00 l=0.15
XMD Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
.ends
