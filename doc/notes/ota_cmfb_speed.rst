=====================================================
ota_cmfb_speed.rst : ts_ota common-mode loop speed
=====================================================

1. Design
=========

The output common mode of ts_ota is sensed by two 0.5 MΩ res_high_po
resistors from SENSEP and SENSEN to cm_mid, each bridged by a 150 fF MIM
capacitor. cm_mid is the average of the outputs for any swing, because both
resistors see the same voltage and so the same voltage coefficient. A single
NMOS pair (16/1 µm, 1 µA a side, bulk at source) compares cm_mid with CMREF.
The sense side's current is taken from a 2 µA PMOS source, and the rest
flows through a common-gate PMOS into an NMOS diode, which sets the
controlled part of the input pair's tail (xtailcm, 6 µA at balance). The
fixed part of the tail is 2 µA, and the two first-stage loads carry 4 µA
each from the input replica.

The common-mode loop therefore has the same Miller-compensated dominant
pole as the differential loop. Its crossover is set by the controlled tail
current and the error pair's gm/I, about I_ctrl·(gm/I)/4 per side against
Cc. The error pair and the tail control sit on the tail, so their mismatch
and noise reach the outputs only in common mode.

2. Failure
==========

In the landed amplifier each output was compared with CMREF by its own
source-degenerated pair, and the pair currents were folded into a diode
that drove a small controlled load beside each fixed first-stage load. The
pairs gave 1.2 to 2.6 µS, so the common-mode loop crossed at 0.6 to 1.3 MHz
against about 10 MHz differential. About 11 % of a common-mode disturbance
was left when the ADC sampled VOUT. The pairs were linear over 0.125 to
0.35 V, below the 0.4 V swing of each output at ff_cold.

The landed cell was also run in ``benches/blocks/ota_cmfb.sp`` at ss_hot
with CMREF 0.1 V low (0.71 V) and the outputs held 0.8 V apart. The results
are given in the following table.

==================================== ============ ==============
Figure                               Landed cell  Present cell
==================================== ============ ==============
Common-mode loop gain at 1 kHz       24.7 dB      42.3 dB
Common-mode loop crossover           0.11 MHz     2.02 MHz
CM at HOLD fall minus final value    18.1 mV      0.016 mV
CM shift from zero to full swing     25.7 mV      below 0.001 mV
Sink Vds above Vdsat, low output     0.106 V      0.076 V
Differential gain at full swing      75.3 dB      70.4 dB
==================================== ============ ==============

3. Cause
========

The degeneration that kept the pairs linear also divided their gm by about
ten, and no pair at 1.62 V covers outputs from 0.31 V to 1.31 V with both
devices on. At the low output of 0.31 V the NMOS sense device of that side
was off, so one pair carried the loop, its gain fell by 18 dB and the held
common mode settled 33 mV above CMREF. The output sinks themselves kept
their headroom.

4. Fix
======

The outputs are averaged by resistors before any transistor sees them, so
the error pair works near CMREF only and needs no degeneration. The first
trial used 8/1 µm error devices, 100 fF bridge capacitors and a 3 µA plus
5 µA tail. Its common-mode loop crossed at 1.5 MHz at ss_cold and 2.4 MHz at
tt, because the error pair's gm/I is near 28 /V at ss_cold and the bridge
lost about 10 % to the pair's gate. The present sizes raise the controlled
share of the tail to 6 µA and the bridge to 150 fF.

The 0.5 MΩ sense resistors load the output stage, so the differential gain
at full swing at ss_hot is 4.9 dB lower than in the landed cell. It stays
above 70 dB at every corner.

The block testbench ``benches/blocks/ota_cmfb.sp`` holds the loop at the
full-scale output (0.8 V differential) and steps a full-scale hold with the
new phase timing (HOLD falls 687.5 ns after PH2 rises). Its results at the
two ends of the input common-mode range are given in the following table
(schematic, bias from ts_bias).

========= ======= ====== ====== ======== ======= =========== =============
Corner    CMREF   pm_dm  pm_cm  CM loop  A0 at   CM at HOLD  Outputs (V)
          offset  (deg)  (deg)  (MHz)    full    fall minus
                                         scale   final (mV)
========= ======= ====== ====== ======== ======= =========== =============
tt        −0.1 V  67.7   66.4   2.81     72.6 dB 0.0017      0.405, 1.204
tt        +0.1 V  67.8   66.1   2.85     72.3 dB 0.0020      0.603, 1.403
ss_cold   −0.1 V  62.8   67.1   1.95     71.0 dB 0.052       0.309, 1.109
ss_cold   +0.1 V  63.0   66.2   1.98     70.8 dB 0.048       0.507, 1.306
ss_hot    −0.1 V  72.0   69.5   2.02     70.4 dB 0.016       0.312, 1.112
ss_hot    +0.1 V  72.0   69.3   2.07     70.5 dB 0.020       0.510, 1.310
ff_cold   −0.1 V  64.7   63.2   3.87     73.6 dB 0.0002      0.497, 1.297
ff_cold   +0.1 V  64.9   62.8   3.92     73.4 dB 0.0000      0.696, 1.495
========= ======= ====== ====== ======== ======= =========== =============

The sensed average matched the true average to below 1 nV for a swing of
0 to 0.6 V on each output at every corner, so the sensing is linear well
beyond the 0.4 V swing.

5. Failure after a rail case
============================

The first version of the new loop copied the CMREF side's current into the
tail control. The function testbench at ss_cold (schematic, the phase timing
before the change) then gave 200 mV of error on the first in-range sample
after the rail case with one pin at 0 V, and the outputs of that sample and
of the next rail case sat at ground.

After that rail case CMREF holds the sampled common mode of 0.405 V through
the next track, which is below the threshold of the NMOS error pair at
ss_cold. The pair stopped, the copied current and so the tail control fell
to zero, and the 2 µA fixed tail could not hold the first stage against the
8 µA loads. The outputs fell to ground and took the top plates with them in
the next hold, where the input pair and the tail were starved and the first
stage recovered over several hundred nanoseconds.

The tail control now comes from a 2 µA source minus the sense side's
current, so a stopped pair gives the largest tail current and the outputs
rise until the sense device conducts. The block testbench
``benches/blocks/ota_rail.sp`` keeps CMREF at VDD/4 through the reset and
sets it to VDD/2 − 0.05 V at PH2, with the pins 0.2 V apart. Before the
change the outputs sat at ground through the whole hold at ss_cold. After
it the output common mode was 0.59 V (ss_cold) and 0.52 V (ss_hot) before
the hold, and the held value was 0.10 mV below the input at both corners
when HOLD fell.

