Design review
=============

The plan was reviewed before circuit work, by reading and hand calculation against the
specification and the kit, and again before the core was drawn. Each case below held for the plan
as it then stood, and the plan or the design was changed at its cause. No limit of the
specification was eased.

"steady", "core", "reuse", "wakeup" and "pdown" are the benches in benches/. Results marked CI
come from ``signoff run`` in the clean-clone CI run named in the README, with the core extracted
from its layout and the other blocks as schematics with estimated wire loads. Results marked
crossings come from the runs in doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 16 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - DR1
     - Switches gated from the antiphase node of their own stage see only the stage step on and
       nothing off; at ss_cold against ff_hot no width is both on and off.
     - high
     - Each switch gated from the neighbouring stage, so on and off differ by about VPV.
     - ``make sweep``; steady (iout, efficiency) at every corner
     - CI: iout and efficiency met at every corner
   * - DR2
     - NMOS bodies at VSS raise stage 3's threshold by about 0.2 V and stop the pump.
     - high
     - Isolated p-wells tied to D(k-1), one deep n-well tub a stage.
     - the layout's LVS (bodies are nets); steady at ss_cold
     - CI: LVS match in signoff/dickson_core.toml; iout met at ss_cold
   * - DR3
     - Switches sized by R*C at Vgs = VPV are far too weak at the end of a transfer at ss_cold.
     - high
     - Sizing at the end-of-transfer Vgs on the whole circuit; switches in the model as
       I(Vgs, Vds) tables.
     - ``make sweep``; model_agreement
     - devices chosen on the whole circuit (design notes); CI: model_agreement 1.4, 2.9 and 2.1 %
       at tt, ss_cold and ff_hot
   * - DR4
     - Top-plate parasitic of wide switches left out of the budget costs efficiency at ss_cold.
     - medium
     - Beta held to 5 % of C and counted in the input charge.
     - extracted capacitance of build/extracted/dickson_core.spice; efficiency at ss_cold
     - wiring to substrate 35..42 fF on a flying node (0.2 % of 20 pF) and 0.47 pF on each plate
       group (0.8 % of 62 pF), device gates aside; CI: efficiency met at ss_cold
   * - DR5
     - The reuse switch closes while a driver still conducts, and the crowbar erases the gain.
     - high
     - P3 only after both output stages are off, by gaps of at least 3x the taper delay.
     - steady (gap_min_ns); reuse
     - CI: gap_min_ns above 0 at every corner; reuse_gain met
   * - DR6
     - All transfer paths start together through the 1 kohm source; VPV dips and stage 1 leaks
       backwards.
     - medium
     - Edge and high-side budgets against the source; peak draw limited by the GH ramp.
     - steady (vpv_min_v), also at VOUT 1.6 V
     - CI: vpv_min_v printed at every corner; crossings: 0.418 V at ff_hot, VOUT 1.6 V,
       VPV 0.45 V (peak draw about 32 uA)
   * - DR7
     - Header and isolation gate drivers on VCK leave the header diode-connected in sleep.
     - high
     - Both gate drivers on VDDA; isolation n-well on VOUT.
     - pdown (ivout_na, vck_v); the fault gate_drivers_on_vck
     - CI: pdown met at every corner; the fault caught by pdown
   * - DR8
     - The sequencer is clocked and leaks in sleep.
     - medium
     - Nothing clocked in sleep; few flops; its current reported apart from the pdown row.
     - pdown (iseq_na); sequencer flow
     - CI: iseq_na 1.77, 1.38 and 4.54 nA at VDDD 1.6 V; Liberty leakage 448 nW at ff_100C_1v65
       (seq_leakage)
   * - DR9
     - Sequencer leakage taken from a -40 C library is about 1000x low.
     - low
     - Leakage from ff_100C_1v65, as a bound for 70 C.
     - seq_flow
     - CI: leakage_nw 448 nW from sky130_fd_sc_hd__ff_100C_1v65 (the 9 flops about 184 nW), printed
       as a bound for 70 C beside the pdown bench's VDDD current
   * - DR10
     - The CI budget was not added up and ran well past 30 minutes.
     - medium
     - Wake-up runs at most 80 cycles; steady runs start from pumping levels.
     - CI wall time
     - recorded in the README
   * - DR11
     - From all-zero nodes the neighbouring-stage gates are low, and the chain may not start.
     - high
     - A small start-up path in parallel, sized by the wake-up bench.
     - wakeup from discharged nodes, also at ss_cold and VOUT 1.0 V
     - CI: wakeup met at every corner; crossings: 23 and 33 cycles at ss_cold, VOUT 1.0 V,
       VPV 0.40 and 0.35 V
   * - DR12
     - PON gates the clock AND after the output latch, so the flow's clock-gating hold check
       fails by about 2.5 us at both Liberty corners.
     - high
     - PON leaves the clock AND; the output latch takes an asynchronous reset from RESET_N.
     - seq_flow hold slack; ``make seq-sta`` (OpenSTA on the synthesised netlist)
     - CI: hold slack 2.06 ns (ss_n40C_1v28) and 0.207 ns (ff_n40C_1v65), setup 39.6 and 47.9 ns,
       no route violation; ``make seq-sta``: worst gating hold 1.312 and 0.109 ns
   * - DR13
     - The neighbour-gated window scales with g = (VOUT-VPV)/3: 0.25 uA at ss_cold and VOUT 1.0 V,
       -1.57 uA at ff_hot and VOUT 1.6 V, VPV 0.45 V.
     - high
     - Sizing per stage and the driver, three recorded attempts on each end, never traded against
       the binding rows at 1.15 V.
     - rows iout_low_vout and iout_high_vout of signoff/emmer_lift.toml; crossings
     - iout_low_vout met at every corner (CI); iout_high_vout met at tt and ss_cold, unmet at
       ff_hot and pending with its best figure (design notes)
   * - DR14
     - Circuit faults planted in the core never reach the simulated netlist once it is drawn.
     - medium
     - Circuit faults go into blocks that stay schematic.
     - the fault gate_drivers_on_vck (iso_switch); the layout fault missing_via3
     - CI: all three caught: gate_drivers_on_vck by pdown (12,388 nA at ff_hot), missing_via3 by
       LVS, driver_high_side_standard_vt by iout_low_vout (0.200 uA at ss_cold); that slip moved
       the model's current at ss_cold and VOUT 1.15 V from 0.6225 to 0.5960 uA (model bench on a
       patched copy)
   * - DR15
     - The 1 nF rise "from empty" describes a start the macro cannot make.
     - medium
     - Clock-level parameters of the model as tables over VOUT; the lowest VOUT at which the
       transistors pump is stated.
     - steady at VOUT 0.5, 0.7 and 0.9 V against the model (``make datasheet``)
     - transistors at 0.5, 0.7, 0.9 V: tt -0.005, 0.038, 0.805 uA; ss_cold no clk3, -0.047,
       0.118 uA. Model: tt no clock at 0.5 V, 0.040 and 0.831 uA; ss_cold no clock at 0.5 and
       0.7 V, 0.151 uA at 0.9 V. Lowest VOUT that pumps: 0.7 V at tt, 0.9 V at ss_cold. Added
       at ff_hot (``signoff sim ... steady --corner ff_hot``, with the cold start in the macro,
       before its driver header): -0.043, 0.330 and 1.142 uA, so 0.7 V there too
   * - DR16
     - The cold start would run inside every held-VOUT bench: with V_on up to 1.25 V, VOUT_OK
       stays low at 1.0 to 1.15 V and the ring would add its current to every locked row and
       to the model's comparison.
     - high
     - STOP = VOUT_OK or PON stops cs_osc; cs_pump's plate drivers sit behind a STOP-gated
       header, since stopped they drew about 700 nA from VPV at ff_hot (doc/design-notes.md).
     - steady and model print cs_freq_khz = 0 with PON high at three corners; model_agreement
     - CI: steady prints cs_freq_khz 0 at every corner and point; model_agreement 1.85, 3.07 and
       2.16 % against 1.4, 2.9 and 2.1 % before the cold start: within 0.5 points at every corner
       once the stopped cold start no longer conducted back from VOUT (DR24; 8.6 % at ff_hot
       before that repair)
   * - DR17
     - The signed-off wake-up draws 43 to 49 pC from VOUT, about the whole hysteresis on 1 nF.
     - high
     - Staged wake: PON starts the clock, ISO_ON closes the isolation switch one CKG cycle
       later. Longer counts were tried and fail at ss_cold (doc/design-notes.md, "The staged
       wake"); the row stays unmet, in signoff/pending.
     - wakeup prints wake_charge_pc (row wake_charge <= 25 pC) at three corners; a record at
       VOUT 1.25 V and VPV 0.35 V
     - CI: wake_charge 48.4, 44.1 and 31.8 pC at tt, ss_cold and ff_hot, unmet (pending); 66.8
       and 60.2 pC at VOUT 1.25 V and VPV 0.35 V at tt and ss_cold (``signoff sim ... wakeup``,
       before the cold start's repair). ``make coldstart-rise`` on d496ad6 (gmin 1e-15 S): no
       VOUT_OK fall at tt, ss_cold or ff_hot; VOUT falls 65 to 86 mV on 1 nF from VOUT_OK to
       200 us after READY (README)
   * - DR18
     - A fixed stop time would not fit the new benches in CI: the ring spans about 40x.
     - medium
     - coldstart stops after counted ring periods (45, 25 skipped); vok runs with VPV at 0 on a
       ramp set by the detector's delay; each prints its steps.
     - the README's CI wall time and the step counts at every corner
     - CI: coldstart 4854, 5671 and 3186 steps at tt, ss_cold and ff_hot (VOUT 0.95 V); CI wall
       time over 30 minutes (DR26)
   * - DR19
     - No run showed the detector powering up from VOUT = 0; a detector resting high at 0.5 V
       would stop the cold start where the main pump cannot run.
     - high
     - vok ramps 0 -> 1.4 -> 0.8 V with VPV at 0 and counts samples below 0.9 V with VOUT_OK or
       STOP above VOUT / 2 (row vok_false_high = 0); the planted fault
       detector_no_hysteresis is caught by vok_hysteresis.
     - vok at three corners; the fault
     - CI of 774ca5e: vok_false_high 0 at tt, ss_cold and ff_hot and over 8 samples (rise 1.060,
       1.058, 1.061 V; fall 0.972, 0.970, 0.974 V); the fault caught in the same run's faults
       check (4 of 4)
   * - DR20
     - A drain-guard ratio of about 3.3 still drains at ff_hot.
     - medium
     - Belongs to the later power-point tracking (signoff/pending, power_point_tracking); not
       built in this work.
     - not yet
     - open
   * - DR21
     - Power-point tracking clocked in sleep would break the locked pdown row.
     - medium
     - Belongs to the later power-point tracking (signoff/pending, power_point_tracking); not
       built in this work.
     - not yet
     - open
   * - DR22
     - The cold-start oscillator's budget left out the plate load it drives.
     - medium
     - The plate drivers live in cs_pump on their own metered supply, booked under the cold
       start's input current; the ring alone is metered apart.
     - coldstart prints cs_ipv_ring_na and cs_ipv_drive_na at three corners
     - CI: ring 1.28, 0.251 and 9.27 nA, plate drivers 811, 102 and 4613 nA of 1000, 124 and
       5297 nA at tt, ss_cold and ff_hot (VPV 0.35 V, VOUT 0.95 V). The ring is 38.1 nA and
       3.37 MHz at ff_hot and VPV 0.45 V (coldstart, scratch run), over the plan's 20 nA and 2 MHz
       (pending, cs_osc_span)
   * - DR23
     - The cold start does not start from an empty storage: with VOUT near 0 the detector has no
       supply, STOP's pull-down passes picoamperes and VPV lifts STOP through the headers' gates
       (STOP 0.335 V at 1 ms at ss_cold in a rise from empty).
     - high
     - vout_detect holds STOP low from VPV: an nfet_01v8_lvt (W 8 um, L 0.5 um) from STOP to VSS,
       gated by NOR(OK_I, PON) supplied from VPV, so it holds while VOUT is too low to decide and
       lets go once the detector's output chain or PON is high.
     - coldstart rows cs_iout_empty (VOUT 0, 0.2, 0.45, 0.7 V, VPV rising from 0) at every corner;
       cs_iout_empty_mismatch (8 samples, tt, 0.2 V); ``make coldstart-rise``
     - CI: cs_iout_empty met, 184.2, 179.4, 176.0 and 176.0 nA at VOUT 0, 0.2, 0.45 and 0.7 V at
       tt, 23.2, 22.5, 22.8 and 22.5 nA at ss_cold, 684.7, 646.5, 644.7 and 625.4 nA at ff_hot;
       cs_iout_empty_mismatch met, 161.8 to 200.3 nA over 8 samples; STOP at most 0.95 mV in the
       averaging window (CI of d496ad6). In the CI of 6d9a393, whose detector's new devices move
       the cold start's mismatch draws, two of the 8 samples fell to 3.86 and 46.3 nA with the
       ring slow (88.6 and 95.7 kHz) and STOP under 2 mV. In the CI of 774ca5e, with the
       detector's device count changed again, the least sample gave 12.68 nA (ring 19.9 kHz):
       met, its weakness listed (signoff/pending, cold_start_mismatch). ``make coldstart-rise``
       on d496ad6 rose from 0 V at every corner,
       VOUT_OK at 8.180, 71.09 and 2.076 ms (README); crossings: with VPV lit at 0.45 V and
       VOUT ramped 0 to 0.9 V in 1 ms, STOP at most 3.0 mV after the first microsecond at tt and
       ss_cold (doc/crossings.md)
   * - DR24
     - Once stopped after running, the cold start conducts back from VOUT: GB rests at 1.06 V
       over D4 at 0.85 V, so the output PMOS conducts (steady at ff_hot 0.681 against 0.725 uA
       without cs_pump).
     - high
     - STOP pulls both output gates GA and GB to VSS through an nfet_01v8 (W 0.42 um, L 1 um)
       each; a 0 V meter on cs_pump's output (cs_ivout_na in steady, wakeup and pdown).
     - row cs_backflow (backflow bench: ring run at 0.95 V, VOUT through V_on, EN, at 1.15 and
       1.6 V), every corner; model_agreement at ff_hot
     - CI: cs_backflow met, 0.0118, 0.0124 and 0.0223 nA at 1.15 V and 0.0122, 0.0091 and
       0.0181 nA at 1.6 V (tt, ss_cold, ff_hot); steady at ff_hot 0.724 uA (0.681 before);
       model_agreement at ff_hot 2.16 %; crossings: 0.0111 to 0.0126 nA at 1.6 V over 8
       mismatch samples at tt
   * - DR25
     - The transistor sequencer's count stalls at VDDD 1.6 V under the benches' solver settings,
       so iout_high_vout measured the clock path with the isolation switch open.
     - high
     - The solver: the kit flops' device charges sat under ngspice's default chgtol of 10 fC.
       ``.options chgtol=1e-15`` in every whole-macro bench and in the model's clock-path run;
       every whole-macro measure refuses a record whose READY misses its counted edge or whose
       ISO_ON is not high through its averaging window.
     - tests/test_measure.py (synthetic records of each kind); steady, reuse and wakeup check the
       sequencer in CI; iout_high_vout
     - CI: every steady, reuse and wakeup run passed the sequencer check (READY at 23.5 cycles
       after EN, ISO_ON high through the window); iout_high_vout with ISO_ON high 0.114, 0.217
       and -1.446 uA at tt, ss_cold and ff_hot (unmet at ff_hot, pending); seq_runt 0 at VDDD
       1.0 and 1.6 V
   * - DR26
     - CI ran over its 30 minutes before the leaves were drawn.
     - medium
     - The runt bench's drivers load the core's MIM plate capacitors and the reuse NMOS instead of
       the extracted core; the wake record runs 45 cycles after EN instead of 82.
     - the README's wall time and each bench's share
     - CI: 4206 s on a clean clone of b24e89f and 5529 s of d496ad6, each shared with the rise
       record; the spec check ran 421.7 and 586.3 minutes of runs (d496ad6: steady 27.5 %,
       coldstart 20.5 %, wakeup 11.4 %, vok 10.4 %, runt 10.2 %); 8281 s for 774ca5e, 857.7
       minutes of runs on a slower day (README). Not met (signoff/pending, ci_wall_time)
   * - DR27
     - VOUT_OK reacts in milliseconds, and not at all within 19 ms at ss_cold: the comparator's
       tail was an lvt device's leakage at zero gate drive, 2 pA at ss_cold against 0.8 nA at
       ff_hot.
     - high
     - A self-cascode current reference without resistors, with its own start-up, biases the
       tail (eight copies), the first stage's limiter and the pair's cascodes; its current
       follows mobility x UT^2 (24, 44 and 96 pA a copy at VOUT 1.0 V, ss_cold, tt and ff_hot).
     - rows vok_rise_start (20 mV/ms climb from 0.9 V) and vok_fall_drain (0.1 V/ms fall from
       1.3 V, VPV lit), every corner, on the vok_ramps bench; the vok bench's rise from 0 V and
       vok_false_high for the start-up
     - CI of 774ca5e (schematic leaves, extracted core): vok_rise_start 1.082, 1.096 and
       1.075 V, vok_fall_drain 0.931, 0.913 and 0.949 V at tt, ss_cold and ff_hot, met; VOUT_OK
       rises 1.11, 1.90 and 0.72 ms after VOUT passes the static V_on and falls 0.41, 0.57 and
       0.25 ms after it passes the static V_off; vok_false_high 0; pdown 0.902, 0.780 and
       1.928 nA. The climb runs with VPV dark (signoff/pending, vok_rise_lit)
   * - DR28
     - On a ramp shorter than the divider's settling (13 to 70 ms at ss_cold) the divider divides
       by capacitance, and the gates on its taps cut the step between T3 and T4.
     - high
     - A MIM capacitor of 1 pF across each element, each one above a loaded tap larger by the
       tap's index times its load (16 fF on T2, 15 fF on T3 since 774ca5e); the pair's cascodes
       moved from tap T6 to the reference's BG.
     - a 1 V/ms ramp of VOUT from a settled 0.9 V on the detector alone (scratch deck, not kept);
       vok_fall_drain at ss_cold
     - With the 11-element divider of 774ca5e T3 - T2 follows 1/11 of the step within 0.3 % at
       ss_cold and comes 2.9 % long at tt and ff_hot, where the elements conduct within the ramp;
       vok_fall_drain at ss_cold 0.913 V in its CI, met
   * - DR29
     - The output chain's limiters pass 4 to 9 pA at ss_cold, too slow for the fall row.
     - high
     - Only the first stage after CMP keeps a limiter, two copies of the reference's NB device
       (about 50 pA at ss_cold and 1.0 V); the later stages pull down directly (DR30, DR33).
     - vok_fall_drain at ss_cold
     - CI of 774ca5e: 0.913 V at ss_cold, met; VOUT_OK 0.57 ms behind the static V_off on the
       0.1 V/ms fall, with the first stage's pull-up at L 0.75 um
   * - DR30
     - STOP drives 0.6 pF of header gates through a picoampere limiter, so a restart after a
       brown-out is slow or never comes.
     - high
     - The limiters after the detector's first stage are gone; STOP is driven by the output
       chain's last inverter and held by the VPV-supplied hold device of DR23.
     - row cs_restart (coldstart from the detector's high state, VOUT 0.85 and 0.5 V), every
       corner
     - CI: cs_restart met, 172.8 and 177.6 nA at VOUT 0.85 and 0.5 V at tt, 21.8 and 22.6 nA at
       ss_cold, 638.1 and 641.0 nA at ff_hot; crossings: 154.0 to 189.3 nA at 0.85 V over 8
       mismatch samples at tt, 21.59 and 671.85 nA at 0.95 V with the MIM capacitance high at
       ss and ff
   * - DR31
     - The detector's new bias would take the margin of cs_iout at ss_cold (0.45 nA).
     - medium
     - The bias runs at tens of picoamperes a copy at ss_cold; the tail is constant, since a tail
       that stepped up with VOUT_OK made VOUT_OK chatter (doc/design-notes.md, "The power-good
       that reacts").
     - cs_iout, cs_iout_empty and cs_restart at ss_cold with the new detector
     - CI of 774ca5e: cs_iout 20.44 nA at ss_cold (20.72 before the reference), met;
       cs_iout_empty 22.42 to 23.23 nA and cs_restart 21.50 and 22.61 nA there; the detector
       draws 0.351 nA at VOUT 1.6 V at ss_cold (vok). cs_iout_empty_mismatch's least sample
       moves with the draws (DR23, pending)
   * - DR32
     - A stopped output pair with its gates at D4 leaks about the whole cs_backflow limit.
     - medium
     - The stopped gates are pulled to VSS, not to D4 (DR24), so the pair sees D4 below 0 V of
       drive.
     - row cs_backflow at 1.6 V, every corner
     - CI: cs_backflow at 1.6 V 0.0122, 0.0091 and 0.0181 nA (tt, ss_cold, ff_hot), 55 times
       under the 1 nA limit at ff_hot; pdown 0.209, 0.662 and 1.656 nA
   * - DR33
     - With mismatch the detector's output chain rested in the wrong state, held by a leakage
       balance.
     - high
     - Every stage of the output chain rests at a rail by design: a node that rests low has an
       lvt pull-down against a pfet_01v8 pull-up (10^4.4 to 10^5.6 times the current at zero
       drive over the corners), the limiters after the first stage are removed, and STOP is held
       low from VPV (DR23).
       The detector's part, with the new bias: the pair's cascodes and the first stage's
       limiter take their bias from the reference, which starts from 0 V in every sample.
     - vok_false_high_mismatch, vok_rise_mismatch, vok_fall_mismatch and
       vok_hysteresis_mismatch (8 fixed-seed samples, tt); cs_iout_empty_mismatch (8 samples,
       tt, 0.2 V)
     - CI of 774ca5e, vok over 8 samples at tt: vok_false_high 0 in every sample, the rising
       threshold 1.038 to 1.095 V, the falling one 0.955 to 0.997 V, the hysteresis 0.083 to
       0.098 V, all met; cs_iout_empty_mismatch as in DR23. The detector's own current at 1.6 V
       is 0.14 to 1.07 nA in six samples and 33.7 and 55.8 nA in two, where the reference's
       start-up rests half on (signoff/pending, detector_bias_mismatch)
   * - SR1
     - A wake-up that settles into a weak state passes, because its 90 % reference came from its
       own final current.
     - high
     - The reference is a steady run from pumping levels at the same corner and VOUT; the bench
       fails if the current never reaches and holds 90 % of it.
     - wakeup; tests/test_measure.py
     - CI: wakeup met; the test of a record that never settles passes
   * - SR2
     - With no reset, the sequencer's flops power up at random while the storage charges; PON
       may come up high and nothing clears it.
     - high
     - An active-low RESET_N at VDDD level on the macro and the sequencer clears all state
       asynchronously, without CLK.
     - every whole-circuit bench; the sequencer's reset test
     - CI: every bench pulses RESET_N; the Icarus reset test on the RTL and the kit-cell netlist
       leaves no output unknown (seq_unknown 0)
   * - SR3
     - VOUT_OK stays high through a brown-out faster than its delay: below about 0.7 V the
       detector's reference cannot run, the comparator loses its bias and the output chain keeps
       its high state, so STOP holds the cold start off while the storage sits below what the
       main pump can lift.
     - high
     - Not fixed. Candidates: force the output chain low while the reference's start-up is
       active (SUN high), which the benches that start by ``uic`` must then start settled; or a
       brown-out comparator that works below the reference's range.
     - ``make brownout`` at ss_cold (2 uA for 400 us on 1 nF from 1.15 V); signoff/pending,
       power_good_fast_fall
     - run on 8e85dd1 at ss_cold: VOUT 0.445 V at 540 us with VOUT_OK, READY and EN high; 0.5 ms
       after the load VOUT 0.4457 V, VOUT_OK and STOP still high; the measure refused the record
       (VOUT_OK never falls). Open
   * - SR4
     - From an empty storage the reference starts slowly: on a 20 mV/ms climb from 0 V, VOUT_OK
       did not rise before 1.6 V at tt and ss_cold.
     - medium
     - Not fixed; the documents state it.
     - review run of the detector alone
     - Open (signoff/pending, cold_rise_record)
   * - SR5
     - V_off lay inside the storage range at tt and ff, so the chip held the macro in reset at
       1.10 V at ff_hot.
     - high
     - A pair whose threshold difference holds over process.
     - vok_held and its two temperature rows
     - CI of 774ca5e: met
