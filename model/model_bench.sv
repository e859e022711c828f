`timescale 1ns/1fs
// Conversion records of the model: DC levels, a fine sweep or a coherent sine.
module model_bench;
  localparam real PERIOD = 50.0;
  localparam int  LIMIT  = 400;    // clocks an EN may wait for VALID

  logic clk = 1'b0, en = 1'b1, pd = 1'b1;
  real  vin = 0.65;
  wire [10:0] code;
  wire valid, ovr;
  konslope_model converter (
    .clk(clk), .en(en), .pd(pd), .vin(vin), .code(code), .valid(valid), .ovr(ovr)
  );

  always #(PERIOD / 2) clk = ~clk;

  // RECORDS
  integer out;
  real    started;

  task automatic convert(input real level);
    int clocks;
    vin = level;
    clocks = 0;
    while (!valid && clocks < LIMIT) begin
      @(posedge clk);
      clocks++;
    end
    if (!valid) begin
      $display("model_bench: no VALID within %0d clocks at vin %0.6f", LIMIT, level);
      $fatal(1);
    end
    $fdisplay(out, "%0.7f %0d %0d %0.1f", level, code, ovr, $realtime - started);
    @(posedge clk);
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1 en = 1'b1;
    started = $realtime;
  endtask

  // SEQUENCES
  string path, mode;
  real   low, high, step, mid, amplitude;
  int    points, cycles;
  real   level;

  initial begin
    if (!$value$plusargs("out=%s", path) || !$value$plusargs("mode=%s", mode)) begin
      $display("model_bench: +out=FILE and +mode=levels|sweep|sine are required");
      $fatal(1);
    end
    out = $fopen(path, "w");
    if (out == 0) begin
      $display("model_bench: cannot write %s", path);
      $fatal(1);
    end
    $fdisplay(out, "# vin code ovr valid_ns");

    // PD falls with EN high; the first conversion starts after the wake clocks
    repeat (4) @(posedge clk);
    #1 pd = 1'b0;
    started = $realtime;

    if (mode == "sweep") begin
      void'($value$plusargs("low=%f", low));
      void'($value$plusargs("high=%f", high));
      void'($value$plusargs("step=%f", step));
      for (level = low; level <= high + step / 2.0; level += step) convert(level);
    end else if (mode == "sine") begin
      void'($value$plusargs("mid=%f", mid));
      void'($value$plusargs("amplitude=%f", amplitude));
      void'($value$plusargs("points=%d", points));
      void'($value$plusargs("cycles=%d", cycles));
      for (int k = 0; k < points; k++)
        convert(mid + amplitude * $sin(6.283185307179586 * cycles * k / points));
    end else if (mode == "levels") begin
      string list;
      int handle;
      void'($value$plusargs("levels=%s", list));
      handle = $fopen(list, "r");
      if (handle == 0) begin
        $display("model_bench: cannot read %s", list);
        $fatal(1);
      end
      while ($fscanf(handle, "%f", level) == 1) convert(level);
      $fclose(handle);
    end else begin
      $display("model_bench: unknown mode %s", mode);
      $fatal(1);
    end
    $fclose(out);
    $finish;
  end
endmodule
