# danpong

danpong is a rail-to-rail ping-pong auto-zero operational amplifier for the IHP SG13G2 process,
delivered as a hard macro. It buffers microcontroller pins into an ADC as a unity-gain follower
from 0.1 V to VDD - 0.1 V on a 3.0 to 3.6 V supply, with THD below -60 dB at 20 kHz over nearly
the whole range. Two identical halves take turns: while one carries the signal, the other stores
its own offset on two capacitors, and every 2.5 us they swap. A small sequencer on the 1.2 V core
supply makes the four switch phases from a 1.6 MHz clock and orders the wake-up from power-down.

The analog blocks use the 3.3 V sg13_hv MOS devices and cap_cmim capacitors. The sequencer is
SystemVerilog synthesised onto sg13g2_stdcell.

## Block diagram

```
             VDD domain                                        VCORE domain
  IREF --> [ danpong_bias ] --VBN/VBNC/VBP/VBPC/VMID--+      CLK --> [ danpong_sequencer ] --> READY
                 |  NOCORE, CORE_RST -----------------|----------------^        |
                 |                                    |                         | PH1..PH4, REL, EN
                 v                                    |                         v
           [ danpong_driver x6 ] <--------------------|------------------------+
                 | PH1H..PH4H, RELH, ENH (and complements)
                 v
  INP ---+--> [ danpong_half A ] --X--+--> [ danpong_output ] --+--> OUT
         |                            |         |  VZ           |
         +--> [ danpong_half B ] --X--+         +-- to both     |
  INN <--------------------------------------------------------+   (INN tied to OUT outside)
```

Each half (danpong_half) contains an nMOS-input and a pMOS-input folded-cascode
transconductor (danpong_ota_n, danpong_ota_p), their switches and offset capacitors
(danpong_switches) and the gm steering (danpong_steering). The half is drawn: `make layout`
builds it in Magic from the kit's device generators (layout/danpong_half.tcl), and every bench of
the whole circuit simulates its extracted netlist, as both halves of the top level are this one
cell. The output stage (danpong_output) is a class-AB stage
with Cc, a nulling resistor and the VZ buffer. One driver channel per phase shifts the 1.2 V
phases to complementary VDD gates and rests off while VCORE is absent.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| INP, INN | input | VDD | inputs, 0 to VDD |
| OUT | output | VDD | output, high-impedance in power-down |
| IREF | input | VDD | 2 uA reference current, sunk by the macro, in power-down too (not in the power-down current figure) |
| CLK | input | VCORE | 1.6 MHz clock |
| PD | input | VCORE | power-down, high is off, asynchronous |
| READY | output | VCORE | high once the output is released |
| VDD, VCORE, VSS | supply | | 3.0 to 3.6 V, 1.2 V +-10%, ground |

The top-level subcircuit is `.subckt danpong INP INN OUT IREF CLK PD READY VDD VCORE VSS` in
cells/danpong.spice.

## Results

The full table, with min, typ and max of every row over the corners and mismatch samples, the
stretch rows, the rows not met and the curves, is in the datasheet, doc/datasheet.rst. The
figures below are from the second release run of 2026-12-26 (`signoff run --release` on each
configuration, outside CI), with the drawn half extracted (capacitance only) in every bench of
the whole circuit and the bias, drivers and output stage as schematics. In that run the follow
run at ss_cold stopped (Design failures, Stop at the release of CORE_RST in offset); the follow
deck was fixed, and the rows function, function_handovers, nonoverlap_min and nonoverlap_max come from `signoff sim
signoff/danpong.toml follow --corner tt,ss_cold,ff_hot` on the committed project of the same
day, every other row from the release run. Mismatch figures are the
worst of the row's fixed-seed samples. The design failure notes (doc/failures.rst) give the cause
of each miss, and signoff/pending lists every row that is not met, with its reason.

The last lines of that release run were:

```
SIGNOFF FAIL danpong (not signed off): 1 passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS danpong_half: 6 passed; not applicable: lef, rebuilt, goals
```

The whole circuit fails at release because two of its rows stand open on the pending list,
those marked pending in the tables below, and because the follow rows (function,
function_handovers, nonoverlap_min, nonoverlap_max) had no figure at ss_cold in that run; 25 of
its 31 items passed. Four of its five planted faults were caught; the fifth,
clamp_gate_on_release, is judged by the row function, which had failed without the fault, so
that run could not judge it. The drawn half's layout fault was caught.

