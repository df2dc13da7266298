* csl_inv_1: CSL (current-steering logic, Ng & Allstot 1997; CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Sec. II-A, Fig. 2)
* inverter, Y = !A. Hand-written topology for sky130_sh_sc_12t (sizes checked by
* study/csl/csl_cbl_check.py at tt/ss/ff with the row bias from biasmirror_1).
*   MS  pfet VPWR->Y, gate VBP, L 0.50: the current source IB (mirror of biasmirror_1's MPD,
*       W 4.00 = MPD's W -> IB ~ IREF = 10 uA). Flows in both states.
*   MN  nfet Y->VGND, gate A: the pull-down. When A is high it takes all of IB at a tiny
*       VDS, so VOL ~ 10 mV. W 2.00 (two fingers): sets the input threshold (VM ~0.72 V)
*       and VIH ~0.80 V; wider gives little and costs input capacitance.
*   MD  nfet Y->VGND, gate = drain = Y: the diode that takes IB when A is low and sets the
*       reduced high level VOH = VGS(MD) at IB: 1.13 V tt / 1.24 ss / 1.06 ff with
*       0.42/1.50 (longer L raises VOH -> more high-side margin above VIH; limited by MS's
*       headroom VPWR - VOH at ss, where IB is still 9.0 uA).
* Supply current = IB in both states (9.4 uA Y high / 10.3 uA Y low at tt: MS's channel-
* length modulation between VSD = 0.67 V and 1.79 V); output swing ~0 .. 1.1 V.
* csl-ib: 10u  (same row bias and C*dV/IB rise time as cs_inv_1: ~C*0.56 V/10 uA.)
* Bodies: nfets on VNB (= VGND), pfet on VPB (= VPWR).
.subckt csl_inv_1 A Y VGND VNB VPB VPWR VBP
XMS Y VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.00 l=0.50
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XMD Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
.ends
