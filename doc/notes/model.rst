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
     - The bottom plate at the fall of PH1E, moved to the fitted sampling
       instant on a moving pin, less the reset switches' charge, which
       moves with the level and with Vgs; kT/C
     - v_s = v_bot + (dv/dt) (A(v) - T_step/2) - (J(v) + dJ/dVgs (Vgs -
       Vgs,static)) C_t/C_s + n_kTC
   * - ``ts_sampler_top``
     - Top plates and the VCM node as three states (section 2)
     - C_t dv_t/dt = C_s dv_bot/dt - G_r (v_t - v_cm) - G_s (v_t - v_t')
   * - ``ts_sampler_hold``
     - Flip-around hold: the input the amplifier needs for each output and
       input common mode, its unity-gain frequency, slew, swing, the output
       common mode and its conversion to differential, amplifier noise
     - dv_od/dt = clip(2 pi f_u (beta (v_s - v_od) - g(v_od, v_icm)), slew)

The transistor sfdr testbench has no noise, because ngspice's devices are
silent in transient. The model's record that is compared with it (64 samples,
bin 31, -1 dBFS, the first three held samples dropped as in that testbench)
is therefore run without noise, and its long records (4096 samples at bins
1983 and 401, 484.1 kHz and 97.9 kHz, seeds 11 and 21) with noise.

2. Top-plate state
==================

Each half has a top-plate level, and the VCM node has one of its own. While
PH1E is high the three nodes are joined by the reset switches (G_r, one a
half) and the short (G_s), and the VCM node returns to the divider's open
level through the divider's conductance. Both conductances are taken at the
middle of their terminals and follow the top plates' common mode. The
three-node system is stepped by backward Euler in eight substeps a step,
because the reset network's time constants (0.03 to 0.9 ns) are no longer
than a step.

While PH1E is low each top plate keeps its charge, C_t v_t - C_s v_bot, and
follows its bottom plate through Cs. C_t is the top plate's whole capacitance,
the amplifier's input included. In hold the bottom plates are the outputs,
so the top plates' common mode in hold follows the output common mode, and
the amplifier's needed input is read at that common mode. At the start of
track the bottom plates step from the held outputs to the pins, the top
plates follow by charge conservation, and the reset switches return that
kick to the VCM node, whose 2 pF and divider keep part of it into the next
conversion.

The charges that the reset switches themselves move are kept as three
terms. As PH1E falls each top plate steps by J(v), and the VCM node by a
fixed step of its own. As PH1E rises a fixed charge is added to the joined
nodes. The sampled value of each half is the bottom plate less the top
plate's level at the fall of PH1E and J(v), both scaled by C_t/C_s, and the
two halves' unequal C_t turn the top plates' common mode in hold into a
differential output.

