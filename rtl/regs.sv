// Register block

module regs (
  input  logic              pclk,
  input  logic              lclk,
  input  logic              rst_n,

  // APB-style bus on pclk
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [3:0]        paddr,
  input  logic [31:0]       pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,

  // lclk side
  input  logic              rst_l_n,
  input  logic [7:0]        status,
  input  logic [2:0]        band,
  input  logic signed [6:0] code,
  output logic              stby,
  output logic              start,
  output logic              load,
  output logic              clear_loss,
  output logic [2:0]        load_band,
  output logic signed [6:0] load_code
);

  localparam logic [1:0] A_CTRL = 2'd0, A_STATUS = 2'd1, A_CODES = 2'd2, A_LOAD = 2'd3;

  logic        rst_meta, rst_p_n;
  logic        write;
  logic [1:0]  addr;
  logic        stby_reg;
  logic [2:0]  toggle;
  logic [9:0]  load_reg;
  logic [7:0]  status_p;
  logic [9:0]  codes_p;
  logic        stby_l;
  logic [2:0]  toggle_l, toggle_seen;
  logic [9:0]  load_l;

  // Release reset on pclk
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) {rst_p_n, rst_meta} <= 2'b00;
    else        {rst_p_n, rst_meta} <= {rst_meta, 1'b1};

  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign write   = psel && penable && pwrite;
  assign addr    = paddr[3:2];

  // Write control and load registers, each command flipping a toggle
  always_ff @(posedge pclk or negedge rst_p_n)
    if (!rst_p_n) begin
      stby_reg <= 1'b0;
      toggle   <= '0;
      load_reg <= '0;
    end else if (write) begin
      case (addr)
        A_CTRL: begin
          stby_reg <= pwdata[0];
          toggle   <= toggle ^ pwdata[3:1];
        end
        A_LOAD: load_reg <= {pwdata[14:8], pwdata[2:0]};
        default: ;
      endcase
    end

  // Status and codes into pclk
  sync2 #(.WIDTH(8))  sync_status (.clk(pclk), .rst_n(rst_p_n), .d(status), .q(status_p));
  sync2 #(.WIDTH(10)) sync_codes  (.clk(pclk), .rst_n(rst_p_n), .d({code, band}), .q(codes_p));

  // Read back
  always_comb begin
    prdata = '0;
    case (addr)
      A_CTRL:   prdata[0]    = stby_reg;
      A_STATUS: prdata[7:0]  = status_p;
      A_CODES:  {prdata[14:8], prdata[2:0]} = codes_p;
      A_LOAD:   {prdata[14:8], prdata[2:0]} = load_reg;
      default: ;
    endcase
  end

  // Control into lclk
  sync2 #(.WIDTH(1))  sync_stby   (.clk(lclk), .rst_n(rst_l_n), .d(stby_reg), .q(stby_l));
  sync2 #(.WIDTH(3))  sync_toggle (.clk(lclk), .rst_n(rst_l_n), .d(toggle), .q(toggle_l));
  sync2 #(.WIDTH(10)) sync_load   (.clk(lclk), .rst_n(rst_l_n), .d(load_reg), .q(load_l));

  // Turn toggles into one-lclk commands
  always_ff @(posedge lclk or negedge rst_l_n)
    if (!rst_l_n) begin
      toggle_seen <= '0;
      start       <= 1'b0;
      load        <= 1'b0;
      clear_loss  <= 1'b0;
      load_band   <= '0;
      load_code   <= '0;
    end else begin
      toggle_seen <= toggle_l;
      start       <= toggle_l[0] ^ toggle_seen[0];
      load        <= toggle_l[1] ^ toggle_seen[1];
      clear_loss  <= toggle_l[2] ^ toggle_seen[2];
      // The load register is written before the command, so it is settled when the command arrives.
      if (toggle_l[1] ^ toggle_seen[1]) {load_code, load_band} <= load_l;
    end

  assign stby = stby_l;

endmodule
