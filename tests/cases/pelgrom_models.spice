.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom}
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 9.100e-03
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.200e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt = 9.200e-03
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.100e-03 ;  Pmos VT
