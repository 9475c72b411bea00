===========================================================
ts_ota common mode running away through the held top plates
===========================================================

1. Design
=========

In hold the OTA inputs are the top plates of Cs, which hold their charge. A
change of the output common mode reaches the top plates through Cs with a
ratio of about 0.87, and from there the input pair's tail node. The fixed
first-stage loads take their bias from a replica of the input pair, and the
nominal current of the CMFB diode from a second replica, so that both follow
the tail.

2. Failure
==========

With degenerated CMFB pairs but the fixed loads and the CMFB diode biased from
IBIAS alone, the full-scale hold at ss_cold gave the results in the following
table, where the second row is the present design.

================================ ============== ============== ================
Variant                          Common mode    Common mode    Held value moved
                                 at 0.4 µs      at 5 µs        0.4 to 5 µs
================================ ============== ============== ================
Loads biased from IBIAS          −41 mV         −204 mV        1.01 mV
Loads biased from the replicas   −6 mV          +24 mV         0.012 mV
================================ ============== ============== ================

The first row fails the 0.78 mV settling limit on its own.

3. Cause
========

A lower output common mode lowers the top plates and the tail node. The tail's
output conductance then gives less current, the fixed loads win, and the
second stage pushes the outputs further down. This is positive feedback, and
with the tail at L = 1 the common mode grew by e every 0.9 µs once the CMFB
had little gain at full swing.

4. Fix
======

The tail is 64/4 µm, which lowers its output conductance, and the replicas
cancel the rest. The replica of the fixed loads is a 2 µA tail at the main
tail's density with two 4/0.5 µm devices on INP and INN. The CMFB diode's 1 µA
comes from a 1 µA tail with two 2/0.5 µm devices. The replicas add about
12 fF to each input.

5. Present design
=================

The common-mode feedback now sets part of the input pair's tail instead of
driving loads beside the fixed ones (``ota_cmfb_speed.rst``), so the second
replica for the CMFB diode was removed. The fixed loads keep their replica.
