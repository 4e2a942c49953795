v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{2k * (1 + 0.01 * spread)\} tc1=2m" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=out}
C {res.sym} 150 0 0 0 {name=R2 value=1k m=1}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=vss}
C {code_shown.sym} 300 0 0 0 {name=SPREAD only_toplevel=false value=".param spread = agauss(0, 1, 1)"}
