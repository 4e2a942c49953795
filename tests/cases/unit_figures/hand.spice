* unit cell small-signal parameters at the code-255 condition, for hand calculations
Vdd vdd 0 {vdd}
Iref vdd iref 1u
xbias iref vcas vdd 0 dac8_bias
xunit outp outn vdd 0 iref vcas 0 dac8_unit
Vdrop vdd outp 0.3
Vn vdd outn 0
.control
op
let id_ua = 1e6 * i(vdrop)
let gm_s = @m.xunit.xms.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_s = @m.xunit.xms.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_c = @m.xunit.xmc.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmb_c = @m.xunit.xmc.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gds_c = @m.xunit.xmc.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_p = @m.xunit.xmp.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmb_p = @m.xunit.xmp.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gds_p = @m.xunit.xmp.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "id_ua = $&id_ua"
echo "gm_s = $&gm_s"
echo "gds_s = $&gds_s"
echo "gm_c = $&gm_c"
echo "gmb_c = $&gmb_c"
echo "gds_c = $&gds_c"
echo "gm_p = $&gm_p"
echo "gmb_p = $&gmb_p"
echo "gds_p = $&gds_p"
.endc
.end
