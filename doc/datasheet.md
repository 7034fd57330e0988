# emmer-lift datasheet

emmer-lift is a hard-macro charge pump on SKY130 that harvests an on-chip photodiode. It takes the
photodiode node VPV at 0.35 to 0.45 V, seen through 1 kohm, and delivers a net current into the
chip's storage rail VOUT (1.0 to 1.6 V). At VPV 0.40 V and VOUT 1.15 V it delivers at least 0.5 uA
at every corner. Asleep it draws below 10 nA from VOUT, and after EN it is back at full current
within 40 clock cycles.

## How it works

The core is a three-stage Dickson pump in two antiphase branches (A and B). Each stage has a pair
of 18..20 pF MIM flying caps, an NMOS pair that fills the flying node from the DC node below and a
PMOS pair that empties it into the DC node above. The switches are static: each is gated from the
antiphase flying node of the neighbouring stage, so that on and off differ by about VPV. The bottom
plates of A1, B2 and A3 (BPA) and of B1, A2 and B3 (BPB) are driven in antiphase between 0 and
VPV. Each output stage is an NMOS push-pull from VPV whose gates swing at VCK = VOUT levels.

Before each transition a third phase, clk3, shorts BPA to BPB, so that the plate going high
starts from VPV / 2 (charge reuse). The three-phase non-overlap generator (phase_gen) runs from
VCK and takes its clock from the sequencer. Isolation switches cut VCORE from VOUT and VCK from
VDDA in sleep.

The sequencer (wake_seq, on sky130_fd_sc_hd cells, supplied from VDDD) synchronises EN in two
flops, raises PON, then opens the output clock gate CKG on a whole clock pulse. READY rises after
20 counted CKG cycles. EN low stops CKG after a whole pulse and then drops PON and READY. Every
clock gate is a latch cleared by RESET_N, so that CKG is low in reset.

The sequencer starts the clock first and closes the output's isolation switch one CKG cycle after
PON (ISO_ON), so that the core begins to fill from VPV before it meets the storage.

