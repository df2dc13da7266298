* cs_nand2_1: CS-CMOS 2-input NAND, Y = !(A & B) (hand-written topology, see cs_inv_1.spice
* for the CS-CMOS topology from CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. III; shsize writes the sized library cell). The core is the static nand2: parallel
* pfets Y<-X (their sources joined at X), series nfets Y->NAB->VGND. The paper's inverter
* analysis is applied to the device that switches: M1 = the pfet of input A (source X,
* VSB = VPWR - Vx), M2 = the rail-end nfet of input B (source VGND; the output-end nfet's
* source NAB sits at ~0 V whenever its partner conducts, so it has the same VT).
* M3/M4/M5 as in the inverter, gated by the gate's own output Y.
* cs-roles: M1=XMPA M2=XMNB M3=XM3 M4=XM4 M5=XM5
* cs-ib: 10u  (IB: the rising output is charged from X through one or both pfets, as
*   in the inverter, and the falling edge is the nfet stack's, not IB's: same load
*   range as cs_inv_1, so the same IB and the same M5.)
.subckt cs_nand2_1 A B Y VGND VNB VPB VPWR VBP
XMNA Y A NAB VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB NAB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA Y A X VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB Y B X VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XM3 VGND Y X VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM4 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM5 X VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.00 l=0.50
.ends
