.. ----------------------------------------------------------------------------
.. design_review.rst : findings against the plan and where each is covered
.. ----------------------------------------------------------------------------

=====================
1. Design review
=====================

The plan was reviewed before design work by reading and hand calculation,
from the specification and the plan alone. Each finding below gives the
failing case, its severity, the fix taken in the design, and the bench, row
or run that covers it. Severity S marks a case that breaks a specification
row, M one that costs margin or misleads a measurement.

1.1 Findings of the first review
================================

The table lists the findings in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 30 5 34 25

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R1
     - Stability and noise in hold: the top plates touch only capacitors and
       off switches, so an operating point leaves the amplifier off.
     - S
     - The hold configuration (``benches/hold.inc``) ties each top plate to
       its output (with the offset between the two that a preceding transient
       of the same corner shows in hold), and each boosted gate and the
       common-mode reference to that transient's level, all through noiseless
       1 Gohm.
     - ``stability`` and ``noise`` print ``op_error_mv``, held to 10 mV by
       the rows ``hold_op_stability`` and ``hold_op_noise``.
   * - R2
     - Test-mode offset: the open-loop first-stage split couples through the
       input pair's Cgd into the sampled charge.
     - S
     - ts_ota shorts its first-stage outputs as well as its outputs while PHR
       is high.
     - ``offset`` bench, rows ``test_offset`` and ``offset_sigma``.
   * - R3
     - Compensation precharge at ss_cold above 0.75 V input: neither a
       transmission gate nor an NMOS at VDD reaches the input.
     - S
     - The precharge NMOS has its own 30 fF kick capacitor driven by the
       opposite phase, with its gate parked at the input through a cascoded
       pair while the switch is on.
     - ``function`` prints ``ccomp_precharge_mv``; row ``vgs_spread`` at
       every corner.
   * - R4
     - Test mode wired VOUTP to TOPN: positive feedback, the outputs latch.
     - S
     - ts_testsw joins VOUTP to TOPP and VOUTN to TOPN.
     - Rows ``test_offset``, ``test_phase_margin``.
   * - R5
     - An input at either rail moves the hold-phase input common mode and
       starves the input pair.
     - S
     - Each bottom plate is copied onto 100 fF through a switch on the input
       switch's own boosted gate, and in hold the copies are joined with the
       CMFB reference, so the top plates stay at VCM. In track the reference
       keeps its last joined value, because a reference that followed one
       input let the shorted outputs drift with it (68 mV of held error at
       ss_cold, ``doc/notes/cmref_track.rst``).
     - ``function`` rail cases, rows ``rail_sign`` and ``rail_recovery``.
   * - R6
     - HOLD and PH2 fell together, so the output moved as the ADC sampled.
     - S
     - PH2 falls half a slot after HOLD. VOUT is read at the measured fall
       of HOLD.
     - ``function`` and ``sfdr`` read VOUT at the HOLD fall, driven by the
       transistor-level phase generator.
   * - R7
     - CPU time of the whole circuit with the phase generator as
       transistors.
     - M
     - Measured before the long benches were written (README, section on
       run time). Co-simulation of the gate netlist through d_cosim was tried
       and dropped (design note ``doc/notes/cosim_time_step.rst``). The long
       benches (``function``, ``sfdr``, ``offset``, ``stress``) run the same
       gate netlist as event-driven XSPICE gates with kit buffers at the
       boundary, and the short run ``function_logic.sp`` of the ``function``
       bench keeps it as kit transistors for power, the phases' non-overlap
       and one held sample.
     - CI wall and CPU time recorded in the README.

1.2 Minor findings
==================