| row | limit | tt | ss_cold | ff_hot | state | source |
|---|---|---|---|---|---|---|
| function | at most 5 mV | 3.11 mV | 2.38 mV | 4.38 mV | met | follow, extracted half |
| thd | at most -60 dB | -72.8 dB | -71.1 dB | -77.4 dB | met | thd, extracted half |
| thd_mismatch (5 samples at tt) | at most -60 dB | -72.5 dB | | | met | thd, extracted half |
| offset (8 samples a corner) | at most 0.5 mV | 0.104 mV | 0.113 mV | 0.106 mV | met | offset, extracted half |
| phase_margin | at least 55 deg | 72.8 deg | 79.3 deg | 67.7 deg | met | loop, extracted half |
| unity_gain | at least 3 MHz | 4.40 MHz | 5.06 MHz | 3.99 MHz | met | loop, extracted half |
| quiescent_current | at most 700 uA | 487 uA | | | met | supply, extracted half |
| powerdown_current | at most 2 uA | 0.48 uA | 0.41 uA | 1.17 uA | met | powerdown, extracted half |
| wakeup | at most 20 us | 9.68 us | 10.18 us | 11.25 us | met | wakeup, extracted half |
| autozero_stability | at least 55 deg | 89.9 deg | 90.0 deg | 89.9 deg | met | autozero |
| output_stage_loop | at most 0.9 | 0.53 | 0.53 | 0.54 | met | output_loop |
| bias_startup | at most 5 us | 3.08 us | 3.51 us | 2.75 us | met | startup, extracted half |
| half_offset (drawn half, 8 samples) | at most 0.5 mV | 0.122 mV | | | met | half, extracted |
| model_agreement | within 3 dB | 0.94 dB | | | met | model |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0, 0 | | | met | sequencer, Icarus |
| flow_routing, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | 0, 0.294 ns, 0.124 ns | | | met | flow, OpenROAD |
| thd_1k (stretch) | -72 dB | -98.4 dB | -96.9 dB | -101.3 dB | stretch, met | model |
| noise (stretch, .noise estimate) | 80 nV/rtHz | 50.7 | 41.6 | 55.9 | stretch, met | noise, extracted half |

The project's own rows, from the design review and the plan:

| row | limit | tt | ss_cold | ff_hot | state | bench |
|---|---|---|---|---|---|---|
| nonoverlap_min | at least 1 ns | 4.20 ns | 4.76 ns | 3.65 ns | met | follow |
| nonoverlap_max | at most 10 ns | 4.33 ns | 5.06 ns | 3.74 ns | met | follow |
| gm_flatness | at most 15% | 11.4% | 13.3% | 11.3% | met | gm |
| powerdown_out_leakage | at most 1 uA | 0.6 nA | 0.3 nA | 26.9 nA | met | powerdown |
| pd_op_converged | the power-down operating point converges | yes | yes | yes | met | powerdown |
| bias_copy_error | at most 2% | 0.12% | 0.10% | 0.19% | met | supply |
| startup_ready_held | at most 0.1 of VCORE | 1.4e-6 | 1.9e-6 | 4.7e-6 | met | startup |
| dwell_first_phase (drawn half, each rail) | at most 0.5 mV | 0.265 mV | 0.257 mV | 0.090 mV | met | dwell |
| unity_gain_slow_hot (ss MOS, 3.0 V, 85 C) | at least 3 MHz | | 3.19 MHz | | met | loop, extracted half |
| wakeup_out_idle | at most 1 uA | 6.2 uA | 5.3 uA | 7.4 uA | pending | wakeup |
| offset_first_phase (8 samples at tt) | at most 0.5 mV | 1.58 mV | | | pending | offset |

Every row now has a figure at every corner it names. The startup, powerdown and supply runs,
which stopped with "timestep too small" before, were traced to the model evaluation that ran
away, and their decks now step finely across exactly those edges (Design failures, Stops at the
release of CORE_RST and at clock edges). The first release run of 2026-12-26 took 90 minutes on 8
cores for the whole circuit (59 for its rows, 31 for its planted faults, which shared the cores
with other runs), and 424.2 CPU-minutes of analysis, against the 30 minutes and 200 CPU-minutes
that the project allows (the second release run of 2026-12-25, 50 minutes and 278.9; the second
release run of 2026-12-26, 73 minutes and 416.6, with other runs sharing the cores for part of it); all are
listed, with the model bench's 774 s at tt against the 5 CPU-minute budget of a bench run.

