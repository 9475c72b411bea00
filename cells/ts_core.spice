* ----------------------------------------------------------------------------
* ts_core.spice : input switches, compensation and sampling capacitors
* ----------------------------------------------------------------------------

* The core is drawn (layout/ts_core.tcl), so the schematic carries no wire
* loads. The extracted netlist brings the plate and wiring parasitics.

.subckt ts_core VINP VINN GP GN BOTP BOTN TOPP TOPN CCP CCN CBP CBN VSS

* ---------------------------------------------------------------- input switches
* 6 um: about 300 ohm at ss_cold, small against the 1 kohm source
* junctions as drawn: the shared middle diffusion on the input, the two outer
* ones on the bottom plate
xswp   VINP GP   BOTP VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.99 as=1.86 pd=6.66 ps=13.24
xswn   VINN GN   BOTN VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.99 as=1.86 pd=6.66 ps=13.24

* ---------------------------------------------------------------- compensation
* 17.5 fF: returns the input-following charge of the drawn driver's gate
* node. Sized on the extracted driver between the static balance (21.6 fF)
* and the sine's smallest spread, because the input moves after the
* precharge ends.
xccp   CCP  CBP  sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xccn   CCN  CBN  sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* ---------------------------------------------------------------- sampling capacitors
* four 250 fF units each (1 pF for kT/C), top plate on the amplifier side
xcsp1  TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp2  TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp3  TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp4  TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn1  TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2  TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn3  TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn4  TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ---------------------------------------------------------------- dummies
* row ends of the Cs array, both plates on VSS
xdum1  VSS  VSS  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdum2  VSS  VSS  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdum3  VSS  VSS  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdum4  VSS  VSS  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends ts_core
