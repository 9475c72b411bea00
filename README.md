# toughsampler

toughsampler is a fully differential, flip-around sample-and-hold for the
10-bit, 1 MS/s ADC of a low-power microcontroller, on SKY130 at 1.8 V. A
microcontroller pin drives each input through about 1 kohm, and the held
output drives the next stage's 1 pF on each side. The input switches are
bootstrapped NMOS devices whose gate charge is compensated: a capacitor
equal to the input-following part of the gate-node parasitics is precharged
to the input while the switch is off, and returns that charge at turn-on, so
the switch Vgs stays constant over the input range. The track phase follows
the end of the precharge closely, so the compensation also holds for an input
that moves near Nyquist. A static TEST pin turns the amplifier into a
unity-gain follower whose offset the production tester reads at DC on ATP
and ATN.

## 1. Blocks

The sampler is built from the leaf cells below, each one hand-written SPICE
subcircuit in `cells/`, and the phase generator in `rtl/`. The input core
ts_core and the bootstrap driver ts_boot are drawn in Magic
(`layout/ts_core.tcl`, `layout/ts_boot.tcl`), and every testbench simulates
them extracted.

```
 VINP -1k-+-[ts_core: switch, Ccomp]-BOTP-+-Cs-TOPP--+-[ts_ota]-+- VOUTP (1 pF)
          |         | GP                  |           |    ^     |
          |   [ts_boot x4]        [ts_flip: hold switches, top-plate reset,
 VINN -1k-+-[ts_core]-----------BOTN-    sampled input common mode]  +- VOUTN (1 pF)
 CLK 16 MHz -[ts_phase]- PH1E PH1 PH2 PHR HOLD    [ts_testsw: VOUTP-TOPP, VOUTN-TOPN,
 RST_N, TEST -^                [ts_bias]           ATP and ATN through R_iso]
```

The cells are described in the following table.

| Cell | Contents |
|---|---|
| ts_boot | bootstrap driver, 250 fF boot capacitor, discharge through two cascodes, precharge of Ccomp by a kicked NMOS (gate parked at the input outside the kick, bounded by diodes) and a PMOS on the gate node; drawn |
| ts_core | input switches (6 um), Ccomp (17.5 fF), sampling capacitors (4 x 250 fF each side, common centroid with four dummies); drawn |
| ts_flip | bootstrapped hold switches, top-plate reset to VCM with the short in two mirrored halves, in a p-well at VCM in track and at VSS in hold, sampled input common mode (CMFB reference) returned to VCM in track by switches in their own well at VCM |
| ts_ota | two-stage Miller OTA, resistive output averaging and one error pair on the tail for the common mode, output and first-stage shorts on PHR |
| ts_bias | beta-multiplier bias with start-up, VCM divider (56 kohm seen from VCM, 10 pF) |
| ts_testsw | test-mode follower gates, tester gates and 20 kohm R_iso |
| ts_phase | phase generator, SystemVerilog on sky130_fd_sc_hd, synthesised by Yosys (`rtl/ts_phase.sv`) |

`cells/ts_top.spice` joins them into ts_top, the IP, which the testbenches
include. Its port list is given below.

| Port | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic 1.8 V supplies, common ground; VDDA and VDDD at the same level |
| VINP, VINN | input | differential input, 1.6 Vpp full scale, common mode VDDA/2 +/- 0.1 V |
| VOUTP, VOUTN | output | held output, valid at the fall of HOLD from the second conversion after RST_N rises |
| CLK | input | 16 MHz clock, 16 slots per conversion |
| RST_N | input | active-low reset, every phase low |
| TEST | input | static test-mode select |
| ATP, ATN | output | test outputs, 10 pF tester load each |
| HOLD | output | high while VOUT settles, the ADC samples at its fall |

The phases are registered outputs of ts_phase. A rising edge of CLK starts a
slot of 62.5 ns and its falling edge marks the middle. The phases are given
in the following table.

