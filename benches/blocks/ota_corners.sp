* ota_corners : kit models and conditions of the four corners
* ----------------------------------------------------------------------------
* ota_corners.sp : kit models and conditions of the locked corners
* ----------------------------------------------------------------------------
*
* Each block testbench calls one section, for example
* .lib benches/blocks/ota_corners.sp ss_cold
* ibias_scale sets a PTAT stand-in, 2 uA*ibias_scale*T/300.15 K, to the
* current that ts_bias gives at the corner (2.02, 1.48, 2.04 and 1.97 uA).

.lib tt
.param mc_mm_switch = 0
.param mc_pr_switch = 0
.param vdd          = 1.8
.param ibias_scale  = 1
.temp 27
.include "/opt/pdk/sky130A/libs.tech/ngspice/corners/tt.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/corners/tt/specialized_cells.spice"
.endl tt

.lib ss_cold
.param mc_mm_switch = 0
.param mc_pr_switch = 0
.param vdd          = 1.62
.param ibias_scale  = 0.95
.temp -40
.include "/opt/pdk/sky130A/libs.tech/ngspice/corners/ss.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/r+c/res_high__cap_high.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/r+c/res_high__cap_high__lin.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/corners/ss/specialized_cells.spice"
.endl ss_cold

.lib ss_hot
.param mc_mm_switch = 0
.param mc_pr_switch = 0
.param vdd          = 1.62
.param ibias_scale  = 0.855
.temp 85
.include "/opt/pdk/sky130A/libs.tech/ngspice/corners/ss.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/r+c/res_high__cap_high.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/r+c/res_high__cap_high__lin.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/corners/ss/specialized_cells.spice"
.endl ss_hot

.lib ff_cold
.param mc_mm_switch = 0
.param mc_pr_switch = 0
.param vdd          = 1.98
.param ibias_scale  = 1.27
.temp -40
.include "/opt/pdk/sky130A/libs.tech/ngspice/corners/ff.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/r+c/res_low__cap_low.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/r+c/res_low__cap_low__lin.spice"
.include "/opt/pdk/sky130A/libs.tech/ngspice/corners/ff/specialized_cells.spice"
.endl ff_cold
