// Model sweep over the trim codes and starting levels of VGND

`timescale 1ns / 1ps

module model_grid_tb;

  localparam real LeadNs = 2.0;
  localparam real LimitNs = 200.0;

  logic       sleep_global = 1'b0;
  logic [3:0] code = 4'd0;
  logic       phase3;
  int         levels;
  real        vgnd_start;

  censlew_model model (
      .sleep_global(sleep_global),
      .code(code),
      .phase3(phase3)
  );

  initial begin
    if (!$value$plusargs("levels=%d", levels)) levels = 4;
    for (int level = 0; level < levels; level++) begin
      vgnd_start = model.vdd * (1.0 - 0.75 * level / (levels - 1));
      for (int trim = 0; trim < 16; trim++) begin
        code = trim[3:0];
        model.start(vgnd_start);
        #(LeadNs);
        sleep_global = 1'b1;
        fork : wait_wake
          wait (model.wake_done);
          #(LimitNs);
        join_any
        disable wait_wake;
        $display("model code %0d vgnd_start %.4f flag_ns %.3f wake_ns %.3f bounce_mv %.3f",
                 trim, vgnd_start, model.flag_ns, model.wake_ns, model.bounce_peak_mv);
        sleep_global = 1'b0;
        #(LeadNs);
      end
    end
    $finish;
  end

endmodule
