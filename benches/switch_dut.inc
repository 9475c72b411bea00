* ----------------------------------------------------------------------------
* switch_dut.inc : drivers, core, top plates and phases of the switch benches
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdda     vdda     0 {vdd}
vcm      vcm      0 {vdd/2}

* ---------------------------------------------------------------- device under test
xbootp   vdda 0 ph1 ph2 vinp gp ccp cbp ts_boot
xbootn   vdda 0 ph1 ph2 vinn gn ccn cbn ts_boot
xcore    vinp vinn gp gn botp botn topp topn ccp ccn cbp cbn 0 ts_core

* ---------------------------------------------------------------- top plates and amplifier input
* ts_flip with its hold switches off and both outputs at VCM
xflip    vdda 0 botp botn vcm vcm topp topn 0 0 vcm ph1e ph1 ph2 gp gn cmref 0 ts_flip
* OTA input pair with its own p-well at the tail and the 8 uA tail current
xinp     vdda topp tail tail sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=6.96 pd=55.16 ps=55.16
xinn     vdda topn tail tail sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=6.96 pd=55.16 ps=55.16
itail    tail 0   8u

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

