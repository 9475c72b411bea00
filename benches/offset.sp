* offset : clocked-mode and test-mode offset, test-mode phase margin
* ----------------------------------------------------------------------------
* offset.sp : offset in both modes and test-mode stability, one sample
* ----------------------------------------------------------------------------
*
* The sampler is clocked for two conversions with both pins at VDD/2. Then
* TEST is raised and the operating point gives the tester reading, and the
* loop gain of the follower is taken by Tian's method at the amplifier
* outputs. Every figure is of the same mismatch sample. The phase generator
* runs as event-driven gates, because the bench runs 50 samples.

.include cells/ts_top.spice

.param test_level = 0

* ---------------------------------------------------------------- supplies
vdda     vdda     0 {vdd}
vddd     vddd     0 {vdd}
vbench   vbench   0 {vdd}

* ---------------------------------------------------------------- sampler, outputs opened for the probes
xphase   clk rst_n test ph1e ph1 ph2 hold phr vddd 0 ts_phase_events
xsampler vdda 0 pinp pinn voutp voutn test atp atn ph1e ph1 ph2 phr otap otan ts_sampler
viprp    voutp otap dc 0 ac 0
viprn    voutn otan dc 0 ac 0
iiprp    0 voutp dc 0 ac 0
iiprn    0 voutn dc 0 ac 0

* ---------------------------------------------------------------- inputs, 1 kohm each
vsrcp    srcp 0 {vdd/2}
vsrcn    srcn 0 {vdd/2}
rsrcp    srcp pinp 1k
rsrcn    srcn pinn 1k

* ---------------------------------------------------------------- loads
xloadp   voutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn   voutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* tester pins, off-chip
ctestp   atp 0 10p
ctestn   atn 0 10p

* ---------------------------------------------------------------- start
* RST_N is low from time zero, so every phase register starts cleared. The
* bias core is set near its working state, of its two, and the top plates and
* CMREF, which only capacitors hold with every phase low, near VDD/2.
.nodeset v(xsampler.xbias.nbias)=0.5 v(xsampler.xbias.pbias)={vdd-0.85}
+ v(xsampler.topp)={vdd/2} v(xsampler.topn)={vdd/2} v(xsampler.cmref)={vdd/2}

* ---------------------------------------------------------------- clock, reset and test
vclk     clkfree 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
xclkbuf  clkfree 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst     rstsrc 0 pwl(0 0 150n 0 151n {vdd})
xrstbuf  rstsrc 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
vtest    testsrc 0 {test_level}
xtestbuf testsrc 0 0 vbench vbench test sky130_fd_sc_hd__buf_2

.options reltol=1e-4 klu
.control
* ---------------------------------------------------------------- clocked mode
tran 0.1n 2.35u 0 2n
let supply = v(vdda)[length(time) - 1]
let half = supply / 2
meas tran held_at when v(hold)=$&half fall=2
let output_diff = v(voutp) - v(voutn)
meas tran held_diff find output_diff at=held_at
let offset_mv = 1000 * held_diff
meas tran sampled_at when v(ph1e)=$&half fall=2
let first_diff = v(xsampler.xota.first_p) - v(xsampler.xota.first_n)
meas tran split_at_sample find first_diff at=sampled_at
let split_mv = 1000 * split_at_sample
print offset_mv split_mv

* ---------------------------------------------------------------- test mode
alterparam test_level = $&supply
reset
op
let test_offset_mv = 1000 * (v(atp) - v(atn))
let offset_delta_mv = abs(test_offset_mv - tran1.offset_mv)
let phases = vector(5)
let phases[0] = v(ph1e)
let phases[1] = v(ph1)
let phases[2] = v(ph2)
let phases[3] = v(phr)
let phases[4] = v(hold)
let test_phase_max_v = vecmax(phases)
let test_cm_v = (v(voutp) + v(voutn)) / 2
print test_offset_mv offset_delta_mv test_phase_max_v test_cm_v

* ---------------------------------------------------------------- test-mode loop
alter @viprp[acmag] = 1
alter @viprn[acmag] = 1
alter @viprn[acphase] = 180
ac dec 40 10k 2g
let vdm = (v(voutp) - v(voutn)) / 2
let idm = (i(viprp) - i(viprn)) / 2
alter @viprp[acmag] = 0
alter @viprn[acmag] = 0
alter @iiprp[acmag] = 1
alter @iiprn[acmag] = 1
alter @iiprn[acphase] = 180
ac dec 40 10k 2g
let vdm = (v(voutp) - v(voutn)) / 2
let idm = (i(viprp) - i(viprn)) / 2
let loop_dm = -1 / (1 - 1 / (2 * (ac1.idm * vdm - ac1.vdm * idm) + ac1.vdm + idm))
let gain_dm = abs(loop_dm)
let phase_dm = 180 / pi * cph(loop_dm)
meas ac test_ugf when gain_dm=1 fall=1
meas ac test_phase find phase_dm at=test_ugf
let test_pm_deg = 180 + test_phase
print test_pm_deg
set wr_singlescale
set wr_vecnames
wrdata loop_test.txt gain_dm phase_dm
.endc
