* ----------------------------------------------------------------------------
* ts_ota.spice : two-stage Miller OTA with continuous-time CMFB
* ----------------------------------------------------------------------------
.subckt ts_ota VDD VSS INP INN OUTP OUTN SENSEP SENSEN CMREF IBIAS PHR

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* 2 uA at 0.5 uA per square, L = 4 like every mirror it feeds
xbias        IBIAS       IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=16   l=4    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74

* fold and sink reference, 1 uA
xfoldref     fold_bias   IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=8    l=4    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
* 0.5 uA per 1 um finger, the unit of every PMOS source on fold_bias
xfoldbias    fold_bias   fold_bias   VDD         VDD         sky130_fd_pr__pfet_01v8 w=2    l=4    nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16

* The fixed loads take their bias from a replica of the input pair, so their
* current follows the tail when the held top plates move in common mode.
* 2 uA at the tail's own density
xloadtail    load_tail   IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=16   l=4    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
* 1/12 of the pair, small load on the inputs
xloadrepp    load_bias   INP         load_tail   load_tail   sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xloadrepn    load_bias   INN         load_tail   load_tail   sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* 0.5 uA per 1 um finger
xloadbias    load_bias   load_bias   VDD         VDD         sky130_fd_pr__pfet_01v8 w=4    l=4    nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* 8 uA, 4x the bias diode
xtail        tail        IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=64   l=4    nf=16 ad=9.28   as=10.44  pd=68.64  ps=77.22
* 0.042 uA per square at 4 uA, 24 um2 each for 1.3 mV offset sigma
xinp         first_n     INP         tail        tail        sky130_fd_pr__nfet_01v8 w=48   l=0.5  nf=6  ad=6.96   as=9.28   pd=49.74  ps=66.32
xinn         first_p     INN         tail        tail        sky130_fd_pr__nfet_01v8 w=48   l=0.5  nf=6  ad=6.96   as=9.28   pd=49.74  ps=66.32

* With both inputs near ground these take the tail and pull the first stage
* down, so the test-mode follower cannot latch at ground. Their gates sit at
* the bias diode, 0.2 to 0.4 V below the pair's in normal operation.
* 4 um: recovers within 250 ns at ss_cold, negligible current otherwise
xescapen     first_n     IBIAS       tail        tail        sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xescapep     first_p     IBIAS       tail        tail        sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* fixed loads, 3 uA each (1.5x load_bias), long for matching and low gm
xloadn       first_n     load_bias   VDD         VDD         sky130_fd_pr__pfet_01v8 w=6    l=4    nf=6  ad=0.87   as=1.16   pd=7.74   ps=10.32
xloadp       first_p     load_bias   VDD         VDD         sky130_fd_pr__pfet_01v8 w=6    l=4    nf=6  ad=0.87   as=1.16   pd=7.74   ps=10.32
* CMFB loads, 1 uA each (1:1 with xcmdiode), small gate load on cm_control
xcmloadn     first_n     cm_control  VDD         VDD         sky130_fd_pr__pfet_01v8 w=2    l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xcmloadp     first_p     cm_control  VDD         VDD         sky130_fd_pr__pfet_01v8 w=2    l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* first-stage short on PHR, X at 0.47 V at ss_cold, about 1 kohm
xshortfirst  first_p     PHR         first_n     VSS         sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* 22 uA at 0.28 uA per square, gm near 330 uS for the output pole
xdrivep      OUTP        first_n     VDD         VDD         sky130_fd_pr__pfet_01v8 w=40   l=0.5  nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
xdriven      OUTN        first_p     VDD         VDD         sky130_fd_pr__pfet_01v8 w=40   l=0.5  nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9

* The sinks are degenerated to halve their noise, so they need a reference
* of their own with the same degeneration.
* 1 uA, 2 fingers of fold_bias
xsinksrc     sink_bias   fold_bias   VDD         VDD         sky130_fd_pr__pfet_01v8 w=2    l=4    nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16
* one 3.5 um finger of a sink
xsinkref     sink_bias   sink_bias   sink_low    VSS         sky130_fd_pr__nfet_01v8 w=3.5  l=1    nf=1  ad=1.015  as=1.015  pd=7.58   ps=7.58
* triode, one finger of a sink degeneration
xsinkdegen   sink_low    VDD         VSS         VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=10   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* 22 uA, 22 fingers
xsinkp       OUTP        sink_bias   sink_low_p  VSS         sky130_fd_pr__nfet_01v8 w=77   l=1    nf=22 ad=11.165 as=12.18  pd=83.38  ps=90.96
xsinkn       OUTN        sink_bias   sink_low_n  VSS         sky130_fd_pr__nfet_01v8 w=77   l=1    nf=22 ad=11.165 as=12.18  pd=83.38  ps=90.96
* 2.6 to 9 kohm (0.05 to 0.2 V), 22 fingers of the reference degeneration
xsinkdegenp  sink_low_p  VDD         VSS         VSS         sky130_fd_pr__nfet_01v8 w=9.24 l=10   nf=22 ad=1.3398 as=1.4616 pd=15.62  ps=17.04
xsinkdegenn  sink_low_n  VDD         VSS         VSS         sky130_fd_pr__nfet_01v8 w=9.24 l=10   nf=22 ad=1.3398 as=1.4616 pd=15.62  ps=17.04

