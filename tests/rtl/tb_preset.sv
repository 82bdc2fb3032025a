// Cosim wrapper: tracking from reset at the preset codes
`timescale 1ps / 1ps

module tb_preset;
    logic clk = 0, reg_clk = 0, rst_n;
    logic [27:0] ct;
    logic [15:0] ft;
    logic [8:0]  control;
    logic [9:0]  codes;
    logic [1:0]  status;
    logic [3:0]  state;
    logic        fe = 1'b0, fl = 1'b1;

    // bench order: reg_clk cl ce fl fe fb_seen rst_n clk; coarse pair inside
    ctrl_cosim dut (
        .in_control({reg_clk, 1'b1, 1'b0, fl, fe, 1'b1, rst_n, clk}),
        .in_q_low('0), .in_q_high('0), .in_fdc('0),
        .out_ct(ct), .out_ft(ft), .out_control(control), .out_codes(codes), .out_status(status),
        .out_state(state));

    always #5000 clk = ~clk;
    always #3000 reg_clk = ~reg_clk;

    int passed = 0, failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin passed++; $display("  pass  %s", what); end
        else begin failed++; $display("  FAIL  %s", what); end
    endtask

    initial begin
        #100 rst_n = 0;
        #400 rst_n = 1;

        // reset release, then the first tracking edge
        repeat (3) @(posedge clk);
        #100;
        check(state == 4'd10, $sformatf("tracking from the reset release (state %0d)", state));
        check(codes[4:0] == 5'd5 && codes[9:5] == 5'd16, $sformatf("codes %0d/%0d", codes[4:0], codes[9:5]));
        check(ct == 28'h000001f && ft == 16'hffff, $sformatf("thermometers ct %h ft %h", ct, ft));
        check(control[0] == 1'b1 && control[1] == 1'b0, "INV 1 and CLK_OUT released");
        check(dut.ctrl.carry_in_use == 5'd7, $sformatf("carry ratio %0d", dut.ctrl.carry_in_use));

        // two readings inside the window give LOCK; early readings then step the code down
        repeat (2) @(posedge clk);
        #100;
        check(control[6] == 1'b1, "LOCK after two readings inside");
        fe = 1'b1;
        @(posedge clk);
        #100;
        check(codes[9:5] == 5'd15, $sformatf("a late reading steps FCODE down to %0d", codes[9:5]));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