| Phase | Rises | Falls | Use |
|---|---|---|---|
| PH1E | start of slot 1 | start of slot 3 | top-plate switches, the fall is the sampling instant |
| PH1 | start of slot 1 | middle of slot 3 | input switches, KICK of the hold-switch drivers |
| PH2 | start of slot 5 | middle of slot 0 | hold switches, KICK of the input-switch drivers |
| HOLD | start of slot 5 | start of slot 0 | the ADC samples VOUT at the fall, 687.5 ns after PH2 rises |
| PHR | middle of slot 0 | start of slot 5 | output and first-stage shorts |

The Ccomp precharge of the input switches ends when PH2 falls, 156 ns before
the sampling instant. TEST or RST_N clears every phase asynchronously.

## 2. Results

The table below gives the worst figure of each row over the corners tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold
(1.98 V, -40 C), with mismatch where the row asks for it. It was printed by
the sign-off run `make signoff` of commit 6cf16df (`signoff run
signoff/toughsampler.toml`). Every transistor testbench simulates ts_core and
the four ts_boot drivers as extracted from their layouts (capacitance only)
and the other cells from their schematics with estimated wire loads. signoff
labels such a row "on the schematic", because those cells are not drawn. The
model rows come from the real-number model with parameters fitted from the
same corner's block simulations, and the flow rows from the phase generator
routed by the OpenROAD flow scripts. The rows after the flow rows are the
project's own. Every row that is missed stands in `signoff/pending` with its
reason. The two stress rows are missed, and the model is 4.1 to 27.8 dB below
the transistors, so the four goals on its agreement (model_agreement_db at
tt, at most 3 dB, and one for each other corner) are missed and pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| SFDR, -1 dBFS sine near Nyquist, extracted core | at least 64 dB | 91.999 dB | ff_cold | met on the schematic |
| SFDR stretch at typical | at least 70 dB | 97.863 dB | tt | met on the schematic (stretch) |
| hold settling error after a full-scale step, differential | at most 0.78 mV | 0.0065398 mV | ff_cold | met on the schematic |
| sampling-switch Vgs spread over the input range | at most 40 mV | 22.327 mV | ff_cold | met on the schematic |
| integrated noise, differential rms, estimate from .noise plus kT/C | at most 250 uV | 203.11 uV | ss_hot | met on the schematic |
| offset sigma, input-referred, untrimmed | at most 2.5 mV | 1.5236 mV | tt, sigma of 30 samples | met on the schematic |
| test-mode offset into 10 pF minus clocked-mode offset, every sample | at most 1.0 mV | 0.61026 mV | tt sample 4 | met on the schematic |
| phase margin in test mode with the 10 pF tester load, every sample | at least 45 deg | 66.559 deg | tt sample 19 | met on the schematic |
| supply power clocked at 1 MS/s | at most 250 uW | 142.29 uW | tt | met on the schematic |
| held output minus sampled input, worst of 16 levels, typical | at most 3.125 mV | 0.36809 mV | tt | met on the schematic |
| held output minus sampled input, worst of 16 levels | at most 3.125 mV | 0.41961 mV | ff_cold | met on the schematic |
| differential loop phase margin in hold | at least 45 deg | 63.785 deg | ss_cold | met on the schematic |
| common-mode loop phase margin in hold | at least 45 deg | 68.761 deg | ff_cold | met on the schematic |
| bias start-up time after the supply ramp | at most 10 us | 8.79 us | ss_hot | met on the schematic |
| model SFDR on the transistor bench's record, typical | at least 64 dB | 80.021 dB | tt | met on the schematic (stretch) |
| model SFDR over a long record, parameters from this corner's blocks | at least 64 dB | 76.437 dB | ss_cold | met on the schematic |
| phase generator bench failures | at most 0 | 0 | tt | met |
| unknown outputs after reset | at most 0 | 0 | tt | met |
| routing and DRC violations of the phase generator | at most 0 | 0 | tt | met |
| worst slack at the slow corner, 5% derate | at least 0 ns | 0.5734 ns | tt | met |
| worst slack at the fast corner, 5% derate | at least 0 ns | 0.1035 ns | tt | met |
| held output of the right sign with either pin at either rail | at most 0 | 0 | tt | met on the schematic |
| error of the first in-range sample after a rail case | at most 3.125 mV | 0.21215 mV | ff_cold | met on the schematic |
| largest \|Vgs\|, \|Vgd\| or \|Vds\| held for 5 ns or more, each pin at either rail | at most 1.98 V | 2.007 V | ff_cold | missed on the schematic |
| largest \|Vgs\|, \|Vgd\| or \|Vds\| during edges under 5 ns | at most 2.2 V | 2.2322 V | ff_cold | missed on the schematic |
| test-mode offset minus clocked-mode offset, nominal devices | at most 1.0 mV | 3.1847e-09 mV | ss_cold | met on the schematic |
| phase margin in test mode with the 10 pF tester load, nominal devices | at least 45 deg | 59.749 deg | ss_cold | met on the schematic |
| held output minus sampled input, three levels at each end of the input common-mode range | at most 3.125 mV | 0.42905 mV | ff_cold | met on the schematic |
| hold settling error after a full-scale step at each end of the input common-mode range | at most 0.78 mV | 0.027545 mV | ff_cold | met on the schematic |
| non-overlap of PH1 and PH2 from the phase generator as kit transistors | at least 20 ns | 31.034 ns | ss_cold | met on the schematic |
| held output minus sampled input with the phase generator as kit transistors | at most 3.125 mV | 0.24497 mV | ff_cold | met on the schematic |
| output common mode in test mode entered with both pins at 0 V, off VDD/2 | at most 50 mV | 3.6342 mV | ss_hot | met on the schematic |
| hold operating point of the loop-gain bench against its transient | at most 10 mV | 2.9885 mV | ss_hot | met on the schematic |
| hold operating point of the noise bench against its transient | at most 10 mV | 2.9885 mV | ss_hot | met on the schematic |
| SFDR, -1 dBFS sine near Nyquist, ss cold | at least 64 dB | 104.22 dB | ss_cold | met on the schematic |
| model SFDR on the transistor bench's record, ss cold | at least 64 dB | 76.383 dB | ss_cold | met on the schematic |
| SFDR, -1 dBFS sine near Nyquist, ss hot | at least 64 dB | 106.93 dB | ss_hot | met on the schematic |
| model SFDR on the transistor bench's record, ss hot | at least 64 dB | 85.072 dB | ss_hot | met on the schematic |
| SFDR, -1 dBFS sine near Nyquist, ff cold | at least 64 dB | 91.999 dB | ff_cold | met on the schematic |
| model SFDR on the transistor bench's record, ff cold | at least 64 dB | 87.902 dB | ff_cold | met on the schematic |

