v {xschem version=3.4.7 file_version=1.2
* unit cell testbench with the native cascode: two dac8_unit_nvt cells on one dac8_bias_nvt, outp held below vdd
}
G {}
K {}
V {}
S {}
E {}
T {Two unit cells share the bias. Vdrop1 sweeps outp1 from vdd - 275 mV to vdd - 325 mV for the droop,
and Vdrop2 holds outp2 at vdd - 275 mV for the mismatch between the two cells.} -300 -160 0 0 0.3 0.3 {}
C {dac8_unit_nvt.sym} 0 0 0 0 {name=xunit1}
C {lab_pin.sym} 80 20 0 1 {name=l1 lab=outp1}
C {lab_pin.sym} 80 40 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 40 0 0 {name=l4 lab=0}
C {lab_pin.sym} -80 60 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -80 80 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 80 60 0 1 {name=l7 lab=0}
C {dac8_unit_nvt.sym} 300 0 0 0 {name=xunit2}
C {lab_pin.sym} 380 20 0 1 {name=l8 lab=outp2}
C {lab_pin.sym} 380 40 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 20 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 220 40 0 0 {name=l11 lab=0}
C {lab_pin.sym} 220 60 0 0 {name=l12 lab=iref}
C {lab_pin.sym} 220 80 0 0 {name=l13 lab=vcas}
C {lab_pin.sym} 380 60 0 1 {name=l14 lab=0}
C {dac8_bias_nvt.sym} 600 0 0 0 {name=xbias}
C {lab_pin.sym} 520 20 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 680 20 0 1 {name=l16 lab=vcas}
C {lab_pin.sym} 680 40 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 60 0 1 {name=l18 lab=0}
C {vsource.sym} -300 300 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -300 330 0 0 {name=l20 lab=0}
C {isource.sym} -150 300 0 0 {name=Iref value=CACE\{iref\}u}
C {lab_pin.sym} -150 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -150 330 0 0 {name=l22 lab=iref}
C {vsource.sym} 0 300 0 0 {name=Vdrop1 value=0.275 savecurrent=false}
C {lab_pin.sym} 0 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l24 lab=outp1}
C {vsource.sym} 150 300 0 0 {name=Vdrop2 value=0.275 savecurrent=false}
C {lab_pin.sym} 150 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 150 330 0 0 {name=l26 lab=outp2}
C {code_shown.sym} 300 200 0 0 {name=MODELS only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
"}
C {code_shown.sym} 600 200 0 0 {name=CONTROL only_toplevel=false value="
.control
dc vdrop1 0.275 0.325 0.025

* both sources carry the sunk current from their plus node (vdd) into outp
let i1 = i(vdrop1)[0]
let i1low = i(vdrop1)[2]
let i2 = i(vdrop2)[0]

let iout_ua = 1e6 * i1
let droop_pct = 100 * (i1 - i1low) / i1
let mismatch_pct = 100 * (i1 - i2) / ((i1 + i2) / 2)
print iout_ua droop_pct mismatch_pct
.endc
"}
