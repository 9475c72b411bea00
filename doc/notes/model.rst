.. ----------------------------------------------------------------------------
.. model.rst : real-number model, its parameter testbench and its agreement
.. ----------------------------------------------------------------------------

=====================
Real-number model
=====================

1. Model
========

``model/ts_sampler.sv`` is a real-number SystemVerilog model of the sampler,
run in Verilator 5.046. It steps its continuous quantities every 0.625 ns
(100 steps a slot) and takes its phases from ``rtl/ts_phase.sv``, the same RTL
that is synthesised for the transistor netlists. Levels are offsets from
VDD/2, and each half has its own parameters, so the asymmetry of the drawn
core is carried into the differential output. The model holds one block for
each mechanism, as given in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Mechanism
     - Equation
   * - ``ts_sampler_half``, gate
     - Boosted gate charge balance (Cboot, Ccomp, fixed parasitic) with the
       bottom plate's level before turn-on
     - Vgs = kb Vb(v_on) + kc v_pre - kp v_in + km (v_bot,before - v_on)
   * - ``ts_sampler_half``, precharge
     - Ccomp follows the pin during KICK up to the kicked gate less a
       threshold; the gate decays by the clamp diodes' subthreshold law
     - q - v_in = U - S ln(e^((U - (q0 - v_in))/S) + t/T)
   * - ``ts_sampler_half``, tracking
     - 1 kohm source, switch conductance over level and Vgs, input
       capacitance over level
     - tau = (1 kohm + 1/G(v, Vgs)) C(v), exact step for a pin linear in
       the step
   * - ``ts_sampler_half``, sampling
     - Top plate opens at the fall of PH1E; the reset switches' charge moves
       with the level and with Vgs; kT/C
     - v_s = v_bot - (J(v) + dJ/dVgs (Vgs - Vgs,static)) C_top/C_s + n_kTC
   * - ``ts_sampler_hold``
     - Flip-around hold: the input the amplifier needs for each output, its
       unity-gain frequency, slew, swing, the output common mode and its
       conversion to differential, amplifier noise
     - dv_od/dt = clip(2 pi f_u (beta (v_s - v_od) - g(v_od)), slew)

The transistor sfdr testbench has no noise, because ngspice's devices are
silent in transient. The model's record that is compared with it (64 samples,
bin 31, -1 dBFS) is therefore run without noise, and its long records (4096
samples at bins 1983 and 401, 484.1 kHz and 97.9 kHz, seeds 11 and 21) with
noise.

2. Parameter testbench
======================

The ``model`` testbench (``benches/run_model.py``) simulates three block
decks on the corner's netlists, so the extracted core is used, fits the
parameters with numpy and scipy, writes them as a package beside the run,
builds the model with Verilator and runs the three records. It keeps nothing
from one run to the next. The decks are given in the following table.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Parameters
   * - ``model_track.sp``
     - ts_boot, ts_core, ts_flip in track, gates held a fixed Vgs above the
       pins; AC at 1 MHz over 19 levels and 4 values of Vgs
     - G(v, Vgs) (cubic in level, quadratic in Vgs), C(v) (quartic), top-plate
       capacitance, Cs from one MIM unit at the corner
   * - ``model_switch.sp``
     - ts_boot, ts_core, ts_flip with the phases through kit buffers, 18
       conversions: 9 static levels, steps in track, steps between precharge
       and turn-on, 0.7 V ramps during KICK, steps that leave the bottom
       plate away from the pin
     - kp, kc, km and Vb(v), the kicked gate's rise, decay and threshold,
       the precharge switch's charge, the top-plate charge J(v) and dJ/dVgs
   * - ``model_ota.sp``
     - ts_ota and ts_bias opened at the hold common mode, loaded with the
       next stage and one Cs unit
     - g(v_od) (quintic), output common mode, CM to DM conversion, open-loop
       gain and input capacitance for beta and f_u, slew rate, input noise
       closed in the loop

The testbench takes about 1.7 minutes of wall time and 2.4 CPU-minutes a
corner. The fit fails, and the testbench with it, when a share falls outside
its range, the kicked gate's decay departs more than 40 mV from its law, the
loop gain does not cross unity, or a deck leaves an output missing.

3. Agreement at typical
=======================

The goal of the specification is the model's SFDR on the transistor record
within 3 dB of the transistors at tt. The comparison below used the
extracted core (the sign-off configuration) and, for the compensation, the
schematic core of ``make compensation``. Transistor figures are from the
sfdr testbench, model figures from the ``model`` testbench of the same cells.