The datasheet (`doc/datasheet.rst`) gives every row with its spread over the
corners, the mismatch runs, the crossed corners and the model.

The drawn blocks are judged alone by their own configurations of kind
analog: DRC in KLayout and Magic with no error, LVS matched, and the Vgs
spread of the 16 static levels on the `switch` testbench. `signoff run
signoff/ts_boot.toml` holds both drivers and the core extracted and gives
26.4 mV at ff_cold at worst (tt 16.1, ss_cold 6.9, ss_hot 7.8 mV) against
40 mV. `signoff run signoff/ts_core.toml` holds the extracted core with the
drivers as schematics, whose gate node lacks the drawn driver's wiring, so
there Ccomp over-compensates and the spread is 31.5 mV at ss_cold at worst.
Both give SIGNOFF PASS, with both planted faults of the core caught (`make
signoff` of commit 6cf16df). The core measures 106.0 x 42.8 um and the
driver 56.8 x 29.4 um.

![Drawn ts_core](doc/ts_core_layout.png)

![Drawn ts_boot](doc/ts_boot_layout.png)

The spectrum at tt is shown below, on the left from the sfdr testbench (64
held samples, -1 dBFS at 484.375 kHz, the extracted core and drivers) and on
the right from the model's long record with noise, both from the same run
(`scripts/datasheet_curves.py`).

![Spectrum at tt, transistors and model](doc/spectrum_tt.png)

