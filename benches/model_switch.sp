* model_switch : input switch Vgs and top-plate charge over level and steps
* ----------------------------------------------------------------------------
* model_switch.sp : charge balance of the boosted gates, for the model
* ----------------------------------------------------------------------------
*
* Conversions of one period with the phases of the sampler. Conversion 0 is a
* warm-up at the first level, 1 to 9 hold nine static levels, 10 and 11 step
* the input by 0.3 V inside track (after turn-on), 12 and 13 step it between
* the end of the precharge and turn-on, 14 and 15 ramp it by 0.7 V at about
* the sine's largest slope during the precharge before them, up on one pin
* and down on the other, and 16 and 17 step it by 0.7 V after the track
* before them, so the floating bottom plate starts 0.7 V away from the pin at
* turn-on. Conversions 18 to 23 ramp the pins through the fall of PH1E at
* about the sine's largest slope, up and down at three levels.
* measure/model_fit.py reads the timing from the parameters below.

* ---------------------------------------------------------------- timing
.param period=1u ph1e_rise=62.5n ph1e_fall=187.5n ph1_fall=218.75n ph2_rise=312.5n ph2_fall=1031.25n
.param level_move=750n track_move=120n early_move=45n memory_move=260n move=2n
.param ramp_from=350n ramp_to=1030n ramp=0.7
.param aperture_from=40n aperture_to=240n aperture_slope=1.1meg

* ---------------------------------------------------------------- supplies
vdda     vdda  0 {vdd}
vbench   vbench 0 {vdd}
* hold switches off, their outputs held at mid-supply
vout     vout  0 {vdd/2}

