// Wake-up sequencer that powers the analog side, starts its clock and flags READY.
module wake_seq (input logic CLK, EN, RESET_N, output logic PON, ISO_ON, CKG, READY);

  // CKG cycles from PON to ISO_ON, from the wake-up bench at ss_cold (VOUT 1.10 V, VPV 0.40 V).
  // From pumping levels (its reference run, as after a short sleep) VCORE passes VOUT + 0.3 V in
  // the third cycle after PON; one keeps it 0.27 V over VOUT. From discharged nodes the core lifts
  // VCORE by only some 15 mV a cycle there, so no count within the 40-cycle wake-up lets it reach
  // VOUT before ISO_ON.
  localparam int ISO_CYCLES = 1;
  localparam int WAKE_CYCLES = 20;  // CKG cycles to READY, from the wake-up bench at ss_cold
  localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);

  logic enable_meta, enable_sync;  // EN synchroniser
  logic sync_clock, core_clock;
  logic clock_on;
  logic [COUNT_BITS-1:0] count;

  assign clock_on = PON & enable_sync;

  // CLOCK GATES
  // EN opens the synchroniser's gate directly, so a runt from an EN edge reaches only the two
  // synchroniser flops. enable_meta may feed the gate: its latch is opaque for the half period
  // after the edge, which leaves the flop that long to settle.
  clock_gate sync_gate (.CLK(CLK), .RESET_N, .GATE(EN | enable_meta | enable_sync | PON),
                        .GCLK(sync_clock));
  clock_gate core_gate (.CLK(sync_clock), .RESET_N, .GATE(enable_sync | PON), .GCLK(core_clock));
  clock_gate output_gate (.CLK(sync_clock), .RESET_N, .GATE(clock_on), .GCLK(CKG));

  // SYNCHRONISER
  always_ff @(posedge sync_clock or negedge RESET_N)
    if (!RESET_N) {enable_sync, enable_meta} <= '0;
    else {enable_sync, enable_meta} <= {enable_meta, EN};

  // SEQUENCE
  always_ff @(posedge core_clock or negedge RESET_N)
    if (!RESET_N) begin
      PON <= 1'b0;
      ISO_ON <= 1'b0;
      READY <= 1'b0;
      count <= '0;
    end else if (!enable_sync) begin
      PON <= 1'b0;
      ISO_ON <= 1'b0;
      READY <= 1'b0;
      count <= '0;
    end else begin
      PON <= 1'b1;
      if (clock_on && count == COUNT_BITS'(ISO_CYCLES)) ISO_ON <= 1'b1;
      if (clock_on && !READY) begin
        if (count == COUNT_BITS'(WAKE_CYCLES)) READY <= 1'b1;
        else count <= count + 1'b1;
      end
    end

endmodule
