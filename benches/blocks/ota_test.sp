* ota_test : ts_ota in test mode, loop gain and recovery from ground
* ----------------------------------------------------------------------------
* ota_test.sp : ts_ota test-mode follower stability and start from ground
* ----------------------------------------------------------------------------

.lib benches/blocks/ota_corners.sp tt
.include cells/ts_ota.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

.param vcm         = {vdd/2}
.param trelease    = 2u
.param tend        = 12u
* Bias stand-in: a PTAT current, 2 uA at 27 C, scaled by ibias_scale of the
* corner section to the current of ts_bias.
.csparam trelease  = {trelease}
.csparam tend      = {tend}
.csparam vcm       = {vcm}

vdd          vdd         0           {vdd}
vcmref       cmref       0           {vcm}
vphr         phr         0           0

* ----------------------------------------------------------------------------
* Loop copy: follower held still, for the loop gain
* ----------------------------------------------------------------------------

bloopbias    vdd         lp_ibias    i=2u*ibias_scale*(temper+273.15)/300.15
xloopota     vdd 0 lp_inp lp_inn lp_outp lp_outn lp_outp lp_outn cmref lp_ibias phr ts_ota

* feedback gates, OUTP to INN and OUTN to INP, 1 to 3 kohm at VCM
xlooptgpn    lp_outp     vdd         lp_topp     0           sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=33.48 ps=44.64
xlooptgpp    lp_outp     0           lp_topp     vdd         sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=33.48 ps=44.64
xlooptgnn    lp_outn     vdd         lp_topn     0           sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=33.48 ps=44.64
xlooptgnp    lp_outn     0           lp_topn     vdd         sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=33.48 ps=44.64
* top plates: parasitics and the floating sampling capacitors (estimate)
clooptopp    lp_topp     0           110f
clooptopn    lp_topn     0           110f
* next stage, and the tester through its isolation resistor
xloopldp     lp_outp     0           sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xloopldn     lp_outn     0           sky130_fd_pr__cap_mim_m3_1 w=22 l=22
rlooptsp     lp_outp     lp_atp      20k
rlooptsn     lp_outn     lp_atn      20k
clooptsp     lp_atp      0           10p
clooptsn     lp_atn      0           10p

vprobep      lp_inn      lp_topp     dc 0 ac 0
vproben      lp_inp      lp_topn     dc 0 ac 0 180
iinjectp     0           lp_topp     dc 0 ac 0
iinjectn     0           lp_topn     dc 0 ac 0 180

* ----------------------------------------------------------------------------
* Start copy: every pin held at ground until trelease
* ----------------------------------------------------------------------------

bstartbias   vdd         st_ibias    i=2u*ibias_scale*(temper+273.15)/300.15
vstartclamp  st_clamp    0           pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
xstartota    vdd 0 st_inp st_inn st_outp st_outn st_outp st_outn cmref st_ibias phr ts_ota

xstarttgpn   st_outp     vdd         st_inn      0           sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=33.48 ps=44.64
xstarttgpp   st_outp     0           st_inn      vdd         sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=33.48 ps=44.64
xstarttgnn   st_outn     vdd         st_inp      0           sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=33.48 ps=44.64
xstarttgnp   st_outn     0           st_inp      vdd         sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=33.48 ps=44.64
cstarttopp   st_inn      0           110f
cstarttopn   st_inp      0           110f
xstartldp    st_outp     0           sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xstartldn    st_outn     0           sky130_fd_pr__cap_mim_m3_1 w=22 l=22
rstarttsp    st_outp     st_atp      20k
rstarttsn    st_outn     st_atn      20k
cstarttsp    st_atp      0           10p
cstarttsn    st_atn      0           10p

* clamps on the outputs, the inputs and the tester pins
xclampop     st_outp     st_clamp    0           0           sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xclampon     st_outn     st_clamp    0           0           sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xclampip     st_inp      st_clamp    0           0           sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xclampin     st_inn      st_clamp    0           0           sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xclamptp     st_atp      st_clamp    0           0           sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xclamptn     st_atn      st_clamp    0           0           sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
set opplot = $curplot
let test_cm_mv = 1000*((v(lp_outp)+v(lp_outn))/2-v(cmref))

* differential loop, voltage then current injection (Middlebrook)
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
ac dec 40 1k 1g
set vplot = $curplot
let tv = -(v(lp_topp)-v(lp_topn))/(v(lp_inn)-v(lp_inp))
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iinjectp[acmag] = 0.5
alter @iinjectn[acmag] = 0.5
ac dec 40 1k 1g
set iplot = $curplot
let ti = -1/(i(vprobep)-i(vproben)) - 1
let tdm = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
if tph[0] > 90
  let tph = tph - 360
end
meas ac ftest when tdb=0 fall=1
meas ac phtest find tph at=ftest
let test_pm_deg = 180 + phtest
let test_gbw_mhz = ftest/1e6

* start from grounded pins: time for the output common mode to come within
* 20 mV of CMREF after the clamps open
let tstop = tend
tran 1n $&tstop
let cmo = (v(st_outp)+v(st_outn))/2
let target = vcm - 0.02
meas tran tup when cmo=$&target rise=1
let recover_ns = 1e9*(tup - trelease)
let tlast = tend - 10n
meas tran cmlast find cmo at=$&tlast
let dmo = v(st_outp)-v(st_outn)
meas tran dmlast find dmo at=$&tlast
let start_cm_mv = 1000*(cmlast - vcm)
let start_dm_mv = 1000*dmlast

let test_cm_mv = {$opplot}.test_cm_mv
let test_pm_deg = {$iplot}.test_pm_deg
let test_gbw_mhz = {$iplot}.test_gbw_mhz
print test_cm_mv
print test_pm_deg
print test_gbw_mhz
print recover_ns
print start_cm_mv
print start_dm_mv
.endc

.end
