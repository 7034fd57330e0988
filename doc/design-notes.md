# Design notes

Each entry is a design failure met while building the macro: what failed, its cause and its fix.
Figures name the run that made them. The first four entries come from schematics with the
estimated wire loads that each block file marked at the time. From "The bottom of the VOUT range"
on, an entry says whether its figures come from the schematic or the extracted core.

## Core switches: no device meets the end-of-transfer sizing rule

**What failed.** The first sizing rule for the charge-transfer switches was R*C <= T/10 at the
end-of-transfer gate drive at ss_cold, with reverse leakage at ff_hot at most 2 % of the charge
moved in a half period. `make sweep` (scripts/switch_sweep.py) biases each candidate as the core
gates it at VPV 0.40 V and VOUT 1.15 V, so that the stage step g is 0.25 V: on at |Vgs| = 2g with
20 mV across it (ss_cold), off at |Vgs| = g with VPV across it (ff_hot), against 20 pF and 5 us.
An excerpt of its table:

| device | W (um) | R on, ss_cold (kohm) | R*C / T | leakage, ff_hot (nA) | leaked share of Q (%) |
|---|---|---|---|---|---|
| nfet_01v8_lvt L 0.15 | 8 | 220 | 0.88 | 113 | 9.4 |
| nfet_01v8_lvt L 0.5 | 3 | 119 | 0.47 | 15.4 | 1.3 |
| nfet_01v8_lvt L 0.5 | 4 | 82 | 0.33 | 21.6 | 1.8 |
| pfet_01v8_lvt L 0.35 | 8 | 40 | 0.16 | 9,520 | 794 |
| pfet_01v8_lvt L 1.2 | 6 | 816 | 3.3 | 214 | 18 |
| pfet_01v8 L 0.15 | 8 | 4,690 | 19 | 112 | 9.4 |

No device and width meets both halves of the rule. pfet_01v8_lvt at its minimum length is the only
one fast enough, and at ff_hot it is simply on at |Vgs| = g. pfet_01v8 is far too slow at 0.5 V.

**Cause.** The gate drive that separates on from off is the clock swing VPV less the ripple, so
about g. The threshold of pfet_01v8_lvt moves by more than that between ss at 0 C and ff at 70 C.
The rule also takes the worst point of the transfer as if it lasted the whole half period, while
most of the charge moves at the start, where |Vgs| is about g + VPV.

**Fix.** Two findings of the sweep set the devices. nfet_01v8_lvt conducts better at L 0.5 um
than at 0.15 um (its halo implant raises the threshold of short devices), so the NMOS pairs are
W 3 um, L 0.5 um. pfet_01v8_lvt loses most of its leakage between L 0.35 and 1.2 um, so the PMOS
pairs are W 6 um, L 1.2 um. The final choice was made on the whole circuit's net current, which
is what the rule stood for: the steady bench gives the figures in the README at every corner.
The model will carry the switches as I(Vgs, Vds) tables, since a single R misses exactly this.

## Wake-up held back by the gate-only fourth cell

**What failed.** From discharged nodes the core took about 20 cycles to reach 90 % of its steady
current at ss_cold. This was a scratch run of the core alone, its bottom plates driven by the
bench through 1 kohm, which is not kept in the repository.

**Cause.** The stage-3 NMOS pair is gated from the fourth cell, whose cross-coupled pair charges
its two 1.8 pF caps from VCORE. At minimum width (0.42 um, L 0.5 um) that pair needed most of the
wake-up to lift the gates to their pumping level, and stage 3 stayed weak until then.

**Fix.** The fourth cell's pair is W 4 um. The same scratch run then reached 90 % in 10 cycles.
The own-stage start-up pairs made no difference to that run, so they stay at minimum size.

## Kit flops and delay stages misread at ngspice's default tolerance

**What failed.** At ngspice's default reltol of 1e-3, sequencer flops in the kit-cell netlist
sometimes changed state on a falling CLK edge, so that READY came a cycle early or PON came too
soon, depending on the corner and the integration method. That was seen on a scratch bench of
the sequencer alone, which is not kept. In `signoff sim signoff/emmer_lift.toml steady --corner tt`
the same setting gave a smallest gap between an output stage and clk3 of 1.1 ns, and the first
whole `signoff run` gave a reuse gain of 0.58 %.

**Cause.** The edges inside a flop are tens of picoseconds apart while the clock edge itself takes
5 ns, and the loose tolerance let the time step straddle them. The starved delay stages of
phase_gen were misintegrated in the same way. On the same scratch bench, a tighter time step
removed the wrong-edge changes, and the gate-level netlist ran correctly in Icarus with the kit's
Verilog models.

**Fix.** Every simulation now runs at reltol 1e-4 (`[spice] options` in signoff/emmer_lift.toml),
which costs about 2.3 times the run time. In the CI run recorded in the README the gap at tt is
10.1 ns, and READY rises 23.5 cycles after EN at every corner, as the sequencer's count says.
The wakeup bench prints that figure (ready_cycles), so that a misbehaving sequencer shows in
every run.

## Charge reuse eaten by its own gate charge

**What failed.** Once the generator's outputs carried estimated wire loads (20 fF on each of P1,
P2 and P3), the first clean-clone CI run (`signoff run`) gave a reuse gain of 0.43 % at tt, under
the specification's 0.5 %. Reuse cut the photodiode current by 1.8 % (4.568 to 4.484 uA), but the VOUT current of the clock
path rose by 15 nA (0.122 to 0.137 uA), and that comes straight off the net output charge.

**Cause.** P3 swings twice a period, and with REUSE_EN low it does not swing at all, so the whole
charge of the P3 net is a cost of reuse: the route, the reuse switch's gate (W 5 um) and the last
stage of the generator, about 36 fF by estimate, charged at 400 kHz from 1.15 V.

**Fix.** The generator is placed at the reuse switch's edge of the core, so that P3 runs under
100 um (estimated 5 fF), and the reuse switch is W 1.5 um, whose share still settles in about
2 ns against a pulse of over 20 ns. `signoff sim signoff/emmer_lift.toml reuse --corner tt` then
gave a gain of 1.32 %, as did the CI run recorded in the README. The layout must keep that
placement.

## The bottom of the VOUT range at ss_cold

**What failed.** With the storage at 1.0 V (VPV 0.40 V, ss_cold) the whole circuit delivered
0.254 uA, half the specification's 0.5 uA, in the review run of the first circuit (steady bench,
schematic).

**Cause.** Two losses, found with the core bench (`benches/core.sp`, bottom plates driven through
1.5 kohm) and a scratch bench of the core with both drivers, which is not kept.

- The driver's high side. At VCK 1.0 V its gate drive is VCK less VPV, with 0.4 V of body bias.
  The lvt device at W 7, L 0.15 um left the plate at 0.375 V after 2.4 us and took about 400 ns to
  lift it. The core with the drivers gave 0.392 uA against 0.647 uA for the core alone.
- The PMOS of stages 2 and 3, whose on-drive is the step 2g = 0.4 V at this point. Stage 3 carried
  the whole deficit, with D2 sitting at VCORE.

**Fix.** Three recorded attempts, each run on the core with the drivers at ss_cold and ff_hot
(schematic), then on the whole circuit:

1. High side W 14, L 0.35 um. nfet_01v8_lvt has a lower threshold at L 0.35 than at 0.15 um, as
   at L 0.5 in the core (halo). 0.392 to 0.569 uA on the core with drivers. W 20, L 0.5 um gave
   0.578 uA for twice the gate area, so it was not taken.
2. Stage 1 PMOS at L 3 um and stage 2 PMOS at W 8 um: 0.569 to 0.626 uA. Stage 1's PMOS is gated
   from a bottom plate and so has the wider window (on at VPV + g, off at g). The longer device
   leaks less backwards at ss_cold too, and it helps the top of the range (next entry).
3. Stage 3 PMOS at W 8 um: +0.014 uA at ss_cold and 1.0 V on the core with drivers, for 0.007 uA
   less at ff_hot and 1.15 V.

The whole circuit on the extracted core then gives 0.531 uA at ss_cold, 1.064 at tt and
1.137 at ff_hot, at VOUT 1.0 V (doc/crossings.md). The case is the row `iout_low_vout` of
signoff/emmer_lift.toml.

## The top of the VOUT range at ff_hot: backward conduction

