// Drain and arm

module drain_arm #(
  parameter int DRAIN_LCLK  = 2,
  parameter int PRESET_LCLK = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       go,
  input  logic [2:0] band_next,
  input  logic       cg_next,
  input  logic       preset,
  input  logic       rearm,
  output logic       done,
  output logic       arm,
  output logic       rx_on,
  output logic       vc_preset,
  output logic       cg,
  output logic [2:0] band
);

  typedef enum logic [2:0] {IDLE, ARM_LOW, RX_LOW, DRAIN, APPLY, ARM_HIGH, RX_HIGH} state_t;

  localparam int CW = 8;

  state_t      state;
  logic [CW-1:0] count;
  logic [CW-1:0] empty;
  logic [2:0]  band_req;
  logic        cg_req, preset_req, rearm_req;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      empty      <= '0;
      band_req   <= '0;
      cg_req     <= 1'b0;
      preset_req <= 1'b0;
      rearm_req  <= 1'b0;
      done       <= 1'b0;
      arm        <= 1'b0;
      rx_on      <= 1'b0;
      vc_preset  <= 1'b0;
      cg         <= 1'b0;
      band       <= '0;
    end else begin
      done <= 1'b0;

      // count lclk with the line stopped
      if (rx_on || arm) empty <= '0;
      else if (empty != CW'(DRAIN_LCLK)) empty <= empty + 1'b1;

      // A new request restarts the sequence from any step, since the first steps only lower arm and rx_on.
      // A line already empty for DRAIN_LCLK (standby) is changed at once.
      if (go) begin
        band_req   <= band_next;
        cg_req     <= cg_next;
        preset_req <= preset;
        rearm_req  <= rearm;
        vc_preset  <= 1'b0;
        arm        <= 1'b0;
        if (!rx_on && !arm && empty == CW'(DRAIN_LCLK)) state <= DRAIN;
        else state <= ARM_LOW;
      end else begin
        case (state)
          IDLE: ;

          // stop the pump, then the line
          ARM_LOW: begin
            rx_on <= 1'b0;
            count <= CW'(DRAIN_LCLK - 2);  // change DRAIN_LCLK after rx_on
            state <= RX_LOW;
          end
          RX_LOW: begin
            if (count == '0) state <= DRAIN;
            else count <= count - 1'b1;
          end

          // change band, cg and preset while empty
          DRAIN: begin
            band      <= band_req;
            cg        <= cg_req;
            vc_preset <= preset_req;
            count     <= CW'(PRESET_LCLK - 1);
            if (preset_req) begin
              state <= APPLY;
            end else if (rearm_req) begin
              state <= ARM_HIGH;
            end else begin
              done  <= 1'b1;
              state <= IDLE;
            end
          end

          // hold vctrl at the short end
          APPLY: begin
            if (count == '0) begin
              vc_preset <= 1'b0;
              if (rearm_req) begin
                state <= ARM_HIGH;
              end else begin
                done  <= 1'b1;
                state <= IDLE;
              end
            end else begin
              count <= count - 1'b1;
            end
          end

          // arm the detector, then open the line
          ARM_HIGH: begin
            arm   <= 1'b1;
            state <= RX_HIGH;
          end
          RX_HIGH: begin
            rx_on <= 1'b1;
            done  <= 1'b1;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
