.. ----------------------------------------------------------------------------
.. flow_phase.rst : place and route of the phase generator
.. ----------------------------------------------------------------------------

======================================
Place and route of the phase generator
======================================

1. Flow
=======

ts_phase is synthesised, placed and routed by the stock OpenROAD flow scripts
on the sky130hd platform, with Yosys reading the SystemVerilog through its
built-in slang frontend. ``flow/run_flow.py`` runs the stages synth,
floorplan, place, cts, route, finish and drc on two cores, then times the
final layout again in OpenSTA. It is the command bench ``flow`` of the sampler
configuration. The block's settings are listed in the following table.

====================  ==============================================
Setting               Value
====================  ==============================================
Die                   60 um x 60 um
Core                  5.52 um to 54.28 um in x, 5.44 um to 54.4 um in y
Placement density     0.5
Corners               slow (ss, 100 C, 1.60 V), fast (ff, -40 C, 1.95 V)
Hold margin           0.1 ns
Clock                 CLK, 62.5 ns, both edges used
Derate                0.95 early, 1.05 late, on cells and nets
Uncertainty           0.25 ns setup, 0.10 ns hold
Output load           100 fF on each phase
====================  ==============================================

RST_N and TEST arrive 12.5 ns after the rising edge of CLK at most, and their
removal checks are cut because the release passes through the two-flop
synchroniser. The phases are given 12.5 ns outside the block. These budgets
bind nothing at this period.

2. Results
==========

The bench prints the figures in the following table. ``violations`` is the
sum of the detailed router's DRC errors, its antenna violating nets, the
KLayout DRC count of the final GDS, and the finish report's max slew, max
capacitance and max fanout violations. Each slack is the worst of setup,
hold, recovery and removal at that corner, from the final database, its SDC
and its extracted SPEF with both Liberty files loaded.

=================  ==========
Figure             Value
=================  ==========
violations         0
slack_slow_ns      0.5734
slack_fast_ns      0.1035
=================  ==========

Both slacks are hold checks of the synchroniser, where the second register
samples the first on the same edge. Setup keeps more than 16 ns. The whole
bench takes about 2 minutes of wall time and 2.5 CPU-minutes.

3. Phase drivers replaced
=========================

Synthesis keeps the five buf_4 phase drivers, but global placement removed
them as redundant buffers (RSZ-0026) and port buffering then put a
clkdlybuf4s15 delay cell on RST_N, TEST and every phase. Repair later sized
the output ones to buf_2, so the layout no longer matched the netlist that the sampler's
benches simulate. Timing-driven placement and port buffering are therefore
turned off (``GPL_TIMING_DRIVEN`` and ``DONT_BUFFER_PORTS``). The final
netlist then holds the five buf_4 drivers and no delay cell.

4. Tie cell padding
===================

The constant input of the first synchroniser register becomes one conb_1 tie
cell. A conb_1 abutted to some cells breaks npc.2 in the KLayout deck, so one
free site is kept on each side of it before every legalisation (detailed
placement, clock tree synthesis and global routing). The padding is held only
by the placer and must be set again in each of those stages.
