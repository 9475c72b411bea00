==================================================
ts_ota CMFB out of range from mixed mirror lengths
==================================================

1. Design
=========

Every current of ts_ota is mirrored from the NMOS diode on IBIAS. The tail,
the replica tails, the fold reference and the CMFB sinks are drawn at L = 4
with 4 µm fingers, like the diode. The output sinks have their own degenerated
reference, fed from the fold reference.

2. Failure
==========

A version with the bias diode at 4/1 µm and the tail at 48/4 µm gave 7.9 µA
of tail current at ss_cold instead of 6.2 µA. The controlled loads cover about
±25% of the load current, and the operating point of the hold testbench came
out with both outputs at 1.61 V, the input pair in triode and the first stage
at its tail node. The same mix left the output sinks, at L = 1,
with 11 µA instead of 23 µA at tt.

3. Cause
========

The threshold of a 1 µm device differs from that of a 4 µm device by a
corner-dependent amount, so a mirror between them is not a ratio. With the tail
above the loads' range, a high output common mode is a stable state.

4. Fix
======

All mirrors on the diode now share its length and finger width. The tail is
3.93 times the diode at tt and 3.84 times at ss_cold, and the common-mode
offset of the loop is under 11 mV at every corner. The output sinks take
1 µA from a PMOS on the fold reference into a 3.5/1 µm diode with the same
degeneration as the sinks.
