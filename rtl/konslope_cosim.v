// ngspice d_cosim view of the sequencer: one input and one output vector, because vlnggen reorders ports.
module konslope_cosim (
  input  wire [3:0]  din,    // {pd, en, cmp, clk}
  output wire [21:0] dout    // {ovr, valid, code[10:0], byp, en_cmp, en_ref, rst_cmp, rst2, rst1, sel, ref_on, in_on}
);
  wire [10:0] code;
  wire in_on, ref_on, sel, rst1, rst2, rst_cmp, en_ref, en_cmp, byp, valid, ovr;

  konslope_logic logic_core (
    .clk(din[0]), .cmp(din[1]), .en(din[2]), .pd(din[3]),
    .in_on(in_on), .ref_on(ref_on), .sel(sel), .rst1(rst1), .rst2(rst2),
    .rst_cmp(rst_cmp), .en_ref(en_ref), .en_cmp(en_cmp), .byp(byp),
    .code(code), .valid(valid), .ovr(ovr)
  );

  assign dout = {ovr, valid, code, byp, en_cmp, en_ref, rst_cmp, rst2, rst1, sel, ref_on, in_on};
endmodule