* nulling resistors, triode at first-stage level: 1.2 to 3.6 kohm against
* 1/gm2 = 3 kohm, so the zero stays above 60 MHz
xnullp       null_p      VDD         first_n     VSS         sky130_fd_pr__nfet_01v8 w=6    l=1    nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xnulln       null_n      VDD         first_p     VSS         sky130_fd_pr__nfet_01v8 w=6    l=1    nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
* 1.29 pF, GBW near 10 MHz; raised from 1 pF to bring the noise down
xccp         null_p      OUTP        sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccn         null_n      OUTN        sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* output short on PHR, 23 kohm at 0.81 V at ss_cold
xshortout    OUTP        PHR         OUTN        VSS         sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* The outputs are sensed at SENSEP and SENSEN, which the level above joins
* to the loads, so a probe between an output and its load also opens the
* common-mode loop. Each output is compared with CMREF by a source-degenerated
* pair. The degeneration keeps the pairs linear over the full 0.4 V swing,
* because a saturated pair loses its offset-correcting current and the held
* common mode then drifts during a long hold.
* 0.5 uA each, bulk at source for headroom at CMREF = 0.71 V at ss_cold
xcmsensep    cm_sense    SENSEP      cm_sense_p  cm_sense_p  sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xcmrefp      cm_ref      CMREF       cm_ref_p    cm_ref_p    sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xcmsensen    cm_sense    SENSEN      cm_sense_n  cm_sense_n  sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xcmrefn      cm_ref      CMREF       cm_ref_n    cm_ref_n    sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* 0.25 to 0.7 Mohm per pair, in two pieces because the models stop at L = 20
xcmdegenp0   cm_sense_p  VDD         cm_degen_p  VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=16   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcmdegenp1   cm_degen_p  VDD         cm_ref_p    VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=16   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcmdegenn0   cm_sense_n  VDD         cm_degen_n  VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=16   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcmdegenn1   cm_degen_n  VDD         cm_ref_n    VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=16   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* 0.5 uA each, IBIAS/4
xcmsinksp    cm_sense_p  IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xcmsinkrp    cm_ref_p    IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xcmsinksn    cm_sense_n  IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xcmsinkrn    cm_ref_n    IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* The pair drains are folded through common-gate PMOS with grounded gates,
* which hold them near 1.1 V so that an output at 1.21 V keeps its pair
* saturated at ss_cold.
* 1.5 uA each, 3 fingers of fold_bias
xcmsrcsense  cm_sense    fold_bias   VDD         VDD         sky130_fd_pr__pfet_01v8 w=3    l=4    nf=3  ad=0.58   as=0.58   pd=5.16   ps=5.16
xcmsrcref    cm_ref      fold_bias   VDD         VDD         sky130_fd_pr__pfet_01v8 w=3    l=4    nf=3  ad=0.58   as=0.58   pd=5.16   ps=5.16
* 0.4 to 0.6 uA, near weak inversion
xcmgatesense cm_control  VSS         cm_sense    VDD         sky130_fd_pr__pfet_01v8 w=4    l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xcmgateref   cm_mirror   VSS         cm_ref      VDD         sky130_fd_pr__pfet_01v8 w=4    l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* 1:1, 16 um2 for a few mV of common-mode offset
xcmmirrorin  cm_mirror   cm_mirror   VSS         VSS         sky130_fd_pr__nfet_01v8 w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xcmmirror    cm_control  cm_mirror   VSS         VSS         sky130_fd_pr__nfet_01v8 w=4    l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* matches xcmloadp and xcmloadn
xcmdiode     cm_control  cm_control  VDD         VDD         sky130_fd_pr__pfet_01v8 w=2    l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* The diode's nominal 1 uA comes from a second input replica, for the same
* reason as load_bias.
xcmreptail   cm_rep_tail IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=8    l=4    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xcmrepp      cm_control  INP         cm_rep_tail cm_rep_tail sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xcmrepn      cm_control  INN         cm_rep_tail cm_rep_tail sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Parasitic estimates
* ----------------------------------------------------------------------------

* Miller MIM bottom plates on the outputs, 5% of 1.29 pF (estimate)
cbotp        OUTP        VSS         64.4f
cbotn        OUTN        VSS         64.4f

* wire loads (estimate)
cwtail       tail        VSS         2f
cwfirstp     first_p     VSS         2f
cwfirstn     first_n     VSS         2f
cwnullp      null_p      VSS         2f
cwnulln      null_n      VSS         2f
cwcontrol    cm_control  VSS         2f
cwsense      cm_sense    VSS         2f
cwref        cm_ref      VSS         2f
cwmirror     cm_mirror   VSS         2f
cwsensep     cm_sense_p  VSS         2f
cwrefp       cm_ref_p    VSS         2f
cwsensen     cm_sense_n  VSS         2f
cwrefn       cm_ref_n    VSS         2f
cwloadbias   load_bias   VSS         2f
cwloadtail   load_tail   VSS         2f
cwreptail    cm_rep_tail VSS         2f
cwfoldbias   fold_bias   VSS         2f
cwsinkbias   sink_bias   VSS         2f

.ends ts_ota
