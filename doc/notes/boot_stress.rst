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
capacitor cq lifts it by about 0.85 VDD while KICK is high. The gate of the
main switch is discharged through the cascode mdc, gated at VDD, and mdn.

2. Failure
==========

The stress bench steps each pin rail to rail in slot 12, inside the KICK of
the input drivers, and swings each output to a rail and back. It runs at
ff_cold (1.98 V). The limits are 1.98 V held for 5 ns or more and 2.2 V
during shorter edges. The attempts are given in the following table, each
from ``signoff sim signoff/toughsampler.toml stress --corner ff_cold`` on the
schematic with the drawn core extracted.

======= ===================================================== ========== =======
Attempt Change                                                Steady (V) Edge (V)
======= ===================================================== ========== =======
0       landed cell, rail-to-rail steps                       3.77       3.86
1       PMOS diodes q to IN, x held at VDD while on           2.47       2.82
2       q parked at IN outside KICK as well (mpk3 on KB)      2.07       2.82
3       NMOS diode holds q below VDD plus a threshold         1.995      2.82
======= ===================================================== ========== =======

Attempt 0 put 3.77 V on the gate of mpre: a pin that falls during KICK leaves
q at the old input plus the kick. In attempt 1 the kick then overshot below
ground as KICK fell, because the diodes had taken charge off q, and mpk1 saw
2.47 V. Attempt 2 catches q at that edge. A first form of attempt 3 used a
PMOS diode with its well at q, which VDD forward-biased while q was parked,
and the held output lost 10 % of its gain at tt; it was replaced by the NMOS
diode.

3. What remains
===============

Steady, 1.995 V: a few devices see VDD plus 4 to 15 mV with a pin at 0 V,
because the node opposite their gate dips below ground by that much. The
worst is the PMOS of the CMREF joining gate in ts_flip, whose drain (the
100 fF copy of a grounded bottom plate) is pulled 15 mV below ground by the
turn-off charge of its sampling switch. The Ccomp joining switch mcc and the
kick inverter see 1.988 and 1.984 V.

Edge, 2.82 V: at turn-off the discharge cascode mdc, gated at VDD, can pull
G down only once its source x is below VDD less a threshold, so its Vds
starts near IN + VTH, 2.8 V with a pin at 1.98 V. Holding x at VDD while
the switch is on (attempt 1) did not change that. A cure needs G lowered
before x falls, for example by letting the boot capacitor's bottom plate
fall first, which changes the turn-off sequence of the driver.

With the present amplifier the steady figure is 2.13 V, and it comes from
ts_flip, not ts_boot. A pin stepped to 1.98 V makes the bottom plates jump at
the start of track, the top plates follow, and the reset devices pull the
VCM divider from 0.99 V to 1.38 V. CMREF, returned towards that VCM by xtrk,
is pushed above VDD and held at 2.13 V by the drain junction of the joining
PMOS for about 0.5 us. A VCM that the top plates cannot move, or a CMREF
reset that does not go through VCM, would remove it.

The held output, the Vgs spread and SFDR were rerun after attempt 3 at every
corner (README, section 2). The Ccomp precharge at the highest level is
53 mV short of the input at ss_hot, because the NMOS diode bounds q at
1.62 V plus a threshold there; the static Vgs spread stays below 20 mV.
