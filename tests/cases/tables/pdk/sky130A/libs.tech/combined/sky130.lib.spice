* a combined library with faults in each section
.lib tt
.param MC_MM_SWITCH=0
.include continuous/present.spice
.include continuous/absent.spice
.endl tt

.lib ss
.param MC_MM_SWITCH=0
.include continuous/present.spice
.option scale=1e-6
.endl ss

.lib ff
.param MC_MM_SWITCH=0
.include continuous/present.spice