The minor findings and their fixes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Failing case
     - Fix
   * - M1
     - Weak-inversion input pair gives a higher GBW than planned, and each
       output slews at I_tail/(2 Cc).
     - Cc about 1 pF, tail 8 uA, second stage 2 x 23 uA (ts_ota).
   * - M2
     - Sampled kT/C sits on Cs plus the amplifier input.
     - ``noise`` uses sqrt(2kT/(beta Cs)) with beta = 0.87.
   * - M3
     - The compensation is exact at turn-on only.
     - ``sfdr`` prints the Vgs spread at the sampling instants of the sine
       for information. ``vgs_spread`` is judged on the 16 static levels.
   * - M4
     - PH1 fell a whole slot after PH1E and slot 8 left the amplifier open.
     - PH1 falls half a slot after PH1E and PHR holds the shorts until PH2
       rises (ts_phase).
   * - M5
     - A boosted gate reaches 3.6 V with a pin at 1.98 V.
     - The stress rule covers gate oxide and Vds. ``stress`` at ff_cold with
       each pin at either rail, rows ``stress_steady`` and ``stress_edge``.
   * - M6
     - A VCM output pin would load the 4 uA divider.
     - No VCM pin.
   * - M7
     - Test gates sized at ss_hot are weakest at ss_cold.
     - NMOS half sized at ss_cold. Rows ``test_offset_cold`` and
       ``test_phase_margin_cold``.
   * - M8
     - A synchronous clear leaves PHR on in test mode with CLK stopped.
     - TEST and RST_N clear every phase register asynchronously. The logic
       testbench stops CLK, and ``offset`` prints ``test_phase_max_v``.
   * - M9
     - NMOS switches at VCM sit near threshold at ss_cold.
     - The figure of 15 um for 2 kohm in the plan is optimistic: a 16 um
       device measures about 6.5 kohm at ss_cold with body effect. The input
       current of Cs flows through the top-plate devices in track, so their
       resistance sets the sampling delay and, near threshold, distortion.
       The short between the top plates is 48 um and the reset devices are
       16 um (``doc/notes/top_plate_switch.rst``, row ``sfdr``).
   * - M10
     - Overlaps to input-side nodes draw charge like Cp, and a MIM Ccomp
       drifts against device capacitance.
     - Ccomp was set by a sweep of the whole gate node at tt. Its tracking
       over corners is judged by ``vgs_spread``.
   * - M11
     - No flicker term in the noise budget.
     - ``noise`` integrates from 10 kHz, so flicker noise is included.
   * - M12
     - Body effect leaves the input switch about 0.4 V of overdrive at
       1.21 V and ss_cold.
     - Noted. The switch is 6 um, about 300 ohm there.

1.3 Cases of the second review
==============================

The cases below came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Failing case
     - Fix and coverage
   * - C1
     - Test mode entered with both pins at 0 V: the input pair turns off and
       the outputs can latch at ground, reading a false zero offset.
     - See ts_ota. ``function`` ends with both pins at 0 V and then raises
       TEST; the row ``test_entry`` holds the output common mode 5 us later
       within 50 mV of VDD/2.

1.4 Review of the changed phase timing
======================================

The track phase was shortened from six slots to two (PH1E high in slots 1
and 2) and the hold moved to slot 5 (HOLD from slot 5 to slot 0, 687.5 ns),
because the compensation residual near Nyquist is set by the time from the
end of the precharge (the fall of PH2 at the middle of slot 0) to the
sampling instant. That time fell from 406 ns to 156 ns. The changed plan was
reviewed from the specification and the plan alone, by single-device
operating points of the kit models and a numerical model of the sampling
network built on them. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 5 30 19

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - T1
     - ss_cold: a 15 um top-plate NMOS at VCM with its bulk at VSS has a
       threshold of 0.90 V against VCM = 0.81 V and measures 10.3 kohm. In
       that region the resistance moves exponentially with VCM - VTH, so
       20 mV less overdrive (for example VDDA 40 mV above VDDD) took the
       modelled SFDR from 91.4 dB to 39.9 dB with the 125 ns track.
     - S
     - The top-plate reset devices and the differential short of ts_flip
       sit in an isolated p-well tied to VCM, which removes the body effect.
       The model gave 103.5 dB with nominal and with 40 mV less overdrive.
       The benches run VDDA and VDDD from one level.
     - ``sfdr`` at ss_cold; ``function`` rows ``function`` and ``settling``
       at every corner.
   * - T2
     - The Vgs spread at the sampling instants of the sine can approach the
       40 mV of the static row if Cp grows to 40 fF against a 250 fF boot
       capacitor, and the sfdr row alone cannot show whether the
       compensation works (87.9 dB without Ccomp against 91.4 dB with it at
       ss_cold in the model).
     - M
     - The sine's spread is printed for information only. The compensation
       is judged on the static levels, where a planted precharge fault gives
       a spread of several times the limit.
     - ``switch`` row ``vgs_spread_core`` and its planted fault
       ``compensation_precharge_ground``.

