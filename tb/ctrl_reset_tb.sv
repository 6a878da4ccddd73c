// gastrel control logic reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic        lclk = 1'b0, pclk = 1'b0, rst_n = 1'b1;
  logic        stby = 1'b0, win_early = 1'b0, win_late = 1'b0, h1 = 1'b0, h3 = 1'b1;
  logic        vc_lo = 1'b0, vc_hi = 1'b0, vs_lo = 1'b0, vs_hi = 1'b0, dd_out = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = 4'd0;
  logic [31:0] pwdata = 32'd0;

  logic        arm, rx_on, vc_preset, cg, chop;
  logic [2:0]  band;
  logic [5:0]  trim_up, trim_dn;
  logic        locked, cal_done, cal_fail, dcc_sat, low_margin, loss;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [25:0] dout;

  int unknown = 0, wrong = 0;

  ctrl dut (.*);

  // the d_cosim wrapper on the same inputs
  ctrl_cosim cosim (
    .din ({rst_n, lclk, stby, win_early, win_late, h1, h3, vc_lo, vc_hi, vs_lo, vs_hi, dd_out}),
    .dout(dout)
  );

  // 400 MHz lclk, 100 MHz pclk
  always #1.25 lclk = !lclk;
  always #5.0 pclk = !pclk;

  // ctrl's outputs but the bus read data
  function automatic logic [27:0] ctrl_outs();
    return {arm, rx_on, vc_preset, cg, chop, band, trim_up, trim_dn, locked, cal_done, cal_fail, dcc_sat,
            low_margin, loss, pready, pslverr};
  endfunction

  // Count output bits that are X or Z
  task automatic count_unknown(input string when, input bit counted = 1'b1);
    logic [27:0] outs;
    int n = 0;
    outs = ctrl_outs();
    for (int i = 0; i < 28; i++) if ($isunknown(outs[i])) n++;
    for (int i = 0; i < 32; i++) if ($isunknown(prdata[i])) n++;
    for (int i = 0; i < 26; i++) if ($isunknown(dout[i])) n++;
    $display("  %s: %0d unknown output bits of ctrl and ctrl_cosim", when, n);
    if (counted) unknown += n;
  endtask

  // Count output bits that differ from their value after reset: every output 0 but pready. After the
  // release, the band search's first drain and arm: vc_preset on the 6th to 13th lclk rise, arm from
  // the 15th and rx_on from the 16th (edge 0 is reset).
  task automatic count_wrong(input string when, input int edge_n);
    logic [27:0] outs, want;
    int n = 0;
    outs = ctrl_outs();
    want = '0;
    want[27] = edge_n >= 15;
    want[26] = edge_n >= 16;
    want[25] = edge_n >= 6 && edge_n <= 13;
    want[1]  = 1'b1;
    for (int i = 0; i < 28; i++) if (outs[i] !== want[i]) n++;
    for (int i = 0; i < 32; i++) if (prdata[i] !== 1'b0) n++;
    for (int i = 0; i < 26; i++) if (dout[i] !== (i >= 23 ? want[i + 2] : 1'b0)) n++;
    if (n != 0 || edge_n == 0) $display("  %s: %0d output bits of ctrl and ctrl_cosim off their reset values", when, n);
    wrong += n;
  endtask

  // Check the first 24 lclk after a release
  task automatic after_release(input string which);
    for (int n = 1; n <= 24; n++) begin
      @(posedge lclk);
      #0.6 count_wrong($sformatf("%s, lclk rise %0d", which, n), n);
    end
    $display("  %s: 24 lclk checked", which);
  endtask

  initial begin
    // flops power up unknown; assert between clock edges
    $display("reset test: rst_n asserted at 1.1 ns, between clock edges");
    #1.0 count_unknown("before reset (not counted)", 1'b0);
    #0.1 rst_n = 1'b0;
    #0.1 count_unknown("0.1 ns after rst_n falls");
    count_wrong("0.1 ns after rst_n falls", 0);

    // each register's read-back while in reset
    for (int a = 0; a < 16; a += 4) begin
      paddr = a[3:0];
      #1 count_unknown($sformatf("in reset, address 0x%0h", a));
      count_wrong($sformatf("in reset, address 0x%0h", a), 0);
    end
    paddr = 4'd0;
    #50 count_unknown("after 20 lclk in reset");
    count_wrong("after 20 lclk in reset", 0);

    // release between edges, then run
    #0.6 rst_n = 1'b1;
    after_release("first release");
    #100 count_unknown("100 ns after release");
    for (int a = 0; a < 16; a += 4) begin
      paddr = a[3:0];
      #1 count_unknown($sformatf("running, address 0x%0h", a));
    end
    paddr = 4'd0;

    // assert again mid-cycle, in the band search
    #3.3 rst_n = 1'b0;
    #0.1 count_unknown("reset asserted again");
    count_wrong("reset asserted again", 0);
    #20 count_wrong("8 lclk into the second reset", 0);
    #0.6 rst_n = 1'b1;
    after_release("second release");
    $display("reset_unknown = %0d", unknown);
    $display("reset_wrong = %0d", wrong);
    $finish;
  end

endmodule
