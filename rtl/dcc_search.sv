// Duty-cycle code search and tracking

module dcc_search #(
  parameter int DD_SETTLE_LCLK   = 4,
  parameter int TRIAL_EVERY_LCLK = 128
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              start,
  input  logic              track,
  input  logic              dd_out,
  input  logic              load,
  input  logic signed [6:0] load_code,
  output logic signed [6:0] code,
  output logic signed [6:0] applied,
  output logic              chop,
  output logic              done,
  output logic              sat
);

  typedef enum logic [2:0] {IDLE, SAR_PLAIN, SAR_CHOP, HOLD, TRIAL_PLAIN, TRIAL_CHOP} state_t;

  // The decision after a code or chop change waits for the comparator and its synchroniser (2 lclk)
  // and for the detector's two RC poles (DD_SETTLE_LCLK). It is taken WAIT_LCLK + 1 lclk after the change.
  localparam int WAIT_LCLK = 2 + DD_SETTLE_LCLK;
  localparam int HOLD_LCLK = TRIAL_EVERY_LCLK - WAIT_LCLK - 1;
  localparam int CW        = $clog2(TRIAL_EVERY_LCLK + 1);

  state_t            state;
  logic [CW-1:0]     count;
  logic [6:0]        sar;
  logic [2:0]        bit_index;
  logic signed [6:0] code_plain;
  logic signed [6:0] cross_plain, cross_chop;
  logic              last_plain, last_chop, seen_plain, seen_chop;
  logic              next_chop;
  logic              decide, hold_end;
  logic [6:0]        trial_bit;
  logic [6:0]        sar_kept;
  logic signed [6:0] sar_code, plain_next, chop_next, load_kept;

  // Mean of two codes, rounded half up: each SAR result sits up to one code below its crossing
  function automatic logic signed [6:0] mean(input logic signed [6:0] a, input logic signed [6:0] b);
    logic signed [7:0] half;
    half = (8'(a) + 8'(b) + 8'sd1) >>> 1;
    return (half < -8'sd63) ? -7'sd63 : 7'(half);
  endfunction

  // One code towards the crossing after two agreeing decisions in a row
  function automatic logic signed [6:0] follow(input logic signed [6:0] crossing, input logic seen,
                                               input logic last, input logic above);
    if (seen && last == above && above && crossing > -7'sd63) return crossing - 7'sd1;
    if (seen && last == above && !above && crossing < 7'sd63) return crossing + 7'sd1;
    return crossing;
  endfunction

  assign decide     = (count == CW'(WAIT_LCLK));
  assign hold_end   = (count == CW'(HOLD_LCLK - 1));
  assign trial_bit  = 7'd1 << bit_index;
  assign sar_kept   = dd_out ? (sar & ~trial_bit) : sar;
  assign sar_code   = (sar_kept == 7'd0) ? -7'sd63 : 7'(signed'(sar_kept ^ 7'h40));
  assign plain_next = follow(cross_plain, seen_plain, last_plain, dd_out);
  assign chop_next  = follow(cross_chop, seen_chop, last_chop, dd_out);
  assign sat        = (applied == 7'sd63) || (applied == -7'sd63);
  assign load_kept  = (load_code < -7'sd63) ? -7'sd63 : load_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      count       <= '0;
      sar         <= 7'h40;
      bit_index   <= 3'd6;
      code_plain  <= '0;
      cross_plain <= '0;
      cross_chop  <= '0;
      last_plain  <= 1'b0;
      last_chop   <= 1'b0;
      seen_plain  <= 1'b0;
      seen_chop   <= 1'b0;
      next_chop   <= 1'b0;
      code        <= '0;
      applied     <= '0;
      chop        <= 1'b0;
      done        <= 1'b0;
    end else begin
      done  <= 1'b0;
      count <= count + 1'b1;

      if (load) begin
        // both crossings from the restored code
        code        <= load_kept;
        applied     <= load_kept;
        cross_plain <= load_kept;
        cross_chop  <= load_kept;
        chop        <= 1'b0;
        state       <= IDLE;
      end else if (!run) begin
        // a trial ends at the applied code
        code  <= applied;
        chop  <= 1'b0;
        state <= IDLE;
      end else if (start) begin
        // plain SAR from mid-code, no code applied until it ends
        sar       <= 7'h40;
        bit_index <= 3'd6;
        code      <= '0;
        applied   <= '0;
        chop      <= 1'b0;
        count     <= '0;
        state     <= SAR_PLAIN;
      end else if (track) begin
        code       <= applied;
        chop       <= 1'b0;
        seen_plain <= 1'b0;
        seen_chop  <= 1'b0;
        next_chop  <= 1'b0;
        count      <= '0;
        state      <= HOLD;
      end else begin
        case (state)
          IDLE: ;

          // dd_out = 1: duty above 50 %, drop the trial bit
          SAR_PLAIN, SAR_CHOP: begin
            if (decide) begin
              count <= '0;
              if (bit_index != '0) begin
                sar       <= sar_kept | (trial_bit >> 1);
                code      <= 7'(signed'((sar_kept | (trial_bit >> 1)) ^ 7'h40));
                bit_index <= bit_index - 1'b1;
              end else if (state == SAR_PLAIN) begin
                // chopped SAR next
                code_plain <= sar_code;
                sar        <= 7'h40;
                bit_index  <= 3'd6;
                code       <= '0;
                chop       <= 1'b1;
                state      <= SAR_CHOP;
              end else begin
                // the mean cancels the detector's offset, and each crossing is tracked from here
                cross_plain <= code_plain;
                cross_chop  <= sar_code;
                applied     <= mean(code_plain, sar_code);
                code        <= mean(code_plain, sar_code);
                chop        <= 1'b0;
                seen_plain  <= 1'b0;
                seen_chop   <= 1'b0;
                next_chop   <= 1'b0;
                done        <= 1'b1;
                state       <= HOLD;
              end
            end
          end

          // outputs at the applied code between trials
          HOLD: begin
            if (hold_end) begin
              count <= '0;
              code  <= next_chop ? cross_chop : cross_plain;
              chop  <= next_chop;
              if (next_chop) state <= TRIAL_CHOP;
              else state <= TRIAL_PLAIN;
            end
          end

          // each crossing decided at its own code, then back to the mean
          TRIAL_PLAIN: begin
            if (decide) begin
              count       <= '0;
              cross_plain <= plain_next;
              last_plain  <= dd_out;
              seen_plain  <= 1'b1;
              applied     <= mean(plain_next, cross_chop);
              code        <= mean(plain_next, cross_chop);
              chop        <= 1'b0;
              next_chop   <= 1'b1;
              state       <= HOLD;
            end
          end
          TRIAL_CHOP: begin
            if (decide) begin
              count      <= '0;
              cross_chop <= chop_next;
              last_chop  <= dd_out;
              seen_chop  <= 1'b1;
              applied    <= mean(cross_plain, chop_next);
              code       <= mean(cross_plain, chop_next);
              chop       <= 1'b0;
              next_chop  <= 1'b0;
              state      <= HOLD;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
