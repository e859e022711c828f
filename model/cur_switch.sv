`timescale 1ns/1fs
// Current switch: steers I_REF and I_IN, resets C1 and C2, and leaks from the held nodes.
module cur_switch_model (
  input  logic in_on, ref_on, sel, rst1, rst2, cmp,
  input  real  i_ref_zero, i_ref_per_volt,
  input  real  i_in_zero, i_in_per_volt,
  output real  i1_zero, i1_per_volt,   // current into C1 at its level v1: i1_zero + i1_per_volt v1
  output real  i2_zero, i2_per_volt,
  output logic reset1, reset2,         // reset switch on
  output real  release1, release2      // level a node keeps when its reset switch opens
);
`include "parameters.svh"

  // held-node leakage as a conductance through the measured point
  real leak1_per_volt, leak2_per_volt;
  initial begin
    load_parameters();
    leak1_per_volt = leak1_a / leak_level_v;
    leak2_per_volt = leak2_a / leak_level_v;
    release1 = reset_inject1_v;
    release2 = reset_inject2_v;
  end

  // STEERING
  // SEL high sends I_REF to C2, so C1 is the held node and the comparator
  // pulse resets it.
  always @(*) begin
    i1_zero     = (in_on ? i_in_zero : 0.0) + ((ref_on && !sel) ? i_ref_zero : 0.0);
    i1_per_volt = (in_on ? i_in_per_volt : 0.0) + ((ref_on && !sel) ? i_ref_per_volt : 0.0) - leak1_per_volt;
    i2_zero     = (ref_on && sel) ? i_ref_zero : 0.0;
    i2_per_volt = ((ref_on && sel) ? i_ref_per_volt : 0.0) - leak2_per_volt;
  end

  // RESETS
  // A node released by the comparator pulse keeps the pulse's residue, one
  // released by RST1 or RST2 the switch's injection.
  always @(*) begin
    reset1 = rst1 || (cmp && sel);
    reset2 = rst2 || (cmp && !sel);
  end

  always @(rst1 or cmp) release1 = rst1 ? reset_inject1_v : (cmp ? pulse_residue1_v : release1);
  always @(rst2 or cmp) release2 = rst2 ? reset_inject2_v : (cmp ? pulse_residue2_v : release2);
endmodule
