// gastrel control logic for d_cosim

module ctrl_cosim (
  input  logic [11:0] din,
  output logic [25:0] dout
);

  // Register bus tied off
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] prdata;
  logic        pready, pslverr;
  /* verilator lint_on UNUSEDSIGNAL */

  // Idle register bus: calibration starts when rst_n is released.
  ctrl u_ctrl (
    .rst_n     (din[11]),
    .lclk      (din[10]),
    .stby      (din[9]),
    .win_early (din[8]),
    .win_late  (din[7]),
    .h1        (din[6]),
    .h3        (din[5]),
    .vc_lo     (din[4]),
    .vc_hi     (din[3]),
    .vs_lo     (din[2]),
    .vs_hi     (din[1]),
    .dd_out    (din[0]),
    .arm       (dout[25]),
    .rx_on     (dout[24]),
    .vc_preset (dout[23]),
    .cg        (dout[22]),
    .chop      (dout[21]),
    .band      (dout[20:18]),
    .trim_up   (dout[17:12]),
    .trim_dn   (dout[11:6]),
    .locked    (dout[5]),
    .cal_done  (dout[4]),
    .cal_fail  (dout[3]),
    .dcc_sat   (dout[2]),
    .low_margin(dout[1]),
    .loss      (dout[0]),
    .pclk      (1'b0),
    .psel      (1'b0),
    .penable   (1'b0),
    .pwrite    (1'b0),
    .paddr     (4'd0),
    .pwdata    (32'd0),
    .prdata,
    .pready,
    .pslverr
  );

endmodule
