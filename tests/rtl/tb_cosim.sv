// Cosim wrapper: the preset survives the register block's reset release
`timescale 1ps / 1ps

module tb_cosim;
    localparam int PRESET_C = `PRESET_CCODE, PRESET_F = `PRESET_FCODE, PRESET_M = `PRESET_CARRY;

    logic clk = 0, reg_clk = 0, rst_n;   // rst_n starts unknown, as the shim gives it
    logic [26:0] q_low = '0, q_high = '0;
    logic [31:0] fdc = '0;
    logic [27:0] ct;
    logic [15:0] ft;
    logic [8:0]  control;
    logic [9:0]  codes;
    logic [1:0]  status;
    logic [3:0]  state;

    // bench order: reg_clk cl ce fl fe fb_seen rst_n clk; detector inside its window
    ctrl_cosim dut (
        .in_control({reg_clk, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, rst_n, clk}),
        .in_q_low(q_low), .in_q_high(q_high), .in_fdc(fdc),
        .out_ct(ct), .out_ft(ft), .out_control(control), .out_codes(codes), .out_status(status),
        .out_state(state));

    // CLK_CTL, 100 MHz, starts once the writes are in, as in the loop deck
    // (CLK_IN starts late there: the deck costs as much idle as running)
    localparam int CLK_START = 50000;
    int clk_edges = 0, sends = 0;
    always @(posedge reg_clk) if (dut.ctrl.command_send) sends++;
    initial begin
        #CLK_START;
        forever begin #5000 clk = ~clk; if (clk) clk_edges++; end
    end
    always #5000 reg_clk = ~reg_clk;  // the deck's reg_clk, in phase with it here

    int passed = 0, failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin passed++; $display("  pass  %s", what); end
        else begin failed++; $display("  FAIL  %s", what); end
    endtask

    initial begin
        #100 rst_n = 0;
        #400 rst_n = 1;
        wait (dut.ctrl.sequencer.state == 4'd10);
        check(sends == 1 && clk_edges <= 9,
              $sformatf("tracking after %0d register transfer(s), %0d CLK_CTL edges after it starts",
                        sends, clk_edges));
        wait (status != 2'b00);
        check(status == 2'b10, $sformatf("preset reported applied (status %b)", status));
        check(codes[4:0] == PRESET_C, $sformatf("CCODE %0d", codes[4:0]));
        check(ct == 28'((64'd1 << PRESET_C) - 1), $sformatf("ct %h is its thermometer", ct));
        check(control[1] == 0, "off released");
        check(control[8] == 0, "fhold low inside the window");
        check(dut.ctrl.carry_in_use == PRESET_M, $sformatf("carry ratio %0d reached the controller",
                                                            dut.ctrl.carry_in_use));
        check(state == 4'd10, $sformatf("state monitor reads %0d", state));
        check(dut.ctrl.sequencer.state == 4'd10, "tracking");
        // the first write must not have been lost: hold was cleared by the start write
        check(!dut.ctrl.hold && dut.ctrl.manual && dut.ctrl.registers.manual, "CTRL write taken");
        repeat (4) @(posedge clk);
        check(codes[9:5] == PRESET_F, $sformatf("FCODE %0d held at the preset inside the window", codes[9:5]));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #2000000;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end
endmodule