.. list-table::
   :header-rows: 1

   * - Core, tt
     - SFDR, transistors
     - SFDR, model
     - HD2, transistors / model
     - HD3, transistors / model
     - Vgs spread of the sine, transistors / model
   * - extracted
     - 113.0 dB
     - 115.2 dB
     - -133.8 / -124.1 dBc
     - -113.0 / -115.2 dBc
     - 23.5 / 22.5 mV
   * - schematic, with Ccomp
     - 116.0 dB
     - 112.7 dB
     - -135.8 / -129.7 dBc
     - -116.0 / -112.7 dBc
     - 21.4 / 21.0 mV
   * - schematic, without Ccomp
     - 121.3 dB
     - 111.6 dB
     - -138.1 / -130.2 dBc
     - -121.3 / -111.6 dBc
     - 15.4 / 17.3 mV

On the extracted core the model is 2.2 dB above the transistors, inside the
3 dB of the goal. The Vgs spread at the sampling instants of the sine agrees
within 2 mV in every case, so the charge balance, the precharge ceiling and
the bottom-plate memory carry what the compensation does with a moving input.
With the transistor trajectory put into the model's gate equation, the
sampled Vgs of the extracted core is reproduced to 0.17 mV rms.

The third harmonic is the sum of terms of similar size and different phase:
the top-plate charge at the sampling instant, the amplifier's compression in
hold (about -121 dBc at tt), and the tracking error (about -125 to -130 dBc
in the model). The transistors' bottom plates alone show -116.6 dBc at the
sampling instant (sfdr testbench at reltol 1e-5, whose held SFDR of 113.5 dB
agrees with the 113.0 dB of reltol 1e-4), so the model's tracking term is
about 10 dB too small, and its top-plate term makes up most of the
agreement on the extracted core. Without Ccomp the model is 9.7 dB below the
transistors. The model therefore reproduces the level of the harmonics at
tt within a few dB, but not which way a change of the core moves them.

4. Other corners
================

The model's figures at the four corners (sign-off run ``make signoff`` of
commit 2aa9faa, extracted core) are given in the following table beside the
transistors' 64-sample SFDR of the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR, transistors
     - SFDR, model
     - sfdr_long, model
   * - tt
     - 113.0 dB
     - 115.2 dB
     - 91.6 dB
   * - ss_cold
     - 86.9 dB
     - 118.0 dB
     - 93.3 dB
   * - ss_hot
     - 82.7 dB
     - 116.1 dB
     - 91.4 dB
   * - ff_cold
     - 118.5 dB
     - 118.5 dB
     - 92.0 dB

The long records are set by noise (about 200 uV rms per held sample). At
ff_cold the model agrees with the transistors. At the slow corners it is
optimistic by more than 30 dB, and its long records there do not stand in
for the transistors. The sfdr testbench was run again at ss_cold with the top
plates saved. The bottom plates alone are clean at the sampling instant
(-118 dBc), but the differential top-plate voltage carries a third harmonic
of -89 dBc, which sets SFDR. The top plates' common mode does not settle in
the 125 ns of track at ss_cold. It keeps part of its hold level and of a kick
at the start of track that follows the squares of the present and previous
samples, and it varies by 84 mV over the record. The short's resistance
follows the common mode, so the differential current through it leaves a
distorted voltage on the top plates. The model's tracking deck holds the top
plates at VCM, and the model has no top-plate common mode, so it cannot show
this. The case is D1 of the design review.

5. Failures met
===============

The time grid first ran on a 1 ps precision. A half step of 0.3125 ns is not
a whole number of picoseconds, so the step clock drifted against CLK and the
sampling instant wandered within a step. That put spurs at -73 dBc into the
record. The model and its testbench now use a 1 fs precision.

``$dist_normal`` in Verilator 5.046 returned the same draw at every call
inside the clocked block, so every sample got the same noise, and a package
function that updates an xorshift state through an inout argument did the
same. The model draws its noise by Box-Muller from an xorshift stream held in
an object of its own for each block.

A hard clamp of the kicked precharge gate (a fixed height above the pin with
one time constant) left Ccomp 50 to 70 mV too high after a rising pin, and
the model's Vgs spread of the sine was 18.4 mV against 23.5 mV. The clamp
diodes conduct in subthreshold, so q - IN decays logarithmically. With that
law, fitted from a static conversion to 20 mV, the spread is 22.5 mV and
SFDR moved from 117.9 to 114.9 dB.