The macro starts from an empty storage by itself, and VOUT_OK then comes late (see "Start-up"
under "Power-good (VOUT_OK)"). A current-starved three-stage ring oscillator on
VPV (cs_osc) clocks a chain of four latched (cross-coupled) doubler stages (cs_pump, with its
own plate drivers on VPV) straight into VOUT, with no part of the main pump awake. A detector on
VOUT (vout_detect: a divider of eleven equal diodes against the gate-voltage difference of narrow
nfet_01v8 and wide nfet_01v8_lvt devices, with hysteresis from the divider's top element) raises
VOUT_OK once VOUT passes its rising threshold and drops it below the falling one, which lies below
the storage range at every corner. STOP, which is VOUT_OK or PON,
stops the ring and cuts the cold start's plate drivers from VPV, so the cold start never runs
beside the main pump. The chip uses VOUT_OK as its power-good: it releases RESET_N, starts CLK
and raises EN, and the main pump carries VOUT on to the storage range (see "Cold start").

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VPV | power in | 0.35..0.45 V behind 1 kohm | photodiode node; supplies the bottom-plate drivers |
| VOUT | power out | 1.0..1.6 V | pump output into the storage rail |
| VDDA | power in | tied to VOUT | clock path (generator, driver tapers) through the header |
| VDDD | power in | tied to VOUT | sequencer |
| VSS | ground | | |
| CLK | in | 200 kHz, 5 ns edges, VDDD levels | free-running clock |
| EN | in | asynchronous | wake request |
| RESET_N | in | active low, asynchronous | power-on reset: CKG, PON, ISO_ON and READY low; held low by the chip while VOUT_OK is low |
| REUSE_EN | in | static, VDDA levels | 1: charge reuse on; 0: clk3 held low |
| READY | out | VDDD levels | high after the counted wake-up |
| VOUT_OK | out | VOUT levels | high once VOUT has passed the rising threshold, low below the falling one (below 1.0 V at every corner); the chip's power-good |

## Operating conditions

| condition | range |
|---|---|
| VPV (photodiode through 1 kohm) | 0.35..0.45 V |
| VOUT (held by the storage) | 1.0..1.6 V |
| temperature | 0..70 C |
| clock | 200 kHz, 5 ns edges |
| corners | tt 27 C; ss_cold: ss, 0 C, MIM low; ff_hot: ff, 70 C, MIM low |
| storage on VOUT | at least 1 nF |
| RESET_N | held low by the chip while VOUT_OK is low |
| EN | raised by the chip only while VOUT_OK is high |

There is no trim. The conditions on the chip keep the hand-over clean: on a smaller storage the
main pump's first cycles could pull VOUT below the falling threshold, and a RESET_N released
before VOUT_OK would let the sequencer wake on a storage the main pump cannot yet pump. Once VOUT
has passed the rising threshold, VOUT_OK stays high down to the falling threshold, below 1.0 V at
every corner, so the chip holds the macro in reset only below the storage range.

## Electrical characteristics

Every row of the specification, at VPV 0.40 V through 1 kohm unless given. Figures marked CI come
from `signoff run signoff/emmer_lift.toml` in the CI run that the README names, with the core
extracted from its layout (C only) and the other blocks as schematics with their estimated wire
loads. Figures marked model come from emmer_lift/model.py in the same run.

| parameter | condition | limit | tt | ss_cold | ff_hot | unit | source |
|---|---|---|---|---|---|---|---|
| net output current | VOUT 1.15 V | >= 0.5 | 0.971 | 0.602 | 0.723 | uA | CI, steady |
| net output current, 8 mismatch samples (least) | VOUT 1.15 V | >= 0.5 | 0.968 | | | uA | CI, steady |
| efficiency, clock path counted | VOUT 1.15 V | >= 35 (45 at tt, stretch) | 61.2 | 57.1 | 49.1 | % | CI, steady |
| input charge saved by charge reuse | VOUT 1.15 V | >= 0.5 | 1.49 | | | % | CI, reuse |
| wake-up to 90 % of steady current | VOUT 1.10 V, nodes discharged | <= 40 (20 stretch) | 11 | 18 | 8 | cycles | CI, wakeup |
| power-down current from VOUT (VOUT and VDDA) | VOUT 1.6 V, EN low | <= 10 | 0.902 | 0.780 | 1.928 | nA | CI, pdown |
| clock-path current (VDDA and VDDD) | VOUT 1.15 V | <= 0.3 at tt | 0.143 | 0.137 | 0.178 | uA | CI, steady |
| model against transistors | VOUT 1.15 V | <= 10 | 1.44 | 2.87 | 2.34 | % | CI, model |
| net output current at the bottom of the storage range (own row) | VOUT 1.0 V | >= 0.5 | 1.061 | 0.528 | 1.132 | uA | CI, steady |
| net output current at the top (own row) | VOUT 1.6 V, VPV 0.45 V, ISO_ON high | >= 0 | 0.113 | 0.217 | -1.447 | uA | CI, steady; unmet at ff_hot |
| runt pulses on CKG, EN at 8 phases (own row) | VDDD 1.0 and 1.6 V | 0 | 0 | 0 | 0 | | CI, runt |

Sleep current: the analog side draws the pdown figures above from VOUT and VDDA. The sequencer
is outside that row; in the same pdown transient it drew 1.71, 1.46 and 4.39 nA from VDDD at
1.6 V. Its Liberty leakage after the stock flow (with its clock and hold buffers) is 478 nW
at ff_100C_1v65, about 290 nA at 1.65 V, a bound for 70 C that the transistor figure at 70 C lies
far below.

The sequencer's logic rows come from commands with no analog corner:

| row | figure | source |
|---|---|---|
| self-checking bench failures (Verilator on the RTL, Icarus on the kit-cell netlist) | 0 | CI, seq_bench |
| outputs unknown after reset (Icarus, RTL and netlist from unknown state) | 0 | CI, seq_bench |
| routing violations | 0 | CI, seq_flow |
| setup and hold slack, ss_n40C_1v28, 5 % derate | 39.58 ns, 2.04 ns | CI, seq_flow |
| setup and hold slack, ff_n40C_1v65, 5 % derate | 47.87 ns, 0.204 ns | CI, seq_flow |

Records that no row limits:

| parameter | condition | tt | ss_cold | ff_hot | unit | source |
|---|---|---|---|---|---|---|
| output ripple on 1 nF, model | VOUT 1.15 V | 1.39 | 0.75 | 1.76 | mV | model records |
| output ripple on 1 nF, transistor current | VOUT 1.15 V | 1.55 | 0.85 | 1.94 | mV | steady run of the model records, extracted core |
| rise of 1 nF from empty to 1.15 V (clock supplied, see below) | | 2.63 | 10.7 | 1.22 | ms | model records |
| rise of 1 nF from the lowest VOUT that pumps to 1.15 V | | 1222 (from 0.7 V) | 576 (from 0.9 V) | 481 (from 0.7 V) | us | model records |
| lowest VOUT at which the main pump pumps | VOUT 0.5, 0.7, 0.9 V | 0.7 | 0.9 | 0.7 | V | transistors (datasheet sweeps) |
| slow-switching boundary at the drawn switch widths | VOUT 1.15 V | 457 | 225 | 899 | kHz | model records |
| minimum VPV while pumping | VOUT 1.15 V | 0.370 | 0.381 | 0.363 | V | CI, steady |

The ripple is the peak-to-peak voltage that one period of the pump's output current leaves on a
1 nF storage whose load takes the mean, from the model's period and from the transistor steady
run's current. ngspice's devices make no noise in a transient, so neither figure includes device
noise.

## Curves

The PNG curves below (all but the rise from empty under "Cold start") were drawn by `make
datasheet` on the circuits of commit 68f8a4a (2026-12-24), with the cold start, the detector and
the staged wake in place: transistor sweeps with the core extracted and the other blocks as
schematics, and the model's records. The steady bench's lowest points at ff_hot were run beside
the CI run of that commit, and one of them (VOUT 0.5 V) passed signoff's 30-minute bound for a
run there, so its figure comes from an earlier steady run, as named. The figures in the text
name their runs.

### Net current and efficiency against VOUT

![Net IOUT against VOUT](iout_vs_vout.png)

![Efficiency against VOUT](efficiency_vs_vout.png)

The curves come from the steady bench on transistors (extracted core, other blocks as schematics)
at every corner, VPV 0.35, 0.40 and 0.45 V and eight VOUTs (`make datasheet-transistors`, tables
in build/datasheet/steady.md). The net current falls with VOUT for two reasons. The stage step
g = (VOUT - VPV) / 3 leaves less charge a period as VOUT nears 4 x VPV, and above about
1.3 V at ff_hot the neighbour-gated PMOS switches start to conduct backwards near their lvt
thresholds (design review, DR13). The net current is therefore negative well below 4 x VPV at
ff_hot, from about VOUT 1.2 V at VPV 0.35 V, 1.4 V at 0.40 V and 1.5 V at 0.45 V, at tt from
1.4 V at VPV 0.35 V and 1.5 V at 0.40 V, and at ss_cold from 1.4 V at VPV 0.35 V and 1.6 V at
0.40 V. Where it is most negative the input current turns negative too: the pump then drives
current back into the photodiode node (for example -1.80 uA at ff_hot, VPV 0.40 V, VOUT 1.6 V),
and the sweep gives no efficiency there. A macro with EN high then drains the storage, so EN should be low while VOUT
sits in the shaded region. At 1.6 V and VPV 0.45 V the net current is -1.446 uA at ff_hot (CI, with ISO_ON high), which
misses the project's own row iout_high_vout (pending, with three recorded attempts in
doc/design-notes.md).

