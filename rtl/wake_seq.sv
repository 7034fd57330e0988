// Wake-up sequencer that powers the analog side, starts its clock and flags READY.
module wake_seq (input logic CLK, EN, RESET_N, output logic PON, CKG, READY);

  localparam int WAKE_CYCLES = 20;  // CKG cycles to READY, from the wake-up bench at ss_cold
  localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);

  logic enable_meta, enable_sync;  // EN synchroniser
  logic sync_clock, core_clock, output_clock;
  logic clock_on;
  logic [COUNT_BITS-1:0] count;

  assign clock_on = PON & enable_sync;

  // CLOCK GATES
  // EN opens the synchroniser's gate directly, so a runt from an EN edge reaches only the two
  // synchroniser flops. enable_meta may feed the gate: its latch is opaque for the half period
  // after the edge, which leaves the flop that long to settle.
  clock_gate sync_gate (.CLK(CLK), .GATE(EN | enable_meta | enable_sync | PON), .GCLK(sync_clock));
  clock_gate core_gate (.CLK(sync_clock), .GATE(enable_sync | PON), .GCLK(core_clock));
  clock_gate output_gate (.CLK(sync_clock), .GATE(clock_on), .GCLK(output_clock));

  // The gate latches power up at random and reset does not reach them. PON does, and it changes
  // only while the output latch holds a zero, so the AND keeps CKG low in reset without a glitch.
  assign CKG = output_clock & PON;

  // SYNCHRONISER
  always_ff @(posedge sync_clock or negedge RESET_N)
    if (!RESET_N) {enable_sync, enable_meta} <= '0;
    else {enable_sync, enable_meta} <= {enable_meta, EN};

  // SEQUENCE
  always_ff @(posedge core_clock or negedge RESET_N)
    if (!RESET_N) begin
      PON <= 1'b0;
      READY <= 1'b0;
      count <= '0;
    end else if (!enable_sync) begin
      PON <= 1'b0;
      READY <= 1'b0;
      count <= '0;
    end else begin
      PON <= 1'b1;
      if (clock_on && !READY) begin
        if (count == COUNT_BITS'(WAKE_CYCLES)) READY <= 1'b1;
        else count <= count + 1'b1;
      end
    end

endmodule

module clock_gate (input logic CLK, GATE, output logic GCLK);

  logic open;

  always_latch
    if (!CLK) open = GATE;

  assign GCLK = CLK & open;

endmodule
