v {xschem version=3.4.7 file_version=1.2
* supply testbench of dac8_core: supply current at codes 0, 128 and 255 with clk high
}
G {}
K {}
V {}
S {}
E {}

T {Three operating points, at codes 0, 128 and 255, taken as the steps of one .dc run of Vstep.
The supply current holds the block, its bias and both loads.} -600 -200 0 0 0.3 0.3 {}
C {dac8_core.sym} 0 0 0 0 {name=xdac}
C {lab_pin.sym} -80 20 0 0 {name=l48 lab=d[7:0]}
C {lab_pin.sym} -80 40 0 0 {name=l49 lab=clk}
C {lab_pin.sym} -80 60 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 80 20 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 80 40 0 1 {name=l52 lab=0}
C {lab_pin.sym} 80 60 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 80 80 0 1 {name=l54 lab=outn}
C {vsource.sym} -600 300 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -600 330 0 0 {name=l56 lab=0}
C {isource.sym} -450 300 0 0 {name=Iref value=CACE\{iref\}u}
C {lab_pin.sym} -450 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -450 330 0 0 {name=l58 lab=iref}
C {vsource.sym} -300 300 0 0 {name=Vclk value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l59 lab=clk}
C {lab_pin.sym} -300 330 0 0 {name=l60 lab=0}
C {vsource.sym} -150 300 0 0 {name=Vstep value=0 savecurrent=false}
C {lab_pin.sym} -150 270 0 0 {name=l44 lab=step}
C {lab_pin.sym} -150 330 0 0 {name=l45 lab=0}
T {Steps 0, 1 and 2 of Vstep give the codes 0, 128 and 255.} -600 750 0 0 0.3 0.3 {}
C {bsource.sym} -600 850 0 0 {name=Bcode VAR=V FUNC="v(step) < 0.5 ? 0 : (v(step) < 1.5 ? 128 : 255)" m=1}
C {lab_pin.sym} -600 820 0 0 {name=l46 lab=code}
C {lab_pin.sym} -600 880 0 0 {name=l47 lab=0}
C {vsource.sym} 150 300 0 0 {name=Vmeasp value=0 savecurrent=false}
C {lab_pin.sym} 150 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 150 330 0 0 {name=l62 lab=loadp}
C {res.sym} 300 300 0 0 {name=Rloadp value=1k m=1}
C {lab_pin.sym} 300 270 0 0 {name=l63 lab=loadp}
C {lab_pin.sym} 300 330 0 0 {name=l64 lab=outp}
C {capa.sym} 450 300 0 0 {name=Cloadp value=1p m=1}
C {lab_pin.sym} 450 270 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 450 330 0 0 {name=l66 lab=outp}
C {vsource.sym} 600 300 0 0 {name=Vmeasn value=0 savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 600 330 0 0 {name=l68 lab=loadn}
C {res.sym} 750 300 0 0 {name=Rloadn value=1k m=1}
C {lab_pin.sym} 750 270 0 0 {name=l69 lab=loadn}
C {lab_pin.sym} 750 330 0 0 {name=l70 lab=outn}
C {capa.sym} 900 300 0 0 {name=Cloadn value=1p m=1}
C {lab_pin.sym} 900 270 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 900 330 0 0 {name=l72 lab=outn}
T {Bit k of the code on d[k]. The half-code offset keeps every level clear of a step.} -600 450 0 0 0.3 0.3 {}
C {bsource.sym} -600 550 0 0 {name=Bd0 VAR=V FUNC="\{vdd\} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))" m=1}
C {lab_pin.sym} -600 520 0 0 {name=l73 lab=d[0]}
C {lab_pin.sym} -600 580 0 0 {name=l74 lab=0}
C {bsource.sym} -450 550 0 0 {name=Bd1 VAR=V FUNC="\{vdd\} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))" m=1}
C {lab_pin.sym} -450 520 0 0 {name=l75 lab=d[1]}
C {lab_pin.sym} -450 580 0 0 {name=l76 lab=0}
C {bsource.sym} -300 550 0 0 {name=Bd2 VAR=V FUNC="\{vdd\} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))" m=1}
C {lab_pin.sym} -300 520 0 0 {name=l77 lab=d[2]}
C {lab_pin.sym} -300 580 0 0 {name=l78 lab=0}
C {bsource.sym} -150 550 0 0 {name=Bd3 VAR=V FUNC="\{vdd\} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))" m=1}
C {lab_pin.sym} -150 520 0 0 {name=l79 lab=d[3]}
C {lab_pin.sym} -150 580 0 0 {name=l80 lab=0}
C {bsource.sym} 0 550 0 0 {name=Bd4 VAR=V FUNC="\{vdd\} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))" m=1}
C {lab_pin.sym} 0 520 0 0 {name=l81 lab=d[4]}
C {lab_pin.sym} 0 580 0 0 {name=l82 lab=0}
C {bsource.sym} 150 550 0 0 {name=Bd5 VAR=V FUNC="\{vdd\} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))" m=1}
C {lab_pin.sym} 150 520 0 0 {name=l83 lab=d[5]}
C {lab_pin.sym} 150 580 0 0 {name=l84 lab=0}
C {bsource.sym} 300 550 0 0 {name=Bd6 VAR=V FUNC="\{vdd\} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))" m=1}
C {lab_pin.sym} 300 520 0 0 {name=l85 lab=d[6]}
C {lab_pin.sym} 300 580 0 0 {name=l86 lab=0}
C {bsource.sym} 450 550 0 0 {name=Bd7 VAR=V FUNC="\{vdd\} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))" m=1}
C {lab_pin.sym} 450 520 0 0 {name=l87 lab=d[7]}
C {lab_pin.sym} 450 580 0 0 {name=l88 lab=0}
C {code_shown.sym} 700 700 0 0 {name=MODELS only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.option seed=CACE\{iterations\}
.include CACE\{DUT_path\}
"}
C {code_shown.sym} 700 900 0 0 {name=CONTROL only_toplevel=false value="
.control
set wr_singlescale
dc vstep 0 2 1

* the supply feeds the block and both loads
let code = v(code)
let idd = -i(vsupply)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data code idd
.endc
"}