The review found sound: the phase arithmetic (gaps of 31.25 ns and 93.75 ns,
156.25 ns from the end of the precharge to the sampling instant), the
residual factor of 0.47 of the amplitude at 484.375 kHz (1.16 with the old
timing), the input switch at 1.21 V and ss_cold, the common-mode reference
sampled on 100 fF (about 1.2 ns), every bootstrap and precharge window, hold
settling at ss_cold with about 60 % margin, PHR and PH2 sharing their edges,
the ADC sample 31.25 ns clear of the fall of PH2, and test mode, noise,
offset and power, which the timing does not touch.

1.5 Cases of the landing review
===============================

The first landed design was read as netlists and waveforms, with short block
simulations of ts_boot at ff_cold, the sfdr bench with the two Ccomp removed
and with the top-plate short made symmetric, and a fresh clone tried with an
empty HOME. The cases and their repairs are listed below. Figures are given
in the README (section 2) with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 33 22

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - L1
     - The kicked gate q of the precharge switch mpre (ts_boot) keeps the
       level it was parked at, so a hold driver whose output PHR moves to
       CM, or an input pin that steps during KICK, left q - IN at 2.2 V to
       3.75 V at ff_cold.
     - S
     - q is parked at IN outside KICK as well (mpk3 on KB), so every kick
       starts from the present input. Two PMOS diodes, each in its own well,
       bound q - IN to about 1.2 V at ff, and an NMOS diode bounds q to VDD
       plus a threshold. The stress bench steps each pin rail to rail in
       slot 12, inside KICK, and lists every device over the limit.
     - ``stress`` rows ``stress_steady`` and ``stress_edge``; ``switch`` row
       ``vgs_spread_core`` for the precharge.
   * - L2
     - The discharge cascode mdc stood 2.07 V (2.57 V at turn-off) and the
       park cascode mpk1 2.32 V with a pin at 1.98 V at ff_cold.
     - S
     - mdp holds the cascode source x at VDD while the switch is on (steady
       Vds of mdc now about 1.7 V). The bounds of L1 keep mpk1 within
       1.98 V. The turn-off edge of mdc is not repaired: with one cascode
       gated at VDD its Vds starts at IN + VTH when G begins to fall, 2.8 V
       with a pin at 1.98 V (``signoff/pending``).
     - ``stress``.
   * - L3
     - After a rail case CMREF kept the rail's common mode through the next
       track, where the CMFB had no gain at ss_cold: 39 mV on the next sample.
     - S
     - xtrk returns CMREF to VCM while PH1E is high.
     - ``function`` row ``rail_recovery``.
   * - L4
     - The degenerated CMFB pairs gave a common-mode loop of 0.6 to 1.3 MHz,
       so the held common mode was still settling when the ADC sampled, and
       the hold configuration started CMREF at 0.9 V at every corner.
     - S
     - ts_ota averages the outputs with resistors and compares the average
       with CMREF in one plain pair that sets part of the tail
       (``doc/notes/ota_cmfb_speed.rst``), 2 to 3.9 MHz. The hold lasts
       687.5 ns, and the hold configuration starts CMREF at VDD/2.
     - ``stability`` rows ``stability_cm``, ``hold_op_stability``; ``noise``
       row ``hold_op_noise``; ``benches/blocks/ota_cmfb.sp``.
   * - L5
     - The input common-mode range VDDA/2 +/- 0.1 V was never run at full
       scale.
     - S
     - ``function`` holds three levels and a full-scale step at each end of
       the range; ``make sfdr-range`` runs the sfdr bench there at ss_hot and
       ss_cold.
     - Rows ``range_error`` and ``range_settling``; ``doc/sweeps.rst``.
   * - L6
     - The long benches reached their operating point by ngspice's transient
       fallback at ff_cold.
     - M
     - RST_N is low from time zero, and node sets put the bias core in its
       working state and the top plates and CMREF near VDD/2. The long
       benches use event-driven logic, whose registers start cleared.
     - Every ``function``, ``sfdr`` and ``stress`` run.
   * - L7
     - The compensation cost linearity near Nyquist: with Ccomp the switch
       Vgs at the sampling instants of the sine spread 27 mV at tt against
       19.4 mV without.
     - S
     - The track phase was moved next to the end of the precharge (section
       1.4): 156 ns instead of 406 ns from the end of the precharge to the
       sampling instant. This did not mend the case: with Ccomp the sine's
       spread is still 1.4 times the spread without at tt (21.4 mV against
       15.4 mV) and SFDR 116.0 dB against 121.3 dB, so another term acts
       through Ccomp (``doc/notes/compensation.rst``, section 4). Open.
     - ``sfdr`` prints ``vgs_spread_sine_mv``, ``hd2_dbc``, ``hd3_dbc``;
       ``make compensation`` compares the core with and without Ccomp.
   * - L8
     - The top-plate short put unequal junctions on TOPP and TOPN, which set
       HD2 at three corners through the moving output common mode.
     - S
     - Equal junctions on both sides of the short, a core drawn with both
       halves alike (the N half is the P half turned by 180 degrees), and
       a common-mode loop that settles (L4).
     - ``sfdr`` prints ``hd2_dbc``; ``make sfdr-mismatch``.
   * - L9
     - The review table and the README disagreed on which benches run
       event-driven logic, ``make benches`` failed on a fresh clone, and the
       kT/C term used a nominal 1 pF.
     - M
     - R7 corrected, ``make benches`` builds the phase generator first, and
       the noise bench measures one MIM unit at its corner.
     - ``noise``; ``make benches`` on a clean clone.
   * - L10
     - ``make test`` and ``make sfdr-typical`` failed on a fresh clone with
       an empty HOME.
     - M
     - The Makefile builds the Python environment from
       ``requirements.txt`` and puts it first on PATH for every step,
       signoff's post commands too. ``.ci/run`` calls ``make test``.
     - ``.ci/run`` on a clean clone.

