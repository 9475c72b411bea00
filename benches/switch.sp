* switch : input-switch Vgs at the sampling instant over 16 levels
* ----------------------------------------------------------------------------
* switch.sp : input switches and drivers on the drawn core
* ----------------------------------------------------------------------------

.include cells/ts_boot.spice

* ---------------------------------------------------------------- supplies
vdda     vdda     0 {vdd}
vcm      vcm      0 {vdd/2}

* ---------------------------------------------------------------- device under test
xbootp   vdda 0 ph1 ph2 vinp gp ccp cbp ts_boot
xbootn   vdda 0 ph1 ph2 vinn gn ccn cbn ts_boot
xcore    vinp vinn gp gn botp botn topp topn ccp ccn cbp cbn 0 ts_core

* ---------------------------------------------------------------- top-plate reset and amplifier input
* reset to VCM and the differential short, sized as in ts_flip, the short with
* equal junctions on both plates
xrstp    topp ph1e vcm 0  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrstn    topn ph1e vcm 0  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xshort   topp ph1e topn 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=8.70 as=8.70 pd=68.95 ps=68.95
* OTA input pair with its own p-well at the tail and the 8 uA tail current
xinp     vdda topp tail tail sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=6.96 pd=55.16 ps=55.16
xinn     vdda topn tail tail sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=6.96 pd=55.16 ps=55.16
itail    tail 0   8u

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

* ---------------------------------------------------------------- phases
* 1 us per conversion, 16 slots of 62.5 ns. Each source repeats from its
* first rise, so every phase is low before it.
vph1e    ph1esrc 0 pwl(0 0 62.5n 0 62.7n {vdd} 187.5n {vdd} 187.7n 0 1062.5n 0) r=62.5n
vph1     ph1src  0 pwl(0 0 62.5n 0 62.7n {vdd} 218.75n {vdd} 218.95n 0 1062.5n 0) r=62.5n
vph2     ph2src  0 pwl(0 0 312.5n 0 312.7n {vdd} 1031.25n {vdd} 1031.45n 0 1312.5n 0) r=312.5n
xbufph1e ph1esrc 0 0 vdda vdda ph1e sky130_fd_sc_hd__buf_4
xbufph1  ph1src  0 0 vdda vdda ph1  sky130_fd_sc_hd__buf_4
xbufph2  ph2src  0 0 vdda vdda ph2  sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- start
* With every phase low the drivers solve their boot capacitors (G at 0, boot
* top plate at VDD). The nodes that only capacitors hold start at VCM: top
* and bottom plates, the compensation capacitors and the kicked gates. The
* first conversion is a warm-up that brings them to their working levels.
.ic v(topp)={vdd/2} v(topn)={vdd/2} v(botp)={vdd/2} v(botn)={vdd/2}
+ v(ccp)={vdd/2} v(ccn)={vdd/2} v(xbootp.q)={vdd/2} v(xbootn.q)={vdd/2}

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
