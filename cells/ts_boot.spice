* ----------------------------------------------------------------------------
* ts_boot.spice : bootstrap driver with compensation precharge
* ----------------------------------------------------------------------------
*
* CK high turns the switch on and lifts G to IN + VDD. While CK is low the boot
* capacitor recharges to VDD and the compensation capacitor (outside, between
* CC and CB) is precharged to IN by mpre, whose gate Q is kicked above IN by
* cq during the KICK window. KICK must rise after CK falls and fall before CK
* rises, so that mpre is off whenever CC joins the gate node.

.subckt ts_boot VDD VSS CK KICK IN G CC CB

* ---------------------------------------------------------------- clock ------
* mcks starves the pull-up, so ckb rises in about 0.7 ns and the discharge
* stack below turns on gently
xmckn  ckb  CK   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmckp  ckb  CK   cks  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmcks  cks  VSS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- kick ------
* When KICK falls, kb rises slowly through the starved pull-up into the
* 32 fF of cramp, so k falls over 2 to 3 ns, 5 to 7 ns after KICK, and the
* park devices can follow q down. A fast edge kicked q 0.45 V below ground.
xmk1n  kb   KICK VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk1p  kb   KICK ks   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmks   ks   VSS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcramp kb   VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 1 um: holds k near ground while q follows a hold output to CM
xmk2n  k    kb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2p  k    kb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* keeper: once k is low it holds kb at VDD, which the starved pull-up alone
* cannot do when a step of IN reaches kb through the channel of mpk3
xmkk   kb   k    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- boot capacitor
* 250 fF: about ten times the gate-node parasitics
xcboot t    CB   sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* 1 um: recharges the bottom plate in the off phase
xmc1   CB   ckb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: recharges the top plate, well at t so the boosted drain never forward-biases
xmc2   VDD  G    t    t    sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- turn-on path
* 2 um: lifts G within a few ns with 250 fF behind it
xmpass G    p    t    t    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: ties the bottom plate to IN, sized for the boot capacitor's charge
xmb    IN   G    CB   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum: hold p at the bottom plate, CK starts it and G keeps it there
xmpn1  p    G    CB   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn2  p    CK   CB   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: releases mpass once G falls
xmpu   p    G    t    t    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- turn-off path
* G falls through two cascodes in series. mdt, gated by t, takes the top of
* G's swing and mdc, gated at VDD, the rest, so with a pin at 1.98 V neither
* sees more than about 1.6 V at turn-off. Once t has dipped with the boot
* capacitor, mdv, gated at VDD, finishes the discharge. mdt and mdv are
* minimum because the boot capacitor charges mid at every turn-on.
xmdt   G    t    mid  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdv   G    VDD  mid  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdc   mid  VDD  x    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn   x    ckb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: lifts x, and mid through mdc, at turn-on before G has risen, so VDD
* rather than the boot capacitor supplies most of mid's charge
xmdp   x    ckb  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- compensation
* 1 um: joins the compensation capacitor to the gate node with mpass
xmcc   CC   p    t    t    sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum: charges Ccomp to IN within the 156 ns window of the hold drivers
xmpre  IN   q    CC   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* q is kicked once, so it stays put while a pin rises during KICK, and mpre
* alone left Ccomp up to 0.5 V short of a rising input. mpp, on while G is
* low, carries the upper part of the range, where mpre starves. Minimum, in
* the well at t.
xmpp   CC   G    IN   t    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 27 fF: lifts q by about three quarters of VDD, enough for IN = 1.21 V at
* ss_cold
xcq    q    k    sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
* Two PMOS diodes, each in its own well, bound q - IN to about 1.2 V at ff and
* 2.2 V at ss, where the kick stays below them. They let q follow a pin that
* falls during KICK, and an output that PHR pulls to CM after q was parked.
* 0.84 um: follows a full-scale fall of IN within a few ns
xmcl1  qcl  qcl  q    q    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmcl2  IN   IN   qcl  qcl  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum: an NMOS diode holds q below VDD plus one threshold, so with a pin
* at 1.98 V the park cascode mpk1 keeps its drain within 1.98 V of y. A PMOS
* here would need its well at q, and VDD would forward-bias it while q parks.
xmcl3  q    q    VDD  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* park q at IN outside KICK, y a cascode at t against the kicked q. Sized
* with mpk3 to catch q at KICK's end with a pin at 0 V.
xmpk1  q    t    y    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpk2  y    G    IN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The park also runs between the switch's turn-off and KICK, so the kick
* starts from the present IN (a hold driver's output moves to CM on PHR), and
* it catches q as KICK falls, which would otherwise kick q below ground.
xmpk3  y    kb   IN   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ts_boot