The second and third harmonics and the switch Vgs spread at the sampling
instants of the sine, which the sfdr testbench prints beside SFDR, are given
in the following table (same run, extracted core and drivers). The top
plates' common mode now settles in track at every corner, and the third
harmonic at tt and ff_cold comes from the switch's resistance, which the
larger drawn gate node raised by lowering Vgs by about 0.1 V.

| Corner | SFDR | HD2 | HD3 | Vgs spread, sine | Vgs spread, 16 levels |
|---|---|---|---|---|---|
| tt | 97.9 dB | -144.0 dBc | -97.9 dBc | 14.9 mV | 11.5 mV |
| ss_cold | 104.2 dB | -128.8 dBc | -104.2 dBc | 13.1 mV | 2.5 mV |
| ss_hot | 106.9 dB | -144.3 dBc | -106.9 dBc | 17.5 mV | 2.9 mV |
| ff_cold | 92.0 dB | -137.8 dBc | -92.0 dBc | 21.7 mV | 22.3 mV |

The compensation was checked by `make compensation`, which runs the switch
benches and the sfdr testbench on the drawn driver with the core with and
without Ccomp (`doc/sweeps.rst`, section 4). At tt the static spread over the
16 levels is 14.2 mV with Ccomp and 62.4 mV without, and the spread at the
sampling instants of the near-Nyquist sine 12.2 mV against 44.9 mV (12.5
against 32.6 mV at ss_cold). The drawn driver puts 12.7 fF of
input-following capacitance on its gate node, so without Ccomp the switch
would miss the 40 mV limit. The one-sided term that made the sine worse with
Ccomp in the earlier design was the precharge, which fell up to 0.56 V short
of a pin that rose during KICK; a PMOS precharge switch on the gate node now
carries the top of the range (`doc/notes/compensation.rst`).

The real-number model (`model/ts_sampler.sv`, `doc/notes/model.rst`) takes
its parameters at every run from three block decks of the same corner. Each
half carries a top-plate state stepped through PH1E with the reset and short
conductances, VCM comes from the divider, and the sampling instant is fitted
on a moving pin. Its SFDR on the transistor record is given in the following
table with its long records (4096 samples with noise, the worse of 484.1 kHz
and 97.9 kHz), from the same run. The model's Vgs spread of the sine agrees
with the transistors within 3.6 mV at every corner, but its SFDR is 4.1 to
27.8 dB pessimistic. Its second harmonic comes from a sampling instant that
the fit finds unequal on the two halves (by 0.25 ns per volt at tt), which
the transistors, at -129 to -144 dBc, do not show. The agreement goals are
therefore missed and pending.

| Corner | SFDR, transistors | SFDR, model | HD2 / HD3, model | Long records, model |
|---|---|---|---|---|
| tt | 97.9 dB | 80.0 dB | -80.0 / -85.0 dBc | 80.1 dB |
| ss_cold | 104.2 dB | 76.4 dB | -76.4 / -89.0 dBc | 76.4 dB |
| ss_hot | 106.9 dB | 85.1 dB | -85.1 / -89.7 dBc | 84.9 dB |
| ff_cold | 92.0 dB | 87.9 dB | -89.7 / -87.9 dBc | 87.5 dB |

The phase generator was placed and routed by `flow/run_flow.py` through the
stock OpenROAD flow scripts on sky130hd (60 x 60 um die, slow and fast
corners, 5 % derate, 16 MHz): no routing or DRC violation, worst slack
0.57 ns at the slow corner and 0.10 ns at the fast corner, both hold checks
of the reset synchroniser (`doc/notes/flow_phase.rst`).

The sweeps outside CI (crossed corners, mismatch, the ends of the input
common-mode range) are recorded in `doc/sweeps.rst`.

## 3. Sign-off

`signoff` is a required tool: it runs the testbenches at every corner and
mismatch sample and holds each figure to the specification. Only its last
line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, the list of open items, which also
names every part not built yet.

The commands are given in the following table. The first two are the main
job and the tests.

