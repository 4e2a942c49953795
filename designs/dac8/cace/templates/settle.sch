v {xschem version=3.4.7 file_version=1.2
* settle testbench of dac8_core: steps from 0 to 128 and back, then the latch hold case
}
G {}
K {}
V {}
S {}
E {}

T {The transient starts at code 0 with clk high, so every latch is transparent at the operating point.
Each code change comes while clk is low, 2 ns before clk rises, and nothing changes in the 30 ns after a clk edge.
After the second step every d bit is inverted with clk low, and both outputs must hold their level.} -600 -200 0 0 0.3 0.3 {}
C {dac8_core.sym} 0 0 0 0 {name=xdac}
C {lab_pin.sym} -80 20 0 0 {name=l1 lab=msb,rest,rest,rest,rest,rest,rest,rest}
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
T {Edges of 80 ps. clk falls at 1 ns, rises at 5 and 37.5 ns (the two steps) and falls 5 ns after each rise.} -600 450 0 0 0.3 0.3 {}
C {vsource.sym} -600 550 0 0 {name=Vclk value="dc \{vdd\} pwl(0 \{vdd\} 0.96n \{vdd\} 1.04n 0 4.96n 0 5.04n \{vdd\} 9.96n \{vdd\} 10.04n 0 37.46n 0 37.54n \{vdd\} 42.46n \{vdd\} 42.54n 0)" savecurrent=false}
C {lab_pin.sym} -600 520 0 0 {name=l12 lab=clk}
C {lab_pin.sym} -600 580 0 0 {name=l13 lab=0}
T {d[7] is msb and d[6:0] are tied to rest. The code goes to 128 at 3 ns, back to 0 at 35.5 ns and to 255 at 68 ns.
Their dc values give the code of the operating points, which the control block alters.} -600 650 0 0 0.3 0.3 {}
C {vsource.sym} -450 750 0 0 {name=Vmsb value="dc 0 pwl(0 0 2.96n 0 3.04n \{vdd\} 35.46n \{vdd\} 35.54n 0 67.96n 0 68.04n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -450 720 0 0 {name=l14 lab=msb}
C {lab_pin.sym} -450 780 0 0 {name=l15 lab=0}
C {vsource.sym} -300 750 0 0 {name=Vrest value="dc 0 pwl(0 0 67.96n 0 68.04n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 720 0 0 {name=l16 lab=rest}
C {lab_pin.sym} -300 780 0 0 {name=l17 lab=0}
C {vsource.sym} 150 300 0 0 {name=Vmeasp value=0 savecurrent=false}
C {lab_pin.sym} 150 270 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 150 330 0 0 {name=l19 lab=loadp}
C {res.sym} 300 300 0 0 {name=Rloadp value=1k m=1}
C {lab_pin.sym} 300 270 0 0 {name=l20 lab=loadp}
C {lab_pin.sym} 300 330 0 0 {name=l21 lab=outp}
C {capa.sym} 450 300 0 0 {name=Cloadp value=1p m=1}
C {lab_pin.sym} 450 270 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 450 330 0 0 {name=l23 lab=outp}
C {vsource.sym} 600 300 0 0 {name=Vmeasn value=0 savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 600 330 0 0 {name=l25 lab=loadn}
C {res.sym} 750 300 0 0 {name=Rloadn value=1k m=1}
C {lab_pin.sym} 750 270 0 0 {name=l26 lab=loadn}
C {lab_pin.sym} 750 330 0 0 {name=l27 lab=outn}
C {capa.sym} 900 300 0 0 {name=Cloadn value=1p m=1}
C {lab_pin.sym} 900 270 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 900 330 0 0 {name=l29 lab=outn}
C {code_shown.sym} 700 700 0 0 {name=MODELS only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.option seed=CACE\{iterations\}
.include CACE\{DUT_path\}
.csparam high=\{vdd\}
"}
C {code_shown.sym} 700 900 0 0 {name=CONTROL only_toplevel=false value="
.control
* Sparse, because KLU keeps the pivot order of its first factorisation, and on one shuffled order of the
* extracted core its op at code 128 came out 0.78 LSB off. Sparse agreed on every order we tried.
option sparse
save vmeasp#branch vmeasn#branch clk msb rest vdd

* final levels of both steps, with clk high as at the start of the transient
op
alter @vmsb[dc] = high
op
alter @vmsb[dc] = 0

* a maximum step of 0.05 ns moved the settling time by a few ps and took a third longer
tran 10p 78.5n 0 0.1n

* the applied code, read back from the data nodes
let half = v(vdd) / 2
let code = 128 * (v(msb) gt half) + 127 * (v(rest) gt half)

* each load current flows from vdd through its 0 V source into the output
let ioutp = i(vmeasp)
let ioutn = i(vmeasn)
let points = length(time)
let ioutp_0 = unitvec(points) * op1.vmeasp#branch
let ioutn_0 = unitvec(points) * op1.vmeasn#branch
let ioutp_128 = unitvec(points) * op2.vmeasp#branch
let ioutn_128 = unitvec(points) * op2.vmeasn#branch
set wr_singlescale
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data clk code ioutp ioutn ioutp_0 ioutn_0 ioutp_128 ioutn_128
.endc
"}
