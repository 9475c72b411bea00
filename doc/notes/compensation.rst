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

4. Near Nyquist
===============

The compensation balances the gate charge at turn-on. An input that moves
between the end of the precharge and the sampling instant still moves Vgs,
so the track phase was moved next to the end of the precharge: the sampling
instant now comes 156 ns after PH2 falls instead of 406 ns. ``make
compensation`` runs the ``switch`` and ``sfdr`` testbenches on the schematic
core, once as designed and once with the two Ccomp deleted (a copy made by
the Makefile), with the present ts_boot, ts_flip and ts_ota. The results are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, Ccomp
     - tt, no Ccomp
     - ss_cold, Ccomp
     - ss_cold, no Ccomp
   * - Vgs spread, 16 static levels
     - 13.5 mV
     - 26.4 mV
     - 19.6 mV
     - 23.1 mV
   * - Vgs spread at the sampling instants of the sine
     - 21.4 mV
     - 15.4 mV
     - 24.7 mV
     - 12.5 mV
   * - SFDR
     - 116.0 dB
     - 121.3 dB
     - 89.8 dB
     - 89.9 dB
   * - HD2
     - -135.8 dBc
     - -138.1 dBc
     - -95.5 dBc
     - -95.5 dBc
   * - HD3
     - -116.0 dBc
     - -121.3 dBc
     - -90.3 dBc
     - -90.2 dBc

The compensation halves the static spread at tt. Near Nyquist it still does
not help: with Ccomp the sine's spread is 1.4 times the spread without at
tt, the same ratio as with the 406 ns of the first timing (27 mV against
19.4 mV on the landed design), and 2 times at ss_cold. SFDR at ss_cold is
set by other terms (HD2 and HD3 within 0.1 dB with and without Ccomp), and
at tt both figures are more than 50 dB above the specification's 64 dB. The
shorter time to the sampling instant therefore did not remove the mechanism,
so the residual of the charge balance with a moving input is not the only
term. Two candidates are open. The gate node keeps a memory of the
bottom-plate level before turn-on, about 11 mV per volt of step
(``core_layout.rst``), and near Nyquist the bottom plate comes from the
previous held output, far from the new input. The NMOS diode that bounds the
kicked precharge gate also leaves Ccomp up to 53 mV short of the input at
the top of the range at ss_hot (``boot_stress.rst``). Both reach the
sampling instant through the Ccomp path alone.
