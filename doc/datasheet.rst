.. ----------------------------------------------------------------------------
.. datasheet.rst : toughsampler, sample-and-hold for a 10-bit 1 MS/s ADC
.. ----------------------------------------------------------------------------

==================================================================
toughsampler: differential sample-and-hold, 10 bit, 1 MS/s, SKY130
==================================================================

1. Description
==============

toughsampler is a fully differential, flip-around sample-and-hold for the
10-bit, 1 MS/s ADC of a low-power microcontroller on SKY130 at 1.8 V. Each
input pin is sampled through a bootstrapped NMOS switch onto 1 pF by its
bottom plate, and the same capacitor is flipped around a two-stage Miller
amplifier to hold the sample for the next stage's 1 pF. The switch gate
charge is compensated: a 17.5 fF capacitor, sized against the
input-following part of the drawn gate node, is precharged to the input
while the switch is off and returns that charge at turn-on, so Vgs stays
nearly constant over the input range. A static TEST pin turns the amplifier into a unity-gain
follower whose offset a production tester reads at DC.

The headline figures at typical (tt, 1.8 V, 27 C, extracted core and
drivers) are an SFDR of 97.9 dB for a -1 dBFS sine at 484 kHz and a supply
power of 142 uW. Over the corners the lowest SFDR is 92.0 dB (ff_cold),
against the specification's 64 dB (sign-off run of commit 6cf16df).

The blocks are joined as in the following diagram.

::

   VINP -1k-+-[ts_core: switch, Ccomp]-BOTP-+-Cs-TOPP--+-[ts_ota]-+- VOUTP (1 pF)
            |         | GP                  |           |    ^     |
            |   [ts_boot x4]        [ts_flip: hold switches, top-plate reset,
   VINN -1k-+-[ts_core]-----------BOTN-    sampled input common mode]  +- VOUTN (1 pF)
   CLK 16 MHz -[ts_phase]- PH1E PH1 PH2 PHR HOLD    [ts_testsw: VOUTP-TOPP, VOUTN-TOPN,
   RST_N, TEST -^                [ts_bias]           ATP and ATN through R_iso]

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - ts_boot
     - bootstrap driver with a 250 fF boot capacitor, discharge through two
       cascodes, and a kicked NMOS and a PMOS that precharge Ccomp; one for
       each input and each hold switch; drawn
   * - ts_core
     - input switches (6 um / 0.15 um), Ccomp, sampling capacitors (4 x 250 fF
       each side, common centroid); drawn
   * - ts_flip
     - bootstrapped hold switches, top-plate reset to VCM in a p-well at VCM
       in track and VSS in hold, sampled input common mode as the CMFB
       reference
   * - ts_ota
     - two-stage Miller OTA, resistive output averaging for the common-mode
       loop, output and first-stage shorts on PHR
   * - ts_bias
     - beta-multiplier bias with start-up, VCM divider with 10 pF
   * - ts_testsw
     - test-mode follower gates, tester gates with 20 kohm R_iso
   * - ts_phase
     - phase generator, SystemVerilog on sky130_fd_sc_hd

2. Pins
=======

The pins of ts_top are given in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VDDD, VSS
     - supply
     - analog and logic supplies at the same level, common ground
   * - VINP, VINN
     - input
     - differential input, 1.6 Vpp full scale
   * - VOUTP, VOUTN
     - output
     - held output, valid at the fall of HOLD from the second conversion
       after RST_N rises
   * - CLK
     - input
     - 16 MHz clock, 16 slots of 62.5 ns per conversion
   * - RST_N
     - input
     - active-low reset, clears every phase
   * - TEST
     - input
     - static test-mode select
   * - ATP, ATN
     - output
     - test outputs for the tester, 10 pF load each
   * - HOLD
     - output
     - high while VOUT settles; the ADC samples at its fall

3. Operating conditions
=======================

