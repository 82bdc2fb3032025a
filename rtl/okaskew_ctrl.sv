// okaskew controller
`timescale 1ns / 1ps

module okaskew_ctrl (
    input  logic        clk,
    input  logic        reg_rst_n,
    input  logic        fb_seen,
    input  logic        fe,
    input  logic        fl,
    input  logic        ce,
    input  logic        cl,
    input  logic [53:0] q,
    input  logic [31:0] fdc,
    input  logic        reg_clk,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [27:0] ct,
    output logic [15:0] ft,
    output logic        inv,
    output logic        off,
    output logic        tdc,
    output logic        arm_c,
    output logic        arm_f,
    output logic        fb_clr,
    output logic        lock,
    output logic        lol,
    output logic        fhold,
    output logic [4:0]  ccode,
    output logic [4:0]  fcode,
    output logic [7:0]  reg_rdata
);
    logic rst_n, reg_rst_sync_n, fb_seen_sync;

    // Reset release in each domain
    okaskew_reset_sync control_reset (.clk(clk), .rst_n(reg_rst_n), .rst_sync_n(rst_n));
    okaskew_reset_sync register_reset (.clk(reg_clk), .rst_n(reg_rst_n), .rst_sync_n(reg_rst_sync_n));

    okaskew_sync fb_seen_synchroniser (.clk(clk), .rst_n(rst_n), .d(fb_seen), .q(fb_seen_sync));

    // Register domain
    logic        command_send, command_ready, command_valid;
    logic [29:0] command_source, command;
    logic        status_ready, status_valid;
    logic [36:0] status_source, status;

    okaskew_registers registers (
        .clk(reg_clk), .rst_n(reg_rst_sync_n), .address(reg_addr), .write_data(reg_wdata),
        .write_enable(reg_we), .read_data(reg_rdata), .send(command_send),
        .command(command_source), .command_ready(command_ready),
        .status_valid(status_valid), .status(status));

    okaskew_handshake #(.WIDTH(30)) command_crossing (
        .source_clk(reg_clk), .source_rst_n(reg_rst_sync_n), .send(command_send),
        .source_data(command_source), .ready(command_ready),
        .target_clk(clk), .target_rst_n(rst_n), .target_data(command),
        .target_valid(command_valid));

    // Settings held in the controller domain, reset to the register defaults;
    // carry_ratio is M0, the CARRY register, for acquisition's trial carry
    logic       auto_relock, hold, manual, preset_inv;
    logic [4:0] preset_ccode, preset_fcode, k_default, carry_ratio;
    logic [2:0] lock_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {auto_relock, hold, manual, preset_inv} <= 4'b1000;
            preset_ccode <= 5'd0;
            preset_fcode <= 5'd0;
            lock_count   <= 3'd2;
            k_default    <= 5'd11;
            carry_ratio  <= 5'd8;
        end else if (command_valid) begin
            {auto_relock, hold, manual, preset_inv, preset_ccode, preset_fcode,
             lock_count, k_default} <= command[21:0];
            carry_ratio <= command[28:24];
        end

    // Sequencer
    logic [4:0] ccode_next, fcode_next, carry_in_use, k_in_use;
    logic [3:0] state;
    logic [7:0] lock_cycles;
    logic       lol_event, range_event, cal_event;

    okaskew_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .fb_seen_sync(fb_seen_sync),
        .fe(fe), .fl(fl), .ce(ce), .cl(cl), .q(q), .fdc(fdc),
        .command_valid(command_valid), .command_start(command[23]),
        .command_soft_reset(command[22]), .command_carry_write(command[29]),
        .command_carry(command[28:24]), .auto_relock(auto_relock), .hold(hold),
        .manual(command[19]), .preset_inv(command[18]), .preset_ccode(command[17:13]),
        .preset_fcode(command[12:8]), .lock_count(lock_count), .k_default(k_default),
        .carry_default(carry_ratio),
        .tdc(tdc), .arm_c(arm_c), .arm_f(arm_f), .fb_clr(fb_clr), .off(off), .inv(inv),
        .lock(lock), .lol(lol), .fhold(fhold), .ccode(ccode), .fcode(fcode), .ccode_next(ccode_next),
        .fcode_next(fcode_next), .state(state), .lock_cycles(lock_cycles),
        .carry_ratio(carry_in_use), .k_ratio(k_in_use),
        .lol_event(lol_event), .range_event(range_event), .cal_event(cal_event));

    // Thermometer code registers follow the binary codes
    okaskew_thermometer #(.WIDTH(28), .MAX_CODE(27)) coarse_register (
        .clk(clk), .rst_n(rst_n),
        .up(ccode_next == ccode + 5'd1), .down(ccode_next == ccode - 5'd1),
        .load(ccode_next != ccode + 5'd1 && ccode_next != ccode - 5'd1 && ccode_next != ccode),
        .load_code(ccode_next), .code(ct));

    okaskew_thermometer #(.WIDTH(16), .MAX_CODE(16), .RESET_CODE(8)) fine_register (
        .clk(clk), .rst_n(rst_n),
        .up(fcode_next == fcode + 5'd1), .down(fcode_next == fcode - 5'd1),
        .load(fcode_next != fcode + 5'd1 && fcode_next != fcode - 5'd1 && fcode_next != fcode),
        .load_code(fcode_next), .code(ft));

    // Status towards the register domain; each event rides exactly one transfer
    logic lol_pending, range_pending, cal_pending;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {lol_pending, range_pending, cal_pending} <= 3'b000;
        end else begin
            lol_pending   <= lol_event   || (lol_pending   && !status_ready);
            range_pending <= range_event || (range_pending && !status_ready);
            cal_pending   <= cal_event   || (cal_pending   && !status_ready);
        end

    assign status_source = {carry_in_use, k_in_use, lock, inv, state, ccode, fcode, lock_cycles,
                            lol_pending, range_pending, cal_pending};

    okaskew_handshake #(.WIDTH(37)) status_crossing (
        .source_clk(clk), .source_rst_n(rst_n), .send(1'b1),
        .source_data(status_source), .ready(status_ready),
        .target_clk(reg_clk), .target_rst_n(reg_rst_sync_n), .target_data(status),
        .target_valid(status_valid));
endmodule
