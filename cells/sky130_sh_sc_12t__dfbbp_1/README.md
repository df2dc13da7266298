# sky130_sh_sc_12t__dfbbp_1

positive-edge D flip-flop with active-low async reset RESET_B and set SET_B, outputs Q and Q_N. Static CMOS, transmission-gate master-slave with NAND loops. Hand-written schematic.

## Function

From `sky130_sh_sc_12t__dfbbp_1.func`:

```
ff IQ IQ_N clocked_on=CLK next_state=D clear=!RESET_B preset=!SET_B clear_preset_var1=L clear_preset_var2=L
Q = IQ
Q_N = IQ_N
```

## Size

Size: 13.340 x 4.080 um (29 sites of 0.46 x 4.08 um), area 54.4272 um^2 (LEF SIZE).

Layout picture: `make png` writes `build/png/sky130_sh_sc_12t__dfbbp_1.png` (build/ is not committed).

## Pins

Direction and use from the LEF; capacitance (pF) from Liberty.

| Pin | Direction | Use | Cap tt | Cap ss |
|---|---|---|---|---|
| VGND | INOUT | GROUND | - | - |
| VPWR | INOUT | POWER | - | - |
| VBP | INPUT | ANALOG | - | - |
| VNB | INOUT | GROUND | - | - |
| VPB | INOUT | POWER | - | - |
| CLK | INPUT | SIGNAL | 0.0021934 | 0.0021545 |
| D | INPUT | SIGNAL | 0.0053732 | 0.0054557 |
| RESET_B | INPUT | SIGNAL | 0.0044085 | 0.0043635 |
| SET_B | INPUT | SIGNAL | 0.004075 | 0.0040208 |
| Q | OUTPUT | SIGNAL | - | - |
| Q_N | OUTPUT | SIGNAL | - | - |

VBP: not used by any device (the track only runs through for abutment).

## Devices

From the hand schematic `sky130_sh_sc_12t__dfbbp_1.spice` (32 devices).

| Device | Model | D | G | S | B | W (um) | L (um) | Note |
|---|---|---|---|---|---|---|---|---|
| XMN_CKN | sky130_fd_pr__nfet_01v8 | CLKN | CLK | VGND | VNB | 0.42 | 0.15 |  |
| XMP_CKN | sky130_fd_pr__pfet_01v8 | CLKN | CLK | VPWR | VPB | 0.64 | 0.15 |  |
| XMN_CKI | sky130_fd_pr__nfet_01v8 | CLKI | CLKN | VGND | VNB | 0.42 | 0.15 |  |
| XMP_CKI | sky130_fd_pr__pfet_01v8 | CLKI | CLKN | VPWR | VPB | 0.64 | 0.15 |  |
| XMN_MIN | sky130_fd_pr__nfet_01v8 | M1 | CLKN | D | VNB | 0.42 | 0.15 |  |
| XMP_MIN | sky130_fd_pr__pfet_01v8 | M1 | CLKI | D | VPB | 0.42 | 0.15 |  |
| XMN_M2A | sky130_fd_pr__nfet_01v8 | M2 | M1 | M2_NS | VNB | 0.64 | 0.15 |  |
| XMN_M2R | sky130_fd_pr__nfet_01v8 | M2_NS | RESET_B | VGND | VNB | 0.64 | 0.15 |  |
| XMP_M2A | sky130_fd_pr__pfet_01v8 | M2 | M1 | VPWR | VPB | 0.42 | 0.15 |  |
| XMP_M2R | sky130_fd_pr__pfet_01v8 | M2 | RESET_B | VPWR | VPB | 0.42 | 0.15 |  |
| XMN_MFA | sky130_fd_pr__nfet_01v8 | MFB | M2 | MFB_NS | VNB | 0.42 | 0.15 |  |
| XMN_MFS | sky130_fd_pr__nfet_01v8 | MFB_NS | SET_B | VGND | VNB | 0.42 | 0.15 |  |
| XMP_MFA | sky130_fd_pr__pfet_01v8 | MFB | M2 | VPWR | VPB | 0.42 | 0.15 |  |
| XMP_MFS | sky130_fd_pr__pfet_01v8 | MFB | SET_B | VPWR | VPB | 0.42 | 0.15 |  |
| XMN_MFT | sky130_fd_pr__nfet_01v8 | M1 | CLKI | MFB | VNB | 0.42 | 0.15 |  |
| XMP_MFT | sky130_fd_pr__pfet_01v8 | M1 | CLKN | MFB | VPB | 0.42 | 0.15 |  |
| XMN_SIN | sky130_fd_pr__nfet_01v8 | S1 | CLKI | M2 | VNB | 0.42 | 0.15 |  |
| XMP_SIN | sky130_fd_pr__pfet_01v8 | S1 | CLKN | M2 | VPB | 0.42 | 0.15 |  |
| XMN_S2A | sky130_fd_pr__nfet_01v8 | S2 | S1 | S2_NS | VNB | 0.64 | 0.15 |  |
| XMN_S2S | sky130_fd_pr__nfet_01v8 | S2_NS | SET_B | VGND | VNB | 0.64 | 0.15 |  |
| XMP_S2A | sky130_fd_pr__pfet_01v8 | S2 | S1 | VPWR | VPB | 0.42 | 0.15 |  |
| XMP_S2S | sky130_fd_pr__pfet_01v8 | S2 | SET_B | VPWR | VPB | 0.42 | 0.15 |  |
| XMN_SFA | sky130_fd_pr__nfet_01v8 | SFB | S2 | SFB_NS | VNB | 0.42 | 0.15 |  |
| XMN_SFR | sky130_fd_pr__nfet_01v8 | SFB_NS | RESET_B | VGND | VNB | 0.42 | 0.15 |  |
| XMP_SFA | sky130_fd_pr__pfet_01v8 | SFB | S2 | VPWR | VPB | 0.42 | 0.15 |  |
| XMP_SFR | sky130_fd_pr__pfet_01v8 | SFB | RESET_B | VPWR | VPB | 0.42 | 0.15 |  |
| XMN_SFT | sky130_fd_pr__nfet_01v8 | S1 | CLKN | SFB | VNB | 0.42 | 0.15 |  |
| XMP_SFT | sky130_fd_pr__pfet_01v8 | S1 | CLKI | SFB | VPB | 0.42 | 0.15 |  |
| XMN_Q | sky130_fd_pr__nfet_01v8 | Q | S1 | VGND | VNB | 0.64 | 0.15 |  |
| XMP_Q | sky130_fd_pr__pfet_01v8 | Q | S1 | VPWR | VPB | 0.84 | 0.15 |  |
| XMN_QN | sky130_fd_pr__nfet_01v8 | Q_N | S2 | VGND | VNB | 0.64 | 0.15 |  |
| XMP_QN | sky130_fd_pr__pfet_01v8 | Q_N | S2 | VPWR | VPB | 0.84 | 0.15 |  |

