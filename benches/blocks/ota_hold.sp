* ota_hold : ts_ota loop gain and settling in the hold configuration
* ----------------------------------------------------------------------------
* ota_hold.sp : ts_ota stability and settling in the hold phase
* ----------------------------------------------------------------------------

.lib benches/blocks/ota_corners.sp tt
.include cells/ts_ota.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

.param vcm         = {vdd/2}
.param vboot       = {vdd+vcm}
.param swing       = 0.4
* CMREF offset from VCM, 0 here; the normal range is +/-0.1 V
.param cmshift     = 0
.param thold       = 1u
.param tsample     = 687.5n
.param textended   = 5u
* Bias stand-in: a PTAT current, 2 uA at 27 C, scaled by ibias_scale of the
* corner section to the current of ts_bias.
.csparam thold     = {thold}
.csparam tsample   = {tsample}
.csparam textended = {textended}

vdd          vdd         0           {vdd}

* ----------------------------------------------------------------------------
* Loop copy: held still, for the operating point and the loop gains
* ----------------------------------------------------------------------------

bloopbias    vdd         lp_ibias    i=2u*ibias_scale*(temper+273.15)/300.15
vloopcmref   lp_cmref    0           dc {vcm+cmshift} ac 0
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
* its output for the operating point. Loop gains are read from 1 kHz up.
rloopdcp     lp_outp     lp_topp     1g noisy=0
rloopdcn     lp_outn     lp_topn     1g noisy=0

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

bstepbias    vdd         st_ibias    i=2u*ibias_scale*(temper+273.15)/300.15
vstepcmref   st_cmref    0           {vcm+cmshift}
vstepvcm     st_vcm      0           {vcm}
vstepinp     st_vinp     0           {vcm+swing}
vstepinn     st_vinn     0           {vcm-swing}
* phases with 0.5 to 1 ns edges: top plates open two slots before PH2, the
* input switches half a slot later, then PHR falls as the hold switches close
vstepphr     st_phr      0           pwl(0 {vdd} {thold} {vdd} {thold+0.5n} 0)
vsteptop     st_ph1e     0           pwl(0 {vdd} {thold-125n} {vdd} {thold-124.5n} 0)
vsteptrack   st_ph1      0           pwl(0 {vboot} {thold-93.75n} {vboot} {thold-93.25n} 0)
vstephold    st_ph2      0           pwl(0 0 {thold} 0 {thold+1n} {vboot})
xstepota     vdd 0 st_inp st_inn st_outp st_outn st_outp st_outn st_cmref st_ibias st_phr ts_ota

* top-plate reset to VCM, 15 um for under 2 kohm at ss_cold
xsteprstp    st_inn      st_ph1e     st_vcm      0           sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.87 ps=31.74
xsteprstn    st_inp      st_ph1e     st_vcm      0           sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.87 ps=31.74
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
op
set opplot = $curplot
let cm_offset_mv = 1000*((v(lp_outp)+v(lp_outn))/2-v(lp_cmref))
let top_offset_mv = 1000*((v(lp_topp)+v(lp_topn))/2-v(lp_cmref))

* differential loop, voltage then current injection (Middlebrook)
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
ac dec 40 10 1g
set dmplot = $curplot
let aoldb = db((v(lp_outp)-v(lp_outn))/(v(lp_inp)-v(lp_inn)))
meas ac a0_db find aoldb at=100
let tv = -(v(lp_topp)-v(lp_topn))/(v(lp_inn)-v(lp_inp))
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iinjectp[acmag] = 0.5
alter @iinjectn[acmag] = 0.5
ac dec 40 10 1g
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

* input common-mode loop through the hold network, same-sign probes
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0
alter @vproben[acphase] = 0
alter @iinjectn[acphase] = 0
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
ac dec 40 10 1g
set cmplot = $curplot
let tv = -(v(lp_topp)+v(lp_topn))/(v(lp_inn)+v(lp_inp))
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iinjectp[acmag] = 0.5
alter @iinjectn[acmag] = 0.5
ac dec 40 10 1g
set cmiplot = $curplot
let ti = -1/(i(vprobep)+i(vproben)) - 1
let tdb = db(({$cmplot}.tv*ti - 1)/({$cmplot}.tv + ti + 2))
meas ac cmin max tdb from=1e3 to=1e9
let cm_input_loop_db = cmin

* CMFB loop, opened at the sense pins, both sides with the same sign
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0
alter @vsensep[acmag] = 0.5
alter @vsensen[acmag] = 0.5
ac dec 40 10 1g
set cmvplot = $curplot
let tv = -(v(lp_outp)+v(lp_outn))/(v(lp_sensep)+v(lp_sensen))
alter @vsensep[acmag] = 0
alter @vsensen[acmag] = 0
alter @isensep[acmag] = 0.5
alter @isensen[acmag] = 0.5
ac dec 40 10 1g
set senseplot = $curplot
let ti = -1/(i(vsensep)+i(vsensen)) - 1
let tcm = ({$cmvplot}.tv*ti - 1)/({$cmvplot}.tv + ti + 2)
let tdb = db(tcm)
let tph = 180/pi*cph(tcm)
if tph[0] > 90
  let tph = tph - 360
end
meas ac fcm when tdb=0 fall=1 from=1e3
meas ac phcm find tph at=fcm
let pm_cm_deg = 180 + phcm
let cm_loop_mhz = fcm/1e6

* output noise of the held loop from 10 kHz, an estimate from .noise that
* leaves out kT/C
alter @isensep[acmag] = 0
alter @isensen[acmag] = 0
alter @vprobep[acmag] = 1
noise v(lp_outp,lp_outn) vprobep dec 20 10k 1g
set noiseplot = $curplot
let ota_noise_uv = 1e6*onoise_total

* full-scale step, compared with the end of the extended hold
let tstop = thold + textended + 100n
tran 0.2n $&tstop
let tat = thold + tsample
let tend = thold + textended
let vdm = v(st_outp)-v(st_outn)
let vcm = (v(st_outp)+v(st_outn))/2-v(st_cmref)
meas tran vsample find vdm at=$&tat
meas tran vfinal find vdm at=$&tend
meas tran cmsample find vcm at=$&tat
let settling_error_mv = 1000*abs(vsample-vfinal)
let step_cm_mv = 1000*cmsample

let cm_offset_mv = {$opplot}.cm_offset_mv
let top_offset_mv = {$opplot}.top_offset_mv
let a0_db = {$dmplot}.a0_db
let pm_dm_deg = {$dmiplot}.pm_dm_deg
let gbw_dm_mhz = {$dmiplot}.gbw_dm_mhz
let cm_input_loop_db = {$cmiplot}.cm_input_loop_db
let pm_cm_deg = {$senseplot}.pm_cm_deg
let cm_loop_mhz = {$senseplot}.cm_loop_mhz
let ota_noise_uv = {$noiseplot}.ota_noise_uv
print cm_offset_mv
print top_offset_mv
print a0_db
print pm_dm_deg
print gbw_dm_mhz
print pm_cm_deg
print cm_loop_mhz
print cm_input_loop_db
print ota_noise_uv
print settling_error_mv
print step_cm_mv
.endc

.end
