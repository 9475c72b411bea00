* startup : ts_bias start-up after supply ramps of 1 us and 100 us
* ----------------------------------------------------------------------------
* startup.sp : bias start-up time after fast and slow ramps
* ----------------------------------------------------------------------------

.include cells/ts_bias.spice

* Gear integration, because the trapezoidal rule leaves a slowly decaying
* error current in the ammeters after the uic start, which reads as settling.
.options method=gear

* ----------------------------------------------------------------------------
* Fast ramp, 1 us
* ----------------------------------------------------------------------------

* Supply with source impedance
vfast    ramp_fast 0 pwl(0 0 1u {vdd})
rfast    ramp_fast vdd_fast 10
cfast    vdd_fast 0 10p

xfast    vdd_fast 0 vcm_fast bias_fast ts_bias

* OTA bias diode and its decoupling
vifast   bias_fast drain_fast 0
xdfast   drain_fast bias_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdfast   bias_fast 0 1p

* Load on VCM in track: both top plates and the switch well
cvfast   vcm_fast 0 2.6p

* ----------------------------------------------------------------------------
* Slow ramp, 100 us
* ----------------------------------------------------------------------------

* Supply with source impedance
vslow    ramp_slow 0 pwl(0 0 100u {vdd})
rslow    ramp_slow vdd_slow 10
cslow    vdd_slow 0 10p

xslow    vdd_slow 0 vcm_slow bias_slow ts_bias

* OTA bias diode and its decoupling
vislow   bias_slow drain_slow 0
xdslow   drain_slow bias_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdslow   bias_slow 0 1p

* Load on VCM in track: both top plates and the switch well
cvslow   vcm_slow 0 2.6p

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* Both supplies rise from 0 V with every node at 0 V. The run ends 50 us after
* the slow ramp, and the last 10 us must be flat, so the final values are real.
* Settling is read from the samples, with no .meas, because a failed .meas
* keeps an old value. Any check that fails prints startup_us as failed.
.control
tran 5n 150u 0 10n uic

let last    = length(time) - 1
let late    = time gt (time[last] - 10u)
let ok      = 1

let vfin    = v(ramp_fast)[last]
let t90f    = vecmin(time + 1 * (v(ramp_fast) lt 0.9 * vfin))
let ifin_f  = i(vifast)[last]
let vcmfin_f = v(vcm_fast)[last]
let away_f  = (abs(i(vifast) / ifin_f - 1) gt 0.02) or (abs(v(vcm_fast) / vcmfin_f - 1) gt 0.02)
let tset_f  = vecmax(time * away_f)
let drift_f = vecmax(late * (abs(i(vifast) / ifin_f - 1) + abs(v(vcm_fast) / vcmfin_f - 1)))

let t90s    = vecmin(time + 1 * (v(ramp_slow) lt 0.9 * vfin))
let ifin_s  = i(vislow)[last]
let vcmfin_s = v(vcm_slow)[last]
let away_s  = (abs(i(vislow) / ifin_s - 1) gt 0.02) or (abs(v(vcm_slow) / vcmfin_s - 1) gt 0.02)
let tset_s  = vecmax(time * away_s)
let drift_s = vecmax(late * (abs(i(vislow) / ifin_s - 1) + abs(v(vcm_slow) / vcmfin_s - 1)))

* Plausible final state: a core stuck near zero current, a VCM off mid-rail,
* two ramps that end in different states, or an unsettled end all fail.
if ifin_f < 0.2u
  let ok = 0
end
if abs(vcmfin_f / vfin - 0.5) > 0.05
  let ok = 0
end
if abs(ifin_s / ifin_f - 1) > 0.01
  let ok = 0
end
if abs(vcmfin_s / vcmfin_f - 1) > 0.01
  let ok = 0
end
if drift_f > 0.005
  let ok = 0
end
if drift_s > 0.005
  let ok = 0
end
if t90f > 1 or t90s > 1
  let ok = 0
end

let fast_us = (tset_f - t90f) * 1e6
let slow_us = (tset_s - t90s) * 1e6
if fast_us < 0
  let fast_us = 0
end
if slow_us < 0
  let slow_us = 0
end
let startup_us = fast_us
if slow_us > fast_us
  let startup_us = slow_us
end
let ibias_ua = ifin_f * 1e6
let vcm_v    = vcmfin_f

if ok > 0.5
  print startup_us
else
  echo "startup_us = failed"
end
print fast_us slow_us ibias_ua vcm_v
.endc

.end
