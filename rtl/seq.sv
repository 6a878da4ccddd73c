// Start-up sequencer

module seq #(
  parameter int RELOCK_LCLK = 256
) (
  input  logic       clk,
  input  logic       rst_n,

  // commands
  input  logic       stby,
  input  logic       start,
  input  logic       load,
  input  logic [2:0] load_band,

  // lock detector
  input  logic       locked,
  input  logic       lost,
  input  logic       vc_lo,
  input  logic       vc_hi,
  output logic       lock_en,

  // band search
  input  logic       bs_step_go,
  input  logic [2:0] bs_step_band,
  input  logic       bs_lock_en,
  input  logic       bs_done,
  input  logic       bs_fail,
  output logic       bs_run,
  output logic       bs_start,

  // duty-cycle search
  input  logic       dcc_done,
  output logic       dcc_run,
  output logic       dcc_start,
  output logic       dcc_track,
  output logic       dcc_load,

  // drain and arm
  input  logic       da_done,
  input  logic [2:0] band,
  output logic       da_go,
  output logic [2:0] da_band,
  output logic       da_cg,
  output logic       da_preset,
  output logic       da_rearm,

  output logic       cal_done,
  output logic       cal_fail
);

  typedef enum logic [3:0] {
    BOOT, BAND, ENABLE, RELOCK, DCC, TRACK, STBY_IN, STBY, WAKE, LOAD, FAIL_IN, FAIL
  } state_t;

  localparam int CW = $clog2(RELOCK_LCLK + 1);

  state_t        state;
  logic [CW-1:0] count;
  logic          go;
  logic [2:0]    go_band;
  logic          go_cg, go_preset, go_rearm;
  logic          step_done;
  logic          load_stby, start_kept;

  // Band search owns drain and arm while it runs
  assign bs_run    = (state == BAND);
  assign lock_en   = (state == BAND) ? bs_lock_en : (state == RELOCK || state == DCC || state == TRACK);
  assign dcc_run   = (state == DCC || state == TRACK);
  assign da_go     = (state == BAND) ? bs_step_go : go;
  assign da_band   = (state == BAND) ? bs_step_band : go_band;
  assign da_cg     = (state == BAND) ? 1'b0 : go_cg;
  assign da_preset = (state == BAND) ? 1'b1 : go_preset;
  assign da_rearm  = (state == BAND) ? 1'b1 : go_rearm;

  // A done pulse in the lclk that drain and arm takes a new request belongs to the request before.
  assign step_done = da_done && !go;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= BOOT;
      count      <= '0;
      go         <= 1'b0;
      go_band    <= '0;
      go_cg      <= 1'b0;
      go_preset  <= 1'b0;
      go_rearm   <= 1'b0;
      bs_start   <= 1'b0;
      dcc_start  <= 1'b0;
      dcc_track  <= 1'b0;
      dcc_load   <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
      load_stby  <= 1'b0;
      start_kept <= 1'b0;
    end else begin
      go         <= 1'b0;
      bs_start   <= 1'b0;
      dcc_start  <= 1'b0;
      dcc_track  <= 1'b0;
      dcc_load   <= 1'b0;
      count      <= count + 1'b1;

      // keep a start written in standby for the wake
      if (start && (stby || state == STBY_IN || state == STBY)) start_kept <= 1'b1;

      if (load) begin
        // restored calibration: skip the searches; it replaces a kept start
        dcc_load   <= 1'b1;
        cal_done   <= 1'b1;
        cal_fail   <= 1'b0;
        load_stby  <= stby;
        start_kept <= 1'b0;
        drain(load_band, !stby, 1'b1, !stby);
        state <= LOAD;
      end else if (stby && state != STBY_IN && state != STBY && state != LOAD) begin
        // standby: drain with cg off, hold codes and vctrl
        drain(band, 1'b0, 1'b0, 1'b0);
        state <= STBY_IN;
      end else if (start && !stby && state != STBY_IN && state != STBY) begin
        cold_start();
      end else begin
        case (state)
          BOOT: cold_start();

          // band search from band 0 with cg off
          BAND: begin
            if (bs_done) begin
              drain(band, 1'b1, 1'b0, 1'b1);
              state <= ENABLE;
            end else if (bs_fail) begin
              cal_fail <= 1'b1;
              drain(band, 1'b0, 1'b0, 1'b0);
              state <= FAIL_IN;
            end
          end

          // outputs on, then lock again
          ENABLE, WAKE: begin
            count <= '0;
            if (step_done) state <= RELOCK;
          end
          // a lock at a window end needs another band
          RELOCK: begin
            if (locked && (vc_lo || vc_hi)) begin
              cold_start();
            end else if (locked) begin
              if (cal_done) begin
                dcc_track <= 1'b1;
                state     <= TRACK;
              end else begin
                dcc_start <= 1'b1;
                state     <= DCC;
              end
            end else if (count == CW'(RELOCK_LCLK)) begin
              cold_start();
            end
          end

          // duty search with the outputs running
          DCC: begin
            if (lost) begin
              cold_start();
            end else if (dcc_done) begin
              cal_done <= 1'b1;
              state    <= TRACK;
            end
          end
          TRACK: begin
            if (lost) cold_start();
          end

          // wake from held codes only with a valid calibration
          STBY_IN: begin
            if (step_done) state <= STBY;
          end
          STBY: begin
            if (!stby) begin
              if (cal_done && !start_kept && !start) begin
                drain(band, 1'b1, 1'b0, 1'b1);
                state <= WAKE;
              end else begin
                cold_start();
              end
            end
          end

          // a standby change during the load redirects its drain
          LOAD: begin
            count <= '0;
            if (stby != load_stby) begin
              load_stby <= stby;
              drain(go_band, !stby, 1'b1, !stby);
            end else if (step_done && stby) begin
              state <= STBY;
            end else if (step_done) begin
              state <= RELOCK;
            end
          end

          FAIL_IN: begin
            if (step_done) state <= FAIL;
          end
          FAIL: ;

          default: state <= BOOT;
        endcase
      end
    end

  // A search clears the calibration, and loss of lock takes this path too.
  task automatic cold_start();
    cal_done   <= 1'b0;
    cal_fail   <= 1'b0;
    start_kept <= 1'b0;
    bs_start   <= 1'b1;
    state      <= BAND;
  endtask

  task automatic drain(input logic [2:0] next_band, input logic next_cg, input logic next_preset,
                       input logic next_rearm);
    go        <= 1'b1;
    go_band   <= next_band;
    go_cg     <= next_cg;
    go_preset <= next_preset;
    go_rearm  <= next_rearm;
  endtask

endmodule
