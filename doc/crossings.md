# Crossings over the whole VPV and VOUT range

The binding rows hold at VPV 0.40 V and one VOUT each, but the macro lives over VPV 0.35..0.45 V
and VOUT 1.0..1.6 V. We ran each block's shortest bench once at the crossings of those ranges,
outside CI, on the final design (core extracted from `layout/dickson_core.py`, the other blocks
as schematics with their estimated wire loads). The runs were made with `signoff sim` on
2026-12-23 and are named under each table. Figures are from the extracted core unless a table
says otherwise.

## Net current and efficiency, whole circuit

`signoff sim signoff/emmer_lift.toml steady --corner tt,ss_cold,ff_hot --at vdd=0.35,0.40,0.45
--at vout=1.0,1.15,1.3,1.6 --samples 0`. Net current into VOUT in uA, efficiency in % with the
clock path counted. Where the photodiode current is negative (the core pumps back into VPV) the
steady bench prints no efficiency, and its net current was read from the same record with
`emmer_lift.measure` functions over the same window.

| corner | VPV (V) | 1.0 V | 1.15 V | 1.3 V | 1.6 V |
|---|---|---|---|---|---|
| tt | 0.35 | 0.677 (59.6) | 0.463 (60.2) | 0.040 (14.2) | -1.282 |
| tt | 0.40 | 1.064 (55.5) | 0.974 (61.4) | 0.593 (60.0) | -0.525 |
| tt | 0.45 | 1.366 (50.6) | 1.456 (57.4) | 1.136 (61.3) | 0.120 (20.9) |
| ss_cold | 0.35 | 0.253 (47.6) | 0.232 (49.5) | 0.031 (13.3) | -0.817 |
| ss_cold | 0.40 | 0.531 (50.4) | 0.605 (57.4) | 0.475 (58.7) | -0.281 |
| ss_cold | 0.45 | 0.672 (46.6) | 0.975 (55.2) | 0.903 (60.1) | 0.222 (41.2) |
| ff_hot | 0.35 | 0.685 (53.4) | 0.184 (26.7) | -0.559 | -3.905 |
| ff_hot | 0.40 | 1.137 (52.7) | 0.728 (49.5) | 0.085 (10.7) | -2.511 |
| ff_hot | 0.45 | 1.538 (49.2) | 1.245 (51.8) | 0.674 (42.2) | -1.453 |

- At VOUT 1.0 V and VPV 0.40 V the net current meets the specification's 0.5 uA at every corner
  (0.531 uA at ss_cold). This is the row `iout_low_vout` of signoff/emmer_lift.toml.
- With VPV at 0.35 or 0.40 V the pump's open-circuit voltage, 4 x VPV, is 1.4 or 1.6 V, so at
  VOUT 1.6 V the net current is negative by physics: -0.28 to -3.9 uA above. An application must
  drop EN when the storage is above 4 x VPV less the stage losses.
- At VOUT 1.6 V and VPV 0.45 V (4 x VPV = 1.8 V) the net current is positive at tt and ss_cold but
  -1.45 uA at ff_hot. The switches conduct backwards there. This is the row `iout_high_vout`,
  unmet and listed in signoff/pending; the attempts and the analysis are in the design notes.
- VPV 0.35 V gives under 0.5 uA at ss_cold over the whole range. No row asks for it.

The clock-path current rises with VCK = VOUT, from 0.11 uA at 1.0 V to 0.31 uA at 1.6 V (ff_hot).

## The core alone

`signoff sim signoff/dickson_core.toml core` with the same corners and points: net current into
VCORE in uA, bottom plates driven through 1.5 kohm from ideal pulses, so that the drivers and the
clock path are left out.

| corner | VPV (V) | 1.0 V | 1.15 V | 1.3 V | 1.6 V |
|---|---|---|---|---|---|
| tt | 0.40 | 1.236 | 1.111 | 0.730 | -0.469 |
| ss_cold | 0.40 | 0.741 | 0.746 | 0.629 | -0.131 |
| ss_cold | 0.35 | 0.395 | 0.371 | 0.185 | -0.676 |
| ff_hot | 0.40 | 1.286 | 0.869 | 0.216 | -2.500 |
| ff_hot | 0.45 | 1.712 | 1.396 | 0.820 | -1.386 |

