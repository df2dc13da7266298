# CS-CMOS sizing checks (area size).
foreach(cell cs_inv_1 cs_nand2_1)
  # Sized schematic at tt/ss: Vx in both static states inside the band of the shsize report
  # and not above |VT1|+VT2.
  sh_check(size_vx_${cell} python3 tests/checks/size_vx.py build/reports/size_${cell}.md
    study/cs/${cell}.sized.spice study/cs/cs_inv_1.sized.spice study/cs/biasmirror_1.spice)
  sh_check(size_vx_planted_${cell} bash tests/checks/size_vx_planted.sh ${cell})
endforeach()
sh_check(size_mirror python3 tests/checks/size_mirror.py study/cs/biasmirror_1.spice study/cs/cs_inv_1.sized.spice)
sh_check(size_mirror_planted bash tests/checks/size_mirror_planted.sh)