The conditions under which every figure of this datasheet was simulated are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDDA = VDDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Input common mode
     - VDDA/2 - 0.1 V
     - VDDA/2
     - VDDA/2 + 0.1 V
   * - Input source impedance, each pin
     -
     - 1 kohm
     -
   * - Load, each output
     -
     - 1 pF
     -
   * - Conversion rate
     -
     - 1 MS/s
     -

4. Electrical characteristics
=============================

The table below gives each row of the specification with its limit, then one
line for each kind of run that measures it, with the run named in the Run
column. The four corners are tt (1.8 V, 27 C), ss at 1.62 V and -40 C or
85 C, and ff at 1.98 V and -40 C. Every transistor figure comes from the
extracted ts_core and ts_boot with the other cells as schematics, except the
core alone, which has schematic drivers. The sources are the sign-off run
``make signoff`` of commit 6cf16df (the sampler, ts_boot and ts_core
configurations, with the offset testbench's mismatch samples). The SFDR
mismatch sweep and the crossed corners (``make sfdr-mismatch``, ``make
crossed``) have not been run on these cells, so their lines say "not run".
The noise is an estimate from .noise plus kT/C, because ngspice has no
periodic noise analysis. The model's SFDR is given on the 64-sample record
without noise and on its long records with noise, at every corner.

.. include:: datasheet_characteristics.rst

5. Timing
=========

A rising edge of CLK starts a slot of 62.5 ns and its falling edge marks the
middle. The phases are registered outputs of ts_phase, as given in the
following table.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rises
     - Falls
     - Use
   * - PH1E
     - start of slot 1
     - start of slot 3
     - top-plate switches; the fall is the sampling instant
   * - PH1
     - start of slot 1
     - middle of slot 3
     - input switches, KICK of the hold drivers
   * - PH2
     - start of slot 5
     - middle of slot 0
     - hold switches, KICK of the input drivers (Ccomp precharge)
   * - HOLD
     - start of slot 5
     - start of slot 0
     - the ADC samples VOUT at the fall, 687.5 ns after PH2 rises
   * - PHR
     - middle of slot 0
     - start of slot 5
     - output and first-stage shorts

The precharge of Ccomp ends when PH2 falls, 156 ns before the sampling
instant. PH1 and PH2 never overlap: the phase generator as kit transistors
keeps at least 31.0 ns between them at every corner. TEST or RST_N clears
every phase asynchronously, and the first slot 0 starts at the second rising
edge of CLK after the release. The first conversion after power-up fails:
its held output is not valid and must be discarded. The phase generator was
placed and routed by the OpenROAD flow scripts on sky130hd (section 8).

6. Test mode
============

With TEST high every phase is cleared, the CMFB reference returns to VCM, and
transmission gates connect VOUTP to TOPP and VOUTN to TOPN, so the amplifier
is a unity-gain follower at the hold-mode input common mode. Further gates
bring VOUTP and VOUTN to ATP and ATN through 20 kohm each. The tester reads
ATP - ATN at DC into 10 pF on each pin. The test-mode offset stays within
0.62 mV of the clocked-mode offset for every mismatch sample at tt and
ss_hot, and the follower's phase margin with the tester load is at least
59.7 deg over the samples and the nominal ss_cold run (sign-off run of
commit 6cf16df). Entered with both pins at 0 V, the output common mode
settles within 3.7 mV of VDDA/2.

7. Typical performance curves
=============================

Every curve below was drawn by ``scripts/datasheet_curves.py`` (``make
datasheet``) from the runs named in its caption.

.. figure:: spectrum_tt.png

   Output spectrum at tt, -1 dBFS at 484 kHz. Left, the transistors (sfdr
   testbench, 64 held samples, extracted core and drivers); right, the
   model's long record (4096 samples with noise, parameters from the same
   corner's blocks). Sign-off run of commit 6cf16df.

.. figure:: switch_vgs.png

   Vgs of the P input switch at the sampling instant over the 16 static
   levels at tt: the extracted core with schematic drivers (``signoff run
   signoff/ts_core.toml``, commit 6cf16df) and the extracted driver on the
   schematic core with and without Ccomp (``signoff sim
   sweeps/compensation.toml switch`` on the same cells).

.. figure:: hold_settling.png

   Differential output in the hold after a full-scale step at tt, and its
   error to the settled level against the 0.78 mV limit (function testbench,
   extracted core and drivers, sign-off run of commit 6cf16df).

.. figure:: loop_gain.png

   Loop gain in hold at tt (differential, stability testbench) and in test
   mode with the 10 pF tester load at ss_cold with nominal devices (offset
   testbench), extracted core and drivers, sign-off run of commit 6cf16df.

8. Layout
=========

The input core ts_core is drawn by ``layout/ts_core.tcl``, a batch Magic
script that places the PDK's device generators. The eight 250 fF sampling
units stand in a common-centroid array with four dummies, the N half is the P
half turned by 180 degrees, and each Ccomp sits beside its switch. The core
measures 106.0 um x 42.8 um, passes Magic's and KLayout's DRC with no error
and matches its schematic in LVS.

.. image:: ts_core_layout.png

The bootstrap driver ts_boot is drawn by ``layout/ts_boot.tcl``. Its 30
transistors stand in one row with wiring channels above and below, the PMOS
devices in wells at VDD, at the boot capacitor's top plate t and at the
diodes' own nodes, and the boot, kick and ramp capacitors above the row. It
passes both DRC decks and LVS, and every testbench of the sampler simulates
its four instances extracted.

.. image:: ts_boot_layout.png

The phase generator is placed and routed by ``flow/run_flow.py`` through the
stock OpenROAD flow scripts on sky130hd in a 60 um x 60 um die, with slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners and a 5 % derate at
16 MHz. The routed block has no violation, and its worst slack is 0.57 ns at
the slow corner and 0.10 ns at the fast corner, both hold checks of the reset
synchroniser (sign-off run of commit 6cf16df). ts_flip, ts_ota, ts_bias and
ts_testsw are not drawn yet.

9. Model
========

The real-number model (``model/ts_sampler.sv``) carries the switch's gate
charge balance with the precharge level and the bottom plate's level before
turn-on, the tracking network, a top-plate state per half with the reset and
short conductances and VCM from the divider, the sampling instant on a moving
pin, the flip-around hold and the noise, with parameters fitted from this
corner's block simulations at every run. On the cells of commit 6cf16df its
SFDR on the transistor testbench's record is 80.0 dB at tt against 97.9 dB
for the transistors, and 4.1 to 27.8 dB below them at the other corners
(section 10). Its derivation and its comparison with the transistors are in
``doc/notes/model.rst``.

10. Open items
==============

The following items are open. Each stands in ``signoff/pending`` or is
recorded in the design notes.

* The stress rows are missed at ff_cold: 2.007 V held and 2.232 V on edges
  against 1.98 V and 2.2 V (sign-off run of commit 6cf16df). The held figure
  comes from the park node of the hold drivers and a few drivers' nodes that
  sit 3 to 27 mV past a rail, the edge figure from the input switches and
  the input-common-mode copy switches at turn-on
  (``doc/notes/boot_stress.rst``).
* The model is 4.1 to 27.8 dB pessimistic against the transistors, because
  its fitted sampling instant differs between the two halves and gives a
  second harmonic of -76 to -90 dBc that the transistors do not show.
* The top-plate common mode now settles in track at every corner, and SFDR
  is 92.0 dB at worst (ff_cold). The compensation reduces the Vgs spread of a
  near-Nyquist sine from 44.6 mV to 13.1 mV at tt on the drawn driver
  (drivers and core alone, ``doc/notes/compensation.rst``).
* ts_flip, ts_ota, ts_bias and ts_testsw are simulated as schematics with
  estimated wire loads.
