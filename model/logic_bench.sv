`timescale 1ns/1fs
// Self-checking bench of the sequencer around the real-number model.
module logic_bench;
  localparam real PERIOD  = 50.0;
  localparam int  FRAME   = 200;
  localparam int  WAKE    = 16;
  localparam int  SAMPLE  = 4;
  localparam int  EVENTS  = 19;    // MSB end and two for each of nine stages
  localparam int  LATENCY = 100;   // clocks from EN to VALID at most: warm-up, sample, 71 and margin

  logic clk = 1'b0, en = 1'b0, pd = 1'b1;
  real  vin = 0.65;
  wire [10:0] code;
  wire valid, ovr;

  konslope_model converter (
    .clk(clk), .en(en), .pd(pd), .vin(vin), .code(code), .valid(valid), .ovr(ovr)
  );

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  int checks = 0, failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0.1f ns", what, $realtime);
    end
  endtask

  // IDEAL CODE
  // 2048 I_IN / I_REF from the block tables, with I_REF at the middle of the
  // integrating nodes' range
`include "parameters.svh"
`include "table.svh"
  initial load_parameters();

  function automatic real distance(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic real ideal_code(input real level);
    return 2048.0 * interpolate(level, iin_vin_v, iin_a) / interpolate(0.25, iref_level_v, iref_a);
  endfunction

  // MONITORS
  // Each clock: PD forces every output; I_IN never flows into a C1 held in
  // reset; references are on whenever I_REF is steered to a capacitor.
  int sample_clocks, events, valid_clocks;

  always @(posedge clk) begin
    if (pd) begin
      check(!converter.in_on && !converter.ref_on && !converter.sel && !converter.en_ref &&
            !converter.en_cmp && !converter.byp, "controls low while PD is high");
      check(converter.rst1 && converter.rst2 && converter.rst_cmp, "resets held while PD is high");
      check(!valid && !ovr && code == 11'd0, "outputs low while PD is high");
    end else begin
      if (converter.in_on) begin
        sample_clocks++;
        check(!converter.rst1, "C1 not reset while I_IN flows into it");
      end
      if (converter.ref_on) check(converter.en_ref && converter.en_cmp, "I_REF and comparator on while I_REF is steered");
      if (valid) valid_clocks++;
    end
  end

  always @(negedge converter.cmp) events++;

  // CONVERSIONS
  // A conversion starts on a rising EN; it is judged when VALID comes, or
  // judged missing after LATENCY clocks.
  task automatic convert(input real level, output bit seen);
    real  ideal;
    int   clocks;
    vin = level;
    sample_clocks = 0;
    events = 0;
    valid_clocks = 0;
    @(posedge clk);
    #1 en = 1'b1;
    clocks = 0;
    while (!valid && clocks < LATENCY) begin
      @(posedge clk);
      clocks++;
    end
    seen = valid;
    check(valid, "VALID within the latency");
    if (!valid) return;
    ideal = ideal_code(level);
    @(posedge clk);
    check(valid_clocks == 1, "VALID one clock wide");
    check(sample_clocks == SAMPLE, "I_IN on for the sample's clocks");
    if (ideal > 1536.0 + 3.0) check(ovr && code == 11'd1535, "over range: OVR with 1535");
    else if (ideal < 16.0 - 3.0) check(ovr && code == 11'd0, "under range: OVR with 0");
    else if (ideal > 20.0 && ideal < 1530.0) begin
      check(!ovr, "in range: no OVR");
      check(distance(code, ideal) <= 4.0, $sformatf("code %0d within 4 of %0.1f at %0.4f V", code, ideal, level));
      check(events == EVENTS, $sformatf("%0d comparator events in a conversion", events));
    end
    #1 en = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  initial begin
    bit   seen;
    int   frames, wake_clocks;
    real  last_valid;

    // PD from time zero, released with EN low; BYP only for the wake clocks
    repeat (5) @(posedge clk);
    #1 pd = 1'b0;
    wake_clocks = 0;
    repeat (WAKE + 8) begin
      @(posedge clk);
      if (converter.byp) wake_clocks++;
    end
    check(wake_clocks <= WAKE && wake_clocks >= WAKE - 3, $sformatf("BYP for %0d clocks after PD", wake_clocks));

    // levels across and past the span
    for (int k = 0; k <= 140; k++) convert(0.30 + 0.005 * k, seen);

    // EN held high: one conversion a frame
    vin = 0.65;
    @(posedge clk);
    #1 en = 1'b1;
    @(posedge valid);
    last_valid = $realtime;
    for (frames = 0; frames < 4; frames++) begin
      @(posedge valid);
      check($realtime - last_valid > FRAME * PERIOD - 1.0 && $realtime - last_valid < FRAME * PERIOD + 1.0,
            "a conversion a frame while EN is high");
      last_valid = $realtime;
    end
    #1 en = 1'b0;
    repeat (FRAME) @(posedge clk);

    // PD raised at each clock of a conversion: no VALID while high, the next conversion right
    for (int stop = 1; stop < 80; stop += 3) begin
      vin = 0.40 + 0.006 * stop;
      @(posedge clk);
      #1 en = 1'b1;
      repeat (stop) @(posedge clk);
      #3 pd = 1'b1;
      repeat (4) begin
        @(posedge clk);
        check(!valid, "no VALID while PD is high");
      end
      #1 begin
        pd = 1'b0;
        en = 1'b0;
      end
      repeat (WAKE + 4) @(posedge clk);
      convert(0.65, seen);
    end

    // EN dropped for one clock at each clock of a conversion: the frame goes on
    for (int drop = 1; drop < 30; drop += 2) begin
      vin = 0.5;
      @(posedge clk);
      #1 en = 1'b1;
      repeat (drop) @(posedge clk);
      #1 en = 1'b0;
      @(posedge clk);
      #1 en = 1'b1;
      fork : wait_valid
        begin
          @(posedge valid);
          check(distance(code, ideal_code(0.5)) <= 4.0, "code after a one-clock EN drop");
        end
        begin
          repeat (2 * LATENCY) @(posedge clk);
          check(1'b0, "VALID after a one-clock EN drop");
        end
      join_any
      disable wait_valid;
      #1 en = 1'b0;
      repeat (5) @(posedge clk);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
