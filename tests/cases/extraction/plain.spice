* the same cell as Magic writes it without resistance
.subckt top a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
C0 a vss 3f
C1 y vss 5f
C2 a y 1f
C3 a vdd 0
.ends
