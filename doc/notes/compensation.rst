.. ----------------------------------------------------------------------------
.. compensation.rst : input-switch Vgs with and without charge-sharing compensation
.. ----------------------------------------------------------------------------

=============================================
Charge-sharing compensation of the input switch
=============================================

1. Design
=========

Before turn-on the gate node of the input switch is at ground while the input
sits at VIN. Every gate-node capacitance other than the boot capacitor and
the channel therefore draws a charge that follows VIN at turn-on, and Vgs
falls as the input rises. Ccomp is precharged to VIN while the switch is off
and joins the gate node at turn-on with its bottom plate on the boot
capacitor's, so it returns that charge. Two switches precharge it: the NMOS
mpre, whose gate q is kicked above IN at the start of KICK, and the PMOS mpp,
gated by G, which conducts at the top of the range whenever the switch is
off. Ccomp is 17.5 fF (2.8 um square MIM) on each side.

2. Separating the terms
=======================

Near Nyquist the input, the previous held output (the bottom plate before
turn-on) and the precharge level are all sines of one frequency, so a fit to
the sfdr record cannot tell their effects apart. ``benches/switch_order.sp``
applies the 16 static levels of the switch bench twice, in a fixed scrambled
order, so that the input and the old bottom plate vary independently.
``measure/separation.py`` fits Vgs at the sampling instant to the input, the
old bottom plate and the precharge shortfall (input at the end of KICK minus
Ccomp's level), and reports the slopes in mV per volt. The bench is part of
``make compensation`` (testbench ``order``).

The runs below were made at tt on the schematic driver and the schematic
core, before and after the change of section 3 (``signoff sim
sweeps/compensation.toml order``, the core without Ccomp made by the
Makefile).

.. list-table::
   :header-rows: 1

   * - Circuit
     - Input slope
     - Old bottom plate
     - Precharge slope
     - Largest shortfall
   * - no Ccomp
     - -26.6 mV/V
     - -5.4 mV/V
     - (none)
     - (none)
   * - Ccomp 13.9 fF, mpre alone
     - -25.6 mV/V (+21.3 net)
     - -5.2 mV/V
     - +46.9 mV/V
     - 561 mV
   * - Ccomp 13.9 fF, mpre and mpp
     - +20.5 mV/V net
     - -5.0 mV/V
     - too small to fit
     - 7.9 mV

The bottom-plate memory is small (5 mV per volt of the previous held
output). The one-sided term of the sine came from the precharge. q is kicked
once, from the input at the start of KICK, and stays put while the pin moves
for the 719 ns of KICK. A falling pin keeps mpre on, but a pin that rises by
more than about 0.4 V leaves mpre below threshold, and Ccomp stayed up to
0.56 V short of the input. On the sfdr record at tt the shortfall reached
0.22 V on rising stretches of the sine, which is why Vgs stayed flat while
the input rose and climbed while it fell. The static sweep, whose levels
rise by 53 mV at a time, never showed it.

3. Fix
======

mpp (PMOS, 0.42/0.15 um, in the well at t) joins Ccomp to IN while G is low.
It conducts where mpre starves, at the top of the range, and is off during
track because its gate is the boosted G. With it the largest shortfall over
the scrambled levels is 7.9 mV at tt and 20.5 mV at ss_cold on the schematic,
and 4 to 24 mV over the four corners on the drawn driver with Ccomp at
17.5 fF.

4. Sizing on the drawn driver
=============================

The drawn driver puts much more input-following capacitance on the gate node
than its schematic estimate: 12.7 fF in the driver alone (the gate wiring,
and the wiring and n-well of t, which swings with the input), against 3 fF.
On the extracted driver without Ccomp the static Vgs falls by 69 mV per volt
of input at tt, and the 16-level spread is 62 mV, past the 40 mV limit.
Ccomp was therefore sized again on the extracted driver and core
(``benches/switch.sp``, ``switch_order.sp`` and ``switch_sine.sp``, the sine
of the sfdr bench on the drivers and core alone). The results at tt are given
below.

.. list-table::
   :header-rows: 1

   * - Ccomp
     - 16 levels
     - Scrambled levels
     - Sine, at turn-on
     - Sine, sampling instant
   * - none
     - 62.2 mV
     - 53.5 mV
     - 50.3 mV
     - 44.6 mV
   * - 13.9 fF (2.45 um)
     - 25.7 mV
     - 19.2 mV
     - 16.5 mV
     - 17.2 mV
   * - 17.5 fF (2.8 um)
     - 15.7 mV
     - 9.6 mV
     - 7.6 mV
     - 13.1 mV
   * - 21.6 fF (3.1 um)
     - 6.5 mV
     - 4.6 mV
     - 3.2 mV
     - 15.6 mV
   * - 26.3 fF (3.4 um)
     - 5.8 mV
     - 13.7 mV
     - 10.9 mV
     - 21.3 mV

The static balance lies near 21.6 fF, but the sine's spread at the sampling
instant is smallest near 17.5 fF. The input moves during the 156 ns from the
end of the precharge to the sampling instant, and that motion reaches Vgs
through the input-following capacitance with or without Ccomp, so a slightly
smaller Ccomp trades static balance for the moving input. The MIM also
grows at ss against the device capacitance it replicates (cap high), so
17.5 fF over-compensates at ss and under-compensates at ff. At 17.5 fF the
16-level spread is 25.9 mV at worst (ff_cold) and the sine's spread at the
sampling instants 12.5 to 19.3 mV over the four corners.

5. With and without Ccomp
=========================

``make compensation`` runs the switch benches and the sfdr bench on the drawn
driver with the schematic core, once as designed and once without the two
Ccomp. The results are recorded in ``doc/sweeps.rst``.
