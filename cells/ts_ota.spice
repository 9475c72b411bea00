* ----------------------------------------------------------------------------
* ts_ota.spice : two-stage Miller OTA with continuous-time CMFB
* ----------------------------------------------------------------------------
.subckt ts_ota VDD VSS INP INN OUTP OUTN SENSEP SENSEN CMREF IBIAS PHR

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* 2 uA at 0.5 uA per square, L = 4 like every mirror it feeds
xbias        IBIAS       IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=16   l=4    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74

* sink reference, 1 uA
xsinkrefn    sink_ref    IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=8    l=4    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
* 0.5 uA per 1 um finger, the unit of xsinksrc
xsinkrefp    sink_ref    sink_ref    VDD         VDD         sky130_fd_pr__pfet_01v8 w=2    l=4    nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16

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

* The tail is split. This part is fixed, and the common-mode feedback sets
* the rest through xtailcm, whose mismatch and noise then reach the outputs
* only in common mode.
* 2 uA, equal to the bias diode
xtail        tail        IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=16   l=4    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
* 0.042 uA per square at 4 uA, 24 um2 each for 1.3 mV offset sigma
xinp         first_n     INP         tail        tail        sky130_fd_pr__nfet_01v8 w=48   l=0.5  nf=6  ad=6.96   as=9.28   pd=49.74  ps=66.32
xinn         first_p     INN         tail        tail        sky130_fd_pr__nfet_01v8 w=48   l=0.5  nf=6  ad=6.96   as=9.28   pd=49.74  ps=66.32

* With both inputs near ground these take the tail and pull the first stage
* down, so the test-mode follower cannot latch at ground. Their gates sit at
* the bias diode, 0.2 to 0.4 V below the pair's in normal operation.
* 4 um: recovers within 300 ns at ss_cold, negligible current otherwise
xescapen     first_n     IBIAS       tail        tail        sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xescapep     first_p     IBIAS       tail        tail        sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* fixed loads, 4 uA each (2x load_bias), long for matching and low gm
xloadn       first_n     load_bias   VDD         VDD         sky130_fd_pr__pfet_01v8 w=8    l=4    nf=8  ad=1.16   as=1.45   pd=10.32  ps=12.9
xloadp       first_p     load_bias   VDD         VDD         sky130_fd_pr__pfet_01v8 w=8    l=4    nf=8  ad=1.16   as=1.45   pd=10.32  ps=12.9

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
* 1 uA, 2 fingers of xsinkrefp
xsinksrc     sink_bias   sink_ref    VDD         VDD         sky130_fd_pr__pfet_01v8 w=2    l=4    nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16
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
* common-mode loop. A resistor pair averages them onto cm_mid, which stays at
* the common mode for any swing, and one pair compares cm_mid with CMREF.
* 0.5 Mohm each: 0.8 uA at full swing, a small load on the output stage
xsenser_p    SENSEP      cm_mid      VSS         sky130_fd_pr__res_high_po_0p35 l=450
xsenser_n    SENSEN      cm_mid      VSS         sky130_fd_pr__res_high_po_0p35 l=450
* 150 fF each against about 60 fF of other load on cm_mid, so a fast
* common-mode step still reaches the sense gate at 83 % (tt)
xsensec_p    cm_mid      SENSEP      sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xsensec_n    cm_mid      SENSEN      sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* error pair tail, 2 uA, same length as the bias diode
xcmtail      cm_tail     IBIAS       VSS         VSS         sky130_fd_pr__nfet_01v8 w=16   l=4    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
* 1 uA each in weak inversion for gm, bulk at source for CMREF = 0.71 V at
* ss_cold
xcmsense     cm_fold     cm_mid      cm_tail     cm_tail     sky130_fd_pr__nfet_01v8 w=16   l=1    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
xcmref       VDD         CMREF       cm_tail     cm_tail     sky130_fd_pr__nfet_01v8 w=16   l=1    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74

* The sense side's current is taken from a 2 uA source and the rest sets the
* controlled part of the tail, so a high output common mode lowers the tail
* and raises the first stage. With CMREF too low for the pair (after a rail
* case) the pair stops, the tail control is at its maximum and the outputs
* rise until the sense device conducts, instead of falling to ground.
* 2 uA, 4 fingers of xsinkrefp
xcmsource    cm_fold     sink_ref    VDD         VDD         sky130_fd_pr__pfet_01v8 w=4    l=4    nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74
* common gate, holds cm_fold near 1 V
xcmfold      cm_control  VSS         cm_fold     VDD         sky130_fd_pr__pfet_01v8 w=2    l=1    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* 1 uA, short for a pole far above the loop crossover
xcmdiode     cm_control  cm_control  VSS         VSS         sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* 6 uA at balance, 6 fingers of xcmdiode
xtailcm      tail        cm_control  VSS         VSS         sky130_fd_pr__nfet_01v8 w=12   l=1    nf=6  ad=1.74   as=2.32   pd=13.74  ps=18.32

* ----------------------------------------------------------------------------
* Parasitic estimates
* ----------------------------------------------------------------------------

* Miller MIM bottom plates on the outputs, 5% of 1.29 pF (estimate)
cbotp        OUTP        VSS         64.4f
cbotn        OUTN        VSS         64.4f
* sense MIM bottom plates, 5% of 150 fF (estimate)
cbotsensep   SENSEP      VSS         7.4f
cbotsensen   SENSEN      VSS         7.4f

* wire loads (estimate)
cwtail       tail        VSS         2f
cwfirstp     first_p     VSS         2f
cwfirstn     first_n     VSS         2f
cwnullp      null_p      VSS         2f
cwnulln      null_n      VSS         2f
cwcontrol    cm_control  VSS         2f
cwfold       cm_fold     VSS         2f
cwmid        cm_mid      VSS         2f
cwcmtail     cm_tail     VSS         2f
cwloadbias   load_bias   VSS         2f
cwloadtail   load_tail   VSS         2f
cwsinkref    sink_ref    VSS         2f
cwsinkbias   sink_bias   VSS         2f

.ends ts_ota
