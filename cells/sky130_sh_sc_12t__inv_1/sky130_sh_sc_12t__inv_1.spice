* sky130_sh_sc_12t__inv_1: static CMOS inverter, Y = !A. Hand-written schematic (LVS reference).
* Sizes: nfet 0.65/0.15, pfet 1.00/0.15 (pfet ~1.5x for roughly equal edges at tt).
.subckt sky130_sh_sc_12t__inv_1 A Y VGND VNB VPB VPWR VBP
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
