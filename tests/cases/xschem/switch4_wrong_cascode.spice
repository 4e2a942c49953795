* dac8_switch4 with its cascode drawn as nfet_01v8 instead of the chosen type
.subckt dac8_switch4 src vcas dp dn outp outn vss
XMC nc vcas src vss sky130_fd_pr__nfet_01v8 L=1 W=8.28 nf=1
XMP outp dp nc vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2
XMN outn dn nc vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2
.ends
