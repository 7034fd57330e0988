# emmer-lift

emmer-lift is a hard-macro light-harvesting charge pump on SKY130 for a battery-free wearable.
It lifts an on-chip photodiode at 0.40 V, seen through 1 kohm, to the chip's storage rail and
delivers at least 0.5 uA into that rail held at 1.15 V. Asleep it draws below 10 nA, and after EN
it returns to full current within 40 clock cycles.

The core is a three-stage Dickson pump in two antiphase branches whose charge-transfer switches
are static and gated from the neighbouring stage. A third non-overlapping phase, clk3, shorts the
two bottom-plate groups before each transition (charge reuse). Tapered drivers take the bottom
plates' charge from the photodiode node, a three-phase non-overlap generator runs from VOUT, and
isolation switches cut the output and the clock rail in sleep. A SystemVerilog sequencer gates
the clock on EN and raises READY after a counted wake-up; it starts the clock first and closes the
output's isolation switch (ISO_ON) a counted number of cycles later, so that the wake-up draws
little from the storage.

A cold start lets the macro start from an empty storage on VPV alone: a current-starved ring
oscillator on VPV (cs_osc) clocks a chain of latched doubler stages (cs_pump) straight into VOUT.
A detector on VOUT (vout_detect) raises VOUT_OK, the chip's power-good, once VOUT has passed its
rising threshold, and stops the cold start; PON stops it too, so the cold start never runs beside
the main pump.

```
                                                    VPV (0.35..0.45 V through 1 kohm)
                                                        |                         |
          +----------+  CKG  +-----------+ P1, P2 +-----------+  BPA, BPB  +--------------+
CLK ----->|          |------>| phase_gen |------->| bp_driver |----------->| dickson_core |
EN ------>| wake_seq |       |  on VCK   |   P3   |  A and B  |            | 3 stages,    |
RESET_N ->|  on VDDD |       |           |---+    +-----------+            | 6 x 20 pF    |
READY <---|          |       +-----------+   +------------------------->  | reuse switch |
          +----------+        ^ REUSE_EN                                 +--------------+
               | PON                                                            | VCORE
               |             +-----------------------------------+              |
               +------------>|            iso_switch             |<-------------+
               | ISO_ON      | VDDA -> VCK header, VCORE -> VOUT |--------------+---------> VOUT
               +------------>+-----------------------------------+              |
                                                                                |
          VPV --+-------------------------------+                               |
                |                               |                               |
          +-----------+  CS_CK, CS_CKB    +-----------+                         |
          |  cs_osc   |------------------>|  cs_pump  |-------------------------+
          |  on VPV   |                   | 4 latched |                         |
          +-----------+                   |  stages   |                         |
                ^ STOP = VOUT_OK or PON   +-----------+                         |
                |                 +-------------+                               |
                +-----------------| vout_detect |<------------------------------+
                      PON ------->|   on VOUT   |-------------------------------------> VOUT_OK
                                  +-------------+
```

## Results

