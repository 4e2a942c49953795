* dac8_unit with the outn switch left out
.subckt dac8_unit outp outn dp dn vbias vcas vss
XMS ns vbias vss vss sky130_fd_pr__nfet_01v8_lvt L=15 W=2 nf=1
XMC nc vcas ns vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
XMP outp dp nc vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=2
.ends
