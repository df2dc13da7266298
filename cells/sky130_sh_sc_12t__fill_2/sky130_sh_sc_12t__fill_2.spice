* sky130_sh_sc_12t__fill_2: filler, 2 site(s): rails, wells and the VBP track only.
.subckt sky130_sh_sc_12t__fill_2 VGND VNB VPB VPWR VBP
.ends