From `signoff run signoff/emmer_lift.toml` in the CI run of 2026-12-23 (`.ci/run` on a clean
clone of commit 470f6eb, wall time 3252 s). That run ended SIGNOFF FAIL: signoff read the
out_of_reach entries of iout_high_vout as file names and stopped its spec check, and the fault
gate_drivers_on_vck no longer applied to the staged-wake iso_switch; both are mended since and
the run is not yet repeated. The figures below are the benches' own, from that run's folders. Every analog row of the main pump ran on the core
extracted from its layout (C only) and the other blocks, the cold start and the detector among
them, as schematics with their estimated wire loads. Mismatch is 8 fixed-seed samples at tt. The
model's figures come from emmer_lift/model.py with parameters from block runs on the same netlist
at each corner.

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| pump_tt, iout (VOUT 1.15 V) | >= 0.5 | uA | 0.966 | 0.601 | 0.681 | met, extracted core |
| iout_mismatch (worst of 8) | >= 0.5 | uA | 0.961 | | | met, extracted core |
| efficiency (efficiency_stretch >= 45 at tt) | >= 35 | % | 60.8 | 57.0 | 46.3 | met, extracted core |
| reuse_gain | >= 0.5 | % | 1.49 | | | met, extracted core |
| wakeup (wakeup_stretch <= 20), VOUT 1.10 V | <= 40 | cycles | 11 | 18 | 9 | met, extracted core |
| pdown, VOUT 1.6 V | <= 10 | nA | 0.241 | 0.721 | 2.53 | met, extracted core |
| iclk | <= 0.3 | uA | 0.144 | | | met, extracted core |
| model_agreement (model against transistors) | <= 10 | % | 2.0 | 3.0 | 8.6 | met, model against extracted core |
| seq_bench, seq_unknown | 0 | | 0, 0 | | | met, RTL and kit-cell netlist |
| seq_route | 0 | | 0 | | | met, stock flow |
| seq_setup_slow, seq_hold_slow (ss_n40C_1v28) | >= 0 | ns | 43.11, 1.305 | | | met, stock flow, 5 % derate |
| seq_setup_fast, seq_hold_fast (ff_n40C_1v65) | >= 0 | ns | 48.15, 0.080 | | | met, stock flow, 5 % derate |
| iout_low_vout (project's row, VOUT 1.0 V) | >= 0.5 | uA | 1.061 | 0.529 | 1.090 | met, extracted core |
| iout_high_vout (project's row, VOUT 1.6 V, VPV 0.45 V) | >= 0 | uA | 0.109 | 0.217 | -0.326 | unmet at ff_hot, out_of_reach, pending |
| seq_runt (project's row, VDDD 1.0 and 1.6 V) | 0 | pulses | 0 | 0 | 0 | | | sequencer on transistors, core as load |
| cs_iout (project's row, VOUT 0.95 V, VPV 0.35 V) | >= 20 | nA | 148.0 | 20.45 | 515.4 | met, cold start on the schematic; 2 % margin at ss_cold |
| vok_rise (project's row) | 1.00..1.25 | V | 1.128 | 1.068 | 1.199 | detector on the schematic |
| vok_fall (project's row) | >= 0.93 | V | 1.043 | 0.980 | 1.110 | detector on the schematic |
| vok_hysteresis (project's row) | >= 0.05 | V | 0.085 | 0.087 | 0.089 | detector on the schematic |
| vok_false_high (project's row) | 0 | samples | 0 | 0 | 0 | detector on the schematic |
| wake_charge (project's row, VOUT 1.10 V) | <= 25 | pC | 48.4 | 44.0 | 36.8 | unmet at every corner, pending |

Against the previous CI run (commit ee897ab) the main pump lost 48 nA at ff_hot and VOUT 1.15 V
(0.729 to 0.681 uA), so model_agreement there rose from 2.1 to 8.6 %, beyond DR16's 0.5 points;
the cause is not yet found (the cold start is stopped there, cs_freq_khz 0, and its drivers are cut
from VPV). The wakeup bench now takes about 20 minutes a corner, because at tt and ff_hot VOUT
1.10 V lies below the rising threshold, so the cold start runs until PON and its ring sets the
time step. Both stand in the closing note of this work as open items.

The model's own figures beside the transistors' at VOUT 1.15 V: 0.985, 0.619 and 0.740 uA
(transistors 0.966, 0.601 and 0.681 uA); each model solve ran 48 to 80 times faster than the
transistor run at its corner.

`signoff run signoff/dickson_core.toml` in the same run passed DRC (KLayout and Magic), LVS and
core_iout on the extracted core alone. The core is 351 x 244.5 um (0.086 mm2). The planted faults did not run in that CI run (see below).

The same run also printed these figures, which no row limits:

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| minimum VPV while pumping | V | 0.370 | 0.381 | 0.363 |
| smallest gap between an output stage and clk3 | ns | 9.2 | 11.2 | 7.5 |
| sequencer current from VDDD asleep, 1.6 V | nA | 1.82 | 1.43 | 4.67 |
| EN to READY | cycles | 23.5 | 23.5 | 23.5 |
| EN to ISO_ON | cycles | 4.5 | 4.5 | 4.5 |
| cold start: input current from VPV (ring, plate drivers) | nA | 849 (0.70, 688) | 121 (0.141, 98.0) | 4673 (5.44, 4103) |
| cold start: ring frequency | kHz | 129.5 | 25.7 | 651.3 |
| coldstart: steps | | 4995 | 5711 | 3602 |
| detector current from VOUT at 1.6 V (vok) | nA | 0.080 | 0.0077 | 1.22 |

Over the whole VPV and VOUT range the net current is in doc/datasheet.md and doc/crossings.md.
The net current falls below zero short of 4 x VPV at the top of the storage range, and there a
macro with EN high drains the storage.

## Getting started

On a fresh machine with the chip tools and the kit in place, two commands do all the set-up:

```
make          # builds the sequencer netlist and runs the whole circuit at tt, printing its figures
make test     # pytest, then signoff run on every configuration in signoff/
```

The project needs `signoff` on PATH: it is the project's sign-off and the judge of every row
above. Only a last line `SIGNOFF PASS` is signed off. While items stand in `signoff/pending`, the
run ends `SIGNOFF OPEN`, and `make test` prints that list.

`make layout` writes the core's GDS to build/gds/dickson_core.gds, `make sweep` runs the core
switch sweep at ss_cold and ff_hot (doc/design-notes.md), and `make seq` synthesises the
sequencer onto sky130_fd_sc_hd, writing `build/wake_seq.spice` and `build/wake_seq.v`.
`make seq-sta` times the synthesised sequencer in OpenSTA at the slow and fast Liberty, and
`make seq-flow` takes it through the kit's stock OpenROAD flow. `make datasheet` reruns the long
records behind doc/datasheet.md (about an hour on three cores, never in CI): the transistor
sweeps over VPV and VOUT, the wake-up runs and the model's records at every corner, and it
redraws every PNG in doc/.

CI (`.ci/run`) installs what it uses and runs `make test`. Its wall time on this machine's
8 cores was 3252 s in the run above, over the 30 minutes that the plan allows (signoff/pending,
ci_wall_time): the runt bench now loads the clock path with the drawn core and the wakeup bench
runs the cold start until PON.

`make coldstart-rise` records the rise of 1 nF from empty on transistors at three corners and
`make coldstart-floor` the lowest photocurrent at which the cold start still pumps (neither in
CI).

## Pins

| pin | level | function |
|---|---|---|
| VPV | 0.35..0.45 V through 1 kohm | photodiode node, the only power input |
| VOUT | 1.0..1.6 V, held by the storage | pump output |
| VDDA | tied to VOUT on the chip | clock rail VCK through the header; isolation and header gate drivers |
| VDDD | tied to VOUT on the chip | sequencer, always on |
| VSS | 0 V | ground |
| CLK | VDDD levels | free-running 200 kHz chip clock, 5 ns edges |
| EN | VDDD levels, asynchronous | wake request |
| RESET_N | VDDD levels, active low | power-on reset: clears the sequencer, with PON, ISO_ON, CKG and READY low; the chip holds it low while VOUT_OK is low |
| REUSE_EN | VDDA levels, static | 1: charge reuse on; 0: clk3 held low, with the same gaps (the comparison mode) |
| READY | VDDD levels | high after the counted wake-up |
| VOUT_OK | VOUT levels, output | high once VOUT has passed the rising threshold, low below the falling one; the chip's power-good: it releases RESET_N, starts CLK and raises EN from it |

Conditions: 0 to 70 C, a 200 kHz clock with 5 ns edges, no trim.

## Files

| folder | contents |
|---|---|
| blocks/ | one SPICE subcircuit a block; emmer_lift.spice is the top, wiring only |
| layout/ | the core's layout script (klayout.db) and the script that draws its PNG |
| rtl/ | the sequencer in SystemVerilog, with its clock gate as behaviour and as kit cells |
| flow/ | the sequencer's configuration for the stock OpenROAD flow, its SDC and hooks |
| benches/ | ngspice decks for signoff and their shared fixture; benches/seq/ holds the sequencer's SystemVerilog benches |
| emmer_lift/ | measurement code that turns bench records into figures; the per-cycle model, its parameters from block runs, its command bench and its records |
| signoff/ | the configurations (the whole macro, and the drawn core), the locked limits and the pending list |
| scripts/, mk/ | the switch sweep, the sequencer's synthesis, netlist writer, bench and flow scripts, and the datasheet's sweeps and plots |
| tests/ | pytest on synthetic records in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet with its PNG curves, design notes, crossings over the whole range and the design review |

Python 3.11 with numpy, scipy, matplotlib, pillow and pytest from PyPI (requirements.txt). The
sequencer's benches need Verilator and Icarus Verilog, its flow OpenROAD-flow-scripts
($FLOW_HOME) and OpenSTA.