**What failed.** With EN high, VOUT 1.6 V and VPV 0.45 V (4 x VPV = 1.8 V), the first circuit
drained the storage at -1.57 uA at ff_hot (schematic). A pump must not drain a storage that its
VPV can still reach.

**Cause.** Zero-volt probes in series with each switch of the core bench (scratch) showed every
switch carrying a net 0.67 uA backwards. The NMOS moved 0.14 uA forwards and 0.81 uA backwards,
the PMOS 0.26 forwards and 0.93 backwards. At this point the step is g = 0.383 V, so the NMOS sees
g = 0.383 V and the stage 2 and 3 PMOS 2g - VPV = 0.317 V in their off halves. Both are near the
lvt thresholds at ff and 70 C.

The window cannot hold both ends. For the stage 2 and 3 PMOS, the on-drive at ss_cold and VOUT
1.0 V is 2g = 0.40 V and the off-drive at ff_hot and VOUT 1.6 V is 0.317 V, 83 mV apart. The
threshold of pfet_01v8_lvt moves by about 0.18 V between ss and ff, and by about 0.07 V more
over 70 K. The off device at ff_hot is therefore further above its threshold than the on device
at ss_cold, at any W and L. pfet_01v8 at L 0.5 um conducted almost nothing at ss_cold
(0.054 uA, core with drivers, VOUT 1.0 V). The NMOS is better placed (g + VPV = 0.6 V on,
0.383 V off, little corner spread) but still near threshold when off. The topology is the
specification's, so only sizing was tried.

**Attempts** (whole circuit at ff_hot, VOUT 1.6 V, VPV 0.45 V; the binding row at ss_cold and
VOUT 1.15 V beside each; schematic):

1. Stage 1 PMOS at L 3 um and stage 1 NMOS on nfet_01v8 at W 6 um (with the driver above):
   -1.57 to -1.12 uA, ss_cold 1.15 V 0.612 uA. The stage 1 NMOS on nfet_01v8 was later reverted
   (next entries): the design as built gives -1.45 uA (extracted).
2. As 1, with the stage 2 and 3 NMOS on nfet_01v8 at W 6 um and their PMOS at L 2 um: -0.62 uA,
   but 0.495 uA at ss_cold and 1.15 V (the binding row missed) and 0.245 uA at 1.0 V.
3. As 2, with the PMOS at L 3 um: -0.45 uA, with 0.427 uA at ss_cold and 1.15 V and 0.156 uA at
   1.0 V.

Even the attempts that gave up the binding row stayed negative, because the clock path alone
takes 0.31 uA at VCK 1.6 V and the core's forward current there is at most about 0.5 uA
(3/(2fC) = 375 kohm against 0.2 V of headroom). The row `iout_high_vout` stays unmet with its best
figure, -1.45 uA at ff_hot, and is listed in signoff/pending. It is met at tt (0.120 uA) and
ss_cold (0.222 uA).

## The driver's GH node below VSS

**What failed.** Each driver's GH node dipped to -0.20 V at tt and -0.39 V at ff_hot, VOUT 1.6 V,
as UP rose, forward-biasing the n+ drain of the GH pull-down to the substrate beside the core.

**Cause.** The long pull-up (pfet_01v8_lvt, L 9.5 um) forms its channel partly from GH as its
gate falls, and the pull-down had already let go. A first fix put a short switch on the VCK side
of the long device with the long gate on VSS. The dip stayed at -0.20 V at tt, because the long
channel still filled from GH as the switch closed. Zero-volt probes on GH (a fine-step scratch
run) showed the pull-up taking about 9 uA out of GH for half a ns, made up by the gate of the
high side.

**Fix.** The pull-down XMHN2 is gated from a slow copy of UPB (XMHN3 at L 4 um, about 15 fF), so
it holds GH for a few ns while the channel forms and lets go after. It still closes at once at
turn-off. The dip became -0.035 V at tt and -0.080 V at ff_hot, VOUT 1.6 V (fine-step scratch
runs), for 7 nA more clock-path current at tt.

## Wake-up at ss_cold with the storage at 1.0 V

**What failed.** With the stage 1 NMOS on nfet_01v8 (attempt 1 of the top of the range) the
wake-up crossing at ss_cold and VOUT 1.0 V took 36 cycles at VPV 0.40 V and 64 cycles at
VPV 0.35 V, against 40 (extracted core).

**Cause.** From discharged nodes the stage 1 NMOS sees little gate drive, and the standard device
conducts far less than the lvt one there. Wider start-up pairs (W 1.5 and 3 um) changed nothing
(62 and 61 cycles), while the stage 1 NMOS back on nfet_01v8_lvt gave 31 cycles (schematic).

**Fix.** The stage 1 NMOS is back on nfet_01v8_lvt, W 3 um. The wake-up crossing then takes 23 and
33 cycles, and the net current at ss_cold and VOUT 1.0 V went from 0.541 to 0.531 uA. The price is
paid at the top of the range at ff_hot, -1.24 to -1.45 uA (extracted core).

## PON in the sequencer's clock AND

**What failed.** Yosys mapped CKG to and3(PON, output gate, gated clock). PON changes just after
the gated clock rises, while it is high, so the flow's clock-gating hold check on that AND fails
by about 2.5 us at both Liberty corners (design review, DR12). No buffering repairs a check that
is off by half a period.

**Cause.** PON was in the AND to keep CKG low in reset, because the gate latches had no reset.

**Fix.** PON left the AND, and every clock gate's latch is cleared by RESET_N. Yosys maps a
behavioural latch with reset to a plain latch with the reset folded into its enable and data
logic, which can glitch, so rtl/clock_gate_sky130.sv places the kit's sky130_fd_sc_hd__dlrtn_1
and and2_1 by hand and synthesis reads it in place of rtl/clock_gate.sv. `make seq-sta` (OpenSTA
on the synthesised netlist, 5 % derate) then gave a worst gating hold of 1.312 ns at ss_n40C_1v28
and 0.109 ns at ff_n40C_1v65.

OpenSTA creates a gating check only where the gated clock reaches a register, and CKG reaches
only an output port, so the output gate's AND went unchecked at first. The timing script and the
flow add a kit flop on CKG as a stand-in for the generator's input; the flow's post-CTS hook
repairs hold against it and removes it again. Before that hook the output gate's gating hold
after the stock clock tree was -11 ns.

## The kit's photodiode model in ngspice

**What failed.** A DC sweep of sky130_fd_pr__photodiode gave currents in steps of powers of two
(3.9 mA, 7.8 mA, 62.5 mA) or exactly zero, whatever the area, at ss_cold. The p+/n-well diode
sky130_fd_pr__diode_pd2nw_05v5 behaved the same at every area above 1 um2.

**Cause.** Not found. Both cards scale their area by 1e12 and their series resistance by 1e-12,
and the results look like a lost precision in ngspice, not a junction.

**Fix.** The model's photodiode takes the photodiode card's own junction figures per um2 and um
of edge (saturation current, ideality, bottom and sidewall capacitance with their grading),
applies SPICE's temperature laws at the corner, and reads the corner's capacitance factor
(sw_func_psd_nw_cj) back from ngspice (emmer_lift/parameters.py). For the stated junction of
500 x 500 um this gives a saturation current of 0.16 pA and 34 pF at 0.4 V at ss_cold
(`make datasheet-model`).

## Sequencer flops misread in the runt bench

