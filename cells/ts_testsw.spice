* ----------------------------------------------------------------------------
* ts_testsw.spice : test-mode follower and tester output switches
* ----------------------------------------------------------------------------

.subckt ts_testsw VDD VSS TEST VOUTP VOUTN TOPP TOPN ATP ATN

* ----------------------------------------------------------------------------
* TEST inverter
* ----------------------------------------------------------------------------

xinvn testb    TEST  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ static pin, minimum size
xinvp testb    TEST  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26  ps=2.26   $ static pin, minimum size

* ----------------------------------------------------------------------------
* Feedback gates, VOUTP to TOPP and VOUTN to TOPN
* ----------------------------------------------------------------------------

* The shared middle diffusion of each two-finger device is placed on TOPP or
* TOPN, which halves the junction on the OTA input.
xfpn  TOPP     TEST  VOUTP VSS sky130_fd_pr__nfet_01v8 w=24   l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ 24 um: 4.6 kohm at ss_cold, 13 fF off on TOPP
xfpp  TOPP     testb VOUTP VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16  $ 8 um: helps at tt and ss_hot, 3 fF off
xfnn  TOPN     TEST  VOUTN VSS sky130_fd_pr__nfet_01v8 w=24   l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ matches xfpn
xfnp  TOPN     testb VOUTN VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16  $ matches xfpp

* ----------------------------------------------------------------------------
* Tester outputs through R_iso
* ----------------------------------------------------------------------------

xapn  atp_gate TEST  VOUTP VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ in series with 20 kohm, so size is loose
xapp  atp_gate testb VOUTP VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xapn
xann  atn_gate TEST  VOUTN VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xapn
xanp  atn_gate testb VOUTN VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xapp

xrisp atp_gate ATP   VSS       sky130_fd_pr__res_high_po_0p35 l=19.5                                          $ R_iso, 20 kohm at tt
xrisn atn_gate ATN   VSS       sky130_fd_pr__res_high_po_0p35 l=19.5                                          $ matches xrisp

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cw1   testb    VSS   2f  $ estimate
cw2   atp_gate VSS   1f  $ estimate
cw3   atn_gate VSS   1f  $ estimate
cw4   TOPP     VSS   1f  $ estimate, wire inside the cell
cw5   TOPN     VSS   1f  $ estimate, wire inside the cell

.ends ts_testsw
