v {xschem version=3.4.7 file_version=1.2
* zout testbench of dac8_core: impedance at outp at code 255, outp held at vdd - 275 mV
}
G {}
K {}
V {}
S {}
E {}

T {Code 255 with clk high, so every segment steers its current to outp. Vhold holds outp at vdd - 275 mV,
the lowest level that the full-scale row allows, and its AC magnitude of 1 gives the impedance at outp as 1 / |i(vhold)|.
outn keeps its load. The AC run spans 1 Hz to 100 Hz, because the inner nodes of the cells already
lower the impedance by about 4 % at 1 kHz.} -600 -200 0 0 0.3 0.3 {}
C {dac8_core.sym} 0 0 0 0 {name=xdac}
C {lab_pin.sym} -80 20 0 0 {name=l1 lab=high,high,high,high,high,high,high,high}
C {lab_pin.sym} -80 40 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -80 60 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 80 20 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 80 40 0 1 {name=l5 lab=0}
C {lab_pin.sym} 80 60 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 80 80 0 1 {name=l7 lab=outn}
C {vsource.sym} -600 300 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 270 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -600 330 0 0 {name=l9 lab=0}
C {isource.sym} -450 300 0 0 {name=Iref value=CACE\{iref\}u}
C {lab_pin.sym} -450 270 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -450 330 0 0 {name=l11 lab=iref}
C {vsource.sym} -300 300 0 0 {name=Vclk value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l12 lab=clk}
C {lab_pin.sym} -300 330 0 0 {name=l13 lab=0}
C {vsource.sym} -150 300 0 0 {name=Vcode value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -150 270 0 0 {name=l14 lab=high}
C {lab_pin.sym} -150 330 0 0 {name=l15 lab=0}
C {vsource.sym} 150 300 0 0 {name=Vhold value="DC 0.275 AC 1" savecurrent=false}
C {lab_pin.sym} 150 270 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 150 330 0 0 {name=l17 lab=outp}
C {vsource.sym} 600 300 0 0 {name=Vmeasn value=0 savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 600 330 0 0 {name=l23 lab=loadn}
C {res.sym} 750 300 0 0 {name=Rloadn value=1k m=1}
C {lab_pin.sym} 750 270 0 0 {name=l24 lab=loadn}
C {lab_pin.sym} 750 330 0 0 {name=l25 lab=outn}
C {capa.sym} 900 300 0 0 {name=Cloadn value=1p m=1}
C {lab_pin.sym} 900 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 900 330 0 0 {name=l27 lab=outn}
C {code_shown.sym} 700 700 0 0 {name=MODELS only_toplevel=false value="
.include CACE\{root\}/../../build/dac8/corners/CACE\{pvt\}.spice
.include CACE\{DUT_path\}
"}
C {code_shown.sym} 700 900 0 0 {name=CONTROL only_toplevel=false value="
.control
* Sparse, as in the other decks of the core. KLU gave the same impedance on every order of the netlist
* but saved no time on one op and three ac points.
option sparse
set wr_singlescale

* Vhold carries the sunk current from vdd into outp
op
let idc = i(vhold)
set bias = $curplot

ac dec 1 1 100
let zmag = 1 / mag(i(vhold))
let iout = vector(length(frequency)) * 0 + \{$bias\}.idc
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data zmag iout
.endc
"}