**What failed.** The first cut of benches/runt.sp (wake_seq alone, 1 ns step limit, the
project's reltol 1e-4 with trapezoidal integration and trtol 7) showed the second synchroniser
flop changing state while its own clock was steady, so that PON and CKG came a cycle early at tt
and at ff_hot, 1.6 V. A scratch run with gear integration alone still moved PON and READY 2 ns
before a clock edge at ss_cold, 1.6 V.

**Cause.** The same as the earlier tolerance entry: the time step straddles edges inside a flop.

**Fix.** The runt bench runs with gear integration and trtol 1, which scratch runs showed right
also at reltol 1e-5 or a 0.2 ns step. The wakeup bench was rerun at those settings to see if it
shared the fault (`signoff sim ... wakeup --corner tt,ss_cold` on a scratch copy): 9 and 16 cycles
and READY 23.5 cycles after EN, the same as at the project's settings, so it keeps them.

## The VOUT detector

The entries below come from scratch runs of the vok bench (benches/vok.sp, on the schematic, the
detector with the whole macro asleep beside it) and of the detector alone while it was sized;
the scratch decks are not kept. The final figures are in the README's results table.

**Thresholds moved by ngspice's gmin.** *What failed:* at ss_cold the thresholds moved by up to
36 mV between runs that differed only in gmin. *Cause:* the divider runs on picoamperes there,
and the default gmin of 1e-12 S across each junction passes as much. *Fix:* the vok deck sets
gmin 1e-15 S.

**Comparator output pulled high at low VOUT.** *What failed:* with an lvt mirror the comparator's
output sat high at low VOUT. *Cause:* at low VOUT the lvt mirror's leakage, not the pair, set the
output. *Fix:* a pfet_01v8 mirror, W 2 um, L 8 um.

**VOUT_OK high at 0.3 to 0.6 V.** *What failed:* on the ramp from 0 V, VOUT_OK came up high
between 0.3 and 0.6 V (vok_false_high above 0), which would stop the cold start where the main
pump cannot run (DR19). *Cause:* with every device in weak inversion, each stage of the output
chain rested wherever its leakage balance put it. *Fix:* every stage is skewed towards its
resting rail by device flavour, so that below the comparator's working range each output leaks
to the level that keeps VOUT_OK low.

**Threshold difference that followed the current.** *What failed:* with the pair at L 4 um the
balance moved by about 11 mV a decade of tail current, and the tail current spans decades over
the corners. *Cause:* at long L the two flavours' subthreshold slopes differ. *Fix:* the pair is
at L 1 um, where the threshold difference moves under 1 mV over five decades and 0..70 C.

**Threshold jumps in DC sweeps.** *What failed:* DC sweeps of VOUT jumped between the two states
near each threshold. *Cause:* the hysteresis makes two operating points; the DC solver picks
either. *Fix:* every reading comes from a transient ramp.

**Hysteresis lost to DIBL.** *What failed:* the hysteresis collapsed. *Cause:* the balance of the
pair moved with the comparator output by about 16 mV per volt of drain voltage. *Fix:* cascodes
from tap 6 hold both drains at one level.

**Early flip at ff_hot.** *What failed:* the detector flipped early at ff_hot on the slow ramp.
*Cause:* trapezoidal integration rang between alternate points on the ramp's long steps.
*Fix:* the vok deck integrates with Gear.

**Crowbar near the threshold.** *What failed:* near the threshold the output chain drew up to
71 nA from VOUT at ff_hot. *Cause:* the output stages sat in their switching region while the
comparator moved slowly. *Fix:* current limiters in the output chain, gated from the second tap.

**Repeated time stamps.** *What failed:* the vok record had repeated time stamps at the ramp's
corners. *Cause:* wrdata writes ten digits by default. *Fix:* the deck writes fifteen.

**Mismatch multiplied by the divider.** *What failed:* with one device a side, 8 mismatch samples
at tt put the rising threshold anywhere from 0.76 V to above 1.4 V. *Cause:* the pair's offset
is multiplied by 13 through the divider. *Fix:* sixteen W 1 um devices a side (and the cascodes
to match), each with its own mismatch draw; the larger gates slowed the response at ss_cold to
about 15 ms, and the vok ramp was halved to suit. Eight samples of the block alone then gave
1.096 to 1.213 V; no mismatch run of the whole macro was made.

**Corners spread by a wide pair.** *What failed:* a single W 2 um pair moved the thresholds apart
over the corners. *Cause:* the threshold difference was characterised at W 1 um, and the two
flavours' narrow-width effects differ. *Fix:* W 1 um devices in parallel.

**Sleep current while the divider charged.** *What failed:* the pdown bench read 11.8 nA at
ff_hot with the detector in the macro. *Cause:* the divider's 1.8 pF started from 0 V and charged
on picoamperes for longer than the record. *Fix:* the fixture starts the divider's taps at their
resting split of the held VOUT (benches/fixture.inc); pdown then read 0.198, 0.716 and 1.345 nA
at tt, ss_cold and ff_hot (`signoff sim signoff/emmer_lift.toml pdown`, detector branch).

## The staged wake: the core cannot fill itself at ss_cold

The figures below come from the wakeup bench (`signoff sim signoff/emmer_lift.toml wakeup`,
extracted core, VOUT 1.10 V, VPV 0.40 V, discharged nodes) with the staged wake of
rtl/wake_seq.sv, unless an entry says otherwise.

**What failed.** The plan (DR17) closes the isolation switch a counted number of CKG cycles after
PON, once the core has lifted VCORE to VOUT by itself, so that the stage-3 caps no longer fill
backwards from VOUT. The row wake_charge (at most 25 pC) is missed at every corner. Three
recorded attempts:

1. ISO_ON 12 CKG cycles after PON: 23.8 pC at tt, 46.6 at ss_cold, 1.3 at ff_hot (read from the
   records with `emmer_lift.measure.wake_charge`, since the bench gave no figure: its reference
   run never settled, see below). At ss_cold VCORE had reached only 0.41 V when ISO_ON rose.
2. ISO_ON 3 CKG cycles after PON: 44.2 pC at ss_cold, 20 cycles to full current.
3. As 1, with the stage-3 start-up pair at W 3 um (a scratch run of the schematic core at
   ss_cold): 46.0 pC, VCORE 0.43 V at ISO_ON.

The design keeps ISO_ON one CKG cycle after PON: 48.2, 43.8 and 31.0 pC at tt, ss_cold and ff_hot,
11, 18 and 8 cycles to full current (the locked wakeup row met). At VOUT 1.25 V and VPV 0.35 V it
draws 66.8 pC at tt and 60.2 pC at ss_cold; at ff_hot there the steady current is negative
(-0.29 uA, the drain below 4 x VPV), so the bench gives no figure.

**Cause.** With the isolation switch open, VCORE rises about 15 mV a cycle at ss_cold (35 at tt,
80 at ff_hot). Each stage's switches are gated from the stage above and stage 3's from the fourth
cell on VCORE; from discharged nodes every gate swings only to VPV, which leaves the lvt switches
below threshold at ss and 0 C: about 0.3 uA of input current during the fill against 3 uA when
pumping, and stage 1's low node stays near 0 V. In the signed-off wake-up it is the backward fill
of the stage-3 caps from VOUT that gives the gates their drive, and that fill is the 40 to 45 pC.
A fixed count also cannot serve both starts: from pumping levels (a wake after a short sleep, or
the benches that start charged) the open-circuit core passes VOUT + 0.3 V within three cycles at
ss_cold (1.455 V with a count of 3, 1.54 V with 12), and with a count of 12 ISO_ON falls inside
the 15 cycles that the steady, reuse and model benches skip, so the wakeup reference read
0.884 uA against a settled 0.614 uA at ss_cold.

**Fix, not yet made.** The wake charge needs a change to the drawn core (a gate boost while the
isolation switch is open) or an isolation switch that closes when VCORE reaches VOUT, with the
count as a time-out. Neither is built; wake_charge stays in signoff/pending with the figures
above. The detector's hysteresis (85 to 90 mV, vok bench) is larger than 48 mV on 1 nF, so
the hand-over does not drop VOUT_OK (see the cold-start rise in doc/datasheet.md).

## The cold start

Figures from the coldstart bench (benches/coldstart.sp, schematic, VPV 0.35 V, VOUT 0.95 V)
unless an entry names another run.

**The stopped plate drivers drained VPV.** *What failed:* with STOP high (the main pump running)
cs_pump's plate drivers drew about 700 nA from VPV at ff_hot and VPV 0.45 V (a scratch run of
cs_osc and cs_pump alone, STOP and VOUT at 1.6 V). In the whole macro at ff_hot, VOUT 1.15 V and
VPV 0.40 V the model bench then read 0.664 uA and 41.2 % from the transistors against the model's
0.740 uA and 50.0 % (err 11.4 %, over the locked 10 %; `signoff run`, extracted core). *Cause:*
stopped, both ring outputs are low, so both plates sit high: the W 60 um lvt plate NMOS leak at
ff_hot, and the body-on-gate NMOS whose gates are high forward-bias their body junctions by VPV.
One-change scratch runs split it: the inner bodies on VSS left 446 nA but cut tt's output to
1.2 nA; standard-Vt plate NMOS left 701 nA and cut it to 59 nA. *Fix:* a header of eight W 24 um
pfet_01v8_lvt between VPV and the drivers, gated from STOP (a VOUT-level signal, so the header is
hard off once STOP is high); cs_pump gains the STOP pin beside the plan's five. Four W 24 um took
cs_iout at ss_cold from about 22 to 19.7 nA (the header runs in weak inversion there, like the
drivers); eight gave 20.4 nA (`signoff sim signoff/emmer_lift.toml coldstart --corner ss_cold`).
With the header the steady bench at ff_hot, VPV 0.40 V and VOUT 1.15 V read 0.684 uA and 46.5 %
(`signoff sim ... steady --corner ff_hot`, core as schematic, four-device header).

