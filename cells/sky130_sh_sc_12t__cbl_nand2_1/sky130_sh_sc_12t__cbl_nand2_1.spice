* sky130_sh_sc_12t__cbl_nand2_1: CBL 2-input NAND, Y = !(A & B). Hand-written schematic (LVS
* reference); topology as cbl_inv_1 (CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Fig. 3) with the pull-down M2 a series stack:
* M2A (output end, gate A) / M2B (rail end, gate B), 3.00/0.15 each (1.5x the inverter's W,
* so either input's threshold stays at or below the inverter's). Load M1 (gate on the tie-low
* node TL), balancing diode M3 and the tie-low MTP/MTN as in cbl_inv_1. VBP unused.
* cbl-iload: 10u  (at tt)
.subckt sky130_sh_sc_12t__cbl_nand2_1 A B Y VGND VNB VPB VPWR VBP
XM1 Y TL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.10
XM2A Y A NAB VNB sky130_fd_pr__nfet_01v8 w=3.00 l=0.15
XM2B NAB B VGND VNB sky130_fd_pr__nfet_01v8 w=3.00 l=0.15
XM3 Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
XMTP TH TH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTN TL TH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