* ---------------------------------------------------------------- input network, reset, short and VCM
xbootp   vdda 0 ph1 ph2 vinp gp ccp cbp ts_boot
xbootn   vdda 0 ph1 ph2 vinn gn ccn cbn ts_boot
xcore    vinp vinn gp gn botp botn topp topn ccp ccn cbp cbn 0 ts_core
xflip    vdda 0 botp botn vout vout topp topn 0 0 vcm ph1e ph1 ph2 gp gn cmref 0 ts_flip
xbias    vdda 0 vcm ibota ts_bias
* amplifier on the top plates as in the sampler, its outputs on their own loads
xota     vdda 0 topn topp otap otan otap otan cmref ibota phr ts_ota
xloadp   otap 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn   otan 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---------------------------------------------------------------- input sources, 1 kohm each
rsrcp    srcp  vinp 1k
rsrcn    srcn  vinn 1k
vsrcp    srcp  0 pwl(
+ 0 {vdd/2-0.40} {1*period+level_move} {vdd/2-0.40} {1*period+level_move+move} {vdd/2-0.30}
+ {2*period+level_move} {vdd/2-0.30} {2*period+level_move+move} {vdd/2-0.20} {3*period+level_move} {vdd/2-0.20}
+ {3*period+level_move+move} {vdd/2-0.10} {4*period+level_move} {vdd/2-0.10} {4*period+level_move+move} {vdd/2+0.00}
+ {5*period+level_move} {vdd/2+0.00} {5*period+level_move+move} {vdd/2+0.10} {6*period+level_move} {vdd/2+0.10}
+ {6*period+level_move+move} {vdd/2+0.20} {7*period+level_move} {vdd/2+0.20} {7*period+level_move+move} {vdd/2+0.30}
+ {8*period+level_move} {vdd/2+0.30} {8*period+level_move+move} {vdd/2+0.40} {9*period+level_move} {vdd/2+0.40}
+ {9*period+level_move+move} {vdd/2-0.15} {10*period+track_move} {vdd/2-0.15} {10*period+track_move+move} {vdd/2+0.15}
+ {11*period+track_move} {vdd/2+0.15} {11*period+track_move+move} {vdd/2-0.15} {12*period+early_move} {vdd/2-0.15}
+ {12*period+early_move+move} {vdd/2+0.15} {13*period+early_move} {vdd/2+0.15} {13*period+early_move+move} {vdd/2-0.15}
+ {13*period+memory_move} {vdd/2-0.15} {13*period+memory_move+move} {vdd/2-0.35} {13*period+ramp_from} {vdd/2-0.35}
+ {13*period+ramp_to} {vdd/2+0.35} {14*period+ramp_from} {vdd/2+0.35} {14*period+ramp_to} {vdd/2-0.35}
+ {15*period+memory_move} {vdd/2-0.35} {15*period+memory_move+move} {vdd/2+0.35} {16*period+memory_move} {vdd/2+0.35}
+ {16*period+memory_move+move} {vdd/2-0.35}
+ {17*period+level_move} {vdd/2-0.35} {17*period+level_move+move} {vdd/2-0.30-aperture_slope*(ph1e_fall-aperture_from)}
+ {18*period+aperture_from} {vdd/2-0.30-aperture_slope*(ph1e_fall-aperture_from)} {18*period+aperture_to} {vdd/2-0.30+aperture_slope*(aperture_to-ph1e_fall)}
+ {18*period+level_move} {vdd/2-0.30+aperture_slope*(aperture_to-ph1e_fall)} {18*period+level_move+move} {vdd/2-0.30+aperture_slope*(ph1e_fall-aperture_from)}
+ {19*period+aperture_from} {vdd/2-0.30+aperture_slope*(ph1e_fall-aperture_from)} {19*period+aperture_to} {vdd/2-0.30-aperture_slope*(aperture_to-ph1e_fall)}
+ {19*period+level_move} {vdd/2-0.30-aperture_slope*(aperture_to-ph1e_fall)} {19*period+level_move+move} {vdd/2+0.00-aperture_slope*(ph1e_fall-aperture_from)}
+ {20*period+aperture_from} {vdd/2+0.00-aperture_slope*(ph1e_fall-aperture_from)} {20*period+aperture_to} {vdd/2+0.00+aperture_slope*(aperture_to-ph1e_fall)}
+ {20*period+level_move} {vdd/2+0.00+aperture_slope*(aperture_to-ph1e_fall)} {20*period+level_move+move} {vdd/2+0.00+aperture_slope*(ph1e_fall-aperture_from)}
+ {21*period+aperture_from} {vdd/2+0.00+aperture_slope*(ph1e_fall-aperture_from)} {21*period+aperture_to} {vdd/2+0.00-aperture_slope*(aperture_to-ph1e_fall)}
+ {21*period+level_move} {vdd/2+0.00-aperture_slope*(aperture_to-ph1e_fall)} {21*period+level_move+move} {vdd/2+0.30-aperture_slope*(ph1e_fall-aperture_from)}
+ {22*period+aperture_from} {vdd/2+0.30-aperture_slope*(ph1e_fall-aperture_from)} {22*period+aperture_to} {vdd/2+0.30+aperture_slope*(aperture_to-ph1e_fall)}
+ {22*period+level_move} {vdd/2+0.30+aperture_slope*(aperture_to-ph1e_fall)} {22*period+level_move+move} {vdd/2+0.30+aperture_slope*(ph1e_fall-aperture_from)}
+ {23*period+aperture_from} {vdd/2+0.30+aperture_slope*(ph1e_fall-aperture_from)} {23*period+aperture_to} {vdd/2+0.30-aperture_slope*(aperture_to-ph1e_fall)})
vsrcn    srcn  0 pwl(
+ 0 {vdd/2+0.40} {1*period+level_move} {vdd/2+0.40} {1*period+level_move+move} {vdd/2+0.30}
+ {2*period+level_move} {vdd/2+0.30} {2*period+level_move+move} {vdd/2+0.20} {3*period+level_move} {vdd/2+0.20}
+ {3*period+level_move+move} {vdd/2+0.10} {4*period+level_move} {vdd/2+0.10} {4*period+level_move+move} {vdd/2+0.00}
+ {5*period+level_move} {vdd/2+0.00} {5*period+level_move+move} {vdd/2-0.10} {6*period+level_move} {vdd/2-0.10}
+ {6*period+level_move+move} {vdd/2-0.20} {7*period+level_move} {vdd/2-0.20} {7*period+level_move+move} {vdd/2-0.30}
+ {8*period+level_move} {vdd/2-0.30} {8*period+level_move+move} {vdd/2-0.40} {9*period+level_move} {vdd/2-0.40}
+ {9*period+level_move+move} {vdd/2+0.15} {10*period+track_move} {vdd/2+0.15} {10*period+track_move+move} {vdd/2-0.15}
+ {11*period+track_move} {vdd/2-0.15} {11*period+track_move+move} {vdd/2+0.15} {12*period+early_move} {vdd/2+0.15}
+ {12*period+early_move+move} {vdd/2-0.15} {13*period+early_move} {vdd/2-0.15} {13*period+early_move+move} {vdd/2+0.15}
+ {13*period+memory_move} {vdd/2+0.15} {13*period+memory_move+move} {vdd/2+0.35} {13*period+ramp_from} {vdd/2+0.35}
+ {13*period+ramp_to} {vdd/2-0.35} {14*period+ramp_from} {vdd/2-0.35} {14*period+ramp_to} {vdd/2+0.35}
+ {15*period+memory_move} {vdd/2+0.35} {15*period+memory_move+move} {vdd/2-0.35} {16*period+memory_move} {vdd/2-0.35}
+ {16*period+memory_move+move} {vdd/2+0.35}
+ {17*period+level_move} {vdd/2+0.35} {17*period+level_move+move} {vdd/2+0.30+aperture_slope*(ph1e_fall-aperture_from)}
+ {18*period+aperture_from} {vdd/2+0.30+aperture_slope*(ph1e_fall-aperture_from)} {18*period+aperture_to} {vdd/2+0.30-aperture_slope*(aperture_to-ph1e_fall)}
+ {18*period+level_move} {vdd/2+0.30-aperture_slope*(aperture_to-ph1e_fall)} {18*period+level_move+move} {vdd/2+0.30-aperture_slope*(ph1e_fall-aperture_from)}
+ {19*period+aperture_from} {vdd/2+0.30-aperture_slope*(ph1e_fall-aperture_from)} {19*period+aperture_to} {vdd/2+0.30+aperture_slope*(aperture_to-ph1e_fall)}
+ {19*period+level_move} {vdd/2+0.30+aperture_slope*(aperture_to-ph1e_fall)} {19*period+level_move+move} {vdd/2-0.00+aperture_slope*(ph1e_fall-aperture_from)}
+ {20*period+aperture_from} {vdd/2-0.00+aperture_slope*(ph1e_fall-aperture_from)} {20*period+aperture_to} {vdd/2-0.00-aperture_slope*(aperture_to-ph1e_fall)}
+ {20*period+level_move} {vdd/2-0.00-aperture_slope*(aperture_to-ph1e_fall)} {20*period+level_move+move} {vdd/2-0.00-aperture_slope*(ph1e_fall-aperture_from)}
+ {21*period+aperture_from} {vdd/2-0.00-aperture_slope*(ph1e_fall-aperture_from)} {21*period+aperture_to} {vdd/2-0.00+aperture_slope*(aperture_to-ph1e_fall)}
+ {21*period+level_move} {vdd/2-0.00+aperture_slope*(aperture_to-ph1e_fall)} {21*period+level_move+move} {vdd/2-0.30+aperture_slope*(ph1e_fall-aperture_from)}
+ {22*period+aperture_from} {vdd/2-0.30+aperture_slope*(ph1e_fall-aperture_from)} {22*period+aperture_to} {vdd/2-0.30-aperture_slope*(aperture_to-ph1e_fall)}
+ {22*period+level_move} {vdd/2-0.30-aperture_slope*(aperture_to-ph1e_fall)} {22*period+level_move+move} {vdd/2-0.30-aperture_slope*(ph1e_fall-aperture_from)}
+ {23*period+aperture_from} {vdd/2-0.30-aperture_slope*(ph1e_fall-aperture_from)} {23*period+aperture_to} {vdd/2-0.30+aperture_slope*(aperture_to-ph1e_fall)})

