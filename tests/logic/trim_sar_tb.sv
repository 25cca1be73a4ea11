// Self-checking testbench for trim_sar with a behavioural flag responder

`timescale 1ns / 1ps

module trim_sar_tb;

  // Default linear responder, t_flag(code) = FlagOffset - FlagSlope * code (ns)
  parameter real FlagOffset = 40.0;
  parameter real FlagSlope = 1.2;

  localparam real ClockPeriod = 5.0;
  localparam real FlagTarget = 25.0;
  localparam real FlagMargin = 0.1;
  localparam int SleepCycles = 120;
  localparam int WakeCycles = 16;
  localparam int WatchdogCycles = 40000;

  localparam int Linear = 0;
  localparam int Step = 1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_start = 1'b0;
  logic       wake_request = 1'b0;
  logic       phase3 = 1'b0;
  logic       sleep_global;
  logic [3:0] code;
  logic       trim_done;

  int passed = 0;
  int failed = 0;

  // Invariant monitor state
  logic       monitor_armed = 1'b0;
  logic       sleep_previous;
  logic       done_previous;
  logic [3:0] code_previous;
  int         code_changes = 0;
  int         code_violations = 0;
  int         held_violations = 0;
  int         unknown_samples = 0;
  int         last_code_change = 0;

  trim_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .trim_start(trim_start),
      .wake_request(wake_request),
      .phase3(phase3),
      .sleep_global(sleep_global),
      .code(code),
      .trim_done(trim_done)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // Edge counter
  int cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;

  // Responder curve
  int  curve_kind = Linear;
  real curve_offset = FlagOffset;
  real curve_slope = FlagSlope;
  int  curve_step_code = 0;
  real curve_pulse_width = 0.0;

  function automatic real flag_delay(input logic [3:0] trial_code);
    if (curve_kind == Step) return (trial_code <= curve_step_code) ? 25.5 : 24.5;
    return curve_offset - curve_slope * trial_code;
  endfunction

  function automatic bit flag_late(input logic [3:0] trial_code);
    real rise;
    rise = flag_delay(trial_code);
    if (rise >= FlagTarget) return 1'b1;
    return (curve_pulse_width > 0.0) && (rise + curve_pulse_width <= FlagTarget);
  endfunction

  // Reference search, the four trial codes packed MSB trial first
  task automatic model_search(output logic [19:0] reference);
    logic [3:0]  result;
    logic [3:0]  trial_code;
    logic [15:0] trials;
    result = 4'b0000;
    for (int position = 3; position >= 0; position--) begin
      trial_code = result | (4'b0001 << position);
      trials = {trials[11:0], trial_code};
      check(flag_delay(trial_code) > FlagTarget + FlagMargin ||
                flag_delay(trial_code) < FlagTarget - FlagMargin,
            $sformatf("responder delay %.2f ns for code %b is clear of the edge", flag_delay(trial_code),
                      trial_code));
      if (flag_late(trial_code)) result = trial_code;
    end
    reference = {trials, result};
  endtask

  // Behavioural flag responder
  int wake_generation = 0;

  task automatic respond(input int generation, input logic [3:0] trial_code);
    #(flag_delay(trial_code));
    if (generation != wake_generation || !sleep_global) return;
    phase3 = 1'b1;
    if (curve_pulse_width > 0.0) begin
      #(curve_pulse_width);
      if (generation == wake_generation) phase3 = 1'b0;
    end
  endtask

  always @(posedge sleep_global) begin
    wake_generation++;
    fork
      respond(wake_generation, code);
    join_none
  end

  always @(negedge sleep_global) begin
    wake_generation++;
    phase3 = 1'b0;
  end

  // Check bookkeeping
  task automatic check(input bit condition, input string message);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t (edge %0d): %s", $realtime, cycle, message);
    end
  endtask

  task automatic finish_run();
    check(code_changes > 0, "code changes were observed");
    check(code_violations == 0, $sformatf("code changed while awake %0d times", code_violations));
    check(held_violations == 0, $sformatf("code changed after trim_done %0d times", held_violations));
    check(unknown_samples == 0, $sformatf("%0d samples with an unknown output", unknown_samples));
    if (passed == 0) failed++;
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  endtask

  // Invariant monitor, sampled between edges
  always @(negedge clk) begin
    if (monitor_armed) begin
      // Icarus 13 gets $isunknown wrong on a concatenation, so the XOR
      // reduction is used instead.
      if ((^{sleep_global, code, trim_done}) === 1'bx) unknown_samples++;
      if (code !== code_previous) begin
        code_changes++;
        last_code_change = cycle;
        if (sleep_previous !== 1'b0 || sleep_global !== 1'b0) code_violations++;
        if (done_previous !== 1'b0) held_violations++;
      end
    end
    sleep_previous = sleep_global;
    done_previous  = trim_done;
    code_previous  = code;
  end

  // Waiting helpers, all bounded by edge counts
  task automatic wait_sleep(input logic level, input int limit, output int edge_seen, output bit seen);
    seen = 1'b0;
    edge_seen = -1;
    for (int index = 0; index < limit; index++) begin
      @(negedge clk);
      if (sleep_global === level) begin
        seen = 1'b1;
        edge_seen = cycle;
        return;
      end
    end
  endtask

  task automatic wait_done(input int limit, output int edge_seen, output bit seen);
    seen = 1'b0;
    edge_seen = -1;
    for (int index = 0; index < limit; index++) begin
      @(negedge clk);
      if (trim_done === 1'b1) begin
        seen = 1'b1;
        edge_seen = cycle;
        return;
      end
    end
  endtask

  task automatic pulse_trim_start(output int start_edge);
    @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    start_edge = cycle;
  endtask

  // One complete search, checked trial by trial. start_edge is the edge that
  // began the search (trim_start seen, or the last edge before reset release).
  task automatic check_search(input string name, input int start_edge);
    logic [19:0] reference;
    logic [3:0]  expected_trial;
    logic [3:0]  expected_code;
    int          previous_fall;
    int          rise_edge;
    int          fall_edge;
    int          done_edge;
    bit          seen;

    model_search(reference);
    expected_code = reference[3:0];
    previous_fall = start_edge;

    for (int trial = 0; trial < 4; trial++) begin
      expected_trial = reference[19-4*trial-:4];

      wait_sleep(1'b1, SleepCycles + 20, rise_edge, seen);
      check(seen, $sformatf("%s trial %0d: sleep_global rose", name, trial));
      if (!seen) return;
      check(rise_edge - previous_fall == SleepCycles,
            $sformatf("%s trial %0d: %0d cycles asleep before the rise (want %0d)", name, trial,
                      rise_edge - previous_fall, SleepCycles));
      check(code === expected_trial,
            $sformatf("%s trial %0d: code %b (want %b)", name, trial, code, expected_trial));
      check(rise_edge - last_code_change >= 1,
            $sformatf("%s trial %0d: code settled before the rise", name, trial));
      check(trim_done === 1'b0, $sformatf("%s trial %0d: trim_done low", name, trial));

      wait_sleep(1'b0, WakeCycles + 20, fall_edge, seen);
      check(seen, $sformatf("%s trial %0d: sleep_global fell", name, trial));
      if (!seen) return;
      check(fall_edge - rise_edge == WakeCycles,
            $sformatf("%s trial %0d: %0d cycles awake (want %0d)", name, trial,
                      fall_edge - rise_edge, WakeCycles));
      previous_fall = fall_edge;
    end

    wait_done(8, done_edge, seen);
    check(seen, $sformatf("%s: trim_done rose", name));
    check(code === expected_code,
          $sformatf("%s: final code %b (want %b)", name, code, expected_code));
    $display("%s: code %b, want %b", name, code, expected_code);
  endtask

  task automatic set_linear(input real offset, input real slope);
    curve_kind = Linear;
    curve_offset = offset;
    curve_slope = slope;
    curve_pulse_width = 0.0;
  endtask

  task automatic set_step(input int step_code, input real pulse_width);
    curve_kind = Step;
    curve_step_code = step_code;
    curve_pulse_width = pulse_width;
  endtask

  // Watchdog
  initial begin
    repeat (WatchdogCycles) @(posedge clk);
    check(1'b0, "watchdog expired");
    finish_run();
  end

  // Stimulus
  int  start_edge;
  int  edge_seen;
  bit  seen;
  logic [3:0] held_code;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset and the search that follows it
    set_linear(FlagOffset, FlagSlope);
    repeat (3) @(negedge clk);
    check(code === 4'b1000 && sleep_global === 1'b0 && trim_done === 1'b0,
          $sformatf("reset values code=%b sleep_global=%b trim_done=%b", code, sleep_global,
                    trim_done));
    rst_n = 1'b1;
    start_edge = cycle;
    monitor_armed = 1'b1;
    check_search("after reset", start_edge);

    // Two wake-ups requested by the SoC
    held_code = code;
    for (int wake = 0; wake < 2; wake++) begin
      repeat (10) @(negedge clk);
      wake_request = 1'b1;
      @(negedge clk);
      check(sleep_global === 1'b1, $sformatf("wake %0d: sleep_global follows a rise after one edge", wake));
      repeat (30) begin
        @(negedge clk);
        if (sleep_global !== 1'b1 || code !== held_code || trim_done !== 1'b1) break;
      end
      check(sleep_global === 1'b1 && code === held_code && trim_done === 1'b1,
            $sformatf("wake %0d: awake with the code held", wake));
      check(phase3 === 1'b1, $sformatf("wake %0d: responder raised phase3", wake));
      wake_request = 1'b0;
      @(negedge clk);
      check(sleep_global === 1'b0, $sformatf("wake %0d: sleep_global follows a fall after one edge", wake));
      check(code === held_code && trim_done === 1'b1, $sformatf("wake %0d: code held asleep", wake));
    end

    // Restart while awake, answer 0000, with wake_request held high
    set_linear(20.0, 0.5);
    wake_request = 1'b1;
    repeat (3) @(negedge clk);
    check(sleep_global === 1'b1, "awake before the restart");
    pulse_trim_start(start_edge);
    check(sleep_global === 1'b0, "trim_start lowers sleep_global at once");
    check(trim_done === 1'b0, "trim_start clears trim_done");
    check(code === held_code, "code held on the trim_start edge");
    check_search("restart while awake, 20-0.5c", start_edge);
    @(negedge clk);
    check(sleep_global === 1'b1, "wake_request honoured after the restarted search");
    wake_request = 1'b0;

    // Answer 1111
    set_linear(60.0, 1.0);
    pulse_trim_start(start_edge);
    check_search("60-1.0c", start_edge);

    // Further linear curves
    set_linear(27.0, 1.5);
    pulse_trim_start(start_edge);
    check_search("27-1.5c", start_edge);

    set_linear(31.5, 0.9);
    pulse_trim_start(start_edge);
    check_search("31.5-0.9c", start_edge);

    // Fifth-edge decision: 25.5 ns reads late and 24.5 ns reads early
    set_step(5, 0.0);
    pulse_trim_start(start_edge);
    check_search("step at code 5", start_edge);

    set_step(10, 0.0);
    pulse_trim_start(start_edge);
    check_search("step at code 10", start_edge);

    // An early flag that has dropped again by edge 6 still reads early
    set_step(9, 2.0);
    pulse_trim_start(start_edge);
    check_search("step at code 9, 2 ns pulse", start_edge);

    // Restart in the middle of a trial
    set_linear(40.0, 1.2);
    pulse_trim_start(start_edge);
    wait_sleep(1'b1, SleepCycles + 20, edge_seen, seen);
    wait_sleep(1'b0, WakeCycles + 20, edge_seen, seen);
    wait_sleep(1'b1, SleepCycles + 20, edge_seen, seen);
    repeat (4) @(negedge clk);
    set_linear(33.0, 0.6);
    pulse_trim_start(start_edge);
    check(sleep_global === 1'b0, "trim_start during a trial lowers sleep_global");
    check_search("restart during a trial, 33-0.6c", start_edge);

    // A held trim_start keeps the search parked
    @(negedge clk);
    trim_start = 1'b1;
    repeat (200) @(negedge clk);
    check(sleep_global === 1'b0 && trim_done === 1'b0, "held trim_start keeps the domain asleep");
    trim_start = 1'b0;
    start_edge = cycle;
    set_linear(40.0, 1.2);
    check_search("after a held trim_start", start_edge);

    finish_run();
  end

endmodule
