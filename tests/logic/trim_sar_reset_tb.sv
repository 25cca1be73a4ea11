// Reset test for trim_sar: no unknown output once reset has been applied

`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam real ClockPeriod = 5.0;
  localparam real FlagOffset = 40.0;
  localparam real FlagSlope = 1.2;
  localparam int CheckedCycles = 600;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim_start = 1'b0;
  logic       wake_request = 1'b0;
  logic       phase3 = 1'b0;
  logic       sleep_global;
  logic [3:0] code;
  logic       trim_done;

  int passed = 0;
  int failed = 0;
  int unknown_samples = 0;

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

  // Flag responder, 40 ns - 1.2 ns * code
  always @(posedge sleep_global) begin
    #(FlagOffset - FlagSlope * code);
    if (sleep_global) phase3 = 1'b1;
  end

  always @(negedge sleep_global) phase3 = 1'b0;

  task automatic check(input bit condition, input string message);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $realtime, message);
    end
  endtask

  // Icarus 13 gets $isunknown wrong on a concatenation, so the XOR reduction
  // is used instead.
  function automatic bit outputs_known();
    return (^{sleep_global, code, trim_done}) !== 1'bx;
  endfunction

  function automatic bit reset_values();
    return sleep_global === 1'b0 && code === 4'b1000 && trim_done === 1'b0;
  endfunction

  task automatic check_cycles(input string name, input int cycles);
    int unknown = 0;
    for (int index = 0; index < cycles; index++) begin
      @(negedge clk);
      if (!outputs_known()) begin
        if (unknown == 0)
          $display("%s: unknown output at %0t: sleep_global=%b code=%b trim_done=%b", name,
                   $realtime, sleep_global, code, trim_done);
        unknown++;
      end
      @(posedge clk);
      #(ClockPeriod / 10);
      if (!outputs_known()) unknown++;
    end
    unknown_samples += unknown;
    check(unknown == 0, $sformatf("%s: %0d unknown samples in %0d cycles", name, unknown, cycles));
  endtask

  int wake_rises = 0;
  always @(posedge sleep_global) wake_rises++;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Outputs are unknown until reset, which is asserted between edges
    repeat (2) @(negedge clk);
    check(!outputs_known(), "outputs unknown before reset");
    #(ClockPeriod / 5);
    rst_n = 1'b0;
    #(ClockPeriod / 10);
    check(outputs_known() && reset_values(), "asynchronous reset without a clock edge");
    repeat (3) @(negedge clk);
    check(reset_values(), "reset values held");

    rst_n = 1'b1;
    check_cycles("after reset", 125);

    // Second reset in the middle of the first trial
    check(sleep_global === 1'b1, "first trial running before the second reset");
    #(ClockPeriod / 5);
    rst_n = 1'b0;
    #(ClockPeriod / 10);
    check(reset_values(), "reset during a trial clears the outputs at once");
    repeat (2) @(negedge clk);
    wake_rises = 0;
    rst_n = 1'b1;
    check_cycles("after the second reset", CheckedCycles);
    check(wake_rises == 4, $sformatf("%0d trials ran during the check (want 4)", wake_rises));
    check(trim_done === 1'b1 && code === 4'b1100,
          $sformatf("search finished with code %b (want 1100)", code));

    if (passed == 0) failed++;
    $display("reset_unknowns = %0d", unknown_samples);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

  // Watchdog
  initial begin
    repeat (4 * CheckedCycles) @(posedge clk);
    check(1'b0, "watchdog expired");
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(1);
  end

endmodule
