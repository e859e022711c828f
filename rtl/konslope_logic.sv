// Conversion sequencer of the time-based successive sub-ranging converter.
module konslope_logic #(
  parameter int FRAME  = 200,  // clocks a conversion frame
  parameter int WAKE   = 16,   // clocks of VSET filter bypass after PD falls
  parameter int WARMUP = 8,    // clocks of I_REF and comparator before the sample
  parameter int SAMPLE = 4,    // clocks of I_IN into C1
  parameter int STAGES = 9,    // sub-ranging stages after the MSB ramp
  parameter int UNDER  = 16    // sums up to this are zero input, past the analog offset
) (
  input  logic        clk,
  input  logic        cmp,       // comparator pulse; its falling edge is the event
  input  logic        en,
  input  logic        pd,
  output logic        in_on,     // I_IN to C1, else dump
  output logic        ref_on,    // I_REF to the target capacitor, else dump
  output logic        sel,       // target: 0 C1, 1 C2; comparator CP follows it
  output logic        rst1,
  output logic        rst2,
  output logic        rst_cmp,   // holds the comparator and pulse control
  output logic        en_ref,
  output logic        en_cmp,
  output logic        byp,
  output logic [10:0] code,
  output logic        valid,
  output logic        ovr
);

  // EVENT DOMAIN
  // Every falling edge of the comparator pulse flips the steering at once.
  // Odd events of a conversion (MSB end, amplification ends) open a
  // time-to-voltage phase, which holds the comparator until the clock ends it.
  logic ev_tog;    // flips on every event
  logic tv_a;      // flips on every event that opens time-to-voltage
  logic ev_base;   // ev_tog at conversion start, from the clock domain

  always_ff @(negedge cmp or posedge pd) begin
    if (pd) begin
      ev_tog <= 1'b0;
      tv_a   <= 1'b0;
    end else begin
      ev_tog <= ~ev_tog;
      if ((ev_tog ^ ev_base) == 1'b0) tv_a <= ~tv_a;
    end
  end

  // CLOCK DOMAIN
  typedef enum logic [3:0] {IDLE, WARM, SAMP, EPS, MSB, TTOV, RAMP, FIN, DONE} state_t;
  state_t      state;
  logic [7:0]  frame;      // clock within the frame
  logic [4:0]  wake;       // clocks since PD fell
  logic        en_d;
  logic        clk_tog;    // flips at each clock-timed steering change
  logic        tv_c;       // flips at each end of time-to-voltage
  logic        ev_seen;    // ev_tog as last taken by the clock
  logic [2:0]  edges;      // edges counted in the current stage
  logic        second;     // the stage's first event has been taken
  logic [3:0]  stage;      // 0 is the MSB ramp

  logic new_event;
  logic frame_end;
  logic in_ttov;

  assign new_event = ev_tog ^ ev_seen;
  assign frame_end = (frame == 8'(FRAME - 1));
  assign in_ttov   = tv_a ^ tv_c;

  // SIGNED SUM
  // The constant puts a zero input current at code 0 and centres the last
  // stage's residue in its clock period.
  logic               load;
  logic               clear;
  logic signed [13:0] acc;
  logic signed [14:0] sum;
  localparam logic signed [14:0] UNDER_SUM = 15'(UNDER);

  konslope_accum accumulator (
    .clk(clk), .rst(pd), .clear(clear), .load(load),
    .negative(stage[0]), .count(edges), .acc(acc)
  );
  assign sum = 15'(acc) + 15'sd171;



  logic start;
  assign start = (wake == 5'(WAKE - 1)) || (wake == 5'(WAKE) && en && !en_d) || frame_end;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      state   <= IDLE;
      frame   <= '0;
      wake    <= '0;
      en_d    <= 1'b0;
      clk_tog <= 1'b0;
      tv_c    <= 1'b0;
      ev_seen <= 1'b0;
      ev_base <= 1'b0;
      edges   <= '0;
      second  <= 1'b0;
      stage   <= '0;
      code    <= '0;
      valid   <= 1'b0;
      ovr     <= 1'b0;
    end else begin
      valid   <= 1'b0;
      ev_seen <= ev_tog;
      en_d    <= en;
      if (wake != 5'(WAKE)) wake <= wake + 5'd1;
      frame <= start ? 8'd0 : frame + 8'd1;

      case (state)
        IDLE, DONE: begin
          clk_tog <= ev_tog;
          tv_c    <= tv_a;
          ev_base <= ev_tog;
          if (start && en) state <= WARM;
        end
        WARM: begin
          clk_tog <= ev_tog;
          tv_c    <= tv_a;
          ev_base <= ev_tog;
          if (!en) state <= IDLE;
          else if (frame == 8'(WARMUP - 1)) state <= SAMP;
        end
        SAMP: if (frame == 8'(WARMUP + SAMPLE - 1)) state <= EPS;
        EPS: begin
          clk_tog <= ~clk_tog;         // MSB ramp on C2
          edges   <= '0;
          stage   <= '0;
          state   <= MSB;
        end
        MSB: begin
          if (new_event) begin
            state    <= TTOV;
          end else if (edges == 3'd4) begin
            // fifth edge: far above the code range
            code  <= 11'd1535;
            ovr   <= 1'b1;
            valid <= 1'b1;
            state <= DONE;
          end else edges <= edges + 3'd1;
        end
        TTOV: begin
          clk_tog <= ~clk_tog;         // voltage-to-time on the other capacitor
          tv_c    <= ~tv_c;
          edges   <= '0;
          second  <= 1'b0;
          stage   <= stage + 4'd1;
          state   <= RAMP;
        end
        RAMP: begin
          if (new_event && second) begin
            state        <= (stage == 4'(STAGES)) ? FIN : TTOV;
          end else if (edges == 3'd7) begin
            code  <= 11'd1535;
            ovr   <= 1'b1;
            valid <= 1'b1;
            state <= DONE;
          end else begin
            if (new_event) second <= 1'b1;
            edges <= edges + 3'd1;
          end
        end
        FIN: begin
          valid <= 1'b1;
          state <= DONE;
          if (sum >= 15'sd1536) begin
            code <= 11'd1535;
            ovr  <= 1'b1;
          end else if (sum <= UNDER_SUM) begin
            code <= 11'd0;
            ovr  <= 1'b1;
          end else begin
            code <= sum[10:0];
            ovr  <= 1'b0;
          end
        end
        default: state <= IDLE;
      endcase

      // a conversion that outlives its frame is dropped and the next starts clean
      if (frame_end && (state == MSB || state == TTOV || state == RAMP ||
                        state == SAMP || state == EPS || state == WARM)) begin
        code  <= 11'd1535;
        ovr   <= 1'b1;
        valid <= 1'b1;
        state <= en ? WARM : IDLE;
      end
    end
  end

  // stage count ready: the stage's closing event is taken at this edge
  assign clear = (state == EPS);
  assign load  = new_event && ((state == MSB) || (state == RAMP && second));

  // CONTROLS
  logic conv;
  assign conv    = (state == MSB) || (state == TTOV) || (state == RAMP);
  assign in_on   = (state == SAMP);
  assign ref_on  = conv || (state == EPS);
  assign sel     = ev_tog ^ clk_tog;
  assign rst_cmp = !conv || in_ttov;
  assign rst1    = (!conv && state != SAMP && state != EPS) || (conv && in_ttov && sel);
  assign rst2    = !conv || (conv && in_ttov && !sel);
  assign en_ref  = (state != IDLE) && (state != DONE) && (state != FIN);
  assign en_cmp  = en_ref;
  assign byp     = !pd && (wake != 5'(WAKE));
endmodule
