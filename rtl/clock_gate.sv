// Glitch-free clock gate whose latch is cleared by reset.
module clock_gate (input logic CLK, RESET_N, GATE, output logic GCLK);

  logic open;

  // Reset closes the gate, so every gated clock is low in reset without an AND on PON
  always_latch
    if (!RESET_N) open = 1'b0;
    else if (!CLK) open = GATE;

  assign GCLK = CLK & open;

endmodule
