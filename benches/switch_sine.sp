* switch_sine : input-switch Vgs on the sine of the sfdr bench
* ----------------------------------------------------------------------------
* switch_sine.sp : drivers and core alone on a near-Nyquist sine
* ----------------------------------------------------------------------------

.include cells/ts_boot.spice
.include cells/ts_flip.spice
.include benches/switch_dut.inc

* ---------------------------------------------------------------- input sources, 1 kohm each
* 484.375 kHz, bin 31 of 64, 0.3565 V peak on each pin, as in the sfdr bench
rsrcp    srcp vinp 1k
rsrcn    srcn vinn 1k
vsrcp    srcp 0 sin({vdd/2} 0.356500 484375.000 0 0 0)
vsrcn    srcn 0 sin({vdd/2} -0.356500 484375.000 0 0 0)

* ---------------------------------------------------------------- run
.options reltol=1e-4
.control
set num_threads=1
save v(vdda) v(ph1) v(ph1e) v(ph2) v(gp) v(botp) v(vinp) v(ccp)
tran 0.1n 40.2u 0 1n
let vdda = v(vdda)
let ph1 = v(ph1)
let ph1e = v(ph1e)
let ph2 = v(ph2)
let gp = v(gp)
let botp = v(botp)
let vinp = v(vinp)
let ccp = v(ccp)
set wr_singlescale
set wr_vecnames
wrdata switch_sine.txt vdda ph1 ph1e ph2 gp botp vinp ccp
.endc