**The plates' timing.** *What failed:* with the driver NMOS bodies on VSS, tt's output fell from
135 to 36 nA. *Cause:* while both plates are high together the latched stages conduct backwards.
*Fix:* the driver NMOS with their bodies on their gates (isolated p-wells, deep n-well on VPV), so
that each plate falls before the other rises.

**MOS caps that barely coupled.** *What failed:* stage 3 and 4 MOS caps with their bodies on VSS
coupled to the plate only once the gate was well above the plate plus a threshold, so the pump
started late and stayed weak. *Fix:* each MOS cap's body on its plate, in an isolated p-well.

**An oscillator span wider than the plan.** *What failed:* the ring runs at 25.7 kHz at ss_cold and
VPV 0.35 V but at 2.54 MHz and 21.4 nA at ff_hot and VPV 0.45 V (a scratch run of cs_osc and
cs_pump alone), over the plan's 2 MHz and 20 nA. Two attempts to narrow it did worse: a bias
device degenerated on a diode of its own kind took ss_cold down to about 2 kHz and stalled the
ring at ff_hot and 0.35 V; lvt bias and starving devices gave 35.8 kHz to 7.8 MHz. *Cause:* the
starving devices follow nfet_01v8's subthreshold current, which spans about two decades between
ss at 0 C and 0.35 V and ff at 70 C and 0.45 V. *Not fixed:* listed in signoff/pending.

**A bench over two minutes.** *What failed:* with 60 counted periods and 35 skipped, the slowest
corner took about 3 minutes (ss_cold, 8,008 steps, machine shared with other runs). *Cause:* the
whole macro costs about 20 ms a step, and the ring's slow edges take about 100 steps a period.
*Fix:* the net current settles within about 20 periods at every corner, so the bench counts 45
periods and skips 25. A solver tolerance of 1e-3 cut the steps by three but moved tt's current
from 154 to 139 nA, so the bench keeps the project's 1e-4.

## The cold start repaired: start from empty, a clean stop, a counting sequencer

Figures come from `signoff sim signoff/emmer_lift.toml BENCH` runs on the schematic leaves with
the extracted core, at the corner and point named, unless an entry names another run.

**STOP lifted by VPV at low VOUT (DR23).** *What failed:* coldstart at ss_cold, VPV 0.35 V, VOUT
held at 0.2 V gave no whole ring period after the 25 skipped. *Cause:* below the detector's
working range STOP's only pull-down passed through a limiter gated from tap T2, which carries
picoamperes there, while the 0.6 pF of header gates in cs_pump (source and n-well on VPV) coupled
STOP to VPV as it rose. *Fix:* XHOLD, an lvt NMOS from STOP to VSS whose gate is a NOR of OK_I and
PON supplied from VPV, so STOP is held from VPV's side whenever the detector has not decided high.
In the same run STOP is below 50 mV 5.6 us after VPV's rise, and cs_iout is 23.1 nA.

**A hold that let go at VOUT near VPV.** *What failed:* the first hold, an inverter on VPV with
VOUT as its input, released at VOUT 0.33, 0.38 and 0.47 V at ss_cold, tt and ff_hot (DC sweep);
at ss_cold and VOUT 0.45 V STOP then sat at 0.33 V for 0.6 ms. *Cause:* between the release and
the detector's working range only XI6N held STOP, and STOP_B, its gate, rises through a series
pair of pfet_01v8 that carry about 4 pA/um at 0.5 V at ss_cold. *Fix:* the hold's NOR reads OK_I
and PON instead of VOUT, so it holds until the detector decides at V_on.

**An output chain that rested by a leakage balance (DR30, DR33).** *What failed:* after a
brown-out at ss_cold and VOUT 0.85 V STOP took 65 to 110 ms to fall below VPV, and with mismatch
(vok, tt, VPV dark) STOP stood above VOUT/2 at low VOUT. *Cause:* every stage's pull-down passed
through a T2-gated limiter, so each node sat where a limited lvt leakage met a pfet_01v8 leakage.
*Fix:* only the first stage after CMP, whose input moves slowly near the threshold, keeps its
limiter; the later stages switch on rail-to-rail inputs and pull down directly. A node that rests
low has an lvt pull-down against a pfet_01v8 pull-up, 10^4.4 to 10^5.6 apart in current at zero
gate drive over the corners (device runs). STOP now falls below 50 mV in 9.8 us at 0.85 V and in
85 us at 0.5 V at ss_cold (coldstart, restart = 1), and vok_false_high is 0 in each of 8 mismatch
samples at tt, each finishing within 4 minutes.

**uic kicked the divider.** *What failed:* in the restart at ss_cold and 0.85 V STOP fell, then
rose again from about 300 to 750 us; from a low start at 0.7 V it rose between 1.3 and 2.1 ms.
*Cause:* under `uic` the devices' charges start at zero, and the first step lifted taps T3 and T4
by 0.1 to 0.2 V, enough for the comparator's low level (about 0.25 V at ss_cold) to cross the
first stage's trip point. *Fix:* the coldstart bench starts from an operating point with VPV at 0
and sets only the output chain's state by `.ic`.

**The stopped cold start drew from VOUT (DR24, DR32).** *What failed:* steady at ff_hot, VOUT
1.15 V gave 0.681 uA, with 43.2 nA flowing from VOUT into cs_pump (meter added to a copy of the
as-built circuit); model_agreement there rose from 2.1 to 8.6 %. *Cause:* a stopped ring leaves
the boosted output gates where it last drove them (GB 0.2 V over D4), so the output NMOS conducts
back down the stages. *Fix:* STOP-gated pull-downs take GA and GB to VSS; the start-up diodes then
drain D4 into them until it rests 0.08 to 0.22 V above the gates, so the pair sits below zero
drive whatever state the ring stopped in. After: 0.724 uA and 0.015 nA, model_agreement 2.15 %.
Started by `.ic` in the worst states (gates at 1.6 V, D4 at VOUT, or all at 0), cs_osc and cs_pump
alone at ff_hot settle to 0.05 to 0.11 nA from VOUT.

**A source altered during a run gets no breakpoints.** *What failed:* a backflow bench that set
the clock, RESET_N and EN by `alter` after counting ring periods: at ss_cold and 1.15 V ISO_ON
never rose, at ff_hot and 1.6 V it dropped for 1.5 cycles. *Cause:* after an `alter` ngspice
places no breakpoints on the source, and a 5 ns edge crossed its half level over one long step.
*Fix:* the clock runs from t = 0 and is gated by a behavioural source on the bench's side of the
1 kohm, switched just after a falling edge; ISO_ON then rose at the fifth edge in all six runs.

**The ring's first periods at ss_cold are slow.** *What failed:* a backflow bench that timed
VOUT's climb from ring periods 2 to 6 measured 30 us, against 13.1 us once settled (the first
periods are 127, 53, 28 and 21 us), and with a climb of 24 periods VOUT_OK stopped the ring at
ff_hot and 1.6 V before the pump had filled. *Fix:* VOUT holds at 0.95 V for 20 counted periods,
then climbs over 8, timed from the last four.