## MIM corner against the transistor corner

A scratch copy of the configuration added ss and ff with res and cap high (the kit ties the two),
at 0 C and 70 C. `signoff sim build/scratch/caphigh.toml steady --corner ss_caphigh,ff_caphigh`:

| corner | VOUT 1.0 V | VOUT 1.15 V |
|---|---|---|
| ss, cap high, 0 C | 0.590 uA (51.3 %) | 0.716 uA (59.2 %) |
| ff, cap high, 70 C | 1.421 uA (54.5 %) | 1.000 uA (54.3 %) |

More capacitance lowers the output resistance, so the locked cap-low corners stay the worst.

## Wake-up, sleep and the photodiode node

| run | condition | figure |
|---|---|---|
| wakeup | ss_cold, VOUT 1.0 V, VPV 0.40 V | 23 cycles (steady 0.531 uA) |
| wakeup | ss_cold, VOUT 1.0 V, VPV 0.35 V | 33 cycles (steady 0.253 uA) |
| pdown | ff_hot, VOUT 1.6 V, VPV 0.35 / 0.45 V, from the levels EN falling leaves | 0.108 / 0.107 nA |
| pdown | same, every internal node discharged (scratch deck with charged = 0) | 0.097 / 0.096 nA |
| steady | lowest VPV while pumping, ff_hot, VOUT 1.6 V, VPV 0.45 V | 0.418 V |
| steady | lowest GH of either driver, any point above | -0.080 V (ff_hot, VOUT 1.6 V) |

The lowest VPV at VOUT 1.6 V (VCK 1.6 V) lies 32 mV below its source, so the driver's peak draw
from VPV stays within the plan's 0.1 mA there. The sequencer's VDDD current asleep was 4.5 nA in
both pdown runs. It is outside the pdown row.

## The cold start at the top of VPV

Runs of 2026-12-24 on commit 96486bf, outside CI, cold start and detector as schematics, core
extracted: `signoff sim signoff/emmer_lift.toml coldstart --corner tt,ss_cold,ff_hot --at vdd=0.45
--at vout=0.0,0.95 --samples 0` (which also ran each point from the detector's high state,
restart = 1) and `signoff sim signoff/emmer_lift.toml backflow --corner ss_cold,ff_hot --at
vdd=0.45 --at vout=1.6 --samples 0`. CI covers VPV 0.35 V for the coldstart rows and 0.40 V for
backflow. The slow-and-cold corner at the top of VPV and the fast-and-hot one at its bottom are
thus both run; no MIM corner was crossed against the transistor corner for the cold start.

| run | corner | VOUT 0 V | VOUT 0.95 V | VOUT 0.95 V, restart | ring at 0.95 V |
|---|---|---|---|---|---|
| coldstart, net current into VOUT (nA) | tt | 1293.1 | 1230.1 | 1226.9 | 1053.7 kHz |
| | ss_cold | 57.7 | 34.5 | 14.7 | 248.8 kHz |
| | ff_hot | 3221.6 | 2926.3 | 2920.3 | 3368.1 kHz |

| run | corner | figure |
|---|---|---|
| backflow, VOUT 1.6 V, VPV 0.45 V | ss_cold | 0.0047 nA |
| | ff_hot | 0.0179 nA |

Every point gives at least the 10 nA of cs_iout_empty and cs_restart, and backflow stays under
its 1 nA. At ss_cold and VOUT 0.95 V, started from the detector's high state, the cold start
gives 14.7 nA against 34.5 nA from the low state, with STOP below 0.05 mV through the window in
both; 0.95 V lies 30 mV under V_off at ss_cold. The next section explains the gap. At ff_hot and
VPV 0.45 V the ring runs at 3.37 MHz and its own part of the input current is 38.1 nA
(signoff/pending, cs_osc_span).

## A longer window at ss_cold

Run of 2026-12-24 on the circuits of commit 144b4df (the same blocks as 01f5d05), outside CI,
cold start and detector as schematics, core extracted: a scratch copy of benches/coldstart.sp whose
run stops after 9.6 instead of 3.2 times the ten counted periods, in a scratch configuration that
names it in place of the coldstart bench, at ss_cold, VPV 0.45 V, VOUT 0.95 V, from both
detector states.

