* cbl_nand3_1: CBL 3-input NAND, Y = !(A & B & C) (see cbl_inv_1.spice, CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Fig. 3).
* Load M1 (gate VGND) and balancing diode M3 as in the inverter; series pull-down
* M2A (output end) / M2B / M2C (rail end), W 2.00 each (the inverter's; see csl_nand3_1.spice
* for why not 4.00: VOL 26/16/36 mV and VIH 0.82/0.77/0.86 V at tt/ss/ff). VBP unused.
* Used inside the CBL flops (flow/lowswing/nand_flop.py), where the load's gate is on the
* flop's tie-low node, not on VGND.
* cbl-iload: ~10u at tt
.subckt cbl_nand3_1 A B C Y VGND VNB VPB VPWR VBP
XM1 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.10
XM2A Y A NAB VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XM2B NAB B NBC VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XM2C NBC C VGND VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XM3 Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
.ends
