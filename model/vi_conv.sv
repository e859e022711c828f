`timescale 1ns/1fs
// Input V-to-I converter: I_IN from the transfer measured on the block, with its noise.
module vi_conv_model #(parameter int STREAM = 2) (
  input  real  vin,
  input  logic in_on,
  input  logic pd,
  output real  i_in_zero,      // I_IN into a drain at 0 V
  output real  i_in_per_volt   // its change with the drain (C1) level
);
`include "parameters.svh"
`include "normal.svh"
`include "table.svh"

  localparam real TICK = 25.0;  // ns a white-noise draw holds
  localparam real DRAIN = 0.2;  // V at which the transfer table was taken

  real slow, white;
  bit  noisy;

  initial begin
    load_parameters();
    seed_noise(STREAM);
    noisy = $test$plusargs("noise");
    slow = 0.0;
    white = 0.0;
  end

  // noise below 1 MHz: one draw a sample
  always @(posedge in_on) if (noisy) slow = iin_slow_a * normal();

  always #(TICK) if (noisy) white = $sqrt(iin_white_a2_hz / (2.0 * TICK * 1e-9)) * normal();

  always @(vin or pd or slow or white) begin
    i_in_per_volt = pd ? 0.0 : iin_drain_a_per_v;
    i_in_zero     = pd ? 0.0 : interpolate(vin, iin_vin_v, iin_a) - iin_drain_a_per_v * DRAIN + slow + white;
  end
endmodule