| start | periods averaged | net current into VOUT | the CI-length bench |
|---|---|---|---|
| detector low | 92 | 46.99 nA | 34.5 nA |
| detector high (restart) | 86 | 41.85 nA | 14.7 nA |

Near V_off at ss_cold the pump delivers in bursts, and from the restart STOP starts at 1.27 V, so
the fill from empty begins about 50 us later. The bench skips 25 periods and averages about 20;
at this crossing that window has not settled, so both of its figures are low, and the restart's
more so. Over the longer window the two starts come within 11 %. The bench's comment says so;
no row holds this point (cs_restart asks 0.85 and 0.5 V at VPV 0.35 V, where the CI figures
settle).

## The MIM corner against the transistor corner, and mismatch

Runs of 2026-12-24 on the circuits of commit 144b4df, outside CI, cold start and detector as
schematics, core extracted. The MIM runs use a scratch configuration, signoff/emmer_lift.toml with
two more corners: ss_caphigh (ss, 0 C, res and cap high) and ff_caphigh (ff, 70 C, res and cap
high), each the transistor corner of ss_cold or ff_hot with the MIM capacitance at its other end.
`signoff sim <scratch> coldstart --corner ss_caphigh,ff_caphigh --at vdd=0.35 --at vout=0.0,0.95
--samples 0` (the bench also ran each point from the detector's high state); a request for VOUT
0.85 V beside restart = 1 in the same command was not run, the tool ran 0 and 0.95 V. The mismatch
runs use the project's configuration with `--samples 8` at tt.

| run | corner | figure |
|---|---|---|
| coldstart, VPV 0.35 V, VOUT 0 V | ss_caphigh | 24.03 nA |
| | ff_caphigh | 722.2 nA |
| coldstart, VPV 0.35 V, VOUT 0.95 V | ss_caphigh | 21.64 nA (restart 21.59 nA) |
| | ff_caphigh | 671.2 nA (restart 671.85 nA) |
| ring frequency there | ss_caphigh | 33.0 kHz |
| | ff_caphigh | 845 to 854 kHz |
| coldstart, restart, VPV 0.35 V, VOUT 0.85 V, 8 mismatch samples | tt | 154.0 to 189.3 nA (nominal 172.8) |
| backflow, VPV 0.40 V, VOUT 1.6 V, 8 mismatch samples | tt | 0.0111 to 0.0126 nA (nominal 0.0122) |

Against CI's ss_cold and ff_hot (cap low: 23.2 and 684.7 nA at 0 V), the high MIM end raises
the cold start's current by 3.6 % and 5.5 %: the plate capacitance is not what limits it. Every
figure meets the 10 nA of cs_iout_empty and cs_restart and the 1 nA of cs_backflow.

The same two corners for backflow and the detector's thresholds, runs of 2026-12-24 on the
circuits of d496ad6 with the same scratch configuration: `signoff sim <scratch> backflow --corner
ss_caphigh,ff_caphigh --at vdd=0.40 --at vout=1.15,1.6 --samples 0` and `signoff sim <scratch> vok
--corner ss_caphigh,ff_caphigh --at vdd=0.0 --at vout=1.4 --samples 0`.

| run | corner | figure | at the transistor corner (CI) |
|---|---|---|---|
| backflow, VOUT 1.15 V | ss_caphigh | 0.0131 nA | 0.0124 nA |
| | ff_caphigh | 0.0227 nA | 0.0223 nA |
| backflow, VOUT 1.6 V | ss_caphigh | 0.0090 nA | 0.0091 nA |
| | ff_caphigh | 0.0186 nA | 0.0181 nA |
| vok: rise, fall, hysteresis, false high (the detector of d496ad6) | ss_caphigh | 1.0676, 0.9803, 0.0873 V, 0 | 1.068, 0.980, 0.087 V, 0 |
| | ff_caphigh | 1.1994, 1.1100, 0.0894 V, 0 | 1.199, 1.110, 0.089 V, 0 |

That detector held no MIM capacitor, so its thresholds moved by less than 0.1 mV; backflow moves
by at most 6 %, far inside its 1 nA. The present detector at these corners is in the last
section.

## The detector with VPV lit

The vok bench keeps VPV dark, so that the ring does not set the time step over its 35 s ramp; a
run of that ramp with VPV lit would need tens of millions of ring periods at ff_hot (the ring runs
wherever VOUT_OK is low, about 20 s of the ramp) and was not made.
Instead a scratch deck (runs of 2026-12-24 on the circuits of d496ad6, outside CI) holds VPV at
0.45 V through 1 kohm from t = 0 under uic, so that VPV steps up in about 0.1 us, and ramps VOUT
from 0 to 0.9 V in 1 ms (45 times the cold start's own rate at tt), then holds it 0.5 ms; the
whole macro asleep, gmin 1e-15 S and gear as in the vok bench. False-high samples are counted as
the vok bench counts them (VOUT below 0.9 V, VOUT_OK or STOP above VOUT / 2).

| corner | false-high samples | when | STOP after 1 us | VOUT_OK at most | steps |
|---|---|---|---|---|---|
| ss_cold | 32 | 0 to 0.51 us, VOUT below 0.5 mV, STOP up to 0.42 V | at most 0.76 mV, 0.14 of VOUT | 6.4 mV | 8288 |
| tt | 91 | 0 to 0.44 us, VOUT below 0.4 mV, STOP up to 0.42 V | at most 3.0 mV, 0.43 of VOUT (2.8 mV at VOUT 6.5 mV, 7.2 us) | 3.8 mV | 224103 |

ff_hot was started and stopped after 6 minutes: at its ring's 3.4 MHz the 1.5 ms record would
have taken several hours (tt took about 90 minutes), so ff_hot has no lit-ramp record.
At both corners every false-high sample lies in VPV's step, while the header gates lift STOP with
VPV and the hold device pulls it back. After 1 us STOP stays at a few millivolts while VOUT rises
to 0.9 V, under VOUT / 2 but up to 0.43 of VOUT at tt while VOUT is below 10 mV, and VOUT_OK stays
below 7 mV. The coldstart bench averages only after 25 ring periods, well past such a step.


## The power-good detector at the crossings

The detector of 774ca5e, whose falling threshold must lie between 0.93 V and the storage range's
1.0 V, at four crossings of the lock's corners: a scratch copy of the configuration with corners
ss and ff with the MIM capacitance high (res high), at 0 C and 70 C, ss at 70 C and ff at 0 C
(schematic leaves, core extracted), run on 2026-12-25:
`signoff sim build/scratch/cross.toml vok --corner ss_caphigh,ff_caphigh,ss_hot,ff_cold
--samples 0`, the same for vok_ramps, and vok_held at the two MIM corners at their own
temperatures and at 0 and 70 C (level 1.00 V).

| corner | vok: rise, fall, hysteresis (V), false high | vok_ramps: rise (V, <= 1.30), fall (V, >= 0.90), steps | detector current at 1.6 V (nA) |
|---|---|---|---|
| ss, 0 C, MIM high | 1.0580, 0.9696, 0.0884, 0 | 1.0947, 0.9136, 2,963 | 0.351 |
| ff, 70 C, MIM high | 1.0606, 0.9741, 0.0866, 0 | 1.0749, 0.9489, 21,520 | 1.903 |
| ss, 70 C | 1.0469, 0.9605, 0.0865, 0 | 1.0675, 0.9265, 13,184 | 1.026 |
| ff, 0 C | 1.0720, 0.9841, 0.0880, 0 | 1.0928, 0.9421, 6,662 | 0.591 |

vok_held at 1.00 V gave no low sample at ss and ff with the MIM capacitance high, each at 0 and
70 C. Every crossing meets every row; the MIM corner moves the static thresholds by under 0.3 mV
and the ramp figures by under 1.5 mV from its transistor corner, since the compensation is a
ratio of like capacitors. At ss_cold a
faster drain than the row's (scratch copies of vok_ramps, same run) let VOUT_OK fall at 0.908,
0.904, 0.893 and 0.883 V at 0.12, 0.138, 0.2 and 0.26 V/ms (doc/datasheet.md, "Condition for
the chip"). pdown was not run at these crossings.
