* model_switch : input switch Vgs and top-plate charge over level and steps
* ----------------------------------------------------------------------------
* model_switch.sp : charge balance of the boosted gates, for the model
* ----------------------------------------------------------------------------
*
* Conversions of 1 us with the phases of the sampler. Conversion 0 is a
* warm-up at the first level, 1 to 9 hold nine static levels, 10 and 11 step the input by
* 0.3 V inside track (after turn-on), 12 and 13 step it between the end
* of the precharge and turn-on, 14 and 15 ramp it by 0.7 V at about the
* sine's largest slope during the precharge before them, up on one pin and
* down on the other, and 16 and 17 step it by 0.7 V after the track before
* them, so the floating bottom plate starts 0.7 V away from the pin at
* turn-on. measure/model_fit.py reads the waveforms.

* ---------------------------------------------------------------- supplies
vdda     vdda  0 {vdd}
vbench   vbench 0 {vdd}
vcm      vcm   0 {vdd/2}

* ---------------------------------------------------------------- input network
xbootp   vdda 0 ph1 ph2 vinp gp ccp cbp ts_boot
xbootn   vdda 0 ph1 ph2 vinn gn ccn cbn ts_boot
xcore    vinp vinn gp gn botp botn topp topn ccp ccn cbp cbn 0 ts_core
* hold side off: hold gates and their compensation at ground, outputs at VCM
xflip    vdda 0 botp botn vcm vcm topp topn 0 0 0 0 0 0 vcm ph1e ph2 gp gn cmref 0 ts_flip

* ---------------------------------------------------------------- input sources, 1 kohm each
rsrcp    srcp  vinp 1k
rsrcn    srcn  vinn 1k
vsrcp    srcp  0 pwl(
+ 0n {vdd/2-0.400} 1750n {vdd/2-0.400}
+ 1752n {vdd/2-0.300} 2750n {vdd/2-0.300} 2752n {vdd/2-0.200} 3750n {vdd/2-0.200}
+ 3752n {vdd/2-0.100} 4750n {vdd/2-0.100} 4752n {vdd/2+0.000} 5750n {vdd/2+0.000}
+ 5752n {vdd/2+0.100} 6750n {vdd/2+0.100} 6752n {vdd/2+0.200} 7750n {vdd/2+0.200}
+ 7752n {vdd/2+0.300} 8750n {vdd/2+0.300} 8752n {vdd/2+0.400} 9750n {vdd/2+0.400}
+ 9752n {vdd/2-0.150} 10120n {vdd/2-0.150} 10122n {vdd/2+0.150} 11120n {vdd/2+0.150}
+ 11122n {vdd/2-0.150} 12045n {vdd/2-0.150} 12047n {vdd/2+0.150} 13045n {vdd/2+0.150}
+ 13047n {vdd/2-0.150} 13250n {vdd/2-0.150} 13252n {vdd/2-0.350} 13350n {vdd/2-0.350}
+ 14030n {vdd/2+0.350} 14350n {vdd/2+0.350} 15030n {vdd/2-0.350} 15260n {vdd/2-0.350}
+ 15262n {vdd/2+0.350} 16260n {vdd/2+0.350} 16262n {vdd/2-0.350})
vsrcn    srcn  0 pwl(
+ 0n {vdd/2+0.400} 1750n {vdd/2+0.400}
+ 1752n {vdd/2+0.300} 2750n {vdd/2+0.300} 2752n {vdd/2+0.200} 3750n {vdd/2+0.200}
+ 3752n {vdd/2+0.100} 4750n {vdd/2+0.100} 4752n {vdd/2-0.000} 5750n {vdd/2-0.000}
+ 5752n {vdd/2-0.100} 6750n {vdd/2-0.100} 6752n {vdd/2-0.200} 7750n {vdd/2-0.200}
+ 7752n {vdd/2-0.300} 8750n {vdd/2-0.300} 8752n {vdd/2-0.400} 9750n {vdd/2-0.400}
+ 9752n {vdd/2+0.150} 10120n {vdd/2+0.150} 10122n {vdd/2-0.150} 11120n {vdd/2-0.150}
+ 11122n {vdd/2+0.150} 12045n {vdd/2+0.150} 12047n {vdd/2-0.150} 13045n {vdd/2-0.150}
+ 13047n {vdd/2+0.150} 13250n {vdd/2+0.150} 13252n {vdd/2+0.350} 13350n {vdd/2+0.350}
+ 14030n {vdd/2-0.350} 14350n {vdd/2-0.350} 15030n {vdd/2+0.350} 15260n {vdd/2+0.350}
+ 15262n {vdd/2-0.350} 16260n {vdd/2-0.350} 16262n {vdd/2+0.350})

* ---------------------------------------------------------------- phases through kit buffers
* 16 slots of 62.5 ns: PH1E slots 1 and 2, PH1 to the middle of slot 3,
* PH2 from slot 5 to the middle of slot 0
vph1e    ph1esrc 0 pwl(0 0 62.5n 0 62.7n {vdd} 187.5n {vdd} 187.7n 0 1062.5n 0) r=62.5n
vph1     ph1src  0 pwl(0 0 62.5n 0 62.7n {vdd} 218.75n {vdd} 218.95n 0 1062.5n 0) r=62.5n
vph2     ph2src  0 pwl(0 0 312.5n 0 312.7n {vdd} 1031.25n {vdd} 1031.45n 0 1312.5n 0) r=312.5n
xbufph1e ph1esrc 0 0 vbench vbench ph1e sky130_fd_sc_hd__buf_4
xbufph1  ph1src  0 0 vbench vbench ph1  sky130_fd_sc_hd__buf_4
xbufph2  ph2src  0 0 vbench vbench ph2  sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- start
.ic v(topp)={vdd/2} v(topn)={vdd/2} v(botp)={vdd/2-0.4} v(botn)={vdd/2+0.4}
+ v(ccp)={vdd/2-0.4} v(ccn)={vdd/2+0.4} v(xbootp.q)={vdd/2-0.4} v(xbootn.q)={vdd/2+0.4}

.options reltol=1e-5 abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(vinp) v(vinn) v(gp) v(gn) v(botp) v(botn) v(topp) v(topn) v(ccp) v(ccn) v(vdda) v(xbootp.q) v(xbootn.q)
tran 0.1n 17.3u 0 0.5n
let qp = v(xbootp.q)
let qn = v(xbootn.q)
set wr_singlescale
set wr_vecnames
wrdata model_switch.txt vdda vinp vinn gp gn botp botn topp topn ccp ccn qp qn
.endc
