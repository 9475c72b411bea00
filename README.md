# toughsampler

toughsampler is a fully differential, flip-around sample-and-hold for the
10-bit, 1 MS/s ADC of a low-power microcontroller, on SKY130 at 1.8 V. A
microcontroller pin drives each input through about 1 kohm, and the held
output drives the next stage's 1 pF on each side. The input switches are
bootstrapped NMOS devices whose gate charge is compensated: a capacitor
equal to the input-following part of the gate-node parasitics is precharged
to the input while the switch is off, and returns that charge at turn-on, so
the switch Vgs stays constant over the input range. A static TEST pin turns
the amplifier into a unity-gain follower whose offset the production tester
reads at DC on ATP and ATN.

## 1. Blocks

The sampler is built from the leaf cells below, each one hand-written SPICE
subcircuit in `cells/`, and the phase generator in `rtl/`.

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
| ts_boot | bootstrap driver, 250 fF boot capacitor, cascoded discharge, kicked precharge switch for Ccomp |
| ts_core | input switches (6 um), Ccomp (13.5 fF), sampling capacitors (4 x 250 fF each side) |
| ts_flip | bootstrapped hold switches, top-plate reset to VCM, sampled input common mode (CMFB reference) |
| ts_ota | two-stage Miller OTA, continuous-time CMFB, output and first-stage shorts on PHR |
| ts_bias | beta-multiplier bias with start-up, VCM divider |
| ts_testsw | test-mode follower gates, tester gates and 20 kohm R_iso |
| ts_phase | phase generator, SystemVerilog on sky130_fd_sc_hd, synthesised by Yosys (`rtl/ts_phase.sv`) |

`cells/ts_top.spice` joins them into ts_top, the IP, which the testbenches
include. Its port list is given below.

| Port | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic 1.8 V supplies, common ground |
| VINP, VINN | input | differential input, 1.6 Vpp full scale, common mode VDDA/2 +/- 0.1 V |
| VOUTP, VOUTN | output | held output, valid at the fall of HOLD |
| CLK | input | 16 MHz clock, 16 slots per conversion |
| RST_N | input | active-low reset, every phase low |
| TEST | input | static test-mode select |
| ATP, ATN | output | test outputs, 10 pF tester load each |
| HOLD | output | high while VOUT settles, the ADC samples at its fall |

## 2. Results

Every figure below comes from the schematic (no layout is drawn yet), at the
corners of the specification, and was printed by the sign-off run
`signoff run signoff/toughsampler.toml` of this revision. Figures of the
real-number model and of an extracted layout do not exist yet.

The table below gives the worst figure of each row over the corners tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V,
-40 C), with mismatch where the row asks for it. It is the table printed by
the clean-clone run of `.ci/run` on commit 4d04d7f (`signoff run
signoff/toughsampler.toml`, verdict SIGNOFF OPEN). Every figure comes from the
schematic with estimated wire loads; no row has a figure from the model or
from an extracted layout yet, although the sfdr row names the extracted core.
The last nine rows are the project's own. Every row that is missed stands in
`signoff/pending` with its reason.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| SFDR, -1 dBFS sine near Nyquist, extracted core | at least 64 dB | 72.698 dB | ff_cold | met on the schematic |
| SFDR stretch at typical | at least 70 dB | 84.551 dB | tt | met on the schematic (stretch) |
| hold settling error after a full-scale step, differential | at most 0.78 mV | 0.35927 mV | tt | met on the schematic |
| sampling-switch Vgs spread over the input range | at most 40 mV | 13.889 mV | ss_cold | met on the schematic |
| integrated noise, differential rms, estimate from .noise plus kT/C | at most 250 uV | 212.2 uV | ss_hot | met on the schematic |
| offset sigma, input-referred, untrimmed | at most 2.5 mV | 1.3625 mV | tt, sigma of 30 samples | met on the schematic |
| test-mode offset into 10 pF minus clocked-mode offset, every sample | at most 1 mV | 0.47205 mV | tt sample 17 | met on the schematic |
| phase margin in test mode with the 10 pF tester load, every sample | at least 45 deg | 68.347 deg | tt sample 9 | met on the schematic |
| supply power clocked at 1 MS/s | at most 250 uW | 129.02 uW | tt | met on the schematic |
| held output minus sampled input, worst of 16 levels, typical | at most 3.125 mV | 0.35414 mV | tt | met on the schematic |
| held output minus sampled input, worst of 16 levels | at most 3.125 mV | 0.71461 mV | ff_cold | met on the schematic |
| differential loop phase margin in hold | at least 45 deg | 64.392 deg | ss_cold | met on the schematic |
| common-mode loop phase margin in hold | at least 45 deg | 80.379 deg | ff_cold | met on the schematic |
| bias start-up time after the supply ramp | at most 10 us | 8.38 us | ss_hot | met on the schematic |
| model SFDR on the transistor bench's record, typical | at least 64 dB | not measured |  | not measured (stretch) |
| model SFDR over a long record, parameters from this corner's blocks | at least 64 dB | not measured |  | not measured |
| phase generator bench failures | at most 0 | 0 | tt | met |
| unknown outputs after reset | at most 0 | 0 | tt | met |
| routing and DRC violations of the phase generator | at most 0 | not measured |  | not measured |
| worst slack at the slow corner, 5% derate | at least 0 ns | not measured |  | not measured |
| worst slack at the fast corner, 5% derate | at least 0 ns | not measured |  | not measured |
| held output of the right sign with either pin at either rail | at most 0 | 0 | tt | met on the schematic |
| error of the first in-range sample after a rail case | at most 3.125 mV | 39.402 mV | ss_cold | missed on the schematic |
| largest \|Vgs\|, \|Vgd\| or \|Vds\| held for 5 ns or more, each pin at either rail | at most 1.98 V | 2.7945 V | ff_cold | missed on the schematic |
| largest \|Vgs\|, \|Vgd\| or \|Vds\| during edges under 5 ns | at most 2.2 V | 2.8627 V | ff_cold | missed on the schematic |
| test-mode offset minus clocked-mode offset, nominal devices | at most 1 mV | 0.097816 mV | ss_cold | met on the schematic |
| phase margin in test mode with the 10 pF tester load, nominal devices | at least 45 deg | 59.875 deg | ss_cold | met on the schematic |
| output common mode in test mode entered with both pins at 0 V, off VDD/2 | at most 50 mV | 10.723 mV | ss_hot | met on the schematic |
| hold operating point of the loop-gain bench against its transient | at most 10 mV | 44.387 mV | ss_hot | missed on the schematic |
| hold operating point of the noise bench against its transient | at most 10 mV | 44.387 mV | ss_hot | missed on the schematic |

