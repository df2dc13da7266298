* sky130_sh_sc_12t__tapvpwrvgnd_1: the library's only well ties. The n-tap ties the nwell
* to VPWR and the p-tap ties the substrate to VGND; no devices.
.subckt sky130_sh_sc_12t__tapvpwrvgnd_1 VGND VPWR VBP
.ends
