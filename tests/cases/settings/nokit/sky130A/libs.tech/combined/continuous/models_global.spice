* Made-up global parameters for the tests of tersize's kit reader

.param
+ sw_mm_vth0_sky130_fd_pr__nfet_good = 4.25e-03 ;  made-up A_VT
+ sw_mm_vth0_sky130_fd_pr__nfet_commented = 9.0e-03
+ sw_mm_vth0_sky130_fd_pr__nfet_expression = {2*sw_mm_vth0_sky130_fd_pr__nfet_good}
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 6.0e-03