1.6 Cases found by the model
============================

The model was compared with the transistors at every corner, and the
transistor sfdr testbench was run again at tt with reltol 1e-5 and at ss_cold
with the top plates saved. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 33 22

   * - No.
     - Failing case
     - Sev.
     - Status
     - Covered by
   * - D1
     - At ss_cold the top plates' common mode does not settle in the 125 ns
       of track. It keeps part of the hold level and of a kick that depends
       on the squares of the present and previous samples, and varies by
       84 mV over the sfdr record. The short's resistance follows it, so the
       differential top-plate voltage carries a third harmonic of -89 dBc
       at the sampling instant, which sets SFDR (86.9 dB at ss_cold, 82.7 dB
       at ss_hot).
     - M
     - Mended by E4 and E5 (section 1.7): the top-plate common mode now
       moves by less than 5 mV over the record at ss_cold, and SFDR is
       104.2 dB there and 106.9 dB at ss_hot.
     - ``sfdr`` at every corner.
   * - D2
     - The tracking term of the model, from small-signal time constants, is
       about 10 dB below the transistors' bottom-plate third harmonic at tt
       (-116.6 dBc at reltol 1e-5, the same within 0.7 dB at reltol 1e-4).
     - S
     - Open. On the present cells the model is 17.8 dB below the
       transistors at tt, set by a second harmonic of its own
       (``doc/notes/model.rst``, section 4), and the goal stands in
       ``signoff/pending``.
     - ``model`` at tt against ``sfdr_typical``.

1.7 Cases of the review of the complete design
==============================================

The complete design was read as a designer reads it at a review: the cells,
the notes, the model, its fit and tests, and the datasheet, with two short
block decks at ff_cold, one model run at tt and mutation runs of the
model-fit tests. The cases and their repairs are listed below. Figures come
from the runs named in ``doc/notes/compensation.rst``, ``boot_stress.rst``,
``top_plate_switch.rst``, ``bias_vcm_divider.rst`` and ``model.rst``, and
from the sign-off run given in the README (section 2).