`make crossings` runs each block's shortest bench at the crossings of the specification's
ranges, outside CI; doc/crossings.rst holds what it printed.

## Real-number model and the sequencer's benches

model/danpong_model.sv models the whole follower in real numbers, on the sequencer's own RTL
(doc/model.rst gives its equations). The bench `model` takes its parameters from block runs at
the corner it runs at, simulates the thd bench's 20 kHz record on transistors in the same run,
and prints the difference of the two THDs, the model's THD at 1 kHz and the spread of each
half's gm. tests/sequencer/ holds the sequencer's self-checking testbench around the model and
its reset test, which starts every flop unknown; both run in Icarus through the bench
`sequencer` (`make sequencer-bench`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. `make test`
runs the own tests and then `signoff run` on every configuration in signoff/, which simulates
every bench at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where a row
asks for it, and holds each figure to the locked limits. There are two configurations:
signoff/danpong.toml holds the whole circuit's rows, and signoff/danpong_half.toml holds the drawn
half, with the kit's DRC, LVS against the schematic, a capacitance-only extraction, its own offset
row and its planted layout fault. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending, which `make test` prints at the end.

## Building and testing

| command | what it does |
|---|---|
| `make` | builds the sequencer netlists and the drawn half, runs every bench at typical and prints every row's state |
| `make layout` | the drawn half, build/layout/danpong_half.gds, and its picture doc/danpong_half.png |
| `make test` | the own tests, `signoff run` on each configuration, then signoff/pending |
| `make selftest` | the tests of the measurement code and of the model's equations |
| `make sequencer-bench` | the sequencer's testbench and reset test in Icarus, around the real-number model (model/danpong_model.sv) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst |
| `make flow` | the sequencer placed and routed by the stock OpenROAD flow, its three figures and doc/danpong_sequencer_routed.png |
| `make wakeup-ic` | wake-up with the offset capacitors starting at 0 V and at VDD, recorded in "Wake-up from charged offset capacitors" |
| `make datasheet-plots RUN=... NAME=...` | the datasheet's curves from a sign-off run's folder (gnuplot), PLOTS="offset loop wakeup thd" picks some |
| `make datasheet-table RUN=... NAME=...` | the datasheet's figure tables from the same run's values |

The build needs ngspice, Yosys, Icarus Verilog, OpenSTA, tclsh, Magic and the IHP SG13G2 kit under
`$PDK_ROOT`; `make` stops with the name of whatever is missing. `.ci/run` installs the Debian
packages it uses and calls `make test`.

## Sequencer place and route

The sequencer is also placed and routed by the stock OpenROAD-flow-scripts flow of the
ihp-sg13g2 platform in `$FLOW_HOME`. `tclsh flow/danpong_sequencer.tcl` runs it from synthesis
to the final stage with flow/config.mk and flow/danpong_sequencer.sdc, on a 140 by 140 um die,
and keeps every output under build/flow/. It then times the final database with its extracted
parasitics, one Liberty corner at a time (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C),
with the 5% derate of the constraints, and prints three lines:

```
route_violations = 0
slack_slow_ns = 0.294
slack_fast_ns = 0.124
```

route_violations counts the DRC violations and antenna-violating nets left after detailed
routing, and each slack is the worst of setup and hold at its corner. PD and CORE_RST are
asynchronous and are not timed, so the worst slack is a hold check between the two reset
synchroniser flops. The script exits non-zero when the flow fails, when a report is missing, or
when a cell of the delay chain is lost on the way. The bench `flow` in signoff/danpong.toml
runs it for the rows flow_routing, flow_slack_slow and flow_slack_fast. The whole flow takes
about 40 s on two threads. `make flow` also draws doc/danpong_sequencer_routed.png from the
final GDS with KLayout (flow/danpong_sequencer_png.py). The flow needs OpenROAD, KLayout and
the flow scripts, which are not part of `make tools`.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| layout/ | the Magic script of the drawn half and the script of its picture |
| rtl/ | the sequencer |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| benches/ | one ngspice deck per bench |
| scripts/ | sequencer synthesis and netlisting, bench post-processing, measurement code |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurement code and the model, their input files, the sequencer's testbench and reset test, the planted faults |
| doc/ | datasheet with its generated tables and curves, the model, design review table, design failures, recorded runs, the picture of the drawn half |
