.. ----------------------------------------------------------------------------
.. sweeps.rst : results of the sweeps outside CI
.. ----------------------------------------------------------------------------

==========================
Sweeps outside sign-off
==========================

The sweeps below are make targets that CI does not run. Their
configurations are in ``sweeps/``, so the locked corners of sign-off stay as
they are. Each section names the revision that its figures come from.
Sections 1 and 2 were run on the cells of commit 2aa9faa, before ts_boot was
drawn and before the changes to ts_flip, ts_bias and Ccomp, and have not been
run again on the present cells. ``make crossed`` now also runs the sfdr
testbench at ff_hot_low, which has not been run yet.

1. Crossed corners
==================

``make crossed`` runs the shortest testbench of each block once at each
crossing of process, supply, temperature and passives that the
specification's ranges allow: fast and hot at low supply (ff_hot_low: ff,
1.62 V, 85 C, resistors and capacitors low), slow and cold at high supply
(ss_cold_high: ss, 1.98 V, -40 C, high), and passives against transistors
(ss with resistors and capacitors low, ff with them high, at -40 C and
85 C). The testbenches are ``switch`` (ts_boot and the extracted ts_core),
``stability`` (ts_ota and ts_flip in hold), ``startup`` (ts_bias) and
``offset`` with nominal devices (ts_testsw and test mode). The command was
``make crossed`` (``signoff sim sweeps/crossed.toml switch stability startup
offset``), and the table is written by ``scripts/crossed_table.py``.

Every row is met at every crossing, so no crossing is kept as an own row.
The smallest margins are the hold operating point at ff_hot_low (9.0 mV
against 10 mV), the static Vgs spread at ff_hot_low (27.7 mV against 40 mV)
and the test-mode phase margin at ss_rc_low_cold (55.5 degrees against 45).

.. include:: crossed_corners.rst

2. SFDR over mismatch
=====================

The figures of this section come from the cells of commit 2aa9faa.

``make sfdr-mismatch`` runs the sfdr testbench at tt over five fixed
mismatch seeds of the kit's statistical models (``signoff sim
sweeps/sfdr_mismatch.toml sfdr``), because the symmetry of the two halves
sets the even harmonics. The results are given in the following table.

====== ========= ========== ========== ====================
Sample SFDR (dB) HD2 (dBc)  HD3 (dBc)  Sine Vgs spread (mV)
====== ========= ========== ========== ====================
1      113.3     -122.9     -113.3     26.2
2      111.6     -124.5     -111.6     23.1
3      114.2     -127.6     -114.2     25.7
4      113.0     -125.3     -113.0     24.7
5      112.4     -125.1     -112.4     24.2
====== ========= ========== ========== ====================

HD2 stays below -122 dBc, so mismatch of this size does not set SFDR at tt.

3. Ends of the input common-mode range
======================================

``make sfdr-range`` runs the sfdr testbench with the input common mode
0.1 V below and above VDDA/2 at ss_cold, ss_hot and ff_cold (``signoff sim
signoff/toughsampler.toml sfdr --corner ss_cold,ss_hot,ff_cold --at
incm=-0.1,0.1``). The results are given in the following table.

========= ======== ========= ========== ========== ====================
Corner    incm (V) SFDR (dB) HD2 (dBc)  HD3 (dBc)  Sine Vgs spread (mV)
========= ======== ========= ========== ========== ====================
ss_cold   -0.1     111.7     -133.3     -111.7     23.3
ss_cold   +0.1     100.4     -121.6     -100.4     23.7
ss_hot    -0.1     113.0     -142.5     -113.0     31.8
ss_hot    +0.1     110.5     -139.6     -114.4     33.3
ff_cold   -0.1     114.0     -142.2     -114.0     14.5
ff_cold   +0.1     120.7     -150.0     -120.7     15.0
========= ======== ========= ========== ========== ====================

Every case meets the 64 dB of the specification with more than 36 dB of
margin. The lowest figure, at ss_cold with the common mode high, is set in
track: the charge sampled at the fall of PH1E already carries HD3 of
-101 dBc there.

Before VCM was made stiff and the p-well of the top-plate switches was
switched to VSS in hold, the same command at ss_cold and ss_hot gave the
results in the following table. The ss_hot case at +0.1 V was repeated on
those cells and gave 66.9 dB again, and ff_cold was not run then.

========= ======== ========= ========== ==========
Corner    incm (V) SFDR (dB) HD2 (dBc)  HD3 (dBc)
========= ======== ========= ========== ==========
ss_cold   -0.1     91.8      -99.1      -93.2
ss_cold   +0.1     79.6      -83.5      -80.1
ss_hot    -0.1     93.3      -126.3     -93.3
ss_hot    +0.1     66.9      -99.5      -66.9
========= ======== ========= ========== ==========

The high end at ss_hot was set by the forward-biased junctions of those
switches while a top plate dips below VCM at the start of hold
(``doc/notes/top_plate_switch.rst``, section 4), not by the output drivers.

4. Compensation on the transistors
===================================

``make compensation`` runs the switch benches (``switch``, ``order``,
``sine``) and the ``sfdr`` and ``model`` testbenches with the drawn driver
extracted and the core as a schematic, once as designed and once with the two
Ccomp deleted. The switch benches below come from ``signoff sim
sweeps/compensation.toml switch order sine sfdr --corner tt,ss_cold`` on the
cells of commit 6cf16df, with and without ``-D
core=build/sweeps/ts_core_no_ccomp.spice``. The results are given in the
following table.

========================================= ========= ========= ========== ==========
Figure                                    tt, with  tt,       ss_cold,   ss_cold,
                                          Ccomp     without   with       without
========================================= ========= ========= ========== ==========
Vgs spread, 16 static levels              14.2 mV   62.4 mV   5.1 mV     52.9 mV
Vgs spread, scrambled levels              6.9 mV    54.2 mV   8.3 mV     42.6 mV
Static slope against the input            -10.4     -69.1     +5.9       -54.3
                                          mV/V      mV/V      mV/V       mV/V
Vgs spread of the sine at turn-on         6.6 mV    49.9 mV   6.0 mV     39.9 mV
Vgs spread of the sine, sampling instant  12.2 mV   44.9 mV   12.5 mV    32.6 mV
========================================= ========= ========= ========== ==========

Without Ccomp the drawn driver misses the 40 mV limit of the static spread at
both corners. With it the spread of the sine at the sampling instants is
about a third of the spread without. The sfdr runs of this sweep were
stopped before they finished, and the model was not run, so SFDR with and
without Ccomp on the present cells is not given here.
