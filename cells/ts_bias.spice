* ----------------------------------------------------------------------------
* ts_bias.spice : beta-multiplier bias and common-mode divider
* ----------------------------------------------------------------------------

.subckt ts_bias VDD VSS VCM IBOTA

* ----------------------------------------------------------------------------
* Beta-multiplier core
* ----------------------------------------------------------------------------

* NMOS pair, 1:4
xm1   nbias  nbias VSS    VSS sky130_fd_pr__nfet_01v8 w=8    l=4   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/4: moderate inversion, 0.5 uA per square
xm2a  pbias  nbias rdrop  VSS sky130_fd_pr__nfet_01v8 w=8    l=4   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of M1
xm2b  pbias  nbias rdrop  VSS sky130_fd_pr__nfet_01v8 w=8    l=4   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of M1
xm2c  pbias  nbias rdrop  VSS sky130_fd_pr__nfet_01v8 w=8    l=4   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of M1
xm2d  pbias  nbias rdrop  VSS sky130_fd_pr__nfet_01v8 w=8    l=4   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of M1

* Degeneration resistor
xr1   rdrop  VSS   VSS        sky130_fd_pr__res_high_po_0p35 l=50                                          $ 50 kohm: 1.0 uA core at tt with the 1:4 pair

* PMOS mirror
xm3   nbias  pbias VDD    VDD sky130_fd_pr__pfet_01v8 w=4    l=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 4/4: leaves 0.32 V on M2 at ss_cold
xm4   pbias  pbias VDD    VDD sky130_fd_pr__pfet_01v8 w=4    l=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ matches M3

* ----------------------------------------------------------------------------
* Output mirror
* ----------------------------------------------------------------------------

xm5a  IBOTA  pbias VDD    VDD sky130_fd_pr__pfet_01v8 w=4    l=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ two units of M4 for 2 uA
xm5b  IBOTA  pbias VDD    VDD sky130_fd_pr__pfet_01v8 w=4    l=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ second unit

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The pull-up stack is gated by nbias, so it is fully on while the core is off
* and nearly off once it runs. It then draws 18 nA at tt and 35 nA at ff_cold.
xs1a  kick   nbias stack1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ 80 um in four, the longest model bin is 20 um
xs1b  stack1 nbias stack2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ stack
xs1c  stack2 nbias stack3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ stack
xs1d  stack3 nbias VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ stack
xs2   kick   nbias VSS    VSS sky130_fd_pr__nfet_01v8 w=4    l=1   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 4/1: up to 2 uA against the 35 nA stack
xs3   pbias  kick  VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ pulls pbias down while kick is high

* ----------------------------------------------------------------------------
* Common-mode divider
* ----------------------------------------------------------------------------

* In track both top plates and the switch well of ts_flip hang on VCM, and
* every common-mode step of the bottom plates lands here. The capacitor holds
* the step of a rail case to about 0.15 V, and the divider restores it with a
* time constant of about half a conversion.
xr2   VDD    VCM   VSS        sky130_fd_pr__res_high_po_0p35 l=100                                         $ 2 x 100 um: 56 kohm seen from VCM at tt
xr3   VCM    VSS   VSS        sky130_fd_pr__res_high_po_0p35 l=100                                         $ matches R2

* Bottom plate on VSS, so its parasitic is shorted
xc1   VCM    VSS              sky130_fd_pr__cap_mim_m3_1 w=71 l=71                                         $ 10 pF: five times both Cs

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cw1   nbias  VSS   2f  $ estimate
cw2   pbias  VSS   2f  $ estimate
cw3   rdrop  VSS   1f  $ estimate
cw4   kick   VSS   1f  $ estimate

.ends ts_bias
