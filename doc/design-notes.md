# Design notes

Each entry is a design failure met while building the macro: what failed, its cause and its fix.
Figures name the run that made them. Unless an entry says otherwise they come from schematics,
with the estimated wire loads that each block file marks.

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
