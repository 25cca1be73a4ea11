// Trim search around the real-number model, at the typical leg current and 16 scaled ones

`timescale 1ns / 1ps

module logic_model_tb;

  // Icarus needs about 12 us of CPU for each 5 ps step of the model, so we run
  // the clock fast while the domain sleeps and once a trial wake-up has settled
  // past its decision edge. Each fast sleep puts the model back asleep with VGND
  // at VDD, where the 1 kohm return would bring it within the 120 sleep cycles
  // (about six time constants). FastSleep = 0 runs the whole bench at 200 MHz.
  parameter bit FastSleep = 1'b1;

  localparam real SlowHalf = 2.5;
  localparam real FastHalf = 0.005;
  localparam real ClockPhase = 0.002;  // keeps the clock edges off the model's 5 ps grid
  localparam real FlagTarget = 25.0;
  localparam real FlagMargin = 0.25;
  localparam real ScaleTolerance = 0.02;
  localparam real Lead = 0.02;
  localparam real LongLimit = 60.0;
  localparam real ShortLimit = FlagTarget + 2.0;
  localparam int SleepCycles = 120;
  localparam int SleepSlack = 3;
  localparam int Trials = 4;
  localparam int DecideEdge = 7;
  localparam int SlowBeforeRise = 4;
  localparam int SearchCycles = 1000;
  localparam int SettleCycles = 40;
  localparam int Sets = 17;
  localparam int WatchdogCycles = Sets * 4000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_start = 1'b0;
  logic       wake_request = 1'b0;
  logic       phase3;
  logic       sleep_global;
  logic [3:0] code;
  logic       trim_done;

  // Model inputs, from the bench during a sweep and from the logic otherwise
  logic       sweeping = 1'b1;
  logic       sweep_sleep = 1'b0;
  logic [3:0] sweep_code = 4'd0;
  logic       model_sleep;
  logic [3:0] model_code;

  assign model_sleep = sweeping ? sweep_sleep : sleep_global;
  assign model_code = sweeping ? sweep_code : code;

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

  censlew_model model (
      .sleep_global(model_sleep),
      .code(model_code),
      .phase3(phase3)
  );

  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // Clock
  logic fast = 1'b0;
  logic gearing = 1'b0;

  initial begin
    #(ClockPhase);
    forever begin
      clk = 1'b1;
      #(fast ? FastHalf : SlowHalf);
      clk = 1'b0;
      #(fast ? FastHalf : SlowHalf);
    end
  end

  // Clock gear, decided between edges
  int   level_edges = 0;
  logic level = 1'b0;
  logic restored = 1'b0;

  always @(negedge clk) begin : gear
    logic next;
    if (!rst_n || sleep_global !== level) level_edges = 0;
    else level_edges++;
    level = sleep_global;
    next = gearing && (level === 1'b1 ? level_edges > DecideEdge && model.wake_done
                                      : level_edges < SleepCycles - SlowBeforeRise);
    if (!rst_n || level === 1'b1) restored = 1'b0;
    else if (next && !restored) begin
      model.start(model.vdd);
      restored = 1'b1;
    end
    fast = next;
  end

  // Watchdog
  initial begin
    repeat (WatchdogCycles) @(posedge clk);
    $display("FAIL watchdog: the bench ran %0d cycles without finishing", WatchdogCycles);
    $finish_and_return(1);
  end

  // Model runs
  real flag_at[16];

  // One wake-up from a full sleep, giving the flag time or -1 if none by the limit
  task automatic wake_once(input int trial, input real limit, output real flag);
    sweeping = 1'b1;
    sweep_code = trial[3:0];
    sweep_sleep = 1'b0;
    model.start(model.vdd);
    #(Lead);
    sweep_sleep = 1'b1;
    fork : flag_wait
      wait (phase3 === 1'b1);
      #(limit);
    join_any
    disable flag_wait;
    flag = (phase3 === 1'b1) ? model.flag_ns : -1.0;
    sweep_sleep = 1'b0;
  endtask

  // Icarus 13 loses an output argument bound to an array element here, so the
  // flag goes through a local first.
  task automatic sweep(input real limit);
    real flag;
    for (int trial = 0; trial < 16; trial++) begin
      wake_once(trial, limit, flag);
      flag_at[trial] = flag;
    end
  endtask

  // Highest code whose flag is later than the target plus shift, 0 if none
  function automatic int end_code(input real shift);
    for (int trial = 15; trial > 0; trial--)
      if (flag_at[trial] < 0.0 || flag_at[trial] > FlagTarget + shift) return trial;
    return 0;
  endfunction

  function automatic string flag_list();
    string text = "";
    for (int trial = 0; trial < 16; trial++)
      if (flag_at[trial] < 0.0) text = {text, " -"};
      else text = {text, $sformatf(" %.3f", flag_at[trial])};
    return text;
  endfunction

  // Scale search
  function automatic real leg_at(input int trial);
    return model.leg_ua[16 + trial];
  endfunction

  function automatic real clipped(input real flag);
    return flag < 0.0 ? LongLimit : flag;
  endfunction

  // Offset of the 25 ns target from the midpoint between the target code's flag
  // and the next one. Code 15 has no next code, so its step to code 14 is mirrored.
  task automatic target_offset(input int target, input real scale, output real offset);
    real upper, lower;
    model.leg_scale = scale;
    if (target < 15) begin
      wake_once(target, LongLimit, upper);
      wake_once(target + 1, LongLimit, lower);
      offset = (clipped(upper) + clipped(lower)) / 2.0 - FlagTarget;
    end else begin
      wake_once(14, LongLimit, upper);
      wake_once(15, LongLimit, lower);
      offset = 1.5 * clipped(lower) - 0.5 * clipped(upper) - FlagTarget;
    end
  endtask

  // Leg current (uA at scale 1) whose flag falls at 25 ns, from the typical
  // sweep, linear in 1 / current between the two codes nearest the target
  function automatic real current_at_target();
    int first = -1;
    real x0, x1;
    for (int trial = 0; trial < 15; trial++)
      if (flag_at[trial] >= 0.0 && flag_at[trial + 1] >= 0.0) begin
        if (first < 0 || flag_at[trial] >= FlagTarget) first = trial;
      end
    if (first < 0) return -1.0;
    x0 = 1.0 / leg_at(first);
    x1 = 1.0 / leg_at(first + 1);
    return 1.0 / (x0 + (FlagTarget - flag_at[first]) * (x1 - x0)
                  / (flag_at[first + 1] - flag_at[first]));
  endfunction

  // Regula falsi (Illinois) on the leg scale, from a bracket grown around the guess
  task automatic find_scale(input int target, input real current, output real scale);
    real low, high, low_offset, high_offset, offset, step, next;
    int side = 0;

    if (target < 15) scale = current / ((leg_at(target) + leg_at(target + 1)) / 2.0);
    else scale = current / (1.5 * leg_at(15) - 0.5 * leg_at(14));
    target_offset(target, scale, offset);

    step = offset > 0.0 ? 1.1 : 1.0 / 1.1;
    low = scale;
    low_offset = offset;
    high = scale;
    high_offset = offset;
    for (int index = 0; index < 12 && (low_offset > 0.0) == (high_offset > 0.0); index++) begin
      next = (offset > 0.0 ? low : high) * step;
      target_offset(target, next, offset);
      if (offset > 0.0) begin
        low = next;
        low_offset = offset;
      end else begin
        high = next;
        high_offset = offset;
      end
    end
    if (low_offset <= 0.0 || high_offset > 0.0) begin
      check(1'b0, $sformatf("code %0d: no leg scale brackets the target", target));
      return;
    end

    for (int index = 0; index < 12; index++) begin
      scale = (low * high_offset - high * low_offset) / (high_offset - low_offset);
      target_offset(target, scale, offset);
      if (offset < ScaleTolerance && offset > -ScaleTolerance) return;
      if (offset > 0.0) begin
        low = scale;
        low_offset = offset;
        if (side > 0) high_offset = high_offset / 2.0;
        side = 1;
      end else begin
        high = scale;
        high_offset = offset;
        if (side < 0) low_offset = low_offset / 2.0;
        side = -1;
      end
    end
  endtask

  // Follows a search from its start: the sleep before the first trial, the
  // trials up to trim_done, and the code that it ends at. what names the
  // search and since its start in the messages.
  task automatic follow_search(input string name, input string what, input string since,
                               output int found);
    int edges = 0;
    int rises = 1;
    logic last = 1'b1;

    gearing = FastSleep;
    while (edges < SearchCycles && sleep_global !== 1'b1) begin
      @(negedge clk);
      edges++;
    end
    check(edges >= SleepCycles && edges <= SleepCycles + SleepSlack,
          $sformatf("%s: first trial of the %s rose %0d cycles after %s (want %0d)", name, what, edges,
                    since, SleepCycles));

    edges = 0;
    while (edges < SearchCycles && trim_done !== 1'b1) begin
      @(negedge clk);
      edges++;
      if (sleep_global === 1'b1 && last !== 1'b1) rises++;
      last = sleep_global;
    end
    gearing = 1'b0;
    found = code;
    check(trim_done === 1'b1, $sformatf("%s: no trim_done %0d cycles after the first trial of the %s",
                                        name, SearchCycles, what));
    check(rises == Trials, $sformatf("%s: %s ran %0d trials (want %0d)", name, what, rises, Trials));
  endtask

  // Search from reset
  task automatic search_from_reset(input string name, input int lowest, input int highest,
                                   output int found);
    @(negedge clk);
    sweeping = 1'b0;
    model.start(model.vdd);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    follow_search(name, "search", "reset", found);
    check(found >= lowest && found <= highest,
          $sformatf("%s: search ended at code %0d (want %0d)", name, found, highest));
  endtask

  // Restart while awake
  task automatic restart(input string name, input int lowest, input int highest, input int first,
                         output int found);
    int edges = 0;

    @(negedge clk);
    wake_request = 1'b1;
    while (edges < SettleCycles && !(sleep_global === 1'b1 && model.wake_done)) begin
      @(negedge clk);
      edges++;
    end
    check(sleep_global === 1'b1 && model.wake_done,
          $sformatf("%s: domain not awake %0d cycles after wake_request", name, SettleCycles));
    repeat (4) @(negedge clk);

    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    check(sleep_global === 1'b0 && trim_done === 1'b0,
          $sformatf("%s: sleep_global %b and trim_done %b after trim_start (want 0 and 0)", name,
                    sleep_global, trim_done));
    follow_search(name, "restart", "trim_start", found);
    check(found >= lowest && found <= highest && (lowest == highest || found == first),
          $sformatf("%s: restart ended at code %0d (want %0d)", name, found,
                    lowest == highest ? highest : first));

    @(negedge clk);
    wake_request = 1'b0;
    rst_n = 1'b0;
  endtask

  initial begin : run
    real current, scale, near;
    int target, lowest, highest, first, again;
    string name;

    for (int set = 0; set < Sets; set++) begin
      target = set - 1;
      if (target < 0) name = "typical";
      else name = $sformatf("code %0d", target);
      scale = 1.0;
      if (target >= 0) begin
        if (current > 0.0) find_scale(target, current, scale);
        else check(1'b0, $sformatf("%s: no leg scale without flags in the typical sweep", name));
      end
      model.leg_scale = scale;

      // Model sweep
      sweep(target < 0 ? LongLimit : ShortLimit);
      lowest = end_code(FlagMargin);
      highest = end_code(-FlagMargin);
      if (target < 0) begin
        current = current_at_target();
        check(current > 0.0, "typical: the sweep gives no flag at two adjacent codes");
        if (lowest != highest)
          $display("note: typical: a flag lies within %.2f ns of %.0f ns, so codes %0d and %0d are both accepted",
                   FlagMargin, FlagTarget, lowest, highest);
      end else begin
        check(end_code(0.0) == target,
              $sformatf("%s: the sweep at leg scale %.4f ends at %0d", name, scale, end_code(0.0)));
        for (int trial = 1; trial < 16; trial++) begin
          near = flag_at[trial] - FlagTarget;
          check(flag_at[trial] < 0.0 || near >= FlagMargin || near <= -FlagMargin,
                $sformatf("%s: flag at code %0d is %.3f ns, within %.2f ns of %.0f ns", name,
                          trial, flag_at[trial], FlagMargin, FlagTarget));
        end
      end

      search_from_reset(name, lowest, highest, first);
      restart(name, lowest, highest, first, again);
      $display("%s: leg_scale %.4f sweep %0d search %0d restart %0d flags%s", name, scale,
               end_code(0.0), first, again, flag_list());
    end

    $display("failures = %0d", failures);
    $finish_and_return(0);
  end

endmodule
