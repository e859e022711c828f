`timescale 1ns/1fs
// Real-number model of the converter: the analog blocks around the sequencer's RTL.
module konslope_model (
  input  logic        clk,
  input  logic        en,
  input  logic        pd,
  input  real         vin,
  output logic [10:0] code,
  output logic        valid,
  output logic        ovr
);
  logic in_on, ref_on, sel, rst1, rst2, rst_cmp, en_ref, en_cmp, byp;
  logic cmp, dout, dis, reset1, reset2;
  real  i_ref_zero, i_ref_per_volt, i_in_zero, i_in_per_volt;
  real  i1_zero, i1_per_volt, i2_zero, i2_per_volt, release1, release2;
  real  v1, v2, rate1, rate2, bend1, bend2, updated_at;
  int   updates;

  konslope_logic logic_core (
    .clk(clk), .cmp(cmp), .en(en), .pd(pd),
    .in_on(in_on), .ref_on(ref_on), .sel(sel), .rst1(rst1), .rst2(rst2), .rst_cmp(rst_cmp),
    .en_ref(en_ref), .en_cmp(en_cmp), .byp(byp), .code(code), .valid(valid), .ovr(ovr)
  );

  ref_mirror_model reference (
    .en_ref(en_ref), .pd(pd), .i_ref_zero(i_ref_zero), .i_ref_per_volt(i_ref_per_volt)
  );

  vi_conv_model input_stage (
    .vin(vin), .in_on(in_on), .pd(pd), .i_in_zero(i_in_zero), .i_in_per_volt(i_in_per_volt)
  );

  cur_switch_model switches (
    .in_on(in_on), .ref_on(ref_on), .sel(sel), .rst1(rst1), .rst2(rst2), .cmp(cmp),
    .i_ref_zero(i_ref_zero), .i_ref_per_volt(i_ref_per_volt),
    .i_in_zero(i_in_zero), .i_in_per_volt(i_in_per_volt),
    .i1_zero(i1_zero), .i1_per_volt(i1_per_volt), .i2_zero(i2_zero), .i2_per_volt(i2_per_volt),
    .reset1(reset1), .reset2(reset2), .release1(release1), .release2(release2)
  );

  int_caps_model caps (
    .i1_zero(i1_zero), .i1_per_volt(i1_per_volt), .i2_zero(i2_zero), .i2_per_volt(i2_per_volt),
    .reset1(reset1), .reset2(reset2), .release1(release1), .release2(release2),
    .v1(v1), .v2(v2), .rate1(rate1), .rate2(rate2), .bend1(bend1), .bend2(bend2),
    .updated_at(updated_at), .updates(updates)
  );

  comparator_model comparator (
    .v1(v1), .v2(v2), .rate1(rate1), .rate2(rate2), .bend1(bend1), .bend2(bend2),
    .updated_at(updated_at), .updates(updates),
    .sel(sel), .en_cmp(en_cmp), .rst_cmp(rst_cmp), .pd(pd), .dis(dis), .dout(dout)
  );

  pulse_ctl_model pulse (.dout(dout), .rst_cmp(rst_cmp), .cmp(cmp), .dis(dis));
endmodule