At VPV 0.35 V the net current at ss_cold is 0.25 uA or less over the whole storage range, and
0.18 uA at ff_hot at 1.15 V. No row of the specification asks for VPV 0.35 V.

Below the storage range (DR15, VPV 0.40 V; datasheet sweeps of 68f8a4a, build/datasheet/low_vout.md)
the transistors give, with EN high:

| VOUT (V) | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| 0.5 | 0.508, READY never rises | -0.0006, READY never rises | 1.573 (run of d496ad6) | uA |
| 0.7 | 0.061 | -0.050, ISO_ON not yet high in the window | 0.331 | uA |
| 0.9 | 0.806 | 0.120 | 1.158 | uA |

At 0.5 V the sequencer's cells do not switch at tt or ss_cold (PON reaches 0.22 V at most), so
READY never rises and the measure rejects the record; with PON low the cold start's ring runs,
and at tt the net current is the cold start's. At ss_cold and 0.7 V ISO_ON rises late, inside the averaging
window, and the net current is negative. The lowest VOUT at which the macro pumps is thus 0.7 V
at tt and ff_hot and 0.9 V at ss_cold. With PON high the cold start is not always stopped below
V_on: at tt and 0.7 V PON rises 12.8 us after the start, yet the ring's last edge comes at
94.6 us, inside the averaging window from 77.5 us, and the cold start delivers 20.8 nA of the
0.061 uA; at ff_hot and 0.5 V (steady run of d496ad6, `signoff sim
signoff/emmer_lift.toml steady --corner ff_hot --at vdd=0.40 --at vout=0.5`, outside CI) PON,
ISO_ON and READY are high, yet the ring runs at 1.67 MHz and the cold start delivers 1.618 uA of
the 1.573 uA, the main pump itself giving -0.044 uA. Why STOP does not stop it there has not been
traced (signoff/pending, cold_start_beside_main_pump); at 0.9 V and above it is stopped at every
corner (ring at 0 Hz). A chip that keeps RESET_N low while VOUT_OK is low never raises EN there.

### Wake-up

![Net current per cycle after EN](wakeup_per_cycle.png)

After EN rises with every internal node discharged, the net current into VOUT held at 1.10 V
reaches 90 % of its steady value after 11 cycles at tt, 18 at ss_cold and 8 at ff_hot (wakeup
bench in the CI run, extracted core, with the staged wake; the plot's runs in the datasheet
sweeps gave the same counts). The first cycles after PON draw a few uA from VOUT while the header
charges VCK and the core's nodes fill; the plot clips those dips at -1 uA and gives their values.
READY rises 23.5 cycles after EN at every corner, after the sequencer's count of 20 CKG cycles.

### Start-up and rise of the storage

![Rise of a 1 nF storage](rise_1nf.png)

