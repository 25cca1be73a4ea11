// Real-number model of a censlew wake-up: Sleep_Local, VGND and the current of
// the footer switch, integrated in fixed steps. P1 ramps Sleep_Local to its stop
// level, the phase-2 legs charge the switch gate against its gate-drain
// (Miller) capacitance while VGND discharges into the switch, and P3 pulls the
// gate up once Sleep_Local minus VGND has passed the p3sense trip for the
// sensor's delay. The corner's
// parameters come from the block decks of the model bench, in the file named
// by CENSLEW_PARAMS.

`timescale 1ns / 1ps

`ifndef CENSLEW_PARAMS
`define CENSLEW_PARAMS "censlew_params.svh"
`endif

module censlew_model (
    input  logic       sleep_global,
    input  logic [3:0] code,
    output logic       phase3
);

`include `CENSLEW_PARAMS

  localparam real Step = 0.005;          // ns
  localparam real BoardR = 1.0;          // ohm, ground path of the bench
  localparam real BoardL = 0.5;          // nH
  localparam real DischargeNs = 1.0;     // Sleep_Local fall on sleep, not modelled further

  // Bench scaling of the leg current; 1 is the corner as extracted
  real leg_scale = 1.0;

  // State
  real sleep_local;
  real vgnd;
  real i_switch;
  real i_switch_last;
  real bounce;
  real i_pull;
  real t_rise;
  real t_flag;
  real t_trip;
  logic tripped;
  logic awake;
  logic flag;

  // Figures of the last wake-up, in ns from the rise of sleep_global
  real flag_ns;
  real wake_ns;
  real bounce_peak_mv;
  logic wake_done;

  // Switch array drain current (A), bilinear in its DC grid at the corner
  function automatic real switch_current(input real vgs, input real vds);
    real x, y, fx, fy;
    int unsigned gate_index, drain_index, row;
    x = vgs / sw_gate_step;
    y = vds / sw_drain_step;
    if (x < 0.0) x = 0.0;
    if (y < 0.0) y = 0.0;
    if (x > sw_gate_points - 1.001) x = sw_gate_points - 1.001;
    if (y > sw_drain_points - 1.001) y = sw_drain_points - 1.001;
    gate_index = $rtoi(x);
    drain_index = $rtoi(y);
    fx = x - gate_index;
    fy = y - drain_index;
    row = drain_index * sw_gate_points + gate_index;
    return (1.0 - fy) * ((1.0 - fx) * sw_id[row] + fx * sw_id[row + 1])
         + fy * ((1.0 - fx) * sw_id[row + sw_gate_points] + fx * sw_id[row + sw_gate_points + 1]);
  endfunction

  // Gate-drain capacitance (F) of the switch at its drain voltage, from its Miller charge
  function automatic real gate_drain(input real vds);
    real y, fy;
    int unsigned index;
    y = vds / sw_drain_step;
    if (y < 0.0) y = 0.0;
    if (y > sw_drain_points - 1.001) y = sw_drain_points - 1.001;
    index = $rtoi(y);
    fy = y - index;
    return (1.0 - fy) * c_gd_step[index] + fy * c_gd_step[index + 1];
  endfunction

  // Phase-2 leg current (A) at Sleep_Local, interpolated between the held levels
  function automatic real leg_current(input int unsigned trim, input real vsl);
    real fraction;
    if (vsl <= leg_level[0]) return leg_ua[trim] * 1e-6;
    if (vsl >= leg_level[2]) return leg_ua[32 + trim] * 1e-6;
    if (vsl < leg_level[1]) begin
      fraction = (vsl - leg_level[0]) / (leg_level[1] - leg_level[0]);
      return ((1.0 - fraction) * leg_ua[trim] + fraction * leg_ua[16 + trim]) * 1e-6;
    end
    fraction = (vsl - leg_level[1]) / (leg_level[2] - leg_level[1]);
    return ((1.0 - fraction) * leg_ua[16 + trim] + fraction * leg_ua[32 + trim]) * 1e-6;
  endfunction

  // P3 (A): conductance into (VDD - Sleep_Local), limited by its saturation current
  function automatic real p3_current(input real t_since_flag, input real vsl);
    real headroom, full;
    if (t_since_flag < p3_first_ns) return 0.0;
    headroom = vdd - vsl;
    if (headroom < 0.0) headroom = 0.0;
    full = p3_g * headroom / (1.0 + p3_g * headroom / p3_isat);
    if (t_since_flag < p3_strong_ns) return (p3_first < full) ? p3_first : full;
    return full;
  endfunction

  // Start of a run: asleep, Sleep_Local low, VGND at the given level
  task automatic start(input real vgnd_start);
    sleep_local = 0.0;
    vgnd = vgnd_start;
    i_switch = 0.0;
    i_switch_last = 0.0;
    bounce = 0.0;
    awake = 1'b0;
    flag = 1'b0;
    tripped = 1'b0;
    wake_done = 1'b0;
  endtask

  initial start(vdd);

  assign phase3 = flag;

  // One integration step of the two nodes
  always #(Step) begin : integrate
    real t, since, c_gd, c_sl, c_ground, det, b_gate, b_ground, d_gate, d_ground, i_return, target;

    t = $realtime;
    i_return = 0.0;

    if (sleep_global && !awake) begin
      awake = 1'b1;
      t_rise = t;
      flag = 1'b0;
      tripped = 1'b0;
      wake_done = 1'b0;
      flag_ns = -1.0;
      wake_ns = -1.0;
      bounce_peak_mv = 0.0;
    end else if (!sleep_global && awake) begin
      awake = 1'b0;
      flag = 1'b0;
      tripped = 1'b0;
    end

    if (!awake) i_return = (vdd - vgnd) / return_ohm;
    since = t - t_rise;

    // Pull-up current into Sleep_Local by phase
    i_pull = 0.0;
    if (awake && flag) i_pull = p3_current(t - t_flag, sleep_local);
    else if (awake && since >= p2_on_ns) begin
      i_pull = leg_scale * leg_current(code, sleep_local);
      // charge that the legs and their bias inject as they turn on, spread evenly
      if (since < p2_on_ns + injection_ns) i_pull = i_pull + leg_scale * injection_fc[code] * 1e-15 / (injection_ns * 1e-9);
    end

    i_switch = switch_current(sleep_local, vgnd);
    c_gd = gate_drain(vgnd);
    c_sl = flag ? c_sl_on : c_sl_sat - c_gd_sat + c_gd;
    c_ground = c_domain + c_gd;
    b_ground = i_return - i_switch;

    if (awake && since < p2_on_ns) begin
      // Phase 1: P1 sets the rate up to the stop level, then the gap to the legs
      target = (since < p1_start_ns) ? 0.0 : p1_rate * (since - p1_start_ns);
      if (target > stop_v) target = stop_v;
      if (since >= p1_off_ns || target < sleep_local) target = sleep_local;
      d_gate = (target - sleep_local) / Step;
      d_ground = (b_ground + c_gd * d_gate * 1e9) / c_ground * 1e-9;
    end else if (!awake) begin
      d_gate = -sleep_local / DischargeNs;
      d_ground = b_ground / c_ground * 1e-9;
    end else begin
      // C_sl dSL/dt - C_gd dVGND/dt = I_pull,  C_ground dVGND/dt - C_gd dSL/dt = I_return - I_switch
      b_gate = i_pull;
      det = c_sl * c_ground - c_gd * c_gd;
      d_gate = (b_gate * c_ground + c_gd * b_ground) / det * 1e-9;
      d_ground = (c_sl * b_ground + c_gd * b_gate) / det * 1e-9;
    end

    sleep_local = sleep_local + d_gate * Step;
    vgnd = vgnd + d_ground * Step;
    if (vgnd < 0.0) vgnd = 0.0;

    // Ground bounce of the same current, R I + L dI/dt
    bounce = BoardR * i_switch + BoardL * (i_switch - i_switch_last) / Step;
    i_switch_last = i_switch;

    // p3sense trips once phase 2 has started, and the flag follows its delay
    if (awake && !tripped && since >= p2_on_ns && sleep_local - vgnd > trip_v) begin
      tripped = 1'b1;
      t_trip = t;
    end
    if (tripped && !flag && t - t_trip >= trip_delay_ns) begin
      flag = 1'b1;
      t_flag = t;
      flag_ns = since;
    end

    if (awake) begin
      if (bounce * 1e3 > bounce_peak_mv) bounce_peak_mv = bounce * 1e3;
      if (!wake_done && vgnd < 0.018 && sleep_local > 0.99 * vdd) begin
        wake_done = 1'b1;
        wake_ns = since;
      end
    end
  end

endmodule