.. list-table::
   :header-rows: 1
   :widths: 6 30 5 37 22

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - E1
     - Ccomp was sized on a gate node with estimated loads and
       over-compensated the schematic driver by about 1.5 times.
     - M
     - Ccomp was sized again on the drawn driver, whose gate node and
       boot-capacitor top plate carry 12.7 fF of input-following
       capacitance against 3 fF estimated. The static balance lies near
       21.6 fF and the sine's smallest spread near 17.5 fF, which was
       taken (2.8 um MIM, redrawn in the core).
     - Row ``vgs_spread_boot`` (drawn drivers on the drawn core) at four
       corners; the ``order`` bench of ``make compensation`` prints the
       signed static slope ``slope_input_mv_per_v`` beside the spread.
   * - E2
     - The sine's Vgs spread was larger with Ccomp than without, and the
       excess appeared only while the input fell.
     - M
     - A scrambled-order bench separated the terms: the bottom-plate memory
       is 5 mV/V, but Ccomp was left up to 0.56 V short of a pin that rose
       during KICK, because the kicked gate q of mpre stays put. A PMOS
       mpp gated by G now carries the top of the range while the switch
       is off, so the shortfall is at most 24 mV over the corners. With
       Ccomp the sine's spread is 12.2 mV at tt against 44.9 mV without.
       SFDR with and without Ccomp on the present cells was not finished.
     - ``make compensation`` (benches ``order``, ``sine``, ``sfdr`` with
       and without Ccomp).
   * - E3
     - The discharge cascode of ts_boot stood 2.82 V at turn-off with a pin
       at 1.98 V.
     - S
     - G now falls through mdt (gated by t) and mdc (gated at VDD), with
       mdv finishing the discharge, and the kick and clock edges of the
       driver are slowed. mdc no longer exceeds 2.2 V. The row is still
       missed at 2.232 V on other boosted-gate devices and stays pending.
     - Row ``stress_edge``.
   * - E4
     - The VCM divider (140 kohm, 2 pF) carried both top plates in track,
       and the CMREF returns, NMOS devices with the bulk at VSS, turned off
       as a rail case lifted VCM, so CMREF rode up to 2.13 V.
     - S
     - VCM comes from 2 x 100 um of res_high_po with 10 pF, and the CMREF
       returns sit in their own p-well at VCM. The joining PMOS halves are
       gated by PH1. The held stress fell from 2.13 V to 2.007 V, which
       now comes from ts_boot's own nodes, so the row stays pending.
     - Rows ``stress_steady``, ``function`` and ``power``.
   * - E5
     - The top-plate common mode moved by 84 mV over the sfdr record at
       ss_cold, and at ss_hot with the input common mode 0.1 V high SFDR
       was 66.9 dB.
     - S
     - The first cause was E4. The second was found by splitting the record
       at the sampling instant: the sampled charge was clean, and one top
       plate dipping below VCM at the start of hold forward-biased the
       reset devices' junctions in their p-well at 85 C. That well is now
       at VCM in track only and at VSS in hold and in test mode.
     - ``sfdr`` at every corner and ``make sfdr-range`` at three corners
       (``doc/sweeps.rst``).
   * - E6
     - The four-finger short could not be drawn with equal junctions.
     - M
     - Two devices of two fingers each, with drain and source swapped.
     - ``sfdr`` prints ``hd2_dbc``.
   * - E7
     - The model was more than 30 dB optimistic at the slow corners and
       had no top-plate common mode.
     - M
     - Each half has a top-plate state stepped through PH1E with the reset
       and short conductances, VCM comes from the divider, the start of
       track keeps its charge, and the amplifier's needed input depends on
       the input common mode. The model's SFDR on the transistor record is
       printed at every corner beside the transistors'.
     - Rows ``model_sfdr_CORNER`` and goals ``model_agreement_CORNER_db``.
   * - E8
     - The model-fit tests passed with the crossing check removed, a half's
       sign flipped, the noise doubled and the swing halved.
     - M
     - Each fit has a known answer with unequal halves, a truncated record
       that must fail, the full grid and residual bounds. Each of 26
       mutations, the four above among them, fails a test.
     - ``tests/test_model_fit.py``.
   * - E9
     - The datasheet's table put crossed-corner figures under the wrong row,
       marked run figures as not run, rounded a lower bound up and named no
       run for the mismatch and crossed sweeps.
     - M
     - The generator lists for each parameter only the runs that measure
       it, rounds minima down and maxima up, and needs the name of the run
       behind every source.
     - ``tests/test_datasheet_table.py``.
   * - E10
     - Comments claimed what runs did not show, and the switch bench kept
       its own copies of the reset devices with the wrong bulk.
     - M
     - Each comment was checked against a run or corrected, the hold
       drivers' Ccomp was removed, and the switch benches take the
       top-plate devices from ts_flip.
     - Review of the cells.
   * - E11
     - Reported later: on a cold power-up the top plates start near 0 V
       and the amplifier outputs at VDD; the first hold has not settled.
     - M
     - Documented in datasheet sections 2 and 5.
     - No testbench starts cold.
