`timescale 1ns/1fs
// Comparator as a crossing detector: offset and noise on its threshold, a delay that follows the level.
module comparator_model #(parameter int STREAM = 4) (
  input  real  v1, v2,
  input  real  rate1, rate2,
  input  real  bend1, bend2,
  input  real  updated_at,
  input  int   updates,
  input  logic sel,        // high: C2 ramps to C1, which is held
  input  logic en_cmp,
  input  logic rst_cmp,
  input  logic pd,
  input  logic dis,        // pulse control's reset of the decision
  output logic dout
);
`include "parameters.svh"
`include "normal.svh"
`include "table.svh"

  localparam real SETTLE = 1e-6;   // ns for the logic to settle after a change

  bit  noisy;
  real threshold;                  // V the ramp must pass the held node by
  bit  armed, crossed;
  int  serial;                     // stale predictions carry an older serial

  initial begin
    load_parameters();
    seed_noise(STREAM);
    noisy = $test$plusargs("noise");
    dout = 1'b0;
    armed = 1'b0;
    crossed = 1'b0;
    serial = 0;
  end

  // the delay measured at the bench's slope holds the offset's share offset/slope
  function automatic real delay_at(input real level, input bit to_c2);
    if (to_c2) return interpolate(level, cmp_level_v, cmp_delay_sel1_s) - cmp_offset_sel1_v / cmp_slope_v_per_s;
    return interpolate(level, cmp_level_v, cmp_delay_sel0_s) - cmp_offset_sel0_v / cmp_slope_v_per_s;
  endfunction

  // target less held, its rate and bend, at tau ns after updated_at
  function automatic real gap(input real tau);
    real d1, d2;
    d1 = v1 + rate1 * tau + bend1 * tau * tau / 2.0;
    d2 = v2 + rate2 * tau + bend2 * tau * tau / 2.0;
    return sel ? d2 - d1 : d1 - d2;
  endfunction

  function automatic real held_level(input real tau);
    return sel ? v1 + rate1 * tau + bend1 * tau * tau / 2.0 : v2 + rate2 * tau + bend2 * tau * tau / 2.0;
  endfunction

  // first tau >= tau0 at which the gap rises through the threshold, or -1;
  // the near root in the form that keeps its digits when the bend is small
  function automatic real crossing_after(input real tau0);
    real g0, g1, g2, disc;
    g1 = sel ? rate2 - rate1 : rate1 - rate2;
    g2 = sel ? bend2 - bend1 : bend1 - bend2;
    g0 = gap(tau0) - threshold;
    if (g0 >= 0.0) return tau0;
    g1 = g1 + g2 * tau0;
    disc = g1 * g1 - 2.0 * g2 * g0;
    if (disc < 0.0) return -1.0;
    if (g1 > 0.0) return tau0 - 2.0 * g0 / (g1 + $sqrt(disc));
    if (g2 > 0.0) return tau0 + (-g1 + $sqrt(disc)) / g2;
    return -1.0;
  endfunction

  // RE-EVALUATION
  // Every change schedules one evaluation a little later, so that SEL and the
  // holds have followed a CMP edge before the next crossing is predicted.
  // Predictions carry the serial they were made under, and a later change
  // makes them stale.
  task automatic at(input real delay, input int mine, input int what);
    fork
      begin
        #(delay);
        if (what == 0) evaluate();
        else if (mine == serial && what == 1) crossed_now();
        else if (mine == serial && what == 2) dout = 1'b1;
      end
    join_none
  endtask

  always @(updates or sel or en_cmp or rst_cmp or pd or dis or dout) at(SETTLE, 0, 0);

  task automatic evaluate();
    bit ready;
    real tau0, tau;
    ready = en_cmp && !rst_cmp && !pd && !dis && !dout;
    if (!ready) begin
      if (armed || crossed) serial++;   // a hold cancels a decision on its way
      armed = 1'b0;
      crossed = 1'b0;
    end else if (!crossed) begin
      if (!armed) threshold = (sel ? cmp_offset_sel1_v : cmp_offset_sel0_v) + (noisy ? cmp_noise_v * normal() : 0.0);
      armed = 1'b1;
      serial++;
      tau0 = $realtime - updated_at;
      tau = crossing_after(tau0);
      if (tau >= 0.0) at(updated_at + tau - $realtime, serial, 1);
    end
  endtask

  task automatic crossed_now();
    if (!armed || crossed) return;
    crossed = 1'b1;
    at(delay_at(held_level($realtime - updated_at), sel) * 1e9, serial, 2);
  endtask

  always @(posedge dis or posedge pd) dout = 1'b0;
endmodule
