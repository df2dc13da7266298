* cbl_inv_1: CBL (current-balanced logic, Albuquerque et al.; CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. II-B, Fig. 3)
* inverter, Y = !A. Hand-written topology for sky130_sh_sc_12t (checked by
* study/csl/csl_cbl_check.py at tt/ss/ff).
* A pseudo-NMOS inverter (load M1, pull-down M2) plus the balancing nfet M3:
*   M1  pfet VPWR->Y, gate on VGND (the classic pseudo-NMOS load), W 0.42 L 1.10: long
*       (L 1.10 -> ILOAD ~10 uA at tt). With VSG = VPWR it is in weak triode at Y = VOH, so
*       ILOAD(Y high)/ILOAD(Y low) ~0.91 (a lower VOH would give ~0.97, at the cost of the
*       high-side noise margin).
*       Gate on VGND rather than VBP: with VBP, M1 would be exactly CSL's current source and
*       this cell a copy of csl_inv_1; on VGND the family needs no bias rail (VBP unused,
*       kept as a port for row abutment), at the price of ILOAD following the corner
*       (~5 uA ss .. ~15 uA ff for ~10 uA tt) instead of IREF.
*   M2  nfet Y->VGND, gate A, 2.00/0.15: pull-down, takes ILOAD at VDS ~10 mV when A high.
*   M3  nfet Y->VGND, gate = drain = Y, 0.42/1.50: the balancing device. When M2 turns off
*       M3 takes over ILOAD (iD2 + iD3 = IDD ~ const, CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Fig. 3(b)), and it clamps VOH
*       at its VGS(ILOAD) ~1.1 V, which keeps M1 saturated. M3 is "matched" to M2 in
*       current (it carries the same ILOAD in the other state), not in W/L: an M3 equal to
*       M2 would give VOH = the VGS at which the next M2 just carries ILOAD in saturation,
*       i.e. no low level; M3 is ~1/50 of M2's W/L, as CSL's diode.
* cbl-iload: ~10u at tt (moderate, like CS-CMOS; the corner spread is the cost of VGND).
.subckt cbl_inv_1 A Y VGND VNB VPB VPWR VBP
XM1 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.10
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XM3 Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
.ends
