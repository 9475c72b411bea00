.. ----------------------------------------------------------------------------
.. top_plate_switch.rst : top-plate switches of ts_flip and their p-well
.. ----------------------------------------------------------------------------

=========================================
Top-plate switches and their p-well
=========================================

1. Design
=========

In track the top plates of Cs are held at VCM by two 16 µm reset devices and
shorted to each other by a 2 x 24 µm device, all on PH1E, whose fall is the
sampling instant. The input current of Cs flows through them, so their
resistance adds to the 1 kΩ source. They sit in an isolated p-well (node
well of ts_flip), which is tied to VCM in track and to VSS in hold and in
test mode.

2. Switches too weak at ss_cold
===============================

With 8 µm reset devices and a 4 µm short between the top plates, the sfdr
testbench (schematic, -1 dBFS at 484.375 kHz) gave 83.4 dB at tt but
61.9 dB at ss_cold, against 64 dB. The largest spur was the third harmonic
(bin 29). The held samples lagged the input by about 17 ns at ss_cold,
against 2 ns at tt.

At ss_cold and 1.62 V these devices are near threshold (gate 1.62 V, source
0.81 V, body effect), so their resistance was about 13 kΩ, far above the
1 kΩ source. Near threshold the resistance also depends on the top-plate
voltage itself, so the sampling delay followed the signal and gave odd-order
distortion. The differential current is now taken by the short (about 2 kΩ
at ss_cold, 1 kΩ to its virtual middle on each side), and the reset devices
to VCM are 16 µm for the common mode. With the same deck the ss_cold figure
became 75.5 dB.

3. Short with unequal junctions
===============================

A four-finger short puts three diffusions on one top plate and two on the
other (10.44 against 6.96 µm² at 12 µm a finger), about 5.6 fF of junction
difference, which turns the moving output common mode into second harmonic.
The short is two devices of 24 µm in two fingers with drain and source
swapped, so each top plate carries 10.44 µm² and both can be drawn as
netlisted.

4. Junctions forward-biased in hold
===================================

At ss_hot with the input common mode 0.1 V above VDDA/2, the sfdr testbench
gave 66.9 dB, set by the third harmonic (-66.9 dBc), with the p-well tied to
VCM at all times (``signoff sim signoff/toughsampler.toml sfdr --corner
ss_hot --at incm=0.1``, schematic with the extracted core). The record was
split at the sampling instant, as given in the following table. The sampled
charge is (BOTP - TOPP) - (BOTN - TOPN) at the fall of PH1E, and the
amplifier input is TOPP - TOPN at the fall of HOLD.

============================================ ========= =========
Quantity over the 64 samples                 HD3 (dBc) SFDR (dB)
============================================ ========= =========
source, at the fall of PH1E                  -132.5    132.0
sampled charge                               -109.4    109.4
held output                                  -66.9     66.9
held output minus sampled charge             -66.9
amplifier input at the fall of HOLD          -114.3
============================================ ========= =========

Track is clean, and the amplifier's own transfer at that output common mode
is linear, so the error arises on the top plates in hold. It is complete
200 ns after the rise of HOLD and does not grow later. At the start of hold
the bottom plates step from the input to the shorted outputs, and the top
plate of the higher input falls with them, up to 0.35 V below VCM here, until
the amplifier catches it. Its n+ junctions in the p-well at VCM are then
forward-biased, which at 85 C passes charge in proportion to exp(dip / VT).
A fit of each half's held error to the integral of exp((VCM - VTOP) / VT)
over the hold accounts for the third harmonic (-66.4 dBc of the -67.0 dBc),
and the remainder is at -89.6 dBc. At the high end of the range the
common-mode part of the step adds about 90 mV to the dip, which is why that
end is the worse one, and at -40 C the junction current is negligible.

The p-well is now switched: xwelltrk (0.42/1 µm, in the well itself so that
it passes VCM) ties it to VCM on PH1E, and xwellhold (0.42/1 µm) pulls it to
VSS on PH2, and a minimum device on TEST keeps it at VSS in test mode. In
hold the junctions are then reverse-biased for any dip. The reset devices
only need the well at VCM in track, and the junction charge at the sampling
instant and at the fall of HOLD is that of top plates near VCM, so the
switching adds no signal-dependent charge. The same testbench now gives
110.5 dB at ss_hot with the input common mode 0.1 V high (HD3 -114.4 dBc),
115.1 dB at ss_cold and 117.4 dB at tt (``doc/sweeps.rst``, section 3, for
the ends of the range).

The top-plate common mode at the sampling instant now moves by less than
5 mV over the sfdr record at ss_cold, against 84 mV before, but it sits about
80 mV below VCM there (0.69 V against 0.77 V), because the slow rise of the
well leaves the reset devices with body effect for part of the track. The
held top plates, the amplifier's inputs, are lower by the same amount. No
row is near its limit from it (the function testbench at ss_cold gives
0.24 mV of held error and 0.0012 mV of settling error), but a well that
reaches VCM earlier in track without kicking the floating plates (section
5) would restore the designed input common mode.

5. Well edges that kicked the floating plates
=============================================

Between the fall of PH2 and the rise of PH1E both plates of Cs float. The
first switched well used a 4 µm pull-up and no capacitor, and the rise of
PH1E coupled the well up by 0.77 V within 0.2 ns through the gate-to-bulk
capacitance of the switches. The floating pair was kicked up with it, and
with an output held at the rail the bottom plate reached 2.27 V, above the
2.2 V edge limit on the hold and input switches (stress testbench at
ff_cold). A 0.42/4 µm pull-up alone changed little (2.26 V), because the
kick comes from the gate edge. The well now has 0.5 pF of MIM to VSS and
0.42/1 µm devices, so it rises over a few nanoseconds, after the input
switches hold the bottom plates. The well's charge, about 0.5 pC a
conversion, comes from VCM.

This is not yet enough. In the same run the hold switch xhn still sees
2.2002 V at that edge, 0.2 mV above the limit, against 2.157 V before the
well was switched, where the gate edge of the top-plate switches alone kicks
the floating pair. The sustained figures of ts_flip are 1.9807 V on the PMOS
joining gates (a pin at 0 V undershoots by 0.7 mV at the start of track
while PH1 is at VDD) and 1.9805 V on xwellhold, also above 1.98 V by less
than a millivolt. A larger well capacitor, or a pull-up that starts a few
nanoseconds after PH1E, is the next step for the edge.

6. Hold operating point at ss_hot
=================================

The stability and noise testbenches tie the top plates to the outputs
through noiseless resistors for the operating point. With the well at VSS in
hold, the top-plate junctions are reverse-biased by about 0.7 V, and at 85 C
their leakage of about 20 pA moved the top plates by 21.5 mV through 1 GΩ,
against the 10 mV that the hold operating-point rows allow
(``signoff sim signoff/toughsampler.toml stability --corner ss_hot``). In a
real hold of 0.69 µs the same leakage moves a top plate by tens of
microvolts in common mode. The two ties are now 100 MΩ, whose corner with Cs
is at 1.6 kHz, below the 10 kHz where the analyses start. The operating
point then lies within 1.7 to 3.1 mV of the transient at the four corners,
with phase margins of 64.0 to 72.5 degrees (differential) and 68.4 to 74.6
degrees (common mode), and 203.4 µV of noise at ss_hot.
