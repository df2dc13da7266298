* sky130_sh_sc_12t__cbl_inv_1: CBL (current-balanced logic, Albuquerque et al.; CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits
* Sec. II-B, Fig. 3) inverter, Y = !A. Hand-written schematic (LVS reference); sizes from
* study/csl/csl_cbl_notes.md. A pseudo-NMOS gate (load M1, pull-down M2) plus the balancing
* nfet M3, so that iD2 + iD3 = IDD stays constant through a transition:
*   M1  pfet VPWR->Y, 0.42/1.10, gate held at VGND (the pseudo-NMOS load): ILOAD ~10 uA at tt.
*       Its gate is on the cell's own tie-low node TL, not on the VGND rail: no gate of the
*       library is tied to a rail directly (as with the tie cells). Gate on VGND rather than
*       VBP: on VBP M1 would be CSL's current source and this cell a copy of csl_inv_1; on
*       VGND the family needs no bias (VBP only runs through for abutment), at the price of
*       ILOAD following the corner (~5.5 uA ss, ~15 uA ff).
*   M2  nfet Y->VGND, gate A, 2.00/0.15: the pull-down (VOL ~10 mV at ILOAD).
*   M3  nfet Y->VGND, gate = drain = Y, 0.42/1.50: the balancing device. When M2 turns off
*       M3 takes ILOAD over and clamps VOH at its VGS (~1.14 V tt), which keeps M1 in
*       saturation. Matched to M2 in current (it carries the same ILOAD in the other state),
*       not in W/L: an M3 equal to M2 would leave no valid high level.
*   MTP pfet diode VPWR->TH, 0.42/0.15, and MTN nfet TL->VGND gated by TH, 0.42/0.15: the
*       tie-low that holds M1's gate (as in tielo_1).
* cbl-iload: 10u  (at tt; ~5.5u ss, ~15u ff)
.subckt sky130_sh_sc_12t__cbl_inv_1 A Y VGND VNB VPB VPWR VBP
XM1 Y TL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.10
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XM3 Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
XMTP TH TH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTN TL TH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
