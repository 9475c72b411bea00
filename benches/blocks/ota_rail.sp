* ota_rail : ts_ota hold after a rail case with CMREF left low
* ----------------------------------------------------------------------------
* ota_rail.sp : ts_ota recovery from a low CMREF after a rail case
* ----------------------------------------------------------------------------

.lib benches/blocks/ota_corners.sp tt
.include cells/ts_ota.spice
.include cells/ts_bias.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

* After a rail case with one pin at 0 V, CMREF keeps the sampled common mode
* (VDD/4) through the next reset and takes the new one at PH2. The pins are
* then in range, 0.2 V apart.
.param vcm       = {vdd/2}
.param vboot     = {vdd+vcm}
.param cmrail    = {vdd/4}
.param thold     = 1u
.param tsample   = 687.5n
.csparam thold   = {thold}
.csparam tsample = {tsample}

vdd          vdd         0           {vdd}

* ----------------------------------------------------------------------------
* Step copy: reset with CMREF low, sample, then hold
* ----------------------------------------------------------------------------

xstepbias    vdd 0 st_vcmb st_ibias ts_bias
vstepcmref   st_cmref    0           pwl(0 {cmrail} {thold} {cmrail} {thold+2n} {vcm-0.05})
vstepvcm     st_vcm      0           {vcm}
vstepinp     st_vinp     0           {vcm+0.1}
vstepinn     st_vinn     0           {vcm-0.1}
* PH1E falls two slots and PH1 one and a half slots before PH2 rises, and PHR
* falls as PH2 rises, each with a 1 ns edge
vsteptop     st_ph1e     0           pwl(0 {vdd} {thold-125n} {vdd} {thold-124n} 0)
vsteptrack   st_ph1      0           pwl(0 {vboot} {thold-93.75n} {vboot} {thold-92.75n} 0)
vstepphr     st_phr      0           pwl(0 {vdd} {thold} {vdd} {thold+1n} 0)
vstephold    st_ph2      0           pwl(0 0 {thold} 0 {thold+1n} {vboot})
xstepota     vdd 0 st_inp st_inn st_outp st_outn st_outp st_outn st_cmref st_ibias st_phr ts_ota

* top-plate reset to VCM, 16 um for under 2 kohm at ss_cold
xsteprstp    st_inn      st_ph1e     st_vcm      0           sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsteprstn    st_inp      st_ph1e     st_vcm      0           sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* input switches, bootstrapped gate held at VDD + VCM
xsteptrkp    st_botp     st_ph1      st_vinp     0           sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xsteptrkn    st_botn     st_ph1      st_vinn     0           sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xstepswp     st_outp     st_ph2      st_botp     0           sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xstepswn     st_outn     st_ph2      st_botn     0           sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xstepcsp     st_inn      st_botp     sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xstepcsn     st_inp      st_botn     sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cstepbotp    st_botp     0           50f
cstepbotn    st_botn     0           50f
csteptopp    st_inn      0           60f
csteptopn    st_inp      0           60f
xstepldp     st_outp     0           sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xstepldn     st_outn     0           sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
let tstop = thold + tsample + 50n
tran 0.5n $&tstop
let tbefore = thold - 5n
let tat = thold + tsample
let cmo = (v(st_outp)+v(st_outn))/2
let dmo = v(st_outp)-v(st_outn)
meas tran cm_before_v find cmo at=$&tbefore
meas tran held find dmo at=$&tat
meas tran cmheld find cmo at=$&tat
meas tran cmref_held find v(st_cmref) at=$&tat
let rail_next_error_mv = 1000*(held - 0.2)
let rail_next_cm_mv = 1000*(cmheld - cmref_held)
print cm_before_v rail_next_error_mv rail_next_cm_mv
.endc

.end
