* switch : input-switch Vgs at the sampling instant over 16 levels
* ----------------------------------------------------------------------------
* switch.sp : input switches and drivers on the drawn core
* ----------------------------------------------------------------------------

.include cells/ts_boot.spice
.include cells/ts_flip.spice
.include benches/switch_dut.inc

* ---------------------------------------------------------------- input sources, 1 kohm each
* 16 levels, each pin vdd/2 +/- 0.4 V, changed at slot 12 of the conversion
* before, while the switches are open and the precharge follows
rsrcp    srcp vinp 1k
rsrcn    srcn vinn 1k
vsrcp    srcp 0
+ pwl(0 {vdd/2} 750n {vdd/2} 752n {vdd/2-0.400000} 1750n {vdd/2-0.400000}
+ 1752n {vdd/2-0.346667} 2750n {vdd/2-0.346667} 2752n {vdd/2-0.293333} 3750n {vdd/2-0.293333}
+ 3752n {vdd/2-0.240000} 4750n {vdd/2-0.240000} 4752n {vdd/2-0.186667} 5750n {vdd/2-0.186667}
+ 5752n {vdd/2-0.133333} 6750n {vdd/2-0.133333} 6752n {vdd/2-0.080000} 7750n {vdd/2-0.080000}
+ 7752n {vdd/2-0.026667} 8750n {vdd/2-0.026667} 8752n {vdd/2+0.026667} 9750n {vdd/2+0.026667}
+ 9752n {vdd/2+0.080000} 10750n {vdd/2+0.080000} 10752n {vdd/2+0.133333} 11750n {vdd/2+0.133333}
+ 11752n {vdd/2+0.186667} 12750n {vdd/2+0.186667} 12752n {vdd/2+0.240000} 13750n {vdd/2+0.240000}
+ 13752n {vdd/2+0.293333} 14750n {vdd/2+0.293333} 14752n {vdd/2+0.346667} 15750n {vdd/2+0.346667}
+ 15752n {vdd/2+0.400000})
vsrcn    srcn 0
+ pwl(0 {vdd/2} 750n {vdd/2} 752n {vdd/2+0.400000} 1750n {vdd/2+0.400000}
+ 1752n {vdd/2+0.346667} 2750n {vdd/2+0.346667} 2752n {vdd/2+0.293333} 3750n {vdd/2+0.293333}
+ 3752n {vdd/2+0.240000} 4750n {vdd/2+0.240000} 4752n {vdd/2+0.186667} 5750n {vdd/2+0.186667}
+ 5752n {vdd/2+0.133333} 6750n {vdd/2+0.133333} 6752n {vdd/2+0.080000} 7750n {vdd/2+0.080000}
+ 7752n {vdd/2+0.026667} 8750n {vdd/2+0.026667} 8752n {vdd/2-0.026667} 9750n {vdd/2-0.026667}
+ 9752n {vdd/2-0.080000} 10750n {vdd/2-0.080000} 10752n {vdd/2-0.133333} 11750n {vdd/2-0.133333}
+ 11752n {vdd/2-0.186667} 12750n {vdd/2-0.186667} 12752n {vdd/2-0.240000} 13750n {vdd/2-0.240000}
+ 13752n {vdd/2-0.293333} 14750n {vdd/2-0.293333} 14752n {vdd/2-0.346667} 15750n {vdd/2-0.346667}
+ 15752n {vdd/2-0.400000})

* ---------------------------------------------------------------- run
.options reltol=1e-4
.control
set num_threads=1
save v(gp) v(gn) v(botp) v(botn)
tran 0.1n 16.2u 0 1n

* Vgs at the fall of PH1E, conversions 1 to 16. Each measure has its own
* name, so one that fails leaves its vector missing and stops the figures.
let vgsp = v(gp) - v(botp)
let vgsn = v(gn) - v(botn)
meas tran vgsp01 find vgsp at=1187.5n
meas tran vgsp02 find vgsp at=2187.5n
meas tran vgsp03 find vgsp at=3187.5n
meas tran vgsp04 find vgsp at=4187.5n
meas tran vgsp05 find vgsp at=5187.5n
meas tran vgsp06 find vgsp at=6187.5n
meas tran vgsp07 find vgsp at=7187.5n
meas tran vgsp08 find vgsp at=8187.5n
meas tran vgsp09 find vgsp at=9187.5n
meas tran vgsp10 find vgsp at=10187.5n
meas tran vgsp11 find vgsp at=11187.5n
meas tran vgsp12 find vgsp at=12187.5n
meas tran vgsp13 find vgsp at=13187.5n
meas tran vgsp14 find vgsp at=14187.5n
meas tran vgsp15 find vgsp at=15187.5n
meas tran vgsp16 find vgsp at=16187.5n
meas tran vgsn01 find vgsn at=1187.5n
meas tran vgsn02 find vgsn at=2187.5n
meas tran vgsn03 find vgsn at=3187.5n
meas tran vgsn04 find vgsn at=4187.5n
meas tran vgsn05 find vgsn at=5187.5n
meas tran vgsn06 find vgsn at=6187.5n
meas tran vgsn07 find vgsn at=7187.5n
meas tran vgsn08 find vgsn at=8187.5n
meas tran vgsn09 find vgsn at=9187.5n
meas tran vgsn10 find vgsn at=10187.5n
meas tran vgsn11 find vgsn at=11187.5n
meas tran vgsn12 find vgsn at=12187.5n
meas tran vgsn13 find vgsn at=13187.5n
meas tran vgsn14 find vgsn at=14187.5n
meas tran vgsn15 find vgsn at=15187.5n
meas tran vgsn16 find vgsn at=16187.5n

* figures
compose sidep values $&vgsp01 $&vgsp02 $&vgsp03 $&vgsp04 $&vgsp05 $&vgsp06 $&vgsp07 $&vgsp08
+ $&vgsp09 $&vgsp10 $&vgsp11 $&vgsp12 $&vgsp13 $&vgsp14 $&vgsp15 $&vgsp16
compose siden values $&vgsn01 $&vgsn02 $&vgsn03 $&vgsn04 $&vgsn05 $&vgsn06 $&vgsn07 $&vgsn08
+ $&vgsn09 $&vgsn10 $&vgsn11 $&vgsn12 $&vgsn13 $&vgsn14 $&vgsn15 $&vgsn16
let spreadp = vecmax(sidep) - vecmin(sidep)
let spreadn = vecmax(siden) - vecmin(siden)
let vgs_spread_mv = 1000 * (spreadp + spreadn + abs(spreadp - spreadn)) / 2
let vgs_min_v = (vecmin(sidep) + vecmin(siden) - abs(vecmin(sidep) - vecmin(siden))) / 2
print vgs_spread_mv
print vgs_min_v
.endc
