* cbl_nand2_1: CBL 2-input NAND, Y = !(A & B) (see cbl_inv_1.spice, CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Fig. 3).
* Pseudo-NMOS load M1 (gate VGND) and balancing diode M3 as in the inverter; the pull-down
* M2 becomes the series stack M2A (output end) / M2B (rail end), W 3.00 each (1.5x the
* inverter's) so either input's threshold stays close to the inverter's. VBP unused.
* cbl-iload: ~10u at tt
.subckt cbl_nand2_1 A B Y VGND VNB VPB VPWR VBP
XM1 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.10
XM2A Y A NAB VNB sky130_fd_pr__nfet_01v8 w=3.00 l=0.15
XM2B NAB B VGND VNB sky130_fd_pr__nfet_01v8 w=3.00 l=0.15
XM3 Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
.ends
