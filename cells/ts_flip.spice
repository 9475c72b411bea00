* ----------------------------------------------------------------------------
* ts_flip.spice : hold switches, top-plate reset and common-mode reference
* ----------------------------------------------------------------------------

.subckt ts_flip VDD VSS BOTP BOTN VOUTP VOUTN TOPP TOPN GHP GHN CCHP CCHN CBHP CBHN VCM PH1E PH2 GP GN CMREF TEST

* ---------------------------------------------------------------- hold switches
* 4 um: about 400 ohm at ss_cold, its zero stays far above the loop crossover
xhp    VOUTP GHP BOTP VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xhn    VOUTN GHN BOTN VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 13.5 fF: same compensation as the input switches
xcchp  CCHP CBHP sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xcchn  CCHN CBHN sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* ---------------------------------------------------------------- top-plate reset
* In track the input current of Cs flows through these devices, so their
* resistance at VCM adds to the source and sets the sampling delay. The
* differential current takes the short. All three sit in an isolated p-well
* tied to VCM, because with the bulk at VSS they are below threshold at
* ss_cold, where the resistance moves exponentially with VCM - VTH and the
* 125 ns track leaves no room for it.
* 16 um at VCM, for the common mode only
xrstp  TOPP PH1E VCM  VCM  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrstn  TOPN PH1E VCM  VCM  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 48 um: 1 kohm or less to the virtual middle on each side at ss_cold.
* Drain and source junctions are given equal shares, because an unequal pair
* turns the moving output common mode into second harmonic.
xshort TOPP PH1E TOPN VCM  sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=8.70 as=8.70 pd=68.95 ps=68.95

* ---------------------------------------------------------------- common-mode reference
* Each bottom plate is copied onto 100 fF through a switch on the input
* switch's own boosted gate. In hold the two copies and CMREF are joined, so
* CMREF takes the sampled input common mode and the top plates stay at VCM for
* any input common mode. In track CMREF returns to VCM, so the shorted
* outputs neither follow one input nor keep the common mode of a rail case,
* at which the CMFB has no gain.
* The joints sit at the common mode, where a transmission gate is weak at
* ss_cold, but 100 fF needs only a few hundred kohm.
* minimum: boosted gate, so it passes the whole range
xsmpp  BOTP GP   cmp  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsmpn  BOTN GN   cmn  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 100 fF: kT/C and charge injection stay in the millivolts, in common mode only
xcmp   cmp  VSS  sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcmn   cmn  VSS  sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* joining gates, closed in hold
xph2n  ph2b PH2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xph2p  ph2b PH2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xjpn   cmp  PH2  CMREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjpp   cmp  ph2b CMREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjnn   cmn  PH2  CMREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjnp   cmn  ph2b CMREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um: returns the reference to VCM in test mode
xtref  CMREF TEST VCM VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: returns the reference to VCM in track, a few fF in 125 ns
xtrk   CMREF PH1E VCM VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- wire loads (estimate)
cwhp   GHP  VSS  2f
cwhn   GHN  VSS  2f
cwcbhp CBHP VSS  1f
cwcbhn CBHN VSS  1f
cwvop  VOUTP VSS 10f
cwvon  VOUTN VSS 10f
cwref  CMREF VSS 5f
cwcmp  cmp  VSS  5f
cwcmn  cmn  VSS  5f
.ends ts_flip
