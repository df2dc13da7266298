* sky130_sh_sc_12t__csl_inv_1: CSL (current-steering logic, Ng & Allstot; CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. II-A,
* Fig. 2) inverter, Y = !A. Hand-written schematic (LVS reference); sizes from
* study/csl/csl_cbl_notes.md (checked there at tt/ss/ff with the row bias of biasmirror_1).
*   MS  pfet VPWR->Y, gate VBP, 4.00/0.50: the current source IB. Same W/L as biasmirror_1's
*       diode MPD, so IB ~ IREF = 10 uA; it flows in both states.
*   MN  nfet Y->VGND, gate A, 2.00/0.15: the pull-down. With A high it takes all of IB at a
*       tiny VDS (VOL ~10 mV). W 2.00 sets the input threshold (VM ~0.72 V, VIH ~0.80 V).
*   MD  nfet Y->VGND, gate = drain = Y, 0.42/1.50: takes IB when A is low and sets the
*       reduced high level VOH = VGS(MD) at IB: ~1.13 V tt, ~1.24 V ss, ~1.06 V ff.
*       Long L raises VOH above the family's VIH; MS's headroom VPWR - VOH at ss limits it.
* Supply current ~IB in both states (~9.4 / 10.3 uA, Y high / low, at tt); swing 0 .. ~1.1 V.
* csl-ib: 10u  (as cs_inv_1: the row's IREF through a 1:1 mirror; rise time ~C*VOH/IB)
.subckt sky130_sh_sc_12t__csl_inv_1 A Y VGND VNB VPB VPWR VBP
XMS Y VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.00 l=0.50
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XMD Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
.ends