The main pump alone cannot start from an empty storage: at VOUT 0 the sequencer has no supply
and the drivers' high side no gate drive, so the cold start (see "Cold start") lifts VOUT first.
The left plot is a model figure of the main pump under an assumption that it cannot meet by
itself: the clock-level
parameters are held at their VOUT 1.15 V values and the clock path's charge is not taken from
the storage, as if the cold-start pump supplied the clock. Even so the rise is slow at first,
because below about 0.6 V the stage step is too small for the neighbour-gated switches, and only
the start-up pairs move charge (0.19 uA at tt and 0.045 uA at ss_cold into an empty storage).

The right plot starts at the lowest VOUT at which the transistors pump (0.7 V at tt and ff_hot,
0.9 V at ss_cold) and uses the clock-level tables at each VOUT, with the clock path fed from the
storage. The model agrees with the transistors at those points: 0.038 uA at 0.7 V against the
transistors' 0.061 uA, of which the cold start gives 0.021 uA, and 0.828 against 0.806 uA at
0.9 V at tt; 0.148 against 0.120 uA at 0.9 V at ss_cold; 0.351 against 0.331 uA at 0.7 V and
1.181 against 1.158 uA at 0.9 V at ff_hot. At ss_cold and 0.7 V the
generator does not produce its phases as designed in the clock-path run, and the model has no
figure there; the transistors give -0.047 uA.

### Photodiode sag under load

![VPV under load](vpv_sag.png)

The benches hold VPV's source at 0.40 V behind 1 kohm. A real on-chip photodiode is a current
source in parallel with its junction, and the pump's draw pulls it down. The model joins a
junction of 500 x 500 um (250,000 um2, 2,000 um of edge), taken from the kit's photodiode card
at each corner (saturation current 11 pA at tt, 0.16 pA at ss_cold, 2.4 nA at ff_hot; ideality
1.079; 36 pF at 0.4 V at tt), to the core at VOUT 1.15 V. The shunt is set to 1 Gohm because the
card has none. Its photocurrent is chosen for each open-circuit voltage: 0.40 V takes 18.5 uA at
tt, 1.1 uA at ss_cold and 665 uA at ff_hot.

Where the photocurrent is not far above the pump's input current of a few uA, VPV sags well below
the open-circuit voltage: at an open-circuit voltage of 0.40 V the mean VPV is 0.386 V at tt,
0.327 V at ss_cold and 0.396 V at ff_hot, and the net current 0.95, 0.11 and 0.74 uA. The
specification's 0.5 uA then needs an open-circuit voltage of about 0.37 V at tt, 0.38 V at
ff_hot and 0.43 V at ss_cold. The minima (dashed) are lower than the transistor runs show with a held
source, because the model applies the drivers' DC characteristic from the start of each phase,
while the transistors' high side follows its slow gate ramp.

### Slow-switching boundary

![Slow-switching boundary](slow_switching_boundary.png)

In the slow-switching limit every transfer completes, so the charge a period does not depend on
the clock; past the boundary it falls as the switches run out of time. The model runs the core
at VOUT 1.15 V with its switch tables scaled by a width factor and the drive pulses stretched or
shortened with the period (the gaps and clk3 are delays of the generator and stay). The boundary
is the clock at which the charge a period falls to 1/sqrt(2) of its most. At the drawn widths it
lies at 457 kHz at tt, 225 kHz at ss_cold and 899 kHz at ff_hot, so the 200 kHz clock sits just
inside the slow-switching limit at ss_cold. At ff_hot the charge a period also falls at slow
clocks, where the switches' reverse leakage acts for longer; the reference is therefore the
plateau's top, not the slowest clock. The slope of IOUT against VOUT is no measure of the output
resistance here, because the neighbour-gated switches conduct better as VOUT rises.

### Core layout

![dickson_core layout](dickson_core_layout.png)

The core is 351 x 244.5 um (0.086 mm2). It is drawn by layout/dickson_core.py and checked in
signoff/dickson_core.toml (DRC in KLayout and Magic, LVS in netgen, C-only extraction). The
picture comes from layout/render_png.py.

## Cold start

