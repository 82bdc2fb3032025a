// Cosim wrapper: the acquire bench's start write and its transfer, edge by edge
`timescale 1ps / 1ps

module tb_start;
    logic clk = 0, reg_clk = 0, rst_n;   // rst_n starts unknown, as the shim gives it
    logic [27:0] ct;
    logic [15:0] ft;
    logic [8:0]  control;
    logic [9:0]  codes;
    logic [1:0]  status;
    logic [3:0]  state;

    // bench order: reg_clk cl ce fl fe fb_seen rst_n clk; no CLK_FB yet
    ctrl_cosim dut (
        .in_control({reg_clk, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, rst_n, clk}),
        .in_q_low('0), .in_q_high('0), .in_fdc('0),
        .out_ct(ct), .out_ft(ft), .out_control(control), .out_codes(codes), .out_status(status),
        .out_state(state));

    // The acquire deck's clocks: rst_n crosses vdd/2 at 0.45 ns, reg_clk (100 MHz) at 1.05 ns
    // and every 10 ns after, and CLK_CTL (div8 of CLK_IN, which starts at 25 ns) first rises at
    // 32.35 ns (baseline acquire run at tt).
    localparam int REG_FIRST = 1050, CLK_FIRST = 32350;
    int reg_edges = 0, clk_edges = 0, sends = 0, send_edge = 0, write_edge = 0, release_edge = 0;
    initial begin
        #REG_FIRST;
        forever begin reg_clk = 1; reg_edges++; #5000 reg_clk = 0; #5000; end
    end
    initial begin
        #CLK_FIRST;
        forever begin clk = 1; clk_edges++; #5000 clk = 0; #5000; end
    end
    always @(posedge reg_clk) begin
        if (dut.ctrl.command_send) begin sends++; send_edge = reg_edges; end
        if (dut.reg_we && write_edge == 0) write_edge = reg_edges;
    end
    always @(negedge control[1]) if (release_edge == 0) release_edge = clk_edges;

    int passed = 0, failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin passed++; $display("  pass  %s", what); end
        else begin failed++; $display("  FAIL  %s", what); end
    endtask

    initial begin
        #100 rst_n = 0;
        #350 rst_n = 1;
        wait (state == 4'd1);
        #100;
        // ID answers on reg_clk edge 3 (the register block leaves its reset on edge 2), the
        // script sees it on edge 4 and writes CTRL from edge 5; the write lands on edge 6 and
        // its transfer starts on edge 7 (61 ns)
        check(write_edge == 6, $sformatf("the start write is on reg_we at reg_clk edge %0d", write_edge));
        check(sends == 1 && send_edge == 7,
              $sformatf("%0d transfer(s), the first at reg_clk edge %0d", sends, send_edge));
        // CLK_CTL edges 1-2 release the control reset, 3 comes before the request, 4-5
        // synchronise it, 6 takes the word, 7 starts WAIT_FB and releases off (92.35 ns)
        check(release_edge == 7 && clk_edges == 7,
              $sformatf("WAIT_FB and off released on CLK_CTL edge %0d (off on %0d)", clk_edges, release_edge));
        check(control[1] == 1'b0 && control[2] == 1'b1, "off low and tdc high in WAIT_FB");
        check(status == 2'b10, $sformatf("start reported applied (status %b)", status));
        check(dut.ctrl.auto_relock && !dut.ctrl.manual, "CTRL: auto relock, not manual");
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #400000;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end
endmodule
