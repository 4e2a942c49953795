* supply current at codes 0, 128 and 255, written out as the supply testbench does
vsupply vdd 0 1.2
vstep step 0 0
bcode code 0 V = v(step) < 0.5 ? 0 : (v(step) < 1.5 ? 128 : 255)
rloadp vdd outp 1k
rloadn vdd outn 1k
bsinkp outp 0 i = 1e-6 * v(code)
bsinkn outn 0 i = 1e-6 * (255 - v(code))

* bias branches, and leakage of the logic that grows with the code
bbias vdd 0 i = 2e-6 + 1e-9 * v(code)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vstep 0 2 1
let code = v(code)
let idd = -i(vsupply)
wrdata supply_sample.data code idd
quit
.endc
.end
