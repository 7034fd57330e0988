// Clock gate on sky130_fd_sc_hd cells, read by synthesis in place of clock_gate.sv.
module clock_gate (input logic CLK, RESET_N, GATE, output logic GCLK);

  logic open;

  // Yosys maps a latch with reset to a plain latch and logic on its enable, which can glitch,
  // so the kit's latch with reset is placed by hand.
  sky130_fd_sc_hd__dlrtn_1 latch (.D(GATE), .GATE_N(CLK), .RESET_B(RESET_N), .Q(open));
  sky130_fd_sc_hd__and2_1 clock_and (.A(CLK), .B(open), .X(GCLK));

endmodule