The cold start runs on VPV alone while VOUT_OK is low and the sequencer is off (PON low); VOUT_OK
or PON stops it. Its figures come from the coldstart bench (VOUT held, VPV rising from 0 to
0.35 V in 100 ns through 1 kohm, the whole macro asleep, averaged over whole ring periods after
the first 25), the backflow bench (the ring run with VOUT held at 0.95 V, VOUT then lifted through
V_on, EN raised, the current from VOUT into the stopped cold start averaged over the last cycles)
and the detector's from the vok bench (VPV at 0, VOUT ramped 0 -> 1.4 -> 0.8 V), all in the CI
run that the README names, on the schematic (the main pump's core extracted).

| parameter | condition | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| net current into VOUT (row cs_iout) | VOUT 0.95 V, VPV 0.35 V | >= 20 | 172.5 | 20.44 | 635.6 | nA |
| net current into an empty storage (row cs_iout_empty) | VOUT 0 V | >= 10 | 184.3 | 23.2 | 684.9 | nA |
| | VOUT 0.2 V | >= 10 | 179.6 | 22.4 | 646.8 | nA |
| | VOUT 0.45 V | >= 10 | 175.8 | 22.8 | 645.0 | nA |
| | VOUT 0.7 V | >= 10 | 175.6 | 22.5 | 625.5 | nA |
| same, 8 mismatch samples (least) | VOUT 0.2 V | >= 10 | 12.68 (the other seven 147.8 to 191.0) | | | nA |
| net current after a brown-out (row cs_restart) | VOUT 0.85 V, detector started high | >= 10 | 172.4 | 21.5 | 638.9 | nA |
| | VOUT 0.5 V, same | >= 10 | 176.9 | 22.6 | 643.6 | nA |
| input current from VPV | VOUT 0.95 V | | 997 | 124 | 5284 | nA |
| of it, the ring | same | | 1.30 | 0.251 | 9.19 | nA |
| of it, the plate drivers | same | | 808 | 102 | 4604 | nA |
| ring frequency | same | | 167.9 | 33.0 | 854.7 | kHz |
| current from VOUT into the stopped cold start (row cs_backflow) | VOUT 1.15 V, EN high | <= 1 | 0.0118 | 0.0073 | 0.0235 | nA |
| | VOUT 1.6 V, EN high | <= 1 | 0.0173 | 0.0084 | 0.0207 | nA |
| rising threshold V_on (vok_rise) | VOUT ramped, VPV 0 | 1.00..1.25 | 1.060 | 1.058 | 1.061 | V |
| falling threshold V_off (vok_fall) | same | >= 0.93 | 0.972 | 0.970 | 0.974 | V |
| hysteresis | same | >= 0.05 | 0.088 | 0.088 | 0.087 | V |
| VOUT_OK or STOP high below 0.9 V | same, and over 8 mismatch samples at tt | 0 | 0 | 0 | 0 | samples |
| detector current from VOUT | VOUT 1.6 V | | 0.642 | 0.351 | 1.903 | nA |
| charge drawn by a wake-up (wake_charge) | VOUT 1.10 V, VPV 0.40 V, nodes discharged | <= 25 | 48.3 | 44.0 | 44.0 | pC |

Over 8 mismatch samples at tt the rising threshold lies between 1.038 and 1.095 V and the falling
one between 0.955 and 0.997 V ("Power-good (VOUT_OK)" below).

The row cs_iout asks at least 20 nA at VOUT 0.95 V and VPV 0.35 V at every corner; ss_cold meets it
with 2.2 % of margin. The input current is mostly the plate drivers': at VOUT 0.95 V the cold start hands 33 % (ff_hot)
to 47 % (tt) of its input power, taken at 0.35 V, to VOUT, which matters only while the storage is
below V_on.

**From empty.** With VOUT too low for the detector to decide, a device in the detector holds
STOP at VSS from VPV's side, through a NOR of the detector's internal output and PON supplied from
VPV; it lets go once either is high. So the cold start pumps from VOUT = 0 as soon as VPV is lit,
and a brown-out below V_off restarts it (cs_restart).

**Stopped.** STOP pulls both gates of cs_pump's output pair to VSS and its header cuts the plate
drivers from VPV, so the stopped cold start draws at most 0.022 nA from VOUT whatever state its
ring stopped in (cs_backflow), and the main pump's current is the same as without it. The
detector draws at most 1.90 nA from VOUT at 1.6 V (ff_hot), inside the locked sleep current. The
hold device is supplied from VPV, so VPV is a pin of the detector as well as of the cold start.

**Hand-over.** Once VOUT_OK is high the chip releases RESET_N, starts CLK and raises EN; the
sequencer raises PON, which also holds the cold start stopped, and closes the isolation switch
one CKG cycle later. The first cycles of the main pump draw charge from the storage (wake_charge
in the table above: the most negative running charge after EN). On the smallest storage, 1 nF,
that is 44 to 48 mV against a hysteresis of 87 to 88 mV, so VOUT_OK stays high; the project's row asks at
most 25 pC (half the plan's 50 mV hysteresis) and is not met (signoff/pending, wake_charge).

**Rise of 1 nF from empty.** `make coldstart-rise` records it on transistors at three corners
(benches/cold_rise.sp, cold start, detector and other leaves as schematics, core extracted; VPV
0.35 V through 1 kohm, a chip stand-in of kit cells on VOUT that releases RESET_N, gates its
200 kHz clock and raises EN from VOUT_OK; gmin 1e-15 S). Run of 2026-12-24 on the circuits of
d496ad6:

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| VOUT_OK rises | 8.180 | 71.09 | 2.076 | ms |
| VOUT there | 1.373 | 1.417 | 1.286 | V |
| READY rises | 8.418 | 71.22 | 2.238 | ms |
| VOUT_OK falls after rising | 0 | 0 | 0 | |
| VOUT 200 us after READY | 1.308 | 1.334 | 1.200 | V |

![Rise of 1 nF from empty](cold_rise.png)

VOUT_OK comes 0.09 to 0.35 V above the static V_on, because the detector lags by milliseconds on
a real rise; its timing belongs to the power-good work (design review, DR27 and DR28). From
VOUT_OK to 200 us after READY VOUT falls by 65 to 86 mV on 1 nF, and VOUT_OK stays high.

**Lowest photocurrent.** `make coldstart-floor` (run of 2026-12-24 on the circuits of d496ad6,
outside CI; cold start, detector and the other leaves as schematics, core extracted) holds VOUT
just under each corner's V_off (0.983, 0.970 and 1.050 V at tt, ss_cold and ff_hot), bisects a
held VPV for the lowest level at which the net current into VOUT is still positive, estimates the
photocurrent that holds VPV there (the macro's input current plus the photodiode's own junction
and shunt, from the kit's photodiode card at the corner), and then runs the photodiode itself, a
current source beside that junction and its capacitance behind the 1 kohm, searching its
photocurrent for the lowest that still pumps (to 5 %).

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| lowest held VPV that pumps | 0.2445 | 0.2484 | 0.3031 | V |
| net current into VOUT there | 0.33 | 0.041 | 4.71 | nA |
| macro's input current there | 54.5 | 5.15 | 2451 | nA |
| photodiode junction and shunt there | 70.7 | 3.09 | 31921 | nA |
| photocurrent, held-VPV estimate | 125.2 | 8.24 | 34373 | nA |
| lowest photocurrent that pumps, photodiode run | at most 131.5 | 20.07 to 20.59 | at most 36091 | nA |
| VPV in that run (mean) | 0.2457 | 0.2727 | 0.3022 | V |
| photodiode power there (photocurrent x VPV) | 32.3 | 5.62 | 10906 | nW |
| power into the macro at the held floor | 13.3 | 1.28 | 743 | nW |

At tt and ff_hot the first photodiode run, at 1.05 times the estimate, pumped, so the figure is an
upper bound. At ss_cold it did not: fed from the photodiode's own capacitance, VPV swings about
15 mV peak to peak over each slow ring period (under 0.1 mV from the held source), and the cold
start needed 2.5 times the held estimate, at a mean VPV 24 mV higher. At ff_hot the photodiode's
own junction takes 31.9 of the estimate's 34.4 uA at 0.30 V and 70 C, so the floor there is the
photodiode's, not the macro's. The reference thesis's chip started from 2.38 nW
("Light Micro-Energy Harvesting in Standard CMOS Technologies", Chapter 1); this cold start needs
5.6 nW of photodiode power at ss_cold and 32 nW at tt, where the junction takes more than half.

## Power-good (VOUT_OK)

VOUT_OK is the chip's power-good: the chip holds RESET_N low while it is low. vout_detect weighs
two taps of an 11-element diode divider on VOUT with a pair of two device flavours, thirty
W 1 um nfet_01v8 devices against eight W 4 um nfet_01v8_lvt devices, whose gate-voltage
difference at equal current sets the threshold and holds within about 1 % over process and
temperature. VOUT_OK rises at 11 times that difference and falls at 10 times it, below 1.0 V at
every corner, so once it has risen it stays high over the whole storage range. The comparator,
its tail and its first stage's limiter run on a self-cascode current reference without
resistors, and a MIM capacitor across each divider element keeps the split on a ramp. Static
thresholds come from the vok bench (VOUT ramped 0 -> 1.4 -> 0.8 V at 31 mV/s, VPV dark), the
ramps from the vok_ramps bench (from a held 0.9 V up at 20 mV/ms to 1.4 V, then from a held 1.3 V
down at 0.1 V/ms, a 100 nA net drain of 1 nF; VPV dark on the climb and lit at 0.40 V from the
hold on), the held levels from the vok_held bench (from 0.85 V up to 1.3 V in 10 ms, 10 ms there,
down in 2 ms to the level and 20 ms there; VPV dark on the climb and lit from the top); the whole
macro is asleep in each. All are from the CI run that the README names (schematic leaves, core
extracted).

| parameter | condition | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| rising threshold V_on (vok_rise) | slow ramp | 1.00..1.25 | 1.060 | 1.058 | 1.061 | V |
| falling threshold V_off (vok_fall) | slow ramp | >= 0.93 | 0.972 | 0.970 | 0.974 | V |
| hysteresis (vok_hysteresis) | slow ramp | >= 0.05 | 0.088 | 0.088 | 0.087 | V |
| VOUT_OK or STOP low after a rise, VOUT held at 1.10 and 1.00 V (vok_held) | 20 ms hold | 0 | 0 | 0 | 0 | samples |
| the same at the other end of 0..70 C (vok_held_ss_hot, vok_held_ff_cold) | ss 70 C, ff 0 C | 0 | | 0 | 0 | samples |
| VOUT where VOUT_OK rises (vok_rise_start) | 20 mV/ms climb | <= 1.30 | 1.082 | 1.096 | 1.075 | V |
| its delay after VOUT passes V_on | same | | 1.11 | 1.90 | 0.72 | ms |
| VOUT where VOUT_OK falls (vok_fall_drain) | 0.1 V/ms fall | >= 0.90 | 0.931 | 0.913 | 0.949 | V |
| its delay after VOUT passes V_off | same | | 0.41 | 0.57 | 0.25 | ms |
| VOUT where STOP falls, restarting the cold start | same | | 0.931 | 0.913 | 0.949 | V |
| detector current from VOUT | VOUT 1.6 V, VOUT_OK high | <= 2 (plan) | 0.64 | 0.35 | 1.90 | nA |

At the crossings of the lock's corners (doc/crossings.md) V_off lies between 0.960 V (ss, 70 C)
and 0.984 V (ff, 0 C). At the skewed corners sf and fs, which the lock does not hold, it lies at
0.952 and 1.014 V (detector alone), so at fs the bottom 14 mV of the storage range would hold the
macro in reset.

Over 8 fixed-seed mismatch samples at tt the rising threshold lies between 1.038 and 1.095 V,
the falling one between 0.955 and 0.997 V and the hysteresis between 0.083 and 0.098 V, and
VOUT_OK and STOP stay low below 0.9 V in every sample (rows vok_rise_mismatch,
vok_fall_mismatch, vok_hysteresis_mismatch and vok_false_high_mismatch). The falling threshold
spreads about 14 mV at one sigma, so some chips lie above 1.0 V: in 8 other samples of the
detector alone two fell at 1.023 and 1.003 V, and such a chip holds the macro in reset over the
bottom of the storage range (signoff/pending, vok_held_mismatch). The detector's current at
1.6 V is 0.14 to 1.07 nA in six samples and 33.7 and 55.8 nA in two, where the reference's
start-up holds its own inverter half on (signoff/pending, detector_bias_mismatch).

**Condition for the chip.** VOUT_OK falls a fraction of a millisecond after VOUT passes V_off, so
a fast enough drain carries VOUT below the chip's needs first. At ss_cold, the slowest corner,
scratch copies of vok_ramps with a faster fall (run on 774ca5e, schematic, core extracted) gave
VOUT_OK's fall at 0.908 V at 0.12 V/ms, 0.904 V at 0.138 V/ms, 0.893 V at 0.2 V/ms and 0.883 V
at 0.26 V/ms: VOUT_OK falls above 0.90 V for a net drain of the storage up to about 0.16 V/ms,
that is about 160 nA for each nF of storage (interpolated). tt and ff_hot fall earlier and allow
more. A chip whose load can outrun the harvest by more must see its brown-out some other way.

**Divider on a ramp.** The divider's elements carry under a picoampere at ss_cold and take well
over 10 ms to settle; the MIM capacitors (1 pF an element, larger above the two loaded taps)
make the split capacitive and equal to the resistive one, so on a 1 V/ms ramp from a settled
0.9 V the step between the pair's taps T2 and T3 follows 1/11 of VOUT's step within 0.3 % at
ss_cold, where the split is purely capacitive, and comes 2.9 % long at tt and ff_hot, where the
elements conduct within the ramp (scratch run of the detector alone). The delays above are the
comparator's and its output chain's, not the divider's.

**Start-up.** The reference starts from VOUT = 0: a start-up pulls the mirror's diode down
while three copies of the reference's current are below an lvt leakage, and lets go once they
exceed it. The vok bench starts it from 0 V on its slow ramp (20 mV/ms to 0.9 V, then 31 mV/s),
at every corner and over the 8 mismatch samples. Once the start-up lets go, the reference
settles slowly, on the picoamperes that charge its node BG. On a climb from 0 V at 20 mV/ms,
the cold start's rate at ss_cold, VOUT_OK did not rise before VOUT reached 1.6 V at tt and
ss_cold. The cold start pumps on meanwhile, and with VPV at 0.45 V it still pushed current into a
storage held at 1.6 V at both corners, so a storage rising from empty can be carried past the top
of its range before VOUT_OK rises (review runs of the detector alone from every node at 0 V, VPV
0.40 V through 1 kohm, PON low, and of the cold start at 1.6 V; not benches of the project).

**A fast brown-out leaves VOUT_OK high (not fixed).** Below about 0.7 V the reference cannot
run, so the comparator loses its bias and the output chain keeps its state. A fall faster than
VOUT_OK's delay carries VOUT there with VOUT_OK still high: `make brownout` at ss_cold, 2 uA for
400 us on 1 nF from 1.15 V with the main pump running (VOUT falling at about 1.4 V/ms), left VOUT
at 0.4457 V 0.5 ms after the load with VOUT_OK, READY and STOP high, so neither pump lifted it
and the chip stand-in was never reset (run on 8e85dd1). Until this is mended (design review, SR3;
signoff/pending, power_good_fast_fall) the chip must keep its net drain of the storage within the
condition above.

**Dip.** `make vok-dip` (run on 774ca5e; whole macro asleep, VPV lit at 0.40 V, VOUT held): a
50 mV dip of 10 us (1 us edges) from 1.10 V left VOUT_OK high at every corner; VOUT_OK's least
level was 0.9996 to 0.9998 of VOUT.

**Brown-out.** `make brownout` (benches/brownout.sp; 1 nF, VPV 0.40 V, the main pump running at
1.15 V, a chip stand-in that releases RESET_N, clocks CLK and raises EN from VOUT_OK), recorded
with earlier detectors whose falling threshold was 1.045, 0.994 and 1.103 V: at ff_hot,
2 uA for 200 us (run on e64653f, before the start-up's change), VOUT_OK fell at 0.982 V 175 us
into the load (least VOUT 0.960 V), the cold start restarted, VOUT_OK rose 0.266 ms after the
load's end at 1.343 V and READY 0.127 ms after it: two VOUT_OK transitions. At tt the same load
took VOUT to 0.970 V with VOUT_OK high (VOUT stayed above 0.90 V); with 400 us VOUT_OK fell at
0.866 V and the run was stopped after two hours, VOUT at 1.2135 V with VOUT_OK still low. At
ss_cold, see above. The climb with VPV lit is not run (signoff/pending, vok_rise_lit).

## The model

emmer_lift/model.py is a per-cycle charge balance of the two-branch core. It covers what the
charge-pump and joint harvester models of E. Ferro Santiago, "Light Micro-Energy Harvesting in
Standard CMOS Technologies" (Chapter 1, sections 1.1.1 "Charge Pump Models" and 1.1.2 "Joint
Model of Harvester and DC-DC Converters") include, but it is solved phase by phase from device
tables rather than averaged. Its state is the voltage of every core node (VPV, D1, D2, VCORE, the eight flying
nodes and both plates) with C dV/dt = I(V):

- C is the matrix of the pump caps and of every capacitor of the extracted netlist between those
  nodes or to ground, with the drivers' wire loads. The bottom-plate fraction alpha is 0.86 % at
  tt (0.97 % at cap low), and the largest top-plate fraction beta is 0.39 %.
- Every switch is a table of its current against Vg - Vx and Vy - Vx, x being the node that holds
  its body, from a DC sweep of its own kit device at the corner (10 mV and 20 mV grid).
- The drivers are tables of the current into the plate against VPV and the plate voltage, with
  the output stage held high or low, from DC sweeps of bp_driver at each VOUT (VCK = VOUT).
- The reuse switch and the isolation switch are tables at each VOUT in the same way.
- Each period runs P1, gap, P3, gap, P2, gap, P3, gap, with the drive and clk3 widths from a
  transient of the clock path alone (sequencer, header, generator, both drivers on plates loaded
  as the core loads them) at each VOUT. That run also gives the clock-path charge a period, which
  comes off the net current.
- The source is either the benches' held voltage behind 1 kohm or a photodiode: photocurrent
  into a junction with its shunt and capacitance, behind 1 kohm.

Periods repeat from stage-level starting values until the node voltages repeat within 10 uV and
the output charge within 0.01 %. The command bench `model` (`signoff run`, every corner) makes
the block runs from the netlist that signoff supplies, runs the steady bench on the same netlist
and prints both currents and their difference (the model_agreement row). pytest holds the model
to known answers: with ideal switches it gives 4 x VPV open circuit and an output resistance of
3 / (2 f C); a plate parasitic alpha adds alpha C VPV of input charge per cap and period, and
reuse halves that; the photodiode's open-circuit voltage solves Iph = Is (exp(V / n Vt) - 1) +
V / Rsh; bad parameters are refused.

## How the figures were made

- CI: `.ci/run` on a clean clone, which runs `make test` and so `signoff run` on
  signoff/emmer_lift.toml and signoff/dickson_core.toml. The README names the run and its commit.
- Transistor curves: `make datasheet-transistors` (scripts/datasheet_runs.py runs `signoff sim` on
  the steady and wakeup benches; scripts/plot_curves.py draws iout_vs_vout.png,
  efficiency_vs_vout.png and wakeup_per_cycle.png). Extracted core, other blocks as schematics.
  The tables are written to build/datasheet/.
- Model records: `make datasheet-model` runs emmer_lift/model_bench.py with `--records` at every
  corner through `signoff sim`, with parameters from block runs on the same netlist;
  scripts/plot_model.py draws rise_1nf.png, vpv_sag.png and slow_switching_boundary.png.
- Layout picture: layout/render_png.py on the GDS of `make layout`.
- `make datasheet` runs all of these (about ten core-hours; `DATASHEET_JOBS` sets the sweeps' cores).
