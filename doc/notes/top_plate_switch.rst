.. ----------------------------------------------------------------------------
.. top_plate_switch.rst : top-plate switches limited SFDR at ss_cold
.. ----------------------------------------------------------------------------

=========================================
Top-plate switches limited SFDR at ss_cold
=========================================

Failure
=======

With 8 um top-plate reset devices and a 4 um short between the top plates,
the sfdr testbench (schematic, -1 dBFS at 484.375 kHz) gave 83.4 dB at tt but
61.9 dB at ss_cold, against 64 dB. The largest spur was the third harmonic
(bin 29). The held samples lagged the input by about 17 ns at ss_cold,
against 2 ns at tt.

Cause
=====

In track the input current of Cs flows through the top-plate devices, which
sit at VCM. At ss_cold and 1.62 V they are near threshold (gate 1.62 V, source
0.81 V, body effect), so their resistance was about 13 kohm, far above the
1 kohm source. Near threshold the resistance also depends on the top-plate
voltage itself, so the sampling delay followed the signal and gave odd-order
distortion.

Fix
===

The differential current is taken by the short between the top plates, now
48 um (about 2 kohm at ss_cold, 1 kohm to its virtual middle on each side),
and the reset devices to VCM are 16 um for the common mode. With the same
deck the ss_cold figure became 75.5 dB. The added junction and overlap
capacitance on the top plates is about 30 fF on each side.
