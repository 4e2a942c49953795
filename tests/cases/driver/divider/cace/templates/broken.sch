v {xschem version=3.4.7 file_version=1.2
* ratio testbench of divider that writes its data and then reads a vector that does not exist
}
G {}
K {}
V {}
S {}
E {}
C {divider.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 40 0 1 {name=l2 lab=out}
C {lab_pin.sym} -80 60 0 0 {name=l3 lab=0}
C {vsource.sym} -300 300 0 0 {name=Vdd value=CACE\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -300 330 0 0 {name=l5 lab=0}
C {vsource.sym} -150 300 0 0 {name=Vhalf value="CACE[sqrt(4) * CACE\{vdd\} / 4]" savecurrent=false}
C {lab_pin.sym} -150 270 0 0 {name=l6 lab=half}
C {lab_pin.sym} -150 330 0 0 {name=l7 lab=0}
C {code_shown.sym} 300 300 0 0 {name=SETUP only_toplevel=false value="
* corner CACE\{corner\}
.temp CACE\{temperature\}
.option seed=CACE\{iterations\}
.include CACE\{DUT_path\}
"}
C {code_shown.sym} 300 500 0 0 {name=CONTROL only_toplevel=false value="
.control
set wr_singlescale
op
let ratio = v(out) / v(vdd)
let half = v(half)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data ratio half
let missing = v(nothere)
.endc
"}
