=====================================
ts_bias start-up that held the core
=====================================

1. Design
=========

The start-up of ts_bias watches the core through nbias. A stack of four
0.42/20 µm PMOS devices, gated by nbias, pulls the node kick up while the core
is off. kick turns on a 1/0.5 µm NMOS that pulls pbias toward VSS, so the PMOS
mirror drives current into the NMOS diode and the core starts. Once nbias has
risen, a 4/1 µm NMOS on nbias holds kick near 0 V and the stack is nearly off.

2. Failure
==========

The first version used a single 0.42/20 µm pull-up with its gate on VSS, a
1/1 µm sense NMOS, and an injector NMOS from pbias to nbias. Its operating
points, with the first core sizes, are given in the following table.

========== ================== ============== ================ ====================
Corner     IBOTA into diode   kick           pbias and nbias  pull-up current
========== ================== ============== ================ ====================
tt         2.26 µA            0.60 V         0.55 and 0.63 V  0.54 µA
ss_cold    0.066 µA           1.61 V         0.52 and 0.52 V  under 0.01 µA
========== ================== ============== ================ ====================

At ss_cold the core was held at a low-current point with pbias shorted to
nbias. At tt the core ran, but kick sat at 0.60 V and the pull-up drew 0.54 µA
for as long as the block was powered.

3. Cause
========

The sense NMOS, biased at the core's current density, could not sink the
pull-up's current at ss_cold, so kick stayed high. The injector then tied the
two gate nodes together, which is a stable state of the loop. With its gate on
VSS the pull-up conducts fully at every supply, so its current could not be
made small without a length beyond the 20 µm model bin.

A second step kept the injector between pbias and nbias. The core then started
at every corner, but at ss_cold it reached its final current about 6 µs after
the 90 % point of a 1 µs ramp, because the injector's gate drive is kick minus
nbias.

4. Fix
======

The pull-up became four 0.42/20 µm devices in series with their gates on
nbias, the sense NMOS became 4/1 µm, and the injector pulls pbias to VSS. The
results of the start-up testbench with the kit's models and the sign-off
corners are given in the following table.

========== ============ ============= ============ ====================
Corner     1 µs ramp    100 µs ramp   IBOTA        pull-up, started
========== ============ ============= ============ ====================
tt         1.20 µs      8.29 µs       2.02 µA      18 nA
ss_cold    2.07 µs      8.36 µs       1.48 µA      1.2 nA
ss_hot     2.09 µs      8.38 µs       2.04 µA      7 nA
ff_cold    0.87 µs      8.23 µs       1.97 µA      35 nA
========== ============ ============= ============ ====================

Three further checks were run. At the four corners, an operating point
started from a node set of nbias at 0 V, pbias at VDD and kick at 0 V
converged to the running state. At tt and ss_cold, a transient with the supply
already up and every node of the core and the stack discharged reached half
the final current within 0.9 µs. With the start-up removed, the core at
ss_cold needed 122 µs after a 1 µs ramp, and the testbench printed startup_us
as failed.

The 100 µs ramp sets the figure at every corner. VCM follows VDD/2 and enters
its 2 % band only when VDD reaches 98 %, which is 8 µs after the 90 % point,
and the divider with its 2 pF adds about 0.3 µs. A larger VCM capacitor moves
the figure toward the 10 µs limit (8 pF gave 9.16 µs at tt).
