* dac8_latch with the gate of the dp driver's first nfet on rb instead of sb
.subckt dac8_latch d clk dp dn vdd vss
XMBN db d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMBP db d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1
XMSN1 sb clk ms1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMSN2 ms1 d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMSP1 sb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1
XMSP2 sb d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
XMRN1 rb clk mr1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMRN2 mr1 db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMRP1 rb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1
XMRP2 rb db vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
XMDPN1 dp rb mdp1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
XMDPN2 mdp1 dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
XMDPP1 dp sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1
XMDPP2 dp dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1
XMDNN1 dn rb mdn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
XMDNN2 mdn1 dp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
XMDNP1 dn rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1
XMDNP2 dn dp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1
.ends
