* dac8_latch with the gate of the dp driver nfet on x instead of xb
.subckt dac8_latch d clk dp dn vdd vss
XMKN clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
XMBN db d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMBP db d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMWBN1 mwbn d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMWBN2 xb clk mwbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMWBP1 mwbp d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1
XMWBP2 xb clkb mwbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1
XMWXN1 mwxn db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMWXN2 x clk mwxn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMWXP1 mwxp db vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1
XMWXP2 x clkb mwxp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1
XMHBN1 mhbn x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHBN2 xb clkb mhbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHBP1 mhbp x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMHBP2 xb clk mhbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMHXN1 mhxn xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHXN2 x clkb mhxn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMHXP1 mhxp xb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMHXP2 x clk mhxp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMDPN dp x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
XMDPP dp xb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1
XMDNN dn x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
XMDNP dn x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1
.ends
