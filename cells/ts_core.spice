* ----------------------------------------------------------------------------
* ts_core.spice : input switches, compensation and sampling capacitors
* ----------------------------------------------------------------------------

.subckt ts_core VINP VINN GP GN BOTP BOTN TOPP TOPN CCP CCN CBP CBN VSS

* ---------------------------------------------------------------- input switches
* 6 um: about 300 ohm at ss_cold, small against the 1 kohm source
xswp   VINP GP   BOTP VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xswn   VINN GN   BOTN VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* ---------------------------------------------------------------- compensation
* 13.5 fF: returns the input-following charge of the gate node, set by a
* sweep at tt (Vgs spread 38 mV without it)
xccp   CCP  CBP  sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xccn   CCN  CBN  sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* ---------------------------------------------------------------- sampling capacitors
* four 250 fF units each, top plate on the amplifier side
xcsp1  TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp2  TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp3  TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp4  TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn1  TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2  TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn3  TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn4  TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ---------------------------------------------------------------- wire loads (estimate)
* bottom plates carry 5 % of the MIM value, top plates the wiring to the amplifier
cwbp   BOTP VSS  52f
cwbn   BOTN VSS  52f
cwtp   TOPP VSS  8f
cwtn   TOPN VSS  8f
cwgp   GP   VSS  3f
cwgn   GN   VSS  3f
cwcbp  CBP  VSS  1f
cwcbn  CBN  VSS  1f
.ends ts_core
