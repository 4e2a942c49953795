v {xschem version=3.4.7 file_version=1.2
* glitch testbench of dac8_core: the 127 to 128 step and the 128 to 129 step at outp, outp and outn into 1 kohm and 1 pF
}
G {}
K {}
V {}
S {}
E {}

T {Vphase moves the code from 127 (phase 0) to 128 (phase 1) and on to 129 (phase 2), and the bit sources put it on d[7:0].
A .dc run of Vphase gives the levels of the three codes, and the transient takes two steps 34 ns apart and ends 1 ns after the second window.
In each, clk falls, the code moves while every latch holds, and clk rises 1 ns later to apply it.
The second step moves only the 1-unit segment, so it is the glitch-free step that tersize.measure subtracts from the first.} -600 -200 0 0 0.3 0.3 {}
C {dac8_core.sym} 0 0 0 0 {name=xdac}
C {lab_pin.sym} -80 20 0 0 {name=l1 lab=d[7:0]}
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
C {vsource.sym} -300 300 0 0 {name=Vclk value="PWL(0 \{vdd\} 1n \{vdd\} 1.08n 0 3n 0 3.08n \{vdd\} 35n \{vdd\} 35.08n 0 37n 0 37.08n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l12 lab=clk}
C {lab_pin.sym} -300 330 0 0 {name=l13 lab=0}
C {vsource.sym} -150 300 0 0 {name=Vphase value="DC 0 PWL(0 0 2n 0 2.08n 1 36n 1 36.08n 2)" savecurrent=false}
C {lab_pin.sym} -150 270 0 0 {name=l14 lab=phase}
C {lab_pin.sym} -150 330 0 0 {name=l15 lab=0}
C {vsource.sym} 150 300 0 0 {name=Vmeasp value=0 savecurrent=false}
C {lab_pin.sym} 150 270 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 150 330 0 0 {name=l17 lab=loadp}
C {res.sym} 300 300 0 0 {name=Rloadp value=1k m=1}
C {lab_pin.sym} 300 270 0 0 {name=l18 lab=loadp}
C {lab_pin.sym} 300 330 0 0 {name=l19 lab=outp}
C {capa.sym} 450 300 0 0 {name=Cloadp value=1p m=1}
C {lab_pin.sym} 450 270 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 450 330 0 0 {name=l21 lab=outp}
C {vsource.sym} 600 300 0 0 {name=Vmeasn value=0 savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 600 330 0 0 {name=l23 lab=loadn}
C {res.sym} 750 300 0 0 {name=Rloadn value=1k m=1}
C {lab_pin.sym} 750 270 0 0 {name=l24 lab=loadn}
C {lab_pin.sym} 750 330 0 0 {name=l25 lab=outn}
C {capa.sym} 900 300 0 0 {name=Cloadn value=1p m=1}
C {lab_pin.sym} 900 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 900 330 0 0 {name=l27 lab=outn}
T {Codes 127, 128 and 129 at phases 0, 1 and 2. d[7] rises with the first step, d[6:1] fall with it,
and d[0] falls with the first step and rises with the second.} -600 450 0 0 0.3 0.3 {}
C {bsource.sym} -600 550 0 0 {name=Bd7 VAR=V FUNC="\{vdd\} * min(v(phase), 1)" m=1}
C {lab_pin.sym} -600 520 0 0 {name=l28 lab=d[7]}
C {lab_pin.sym} -600 580 0 0 {name=l29 lab=0}
C {bsource.sym} -450 550 0 0 {name=Bd6 VAR=V FUNC="\{vdd\} * (1 - min(v(phase), 1))" m=1}
C {lab_pin.sym} -450 520 0 0 {name=l30 lab=d[6]}
C {lab_pin.sym} -450 580 0 0 {name=l31 lab=0}
C {bsource.sym} -300 550 0 0 {name=Bd5 VAR=V FUNC="\{vdd\} * (1 - min(v(phase), 1))" m=1}
C {lab_pin.sym} -300 520 0 0 {name=l32 lab=d[5]}
C {lab_pin.sym} -300 580 0 0 {name=l33 lab=0}
C {bsource.sym} -150 550 0 0 {name=Bd4 VAR=V FUNC="\{vdd\} * (1 - min(v(phase), 1))" m=1}
C {lab_pin.sym} -150 520 0 0 {name=l34 lab=d[4]}
C {lab_pin.sym} -150 580 0 0 {name=l35 lab=0}
C {bsource.sym} 0 550 0 0 {name=Bd3 VAR=V FUNC="\{vdd\} * (1 - min(v(phase), 1))" m=1}
C {lab_pin.sym} 0 520 0 0 {name=l36 lab=d[3]}
C {lab_pin.sym} 0 580 0 0 {name=l37 lab=0}
C {bsource.sym} 150 550 0 0 {name=Bd2 VAR=V FUNC="\{vdd\} * (1 - min(v(phase), 1))" m=1}
C {lab_pin.sym} 150 520 0 0 {name=l38 lab=d[2]}
C {lab_pin.sym} 150 580 0 0 {name=l39 lab=0}
C {bsource.sym} 300 550 0 0 {name=Bd1 VAR=V FUNC="\{vdd\} * (1 - min(v(phase), 1))" m=1}
C {lab_pin.sym} 300 520 0 0 {name=l40 lab=d[1]}
C {lab_pin.sym} 300 580 0 0 {name=l41 lab=0}
C {bsource.sym} 450 550 0 0 {name=Bd0 VAR=V FUNC="\{vdd\} * abs(1 - v(phase))" m=1}
C {lab_pin.sym} 450 520 0 0 {name=l42 lab=d[0]}
C {lab_pin.sym} 450 580 0 0 {name=l43 lab=0}
C {code_shown.sym} 700 700 0 0 {name=MODELS only_toplevel=false value="
.include CACE\{root\}/../../build/dac8/corners/CACE\{pvt\}.spice
.include CACE\{DUT_path\}
"}
C {code_shown.sym} 700 900 0 0 {name=CONTROL only_toplevel=false value="
.control
* a step of one LSB moves outp by only 1 mV
option reltol=1e-5

* Sparse, because KLU keeps the pivot order of its first factorisation. On four of five orders of the
* extracted core's netlist it stopped on a timestep too small, ran past 10 minutes or gave an area 0.32 pV*s off.
option sparse
set wr_singlescale

* levels of codes 127, 128 and 129
dc vphase 0 2 1
let level = v(outp)
set levels = $curplot

tran 10p 69n 0 50p
let points = vector(length(time)) * 0
let level_127 = points + \{$levels\}.level[0]
let level_128 = points + \{$levels\}.level[1]
let level_129 = points + \{$levels\}.level[2]
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data outp clk level_127 level_128 level_129
.endc
"}
