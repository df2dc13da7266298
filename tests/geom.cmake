# Area geom: layout originality (XOR against the kit) and LEF-against-layout agreement.
# Inputs: build/gds/*.gds and lib/sky130_sh_sc_12t.lef only (make target geom-inputs).
if(DEFINED ENV{PDK_ROOT})
  set(GEOM_PDK_ROOT $ENV{PDK_ROOT})
else()
  set(GEOM_PDK_ROOT /opt/pdk)
endif()
set(GEOM_KIT_GDS ${GEOM_PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds)
set(GEOM_LEF ${REPO}/lib/sky130_sh_sc_12t.lef)

sh_check(geom_xor_kit python3 tests/checks/geom_xor.py --kit ${GEOM_KIT_GDS}
         --report ${BUILD}/reports/xor.txt ${BUILD}/gds)
sh_check(geom_xor_kit_planted python3 tests/checks/geom_xor_planted.py ${GEOM_KIT_GDS})
sh_check(geom_lef_layout python3 tests/checks/geom_lef.py --report ${BUILD}/reports/lef_layout.txt
         ${GEOM_LEF} ${BUILD}/gds)
sh_check(geom_lef_layout_planted python3 tests/checks/geom_lef_planted.py ${GEOM_LEF} ${BUILD}/gds)
