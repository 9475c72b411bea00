.. ----------------------------------------------------------------------------
.. cmref_track.rst : common-mode reference of the amplifier in track and hold
.. ----------------------------------------------------------------------------

==============================================
Common-mode reference in track and hold
==============================================

1. Design
=========

CMREF is the reference of the amplifier's common-mode feedback. Each bottom
plate is copied onto 100 fF through a minimum switch on the input switch's
boosted gate. In hold the two copies are joined to CMREF, and in track CMREF
returns to VCM through xtrk. CMREF carries about 30 fF of its own (the gate of
xcmref in weak inversion, the joining and return devices and wiring), so the
joined value moves by 85 to 100 % of the sampled input common mode's
distance from VCM, and the held top plates take the rest. In the sfdr
testbench at ss_hot with the input common mode 0.1 V high, CMREF moved from
0.765 V in track to 0.892 V in hold for an input common mode of 0.910 V
(88 %), and the output common mode at the fall of HOLD was 0.895 V. With the
input common mode 0.1 V low, CMREF went from 0.765 V to 0.709 V for 0.710 V,
and the output common mode was 0.714 V.

2. Reference that followed one input
====================================

In the first cut of ts_flip, CMREF was the copy of the positive bottom plate,
and the copy of the negative one was joined to it only in hold. During track
CMREF therefore followed VINP, and the shorted amplifier outputs followed it
in common mode. The whole sampler at ss_cold (function testbench, schematic)
held with 68 mV of error, the first sample after a rail case was 319 mV off,
and the output common mode at the fall of HOLD moved from 0.67 V to 1.06 V
with VINP. The amplifier's 35 fF of gate load on CMREF also unbalanced the
two 100 fF copies, so the joined value sat 30 mV low.

CMREF is now a node of its own, joined to both copies in hold. Both copies
see the same load, so the join is balanced.

3. Reference that rode above VDD
================================

With a pin stepped to 1.98 V at ff_cold, the stress testbench gave 2.13 V
sustained on the joining gate xjpn and on the return devices xtrk and xtref
(``signoff sim signoff/toughsampler.toml stress --corner ff_cold``,
schematic with the extracted core). The cause was a VCM that the top plates
could move. In track both top plates hang on VCM, and the common-mode step of
a rail case dragged it from 0.99 V to 1.39 V (ts_bias, ``bias_vcm_divider.rst``).
The return xtrk was an NMOS with its bulk at VSS, which at that VCM was off
(Vgs 0.60 V against a threshold of 0.90 V). CMREF was then held by the gate
of xcmref alone and followed the amplifier's tail up to 2.13 V. A junction
cannot have held it there, because a forward-biased junction on CMREF can
only pull it down.

The returns xtrk and xtref now sit in a p-well of their own at VCM, so their
body effect is gone, and xtrk is 2 µm. Single devices at ss_cold with the
gate at VDD and the bulk at VCM give about 20 kΩ at VCM = 0.81 V and 130 kΩ
at 0.90 V, against 680 kΩ and 16 MΩ with the bulk at VSS. With the stiffer
VCM the same stress run keeps VCM between 0.87 and 1.15 V and CMREF between
0.42 and 1.50 V.

4. Joining gate below ground
============================

The next stress run gave 1.996 V on the PMOS halves of the joining gates
(xjpp, xjnp), which were gated by an inverted PH2. With a pin at 0 V the
input switch's turn-off pulls the bottom plate to -0.1 V, and the copy,
whose switch turns off with it, is left at -16 mV from the fall of PH1 to the
rise of PH2, while the PMOS gate is at VDD.

The PMOS halves are now gated by PH1 itself (a new port of ts_flip). They
close at the start of that gap, once the copies are cut from the bottom
plates, and lift the copies to CMREF at once. The inverter for PH2 is gone.
With the present cells the joining gates see 1.9807 V held, because a pin at
0 V undershoots by 0.7 mV at the start of track while PH1 is at VDD, which
is still above the 1.98 V limit by less than a millivolt
(``top_plate_switch.rst``, section 5, for the other items of that run).
