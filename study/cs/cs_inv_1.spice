* cs_inv_1: CS-CMOS inverter, Y = !A (hand-written topology; shsize sizes M3/M4/M5 and
* writes the library cell's schematic cells/sky130_sh_sc_12t__cs_inv_1/). Topology from Kumari, "CS-CMOS: A Low Noise Logic Family"
* (refs 000, Sec. III, Fig. 4/5):
*   M1 pfet Y<-X (gate A), M2 nfet Y->VGND (gate A): the CMOS core, pfet source at X.
*   M3 pfet source X, drain VGND, gate Y: diode-connected (gate=drain=0) when Y is low,
*      so then Vx = |VGS3| at IB.
*   M4 nfet drain X, source VGND, gate Y: diode-connected (gate=drain=Vx) when Y is high,
*      so then Vx = VGS4 at IB.
*   M5 pfet source VPWR, drain X, gate VBP: the current source IB (mirror of biasmirror_1).
* Bodies: pfets on VPB (= VPWR), nfets on VNB (= VGND); M1 and M3 therefore see body effect
* VSB = VPWR - Vx. W/L of M3, M4, M5 here are starting values: shsize writes the sized
* library cell cells/sky130_sh_sc_12t__cs_inv_1/sky130_sh_sc_12t__cs_inv_1.spice.
* cs-roles: M1=XM1 M2=XM2 M3=XM3 M4=XM4 M5=XM5
* cs-ib: 10u  (IB: ~C*Vx/IB = 5 fF*1.1 V/10 uA ~ 0.55 ns output rise at a few fF of load,
*   the same order as the paper's CS-CMOS delays; 18 uW static per gate at tt, which a
*   mixed-signal block of a few hundred gates can afford; larger IB needs a wider M5
*   for the same headroom VPWR - Vx at ss.)
.subckt cs_inv_1 A Y VGND VNB VPB VPWR VBP
XM1 Y A X VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM3 VGND Y X VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM4 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM5 X VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.00 l=0.50
.ends
