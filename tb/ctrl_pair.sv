// Bench top: ctrl beside its d_cosim wrapper

module ctrl_pair (
  input  logic        lclk,
  input  logic        rst_n,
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
  output logic        locked,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        dcc_sat,
  output logic        low_margin,
  output logic        loss,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [25:0] dout,
  output logic [3:0]  seq_state,
  output logic [2:0]  band_state,
  output logic [2:0]  dcc_state,
  output logic [2:0]  drain_state,
  output logic [6:0]  code_applied,
  output logic [6:0]  cross_plain,
  output logic [6:0]  cross_chop
);

  ctrl u_ctrl (.*);

  // states, for the reset case
  assign seq_state   = u_ctrl.u_seq.state;
  assign band_state  = u_ctrl.u_band_search.state;
  assign dcc_state   = u_ctrl.u_dcc_search.state;
  assign drain_state = u_ctrl.u_drain_arm.state;

  // applied trim code and the two crossings that tracking follows
  assign code_applied = u_ctrl.u_dcc_search.applied;
  assign cross_plain  = u_ctrl.u_dcc_search.cross_plain;
  assign cross_chop   = u_ctrl.u_dcc_search.cross_chop;

  // same inputs through the single vector, register bus idle
  ctrl_cosim u_cosim (
    .din ({rst_n, lclk, stby, win_early, win_late, h1, h3, vc_lo, vc_hi, vs_lo, vs_hi, dd_out}),
    .dout(dout)
  );

endmodule
