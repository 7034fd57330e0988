Design review
=============

The plan was reviewed twice before circuit work, by reading and hand calculation against the
specification and the kit. Each case below held for the plan as it then stood, and the plan or
the design was changed at its cause. No limit of the specification was eased. Results of the
covering runs are in the review table (docs/review.md).

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 30 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Switches gated from the antiphase node of their own stage see only the stage step on and
       nothing off; at ss_cold against ff_hot no width is both on and off.
     - high
     - Each switch gated from the neighbouring stage, so on and off differ by about VPV.
     - switch sweep; steady
   * - DR2
     - NMOS bodies at VSS raise stage 3's threshold by about 0.2 V and stop the pump.
     - high
     - Isolated p-wells tied to D(k-1).
     - steady at ss_cold
   * - DR3
     - Switches sized by R*C at Vgs = VPV are far too weak at the end of a transfer at ss_cold.
     - high
     - Sizing at the end-of-transfer Vgs; switches in the model as I(Vgs, Vds) tables.
     - switch sweep; model
   * - DR4
     - Top-plate parasitic of wide switches left out of the budget costs efficiency at ss_cold.
     - medium
     - Beta held to 5 % of C and counted in the input charge.
     - steady; model
   * - DR5
     - The reuse switch closes while a driver still conducts, and the crowbar erases the gain.
     - high
     - P3 only after both output stages are off, by gaps of at least 3x the taper delay.
     - steady (gap_min_ns); reuse
   * - DR6
     - All transfer paths start together through the 1 kohm source; VPV dips and stage 1 leaks
       backwards.
     - medium
     - Edge and high-side budgets against the source; peak draw limited by the edge rate.
     - steady (vpv_min_v)
   * - DR7
     - Header and isolation gate drivers on VCK leave the header diode-connected in sleep.
     - high
     - Both gate drivers on VDDA; isolation n-well on VOUT.
     - pdown (ivout_na, vck_v)
   * - DR8
     - The sequencer is clocked and leaks in sleep.
     - medium
     - Nothing clocked in sleep; few flops; its current reported apart from the pdown row.
     - pdown (iseq_na); sequencer flow
   * - DR9
     - Sequencer leakage taken from a -40 C library is about 1000x low.
     - low
     - Leakage from ff_100C_1v65, as a bound for 70 C.
     - sequencer flow
   * - DR10
     - The CI budget was not added up and ran well past 30 minutes.
     - medium
     - Wake-up runs at most 80 cycles; steady runs start from pumping levels.
     - CI wall time
   * - DR11
     - From all-zero nodes the neighbouring-stage gates are low, and the chain may not start.
     - high
     - A small start-up path in parallel, sized by the wake-up bench.
     - wakeup from discharged nodes
   * - SR1
     - A wake-up that settles into a weak state passes, because its 90 % reference came from its
       own final current.
     - high
     - The reference is a steady run from pumping levels at the same corner and VOUT; the bench
       fails if the current never reaches and holds 90 % of it.
     - wakeup
   * - SR2
     - With no reset, the sequencer's flops power up at random while the storage charges; PON
       may come up high and nothing clears it.
     - high
     - An active-low RESET_N at VDDD level on the macro and the sequencer clears all state
       asynchronously, without CLK.
     - every whole-circuit bench; the sequencer's reset test
