// This block searches for the 4-bit code that makes the censlew IP raise
// phase3 25 ns after sleep_global rises, by successive approximation from the
// MSB down. Every trial wakes the domain for 16 cycles with one candidate code,
// keeps the bit when the synchronised flag was still low on edge 5 after the
// rise, and then lets the domain sleep 120 cycles to recover. Once the code is
// final, trim_done is set and sleep_global follows wake_request through a
// single flop until trim_start begins a new search.

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       wake_request,
    input  logic       phase3,
    output logic       sleep_global,
    output logic [3:0] code,
    output logic       trim_done
);

  localparam int unsigned SleepCycles = 120;
  localparam int unsigned WakeCycles = 16;

  // The first synchroniser flop captures phase3 on edge 5 after the rise, and
  // the second flop presents that value while edge 7 is taken.
  localparam int unsigned DecideCount = 6;

  typedef enum logic [1:0] {
    Asleep,
    Trial,
    Done
  } state_t;

  state_t     state;
  logic [6:0] count;
  logic [3:0] trial_bit;
  logic       first_trial;
  logic       late;
  logic       flag_meta;
  logic       flag_sync;

  // Flag synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_meta <= 1'b0;
      flag_sync <= 1'b0;
    end else begin
      flag_meta <= phase3;
      flag_sync <= flag_meta;
    end
  end

  // Search sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= Asleep;
      count        <= '0;
      trial_bit    <= 4'b1000;
      first_trial  <= 1'b1;
      late         <= 1'b0;
      code         <= 4'b1000;
      sleep_global <= 1'b0;
      trim_done    <= 1'b0;
    end else if (trim_start) begin
      // The code is left alone here because sleep_global may still be high
      // on this edge. The first trial code is loaded one cycle later.
      state        <= Asleep;
      count        <= '0;
      trial_bit    <= 4'b1000;
      first_trial  <= 1'b1;
      sleep_global <= 1'b0;
      trim_done    <= 1'b0;
    end else begin
      case (state)
        Asleep: begin
          count <= count + 1'b1;

          if (count == '0) begin
            if (first_trial) begin
              code        <= trial_bit;
              first_trial <= 1'b0;
            end else if (trial_bit == 4'b0001) begin
              code      <= late ? code : code & ~trial_bit;
              trim_done <= 1'b1;
              state     <= Done;
            end else begin
              code      <= (late ? code : code & ~trial_bit) | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
            end
          end

          if (count == 7'(SleepCycles - 1)) begin
            sleep_global <= 1'b1;
            count        <= '0;
            state        <= Trial;
          end
        end

        Trial: begin
          count <= count + 1'b1;

          if (count == 7'(DecideCount)) late <= ~flag_sync;

          if (count == 7'(WakeCycles - 1)) begin
            sleep_global <= 1'b0;
            count        <= '0;
            state        <= Asleep;
          end
        end

        Done: sleep_global <= wake_request;

        default: state <= Asleep;
      endcase
    end
  end

endmodule
