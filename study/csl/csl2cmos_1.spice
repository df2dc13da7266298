* csl2cmos_1: level restorer CSL -> static CMOS, Y = A (non-inverting buffer).
* A CSL high level (~1.1 V) is not a valid input for a static 1.8 V inverter (see
* study/csl/csl_cbl_notes.md), so the boundary cell re-amplifies it:
*   MS  pfet VPWR->N, gate VBP, 4.00/0.50: current source ~IB = 10 uA (N rises with IB
*       into the CMOS inverter's gate: ~0.3 ns; 5 uA gave ~0.65 ns).
*   MN  nfet N->VGND, gate A, 2.00/0.15: the CSL pull-down (same input load and threshold
*       as csl_inv_1). With no diode on N, N swings VOL(~10 mV) .. VPWR.
*   MPI/MNI: static inverter N -> Y (pfet 1.00/0.15, nfet 0.65/0.15), full swing.
* Supply current: ~IB while A is high, ~0 while A is low (a boundary cell: its state-
* dependent current is one gate's IB, vs. a CMOS inverter's crowbar of up to ~20 uA when
* fed a reduced high level directly). Also works for CBL levels (cbl gates' A).
.subckt csl2cmos_1 A Y VGND VNB VPB VPWR VBP
XMS N VBP VPWR VPB sky130_fd_pr__pfet_01v8 w=4.00 l=0.50
XMN N A VGND VNB sky130_fd_pr__nfet_01v8 w=2.00 l=0.15
XMPI Y N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMNI Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
