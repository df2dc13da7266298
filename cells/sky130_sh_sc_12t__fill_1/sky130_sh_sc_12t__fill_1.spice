* sky130_sh_sc_12t__fill_1: filler, 1 site(s): rails, wells and the VBP track only.
.subckt sky130_sh_sc_12t__fill_1 VGND VNB VPB VPWR VBP
.ends
