* ----------------------------------------------------------------------------
* ts_top.spice : the sampler IP, phase generator and analog blocks
* ----------------------------------------------------------------------------
*
* ts_top is included by the benches and never listed as a cell. ts_sampler is
* the analog part alone. Its pins OTAP and OTAN are the amplifier outputs,
* which ts_top joins to VOUTP and VOUTN. Loop-gain benches open that joint for
* a probe. ts_top_events is ts_top with the same gate netlist of the phase
* generator run as event-driven gates, for the long testbenches, because as
* kit transistors it costs about 45 s of CPU per simulated microsecond at tt
* with the analog blocks.

.include cells/ts_boot.spice
.include cells/ts_core.spice
.include cells/ts_flip.spice
.include cells/ts_ota.spice
.include cells/ts_bias.spice
.include cells/ts_testsw.spice
.include build/ts_phase.spice
.include build/ts_phase_events.spice

.subckt ts_sampler VDDA VSS VINP VINN VOUTP VOUTN TEST ATP ATN PH1E PH1 PH2 PHR OTAP OTAN

* ---------------------------------------------------------------- input switches
xbootp VDDA VSS PH1 PH2 VINP gp ccp cbp ts_boot
xbootn VDDA VSS PH1 PH2 VINN gn ccn cbn ts_boot
xcore  VINP VINN gp gn botp botn topp topn ccp ccn cbp cbn VSS ts_core

* ---------------------------------------------------------------- hold switches
* The hold drivers' CC pins carry no Ccomp. PHR holds their input, the
* output, at the common mode before every turn-on, so a Ccomp there would
* return the same charge each time and compensate nothing.
xholdp VDDA VSS PH2 PH1 VOUTP ghp cchp cbhp ts_boot
xholdn VDDA VSS PH2 PH1 VOUTN ghn cchn cbhn ts_boot
xflip  VDDA VSS botp botn VOUTP VOUTN topp topn ghp ghn vcm PH1E PH1 PH2 gp gn cmref TEST ts_flip

* ---------------------------------------------------------------- amplifier and bias
xota   VDDA VSS topn topp OTAP OTAN VOUTP VOUTN cmref ibota PHR ts_ota
xbias  VDDA VSS vcm ibota ts_bias
xtest  VDDA VSS TEST VOUTP VOUTN topp topn ATP ATN ts_testsw
.ends ts_sampler

.subckt ts_top VDDA VDDD VSS VINP VINN VOUTP VOUTN CLK RST_N TEST ATP ATN HOLD
xphase   CLK RST_N TEST ph1e ph1 ph2 HOLD phr VDDD VSS ts_phase
xsampler VDDA VSS VINP VINN VOUTP VOUTN TEST ATP ATN ph1e ph1 ph2 phr VOUTP VOUTN ts_sampler
.ends ts_top

.subckt ts_top_events VDDA VDDD VSS VINP VINN VOUTP VOUTN CLK RST_N TEST ATP ATN HOLD
xphase   CLK RST_N TEST ph1e ph1 ph2 HOLD phr VDDD VSS ts_phase_events
xsampler VDDA VSS VINP VINN VOUTP VOUTN TEST ATP ATN ph1e ph1 ph2 phr VOUTP VOUTN ts_sampler
.ends ts_top_events
