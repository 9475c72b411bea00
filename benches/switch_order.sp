* switch_order : input-switch Vgs over the 16 levels in a scrambled order
* ----------------------------------------------------------------------------
* switch_order.sp : Vgs terms separated by a scrambled level order
* ----------------------------------------------------------------------------

.include cells/ts_boot.spice
.include cells/ts_flip.spice
.include benches/switch_dut.inc

* ---------------------------------------------------------------- input sources, 1 kohm each
* The 16 levels of the switch bench, each twice, in the fixed order
* 3 12 7 0 15 9 5 10 1 14 6 11 2 13 8 4
* 10 2 15 6 0 12 4 9 14 1 7 13 3 11 5 8
* (level numbers from 0 at vdd/2 - 0.4 V). The input, the old bottom plate
* and the precharge then vary independently.
rsrcp    srcp vinp 1k
rsrcn    srcn vinn 1k
vsrcp    srcp 0
+ pwl(0 {vdd/2} 750n {vdd/2} 752n {vdd/2-0.240000} 1750n {vdd/2-0.240000} 1752n {vdd/2+0.240000}
+ 2750n {vdd/2+0.240000} 2752n {vdd/2-0.026667} 3750n {vdd/2-0.026667} 3752n {vdd/2-0.400000}
+ 4750n {vdd/2-0.400000} 4752n {vdd/2+0.400000} 5750n {vdd/2+0.400000} 5752n {vdd/2+0.080000}
+ 6750n {vdd/2+0.080000} 6752n {vdd/2-0.133333} 7750n {vdd/2-0.133333} 7752n {vdd/2+0.133333}
+ 8750n {vdd/2+0.133333} 8752n {vdd/2-0.346667} 9750n {vdd/2-0.346667} 9752n {vdd/2+0.346667}
+ 10750n {vdd/2+0.346667} 10752n {vdd/2-0.080000} 11750n {vdd/2-0.080000} 11752n {vdd/2+0.186667}
+ 12750n {vdd/2+0.186667} 12752n {vdd/2-0.293333} 13750n {vdd/2-0.293333} 13752n {vdd/2+0.293333}
+ 14750n {vdd/2+0.293333} 14752n {vdd/2+0.026667} 15750n {vdd/2+0.026667} 15752n {vdd/2-0.186667}
+ 16750n {vdd/2-0.186667} 16752n {vdd/2+0.133333} 17750n {vdd/2+0.133333} 17752n {vdd/2-0.293333}
+ 18750n {vdd/2-0.293333} 18752n {vdd/2+0.400000} 19750n {vdd/2+0.400000} 19752n {vdd/2-0.080000}
+ 20750n {vdd/2-0.080000} 20752n {vdd/2-0.400000} 21750n {vdd/2-0.400000} 21752n {vdd/2+0.240000}
+ 22750n {vdd/2+0.240000} 22752n {vdd/2-0.186667} 23750n {vdd/2-0.186667} 23752n {vdd/2+0.080000}
+ 24750n {vdd/2+0.080000} 24752n {vdd/2+0.346667} 25750n {vdd/2+0.346667} 25752n {vdd/2-0.346667}
+ 26750n {vdd/2-0.346667} 26752n {vdd/2-0.026667} 27750n {vdd/2-0.026667} 27752n {vdd/2+0.293333}
+ 28750n {vdd/2+0.293333} 28752n {vdd/2-0.240000} 29750n {vdd/2-0.240000} 29752n {vdd/2+0.186667}
+ 30750n {vdd/2+0.186667} 30752n {vdd/2-0.133333} 31750n {vdd/2-0.133333} 31752n {vdd/2+0.026667}
+ 32750n {vdd/2+0.026667})
vsrcn    srcn 0
+ pwl(0 {vdd/2} 750n {vdd/2} 752n {vdd/2+0.240000} 1750n {vdd/2+0.240000} 1752n {vdd/2-0.240000}
+ 2750n {vdd/2-0.240000} 2752n {vdd/2+0.026667} 3750n {vdd/2+0.026667} 3752n {vdd/2+0.400000}
+ 4750n {vdd/2+0.400000} 4752n {vdd/2-0.400000} 5750n {vdd/2-0.400000} 5752n {vdd/2-0.080000}
+ 6750n {vdd/2-0.080000} 6752n {vdd/2+0.133333} 7750n {vdd/2+0.133333} 7752n {vdd/2-0.133333}
+ 8750n {vdd/2-0.133333} 8752n {vdd/2+0.346667} 9750n {vdd/2+0.346667} 9752n {vdd/2-0.346667}
+ 10750n {vdd/2-0.346667} 10752n {vdd/2+0.080000} 11750n {vdd/2+0.080000} 11752n {vdd/2-0.186667}
+ 12750n {vdd/2-0.186667} 12752n {vdd/2+0.293333} 13750n {vdd/2+0.293333} 13752n {vdd/2-0.293333}
+ 14750n {vdd/2-0.293333} 14752n {vdd/2-0.026667} 15750n {vdd/2-0.026667} 15752n {vdd/2+0.186667}
+ 16750n {vdd/2+0.186667} 16752n {vdd/2-0.133333} 17750n {vdd/2-0.133333} 17752n {vdd/2+0.293333}
+ 18750n {vdd/2+0.293333} 18752n {vdd/2-0.400000} 19750n {vdd/2-0.400000} 19752n {vdd/2+0.080000}
+ 20750n {vdd/2+0.080000} 20752n {vdd/2+0.400000} 21750n {vdd/2+0.400000} 21752n {vdd/2-0.240000}
+ 22750n {vdd/2-0.240000} 22752n {vdd/2+0.186667} 23750n {vdd/2+0.186667} 23752n {vdd/2-0.080000}
+ 24750n {vdd/2-0.080000} 24752n {vdd/2-0.346667} 25750n {vdd/2-0.346667} 25752n {vdd/2+0.346667}
+ 26750n {vdd/2+0.346667} 26752n {vdd/2+0.026667} 27750n {vdd/2+0.026667} 27752n {vdd/2-0.293333}
+ 28750n {vdd/2-0.293333} 28752n {vdd/2+0.240000} 29750n {vdd/2+0.240000} 29752n {vdd/2-0.186667}
+ 30750n {vdd/2-0.186667} 30752n {vdd/2+0.133333} 31750n {vdd/2+0.133333} 31752n {vdd/2-0.026667}
+ 32750n {vdd/2-0.026667})

* ---------------------------------------------------------------- run
.options reltol=1e-4
.control
set num_threads=1
save v(vdda) v(ph1) v(ph1e) v(ph2) v(gp) v(botp) v(vinp) v(ccp)
tran 0.1n 32.2u 0 1n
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
wrdata switch_order.txt vdda ph1 ph1e ph2 gp botp vinp ccp
.endc
