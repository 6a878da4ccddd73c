// Duty-cycle code search and tracking

module dcc_search #(
  parameter int DD_SETTLE_LCLK = 4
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
  output logic              chop,
  output logic              done,
  output logic              sat
);

  typedef enum logic [2:0] {IDLE, SAR_PLAIN, SAR_CHOP, TRACK_PLAIN, TRACK_CHOP} state_t;

  // The decision after a code or chop change waits for the comparator and its synchroniser (2 lclk)
  // and for the detector's two RC poles (DD_SETTLE_LCLK).
  localparam int WAIT_LCLK = 2 + DD_SETTLE_LCLK;
  localparam int CW        = $clog2(WAIT_LCLK + 1);

  state_t            state;
  logic [CW-1:0]     count;
  logic [6:0]        sar;
  logic [2:0]        bit_index;
  logic signed [6:0] code_plain;
  logic              first_above;
  logic              decide;
  logic [6:0]        trial_bit;
  logic [6:0]        sar_kept;
  logic signed [7:0] code_sum;
  logic signed [6:0] code_mean;

  assign decide    = (count == CW'(WAIT_LCLK));
  assign trial_bit = 7'd1 << bit_index;
  assign sar_kept  = dd_out ? (sar & ~trial_bit) : sar;
  assign code_sum  = 8'(code_plain) + 8'(signed'(sar_kept ^ 7'h40));
  // Each SAR result sits up to one code below its crossing, so the mean rounds half up.
  assign code_mean = 7'((code_sum + 8'sd1) >>> 1);
  assign sat       = (code == 7'sd63) || (code <= -7'sd63);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      count       <= '0;
      sar         <= 7'h40;
      bit_index   <= 3'd6;
      code_plain  <= '0;
      first_above <= 1'b0;
      code        <= '0;
      chop        <= 1'b0;
      done        <= 1'b0;
    end else begin
      done  <= 1'b0;
      count <= decide ? '0 : count + 1'b1;

      if (load) begin
        code  <= (load_code < -7'sd63) ? -7'sd63 : load_code;
        state <= IDLE;
      end else if (!run) begin
        chop  <= 1'b0;
        state <= IDLE;
      end else if (start) begin
        // plain SAR from mid-code
        sar       <= 7'h40;
        bit_index <= 3'd6;
        code      <= '0;
        chop      <= 1'b0;
        count     <= '0;
        state     <= SAR_PLAIN;
      end else if (track) begin
        chop  <= 1'b0;
        count <= '0;
        state <= TRACK_PLAIN;
      end else if (decide) begin
        case (state)
          IDLE: ;

          // dd_out = 1: duty above 50 %, drop the trial bit
          SAR_PLAIN, SAR_CHOP: begin
            if (bit_index != '0) begin
              sar       <= sar_kept | (trial_bit >> 1);
              code      <= 7'(signed'((sar_kept | (trial_bit >> 1)) ^ 7'h40));
              bit_index <= bit_index - 1'b1;
            end else if (state == SAR_PLAIN) begin
              // chopped SAR next
              code_plain <= 7'(signed'(sar_kept ^ 7'h40));
              sar        <= 7'h40;
              bit_index  <= 3'd6;
              code       <= '0;
              chop       <= 1'b1;
              state      <= SAR_CHOP;
            end else begin
              // the mean cancels the detector's offset
              code  <= (code_mean < -7'sd63) ? -7'sd63 : code_mean;
              chop  <= 1'b0;
              done  <= 1'b1;
              state <= TRACK_PLAIN;
            end
          end

          // one step a chopped pair of decisions
          TRACK_PLAIN: begin
            first_above <= dd_out;
            chop        <= 1'b1;
            state       <= TRACK_CHOP;
          end
          TRACK_CHOP: begin
            if (first_above && dd_out && code > -7'sd63) code <= code - 1'b1;
            if (!first_above && !dd_out && code < 7'sd63) code <= code + 1'b1;
            chop  <= 1'b0;
            state <= TRACK_PLAIN;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
