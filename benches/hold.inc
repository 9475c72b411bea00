* ----------------------------------------------------------------------------
* hold.inc : sampler held in the hold phase, for loop gain and noise
* ----------------------------------------------------------------------------
*
* The netlist of ts_sampler, with the amplifier outputs opened for a loop probe
* and with every node that only capacitors hold tied through a noiseless
* resistor to the level that a transient of the same corner reaches in hold.
* The including deck sets the parameters below from such a transient.

.include cells/ts_top.spice

.param hold_op   = 0
.param hold_gp   = 2.7
.param hold_gn   = 2.7
.param hold_ref  = {vdd/2}
.param hold_dp   = 0
.param hold_dn   = 0

* ---------------------------------------------------------------- supplies and inputs
vdda     vdda  0 {vdd}
vbench   vbench 0 {vdd}
vsrcp    srcp  0 dc {vdd/2} ac 0
vsrcn    srcn  0 {vdd/2}
rsrcp    srcp  vinp 1k
rsrcn    srcn  vinn 1k

* ---------------------------------------------------------------- phases through kit buffers
* A transient first tracks for 2.3 us and then holds for 687.5 ns, the time at
* which the ADC samples VOUT, so the hold levels are those that it sees. The
* deck then sets hold_op to 1, which puts every phase at its hold level at
* time zero, for the operating point.
vph1e    ph1esrc 0 pwl(0 {vdd*(1-hold_op)} 2.5u {vdd*(1-hold_op)} 2.501u 0)
vph1     ph1src  0 pwl(0 0 0.2u 0 0.201u {vdd} 2.55u {vdd} 2.551u 0)
vph2     ph2src  0 pwl(0 {vdd*hold_op} 2.6u {vdd*hold_op} 2.601u {vdd})
vphr     phrsrc  0 pwl(0 {vdd*(1-hold_op)} 2.6u {vdd*(1-hold_op)} 2.601u 0)
xbufph1  ph1src  0 0 vbench vbench ph1  sky130_fd_sc_hd__buf_4
xbufph1e ph1esrc 0 0 vbench vbench ph1e sky130_fd_sc_hd__buf_4
xbufph2  ph2src  0 0 vbench vbench ph2  sky130_fd_sc_hd__buf_4
xbufphr  phrsrc  0 0 vbench vbench phr  sky130_fd_sc_hd__buf_4
xbuftest 0       0 0 vbench vbench test sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- sampler
xbootp   vdda 0 ph1 ph2 vinp gp ccp cbp ts_boot
xbootn   vdda 0 ph1 ph2 vinn gn ccn cbn ts_boot
xcore    vinp vinn gp gn botp botn topp topn ccp ccn cbp cbn 0 ts_core
xholdp   vdda 0 ph2 ph1 voutp ghp cchp cbhp ts_boot
xholdn   vdda 0 ph2 ph1 voutn ghn cchn cbhn ts_boot
xflip    vdda 0 botp botn voutp voutn topp topn ghp ghn vcm ph1e ph1 ph2 gp gn cmref test ts_flip
xota     vdda 0 topn topp otap otan voutp voutn cmref ibota phr ts_ota
xbias    vdda 0 vcm ibota ts_bias
xtest    vdda 0 test voutp voutn topp topn atp atn ts_testsw

* ---------------------------------------------------------------- loads
xloadp   voutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn   voutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
ctestp   atp 0 10p
ctestn   atn 0 10p

* ---------------------------------------------------------------- loop probes (Tian)
* Each probe is a 0 V source from the amplifier output to VOUT and a current
* source into VOUT. The including deck sets their AC magnitudes.
viprp    voutp otap dc 0 ac 0
viprn    voutn otan dc 0 ac 0
iiprp    0 voutp dc 0 ac 0
iiprn    0 voutn dc 0 ac 0

* ---------------------------------------------------------------- hold-level ties, noiseless
* The output-to-top-plate ties carry the transient's own offset between the
* two, so the charge injected at the sampling instant is kept. They are
* 100 Mohm, because in hold the top-plate junctions are reverse-biased
* against the switch well at VSS, and at 85 C their leakage of about 20 pA
* moves a top plate by 20 mV through 1 Gohm. The tie's corner lies at
* 1.6 kHz with Cs, below the analyses.
rtiep    voutp tiep 100meg noisy=0
rtien    voutn tien 100meg noisy=0
vtiep    tiep  topp {hold_dp}
vtien    tien  topn {hold_dn}
rtghp    ghp   tghp 1g noisy=0
rtghn    ghn   tghn 1g noisy=0
* The bottom plates start at the input, as in periodic operation, so the
* first track does not kick the top plates in common mode, which the reset
* switches at VCM correct only slowly at ss_cold.
rtbotp   botp  vinp 1g noisy=0
rtbotn   botn  vinn 1g noisy=0
rtccp    ccp   vinp 1g noisy=0
rtccn    ccn   vinn 1g noisy=0
rtref    cmref tref 1g noisy=0
vtghp    tghp  0 {hold_gp}
vtghn    tghn  0 {hold_gn}
vtref    tref  0 {hold_ref}
