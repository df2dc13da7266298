* sky130_sh_sc_12t__biasmirror_1: the row's bias cell for the low-noise families. Hand-written
* schematic (LVS reference).
* A reference current IREF flows INTO pin IREF (from an external reference to VPWR). MN1
* (diode) and MN2 mirror it 1:1 to the p side; MPD, the diode-connected pfet, carries it and
* sets VBP on the row's VBP track. Every CS gate's M5 (same L as MPD) mirrors MPD:
* IB = IREF * W5 / WPD, corrected by shsize for M5's small headroom (see the sizing reports).
* L = 0.5 for the mirror devices: lower CLM error between MPD (VSD = VSG) and M5
* (VSD = VPWR - Vx), and less VT spread than at L = 0.15. MPD is wide (W/L = 8) so its
* overdrive, and M5's saturation voltage, stays small against the headroom VPWR - Vx.
* One cell per row drives every gate of that row through the abutted VBP track.
* mirror-iref: 10u
.subckt sky130_sh_sc_12t__biasmirror_1 IREF VGND VNB VPB VPWR VBP
XMN1 IREF IREF VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.50
XMN2 VBP IREF VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.50
XMPD VBP VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.00 l=0.50
.ends
