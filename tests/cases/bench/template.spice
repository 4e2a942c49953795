** a netlisted template
Iref vdd iref CACE{iref}u
Rload outp vdd CACE{rload}k
.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}
.temp CACE{temperature}
.param vdd=CACE{vdd}
.param other=3
.end
