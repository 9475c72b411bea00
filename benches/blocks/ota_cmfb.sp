* ota_cmfb : ts_ota common-mode loop, speed, margin and sensing range
* ----------------------------------------------------------------------------
* ota_cmfb.sp : ts_ota common-mode settling, loop margins and CM sensing
* ----------------------------------------------------------------------------

.lib benches/blocks/ota_corners.sp tt
.include cells/ts_ota.spice
.include cells/ts_bias.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

.param vcm       = {vdd/2}
.param vboot     = {vdd+vcm}
.param swing     = 0.4
* input common mode offset from VCM, which CMREF takes in hold (+/-0.1 V)
.param cmshift   = 0
* differential output held by the loop copy
.param held      = {2*swing}
.param thold     = 1u
* HOLD falls 687.5 ns after PH2 rises
.param tsample   = 687.5n
.param textended = 5u
.csparam thold     = {thold}
.csparam tsample   = {tsample}
.csparam textended = {textended}
.csparam swing     = {swing}

vdd          vdd         0           {vdd}

* ----------------------------------------------------------------------------
* Loop copy: held still at the full-scale output, for the loop gains
* ----------------------------------------------------------------------------

xloopbias    vdd 0 lp_vcm lp_ibias ts_bias
vloopcmref   lp_cmref    0           {vcm+cmshift}
vloopphr     lp_phr      0           0
vloopboot    lp_boot     0           {vboot}
xloopota     vdd 0 lp_inp lp_inn lp_outp lp_outn lp_sensep lp_sensen lp_cmref lp_ibias lp_phr ts_ota

* hold switches, bootstrapped gate held at VDD + VCM
xloopswp     lp_outp     lp_boot     lp_botp     0           sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xloopswn     lp_outn     lp_boot     lp_botn     0           sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xloopcsp     lp_topp     lp_botp     sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xloopcsn     lp_topn     lp_botn     sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* sampling-capacitor bottom plates (estimate, 5%)
cloopbotp    lp_botp     0           50f
cloopbotn    lp_botn     0           50f
* top plates: reset switch, CM sampling and wiring (estimate)
clooptopp    lp_topp     0           60f
clooptopn    lp_topn     0           60f
* next stage
xloopldp     lp_outp     0           sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xloopldn     lp_outn     0           sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* The top plates hold only capacitors, so each gets a noiseless 1 Gohm from
* its output, offset so that the plates sit at VCM and the outputs at the
* held value about CMREF. Loop gains are read from 1 kHz up.
rloopdcp     lp_outp     lp_tiep     1g noisy=0
rloopdcn     lp_outn     lp_tien     1g noisy=0
vlooptiep    lp_tiep     lp_topp     {cmshift+held/2}
vlooptien    lp_tien     lp_topn     {cmshift-held/2}

* probes at the OTA inputs (INN is the top plate of the OUTP side)
vprobep      lp_inn      lp_topp     dc 0 ac 0
vproben      lp_inp      lp_topn     dc 0 ac 0 180
iinjectp     0           lp_topp     dc 0 ac 0
iinjectn     0           lp_topn     dc 0 ac 0 180
* probes at the CMFB sense pins, which the level above joins to the outputs
vsensep      lp_sensep   lp_outp     dc 0 ac 0
vsensen      lp_sensen   lp_outn     dc 0 ac 0
isensep      0           lp_outp     dc 0 ac 0
isensen      0           lp_outn     dc 0 ac 0

* ----------------------------------------------------------------------------
* Step copy: reset, sample, then a full-scale hold held for textended
* ----------------------------------------------------------------------------

xstepbias    vdd 0 st_vcmb st_ibias ts_bias
vstepcmref   st_cmref    0           {vcm+cmshift}
vstepvcm     st_vcm      0           {vcm}
vstepinp     st_vinp     0           {vcm+cmshift+swing}
vstepinn     st_vinn     0           {vcm+cmshift-swing}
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
* Sense copy: the sense pins driven apart about CMREF, loop open
* ----------------------------------------------------------------------------

xsnsbias     vdd 0 sn_vcm sn_ibias ts_bias
vsnscmref    sn_cmref    0           {vcm+cmshift}
vsnsphr      sn_phr      0           0
vsnsinp      sn_inp      0           {vcm}
vsnsinn      sn_inn      0           {vcm}
esnsp        sn_sensep   sn_cmref    sn_swing    0           1
esnsn        sn_sensen   sn_cmref    sn_swing    0           -1
vsnsswing    sn_swing    0           0
xsnsota      vdd 0 sn_inp sn_inn sn_outp sn_outn sn_sensep sn_sensen sn_cmref sn_ibias sn_phr ts_ota

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
set opplot = $curplot
let cm_offset_mv = 1000*((v(lp_outp)+v(lp_outn))/2-v(lp_cmref))
let held_dm_v = v(lp_outp)-v(lp_outn)
let out_low_v = v(lp_outn)
let out_high_v = v(lp_outp)
let tail_v = v(xloopota.tail)
let control_ua = 1e6*@m.xloopota.xtailcm.msky130_fd_pr__nfet_01v8[id]
* headroom of the low side's sink and the high side's driver
let sink_margin_v = @m.xloopota.xsinkn.msky130_fd_pr__nfet_01v8[vds]-@m.xloopota.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let drive_margin_v = abs(@m.xloopota.xdrivep.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xloopota.xdrivep.msky130_fd_pr__pfet_01v8[vdsat])
let degen_v = v(xloopota.sink_low_n)

