.. ----------------------------------------------------------------------------
.. cosim_time_step.rst : phase generator in d_cosim stops with small steps
.. ----------------------------------------------------------------------------

==========================================
Phase generator co-simulation stalls
==========================================

The phase generator as kit transistors costs about 20 s of CPU per simulated
microsecond, against about 2 s for the analog blocks alone (tt, ngspice 45,
3.35 us of the clocked sampler, KLU). The gate netlist was therefore run in
Icarus through ngspice's d_cosim, with adc_bridge inputs, dac_bridge outputs
and kit buf_4 drivers at the boundary.

Failure
=======

With a transient step limit of 5 ns every phase matched the gate netlist in
Icarus. With a limit of 2 ns or less, every phase rose once after reset and
never fell again, so the run silently lost its clock. The whole-circuit
benches need a limit of 2 ns to resolve the switch edges.

Cause and fix
=============

The cause inside the code model was not found. Co-simulation was dropped:
every whole-circuit bench keeps the phase generator as transistors, and the
CPU time is paid (README, run time).
