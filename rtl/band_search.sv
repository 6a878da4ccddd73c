// Coarse band search

module band_search #(
  parameter int SETTLE_LCLK   = 48,
  parameter int VC_BLANK_LCLK = 4,
  parameter int JUDGE_LCLK    = 192
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       start,
  input  logic       step_done,
  input  logic       vc_lo,
  input  logic       vc_hi,
  input  logic       vs_lo,
  input  logic       vs_hi,
  input  logic       locked,
  output logic       step_go,
  output logic [2:0] step_band,
  output logic       lock_en,
  output logic       done,
  output logic       fail,
  output logic       low_margin
);

  typedef enum logic [2:0] {IDLE, STEP, SETTLE, JUDGE, FB_STEP, FB_SETTLE, FB_JUDGE} state_t;

  localparam int CW = $clog2(JUDGE_LCLK + SETTLE_LCLK + 1);

  state_t        state;
  logic [CW-1:0] count;
  logic [2:0]    band;
  logic [2:0]    fallback;
  logic          have_fallback;
  logic          hi_seen, settled, timeout, margin_ok;
  logic          too_short, too_long, keep, keep_low;

  assign step_band = (state == FB_STEP || state == FB_SETTLE || state == FB_JUDGE) ? fallback : band;
  assign lock_en   = (state == JUDGE || state == FB_JUDGE);
  assign hi_seen   = vc_hi && count >= CW'(VC_BLANK_LCLK);
  assign settled   = (count == CW'(SETTLE_LCLK));
  assign timeout   = (count == CW'(JUDGE_LCLK));
  assign margin_ok = !vs_lo && !vs_hi;

  // Judge the band in use
  always_comb begin
    too_short = 1'b0;
    too_long  = 1'b0;
    keep      = 1'b0;
    keep_low  = 1'b0;
    case (state)
      SETTLE:  too_short = hi_seen;
      JUDGE: begin
        too_short = vc_hi || (!vc_lo && ((locked && !margin_ok) || (!locked && timeout)));
        too_long  = !vc_hi && vc_lo;
        keep      = !vc_hi && !vc_lo && locked && margin_ok;
        keep_low  = !vc_hi && !vc_lo && locked && !margin_ok;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      count         <= '0;
      band          <= '0;
      fallback      <= '0;
      have_fallback <= 1'b0;
      step_go       <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      low_margin    <= 1'b0;
    end else begin
      step_go <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
      count   <= count + 1'b1;

      if (!run) begin
        state <= IDLE;
      end else if (start) begin
        // shortest band first
        band          <= '0;
        have_fallback <= 1'b0;
        low_margin    <= 1'b0;
        step_go       <= 1'b1;
        state         <= STEP;
      end else begin
        // remember the first band locked inside the window ends
        if (keep_low && !have_fallback) begin
          fallback      <= band;
          have_fallback <= 1'b1;
        end

        case (state)
          IDLE: ;

          // drain, set band, preset vctrl, arm
          STEP, FB_STEP: begin
            count <= '0;
            if (step_done && state == STEP) state <= SETTLE;
            else if (step_done) state <= FB_SETTLE;
          end

          // let vctrl leave the preset, judging vc_hi only
          SETTLE, FB_SETTLE: begin
            if (state == FB_SETTLE && hi_seen) begin
              fail  <= 1'b1;
              state <= IDLE;
            end else if (settled && !too_short) begin
              count <= '0;
              if (state == SETTLE) state <= JUDGE;
              else state <= FB_JUDGE;
            end
          end

          // the fallback must lock again inside the window ends
          FB_JUDGE: begin
            if (vc_hi || vc_lo || timeout) begin
              fail  <= 1'b1;
              state <= IDLE;
            end else if (locked) begin
              low_margin <= 1'b1;
              done       <= 1'b1;
              state      <= IDLE;
            end
          end

          default: ;
        endcase

        // keep the band, try a longer one, or end, since every band after one too long is longer still
        if (keep) begin
          done  <= 1'b1;
          state <= IDLE;
        end else if (too_short && band != 3'd7) begin
          band    <= band + 1'b1;
          step_go <= 1'b1;
          state   <= STEP;
        end else if (too_long || too_short) begin
          if (have_fallback || keep_low) begin
            if (!have_fallback) fallback <= band;
            step_go <= 1'b1;
            state   <= FB_STEP;
          end else begin
            fail  <= 1'b1;
            state <= IDLE;
          end
        end
      end
    end

endmodule
