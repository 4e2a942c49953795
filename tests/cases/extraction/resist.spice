* a two-device cell as Magic writes it with its resistor networks
.subckt top a y vdd vss
X0 y.t0 a.t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 y.t1 a.t1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
R0 a a.n0 MERGE
R1 a.n0 a.n1 100
R2 a.n1 a.t0 200
R3 a.n1 a.t1 300
R4 y y.t0 50
R5 y.t0 y.t1 40
C0 a.n1 vss 1f $ **FLOATING
C1 y.t1 vss 2f
C2 a y 0.5f
.ends
