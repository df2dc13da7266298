* biasmirror_1: bias generator for the CS-CMOS gates (staging schematic).
* A reference current IREF flows INTO pin IREF (from an external reference to VPWR).
* MN1 (diode) and MN2 mirror it 1:1 to the p side; MPD, the diode-connected pfet, carries
* it and sets VBP. Every CS gate's M5 (same L as MPD) mirrors MPD: IB = IREF * W5/WPD.
* L = 0.5 for the mirror devices: lower CLM error between MPD (VSD = VSG) and M5
* (VSD = VPWR - Vx), and less VT spread than at L = 0.15. MPD is wide (W/L = 8) so its
* overdrive, and M5's saturation voltage, stays below the headroom VPWR - Vx at ss.
* mirror-iref: 10u
.subckt biasmirror_1 IREF VBP VGND VNB VPB VPWR
XMN1 IREF IREF VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.50
XMN2 VBP IREF VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.50
XMPD VBP VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.00 l=0.50
.ends
