.. ----------------------------------------------------------------------------
.. compensation.rst : input-switch Vgs with and without charge-sharing compensation
.. ----------------------------------------------------------------------------

=============================================
Charge-sharing compensation of the input switch
=============================================

1. Result
=========

The function testbench (``benches/function.sp``) was run at tt (1.8 V, 27 C)
on the schematic, once as designed and once with the two compensation
capacitors of ts_core deleted. Vgs of each input switch was read at the
sampling instant (fall of PH1E) of the 16 static levels, pins from 0.50 V to
1.30 V. The following table gives the spread of Vgs over the 16 levels.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Vgs, VINP side
     - Spread, VINP side
     - Spread, VINN side
   * - Ccomp connected (13.5 fF)
     - 1.562 to 1.567 V
     - 4.8 mV
     - 5.9 mV
   * - Ccomp removed
     - 1.615 to 1.580 V
     - 36.2 mV
     - 33.7 mV

Without Ccomp, Vgs falls as the input rises, as the charge-sharing algebra
predicts (Cp about 1/20 of the gate-node total). With Ccomp the remaining
spread is below 6 mV. The run with Ccomp connected was ``signoff sim
signoff/toughsampler.toml function --corner tt`` on the revision before the
top-plate switches were widened; the run without Ccomp used a copy of the same
cells outside the repository, with the same deck. The sign-off run of the
present revision gives 6.7 mV at tt with Ccomp. Both runs gave held errors of 0.25 mV,
because the 1 kohm source and the 6 um switch already keep the track-phase
error small at DC.

2. Sizing
=========

Ccomp was first 20 fF, from an estimate of the gate-node parasitics. A sweep
of its size in a testbench of ts_boot and ts_core alone at tt showed the
spread changing sign near 13.5 fF (20 fF over-compensated, +17 mV over
0.41 to 1.21 V). Ccomp is a MIM capacitor, so its tracking of the device
parasitics over corners is judged by the row vgs_spread at every corner.

3. Precharge level
==================

The precharge of Ccomp reaches the input to within 0.1 mV while KICK is high.
When KICK falls, the edge couples through the overlap of the precharge
switch and leaves the top of Ccomp 24 mV below the input at turn-on
(``ccomp_precharge_mv``, tt). The offset is the same at every input level, so
it moves Vgs by about 1 mV and not its spread.