| Command | What it does |
|---|---|
| `make sfdr-typical` | builds the Python environment, the phase generator and the GDS of the drawn cells, runs the sfdr testbench at tt and writes its spectrum to `doc/sfdr_tt.png` |
| `make test` | unit tests of the measurement code, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make layout-png` | draws the layout pictures of the core and the driver into `doc/ts_core_layout.png` and `doc/ts_boot_layout.png` |
| `make crossed` | each block's shortest testbench at six crossed corners and the sfdr testbench at ff, 1.62 V, 85 C, table in `doc/crossed_corners.rst` |
| `make sfdr-mismatch` | the sfdr testbench over five fixed mismatch seeds at tt |
| `make sfdr-range` | the sfdr testbench at both ends of the input common-mode range at ss_cold, ss_hot and ff_cold |
| `make compensation` | the drawn driver on the core with and without Ccomp: static, scrambled-order and sine Vgs spread with the separated slopes, SFDR, HD2 and HD3, on the transistors and on the model |
| `make datasheet` | the datasheet's characteristics table (`doc/datasheet_characteristics.rst`) and curves from the runs of the targets above |

The tools used are ngspice, Yosys (with read_slang), Icarus Verilog,
Verilator, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Magic,
Netgen, KLayout and signoff from the machine image, and Python 3 with numpy,
scipy, pytest and matplotlib from PyPI (`requirements.txt`). `.ci/run` stops
with a message when one of them is missing. The Makefile
builds the Python environment in `build/venv` from `requirements.txt` and
runs every Python step in it, signoff's post commands too. `.ci/run` calls
`make test`.

## 4. Run time

The phase generator as kit transistors costs about 35 s of CPU per simulated
microsecond in ngspice 45 together with the analog blocks, so the long
testbenches run the same gate netlist as event-driven XSPICE gates with kit
buffers at the boundary (`ts_top_events`). The `function` testbench is a
command (`benches/run_function.py`) that runs two decks side by side on the
corner's netlists: `function.sp` (57 us with event-driven logic, 10 to 13 min)
and `function_logic.sp` (4.5 us with the phase generator as kit transistors,
for power, the phases' non-overlap and one held sample). Both instances in
one deck cost about five times more, because the transistor logic stays in
the matrix after its clock stops.

The model testbench runs its three block decks one after the other, about
5 min of wall time and CPU a corner at tt on an idle machine, and its
planted fault runs it again at every corner. The OpenROAD flow of the phase
generator takes about 2 min 14 s of wall time and 2.8 CPU-minutes on two
threads.

The clean-clone run of `.ci/run` on commit a87a9d2 took 44 min 26 s of wall
time on 8 cores and 287 min of CPU (user and system time of the whole run,
from `/usr/bin/time`), with an empty HOME and nothing else running. Its
sign-off of the sampler spent 34.0 min on the testbenches and 7.6 min on the
planted faults. The run is past the 30-minute aim on 8 cores and the
200 CPU-minute aim. On a 2-core machine the same CPU time needs about
144 min, past the 120-minute limit of a landing there.

## 5. Repository

The folders are used as follows.

| Folder | Contents |
|---|---|
| `cells/` | leaf cells and ts_top |
| `layout/` | Magic scripts of the drawn ts_core and ts_boot and the layout picture script |
| `rtl/`, `scripts/` | phase generator, its synthesis to SPICE and its event-driven copy, the crossed-corner table, the datasheet's table and curves |
| `model/` | real-number SystemVerilog model of the sampler and its Verilator testbench |
| `flow/` | OpenROAD flow script, configuration and constraints of the phase generator |
| `benches/` | ngspice testbenches and the command testbenches `run_function.py` and `run_model.py` (the model's block decks `model_*.sp`); `function.sp`, `function_logic.sp`, `sfdr.sp` and `stress.sp` are generated by `benches/generate.py` |
| `benches/blocks/` | block-level design testbenches, not part of sign-off |
| `measure/` | post-processing of the testbenches (Python) |
| `signoff/` | sign-off configurations, the locked limits and the list of open items |
| `sweeps/` | configurations of the sweeps outside CI |
| `tests/` | unit tests, logic testbenches, planted faults, test inputs (`tests/cases/`) |
| `doc/` | datasheet, design review, design notes, sweep records, plots |
