# Review table

Each finding of the design review of the plan, and of the second review of the plan and the
specification, with the test or run that answers it. The findings themselves are kept in
doc/design_review.rst. "steady", "reuse", "wakeup" and "pdown" are the benches in benches/, run by
`signoff run signoff/emmer_lift.toml` at tt, ss_cold and ff_hot. Every result below is from the
schematics with estimated wire loads, in the run recorded in the README.

| finding | answered by | result |
|---|---|---|
| DR1 switches gated from their own stage | `make sweep` (device sweep at ss_cold and ff_hot); rows iout and efficiency at every corner | neighbour-stage gating built; sweep in docs/design-notes.md; iout and efficiency met at every corner |
| DR2 NMOS body at VSS | blocks/dickson_core.spice (each NMOS body on D(k-1)); iout at ss_cold | bodies on D(k-1); iout at ss_cold met |
| DR3 sizing rule at Vgs = VPV | `make sweep` at the end-of-transfer Vgs; model_agreement | no device meets the rule at 2g (design notes); devices chosen on the whole circuit; the model is not built yet, so model_agreement is pending |
| DR4 top-plate parasitic beta | hand count from the device areas in blocks/dickson_core.spice; efficiency at ss_cold | about 0.18 pF on a flying node (75 fF of gates at about 8.4 fF/um2, 5 fF of junctions, 0.1 pF of estimated wire), 0.9 % of C; efficiency at ss_cold met; the extracted beta comes with the layout and the model |
| DR5 reuse switch against a conducting driver | steady prints gap_min_ns at every corner; reuse_gain | gap_min_ns above 0 at every corner; reuse_gain met at tt |
| DR6 driver budget and the 1 kohm source | steady prints vpv_min_v at every corner | printed at every corner |
| DR7 gate drivers on the switched rail | pdown prints ivout_na and vck_v at every corner | both gate drivers on VDDA; VCK collapses in sleep; pdown met |
| DR8 sequencer clocked and leaking in sleep | pdown prints iseq_na at every corner | EN opens the synchroniser's clock; iseq_na printed (reported, outside the pdown row) |
| DR9 leakage from a -40 C library | seq_flow's leakage from ff_100C_1v65 | the flow is not built yet (pending) |
| DR10 CI budget | CI wall time in the README | recorded in the README |
| DR11 start-up from all-zero nodes | wakeup at every corner, from discharged nodes | wakes at every corner; see the README table |
| SR1 wake-up into a weak state passes against its own final current | wakeup takes its 90 % reference from a steady run at the same corner and VOUT 1.10 V, started at pumping levels, and fails if the current does not reach and hold it | built into benches/wakeup.sp and emmer_lift/measure.py; tests/test_measure.py covers a record that never settles |
| SR2 sequencer without a reset | RESET_N pin on the macro and wake_seq, clearing all state asynchronously; every bench pulses it at the start | built; the Icarus reset test comes with the sequencer's bench (pending) |
