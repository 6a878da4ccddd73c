// gastrel control logic

module ctrl #(
  parameter int SETTLE_LCLK    = 48,
  parameter int JUDGE_LCLK     = 192,
  parameter int RELOCK_LCLK    = 256,
  parameter int PRESET_LCLK    = 8,
  parameter int DD_SETTLE_LCLK = 4
) (
  input  logic        lclk,
  input  logic        rst_n,

  // analog side
  input  logic        stby,
  input  logic        win_early,
  input  logic        win_late,
  input  logic        h1,
  input  logic        h3,
  input  logic        vc_lo,
  input  logic        vc_hi,
  input  logic        vs_lo,
  input  logic        vs_hi,
  input  logic        dd_out,
  output logic        arm,
  output logic        rx_on,
  output logic        vc_preset,
  output logic        cg,
  output logic        chop,
  output logic [2:0]  band,
  output logic [5:0]  trim_up,
  output logic [5:0]  trim_dn,

  // status
  output logic        locked,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        dcc_sat,
  output logic        low_margin,
  output logic        loss,

  // register bus
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  logic              rst_meta, rst_l_n;
  logic              stby_pin, stby_reg;
  logic              s_early, s_late, s_h1, s_h3, s_vc_lo, s_vc_hi, s_vs_lo, s_vs_hi, s_dd;
  logic              start, load, clear_loss;
  logic [2:0]        load_band;
  logic signed [6:0] load_code, code, code_applied, code_last;
  logic              code_step;
  logic              lock_en, lost;
  logic              bs_run, bs_start, bs_step_go, bs_lock_en, bs_done, bs_fail;
  logic [2:0]        bs_step_band;
  logic              dcc_run, dcc_start, dcc_track, dcc_load, dcc_done;
  logic              da_go, da_cg, da_preset, da_rearm, da_done;
  logic [2:0]        da_band;
  logic [7:0]        status;

  // Release reset on lclk
  always_ff @(posedge lclk or negedge rst_n)
    if (!rst_n) {rst_l_n, rst_meta} <= 2'b00;
    else        {rst_l_n, rst_meta} <= {rst_meta, 1'b1};

  // Synchronise the analog flags
  sync2 #(.WIDTH(10)) sync_in (
    .clk(lclk), .rst_n(rst_l_n),
    .d({stby, win_early, win_late, h1, h3, vc_lo, vc_hi, vs_lo, vs_hi, dd_out}),
    .q({stby_pin, s_early, s_late, s_h1, s_h3, s_vc_lo, s_vc_hi, s_vs_lo, s_vs_hi, s_dd})
  );

  regs u_regs (
    .pclk, .lclk, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .rst_l_n, .status, .band, .code(code_applied),
    .stby(stby_reg), .start, .load, .clear_loss, .load_band, .load_code
  );

  seq #(.RELOCK_LCLK(RELOCK_LCLK)) u_seq (
    .clk(lclk), .rst_n(rst_l_n),
    .stby(stby_pin | stby_reg), .start, .load, .load_band,
    .locked, .lost, .vc_lo(s_vc_lo), .vc_hi(s_vc_hi), .lock_en,
    .bs_step_go, .bs_step_band, .bs_lock_en, .bs_done, .bs_fail, .bs_run, .bs_start,
    .dcc_done, .dcc_run, .dcc_start, .dcc_track, .dcc_load,
    .da_done, .band, .da_go, .da_band, .da_cg, .da_preset, .da_rearm,
    .cal_done, .cal_fail
  );

  band_search #(.SETTLE_LCLK(SETTLE_LCLK), .JUDGE_LCLK(JUDGE_LCLK)) u_band_search (
    .clk(lclk), .rst_n(rst_l_n),
    .run(bs_run), .start(bs_start), .step_done(da_done),
    .vc_lo(s_vc_lo), .vc_hi(s_vc_hi), .vs_lo(s_vs_lo), .vs_hi(s_vs_hi), .locked,
    .step_go(bs_step_go), .step_band(bs_step_band), .lock_en(bs_lock_en),
    .done(bs_done), .fail(bs_fail), .low_margin
  );

  dcc_search #(.DD_SETTLE_LCLK(DD_SETTLE_LCLK)) u_dcc_search (
    .clk(lclk), .rst_n(rst_l_n),
    .run(dcc_run), .start(dcc_start), .track(dcc_track), .dd_out(s_dd),
    .load(dcc_load), .load_code, .code, .applied(code_applied), .chop, .done(dcc_done),
    .sat(dcc_sat)
  );

  // Mark each trim step for the lock detector
  always_ff @(posedge lclk or negedge rst_l_n)
    if (!rst_l_n) code_last <= '0;
    else          code_last <= code;
  assign code_step = (code != code_last);

  lock_detect u_lock_detect (
    .clk(lclk), .rst_n(rst_l_n),
    .en(lock_en), .win_early(s_early), .win_late(s_late), .h1(s_h1), .h3(s_h3),
    .code_step, .clear_loss, .locked, .lost, .loss
  );

  drain_arm #(.PRESET_LCLK(PRESET_LCLK)) u_drain_arm (
    .clk(lclk), .rst_n(rst_l_n),
    .go(da_go), .band_next(da_band), .cg_next(da_cg), .preset(da_preset), .rearm(da_rearm),
    .done(da_done), .arm, .rx_on, .vc_preset, .cg, .band
  );

  // Split the signed trim code
  assign trim_up = (code > 0) ? code[5:0] : 6'd0;
  assign trim_dn = (code < 0) ? 6'(-code) : 6'd0;

  // Status word registered on lclk, so that no gate's glitch reaches the pclk synchroniser
  always_ff @(posedge lclk or negedge rst_l_n)
    if (!rst_l_n) status <= '0;
    else          status <= {cg, stby_pin | stby_reg, low_margin, dcc_sat, cal_fail, cal_done, loss, locked};

endmodule