## Timing and power

Middle point of each Liberty table, in ps; leakage in nW. Index 1 is the input slew (for a constraint, the constrained pin's slew), index 2 the output load (for a constraint, the clock's slew); a one-value table has neither.

| Corner | Leakage (nW) |
|---|---|
| tt | 0.7347 |
| ss | 4.5319 |

| Pin | Related | Type | Table | Index 1 (ns) | Index 2 (pF or ns) | tt | ss |
|---|---|---|---|---|---|---|---|
| D | CLK | hold_rising | fall_constraint | 0.4 | 0.4 | -105.0 | -90.0 |
| D | CLK | hold_rising | rise_constraint | 0.4 | 0.4 | 90.0 | 160.0 |
| D | CLK | setup_rising | fall_constraint | 0.4 | 0.4 | 170.0 | 190.0 |
| D | CLK | setup_rising | rise_constraint | 0.4 | 0.4 | 55.0 | 40.0 |
| Q | CLK | rising_edge | cell_fall | 0.15 | 0.0075 | 394.3 | 603.1 |
| Q | CLK | rising_edge | cell_rise | 0.15 | 0.0075 | 359.1 | 539.6 |
| Q | RESET_B | clear | cell_fall | 0.15 | 0.0075 | 366.8 | 548.1 |
| Q | SET_B | preset | cell_rise | 0.15 | 0.0075 | 472.1 | 725.6 |
| Q_N | CLK | rising_edge | cell_fall | 0.15 | 0.0075 | 470.4 | 724.6 |
| Q_N | CLK | rising_edge | cell_rise | 0.15 | 0.0075 | 496.6 | 751.6 |
| Q_N | RESET_B | preset | cell_rise | 0.15 | 0.0075 | 467.3 | 693.2 |
| Q_N | SET_B | clear | cell_fall | 0.15 | 0.0075 | 244.4 | 336.5 |
| RESET_B | CLK | recovery_rising | rise_constraint |  |  | -70.0 | -90.0 |
| RESET_B | CLK | removal_rising | rise_constraint |  |  | 115.0 | 160.0 |
| SET_B | CLK | recovery_rising | rise_constraint |  |  | -165.0 | -190.0 |
| SET_B | CLK | removal_rising | rise_constraint |  |  | 265.0 | 340.0 |

_Generated by flow/doc/gen_docs.py (`make docs`); do not edit._
