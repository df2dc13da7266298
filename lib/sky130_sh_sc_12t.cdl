* sky130_sh_sc_12t: hand-written transistor-level schematics (LVS references)

* sky130_sh_sc_12t__fill_1: filler, 1 site(s): rails, wells and the VBP track only.
.subckt sky130_sh_sc_12t__fill_1 VGND VNB VPB VPWR VBP
.ends

* sky130_sh_sc_12t__fill_2: filler, 2 site(s): rails, wells and the VBP track only.
.subckt sky130_sh_sc_12t__fill_2 VGND VNB VPB VPWR VBP
.ends

* sky130_sh_sc_12t__inv_1: static CMOS inverter, Y = !A. Hand-written schematic (LVS reference).
* Sizes: nfet 0.65/0.15, pfet 1.00/0.15 (pfet ~1.5x for roughly equal edges at tt).
.subckt sky130_sh_sc_12t__inv_1 A Y VGND VNB VPB VPWR VBP
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends

* sky130_sh_sc_12t__tapvpwrvgnd_1: the library's only well ties. The n-tap ties the nwell
* to VPWR and the p-tap ties the substrate to VGND; no devices.
.subckt sky130_sh_sc_12t__tapvpwrvgnd_1 VGND VPWR VBP
.ends

* sky130_sh_sc_12t__tiehi_1: constant 1. A diode-connected nfet holds node LOI near VGND;
* LOI turns on the pfet that pulls HI to VPWR. No gate connects to a rail directly.
.subckt sky130_sh_sc_12t__tiehi_1 HI VGND VNB VPB VPWR VBP
XMN LOI LOI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HI LOI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends

* sky130_sh_sc_12t__tielo_1: constant 0. A diode-connected pfet holds node HII near VPWR;
* HII turns on the nfet that pulls LO to VGND.
.subckt sky130_sh_sc_12t__tielo_1 LO VGND VNB VPB VPWR VBP
XMN LO HII VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HII HII VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
