* csl_nand3_1: CSL 3-input NAND, Y = !(A & B & C) (see csl_inv_1.spice, CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Fig. 2).
* Series pull-down MNA (output end) / MNB / MNC (rail end), current source MS and diode MD
* as in the inverter.
*   MNA..MNC W 2.00 each (the inverter's). W 4.00 (VIH within ~0.05 V of the inverter's)
*   was the first choice; its twelve 1.00 um stack fingers leave no poly-contact band in the
*   12-track row, and 2.00 keeps the margins (kit FET models, all inputs at the CSL high level,
*   bias from biasmirror_1): VOL 25/27/23 mV and VIH 0.82/0.81/0.82 V at tt/ss/ff (W 4.00:
*   12/12/10 mV, 0.76/0.74/0.77 V); W 1.50 left CBL at ff with VOL 50 mV, W 1.00 with 87 mV.
*   This gate is used inside the CSL flops (flow/lowswing/nand_flop.py), not as a library cell.
* csl-ib: 10u
.subckt csl_nand3_1 A B C Y VGND VNB VPB VPWR VBP
XMS Y VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.00 l=0.50
XMNA Y A NAB VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XMNB NAB B NBC VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XMNC NBC C VGND VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XMD Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
.ends