The sfdr testbench at tt gives the spectrum below (same run, 64 held
samples, -1 dBFS at 484.375 kHz).

![Spectrum of the held samples at tt](doc/sfdr_tt.png)

The charge-sharing compensation was checked by running the function
testbench at tt with and without Ccomp, on the revision before the top-plate
switches were widened (schematic): the input-switch Vgs spread over the 16
levels was 4.8 mV with Ccomp and 36.2 mV without (`doc/notes/compensation.rst`).

## 3. Sign-off

`signoff` is a required tool: it runs the testbenches at every corner and
mismatch sample and holds each figure to the specification. Only its last
line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, the list of open items, which also
names every part not built yet.

The two commands below run the main job and the tests.

| Command | What it does |
|---|---|
| `make sfdr-typical` | builds the phase generator, runs the sfdr testbench at tt and writes its spectrum to `doc/sfdr_tt.png` |
| `make test` | unit tests of the measurement code, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

The tools used are ngspice, Yosys (with read_slang), Icarus Verilog and
signoff from the machine image, and Python 3 with numpy, scipy, pytest and
matplotlib from PyPI (`requirements.txt`). `.ci/run` installs the Python
packages in a virtual environment and runs `make test`.

## 4. Run time

The phase generator as kit transistors costs about 20 s of CPU per simulated
microsecond in ngspice 45 (logic alone, tt, KLU, 2 ns step limit), and the
analog blocks about 2 to 3 s. The function testbench keeps the phase
generator as transistors and simulates 40 us, about 31 min of wall time per
corner in the CI run. The sfdr (67 us) and offset (50 mismatch samples)
testbenches run the same gate netlist as event-driven XSPICE gates with kit
buffers at the boundary (`ts_top_events`), about 20 min per sfdr corner. A
co-simulation through d_cosim was tried first and dropped, because it stalled
with step limits of 2 ns and less (`doc/notes/cosim_time_step.rst`).

The clean-clone run of `.ci/run` on commit 4d04d7f took 34 min 41 s of wall
time on 8 cores (237 min of CPU). The whole circuit benches need about four
times that on a 2-core machine.

## 5. Repository

The folders are used as follows.

| Folder | Contents |
|---|---|
| `cells/` | leaf cells and ts_top |
| `rtl/`, `scripts/` | phase generator, its synthesis to SPICE and its event-driven copy |
| `benches/` | ngspice testbenches; `function.sp`, `sfdr.sp` and `stress.sp` are generated by `benches/generate.py` |
| `benches/blocks/` | block-level design testbenches, not part of sign-off |
| `measure/` | post-processing of the testbenches (Python) |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests, logic testbenches, test inputs (`tests/cases/`) |
| `doc/` | design review, design notes, plots |
