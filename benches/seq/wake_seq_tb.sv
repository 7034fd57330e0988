`timescale 1ns / 1ps

module wake_seq_tb;
  import wake_seq_model::*;

  localparam realtime PERIOD = 5000.0;        // 200 kHz
  localparam realtime HIGH = PERIOD / 2;
  // EN or RESET_N that changes this close to a rising edge of CLK may be taken on either side of
  // it, so the checker follows both outcomes until the outputs tell them apart.
  localparam realtime WINDOW = 2.0;
  localparam realtime SETTLE = 2.0;           // outputs after their cause; the kit's unit delay is 1 ns
  localparam realtime EXACT = 0.001;
  localparam int MOST_CANDIDATES = 16;
  localparam int HISTORY = 16;
  localparam int ENABLE = 0, RESET = 1;
  localparam int SHOWN_FAILURES = 20;

  logic CLK = 1'b0, EN = 1'b0, RESET_N = 1'b1;
  wire PON, ISO_ON, CKG, READY;

  wake_seq dut (.CLK, .EN, .RESET_N, .PON, .ISO_ON, .CKG, .READY);

  initial forever #(HIGH) CLK = ~CLK;

  // TIME AGAINST CLK

  function automatic realtime edge_time(int k);
    return HIGH + k * PERIOD;
  endfunction

  function automatic realtime since_rise(realtime t);
    return t - HIGH - PERIOD * $floor((t - HIGH) / PERIOD);
  endfunction

  function automatic bit at_rise(realtime t);
    return since_rise(t) < EXACT || since_rise(t) > PERIOD - EXACT;
  endfunction

  function automatic bit at_fall(realtime t);
    return since_rise(t) > HIGH - EXACT && since_rise(t) < HIGH + EXACT;
  endfunction

  function automatic int next_edge();
    return int'($floor(($realtime - HIGH) / PERIOD)) + 1;
  endfunction

  // FAILURES

  int failures = 0;
  bit checking = 0;

  function automatic void fail(string what);
    failures++;
    if (failures <= SHOWN_FAILURES) $display("FAIL at %0.3f ns: %s", $realtime, what);
  endfunction

  // INPUT HISTORY

  realtime change_time[2][HISTORY];
  logic change_value[2][HISTORY];
  int changes[2] = '{0, 0};

  task automatic record(int signal, logic value);
    change_time[signal][changes[signal] % HISTORY] = $realtime;
    change_value[signal][changes[signal] % HISTORY] = value;
    changes[signal]++;
  endtask

  initial begin
    record(ENABLE, EN);
    record(RESET, RESET_N);
  end
  always @(EN) record(ENABLE, EN);
  always @(RESET_N) record(RESET, RESET_N);

  // Values that the signal held at some time from start to stop, as {seen 1, seen 0}
  function automatic logic [1:0] held(int signal, realtime start, realtime stop);
    logic [1:0] seen;
    int slot;

    seen = '0;
    for (int back = 1; back <= HISTORY && back <= changes[signal]; back++) begin
      slot = (changes[signal] - back) % HISTORY;
      if (change_time[signal][slot] <= stop) begin
        seen[change_value[signal][slot]] = 1'b1;
        if (change_time[signal][slot] <= start) return seen;
      end
    end
    if (changes[signal] > HISTORY) fail("input history too short for the sampling window");
    return seen;
  endfunction

  // CANDIDATE STATES OF THE MODEL

  state_t candidates[MOST_CANDIDATES];
  int candidate_count = 1;
  state_t offered[MOST_CANDIDATES];
  int offered_count;

  initial candidates[0] = ASLEEP;

  task automatic offer(state_t state);
    for (int i = 0; i < offered_count; i++)
      if (offered[i] == state) return;
    if (offered_count == MOST_CANDIDATES) begin
      fail("more candidate states than the checker holds");
      return;
    end
    offered[offered_count] = state;
    offered_count++;
  endtask

  task automatic take_offered();
    for (int i = 0; i < offered_count; i++) candidates[i] = offered[i];
    candidate_count = offered_count;
  endtask

  function automatic logic [3:0] outputs(state_t state);
    return {state.power_on, state.isolation_on, state.ready, state.clock_pulse};
  endfunction

  function automatic string expected();
    string text;

    text = "";
    for (int i = 0; i < candidate_count; i++)
      text = {text, $sformatf(" %b", outputs(candidates[i]))};
    return text;
  endfunction

  // RESET

  realtime reset_fall = -1.0e9, reset_rise = -1.0e9;

  task automatic check_asleep(string when);
    if ({PON, ISO_ON, CKG, READY} !== 4'b0000)
      fail($sformatf("%s: PON %b ISO_ON %b CKG %b READY %b, all must be low", when, PON, ISO_ON, CKG,
                     READY));
  endtask

  always @(negedge RESET_N) begin
    reset_fall = $realtime;
    checking = 1;
    candidates[0] = ASLEEP;
    candidate_count = 1;
    #(SETTLE);
    if (!RESET_N) check_asleep("reset");
  end

  always @(posedge RESET_N) reset_rise = $realtime;

  function automatic bit just_reset();
    return $realtime - reset_fall <= SETTLE;
  endfunction

  // EACH CYCLE

  realtime clock_pulse_rise = -1.0e9;
  int either_side = 0;

  task automatic step_model(realtime clock_rise);
    logic [1:0] enable, reset;

    enable = held(ENABLE, clock_rise - WINDOW, clock_rise + WINDOW);
    reset = held(RESET, clock_rise - WINDOW, clock_rise + WINDOW);
    if (enable == 2'b11 || reset == 2'b11) either_side++;
    offered_count = 0;
    if (reset[0]) begin
      offer(ASLEEP);
      if (RESET_N)
        for (int value = 0; value < 2; value++)
          if (enable[value]) offer(step(ASLEEP, value[0]));
    end else
      for (int i = 0; i < candidate_count; i++)
        for (int value = 0; value < 2; value++)
          if (enable[value]) offer(step(candidates[i], value[0]));
    take_offered();
  endtask

  task automatic observe(realtime clock_rise);
    logic pulse;

    if (!checking || $realtime - reset_rise < SETTLE || just_reset()) return;
    if (!RESET_N) begin
      check_asleep("reset");
      return;
    end
    if ((^{PON, ISO_ON, CKG, READY}) === 1'bx) begin
      fail($sformatf("unknown output: PON %b ISO_ON %b CKG %b READY %b", PON, ISO_ON, CKG, READY));
      return;
    end
    if (ISO_ON && !PON) fail("ISO_ON high with PON low");
    if (READY && !ISO_ON) fail("READY high with ISO_ON low");

    pulse = CKG && clock_pulse_rise > clock_rise - EXACT && clock_pulse_rise < clock_rise + EXACT;
    offered_count = 0;
    for (int i = 0; i < candidate_count; i++)
      if (outputs(candidates[i]) == {PON, ISO_ON, READY, pulse})
        offer(candidates[i]);
    if (offered_count == 0)
      fail($sformatf("PON, ISO_ON, READY, CKG pulse %b, expected one of%s", {PON, ISO_ON, READY, pulse},
                     expected()));
    else
      take_offered();
  endtask

  always @(posedge CLK) begin : cycle
    realtime clock_rise;
    clock_rise = $realtime;
    #(WINDOW);
    step_model(clock_rise);
    #(HIGH / 2 - WINDOW);
    observe(clock_rise);
    #(HIGH);
    if (checking && RESET_N && !just_reset() && CKG !== 1'b0) fail("CKG not low while CLK is low");
  end

  // OUTPUT EDGES

  always @(CKG)
    if (checking) begin
      if (CKG === 1'b1) begin
        clock_pulse_rise = $realtime;
        if (!at_rise($realtime)) fail("CKG rises away from a rising edge of CLK");
        if (!RESET_N && !just_reset()) fail("CKG rises in reset");
      end else if (CKG === 1'b0) begin
        if (!just_reset() && !(at_fall($realtime) && $realtime - clock_pulse_rise > HIGH - EXACT
                               && $realtime - clock_pulse_rise < HIGH + EXACT))
          fail($sformatf("CKG pulse of %0.3f ns, CLK is high for %0.3f ns",
                         $realtime - clock_pulse_rise, HIGH));
      end else if (RESET_N) fail($sformatf("CKG is %b", CKG));
    end

  always @(PON or ISO_ON or READY)
    if (checking) begin
      if (just_reset()) ;
      else if (!RESET_N) fail("PON, ISO_ON or READY changes in reset");
      else if (since_rise($realtime) > SETTLE)
        fail("PON, ISO_ON or READY changes away from a rising edge of CLK");
    end

  int ready_rises = 0, isolation_rises = 0;
  always @(posedge READY) if (checking && READY === 1'b1) ready_rises++;
  always @(posedge ISO_ON) if (checking && ISO_ON === 1'b1) isolation_rises++;

  // STIMULUS

  localparam int PHASES = 52;
  realtime phases[PHASES];
  int full_wakes = 0;
  int k;

  task automatic wait_until(realtime t);
    if (t < $realtime) fail($sformatf("stimulus out of order: %0.3f ns is past", t));
    else #(t - $realtime);
  endtask

  task automatic set_enable(realtime t, logic value);
    wait_until(t);
    EN = value;
  endtask

  task automatic set_reset(realtime t, logic value);
    wait_until(t);
    RESET_N = value;
  endtask

  task automatic enable_pulse(realtime start, realtime width, logic value);
    set_enable(start, value);
    set_enable(start + width, !value);
  endtask

  task automatic reset_pulse(realtime start, realtime width);
    set_reset(start, 1'b0);
    set_reset(start + width, 1'b1);
  endtask

  // EN high at a phase of edge k and low at a phase of edge k + cycles
  task automatic wake(realtime rise_phase, int cycles, realtime fall_phase);
    set_enable(edge_time(k) + rise_phase, 1'b1);
    k += cycles;
    set_enable(edge_time(k) + fall_phase, 1'b0);
    if (cycles >= 3 + WAKE_CYCLES + 2) full_wakes++;
  endtask

  localparam int FULL = 3 + WAKE_CYCLES + 4;
  localparam int QUIET = 4;

  // Near-edge offsets, from either side of both edges of CLK
  localparam int NEAR = 5;
  realtime near_offsets[NEAR] = '{0.001, 0.005, 0.1, 1.0, 3.0};

  // Pulses shorter than a period
  localparam int WIDTHS = 12;
  realtime widths[WIDTHS] = '{0.5, 1.5, 3.0, 10.0, 100.0, 1000.0, 2499.0, 2500.0, 2501.0, 4000.0,
                              4999.0, 4999.999};

  logic [31:0] seed = 32'h2545f491;

  function automatic int unsigned draw(int unsigned range);
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed % range;
  endfunction

  function automatic realtime random_delay();
    case (draw(4))
      0: return 0.001 * (1 + draw(5000));          // within a few ns
      1: return 1.0 + draw(int'(PERIOD));          // within a period
      default: return PERIOD * (1 + draw(30)) + draw(int'(PERIOD));
    endcase
  endfunction

  initial begin
    for (int i = 0; i < 32; i++) phases[i] = i * PERIOD / 32;
    for (int i = 0; i < NEAR; i++) begin
      phases[32 + 4 * i] = -near_offsets[i];
      phases[33 + 4 * i] = near_offsets[i];
      phases[34 + 4 * i] = HIGH - near_offsets[i];
      phases[35 + 4 * i] = HIGH + near_offsets[i];
    end

    // start-up reset
    set_reset(10.0, 1'b0);
    set_reset(edge_time(2) + 1000.0, 1'b1);
    k = 4;

    // EN rising and falling at every phase; some wakes cut short, some sleeps of one cycle
    for (int i = 0; i < PHASES; i++) begin
      wake(phases[i], i % 4 == 3 ? 9 : FULL, phases[(19 * i + 7) % PHASES]);
      k += i % 4 == 1 ? 1 : QUIET;
    end

    // EN high for less than a period, asleep
    for (int i = 0; i < PHASES; i++) begin
      enable_pulse(edge_time(k) + phases[i], widths[i % WIDTHS], 1'b1);
      k += QUIET + 2;
    end
    foreach (near_offsets[i]) begin
      enable_pulse(edge_time(k) - near_offsets[i], 2 * near_offsets[i], 1'b1);
      k += QUIET + 2;
      enable_pulse(edge_time(k) - PERIOD + near_offsets[i], PERIOD - 2 * near_offsets[i], 1'b1);
      k += QUIET + 2;
    end

    // EN low for less than a period, awake and READY
    set_enable(edge_time(k) + 700.0, 1'b1);
    k += FULL;
    for (int i = 0; i < PHASES; i += 3) begin
      enable_pulse(edge_time(k) + phases[i], widths[(i / 3) % WIDTHS], 1'b0);
      k += FULL;
    end
    set_enable(edge_time(k) + 1700.0, 1'b0);
    k += QUIET;

    // reset during a wake-up, released with EN high
    set_enable(edge_time(k) + 300.0, 1'b1);
    k += 10;
    reset_pulse(edge_time(k) + 3000.0, 2 * PERIOD - 1800.0);
    k += FULL;
    // reset while READY is high, cutting a CKG pulse, released while CLK is low
    reset_pulse(edge_time(k) + 1000.0, 1.4 * PERIOD);
    k += FULL;
    // a short reset while READY is high
    reset_pulse(edge_time(k) + 3300.0, 100.0);
    k += FULL;
    // reset falling and released next to rising edges of CLK
    foreach (near_offsets[i]) begin
      reset_pulse(edge_time(k) - near_offsets[i], 3 * PERIOD + 2 * near_offsets[i]);
      k += FULL;
      reset_pulse(edge_time(k) + near_offsets[i], 3 * PERIOD - 2 * near_offsets[i]);
      k += FULL;
    end
    set_enable(edge_time(k) + 1200.0, 1'b0);
    k += 1;
    // reset while PON falls
    reset_pulse(edge_time(k) + 2200.0, PERIOD);
    k += QUIET;
    // EN rising in reset
    set_reset(edge_time(k) + 400.0, 1'b0);
    set_enable(edge_time(k) + 900.0, 1'b1);
    set_reset(edge_time(k + 2) + 4100.0, 1'b1);
    k += 2 + FULL;
    set_enable(edge_time(k) + 3700.0, 1'b0);
    k += QUIET;

    // random EN edges with now and then a reset, a fixed seed
    wait_until(edge_time(k));
    for (int i = 0; i < 600; i++) begin
      #(random_delay());
      if (draw(50) == 0) reset_pulse($realtime, 1.0 + draw(int'(2 * PERIOD)));
      else if (draw(4) == 0) begin
        wait_until(edge_time(next_edge() + 1) - 3.0 + 0.001 * draw(6000));
        EN = !EN;
      end else EN = !EN;
    end
    EN = 1'b0;
    k = next_edge() + QUIET;

    wait_until(edge_time(k));
    if (ready_rises < full_wakes)
      fail($sformatf("READY rose %0d times in %0d whole wakes", ready_rises, full_wakes));
    if (isolation_rises < ready_rises)
      fail($sformatf("ISO_ON rose %0d times, READY %0d times", isolation_rises, ready_rises));
    $display("checked %0d cycles, %0d whole wakes, ISO_ON rose %0d times, READY %0d times, %0d edges %s",
             k, full_wakes, isolation_rises, ready_rises, either_side, "with EN or RESET_N on either side");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
