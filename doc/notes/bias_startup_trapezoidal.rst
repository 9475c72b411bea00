========================================
Start-up testbench read a false settling
========================================

1. Design
=========

The start-up testbench ramps two supplies from 0 V with every node at 0 V
(``uic``) and reads the output current of ts_bias through a 0 V source in
series with the OTA's NMOS diode. The settling time is the last sample outside
the 2 % band, less the time at which the supply reached 90 %.

2. Failure
==========

An earlier ts_bias had a 50 fF capacitor from VDD to kick to speed up fast
ramps. A run without it read 35.8 µs at ss_cold for the 1 µs ramp. nbias,
pbias, rdrop and the diode voltage moved by less than 20 µV after 10 µs, while
the current printed through the 0 V source fell from 1.546 µA to 1.478 µA
between 10 µs and 140 µs. The currents of the transistors themselves were
constant from 10 µs on.

3. Cause
========

The 0 V source was in series with the 1 pF bias-line capacitor, and ngspice's
default trapezoidal integration left a slowly decaying error in that
capacitor's current after the steps of the ``uic`` start. With the source moved
into the diode's drain, a smaller drift of the same kind remained in the
transistors' charge currents (1.963 µA against 2.018 µA at tt, 200 µs after a
start from a discharged core).

4. Fix
======

The 0 V source now sits between the bias line and the diode's drain, so the
capacitor is outside the measured branch, and the testbench uses Gear
integration. With both changes, the same start from a discharged core settles
to the operating-point current within 5 µs at tt and ss_cold. Gear and
trapezoidal integration now agree within 0.06 µs on the 1 µs ramp at ss_cold.
The run without the capacitor then read 2.07 µs, so the capacitor was removed.
The testbench also fails unless the last 10 µs of the run move by less than
0.5 %, so a drift of this kind cannot pass as a settled value.
