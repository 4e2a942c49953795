* Linear stand-in cells for the unit testbench arithmetic, test use only (ideal elements)

* unit a: 1 uA plus a 33 MOhm output resistance to vss
.subckt dac8_unit outp outn dp dn vbias vcas vss
Iunit outp vss 1u
Rout outp vss 33meg
.ends

* unit b: a constant 1.02 uA
.subckt dac8_unit_b outp outn dp dn vbias vcas vss
Iunit outp vss 1.02u
.ends

* bias: takes iref, gives a fixed cascode gate
.subckt dac8_bias iref vcas vdd vss
Rref iref vss 100k
Vcas vcas vss 0.6
.ends
