===========================================
ts_ota test-mode follower latched at ground
===========================================

1. Design
=========

Two 4/0.5 µm NMOS devices sit beside the input pair, on the tail and on the
two first-stage outputs, with their gates on the bias diode. In normal
operation their gates are 0.2 to 0.4 V below the pair's and they carry under
2 nA. With both inputs near ground they take the tail and pull the first stage
down, which turns the output stage on.

2. Failure
==========

In test mode the outputs drive the inputs through the feedback gates. The test
testbench held every pin at 0 V and released it after 2 µs. Without the two
devices the outputs stayed near ground, as given in the following table.

========== ============================== ==================================
Corner     Without the escape devices     With them, time to CMREF − 20 mV
========== ============================== ==================================
tt         0.16 V after 28 µs             14 ns
ss_cold    0.00 V after 28 µs             242 ns
ss_hot     recovers                       23 ns
ff_cold    0.00 V after 28 µs             9 ns
========== ============================== ==================================

3. Cause
========

With the inputs at ground the input pair is off, the fixed loads hold the
first stage at VDD, the output stage is off and the sinks hold the outputs,
and so the inputs, at ground.

4. Fix
======

The escape devices were added as described in section 1. A first version
biased their gates from a VDD/2 divider; the hold testbench then found no
operating point at ss_cold and ss_hot, and the divider drew a current not
derived from IBIAS, so it was removed. With the replica-biased loads of
ts_ota, the fixed loads are off in this state and the bias diode's voltage is
enough.
