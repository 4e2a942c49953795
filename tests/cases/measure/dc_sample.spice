* dc transfer with a 0.3 uA error on the MSB, written out as the dc testbench does
vsupply vdd 0 1.2
vcode code 0 0

* each load current flows from vdd through its 0 V source into the output
vmeasp vdd loadp 0
vmeasn vdd loadn 0
rloadp loadp outp 1k
rloadn loadn outn 1k

* the MSB segment carries 128.3 uA instead of 128 uA
bsinkp outp 0 i = 1e-6 * v(code) + 0.3e-6 * u(v(code) - 127.5)
bsinkn outn 0 i = 1e-6 * (255 - v(code)) + 0.3e-6 * u(127.5 - v(code))

* Newton stops on the first 0.3 mV change at the step with the default reltol, which
* leaves code 128 without its error, so the tolerance is tightened.
.options reltol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
let code = v(code)
let ioutp = i(vmeasp)
let ioutn = i(vmeasn)
wrdata wrdata_sample.data code ioutp ioutn
quit
.endc
.end
