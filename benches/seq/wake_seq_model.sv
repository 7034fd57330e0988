`timescale 1ns / 1ps

package wake_seq_model;

  localparam int ISO_CYCLES = 1;
  localparam int WAKE_CYCLES = 20;

  // State after a rising edge of CLK, and whether CKG pulses in the high phase it starts
  typedef struct packed {
    logic first_stage;
    logic second_stage;
    logic power_on;
    logic isolation_on;
    logic ready;
    logic [7:0] pulses;
    logic clock_pulse;
  } state_t;

  localparam state_t ASLEEP = '0;

  // One rising edge of CLK with EN sampled as `enable`.
  // CKG pulses in every cycle that starts with power on and the synchronised EN still high; ISO_ON
  // and READY rise with the pulse that ends the ISO_CYCLES-th and the WAKE_CYCLES-th counted CKG
  // cycle; synchronised EN low drops power, ISO_ON and READY at the next edge, after the last whole
  // pulse.
  function automatic state_t step(state_t now, logic enable);
    state_t next;

    next = ASLEEP;
    next.first_stage = enable;
    next.second_stage = now.first_stage;
    next.clock_pulse = now.power_on && now.second_stage;

    if (now.second_stage) begin
      next.power_on = 1'b1;
      next.pulses = now.pulses;
      if (next.clock_pulse && now.pulses <= 8'(WAKE_CYCLES)) next.pulses = now.pulses + 1'b1;
      next.isolation_on = now.isolation_on || next.pulses == 8'(ISO_CYCLES + 1);
      next.ready = now.ready || next.pulses == 8'(WAKE_CYCLES + 1);
    end

    return next;
  endfunction

endpackage
