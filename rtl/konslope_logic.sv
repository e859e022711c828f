// Conversion sequencer of the time-based successive sub-ranging converter.
module konslope_logic #(
  parameter int FRAME  = 200,  // clocks a conversion frame
  parameter int WAKE   = 16,   // clocks of VSET filter bypass after PD falls, release flops included
  parameter int WARMUP = 8,    // clocks of I_REF before the sample
  parameter int CMP_LEAD = 2,  // of those, clocks of the comparator, C1 and C2 held in reset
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

  // ARM is the end of the warm-up, with the comparator on
  typedef enum logic [2:0] {IDLE, WARM, SAMP, EPS, MSB, RAMP, DONE, ARM} state_t;

  // Each stage counts one edge more than an unsynchronised reader would,
  // because every event is decided one edge after it and acted on at the next.
  localparam int MSB_LAST   = 5;   // MSB edges counted before the ramp is taken as over range
  localparam int STAGE_LAST = 7;   // stage edges counted before the stage is taken as stalled
  localparam int FIRST_MIN  = 2;   // earliest count of a stage's first event
  localparam logic signed [14:0] SUM_OFFSET = -15'sd170;
  localparam logic signed [14:0] UNDER_SUM  = 15'(UNDER);

  state_t state, state_next;
  logic   rst_core;   // clock-domain reset: raised by PD, released through pd_sync
  /* verilator lint_off SYNCASYNCNET */
  logic   ev_clear;   // holds the event domain between conversions, and clears its copies here
  /* verilator lint_on SYNCASYNCNET */

  // EVENT DOMAIN
  // The two toggles count comparator events in Gray code: tv_tog flips on
  // the events that open time-to-voltage (MSB end, amplification ends), ev_tog
  // on the others, so no event moves both.
  // PD reaches it through pd_sync and ev_clear, which PD sets without a clock;
  // their reset has an edge even when PD is high from power-up.
  logic tv_tog, ev_tog;

  always_ff @(negedge cmp or posedge ev_clear) begin
    if (ev_clear) begin
      tv_tog <= 1'b0;
      ev_tog <= 1'b0;
    end else if (tv_tog == ev_tog) begin
      tv_tog <= ~tv_tog;
    end else begin
      ev_tog <= ~ev_tog;
    end
  end

  // PD RELEASE
  // pd_sync and wake_done change only from PD to the end of the wake clocks,
  // so they share one clock gate that closes once both have settled.
  logic [1:0] pd_sync;
  logic       wake_done;   // the frame counter has counted the wake clocks
  logic       waking;
  assign waking = pd_sync[1] || pd_sync[0] || !wake_done;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) pd_sync <= 2'b11;
    else if (waking) pd_sync <= {pd_sync[0], 1'b0};
  end
  assign rst_core = pd_sync[1];

  // SYNCHRONISERS
  // ev_sync and tv_sync are the only clock-domain readers of the event domain.
  logic       ev_sync, tv_sync, ev_seen, tv_seen;
  logic [1:0] en_sync;
  logic       en_seen;

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      en_sync <= 2'b00;
      en_seen <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], en};
      en_seen <= en_sync[1];
    end
  end

  logic en_on, en_rise;
  assign en_on   = en_sync[1];
  assign en_rise = en_sync[1] && !en_seen;

  // An event that moves both toggles, or the wrong one, is a broken sequence.
  logic new_event, odd_event, even_event;
  assign new_event  = (tv_sync ^ tv_seen) | (ev_sync ^ ev_seen);
  assign odd_event  = (tv_sync ^ tv_seen) && !(ev_sync ^ ev_seen) && (tv_seen == ev_seen);
  assign even_event = (ev_sync ^ ev_seen) && !(tv_sync ^ tv_seen) && (tv_seen != ev_seen);

  // CLOCK DOMAIN STATE
  logic [5:0] frame_high;  // clock within the frame, above frame_low
  logic [1:0] frame_low;
  logic [7:0] frame;
  logic       clk_tog;     // flips at each clock-timed steering change
  logic       tv_clk;      // flips at each end of time-to-voltage
  logic [2:0] edges;       // edges counted in the current stage
  logic       second;      // the stage's first event has been taken
  logic [3:0] stage;       // 0 is the MSB ramp
  logic [10:0] code_q;
  logic        valid_q, ovr_q;
  assign frame = {frame_high, frame_low};

  logic wake_end, frame_end, start;
  assign wake_end  = !wake_done && (frame == 8'(WAKE - 3));
  assign frame_end = (frame == 8'(FRAME - 1));
  assign start     = wake_end || frame_end ||
                     (wake_done && en_rise && (state == IDLE || state == DONE));

  // SIGNED SUM
  logic               load, clear;
  logic signed [13:0] acc_next;
  logic signed [14:0] sum;

  konslope_accum accumulator (
    .clk(clk), .rst(rst_core), .clear(clear), .load(load),
    .negative(stage[0]), .count(edges), .acc_next(acc_next)
  );
  assign sum = 15'(acc_next) + SUM_OFFSET;

  // NEXT STATE
  logic stage_end, last_stage, drop, finish, first_taken;

  always_comb begin
    state_next  = state;
    stage_end   = 1'b0;
    first_taken = 1'b0;
    drop        = 1'b0;
    last_stage  = (stage == 4'(STAGES));

    case (state)
      IDLE, DONE: if (start && en_on) state_next = WARM;
      WARM: begin
        if (!en_on) state_next = IDLE;
        else if (frame == 8'(WARMUP - CMP_LEAD - 1)) state_next = ARM;
      end
      ARM:  begin
        if (!en_on) state_next = IDLE;
        else if (frame == 8'(WARMUP - 1)) state_next = SAMP;
      end
      SAMP: if (frame == 8'(WARMUP + SAMPLE - 1)) state_next = EPS;
      EPS:  state_next = MSB;
      MSB: begin
        if (new_event) begin
          if (odd_event) stage_end = 1'b1;
          else drop = 1'b1;
        end else if (edges == 3'(MSB_LAST)) begin
          drop = 1'b1;
        end
      end
      RAMP: begin
        if (new_event) begin
          if (!second && even_event && edges >= 3'(FIRST_MIN)) first_taken = 1'b1;
          else if (second && odd_event) stage_end = 1'b1;
          else drop = 1'b1;
        end else if (edges == 3'(STAGE_LAST)) begin
          drop = 1'b1;
        end
      end
      default: state_next = IDLE;
    endcase

    finish = stage_end && state == RAMP && last_stage;
    if (stage_end) state_next = state_t'(finish ? DONE : RAMP);
    if (drop) state_next = DONE;

    // a conversion that outlives its frame is dropped and the next starts clean
    if (frame_end && state != IDLE && state != DONE) begin
      drop       = 1'b1;
      state_next = state_t'(en_on ? WARM : IDLE);
    end
  end

  assign clear = (state == EPS);
  assign load  = stage_end;

  // CLOCK DOMAIN REGISTERS
  // Registers are grouped by one enable each, so that each group sits behind
  // one kit clock gate and only the frame's low bits, the synchroniser of EN
  // and VALID see every clock. The frame counter counts the wake clocks too.
  logic busy, moving, closing, frame_carry;
  assign busy        = (state != IDLE) && (state != DONE);
  assign moving      = (state_next != state);
  assign closing     = finish || drop;
  assign frame_carry = start || (frame_low == 2'd3);

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      frame_low <= '0;
      valid_q   <= 1'b0;
    end else begin
      frame_low <= start ? 2'd0 : frame_low + 2'd1;
      valid_q   <= closing;
    end
  end

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) frame_high <= '0;
    else if (frame_carry) frame_high <= start ? 6'd0 : frame_high + 6'd1;
  end

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) wake_done <= 1'b0;
    else if (waking) wake_done <= wake_done || wake_end;
  end

  // The event domain is cleared with the state's move out of a conversion,
  // and its copies here in WARM and ARM.
  logic ramp_starts;
  assign ramp_starts = (state == EPS) || (stage_end && !finish);

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      ev_sync <= 1'b0;
      tv_sync <= 1'b0;
      ev_seen <= 1'b0;
      tv_seen <= 1'b0;
      clk_tog <= 1'b0;
      tv_clk  <= 1'b0;
      edges   <= '0;
      second  <= 1'b0;
      stage   <= '0;
    end else if (busy) begin
      ev_sync <= ev_tog;
      tv_sync <= tv_tog;
      ev_seen <= ev_sync;
      tv_seen <= tv_sync;
      clk_tog <= !ev_clear && (clk_tog ^ ramp_starts);
      tv_clk  <= !ev_clear && (tv_clk ^ (stage_end && !finish));
      edges   <= ramp_starts ? 3'd0 : edges + 3'd1;
      second  <= !(stage_end && !finish) && (second || first_taken);
      stage   <= (state == EPS) ? 4'd0 : stage + 4'(stage_end && !finish);
    end
  end

  // stalled, over range or broken: OVR with the top code
  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      code_q <= '0;
      ovr_q  <= 1'b0;
    end else if (closing) begin
      if (drop) begin
        code_q <= 11'd1535;
        ovr_q  <= 1'b1;
      end else if (sum >= 15'sd1536) begin
        code_q <= 11'd1535;
        ovr_q  <= 1'b1;
      end else if (sum <= UNDER_SUM) begin
        code_q <= 11'd0;
        ovr_q  <= 1'b1;
      end else begin
        code_q <= sum[10:0];
        ovr_q  <= 1'b0;
      end
    end
  end

  // CONTROL FLOPS
  // Each control that the clock alone decides leaves a flop decoded from the
  // next state, so no gate between the state and the analog pins can glitch.
  // They load with the state, on the edges that move it.
  logic conv_next;
  logic in_on_q, ref_on_q, en_ref_q, en_cmp_q, hold_q, rst1_q, rst2_q;
  assign conv_next = (state_next == MSB) || (state_next == RAMP);

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      state    <= IDLE;
      in_on_q  <= 1'b0;
      ref_on_q <= 1'b0;
      en_ref_q <= 1'b0;
      en_cmp_q <= 1'b0;
      hold_q   <= 1'b1;
      rst1_q   <= 1'b1;
      rst2_q   <= 1'b1;
      ev_clear <= 1'b1;
    end else if (moving) begin
      state    <= state_next;
      in_on_q  <= (state_next == SAMP);
      ref_on_q <= conv_next || (state_next == EPS);
      en_ref_q <= (state_next != IDLE) && (state_next != DONE);
      // the comparator wakes in ARM, while C1 and C2 are still held in reset
      // and take its input pair's kick
      en_cmp_q <= (state_next == ARM) || (state_next == SAMP) || (state_next == EPS) || conv_next;
      hold_q   <= !conv_next;
      rst1_q   <= !conv_next && (state_next != SAMP) && (state_next != EPS);
      rst2_q   <= !conv_next;
      ev_clear <= (state_next == IDLE) || (state_next == WARM) || (state_next == ARM) || (state_next == DONE);
    end
  end

  // CONTROLS
  // The event terms change with one toggle at a time, and the clock terms on
  // edges at least a period from any event, so each gate sees one input move.
  // PD forces every output ahead of the flops that it resets, so no output is
  // unknown while PD is high, from power-up on. ev_clear holds SEL low in the
  // same way, because a cleared pair of toggles can move both at once.
  logic ttov_c1, ttov_c2;
  assign ttov_c2 = tv_tog && !tv_clk;     // after MSB end and every second stage
  assign ttov_c1 = !tv_tog && tv_clk;

  assign in_on   = !pd && in_on_q;
  assign ref_on  = !pd && ref_on_q;
  assign en_ref  = !pd && en_ref_q;
  assign en_cmp  = !pd && en_cmp_q;
  assign sel     = !pd && !ev_clear && (tv_tog ^ ev_tog ^ clk_tog);
  assign rst_cmp = pd || hold_q || ttov_c1 || ttov_c2;
  assign rst1    = pd || rst1_q || ttov_c1;
  assign rst2    = pd || rst2_q || ttov_c2;
  assign byp     = !pd && !wake_done;
  assign code    = pd ? 11'd0 : code_q;
  assign valid   = !pd && valid_q;
  assign ovr     = !pd && ovr_q;
endmodule
