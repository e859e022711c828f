`timescale 1ns/1fs
// Integrating capacitors C1 and C2 as real charges, coupled through their facing plates.
module int_caps_model #(parameter int STREAM = 3) (
  input  real  i1_zero, i1_per_volt,
  input  real  i2_zero, i2_per_volt,
  input  logic reset1, reset2,
  input  real  release1, release2,
  output real  v1, v2,
  output real  rate1, rate2,     // V/ns at updated_at
  output real  bend1, bend2,     // V/ns^2
  output real  updated_at,
  output int   updates         // counts publications, so readers see every one
);
`include "parameters.svh"
`include "normal.svh"

  // CAPACITANCE MATRIX
  // c1_f and c2_f are what each current sees with the other node floating,
  // so the plates' own capacitance to ground is that less the coupling.
  real ground1, ground2, coupling, det;
  bit  noisy;

  initial begin
    load_parameters();
    coupling = coupling_f;
    ground1  = c1_f - coupling;
    ground2  = c2_f - coupling;
    det      = (ground1 + coupling) * (ground2 + coupling) - coupling ** 2;
    seed_noise(STREAM);
    noisy = $test$plusargs("noise");
    v1 = 0.0;
    v2 = 0.0;
    updated_at = 0.0;
    updates = 0;
  end

  // CURRENTS IN FORCE SINCE THE LAST UPDATE
  real a1, b1, a2, b2;
  bit  held1, held2;
  initial begin
    a1 = 0; b1 = 0; a2 = 0; b2 = 0;
    held1 = 1'b0;
    held2 = 1'b0;
  end

  // node voltages from charges added to each node
  task automatic add_charge(input real q1, input real q2);
    if (held1 && held2) return;
    if (held1) v2 += q2 / (ground2 + coupling);
    else if (held2) v1 += q1 / (ground1 + coupling);
    else begin
      v1 += (q1 * (ground2 + coupling) + q2 * coupling) / det;
      v2 += (q2 * (ground1 + coupling) + q1 * coupling) / det;
    end
  endtask

  // a forced step on one node moves the other through the plates' coupling
  function automatic real coupled(input real from, input real level, input real ground);
    return (level - from) * coupling / (ground + coupling);
  endfunction

  task automatic force1(input real level);
    if (!reset2) v2 += coupled(v1, level, ground2);
    v1 = level;
  endtask

  task automatic force2(input real level);
    if (!reset1) v1 += coupled(v2, level, ground1);
    v2 = level;
  endtask

  // Charge over dt with i = a + b v, to second order in b dt / C (below 1e-2).
  task automatic advance();
    real dt, i1, i2, q1, q2;
    dt = ($realtime - updated_at) * 1e-9;
    if (dt <= 0.0) return;
    i1 = a1 + b1 * v1;
    i2 = a2 + b2 * v2;
    q1 = i1 * dt + b1 * i1 / c1_f * dt * dt / 2.0;
    q2 = i2 * dt + b2 * i2 / c2_f * dt * dt / 2.0;
    add_charge(q1, q2);
    updated_at = $realtime;
  endtask

  task automatic publish();
    real i1, i2;
    i1 = held1 ? 0.0 : a1 + b1 * v1;
    i2 = held2 ? 0.0 : a2 + b2 * v2;
    rate1 = held1 ? 0.0 : (held2 ? i1 / c1_f : (i1 * (ground2 + coupling) + i2 * coupling) / det) * 1e-9;
    rate2 = held2 ? 0.0 : (held1 ? i2 / c2_f : (i2 * (ground1 + coupling) + i1 * coupling) / det) * 1e-9;
    bend1 = b1 / c1_f * rate1 * 1e-9;
    bend2 = b2 / c2_f * rate2 * 1e-9;
    updates++;
  endtask

  // UPDATE ON EVERY INPUT CHANGE
  // Reset switches clamp a node to VSSA. On release the node keeps the
  // switch's residue and injection, and the switch's kT/C.
  always @(i1_zero or i1_per_volt or i2_zero or i2_per_volt or reset1 or reset2 or release1 or release2) begin
    advance();
    updated_at = $realtime;
    if (reset1 && !held1) force1(0.0);
    if (reset2 && !held2) force2(0.0);
    if (!reset1 && held1) force1(release1 + (noisy ? ktc1_v * normal() : 0.0));
    if (!reset2 && held2) force2(release2 + (noisy ? ktc2_v * normal() : 0.0));
    held1 = reset1;
    held2 = reset2;
    a1 = held1 ? 0.0 : i1_zero;
    b1 = held1 ? 0.0 : i1_per_volt;
    a2 = held2 ? 0.0 : i2_zero;
    b2 = held2 ? 0.0 : i2_per_volt;
    publish();
  end
endmodule
