.. ----------------------------------------------------------------------------
.. boot_stress.rst : device stress in ts_boot at ff_cold
.. ----------------------------------------------------------------------------

====================================
ts_boot device stress at ff_cold
====================================

1. Design
=========

The precharge switch mpre of each ts_boot passes the input to the top plate
of Ccomp while the main switch is off. Its gate q is parked at the input
through the cascode mpk1 and mpk2 while the switch is on, and the kick
capacitor cq lifts it by about three quarters of VDD while KICK is high.

The gate of the main switch is discharged through two cascodes in series.
mdt, gated by the boot capacitor's top plate t, takes the top of G's swing,
and mdc, gated at VDD, takes the rest down to mdn. A second device at VDD,
mdv, in parallel with mdt, finishes the discharge once t has dipped with the
boot capacitor at turn-off. The pull-up of ckb is starved by a long PMOS
gated at VSS, so ckb rises over about 0.7 ns and mid can follow x down.

When KICK falls, kb rises through a starved pull-up into the 32 fF ramp
capacitor cramp, and k falls over 2 to 3 ns, 5 to 7 ns after KICK. The park
devices, mpk1 at 0.84 um and mpk3 at 2 um, follow q down as k falls. Once k
is low the keeper mkk holds kb at VDD.

2. Failure
==========

The stress bench steps each pin rail to rail in slot 12, inside the KICK of
the input drivers, and swings each output to a rail and back. It runs at
ff_cold (1.98 V). The limits are 1.98 V held for 5 ns or more and 2.2 V
during shorter edges. Attempts 0 to 3 and the rerun of attempt 3 come from
``signoff sim signoff/toughsampler.toml stress --corner ff_cold`` on the
schematic with the drawn core extracted. The steady figure of the whole
circuit is set by ts_flip from the rerun on, so the table gives the largest
held figure on ts_boot's own devices beside it.

Attempts 4 to 10 add nodes to ts_boot (mid, cks, ks). The committed deck
``benches/stress.sp`` saves only the nodes of the former netlist, so these
runs used the deck that ``benches/generate.py`` writes for the new netlist,
in a configuration under ``build/`` that differs from the project's only in
that deck and, for attempt 10, in the extracted ts_boot. Attempts 4 to 8 keep
the former estimated wire loads in the cell, attempt 9 has none and attempt
10 is the drawn driver extracted.

The attempts are given in the following table.

======= ============================================= ======= ======= ========
Attempt Change                                        Steady  ts_boot Edge (V)
                                                      (V)     held (V)
======= ============================================= ======= ======= ========
0       landed cell, rail-to-rail steps               3.77            3.86
1       PMOS diodes q to IN, x held at VDD while on   2.47            2.82
2       q parked at IN outside KICK as well (mpk3)    2.07            2.82
3       NMOS diode holds q below VDD plus a threshold 1.995           2.82
3       rerun with the present ts_flip and ts_ota     2.132   1.988   2.816
4       cascode mdt at t between G and mdc            2.130   1.988   2.427
5       mdv, long-channel pull-ups on ckb and kb      2.138   1.983   2.626
6       pull-ups starved by a long device at VSS      2.134   1.985   2.283
7       keeper mkk on kb                              2.134   1.981   2.206
8       32 fF ramp capacitor on kb, mk2n 2 um         2.132   1.984   2.169
9       mk2n 1 um, estimated wire loads removed       2.129   1.982   2.319
10      drawn driver, extracted                       2.130   1.997   2.130
======= ============================================= ======= ======= ========

In the rerun of attempt 3 the discharge cascode mdc stood 2.816 V at
turn-off. Gated at VDD, it pulls G down only once its source x is below VDD
less a threshold, so its Vds starts near IN plus a threshold. Attempt 4 put
mdc at 1.97 V and the new mdt at 1.51 V, but it uncovered the kick of q:
at KICK's fall q went 0.45 V below ground (2.427 V on the NMOS diode mcl3
and 2.42 V on mpk1), because k fell in 0.2 ns, faster than the park devices
can supply q. The slower turn-off also left a hold bottom plate 37 mV above
VDD for 20 ns (2.015 V on the core's input switch).

Attempt 5 slowed both edges with long-channel pull-ups, whose gate
capacitance carried KICK and CK onto kb and ckb (kb went 0.6 V below ground).
Attempt 6 moved the long devices to the VDD side with their gates at VSS,
which cured that, but a step of IN then lifted the weakly held kb 0.3 V
above VDD through the channel of the 2 um mpk3. The keeper of attempt 7 and
the ramp capacitor of attempt 8 bring that step below 0.1 V.

Attempt 9 is the schematic of the drawn driver without the estimated loads.
Without any capacitance on the bottom plate CB, the charge of p pulled CB
about 0.3 V below ground at turn-on with a pin at 1.98 V (2.319 V on mb).
The extracted driver (attempt 10) has 6.2 fF from CB to VSS, and there the
largest edge on ts_boot is 2.098 V (mpre, gate to drain) and on the whole
circuit 2.130 V.

3. What remains
===============

Every device of ts_boot met 2.2 V on edges with the driver extracted in
attempt 10. The whole circuit was run again in the sign-off run of commit
6cf16df, with the PMOS precharge switch mpp, Ccomp at 17.5 fF, the stiff VCM
and the switched p-well of ts_flip, and the drivers extracted (``signoff run
signoff/toughsampler.toml``, stress testbench at ff_cold). The held figure is
2.007 V and the edge figure 2.232 V. The devices over the limits are listed
in the following table.

====================================== ========= ====== ============================================
Devices                                Held (V)  Edge   Cause
====================================== ========= ====== ============================================
mpk2, mpk3 of the hold drivers         2.007     2.015  the park node y stands 27 mV above VDD
                                                        while G is low
mcc of the input drivers               1.996     2.003  CC ends the precharge below a pin at 0 V,
                                                        coupled from q through mpre (attempt 10)
ckb and kb devices of every driver     1.983     2.081  the starved ckb and kb sit 1 to 3 mV above
                                                        VDD
input switches xswp, xswn (ts_core)    1.972     2.232  not analysed yet
copy switches xsmpp, xsmpn (ts_flip)   1.972     2.232  not analysed yet
====================================== ========= ====== ============================================

The former held figure of 2.13 V from CMREF is gone with the stiff VCM of
ts_bias (design review, case E4). Both rows stay in ``signoff/pending``.

The switch's Vgs was checked on the switch bench (``signoff sim
signoff/ts_core.toml switch``) before and after, with the drawn core
extracted, as listed in the following table. The spread is in mV and the
smallest Vgs in V.

=============================================== ============ ============ ============
Driver                                          tt           ss_cold      ff_cold
=============================================== ============ ============ ============
landed cell, estimated wire loads               10.82, 1.578 17.29, 1.434 3.36, 1.719
new cell, the same estimated wire loads         8.16, 1.576  13.55, 1.437 3.10, 1.717
new cell, drawn and extracted                   32.71, 1.478 14.34, 1.365 34.03, 1.601
=============================================== ============ ============ ============

The second row used a copy of the new cell with the former wire loads added
back, so it isolates the circuit change. The third row comes from ``signoff
run signoff/ts_boot.toml`` (ss_hot: 31.84 mV, 1.347 V). There the spread
and the Vgs loss come from the layout's capacitance on G and t, which the
layout note gives, and Ccomp is to be re-sized against it.