* ---------------------------------------------------------------- phases through kit buffers
vph1e    ph1esrc 0 pwl(0 0 {ph1e_rise} 0 {ph1e_rise+0.2n} {vdd} {ph1e_fall} {vdd} {ph1e_fall+0.2n} 0
+ {period+ph1e_rise} 0) r={ph1e_rise}
vph1     ph1src  0 pwl(0 0 {ph1e_rise} 0 {ph1e_rise+0.2n} {vdd} {ph1_fall} {vdd} {ph1_fall+0.2n} 0
+ {period+ph1e_rise} 0) r={ph1e_rise}
vph2     ph2src  0 pwl(0 0 {ph2_rise} 0 {ph2_rise+0.2n} {vdd} {ph2_fall} {vdd} {ph2_fall+0.2n} 0
+ {period+ph2_rise} 0) r={ph2_rise}
xbufph1e ph1esrc 0 0 vbench vbench ph1e sky130_fd_sc_hd__buf_4
xbufph1  ph1src  0 0 vbench vbench ph1  sky130_fd_sc_hd__buf_4
xbufph2  ph2src  0 0 vbench vbench ph2  sky130_fd_sc_hd__buf_4
vphr     phrsrc  0 pwl(0 0 {ph2_fall-period} 0 {ph2_fall-period+0.2n} {vdd} {ph2_rise} {vdd} {ph2_rise+0.2n} 0
+ {ph2_fall} 0) r={ph2_fall-period}
xbufphr  phrsrc  0 0 vbench vbench phr  sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- start
.nodeset v(xbias.nbias)=0.5 v(xbias.pbias)={vdd-0.85}
.ic v(topp)={vdd/2} v(topn)={vdd/2} v(botp)={vdd/2-0.4} v(botn)={vdd/2+0.4}
+ v(ccp)={vdd/2-0.4} v(ccn)={vdd/2+0.4} v(xbootp.q)={vdd/2-0.4} v(xbootn.q)={vdd/2+0.4}

* Gear integration, because with a starved amplifier the trapezoidal rule
* stopped at a PHR edge (timestep too small) and left the corner without a figure.
.options reltol=1e-5 abstol=1e-13 chgtol=1e-16 method=gear
.control
set num_threads=1
save v(vinp) v(vinn) v(gp) v(gn) v(botp) v(botn) v(topp) v(topn) v(ccp) v(ccn) v(vdda) v(vcm) v(xbootp.q) v(xbootn.q)
tran 0.1n 23.3u 0 0.5n
let qp = v(xbootp.q)
let qn = v(xbootn.q)
set wr_singlescale
set wr_vecnames
wrdata model_switch.txt vdda vinp vinn gp gn botp botn topp topn ccp ccn qp qn vcm
.endc