**The sequencer's count stalled at VDDD 1.6 V (DR25).** *What failed:* steady at ff_hot, VPV
0.45 V, VOUT 1.6 V: the count held at 1 from 17.5 us and ISO_ON never rose, so iout_high_vout
read -0.326 uA for the clock path with the pump disconnected. *Cause:* the solver. One 367 ps
step, 1.9 ns into CLK's ramp, flipped count_0 and count_1 while their clocks were steady (a node
at 2.0 V on a 1.6 V supply, -310 uA on VOUT's meter for that step). The kit cells' device charges
of a few fC sat under ngspice's default chgtol of 10 fC, so the step control never weighed them.
Gear integration, trtol 3 and xmu 0.3 still miscounted; trtol 1 and trtol 2 counted right at that
point. *Fix:* `.options chgtol=1e-15` in every whole-macro bench (benches/fixture.inc,
cold_rise, runt) and in the model's clock-path run. It counts every cycle at tt, ss_cold and
ff_hot at VOUT 1.0, 1.15 and 1.6 V, costs about 1.75 times the steps, and moves iout at 1.15 V by
at most 0.03 %. The measures now refuse a record whose READY misses its counted edge or whose
ISO_ON is not high through the averaging window.

**A flop flip after a long step.** *What failed:* with chgtol 1 fC and a 250 ns step limit the
runt bench at tt and 1.6 V dropped PON a cycle early. *Cause:* after a 207 ns step the first
325 ps step on a clock ramp flipped both synchroniser flops, where the charge check cannot help.
*Fix:* the 50 ns step limit stays, and the runt measure checks that PON follows each EN edge by
its counted edges.

**Bypass bent nA-level currents.** *What failed:* `bypass=1` cut the run time by about a third
but moved pdown at ss_cold from 0.721 to 0.791 nA and iout at ff_hot by -0.4 %. *Cause:* bypass
keeps a device's last evaluation while its terminals barely move, which misjudges small currents.
*Fix:* bypass only in the runt bench, which reads logic levels. KLU was also tried on steady at
tt and was stopped after 19 minutes, against about 5 minutes with the default solver.

**The runt bench's load.** *What failed:* runt took 11.3 min a point (63,568 steps at tt, 1.6 V)
with the whole extracted core as the drivers' load. *Cause:* CKG sees only the clock path, and the
core's top side never reaches it. *Fix:* the drivers load the core's own MIM plate capacitors and
the reuse NMOS on P3; with chgtol and bypass a point takes about 5.3 min, with the same CKG pulse
counts.

**A plate driver read a ring node that turned back short of VPV.** *What failed:* coldstart at
tt, VPV 0.35 V, VOUT 0.2 V, mismatch sample 6 of the cs_iout_empty_mismatch row: 10.04 nA against
121.6 to 169.0 nA for the other seven samples. Plate A had stalled. *Cause:* CS_CK was a ring node
that also fed stage 2, the antiphase inverter and plate A's first inverter. In that sample it
peaked at 0.29 V against the 0.19 to 0.24 V where an inverter of those sizes switches (scratch DC
sweep over the corners), so plate A's first inverter sat in its transition. *Fix:* no driver hangs
on the ring. The ring node is read by one inverter the size of a ring stage's input pair, and two
more restore CS_CK and CS_CKB to the rails (blocks/cs_osc.spice, OUTPUT TAPER). The ring's
frequency rose from 25.7 to 32.9 kHz at ss_cold and VPV 0.35 V (coldstart). At ff_hot, VPV
0.45 V and VOUT 0.95 V the ring now runs at 3.37 MHz and its metered part of the input current
is 38.1 nA (coldstart, scratch run), against 2.54 MHz and 21.4 nA before the taper (a scratch run of cs_osc
and cs_pump alone), so the taper widened the span that signoff/pending lists as cs_osc_span.

## CI runs

Each `.ci/run` on a clean clone whose figures the README once gave, oldest first. The README
gives the newest.

- ee897ab: the main pump gave 0.729 uA at ff_hot and VOUT 1.15 V, and model_agreement 2.1 % there.
- 470f6eb (2026-12-23), 3252 s: SIGNOFF FAIL. signoff read the out_of_reach entries of
  iout_high_vout as file names and stopped its spec check, and the fault gate_drivers_on_vck no
  longer applied to the staged-wake iso_switch. The cold start as first built: cs_iout 148.0,
  20.45 and 515.4 nA; the main pump 0.966, 0.601 and 0.681 uA, so model_agreement rose to 8.6 % at
  ff_hot (DR24); the wakeup bench ran about 20 minutes a corner, the runt bench about 13 minutes a
  point with the extracted core as its load.
- 6324960: green in 1990 s, as the issue that opened the cold start's repair reports it.
- 9b9a108 (2026-12-24), beside the three runs of `make coldstart-rise`: the spec check took
  5085 s, and the wakeup run at ff_hot passed signoff's bound for a bench, 30 minutes (tt and
  ss_cold took 28 and 29 minutes). The run was stopped in its planted faults. Every other row
  gave the figures that the README now gives.
- b24e89f (2026-12-24), 4206 s: SIGNOFF OPEN, the two unmet rows pending. Each wakeup corner
  finished in about 17 minutes, under the 20-minute bound that this commit had set.
- 144b4df (2026-12-24), 4833 s, beside the three runs of `make coldstart-rise`: SIGNOFF FAIL
  (ERROR in the spec check). All three wakeup runs were stopped at 20 minutes, each after its
  reference transient, so wakeup, wake_charge and wakeup_stretch had no value; every other row gave
  the figures of b24e89f's run. See "The wakeup bench's bound". The project's own CI of the
  same hand-in stopped with exit code 2 after 4548 s, SIGNOFF FAIL in the spec check.
- 4574c44 (2026-12-24): its clean-clone run was cut off when the machine shut down, and never
  finished.
- d496ad6 (2026-12-24), 5529 s: SIGNOFF OPEN, the two unmet rows pending, every row at the
  figure of b24e89f's run; the spec check 4576 s, the faults 884 s. It shared the machine with
  the three runs of `make coldstart-rise`, one of them at raised priority, and for its last 12
  minutes with `make coldstart-floor`.
- f4cd1da (2026-12-25): its clean-clone run was cut off in the spec check when the machine
  restarted, and never finished.
- 6d9a393 (2026-12-25), 4793 s, exit 2: SIGNOFF FAIL in the spec check. The rebuilt detector
  met every vok and vok_ramps row, but cs_iout_empty_mismatch gave 3.86 nA in one of 8 samples
  (the cold start's mismatch draws moved with the detector's new devices); the spec check 4021 s,
  the faults 704 s (4 of 4 caught). It shared the machine with the power-good records and, for
  its first 50 minutes, three runs of `make coldstart-rise`.
- c087d46 (2026-12-25), 4248 s, exit 0: SIGNOFF OPEN with cs_iout_empty_mismatch, iout_high_vout
  and wake_charge pending, every row at the figure of 6d9a393's run; the spec check 3449 s, the
  faults 740 s (4 of 4 caught).
- 774ca5e (2026-12-25), 8281 s, exit 0: SIGNOFF OPEN with iout_high_vout and wake_charge
  pending; the detector of "The power-good inside the storage range" met every vok, vok_ramps and
  vok_held row, and cs_iout_empty_mismatch was met (12.68 nA least) in the draws that its device
  count gives. The spec check 6799 s, the faults 1386 s (4 of 4 caught); the machine ran the same
  steps slower that day (README).

