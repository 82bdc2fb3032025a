// Controller wrapper for ngspice d_cosim
`timescale 1ps/1ps

// One input and one output vector: d_cosim maps the listed nodes to the
// vector MSB first, and the bench builds its node lists from the same layout.
module ctrl_cosim (
  input  logic [77:0] din,
  output logic [61:0] dout
);
  logic        clk, fb_seen, fe, fl, ce, cl, reg_clk, bench_rst_n;
  logic [53:0] q;
  logic [15:0] fdc;

  assign clk         = din[0];
  assign bench_rst_n = din[1];
  assign fb_seen     = din[2];
  assign fe          = din[3];
  assign fl          = din[4];
  assign ce          = din[5];
  assign cl          = din[6];
  assign reg_clk     = din[7];
  assign q           = din[61:8];
  assign fdc         = din[77:62];

  logic [27:0] ct;
  logic [15:0] ft;
  logic        inv, off, tdc, arm_c, arm_f, fb_clr, lock, lol;
  logic [4:0]  ccode, fcode;
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata, reg_rdata;
  logic        reg_we;

  okaskew_ctrl ctrl (
    .clk(clk), .reg_rst_n(bench_rst_n), .fb_seen(fb_seen),
    .fe(fe), .fl(fl), .ce(ce), .cl(cl), .q(q), .fdc(fdc),
    .reg_clk(reg_clk), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .ct(ct), .ft(ft), .inv(inv), .off(off), .tdc(tdc), .arm_c(arm_c), .arm_f(arm_f),
    .fb_clr(fb_clr), .lock(lock), .lol(lol), .ccode(ccode), .fcode(fcode),
    .reg_rdata(reg_rdata)
  );

  assign dout = {fcode, ccode, lol, lock, fb_clr, arm_f, arm_c, tdc, off, inv, ft, ct};

  // Register writes a driver would make after reset
`ifndef PRESET_CCODE
  `define PRESET_CCODE 0
`endif
`ifndef PRESET_FCODE
  `define PRESET_FCODE 0
`endif
`ifndef PRESET_INV
  `define PRESET_INV 0
`endif
`ifdef MANUAL_PRESET
  localparam int N_WRITES = 4;
`else
  localparam int N_WRITES = 1;
`endif
  logic [11:0] script [N_WRITES];
  initial begin
`ifdef MANUAL_PRESET
    script[0] = {4'd0, 8'h1c};                            // CTRL: manual, hold, auto relock
    script[1] = {4'd2, 8'(`PRESET_CCODE)};
    script[2] = {4'd3, 8'(`PRESET_FCODE)};
    script[3] = {4'd0, 8'h15 | (8'(`PRESET_INV) << 5)};  // CTRL: manual, auto relock, start
`else
    script[0] = {4'd0, 8'h05};                            // CTRL: auto relock, start
`endif
  end

  // Step through the script, one write a reg_clk cycle
  logic [5:0] step;
  always_ff @(posedge reg_clk or negedge bench_rst_n)
    if (!bench_rst_n) begin
      step <= '0;
      reg_we <= 1'b0;
      reg_addr <= '0;
      reg_wdata <= '0;
    end else begin
      reg_we <= 1'b0;
      if (step < N_WRITES) begin
        reg_we <= 1'b1;
        {reg_addr, reg_wdata} <= script[step];
        step <= step + 1'b1;
      end
    end
endmodule