On a moving pin the reset switches turn off during the fall of PH1E, ahead
of the logic edge. The model samples half a step after that edge, so the
sample is moved by dv/dt (A(v) - T_step/2). A(v) is fitted from ramps
through the edge, less the share that the top plates' quasi-static level
(C_t times the reset network's resistance) already gives.

3. Parameter testbench
======================

The ``model`` testbench (``benches/run_model.py``) simulates three block
decks on the corner's netlists, so the extracted core is used, one deck at a
time. It fits the parameters with numpy and scipy, writes them as a package
beside the run, builds the model with Verilator (warnings are fatal) and runs
the three records. It keeps nothing from one run to the next. In every deck
the VCM node comes from ts_bias. The decks are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Parameters
   * - ``model_track.sp``
     - ts_boot, ts_core, ts_flip, ts_bias in track, gates held a fixed Vgs
       above the pins; AC at 1 MHz over 19 levels and 4 values of Vgs; the
       top plates driven one at a time at 13 levels with the VCM node held
       by 1 F; the VCM node alone with PH1E low
     - G(v, Vgs) (cubic in level, quadratic in Vgs), C(v) (quartic), Cs from
       one MIM unit, G_r and G_s (logarithm quintic in the top plates' level),
       C_t of each half, the divider's level, conductance and capacitance
   * - ``model_switch.sp``
     - ts_boot, ts_core, ts_flip, ts_bias and ts_ota on the top plates, the
       phases through kit buffers, 24 conversions: 9 static levels, steps in
       track, steps between precharge and turn-on, 0.7 V ramps during KICK,
       steps that leave the bottom plate away from the pin, and ramps of
       1.1 V/us up and down through the fall of PH1E at three levels
     - kp, kc, km and Vb(v), the kicked gate's rise, decay and threshold,
       the precharge switch's charge, J(v) and dJ/dVgs, A(v), the VCM node's
       charges
   * - ``model_ota.sp``
     - ts_ota and ts_bias opened at the hold common mode, loaded with the
       next stage and one Cs unit; the transfer at five input common modes
       0.1 V either side of it
     - g(v_od, v_icm) (quintic in output, quadratic in common mode), output
       common mode, CM to DM conversion, open-loop gain and input capacitance
       at the loop's crossing for beta and f_u, slew rate, input noise closed
       in the loop

The read instants of the switch deck are taken from its own timing
parameters. A conversion of the tracking or top-plate sweep that is missing
against the count the deck echoes fails the fit, as do a grid that is not
full, a tracking fit that departs from its bench by more than 1 % of the
middle time constant, a top-plate conductance fit that departs by more than
3 %, and a needed-input fit that departs by more than 2 % of its range.
Levels of the top-plate sweep that the VCM node does not follow within
10 mV, where the reset switches are off, are left out of the fit. The
fit also fails when a share falls outside its range, the kicked gate's decay
departs more than 40 mV from its law, the loop gain does not cross unity, or
a deck leaves an output missing. The testbench took about 9 minutes of
wall time a corner with two corners run side by side (runs of section 4),
most of it in the switch deck.

The testbench prints, besides ``sfdr_db``, ``hd2_dbc`` and ``hd3_dbc`` of the
64-sample record, the SFDR, HD2, HD3 and mean noise floor per bin of each
long record (``*_long_nyquist_*``, ``*_long_low_*``) and the worst of the two
(``sfdr_long_db``, ``hd2_long_dbc``, ``hd3_long_dbc``, ``floor_long_dbc``).

4. Agreement per corner
=======================

The model's figures below come from the ``model`` testbench on the cells of
commit 2671f63 with this model and its fit (runs ``signoff sim
signoff/toughsampler.toml model --corner tt,ss_cold -j 2`` and the same
with ``--corner ss_hot,ff_cold``, extracted core, the other cells as
schematics).
The transistor figures are the sfdr testbench's 64-sample record from the
last sign-off run of the same cells (extracted core). The goal of the
specification is the model within 3 dB of the transistors at tt. The model's
64-sample figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR, transistors
     - SFDR, model
     - Model minus transistors
     - HD2, model
     - HD3, model
   * - tt
     - 113.0 dB
     - 111.0 dB
     - -2.0 dB
     - -112.3 dBc
     - -111.0 dBc
   * - ss_cold
     - 86.9 dB
     - 119.1 dB
     - +32.2 dB
     - -127.9 dBc
     - -119.1 dBc
   * - ss_hot
     - 82.7 dB
     - 91.7 dB
     - +9.0 dB
     - -91.7 dBc
     - -95.3 dBc
   * - ff_cold
     - 118.5 dB
     - 110.8 dB
     - -7.7 dB
     - -110.8 dBc
     - -118.6 dBc

At tt the model is 2.0 dB below the transistors, inside the goal. At ff_cold
it is 7.7 dB below them, and its HD2 sets its SFDR there and nearly so at
tt. The model's HD2 comes from the differences between the halves' fitted
reset charge J(v) and sampling instant A(v). At tt each of the two alone
gives about -113 dBc, and with A(v) removed and the N half's J(v) and
dJ/dVgs replaced by the P half's, HD2 is -147 dBc. The transistors' HD2 is
-133.8 dBc at tt, so the halves differ more in the fits than in the
circuit.

At ss_hot the fitted sampling instant moves by 279 ps over the three ramp
levels (26 ps at ss_cold, 43 ps at tt), and the model's HD3 rose from
-115 dBc without that term to -95.3 dBc. The model is still 9.0 dB optimistic
there.

At ss_cold the model is 32.2 dB optimistic, and the cause is not found. The
top-plate state does not reproduce it. In the model the top plates' common
mode at the sampling instants varies by 0.9 mV over the record at every
corner and settles 37 mV above VDD/2 at ss_cold, because the reset switches'
charge raises the VCM node in each conversion. The reset network's own
resistance (about 90 ohm from each top plate to the middle of a differential
current at ss_cold) gives 0.2 mV between the top plates at the sine's
largest slope, and the fitted sampling instant varies by only 26 ps over the level,
with its quadratic parts of opposite sign in the two halves, so they cancel
in the differential output. The top-plate state therefore does not
reproduce the 84 mV of common-mode movement reported for the transistor sfdr
testbench at ss_cold, and whatever sets HD3 there acts outside the block
decks as they stand.

The long records are set by noise (about 170 to 210 uV rms per held sample).
Their largest bin lies 91 to 94 dB below the carrier, the mean floor per bin
is -100.6 to -102.5 dBc, and HD2 and HD3 of the long records are within a
few dB of that floor except at ss_hot, as given in the following table (worst
of the two long records).

.. list-table::
   :header-rows: 1

   * - Corner
     - sfdr_long
     - HD2, long
     - HD3, long
     - Floor per bin
   * - tt
     - 91.4 dB
     - -99.8 dBc
     - -104.8 dBc
     - -100.8 dBc
   * - ss_cold
     - 93.1 dB
     - -101.7 dBc
     - -110.8 dBc
     - -102.5 dBc
   * - ss_hot
     - 91.3 dB
     - -92.1 dBc
     - -93.9 dBc
     - -100.6 dBc
   * - ff_cold
     - 91.9 dB
     - -100.5 dBc
     - -105.1 dBc
     - -101.2 dBc

The fitted blocks of the same runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Tracking time constant, middle level
     - 1446 ps
     - 1643 ps
     - 1746 ps
     - 1217 ps
   * - Tracking fit error
     - 0.05 ps
     - 0.10 ps
     - 0.07 ps
     - 0.06 ps
   * - Vgs fit error at turn-on
     - 0.05 mV
     - 0.13 mV
     - 0.05 mV
     - 0.07 mV
   * - Reset switch at VDD/2
     - 191 ohm
     - 625 ohm
     - 385 ohm
     - 79 ohm
   * - Short at VDD/2
     - 64 ohm
     - 205 ohm
     - 127 ohm
     - 26 ohm
   * - Top-plate conductance fit error
     - 0.4 %
     - 0.4 %
     - 0.3 %
     - 2.2 %
   * - C_t, P / N (amplifier excluded)
     - 1150 / 1132 fF
     - 1286 / 1269 fF
     - 1289 / 1270 fF
     - 1001 / 1017 fF
   * - VCM divider, resistance / capacitance
     - 150 kohm / 2.08 pF
     - 160 kohm / 2.32 pF
     - 170 kohm / 2.32 pF
     - 128 kohm / 1.85 pF
   * - VCM node step as PH1E falls
     - -36.6 mV
     - -28.9 mV
     - -27.8 mV
     - -48.2 mV
   * - Charge as PH1E rises
     - 232 fC
     - 185 fC
     - 190 fC
     - 277 fC
   * - Sampling instant A(0), P / N
     - -1959 / -1581 ps
     - -1642 / -1311 ps
     - -1646 / -1215 ps
     - -1823 / -2277 ps
   * - Amplifier unity-gain frequency
     - 10.8 MHz
     - 8.5 MHz
     - 8.3 MHz
     - 14.4 MHz
   * - Amplifier input capacitance at the crossing
     - 134 fF
     - 136 fF
     - 131 fF
     - 139 fF
   * - Needed-input fit error
     - 1.3 uV
     - 5.2 uV
     - 2.2 uV
     - 0.9 uV

On the cells of commit 6cf16df (the drawn ts_boot, Ccomp at 17.5 fF, the
switched p-well and stiff VCM of ts_flip and ts_bias) the sign-off run of
that commit gives the figures below, transistors from its sfdr testbench and
the model from its ``model`` testbench at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR, transistors
     - SFDR, model
     - HD2, model
     - HD3, model
     - Aperture spread
   * - tt
     - 97.9 dB
     - 80.0 dB
     - -80.0 dBc
     - -85.0 dBc
     - 808 ps
   * - ss_cold
     - 104.2 dB
     - 76.4 dB
     - -76.4 dBc
     - -89.0 dBc
     - 1033 ps
   * - ss_hot
     - 106.9 dB
     - 85.1 dB
     - -85.1 dBc
     - -89.7 dBc
     - 914 ps
   * - ff_cold
     - 92.0 dB
     - 87.9 dB
     - -89.7 dBc
     - -87.9 dBc
     - 283 ps

The transistors' HD2 is -129 to -144 dBc, so the model's second harmonic is
its own. At tt the fitted sampling instant is -2.39 + 1.21 v + 4.95 v^2 ns
on the P half and -1.74 + 0.96 v - 5.68 v^2 ns on the N half (v the level
from VDD/2 in volts). On a differential sine the linear terms leave 0.25 ns
per volt, which alone gives about -83 dBc of HD2, and the quadratic terms of
opposite sign show that three ramp levels per half do not pin the level
dependence down. The halves are drawn alike, so the difference comes from
the fit or from the deck's ramps, not from the circuit. This is open, and
the goals on the model's agreement stand in ``signoff/pending``.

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

The top-plate conductances fall by three to four decades over the swept
levels at ss_cold, where the reset switches reach threshold. A cubic in the
conductance itself departed by 66 % there, so the logarithm is fitted,
and above about +0.15 V at ss_cold the VCM node no longer follows the top
plates (its bulk stays behind), so those levels are left out. At ff_cold a
cubic in the logarithm still departed 5.1 % between strong inversion and
subthreshold (the model testbench at ff_cold on the same cells), so a quintic
is fitted.

With the VCM node free, the two top plates driven one at a time moved it by
half the drive, so the reset and the short could not be told apart. The VCM
node is held by 1 F for those AC drives and left to the divider at DC.

The amplifier's input on the top plates in the switch deck adds about 135 fF
to each top plate. The top plate follows its moving bottom plate through Cs
for 28 ns after PH1E opens, so weighting it by C_t without that capacitance
moved the fitted sampling instant by 2.9 ns at ss_cold. The whole capacitance is now
used.

The kicked gate's decay was fitted in seconds, with its two unknowns eight
decades apart, and the fit stopped early. A known-answer test gave a slope of
54 mV against 45 mV. The fit now runs in nanoseconds and recovers the slope
to 0.1 %.
