// Controller reset test
`timescale 1ps / 1ps

module tb_reset;
    logic        clk = 0, reg_clk = 0, reg_rst_n;
    logic        fb_seen = 0, fe = 0, fl = 0, ce = 0, cl = 0;
    logic [53:0] q = '0;
    logic [31:0] fdc = '0;
    logic [3:0]  reg_addr = 0;
    logic [7:0]  reg_wdata = 0;
    logic        reg_we = 0;
    logic [27:0] ct;
    logic [15:0] ft;
    logic        inv, off, tdc, arm_c, arm_f, fb_clr, lock, lol, fhold;
    logic [4:0]  ccode, fcode;
    logic [7:0]  reg_rdata;

    okaskew_ctrl dut (.*);

    always #5000 clk = ~clk;
    always #10150 reg_clk = ~reg_clk;

    // Count unknown output bits
    function automatic int unknown_bits();
        logic [79:0] outputs;
        int total = 0;
        outputs = {ct, ft, inv, off, tdc, arm_c, arm_f, fb_clr, lock, lol, fhold, ccode, fcode, reg_rdata};
        for (int i = 0; i < 80; i++) if ($isunknown(outputs[i])) total++;
        return total;
    endfunction

    int passed = 0, failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    int unknown;

    initial begin
        $display("reset with clocks running, inputs at 0");
        #100 reg_rst_n = 0;
        #900;
        unknown = unknown_bits();
        check(unknown == 0, $sformatf("in reset, before any clock edge: %0d unknown output bits", unknown));
        #100000 reg_rst_n = 1;
        #400000;
        unknown = unknown_bits();
        check(unknown == 0, $sformatf("after release: %0d unknown output bits", unknown));
        check(off && fb_clr && !tdc && !arm_c && !arm_f && !lock && !lol && !fhold && ct == 0 && ft == 16'h00ff,
              "CLK_OUT parked, fb_seen held clear, fhold low, CT 0 and FT at its middle code 8 (R15)");
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
