`timescale 1ns/1fs
// Reference mirror: I_REF as a real current, gated by EN_REF, with its noise.
module ref_mirror_model #(parameter int STREAM = 1) (
  input  logic en_ref,
  input  logic pd,
  output real  i_ref_zero,      // I_REF into a node at 0 V
  output real  i_ref_per_volt   // its change with the node's level
);
`include "parameters.svh"
`include "normal.svh"

  localparam real TICK = 25.0;  // ns a white-noise draw holds

  real line_zero, line_slope, slow;
  bit  noisy;

  // LEAST-SQUARES LINE OVER THE COMPLIANCE RANGE
  // The integrating nodes stay below 0.55 V, so the mirror's output
  // conductance is taken as a line there.
  initial begin
    real n, sx, sy, sxx, sxy;
    load_parameters();
    n = 0; sx = 0; sy = 0; sxx = 0; sxy = 0;
    foreach (iref_level_v[i]) if (iref_level_v[i] <= 0.55 + 1e-9) begin
      n += 1; sx += iref_level_v[i]; sy += iref_a[i];
      sxx += iref_level_v[i] ** 2; sxy += iref_level_v[i] * iref_a[i];
    end
    line_slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    line_zero  = (sy - line_slope * sx) / n;
    seed_noise(STREAM);
    noisy = $test$plusargs("noise");
    slow = 0.0;
    i_ref_zero = 0.0;
    i_ref_per_volt = 0.0;
  end

  // SLOW NOISE
  // Noise below 1 MHz is taken as one draw a conversion, so it enters as a
  // gain error of that conversion.
  always @(posedge en_ref) if (noisy) slow = iref_slow_a * normal();

  // WHITE NOISE
  // A fresh current each TICK with a density of S/2 over 1/(2 TICK) gives
  // the charge variance S T / 2 over any window T longer than TICK.
  real white;
  initial white = 0.0;
  always #(TICK) if (noisy) white = $sqrt(iref_white_a2_hz / (2.0 * TICK * 1e-9)) * normal();

  always @(en_ref or pd or slow or white) begin
    i_ref_zero     = (en_ref && !pd) ? line_zero + slow + white : 0.0;
    i_ref_per_volt = (en_ref && !pd) ? line_slope : 0.0;
  end
endmodule