* differential loop, voltage then current injection (Middlebrook)
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
ac dec 40 100 1g
set dmplot = $curplot
let aoldb = db((v(lp_outp)-v(lp_outn))/(v(lp_inp)-v(lp_inn)))
meas ac a0_db find aoldb at=1e3
let tv = -(v(lp_topp)-v(lp_topn))/(v(lp_inn)-v(lp_inp))
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iinjectp[acmag] = 0.5
alter @iinjectn[acmag] = 0.5
ac dec 40 100 1g
set dmiplot = $curplot
let ti = -1/(i(vprobep)-i(vproben)) - 1
let tdm = ({$dmplot}.tv*ti - 1)/({$dmplot}.tv + ti + 2)
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
if tph[0] > 90
  let tph = tph - 360
end
meas ac fdm when tdb=0 fall=1 from=1e3
meas ac phdm find tph at=fdm
let pm_dm_deg = 180 + phdm
let gbw_dm_mhz = fdm/1e6

* CMFB loop, opened at the sense pins, both sides with the same sign
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0
alter @vsensep[acmag] = 0.5
alter @vsensen[acmag] = 0.5
ac dec 40 100 1g
set cmvplot = $curplot
let tv = -(v(lp_outp)+v(lp_outn))/(v(lp_sensep)+v(lp_sensen))
alter @vsensep[acmag] = 0
alter @vsensen[acmag] = 0
alter @isensep[acmag] = 0.5
alter @isensen[acmag] = 0.5
ac dec 40 100 1g
set senseplot = $curplot
let ti = -1/(i(vsensep)+i(vsensen)) - 1
let tcm = ({$cmvplot}.tv*ti - 1)/({$cmvplot}.tv + ti + 2)
let tdb = db(tcm)
let tph = 180/pi*cph(tcm)
if tph[0] > 90
  let tph = tph - 360
end
meas ac a0_cm_db find tdb at=1e3
meas ac fcm when tdb=0 fall=1 from=1e3
meas ac phcm find tph at=fcm
let pm_cm_deg = 180 + phcm
let cm_loop_mhz = fcm/1e6

* sensing error of cm_mid against the true average, swing per output
dc vsnsswing 0 0.6 0.01
set dcplot = $curplot
let sense_error = v(xsnsota.cm_mid)-(v(sn_sensep)+v(sn_sensen))/2
let sense_error_mv = 1000*abs(sense_error - sense_error[0])
meas dc sense_error_at_swing_mv find sense_error_mv at=$&swing
meas dc sense_error_max_mv max sense_error_mv

* full-scale step, compared with the end of the extended hold
let tstop = thold + textended + 100n
tran 0.2n $&tstop
let tat = thold + tsample
let tend = thold + textended
let vdm = v(st_outp)-v(st_outn)
let vcmo = (v(st_outp)+v(st_outn))/2
meas tran vsample find vdm at=$&tat
meas tran vfinal find vdm at=$&tend
meas tran cmsample find vcmo at=$&tat
meas tran cmfinal find vcmo at=$&tend
meas tran cmref_level find v(st_cmref) at=$&tend
let settling_error_mv = 1000*abs(vsample-vfinal)
let held_error_mv = 1000*(vsample - 2*swing)
let cm_settle_mv = 1000*abs(cmsample-cmfinal)
let cm_final_mv = 1000*(cmfinal-cmref_level)
let t10 = thold + 10n
let tmid = thold + 200n
meas tran cm_peak_mv max vcmo from=$&t10 to=$&tat
meas tran cm_low_mv min vcmo from=$&t10 to=$&tat

let cm_offset_mv = {$opplot}.cm_offset_mv
let held_dm_v = {$opplot}.held_dm_v
let out_low_v = {$opplot}.out_low_v
let out_high_v = {$opplot}.out_high_v
let tail_v = {$opplot}.tail_v
let control_ua = {$opplot}.control_ua
let sink_margin_v = {$opplot}.sink_margin_v
let drive_margin_v = {$opplot}.drive_margin_v
let degen_v = {$opplot}.degen_v
let a0_db = {$dmplot}.a0_db
let pm_dm_deg = {$dmiplot}.pm_dm_deg
let gbw_dm_mhz = {$dmiplot}.gbw_dm_mhz
let a0_cm_db = {$senseplot}.a0_cm_db
let pm_cm_deg = {$senseplot}.pm_cm_deg
let cm_loop_mhz = {$senseplot}.cm_loop_mhz
let sense_error_at_swing_mv = {$dcplot}.sense_error_at_swing_mv
let sense_error_max_mv = {$dcplot}.sense_error_max_mv
let cm_peak_mv = 1000*(cm_peak_mv - cmref_level)
let cm_low_mv = 1000*(cm_low_mv - cmref_level)
print cm_offset_mv held_dm_v out_low_v out_high_v tail_v control_ua
print sink_margin_v drive_margin_v degen_v
print a0_db pm_dm_deg gbw_dm_mhz
print a0_cm_db pm_cm_deg cm_loop_mhz
print sense_error_at_swing_mv sense_error_max_mv
print settling_error_mv held_error_mv cm_settle_mv cm_final_mv cm_peak_mv cm_low_mv

* output common mode moved by the full-scale swing, against a zero output
set tranplot = $curplot
alterparam held = 0
reset
op
let cm_offset_zero_mv = 1000*((v(lp_outp)+v(lp_outn))/2-v(lp_cmref))
let cm_swing_shift_mv = {$tranplot}.cm_offset_mv - cm_offset_zero_mv
set zeroplot = $curplot
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
ac dec 10 100 10k
let aoldb = db((v(lp_outp)-v(lp_outn))/(v(lp_inp)-v(lp_inn)))
meas ac a0_zero_db find aoldb at=1e3
let cm_offset_zero_mv = {$zeroplot}.cm_offset_zero_mv
let cm_swing_shift_mv = {$zeroplot}.cm_swing_shift_mv
print cm_offset_zero_mv cm_swing_shift_mv a0_zero_db
.endc

.end
