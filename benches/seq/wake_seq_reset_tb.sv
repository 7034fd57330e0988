`timescale 1ns / 1ps

module wake_seq_reset_tb;

  localparam realtime PERIOD = 5000.0;        // 200 kHz
  localparam realtime HIGH = PERIOD / 2;
  localparam realtime SETTLE = 2.0;           // the kit's unit delay is 1 ns
  localparam int IN_RESET = 0, RELEASED = 1;

  logic CLK = 1'b0, EN = 1'b0, RESET_N = 1'b1;
  wire PON, ISO_ON, CKG, READY;

  wake_seq dut (.CLK, .EN, .RESET_N, .PON, .ISO_ON, .CKG, .READY);

  initial forever #(HIGH) CLK = ~CLK;

  // OUTPUTS SEEN UNKNOWN OR HIGH, BY PART OF THE TEST

  wire [3:0] outputs = {PON, ISO_ON, CKG, READY};
  logic [3:0] unknown[2] = '{4'b0000, 4'b0000};
  logic [3:0] high[2] = '{4'b0000, 4'b0000};
  int part = -1;

  always @(outputs or part)
    if (part >= 0)
      for (int i = 0; i < 4; i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[part][i] = 1'b1;
        if (outputs[i] === 1'b1) high[part][i] = 1'b1;
      end

  function automatic int count(logic [3:0] seen);
    return int'(seen[0]) + int'(seen[1]) + int'(seen[2]) + int'(seen[3]);
  endfunction

  function automatic string named(logic [3:0] seen);
    string text;

    text = "";
    if (seen[3]) text = {text, " PON"};
    if (seen[2]) text = {text, " ISO_ON"};
    if (seen[1]) text = {text, " CKG"};
    if (seen[0]) text = {text, " READY"};
    if (text == "") text = " none";
    return text;
  endfunction

  // Every flop and latch starts unknown; reset falls while CLK is high, EN low throughout
  initial begin
    #(HIGH + 500.0);
    $display("before reset: PON %b ISO_ON %b CKG %b READY %b", PON, ISO_ON, CKG, READY);
    RESET_N = 1'b0;
    #(SETTLE);
    part = IN_RESET;
    #(4 * PERIOD);
    part = -1;
    RESET_N = 1'b1;
    #(SETTLE);
    part = RELEASED;
    #(6 * PERIOD);

    $display("unknown in reset:%s; after release:%s", named(unknown[IN_RESET]), named(unknown[RELEASED]));
    $display("high in reset:%s; after release:%s", named(high[IN_RESET]), named(high[RELEASED]));
    $display("unknown_outputs = %0d", count(unknown[IN_RESET]) + count(unknown[RELEASED]));
    $display("failures = %0d", count(high[IN_RESET]) + count(high[RELEASED]));
    $finish;
  end

endmodule
