.. ----------------------------------------------------------------------------
.. core_layout.rst : floorplan, extraction and Vgs spread of the drawn ts_core
.. ----------------------------------------------------------------------------

========================
Layout of the input core
========================

1. Floorplan
============

ts_core is drawn by ``layout/ts_core.tcl``, a batch Magic script that places
the PDK's own device generators (nfet_01v8 with its guard ring, cap_mim_m3_1)
and joins them with painted wires. The script writes
``build/layout/ts_core.gds``. The cell is 106.0 um by 42.8 um (4537 um2).

.. image:: ../ts_core_layout.png

The eight 250 fF Cs units stand in two rows of four, P N N P over N P P N, so
that both sides share one centroid in x and in y. Each row ends in a dummy
unit with both plates on VSS, and the routing channels run above, between and
below the rows, so every active unit sees a unit at the same pitch on either
side and a channel above and below. Each side has two units at the row ends
and two inside.

The N half is the P half turned by 180 degrees about the centre of the array.
A mirror was not used because the interleaved array needs wires that cross
the axis, and a mirror puts each such wire on top of its own image. The turn
gives every P shape an N shape of the same size and the same neighbours, so
the two halves have equal parasitics by construction.

The bottom plates leave the units as m3 tabs into the channel between the
rows, where BOTP and BOTN run as m2 buses. Row 1 tabs sit left of the column
centre and row 2 tabs right of it. The top plates leave as m4 tabs into m5
buses above and below the array. An m5 riser beside the array joins the two
TOPP buses on the left, and its image joins the TOPN buses on the right, so
both top-plate routes have the same length, layers and crossings.

Each input switch (6 um / 0.15 um, two fingers) sits at one end of the channel
between the rows, with its Ccomp beside its gate wire. The shared middle
diffusion is the input, and the two outer diffusions join the bottom-plate bus
in m2. At l = 0.15 um the two gate contacts lie at opposite ends of the
device, so an m1 loop round the far side joins them. The guard ring of each
switch ties the substrate to VSS, and the two left dummies reach the P guard
ring through an m3 strap and the m2 channel.

Every port is labelled in the top cell as listed in the following table.

============  ======  =====================================
Port          Layer   Place
============  ======  =====================================
VINP, VINN    m2      left and right ends of the channel
GP, GN        m1      gate loop of each switch
BOTP, BOTN    m2      bottom-plate buses
TOPP, TOPN    m5      left and right risers
CCP, CCN      m4      top plate of each Ccomp
CBP, CBN      m4      bottom-plate contact of each Ccomp
VSS           m1      guard ring of each switch
============  ======  =====================================

2. Extracted capacitance
========================

Only capacitance is extracted (``parasitics = "c"``). The extracted netlist is
identical for the two halves to the last digit. The following table compares
it with the schematic, which now carries no wire loads, and with the
estimated loads that the schematic carried before the core was drawn.

=============================  ===========  ==========  ===============
Capacitance, per side          Schematic    Extracted   Former estimate
=============================  ===========  ==========  ===============
Ccomp, plate to plate          13.87 fF     14.60 fF    13.87 fF
Ccomp bottom plate to VSS      none         0.85 fF     1 fF
Ccomp top plate to VSS         none         0.20 fF     none
Cs, plate to plate             1001.4 fF    1048.9 fF   1001.4 fF
Cs bottom plate to VSS         none         21.2 fF     52 fF
Cs top plate to VSS            none         16.7 fF     8 fF
gate node to VSS               none         1.24 fF     3 fF
gate node to input             none         0.28 fF     none
gate node to bottom plate      none         0.25 fF     none
TOPP to TOPN                   none         6.24 fF     none
BOTP to BOTN                   none         7.79 fF     none
BOTP to TOPN                   none         1.44 fF     none
=============================  ===========  ==========  ===============

Extraction adds 4.7 % (Cs) and 5.3 % (Ccomp) between the MIM plates. The
gate-node wiring is 1.8 fF in all, below the 3 fF estimate, so the
input-following part of the gate-node parasitics is smaller than the one that
Ccomp was sized against. The cross couplings between the sides are equal in
both directions and move no even harmonic.

The LVS match counts 16 devices: two switches, two Ccomp, eight Cs units and
the four dummies, which the schematic lists with both plates on VSS. The
junctions of the switches in the schematic are the drawn ones (input 0.99 um2,
bottom plate 1.86 um2).

3. Vgs spread
=============

The ``switch`` testbench drives both ts_boot drivers and the extracted core
with the 16 static levels of the function testbench (each pin 0.5 V to 1.3 V),
through 1 kohm per side. The phases come from PWL sources through
sky130_fd_sc_hd__buf_4 cells, with PH1E from the start of slot 1 to the start
of slot 3. The top plates are reset to VCM through the NMOS devices of ts_flip
and carry the OTA input pair (nfet_01v8 48 um / 0.5 um, six fingers on a
shared tail) as their load. The bottom plates float in hold. The figure is the
larger over the two sides of the peak-to-peak Vgs at the fall of PH1E.

The following table gives the figure at the four corners from
``signoff run signoff/ts_core.toml`` (extracted core, SIGNOFF PASS), with
ts_boot as it stands after the stress repairs (``boot_stress.rst``). The
first cut of the layout, with the ts_boot of the first landing, gave 11.26,
17.48, 17.02 and 5.19 mV.

========  ==============  ===========  ======
Corner    vgs_spread_mv   vgs_min_v    Limit
========  ==============  ===========  ======
tt        10.82           1.578        40
ss_cold   17.29           1.434        40
ss_hot    18.90           1.431        40
ff_cold   3.36            1.719        40
========  ==============  ===========  ======

The same testbench on the schematic core with the first ts_boot (``signoff
sim signoff/ts_core.toml switch --corner tt --schematic``) gave 14.1 mV at
tt. Apart from the first
level, Vgs rises with the input on both cores, so Ccomp is slightly larger
than the gate-node parasitics that it balances. A trial outside the
repository with Ccomp drawn at 2.25 um gave 5.4 mV at tt on the extracted
core. It was not adopted, because the sampling switch of the common-mode
reference in ts_flip hangs on the same gate node in the whole circuit and is
not in this testbench.

Note that the first level sits about 4.4 mV off the line of the other
fifteen at every corner (P side low, N side high). The pins step 0.4 V from
the warm-up level to the first level, against 53 mV between later levels, and
the gate node keeps a memory of the bottom-plate level before turn-on, about
11 mV per volt of step, most likely through the overlap of the switch on the
bottom-plate side. A run with the pins starting
at the first level gave 7.6 mV at tt. The testbench keeps the warm-up at VCM,
as the function testbench does.

4. Design failures
==================

The failures met while drawing the core are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - 102 Magic DRC errors (via.5a, met2.5, via2.4a, met3.4, met5.3)
     - vias painted flush with their metals
     - vias are painted inset in both metals (0.06, 0.1 and 0.2 um for via1,
       via2 and via4)
   * - LVS found four nfets against two, and two extra nets
     - the bottom-plate bus started at the centre of the switch and missed
       one source stripe
     - the bus starts at the left source stripe

5. Planted fault
================

``tests/faults/layout_cs_wrong_side.patch`` moves the via of the row 2
bottom-plate tabs onto the other bus, so two Cs units of each side join the
opposite bottom plate. The entry ``layout_cs_wrong_side`` of
``signoff/ts_core.toml`` rebuilds the GDS in the copy and expects lvs to
fail. It does (cap_mim_m3_1: 6 in the layout, 4 in the schematic).
