.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 9.100e-03
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.100e-03
