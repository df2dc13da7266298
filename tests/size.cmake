# CS-CMOS sizing and bias checks (issue 4), all on extracted netlists.
set(X build/ext/sky130_sh_sc_12t)
foreach(cell cs_inv_1 cs_nand2_1)
  # tt/ss: Vx in both static states inside the band of the shsize report and not above
  # |VT1|+VT2; high inputs driven by an extracted cs_inv_1, bias from an extracted mirror.
  sh_check(size_vx_${cell} python3 tests/checks/size_vx.py build/reports/size_${cell}.md
    ${X}__${cell}.pex.spice ${X}__cs_inv_1.pex.spice ${X}__biasmirror_1.pex.spice)
  sh_check(size_vx_planted_${cell} bash tests/checks/size_vx_planted.sh ${cell})
endforeach()
sh_check(size_mirror python3 tests/checks/size_mirror.py ${X}__biasmirror_1.pex.spice ${X}__cs_inv_1.pex.spice
  cells/sky130_sh_sc_12t__cs_inv_1/sky130_sh_sc_12t__cs_inv_1.spice)
sh_check(size_mirror_planted bash tests/checks/size_mirror_planted.sh)
# Removing the only contact of an M5 gate finger must fail LVS.
sh_check(gen_no_vbp_contact tests/checks/gen_no_vbp_contact.sh cs_inv_1)
# Reduced-swing outputs (cells with rows in spec/swings.txt) are accepted by every logic input of
# the library. Planted: a copy of spec/ (SH_SPEC_ROOT) states a VOH of 0.75 V for cs_inv_1.
sh_check(swing_accept python3 tests/checks/swing_accept.py)
sh_check(swing_accept_planted bash tests/checks/swing_accept_planted.sh)
# A row of every cell (one biasmirror_1, taps and fill in the middle): the VBP track is one net
# driven by the single bias cell. Planted fault: one empty site after cs_inv_1 breaks it.
sh_check(vbp_row python3 tests/checks/vbp_row.py cells build/checks/vbp_row)
sh_check(vbp_row_planted tests/checks/expect_fail.sh -p "FAIL: the VBP track is broken" --
  python3 tests/checks/vbp_row.py cells build/checks/vbp_row_gap --gap-after cs_inv_1)
# CS flops (extracted, biased from an extracted biasmirror_1): the Vx of every gate of the flop
# through held states (reset, set, capture 0/1 with the clock high and low) at tt and ss, inside
# the CS inverter's or NAND2's band and not above |VT1|+VT2. Planted: one gate's M3/M4 4x longer.
# The values are those make measured for the datasheet (build/reports/cs_flop_<cell>.vx.json), used
# only if recorded from the deck this check builds; the planted fault simulates its damaged copy.
foreach(cell cs_dfrtp_1 cs_dfstp_1 cs_dfbbp_1)
  sh_check(size_vx_${cell} python3 flow/cs/flop_vx.py ${X}__${cell}.pex.spice
    ${X}__biasmirror_1.pex.spice build/reports/size_cs_inv_1.md build/reports/size_cs_nand2_1.md
    --from-record build/reports/cs_flop_${cell}.vx.json)
endforeach()
sh_check(size_vx_planted_cs_dfbbp_1 bash tests/checks/size_vx_flop_planted.sh cs_dfbbp_1)
