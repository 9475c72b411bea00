.. ----------------------------------------------------------------------------
.. boot_layout.rst : floorplan, extraction and Vgs spread of the drawn ts_boot
.. ----------------------------------------------------------------------------

================================
Layout of the bootstrap driver
================================

1. Floorplan
============

ts_boot is drawn by ``layout/ts_boot.tcl``, a batch Magic script that places
the PDK's own device generators (nfet_01v8 and pfet_01v8 with one finger and
the gate contact on top, cap_mim_m3_1) and joins them with painted wires. The
script writes ``build/layout/ts_boot.gds``. The cell is 56.8 um by 29.4 um
(1668 um2).

.. image:: ../ts_boot_layout.png

All 30 transistors stand in one row. Drains, sources and taps drop on m1 to
m2 tracks in a channel below the row, and gates rise on m1 to m2 tracks in a
channel above it. A net that has both gets an m3 link between its two tracks.
Nets whose spans do not overlap share a track. The three MIM capacitors sit
above the upper channel: the 4 um ramp capacitor on kb at the left end, the
11 um boot capacitor above the well at t, and the 3.7 um kick capacitor
beside the park devices.

From left to right the row holds the well at VDD (the PMOS of the clock and
kick inverters and the pull-ups of x and kb), the NMOS of the inverters, the
bottom plate and the discharge stack, the well at t (with the PMOS precharge
switch mpp at its right end), a substrate tap, the park and precharge NMOS,
and the two clamp diodes. The tap stands left of the park devices, because
every NMOS diffusion must lie within 15 um of a substrate tap (LU.2). The
devices that touch G and t (mb, mpn1, mpk2, mdc, mdv, mdt, the well at t,
mpk1) stand together, so that G and t stay short.

The four drivers are instances of this one cell, so the two drivers of each
pair carry the same extracted netlist and the Vgs spread is common to both
halves. No pair of devices inside the driver is matched.

2. Wells and taps
=================

Each PMOS whose bulk is not VDD has a well at its own bulk node, as listed in
the following table. Every well has its own n-tap wired to that node, and
two p-taps in the row tie the substrate to VSS.

=========== ============================================ ============
Well        Devices                                      Tap
=========== ============================================ ============
VDD         mckp, mcks, mk1p, mks, mk2p, mkk, mdp        VDD
t           mpu, mpass, mc2, mcc                         t
q           mcl1                                         q
qcl         mcl2                                         qcl
=========== ============================================ ============

The well at t is 6.5 um by 2.85 um, about 2.2 fF to the substrate, and it is
part of the gate node while the switch is on.

3. Gate node
============

Ccomp in ts_core replicates the charge that the gate node draws in
proportion to the input. That charge comes from every capacitance between G
or t and a node that keeps still while the switch is on (VSS, VDD, the
clocks, kb, k, x) or sits at the input in both phases (IN, y). Capacitance to
the nodes that move with the gate node or the bottom plate (t, p, mid, CB)
draws a charge that hardly depends on the input. The tracks are therefore
arranged so that G and t run beside each other and beside p and CB, and t
takes the upper track nearest the row. CC keeps off the track next to q,
whose fall at the end of KICK would otherwise couple into the precharged
Ccomp. In a first arrangement 0.75 fF there left CC 47 to 60 mV below the
input after the precharge on the stress bench. With 0.08 fF left, CC ends
17 mV below a pin at 0 V and 25 mV below one at 0.99 V (stress bench,
ff_cold, extracted driver), mostly through the gate of mpre.

The following table gives the extracted wiring capacitance (``signoff
extract signoff/ts_boot.toml ts_boot``, ``parasitics = "c"``) beside the
estimates that the schematic carried before the driver was drawn.

==================================== ========= ========= ===========
Capacitance                          G         t         Former
                                                         estimate
==================================== ========= ========= ===========
to nodes still during track          4.03 fF   7.53 fF   G 2 fF, t 1 fF
to input-side nodes (IN, y, q)       0.32 fF   0.78 fF   none
to moving nodes (t, p, mid, CB, G)   6.14 fF   6.13 fF   none
total wiring                         10.49 fF  14.44 fF
Cboot, plate to plate, extra                   11.59 fF  none
==================================== ========= ========= ===========

The largest single terms are t to VSS (6.08 fF, of which the well takes about
2.2 fF), G to t (3.00 fF), G to VSS (2.33 fF) and t to p (1.98 fF). Together
G and t carry about 12.7 fF of input-following wiring capacitance, where
the schematic estimated 3 fF.

4. Runs
=======

``signoff run signoff/ts_boot.toml`` gives SIGNOFF PASS: zero DRC errors in
KLayout and Magic, LVS matched for ts_boot and ts_core, and the row
vgs_spread_boot met at every corner. The row reads the switch bench with two
extracted drivers on the extracted core, and the bench's own ``.include`` of
the schematic driver is dropped in the run's deck. The figures are listed in
the following table.

========== ============ ================ ======================
Corner     Spread (mV)  Smallest Vgs (V) Schematic driver, same
                                         bench (mV, V)
========== ============ ================ ======================
tt         32.71        1.478            8.16, 1.576
ss_cold    14.34        1.365            13.55, 1.437
ss_hot     31.84        1.347
ff_cold    34.03        1.601            3.10, 1.717
========== ============ ================ ======================

The schematic column has the former wire loads added back to the new cell
(see the stress note). The drawn driver costs about 100 mV of Vgs at tt and
70 mV at ss_cold. Vgs now falls as the input rises, by about 23 mV over the
15 levels after the first at tt, so Ccomp (13.9 fF) under-compensates. A
first arrangement, with G and t on longer tracks beside static nets, gave
43.3, 22.9, 41.3 and 45.6 mV at tt, ss_cold, ss_hot and ff_cold and missed
the row.

The whole-circuit stress bench on the extracted driver is given in the
stress note (attempt 10): 2.130 V on edges, and 2.130 V held, which comes
from ts_flip.

The table above is the driver before the PMOS precharge switch mpp was added
and Ccomp re-sized. With mpp, Ccomp at 17.5 fF and the switch benches taking
the top-plate devices from ts_flip, the sign-off run of commit 6cf16df
(``make signoff``) gives the spreads and smallest Vgs below.

========== ============ ================
Corner     Spread (mV)  Smallest Vgs (V)
========== ============ ================
tt         16.09        1.472
ss_cold    6.88         1.352
ss_hot     7.75         1.350
ff_cold    26.37        1.584
========== ============ ================

5. Open items
=============

The held stress on ts_boot's own devices stays between 1.981 V and 2.007 V,
and two boosted-gate devices outside the driver see 2.232 V on edges, as the
stress note lists. The layout puts 12.7 fF of input-following capacitance on
G and t, which costs about 0.1 V of Vgs at tt. A tighter t (shorter tracks,
a smaller well) would give part of it back.
