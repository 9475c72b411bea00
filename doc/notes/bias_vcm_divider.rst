.. ----------------------------------------------------------------------------
.. bias_vcm_divider.rst : VCM divider moved by the top plates
.. ----------------------------------------------------------------------------

=====================================
VCM divider moved by the top plates
=====================================

1. Design
=========

VCM is the midpoint of two res_high_po resistors in ts_bias, decoupled by a
MIM capacitor with its bottom plate on VSS. In track both top plates of Cs
hang on VCM through the reset devices of ts_flip, so every common-mode step
of the bottom plates at the start of track, and the charge of the
top-plate p-well, lands on VCM.

2. Failure
==========

With 2 x 300 µm resistors (about 140 kΩ seen from VCM) and 2 pF, VCM and the
two 1 pF top plates had a time constant of about 0.56 µs against 125 ns of
track. In the stress testbench at ff_cold a pin stepped to 1.98 V dragged
VCM from 0.99 V to 1.39 V, which turned off the CMREF return of ts_flip and
let CMREF rise to 2.13 V (``cmref_track.rst``, section 3). The run was
``signoff sim signoff/toughsampler.toml stress --corner ff_cold``, schematic
with the extracted core, and VCM spanned 0.73 to 1.39 V after the first
microsecond.

3. Fix
======

The resistors are 2 x 100 µm (111 kΩ each at tt, 56 kΩ seen from VCM) and the
capacitor is 10 pF, five times both Cs, so the divider restores VCM with a
time constant of about 0.56 µs. The same stress run now keeps VCM between
0.87 and 1.15 V after the first microsecond. The divider draws about 8 µA
at tt instead of 2.7 µA, and the function testbench at tt (``signoff sim
signoff/toughsampler.toml function --corner tt``, schematic with the
extracted core) gives 138.1 µW of supply power against 125.6 µW before.

VCM still carries the charge of the top-plate switches' p-well (0.5 pF, raised
to VCM at every start of track), so at the sampling instant it sits about
40 mV below VDDA/2 at ss_cold and ss_hot in the sfdr testbench, the same in
every conversion.

The start-up testbench (``signoff sim signoff/toughsampler.toml startup``,
schematic) now loads VCM with 2.6 pF for the top plates and the well, and
gives 8.49 to 8.79 µs over the four corners against 10 µs, where the slow
supply ramp sets the figure. VCM ends at VDDA/2 within 0.1 mV.