**The wakeup bench's bound.** *What failed:* the clean-clone CI run of 144b4df, whose three
wakeup runs signoff stopped at 20 minutes (`minutes = 20`, set after the 9b9a108 run). *Cause:*
that bound was chosen on a misreading: a bench's default bound in signoff is 30 minutes and
patience defaults to 1 (read in /opt/signoff, bench.py and core.py; the time-out message's
"patience = 3 triples every time-out" is advice, not the setting), so 20 tightened it. The run's
length is fixed by its two transients (18,285 and 34,521 steps at tt, the same count in every run
with `num_threads = 1`); its wall time is not: 11 to 12 minutes a corner on a free core (scratch
rerun of the CI deck with signoff's start-up file, two copies at once), 17 to over 30 beside CI's
other runs and the rise record. *Fix:* `minutes = 90`, three times the slowest corner seen. The
bound only stops a run that hangs.

## The rise from empty

Figures from `make coldstart-rise` (benches/cold_rise.sp, whole macro, extracted core, chip
stand-in on VOUT) and from a scratch run of vout_detect alone, as named.

**The rise deck's gmin held VOUT_OK low at ss_cold.** *What failed:* at ss_cold VOUT reached
1.380 V at 68.75 ms, 0.31 V above the static V_on, with VOUT_OK still at VSS. *Cause:* the deck
kept ngspice's default gmin of 1e-12 S, which across each junction passes as much as the
detector's picoampere tail and divider at ss_cold, the case the vok bench already set against. A
scratch run of the detector alone on the same ramp (VOUT 0 -> 1.53 V in 90 ms, VPV 0.35 V, PON
low) gave no VOUT_OK at 1e-12 S and a rise at 1.396 V at 1e-15 S. *Fix:* the rise deck sets
gmin 1e-15 S. Its rerun on d496ad6 raised VOUT_OK at every corner, at ss_cold at 71.09 ms and
VOUT 1.417 V, with no fall (README, the rise table).

**VOUT_OK lags a real rise.** *What failed:* at tt VOUT_OK rose with VOUT at 1.397 V against a
static V_on of 1.128 V, at ff_hot at 1.281 V against 1.199 V (default gmin), and the detector alone
at ss_cold at 1.396 V against 1.068 V. *Cause:* the detector's delay is milliseconds, on a tail
and divider of picoamperes (DR27, DR28). *Not fixed here:* it belongs to the power-good work.
VOUT stayed below 1.6 V in the rise runs.

## The coldstart bench's window near V_off

**A restart figure under half of the low-state one.** *What failed:* at ss_cold, VPV 0.45 V and
VOUT 0.95 V (30 mV under V_off) the coldstart bench gave 14.7 nA started from the detector's high
state against 34.5 nA from its low state, both above the 10 nA of cs_restart but with no cause
given (doc/crossings.md, "The cold start at the top of VPV"). *Cause:* the bench, not the
circuit. Near V_off at ss_cold the cold start delivers in bursts, and from the high state STOP
starts at 1.27 V, so the fill from empty starts about 50 us later; the bench skips 25 periods and
averages about 20, which does not settle there. A scratch copy with a window three times as long
gave 46.99 nA from the low state and 41.85 nA from the restart (doc/crossings.md, "A longer
window at ss_cold"). *Fix:* none to the circuit or the rows, whose points (VPV 0.35 V) settle in
the window; the bench's comment no longer says that the current settles within 20 periods at
every corner.

## The photocurrent floor's script

**The floor run stopped at every corner.** *What failed:* the first `make coldstart-floor` on the
repaired cold start (2026-12-24). At tt and ss_cold the bisection over held VPV finished (tt:
0.33 nA at VPV 0.2445 V, -0.25 nA at 0.2406 V), but the confirming run with the photodiode in
the held source's place failed in ngspice ("no such vector ipv"); at ff_hot the run at VPV
0.225 V gave one ring edge in 20 ms and the script stopped on measure's "record shorter than one
whole clock cycle". *Cause:* two faults of emmer_lift/coldstart_floor.py, not of the circuit. The
coldstart bench reads the input current as -i(vsource), and the photodiode lines replaced
VSOURCE with no meter in its place; and the script took only "never starts" and "whole cycles" as
a ring too slow to measure, not a single edge. *Fix:* the photodiode lines keep VSOURCE as a 0 V
meter between the photodiode and the 1 kohm, oriented as the held source; a single edge counts as
no ring, like none; tests/test_coldstart_floor.py builds both decks from benches/coldstart.sp and
checks that every source the deck reads with i() is in it, and that none, one and three ring
edges are each read as no ring.

**The photodiode run stored one time point eleven times.** *What failed:* the rerun's confirming
run at ff_hot (photodiode at 36.1 uA, VPV 0.303 V) wrote eleven rows at 149.617 us, on a falling
ring edge, and measure refused the record ("time does not increase"). *Cause:* the junction, a
behavioural source I = Is (exp(V / n Vt) - 1) carrying 32 uA at 70 C, which has none of a
diode's junction limiting in ngspice's Newton iteration; with ngspice's diode in its place the
same run stored no repeated time (the mechanism inside ngspice was not traced). *Fix:* the junction is
ngspice's diode with the card's Is and n at the corner and tnom set to the corner's temperature,
so that ngspice scales neither. A scratch copy of that run with the diode gave no repeated time
and 73.3 nA into VOUT at 1.05 V.

**The held-VPV floor was 2.5 times low at ss_cold.** *What failed:* with both faults above mended,
the confirming photodiode run at ss_cold, at 1.05 times the held-VPV estimate of 8.24 nA, gave
-1.52 nA into VOUT at 0.97 V. *Cause:* fed from the photodiode's own capacitance instead of a
held source, VPV swings about 15 mV peak to peak over each ring period at 2.9 kHz, and the cold
start's current falls steeply with VPV there. *Fix:* the script no longer takes one confirming
run; it searches the photocurrent with the photodiode itself, up in steps of 1.25 and then
bisected to 5 %, and reports that lowest photocurrent, its mean VPV and the power at it (20.07
to 20.59 nA at 0.2727 V at ss_cold; doc/datasheet.md, "Lowest photocurrent").
tests/test_coldstart_floor.py checks the search on synthetic cold starts.

## The power-good that reacts

vout_detect was rebuilt so that VOUT_OK follows real ramps at every corner (design review,
DR27, DR28, DR29, DR31). Figures come from scratch runs of the detector alone on a ramp
(VOUT 0 -> 1.53 V, VPV 0.35 V, PON low; the decks are not kept) or from
`signoff sim signoff/emmer_lift.toml BENCH` on the schematic leaves with the extracted core, as
each entry names. The final figures are in the README's results table.

**A tail of leakage (DR27).** *What failed:* the comparator's tail was an nfet_01v8_lvt at zero
gate drive: 2 pA at ss_cold against 0.8 nA at ff_hot, so VOUT_OK's delay ran from 0.1 ms to
beyond 19 ms over the corners, and at ss_cold it never rose on a 1 ms rise to 1.4 V (the issue's
review run). *Cause:* a zero-drive leakage follows the threshold, which moves by hundreds of
millivolts over the corners. *Fix:* a self-cascode current reference without resistors (after
Camacho-Galeano, Galup-Montoro and Schneider, "A 2-nW 1.1-V self-biased current reference in
CMOS technology"), whose current follows mobility x UT^2 and W/L: one copy carries 24, 44 and
96 pA at VOUT 1.0 V at ss_cold, tt and ff_hot (held VOUT, reference alone). The tail is eight
copies, the first stage's limiter two.

**The kit's longest NMOS failed its initial point.** *What failed:* the self-cascode first used
nfet_01v8 at L 20 um; at ss_cold ngspice stopped at the initial point. *Cause:* not traced; 20 um sits at the edge of
the kit's model bins for that device (the largest ends at 20.2 um). *Fix:* chains
of W 0.42 um, L 16 um devices, 24 a side.

**The reference moved with VOUT.** *What failed:* from 0.9 to 1.6 V at tt its current rose 2.6
times (reference alone, held VOUT). *Cause:* drain-induced barrier lowering in the weak-inversion
pair BM4, whose drains followed the mirror's diode. *Fix:* a cascode from BG (XBM4C) holds BM4's
drains near NB's level: 1.46 times over the same range.

**Start-up states that held the reference off.** *What failed:* three start-up circuits in turn
left the reference at zero current on a 20 mV/ms climb at ss_cold (reference alone). A pull-down
set by a leakage balance; an injection into BG gated from a divider tap
came on too late, since the tap carries picoamperes there; and start-up pfets at L 16 um coupled
SUNB up with VOUT, so that the reference started only once VOUT stopped climbing. *Cause:* each
relied on a node moved by picoamperes against a capacitance that the ramp moved faster. *Fix:*
SUNB is pulled low by an lvt leak at zero drive (XBS2) and high by three copies of the reference's
current, so it is low exactly while the reference is off; its injectors into BG and NB were
W 0.42 um, L 1 um, so their coupling to VOUT was small, and the reference then started from 0 V on
a 20 mV/ms climb at every corner (reference alone). Those injectors were replaced in turn: see "A
start-up that held the reference at a microampere" below.

**A divider that divides by capacitance (DR28).** *What failed:* the divider runs on about
0.7 pA an element at ss_cold, so on any ramp shorter than its 13 to 70 ms settling the split is
set by the elements' capacitance and the pair's gates on T3 and T4. *Fix:* a MIM capacitor of
1 pF across each element (about 7 times the element's own 136 fF). Untapered, a 1 V/ms ramp from
a settled 0.9 V moved T4 - T3 6 % short of 1/13 of the step; with each capacitor above a loaded
tap larger by the tap's index times the tap's load (16 fF), within 1 % at tt, ss_cold and ff_hot
(detector alone). A 50 % error in that load moves the step by 2.5 %.

**A tail that stepped up made VOUT_OK chatter.** *What failed:* a tail that stepped up once
VOUT_OK was high (the option that DR31 gives) made VOUT_OK fall and rise again near V_on
(detector alone). *Cause:* the step pulled CMP back through the mirror's slow pole before the
output chain had settled. *Fix:* a constant tail of eight copies; the cold start's margin at
ss_cold holds with it (cs_iout 20.41 nA against 20, coldstart, ss_cold).

**The first stage's limiter (DR29).** *What failed:* the limiter of the first stage after CMP, an
lvt device gated from tap T2, passed 4 to 9 pA at ss_cold, 0.8 to 1.9 ms for two nodes against
0.8 ms of budget (DR29's case). *Fix:* two copies of the reference's NB device (W 1 um, L 4 um),
and the stage's pull-up lengthened from L 0.5 to 2 um so that it stays weaker than the limited
pull-down.

**The detector's current at ff_hot.** *What failed:* with nine tail copies the vok bench printed
2.020 nA at VOUT 1.6 V at ff_hot, over the plan's 2 nA. *Fix:* eight copies: 1.9145 nA (vok,
ff_hot).

**The ring set the time step of a lit climb.** *What failed:* vok_ramps with VPV lit from the
start had not finished at tt after 17 minutes. *Cause:* below V_on STOP is low and the cold
start's ring runs, at hundreds of kHz at tt and MHz at ff_hot, and the solver follows every edge,
although VOUT is a held source. *Fix:* VPV is dark on the climb and lit from the hold at 1.3 V,
where VOUT_OK holds STOP high; the drain then runs lit and the ring restarts once STOP falls.
Listed as vok_rise_lit in signoff/pending. A lit scratch run at ss_cold was no answer: Gear at
the bench's 20 us steps held the ring at its midpoint (CS_CK 0.22 V) through the whole climb.

**A start-up that held the reference at a microampere.** *What failed:* pdown read 721 nA at tt and
370 nA at ss_cold (VOUT 1.6 V; the locked limit is 10 nA), and 5.59 nA at ff_hot. *Cause:* the
benches of the fixture start under `uic`, so VOUT steps to 1.6 V with the reference at zero. The
start-up then injected straight into BG and NB (pfets gated by SUNB); BG went to 1.57 V, the
self-cascode lifted BX above NB, BM4 lost its drive, BPD stayed at VOUT, so the copies that end the
start-up saw no current and SUNB stayed at 0.6 V: the detector drew 1.0 to 1.6 uA for 180 us at tt
(a scratch copy of pdown with a 0 V meter on the detector's VOUT and its nodes saved). A climbing
VOUT, as in the vok bench, never reached that state. *Fix:* the start-up pulls the mirror's diode
BPD down (XBSI, gated by SUN, the inverse of SUNB), so the current it starts flows through the
mirror and the copies see it; BG and NB are fed by the mirror only. No state holds the start-up on.

**The reference starts from zero in the benches that start by uic.** *What failed:* with the new
start-up, pdown at tt read -167.6 nA, with -266.8 nA from cs_pump into VOUT. *Cause:* from zero
the reference, whose BG carries about 3 pF of gates, needs up to milliseconds at tt and ss_cold to
bias the comparator; the output chain, also started at zero, kept VOUT_OK and STOP low, and the
cold start pumped through the record. Removing `uic` from pdown was tried: the operating point
failed at ss_cold (source stepping failed) and the sequencer's VDDD current moved from 1.70 to
4.01 nA at tt, so it was not kept. *Fix:* the fixture starts the detector as it rests on a storage
that has passed V_on: the output chain high and the divider at k/12 of VOUT (benches/fixture.inc).
The reference still starts from zero, so its start-up is in every record: pdown
read 0.871, 0.710 and 1.967 nA at tt, ss_cold and ff_hot with VOUT_OK and STOP at VOUT through the
record, the detector drawing 0.73, 0.59 and 1.50 nA at its end (scratch copy with the meter). A
copy of the old bench run to 3 ms at ff_hot, with the old start-up, read 5.6 nA over 150..200 us
and 2.79 nA at 3 ms, still falling: a record of 200 us overstates the sleep current while the
reference settles.

**The reference's current spreads with mismatch.** *What failed:* over 8 fixed-seed mismatch
samples at tt the vok bench printed the detector's current at 1.6 V from 0.13 to 0.80 nA, against
0.64 nA nominal; every threshold row held (`signoff sim signoff/emmer_lift.toml vok --corner tt
--samples 8`). *Cause:* the reference's current follows BX, about UT ln 4, set by a weak-inversion
pair whose offset is a good part of UT. *Not fixed:* no row holds the detector's current; at
ff_hot its nominal 1.97 nA is at the plan's 2 nA, and the cold start's margin at ss_cold was not
run over mismatch (signoff/pending, detector_bias_mismatch). Larger BM3/BM4 devices would cut the
offset.

Adding devices to the detector changes which mismatch draw each device of the macro takes in a
given sample, so the samples of this run are not those of the run before the start-up's change
(then 1.098 to 1.142 V for the rising threshold).

**VOUT_OK from an empty storage.** *What failed:* the README and the datasheet said that VOUT_OK
follows a real rise within 1.5 ms at every corner and that the reference settles within the
records of the benches that start by `uic`. A review run of the detector alone, every node from
0 V, VOUT climbing at 20 mV/ms to 1.6 V and held, VPV 0.40 V through 1 kohm, PON low (VOUT_OK on
10 fF, STOP on 0.6 pF, gmin 1e-15 S, Gear), saw VOUT_OK rise only tens of milliseconds after the
climb had ended at tt, and not within 0.3 s at ss_cold; with VPV at 0.45 V the cold start still
pushed current into a storage held at 1.6 V at both corners. At ff_hot the detector's current at
the end of pdown's 200 us record is still well below its settled value (1.50 nA against the vok
bench's 1.97 nA above). *Cause:* once the start-up lets go, BG creeps up on the reference's own
picoamperes. vok_ramps climbs from a detector settled at 0.9 V, and the vok bench's ramp gives it
seconds, so no bench saw it. *Fix:* none in the circuit yet; the README, the datasheet, the
fixture's comment and signoff/pending (cold_rise_record) now say what holds. pdown's figure at
ff_hot may read low by the reference's unsettled part; the locked limit is 10 nA.

## The power-good inside the storage range

The chip holds RESET_N low while VOUT_OK is low, so the macro pumps and wakes only where VOUT_OK
is high. Figures below come from `signoff sim signoff/emmer_lift.toml BENCH` (schematic leaves,
core extracted) where a bench is named, and otherwise from scratch runs of the detector alone on
its instance line of blocks/emmer_lift.spice (VPV 0.40 V through 1 kohm, PON low, VOUT_OK on
10 fF, STOP on 0.6 pF, gmin 1e-15 S, Gear; the decks are not kept).

**VOUT_OK low at 1.10 V at ff_hot.** *What failed:* the detector of 6d9a393 fell at 1.045, 0.994
and 1.103 V (vok, tt, ss_cold, ff_hot), inside the storage range at tt and ff. The vok_held bench
on it (VOUT from 0.85 V up to 1.3 V in 10 ms, 10 ms there, down in 2 ms to the level, 20 ms
there; whole macro asleep, VPV lit from the top) left VOUT_OK and STOP low at 1.10 V at ff_hot
and at 1.00 V at tt and ff_hot, and at 1.00 V at ff and 0 C; at ss and 70 C it held both levels.
So at ff_hot a chip wired as the datasheet says could never wake the macro at the wake-up row's
1.10 V. *Cause:* V_off was 12 times the gate-voltage difference of a W 1 um, L 1 um nfet_01v8
against an lvt one, which is 82, 87 and 92 mV at ss, tt and ff (device runs at the comparator's
currents, under 1 mV over 0..70 C). The rows bound V_off only from below, at 0.93 V.

**Why a fixed ratio cannot serve.** V_off has to lie between 0.93 V (vok_fall; the main pump
pumps from 0.9 V at ss_cold) and 1.0 V at every corner, a window of 7.5 %, and the difference
spreads 12 % from ss to ff. Any divider ratio k gives V_off = k x 82.8 mV at ss_cold and
k x 91.9 mV at ff_hot (the old detector's V_off / 12): k >= 11.23 for the first bound and
k <= 10.9 for the second. Three ways were tried, in this order:

1. A wider hysteresis on the same pair (analysis). With k = 10.7 V_off would be 0.886, 0.932 and
   0.983 V: vok_fall missed at ss_cold, vok_fall_drain missed at ss_cold and tt (the detector
   lags 52 to 68 mV on the 0.1 V/ms drain), vok_fall_mismatch missed at tt. Not built.
2. A partial bypass of one divider element by a pfet_01v8_lvt, whose current against the lvt
   elements' grows about 50 times from ss to ff, so that the hysteresis would grow at ff
   (analysis from device runs). The same ratio grows about 7 times from 0 to 70 C, so at ff and
   0 C the bypass would have been too weak and V_off about 1.07 V. Not built.
3. A threshold difference that holds over process. In the kit's models the corner shift of a
   device's threshold depends on its width, and the narrow-width terms of the two flavours
   differ. With thirty W 1 um nfet_01v8 devices against eight W 4 um lvt devices, and the divider
   cut to 11 elements (V_on = 11 times the difference, V_off = 10 times), VOUT_OK falls between
   0.960 and 0.984 V over ss, tt and ff at 0, 27 and 70 C (detector alone). At the skewed corners
   sf and fs, which the lock does not hold, it falls at 0.952 and 1.014 V (the old detector at
   1.038 and 1.059 V). Built.

Building the third took four more steps:

- On taps T3 and T4 VOUT_OK chattered at sf on the slow ramp: the nfet side kept 35 to 63 mV of
  drain voltage, because the pfet mirror's gate voltage takes most of VOUT near 1.0 V, and the
  pair's balance moved with CMP. One tap lower (T2 and T3) it keeps about 0.1 V at sf and 0.2 V at
  the lock's corners (detector alone).
- One tap lower the tail sits at 42 mV at ss_cold, and VOUT_OK's fall on the 0.1 V/ms drain came
  at 0.902 V at ss_cold (limit 0.90). The first stage's pull-up, XI2P, was made stronger, so that
  CMP_B rises before CMP has fallen as far. At W 0.42 um, L 0.25 um the fall came at 0.923 V, but
  in a bench that starts the detector high by `uic` with its reference at zero, as the fixture
  does, CMP sagged while the reference started and CMP_B rose: at ss_cold and ff_hot the detector
  drew 40 and 144 nA from 1.6 V over 150..200 us, and pdown at ss_cold read 2.39 nA against
  0.710 nA before (`signoff sim ... pdown`). At L 0.75 um the chain holds its state through that
  start at every corner and the fall comes at 0.913 V (detector alone). W 1 um, L 0.5 um gave
  0.908 V and W 2 um, L 0.5 um 0.904 V, since its gate loads CMP; an lvt pull-up held CMP_B high
  at ff_hot and fs, and VOUT_OK never rose there.
- A mirror of four times the area (W 4 um, L 16 um) was tried against mismatch: the two samples
  whose falling threshold lay above 1.0 V stayed there (1.030 and 1.011 V), since the pair and the
  divider set them, and the drain at ss_cold fell 6 mV lower. Not kept.
- With 11 elements each carries VOUT/11, and the detector drew 2.44 nA at 1.6 V at ff_hot against
  the plan's 2 nA. Elements at L 12 um instead of 4 um: 1.92 nA, the taps' mismatch smaller, the
  thresholds within 0.1 mV.

The step that the pair's taps follow on a 1 V/ms ramp from a settled 0.9 V is within 0.3 % of
1/11 at ss_cold, where the divider is purely capacitive, and 2.9 % long at tt and ff_hot, where
the elements conduct within the ramp; the taper's tap loads (16 and 15 fF) are half the gate area
in fF, since the pair's gate-source charge follows CS.

**Mismatch.** The falling threshold spreads with mismatch about as before (about 14 mV at one
sigma at tt). Over the vok bench's 8 fixed-seed samples in CI it lay between 0.955 and 0.997 V, and over
8 other samples of the detector alone one lay at 1.023 V and one at 1.003 V: in such a chip the
bottom 23 mV of the storage range would hold the macro in reset. No row runs vok_held over
mismatch (signoff/pending, vok_held_mismatch). Halving the spread needs about four times the area
in the pair, the mirror and the divider.

## The records of VOUT_OK under disturbance

`make vok-dip` and `make brownout` (benches/vok_dip.sp, benches/brownout.sp; outside CI; leaves
as schematics, core extracted).

**A 200 us brown-out that was no brown-out at tt.** *What failed:* the first brown-out deck, a
2 uA load for 200 us on 1 nF from 1.15 V with the main pump running, never saw VOUT_OK fall at
tt: VOUT went to 0.970 V, the pump took it back above V_off, and the deck, waiting for the fall,
would have run on to its 100 ms bound without writing a record. *Cause:* the load pulls VOUT down
at about 1 V/ms, where the detector lags V_off by 0.1 to 0.4 ms (scratch runs of the dip deck as a
held, falling VOUT, VPV dark: at tt 0.9 V/ms gave the fall 293 us in, at 0.886 V; at ff_hot
1.28 V/ms, 150 us in, at 0.958 V; at ss_cold 1.4 V/ms for 200 us gave none). VOUT stayed above
0.90 V, so from the chip's side nothing was lost. *Fix:* the record's wait for the fall is
bounded at 0.5 ms after the load, it writes what it has at every pause, and the load's length is
set per corner: 400 us at tt and ss_cold, 200 us at ff_hot (mk/records.mk).

**The dip's level at ff_hot.** 1.10 V lies below ff_hot's V_off (1.103 V), so there VOUT_OK falls
in the hold, not in the dip; the record is taken from 1.15 V at ff_hot. A probe at 1.10 V was
stopped after 10 minutes: below V_off STOP falls and the lit ring sets the time step.

**A fast brown-out leaves VOUT_OK high.** *What failed:* `make brownout` at ss_cold, 2 uA for
400 us on 1 nF from 1.15 V with the main pump running (VOUT falling at about 1.4 V/ms): VOUT
reached 0.445 V at 540 us with VOUT_OK, READY and EN high, and 0.5 ms after the load it still sat
at 0.4457 V with VOUT_OK and STOP high, the cold start stopped and the main pump unable to lift it
(run on 8e85dd1; the measure refused the record: VOUT_OK never falls). *Cause, as read from the
record and the design:* below about 0.7 V the reference cannot run, so the comparator loses its
tail and its cascodes' bias, and the output chain, which rests at its rails by design, keeps the
high state; VOUT_OK's delay at ss_cold (0.68 ms behind V_off at 0.1 V/ms) lets a fast fall get
there first. *Not fixed:* forcing the chain low while the start-up is active (SUN high) is the
first candidate, but the benches that start by `uic` would then trip it at their start, so they
need a settled start first (design review, SR3; signoff/pending, power_good_fast_fall).


**Two mismatch samples where the cold start barely pumps.** *What failed:* the clean-clone CI run
of 6d9a393: cs_iout_empty_mismatch (tt, VOUT 0.2 V, VPV 0.35 V) gave 3.86 nA in sample 3 and
46.3 nA in sample 8, against 161.2 to 200.9 nA in the other six and 161.8 to 200.3 nA over the 8
samples of earlier runs. *What is known:* the detector's new devices come before cs_osc and
cs_pump in the netlist, so every sample now gives the cold start other mismatch draws. In both
weak samples the ring runs slow (88.6 and 95.7 kHz against 139 to 205 kHz) and the plate drivers
draw 42.9 and 235.9 nA against 733 to 919 nA, with STOP under 2 mV. A scratch rerun of sample 3
beside sample 4 (201 nA) with the plates saved showed the same clock duty in both (CS_CK high 41 %
of the time, CS_CKB 58 to 59 %), full-swing plates, and stage 1's flying node between 0.178 and
0.581 V against 0.214 and 0.623 V. *Not traced yet:* the loss lies past stage 1; the row is
listed in signoff/pending with no attempt recorded.
