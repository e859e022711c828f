`timescale 1ns/1fs
// Pulse control: a CMP pulse of the measured width from each decision.
module pulse_ctl_model (
  input  logic dout,
  input  logic rst_cmp,
  output logic cmp,
  output logic dis
);
`include "parameters.svh"

  initial begin
    load_parameters();
    cmp = 1'b0;
    dis = 1'b0;
  end

  // DIS resets the decision as the pulse ends, and RST_CMP ends the pulse
  always @(posedge dout) if (!rst_cmp) begin
    cmp = 1'b1;
    #(pulse_s * 1e9);
    cmp = 1'b0;
    dis = 1'b1;
    #(1e-6);
    dis = 1'b0;
  end
endmodule
