.. ----------------------------------------------------------------------------
.. cmref_track.rst : common-mode reference followed one input during track
.. ----------------------------------------------------------------------------

==============================================
Common-mode reference followed one input
==============================================

Failure
=======

In the first cut of ts_flip, CMREF was the copy of the positive bottom
plate, and the copy of the negative one was joined to it only in hold. During
track CMREF therefore followed VINP, and the shorted amplifier outputs
followed it in common mode. The whole sampler at ss_cold (function testbench,
schematic) held with 68 mV of error, the first sample after a rail case was
319 mV off, and the output common mode at the fall of HOLD moved from 0.67 V
to 1.06 V with VINP. The amplifier's 35 fF of gate load on CMREF also
unbalanced the two 100 fF copies, so the joined value sat 30 mV low.

Cause and fix
=============

The reference must be the common mode of both inputs whenever the
amplifier uses it. CMREF is now a node of its own, joined to both copies
through transmission gates in hold, and left alone in track, where it keeps
the last joined value. Both copies now see the same load, so the join is
balanced.
