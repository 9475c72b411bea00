==============================================
ts_testsw feedback gates above 3 kΩ at ss_cold
==============================================

1. Design
=========

Each feedback gate of ts_testsw is a 24 µm NMOS and an 8 µm PMOS at minimum
length, drawn as two fingers with the shared middle diffusion on TOPP or TOPN.
The gates to ATP and ATN are 8 µm devices in series with R_iso. Every switch
sits at VCM = VDD/2.

2. Failure
==========

The aim for the feedback gates was 1 to 3 kΩ at every corner, with at most
10 to 20 fF added to TOPP and TOPN when off. The switch testbench gave the
figures in the following table, with the kit's models and the sign-off
corners. The resistance is taken with the outputs 5 mV either side of VCM,
and the leakage with VOUTP 0.4 V above TOPP and TEST low.

========== ============== ============== ================ ==============
Corner     Feedback gate  VOUT to AT pin Off C on TOPP    Leakage, TOPP
========== ============== ============== ================ ==============
tt         0.31 kΩ        21.3 kΩ        16.0 fF          0.01 pA
ss_cold    4.57 kΩ        36.6 kΩ        17.1 fF          under 0.01 pA
ss_hot     0.91 kΩ        25.8 kΩ        17.3 fF          2.9 pA
ff_cold    0.09 kΩ        17.8 kΩ        14.7 fF          under 0.01 pA
========== ============== ============== ================ ==============

The feedback gate misses the aim at ss_cold only.

3. Cause
========

At 1.62 V and −40 °C the NMOS has 0.81 V of gate drive against a threshold
that body effect raises to nearly the same value, and the PMOS, at 0.81 V, is
off (1.2 MΩ for 16 µm). A 16 µm NMOS alone measured 6.5 kΩ. The off
capacitance is about 0.56 fF per µm of NMOS and 0.32 fF per µm of PMOS, so
3 kΩ would need about 36 µm and 24 fF on TOPP, and 2 kΩ about 52 µm and
33 fF.

4. Decision
===========

The 24 µm NMOS keeps TOPP at 17 fF. With the OTA's input capacitance of
about 0.15 pF, 4.6 kΩ places a pole near 230 MHz, which costs about 4° at a
15 MHz crossover. The test-mode rows are set at tt and ss_hot, where the gate
is 0.31 kΩ and 0.91 kΩ. Test-mode stability at ss_cold must be confirmed on
the whole circuit.
