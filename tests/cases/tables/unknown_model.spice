* an instance of a cell that no library defines
vg g 0 0.6
vd d 0 0.6
xm1 d g 0 0 sky130_fd_pr__nfet_nokit l=1 w=2 nf=1
.control
op
print @m.xm1.msky130_fd_pr__nfet_nokit[id]
.endc
.end
