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
the clock on EN and raises READY after a counted wake-up.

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
                             | VDDA -> VCK header, VCORE -> VOUT |------------------------> VOUT
                             +-----------------------------------+
```

## Results

From `signoff run signoff/emmer_lift.toml` in a CI run (`.ci/run` on a clean clone) on 2026-12-22,
every block as a schematic with its estimated wire loads (the core is not drawn yet). Mismatch is
8 fixed-seed samples at tt.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| net current into VOUT at 1.15 V | >= 0.5 uA | 0.971 | 0.595 | 0.702 | met on the schematic |
| same, mismatch (worst of 8) | >= 0.5 uA | 0.967 | | | met on the schematic |
| efficiency, clock path counted | >= 35 % (45 % stretch) | 62.3 | 58.4 | 48.6 | met on the schematic |
| charge-reuse gain | >= 0.5 % | 1.32 | | | met on the schematic |
| wake-up to 90 % at VOUT 1.10 V | <= 40 cycles (20 stretch) | 9 | 15 | 7 | met on the schematic |
| power-down current from VOUT at 1.6 V | <= 10 nA | 0.018 | 0.058 | 0.110 | met on the schematic |
| clock-path current from VOUT | <= 0.3 uA | 0.124 | | | met on the schematic |
| model against extracted transistors | <= 10 % | | | | pending: no model yet |
| sequencer bench, reset test, flow | | | | | pending: not built yet |

The same run also printed these figures, which no row limits:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| minimum VPV while pumping (V) | 0.368 | 0.380 | 0.359 |
| smallest gap between an output stage and clk3 (ns) | 10.1 | 13.0 | 7.9 |
| sequencer current from VDDD asleep, 1.6 V (nA) | 1.80 | 1.43 | 4.53 |
| VCK asleep (V) | 0.000 | 0.000 | 0.000 |
| EN to READY (cycles) | 23.5 | 23.5 | 23.5 |

## Getting started

On a fresh machine with the chip tools and the kit in place, two commands do all the set-up:

```
make          # builds the sequencer netlist and runs the whole circuit at tt, printing its figures
make test     # pytest, then signoff run on every configuration in signoff/
```

The project needs `signoff` on PATH: it is the project's sign-off and the judge of every row
above. Only a last line `SIGNOFF PASS` is signed off. While items stand in `signoff/pending`, the
run ends `SIGNOFF OPEN`, and `make test` prints that list.

`make sweep` runs the core switch sweep at ss_cold and ff_hot (docs/design-notes.md), and
`make seq` synthesises the sequencer onto sky130_fd_sc_hd, writing `build/wake_seq.spice`.

CI (`.ci/run`) installs what it uses and runs `make test`. Its wall time on this machine's
8 cores was 479 s in the run above, of which `signoff run` took 470 s.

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
| RESET_N | VDDD levels, active low | power-on reset: clears the sequencer, with PON, CKG and READY low |
| REUSE_EN | VDDA levels, static | 1: charge reuse on; 0: clk3 held low, with the same gaps (the comparison mode) |
| READY | VDDD levels | high after the counted wake-up |

Conditions: 0 to 70 C, a 200 kHz clock with 5 ns edges, no trim.

## Files

| folder | contents |
|---|---|
| blocks/ | one SPICE subcircuit a block; emmer_lift.spice is the top, wiring only |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks for signoff, and their shared fixture |
| emmer_lift/ | measurement code that turns bench records into figures |
| signoff/ | the configuration, the locked limits and the pending list |
| scripts/, mk/ | the switch sweep, the sequencer's synthesis and netlist writer |
| tests/ | pytest on synthetic records in tests/cases/ |
| docs/, doc/ | design notes, the review table and the design review |

Python 3.11 with numpy, scipy, matplotlib and pytest from PyPI (requirements.txt).
