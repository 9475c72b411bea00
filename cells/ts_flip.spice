* ----------------------------------------------------------------------------
* ts_flip.spice : hold switches, top-plate reset and common-mode reference
* ----------------------------------------------------------------------------

.subckt ts_flip VDD VSS BOTP BOTN VOUTP VOUTN TOPP TOPN GHP GHN VCM PH1E PH1 PH2 GP GN CMREF TEST

* ---------------------------------------------------------------- hold switches
* 4 um: about 400 ohm at ss_cold, its zero stays far above the loop crossover
xhp    VOUTP GHP BOTP VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xhn    VOUTN GHN BOTN VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ---------------------------------------------------------------- top-plate reset
* In track the input current of Cs flows through these devices, so their
* resistance at VCM adds to the source and sets the sampling delay. The
* differential current takes the short. All of them sit in an isolated p-well
* (well), because with the bulk at VSS they are below threshold at ss_cold,
* where the resistance moves exponentially with VCM - VTH and the 125 ns track
* leaves no room for it.
* 16 um at VCM, for the common mode only
xrstp  TOPP PH1E VCM  well sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrstn  TOPN PH1E VCM  well sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 2 x 24 um: 1 kohm or less to the virtual middle on each side at ss_cold.
* The short is two halves with drain and source swapped, so each top plate
* carries the same junction. An unequal pair turns the moving output common
* mode into second harmonic.
xshorta TOPP PH1E TOPN well sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xshortb TOPN PH1E TOPP well sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* ---------------------------------------------------------------- p-well of the top-plate switches
* The well is at VCM in track only, and at VSS in hold and in test mode. At
* the start of hold one top plate falls up to 0.35 V below VCM until the
* amplifier catches it. A well left at VCM then forward-biases the top-plate
* junctions, which at 85 C lose charge in proportion to exp(dip / VT) and give
* third harmonic at the high end of the input common-mode range.
* 0.42/1 um: raises the well over a few ns, after the input switches hold the
* bottom plates, and sits in the well itself so it passes VCM
xwelltrk  well PH1E VCM  well sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/1 um: pulls the well to VSS in hold
xwellhold well PH2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.5 pF: holds the well against the gate edges of the switches above it
xcwell    well VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* minimum: keeps the well at VSS in test mode, where every phase is low
xwelltest well TEST VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- common-mode reference
* Each bottom plate is copied onto 100 fF through a switch on the input
* switch's own boosted gate. In hold the two copies and CMREF are joined.
* CMREF comes from VCM with about 30 fF of its own, so it moves by 85 to
* 100 % of the sampled input common mode's distance from VCM, and the held
* top plates move by the rest. In track CMREF returns to VCM, so the shorted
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
* The PMOS halves are gated by PH1 rather than an inverted PH2. The input
* switch's turn-off leaves a copy of a pin at 0 V some 16 mV below ground
* until PH2 rises, which a gate held at VDD sees as VDD + 16 mV at ff_cold.
* Gated by PH1 they close at the start of the gap and lift the copy at once.
xjpn   cmp  PH2  CMREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjpp   cmp  PH1  CMREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjnn   cmn  PH2  CMREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjnp   cmn  PH1  CMREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The returns sit in a p-well of their own at VCM. With the bulk at VSS they
* stop conducting once VCM is a little above VDD/2 at ss_cold, and a CMREF
* left floating in track follows the amplifier's tail.
* 1 um: returns the reference to VCM in test mode
xtref  CMREF TEST VCM VCM  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um: about 20 kohm at ss_cold with VCM at VDD/2, 130 kohm 90 mV higher,
* against about 30 fF of CMREF
xtrk   CMREF PH1E VCM VCM  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- wire loads (estimate)
cwhp   GHP  VSS  2f
cwhn   GHN  VSS  2f
cwvop  VOUTP VSS 10f
cwvon  VOUTN VSS 10f
cwref  CMREF VSS 5f
cwcmp  cmp  VSS  5f
cwcmn  cmn  VSS  5f
* p-well to deep n-well under about 150 um2 of switches
cwell  well VSS  30f
.ends ts_flip
