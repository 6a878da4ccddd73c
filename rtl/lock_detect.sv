// Lock and loss-of-lock detector

module lock_detect #(
  parameter int WINDOW_LCLK  = 16,
  parameter int LOCK_WINDOWS = 4,
  parameter int MASK_LCLK    = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic win_early,
  input  logic win_late,
  input  logic h1,
  input  logic h3,
  input  logic code_step,
  input  logic clear_loss,
  output logic locked,
  output logic lost,
  output logic loss
);

  localparam int WW = $clog2(WINDOW_LCLK);
  localparam int NW = $clog2(LOCK_WINDOWS + 1);
  localparam int MW = $clog2(MASK_LCLK + 1);

  logic [WW-1:0] tick;
  logic [NW-1:0] clean;
  logic [MW-1:0] mask;
  logic          bad;
  logic          bad_now, masked_now, window_end;

  // One period, no edge outside the window. A trim step moves a ckr edge, so the window samplers'
  // samples of the next few lclk are not judged; h1 and h3 always are.
  assign masked_now = code_step | (mask != '0);
  assign bad_now    = (!masked_now & (win_early | win_late)) | h1 | !h3;
  assign window_end = (tick == WW'(WINDOW_LCLK - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tick   <= '0;
      clean  <= '0;
      mask   <= '0;
      bad    <= 1'b0;
      locked <= 1'b0;
      lost   <= 1'b0;
      loss   <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (clear_loss) loss <= 1'b0;

      // mask the window samplers after a trim step
      if (code_step) mask <= MW'(MASK_LCLK);
      else if (mask != '0) mask <= mask - 1'b1;

      if (!en) begin
        tick   <= '0;
        clean  <= '0;
        bad    <= 1'b0;
        locked <= 1'b0;
      end else begin
        tick <= window_end ? '0 : tick + 1'b1;

        // judge a window at its end
        if (window_end) begin
          bad <= 1'b0;
          if (bad | bad_now) begin
            clean <= '0;
            if (locked) begin
              locked <= 1'b0;
              lost   <= 1'b1;
              loss   <= 1'b1;
            end
          end else if (clean == NW'(LOCK_WINDOWS - 1)) begin
            clean  <= NW'(LOCK_WINDOWS);
            locked <= 1'b1;
          end else if (!locked) begin
            clean <= clean + 1'b1;
          end
        end else begin
          bad <= bad | bad_now;
        end
      end
    end

endmodule
