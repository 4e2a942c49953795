* Made-up device models for the tests of tersize's kit reader

.subckt sky130_fd_pr__nfet_good d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_good}
* + deltox = sw_mm_vth0_sky130_fd_pr__nfet_commented*mismatch_factor*AGAUSS(0,1.0,1)
Mgood d g s b good_model l = {l} w = {w}
+ delvto = {swx_vth+sw_mm_vth0_sky130_fd_pr__nfet_good*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model good_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-5 version = 4.5
.model good_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 4.2E-7
+ wmax = 1E-5 version = 4.5
.ends sky130_fd_pr__nfet_good

.subckt sky130_fd_pr__nfet_gap d g s b mult=1
Mgap d g s b gap_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_good*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model gap_model.1 nmos lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7 wmax = 1E-5
.model gap_model.2 nmos lmin = 1E-6 lmax = 2E-6 wmin = 4.2E-7 wmax = 1E-5
.ends sky130_fd_pr__nfet_gap

.subckt sky130_fd_pr__nfet_hole d g s b mult=1
Mhole d g s b hole_model l = {l} w = {w}
.model hole_model.1 nmos lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-6
.model hole_model.2 nmos lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 5E-6
.model hole_model.3 nmos lmin = 1E-6 lmax = 2E-6 wmin = 1E-6 wmax = 5E-6
.ends sky130_fd_pr__nfet_hole

.subckt sky130_fd_pr__nfet_nocards d g s b mult=1
Mnocards d g s b other_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_nocards

.subckt sky130_fd_pr__nfet_garbled d g s b mult=1
Mgarbled d g s b garbled_model l = {l} w = {w}
.model garbled_model.1 nmos lmin = short lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-5
.ends sky130_fd_pr__nfet_garbled

.subckt sky130_fd_pr__nfet_nowmax d g s b mult=1
Mnowmax d g s b nowmax_model l = {l} w = {w}
.model nowmax_model.1 nmos lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
.ends sky130_fd_pr__nfet_nowmax

.subckt sky130_fd_pr__nfet_nomismatch d g s b mult=1
Mnomismatch d g s b good_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__nfet_good}
.model nomismatch_model.1 nmos lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-5
.ends sky130_fd_pr__nfet_nomismatch

.subckt sky130_fd_pr__nfet_unset d g s b mult=1
Munset d g s b unset_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_unset*mismatch_factor*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model unset_model.1 nmos lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-5
.ends sky130_fd_pr__nfet_unset

.subckt sky130_fd_pr__nfet_expression d g s b mult=1
Mexpression d g s b expression_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_expression*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model expression_model.1 nmos lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-5
.ends sky130_fd_pr__nfet_expression

.subckt sky130_fd_pr__nfet_twice d g s b mult=1
Mtwice d g s b twice_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_good*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ deltox = {sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model twice_model.1 nmos lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-5
.ends sky130_fd_pr__nfet_twice
