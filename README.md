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
the main pump. The detector runs on its own current reference of tens of picoamperes, a
self-cascode without resistors, so that once that reference has started VOUT_OK follows a real
rise and fall within 1.5 ms at every corner. From an empty storage the reference starts slowly:
on a climb from 0 V at 20 mV/ms, VOUT_OK does not rise before VOUT reaches 1.6 V at tt and
ss_cold, and the cold start keeps pumping meanwhile.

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

From `signoff run signoff/emmer_lift.toml` in the CI run of 2026-12-25 (`.ci/run` on a clean
clone of commit 774ca5e, exit 0 after 8281 s: SIGNOFF PASS for the drawn core and SIGNOFF OPEN
for the macro, whose two unmet rows stand in signoff/pending); the later commits change only
documents. Every analog row of the main pump ran on the core extracted
from its layout (C only) and the other blocks, the cold start and the detector among them, as
schematics with their estimated wire loads. Mismatch is 8 fixed-seed samples at tt. The model's
figures come from emmer_lift/model.py with parameters from block runs on the same netlist at each
corner. The earlier CI runs are in doc/design-notes.md, "CI runs".

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| pump_tt, iout (VOUT 1.15 V) | >= 0.5 | uA | 0.971 | 0.602 | 0.723 | met, extracted core |
| iout_mismatch (worst of 8) | >= 0.5 | uA | 0.968 | | | met, extracted core |
| efficiency (efficiency_stretch >= 45 at tt) | >= 35 | % | 61.2 | 57.1 | 49.1 | met, extracted core |
| reuse_gain | >= 0.5 | % | 1.49 | | | met, extracted core |
| wakeup (wakeup_stretch <= 20), VOUT 1.10 V | <= 40 | cycles | 11 | 18 | 8 | met, extracted core |
| pdown, VOUT 1.6 V | <= 10 | nA | 0.902 | 0.780 | 1.928 | met, extracted core |
| iclk | <= 0.3 | uA | 0.143 | | | met, extracted core |
| model_agreement (model against transistors) | <= 10 | % | 1.44 | 2.87 | 2.34 | met, model against extracted core |
| seq_bench, seq_unknown | 0 | | 0, 0 | | | met, RTL and kit-cell netlist |
| seq_route | 0 | | 0 | | | met, stock flow |
| seq_setup_slow, seq_hold_slow (ss_n40C_1v28) | >= 0 | ns | 39.58, 2.04 | | | met, stock flow, 5 % derate |
| seq_setup_fast, seq_hold_fast (ff_n40C_1v65) | >= 0 | ns | 47.87, 0.204 | | | met, stock flow, 5 % derate |
| iout_low_vout (project's row, VOUT 1.0 V) | >= 0.5 | uA | 1.061 | 0.528 | 1.132 | met, extracted core |
| iout_high_vout (project's row, VOUT 1.6 V, VPV 0.45 V, ISO_ON high) | >= 0 | uA | 0.113 | 0.217 | -1.447 | unmet at ff_hot, pending |
| seq_runt (project's row, VDDD 1.0 and 1.6 V) | 0 | pulses | 0 | 0 | 0 | met, sequencer on transistors, core's plate caps as load |
| cs_iout (project's row, VOUT 0.95 V, VPV 0.35 V) | >= 20 | nA | 172.5 | 20.44 | 635.6 | met, schematic; 2.2 % margin at ss_cold |
| cs_iout_empty (project's row, VOUT 0, 0.2, 0.45, 0.7 V; least of four) | >= 10 | nA | 175.6 | 22.42 | 625.5 | met, schematic |
| cs_iout_empty_mismatch (VOUT 0.2 V, worst of 8) | >= 10 | nA | 12.68 | | | met, schematic; margin from the draws (pending, cold_start_mismatch) |
| cs_restart (project's row, VOUT 0.85 and 0.5 V from the detector's high state; least) | >= 10 | nA | 172.4 | 21.5 | 638.9 | met, schematic |
| cs_backflow (project's row, VOUT 1.15 and 1.6 V, EN high; most) | <= 1 | nA | 0.0173 | 0.0084 | 0.0235 | met, schematic and extracted core |
| vok_rise (project's row) | 1.00..1.25 | V | 1.060 | 1.058 | 1.061 | met, schematic |
| vok_fall (project's row) | >= 0.93 | V | 0.972 | 0.970 | 0.974 | met, schematic |
| vok_hysteresis (project's row) | >= 0.05 | V | 0.088 | 0.088 | 0.087 | met, schematic |
| vok_false_high (project's row) | 0 | samples | 0 | 0 | 0 | met, schematic |
| vok_false_high_mismatch (worst of 8) | 0 | samples | 0 | | | met, schematic |
| vok_rise_mismatch (8 samples) | 1.00..1.25 | V | 1.038..1.095 | | | met, schematic |
| vok_fall_mismatch (least of 8; greatest 0.997) | >= 0.93 | V | 0.955 | | | met, schematic |
| vok_hysteresis_mismatch (least of 8) | >= 0.05 | V | 0.083 | | | met, schematic |
| vok_rise_start (project's row, 20 mV/ms climb from 0.9 V, VPV dark on the climb) | <= 1.30 | V | 1.082 | 1.096 | 1.075 | met, schematic |
| vok_fall_drain (project's row, 0.1 V/ms fall from 1.3 V, VPV lit) | >= 0.90 | V | 0.931 | 0.913 | 0.949 | met, schematic |
| vok_held (project's row, VOUT held at 1.10 and 1.00 V after a rise to 1.3 V; samples low) | 0 | samples | 0, 0 | 0, 0 | 0, 0 | met, schematic |
| vok_held_ss_hot, vok_held_ff_cold (ss at 70 C, ff at 0 C; both levels) | 0 | samples | | 0, 0 | 0, 0 | met, schematic |
| wake_charge (project's row, VOUT 1.10 V) | <= 25 | pC | 48.3 | 44.0 | 44.0 | unmet at every corner, pending |

VOUT_OK's falling threshold lies below the storage range at every corner, so after a rise it
stays high at 1.10 and 1.00 V at tt, ss_cold and ff_hot, and at ss 70 C and ff 0 C (vok_held).
It rises 1.11, 1.90 and 0.72 ms after VOUT passes the static V_on on the 20 mV/ms climb from a
detector settled at 0.9 V, and falls 0.41, 0.57 and 0.25 ms after it passes V_off on the
0.1 V/ms fall (tt, ss_cold, ff_hot); doc/datasheet.md, "Power-good (VOUT_OK)", gives the largest
drain for which it falls above 0.90 V. The mismatch samples are not those of earlier runs: the
detector's devices come before the cold start's in the netlist, and its new device count moves
the draws of every later device.

The model's own figures beside the transistors' at VOUT 1.15 V: 0.985, 0.619 and 0.740 uA
(transistors 0.971, 0.602 and 0.723 uA); each model solve ran 96 to 149 times faster than the
transistor run at its corner.

`signoff run signoff/dickson_core.toml` in the same run passed DRC (KLayout and Magic), LVS and
core_iout on the extracted core alone. The core is 351 x 244.5 um (0.086 mm2). Each of the four planted faults of signoff/emmer_lift.toml was caught (faults check, 1386 s),
and the core's own fault too.

The same run also printed these figures, which no row limits:

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| minimum VPV while pumping | V | 0.370 | 0.381 | 0.363 |
| smallest gap between an output stage and clk3 | ns | 9.3 | 11.3 | 7.6 |
| sequencer current from VDDD asleep, 1.6 V | nA | 1.71 | 1.46 | 4.39 |
| EN to READY | cycles | 23.5 | 23.5 | 23.5 |
| EN to ISO_ON | cycles | 4.5 | 4.5 | 4.5 |
| current from VOUT into the stopped cold start while pumping (steady, 1.15 V) | nA | 0.0049 | 0.0022 | 0.150 |
| cold start: input current from VPV (ring, plate drivers), VOUT 0.95 V | nA | 997 (1.30, 808) | 124 (0.251, 102) | 5284 (9.19, 4604) |
| cold start: ring frequency | kHz | 167.9 | 33.0 | 854.7 |
| coldstart: steps | | 4798 | 5716 | 3330 |
| backflow: steps (1.15 V) | | 20840 | 22014 | 22353 |
| detector current from VOUT at 1.6 V (vok) | nA | 0.642 | 0.351 | 1.903 |
| vok_held: steps (1.00 V) | | 2297 | 2264 | 2268 |
| detector current, 8 mismatch samples at tt | nA | 0.137..1.07, and 33.7 and 55.8 (pending, detector_bias_mismatch) | | |

Over the whole VPV and VOUT range the net current is in doc/datasheet.md and doc/crossings.md.
The net current falls below zero short of 4 x VPV at the top of the storage range, and there a
macro with EN high drains the storage.

`make coldstart-rise` records the rise of 1 nF from empty (VPV 0.35 V through 1 kohm, a chip
stand-in of kit cells on VOUT that releases RESET_N, gates a 200 kHz clock and raises EN from
VOUT_OK; outside CI; cold start, detector and the other leaves as schematics, core extracted;
gmin 1e-15 S). Its run of 2026-12-24 on the circuits of d496ad6, before the power-good was rebuilt,
three corners at once beside that day's CI run (not rerun on the present detector: signoff/pending,
cold_rise_record):

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VOUT_OK rises | ms | 8.180 | 71.09 | 2.076 |
| VOUT there (static V_on, vok) | V | 1.373 (1.128) | 1.417 (1.068) | 1.286 (1.199) |
| READY rises | ms | 8.418 | 71.22 | 2.238 |
| VOUT_OK falls after rising | | 0 | 0 | 0 |
| VOUT 200 us after READY | V | 1.308 | 1.334 | 1.200 |
| steps, run time | | 324,024, 152 min | 826,480, 237 min | 304,361, 148 min |

![Rise of 1 nF from empty](doc/cold_rise.png)

The cold start pumps from 0 V at every corner and VOUT_OK rises once, with no fall through the
hand-over. That detector's VOUT_OK came 0.09 to 0.35 V above the static V_on, lagging by
milliseconds (DR27, DR28). From VOUT_OK to 200 us after READY, VOUT falls by 65 to 86 mV on the
1 nF, the wake-up's draw among it (wake_charge, pending). The ss_cold run ran at raised
priority.

`make coldstart-floor` finds the lowest photocurrent at which the cold start still pumps into VOUT
held just under the falling threshold of that run's detector, with the photodiode's own junction
and capacitance (run of 2026-12-24 on d496ad6, schematic, core extracted): at most 131.5 nA (32.3 nW) at tt, 20.07 to 20.59 nA (5.6 nW)
at ss_cold, at most 36.1 uA at ff_hot, where the photodiode's junction at 70 C takes most of it
(doc/datasheet.md, "Lowest photocurrent").

`make vok-dip` and `make brownout` record VOUT_OK under disturbance (outside CI; schematic, core
extracted). A 50 mV dip of 10 us from 1.10 V left VOUT_OK high at every corner (run on 774ca5e).
The brown-out, 2 uA for 200 us on 1 nF from 1.15 V with the main pump running, is recorded at
ff_hot alone, on e64653f, with an earlier detector whose falling threshold there was 1.103 V: VOUT_OK
fell at 0.982 V, came back 0.266 ms after the load at 1.343 V, and READY 0.127 ms later; the other
corners are listed in signoff/pending (power_good_records). At ss_cold (on 8e85dd1) a 400 us load took VOUT to
0.445 V with VOUT_OK still high, and the macro stayed there with both pumps idle: the detector
cannot decide below about 0.7 V and keeps its high state through a fall faster than its delay
(signoff/pending, power_good_fast_fall; design review, SR3).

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
records behind doc/datasheet.md (never in CI): the transistor sweeps over VPV and VOUT, the
wake-up runs and the model's records at every corner, and it redraws every PNG in doc/ but the
rise from empty. Its 84 sweep runs took 8.4 core-hours and the three model records about 1.7 more: on
2026-12-24 they took 100 minutes with `DATASHEET_JOBS=6` and the model records on three more
cores, partly beside a CI run, which pushed one run (ff_hot, VOUT 0.5 V) past signoff's
30-minute bound.

CI (`.ci/run`) installs what it uses and runs `make test`. Its wall time on this machine's 8
cores was 8281 s in the run of 774ca5e above (138 minutes; spec check 6799 s, faults 1386 s),
alone on the machine but for `make vok-dip` (three single runs) in its first minutes, over the
30 minutes that the plan allows (signoff/pending, ci_wall_time). The spec check ran 857.7
minutes of transients and commands (the time from each run's command file to its log), eight at
a time, against 513.0 minutes in the run of 6d9a393, whose step counts were within 1 % of this
run's (coldstart at ss_cold 5,716 against 5,730, backflow at tt 20,840 against 20,768, vok at tt
17,864 against 17,892): the machine ran the same steps slower that day, the steady bench,
whose circuit did not change, taking 228.9 minutes against 158.4. Each bench's share of those minutes:

| bench | runs | minutes | share |
|---|---|---|---|
| steady (8 of them mismatch) | 17 | 228.9 | 26.7 % |
| coldstart (8 mismatch) | 29 | 175.4 | 20.4 % |
| backflow | 6 | 102.5 | 12.0 % |
| wakeup | 3 | 93.1 | 10.9 % |
| vok (8 mismatch) | 11 | 77.1 | 9.0 % |
| runt | 6 | 63.9 | 7.5 % |
| model | 3 | 49.5 | 5.8 % |
| vok_ramps | 3 | 24.9 | 2.9 % |
| reuse | 1 | 21.8 | 2.5 % |
| pdown | 3 | 10.5 | 1.2 % |
| vok_held (10 points) | 10 | 8.4 | 1.0 % |
| seq_flow, seq_bench | 2 | 1.6 | 0.2 % |

The planted faults then rerun the benches that catch them, and pytest, the sequencer's synthesis
and timing and the core's signoff take the rest.

`make coldstart-rise` records the rise of 1 nF from empty on transistors at three corners
(above, under Results) and `make coldstart-floor` the lowest photocurrent at which the cold start
still pumps (neither in CI).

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
| VOUT_OK | VOUT levels, output | high once VOUT has passed the rising threshold, low below the falling one, which lies below 1.0 V at every corner; the chip's power-good: it releases RESET_N, starts CLK and raises EN from it |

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
