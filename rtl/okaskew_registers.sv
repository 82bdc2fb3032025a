// Register block
`timescale 1ns / 1ps

module okaskew_registers #(
    parameter logic [7:0] ID = 8'h4b
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write_enable,
    output logic [7:0]  read_data,

    // Settings and commands towards the controller
    output logic        send,
    output logic [29:0] command,
    input  logic        command_ready,

    // Status from the controller
    input  logic        status_valid,
    input  logic [36:0] status
);
    localparam logic [3:0] CTRL        = 4'd0;
    localparam logic [3:0] STATUS      = 4'd1;
    localparam logic [3:0] CCODE       = 4'd2;
    localparam logic [3:0] FCODE       = 4'd3;
    localparam logic [3:0] LOCK_CYCLES = 4'd4;
    localparam logic [3:0] CONFIG      = 4'd5;
    localparam logic [3:0] IDENT       = 4'd6;
    localparam logic [3:0] STATE       = 4'd7;
    localparam logic [3:0] CARRY       = 4'd8;     // fine steps in one coarse step: M0 written, M in use read
    localparam logic [3:0] K_RATIO     = 4'd9;     // K in use: fine TDC LSBs a fine step, in eighths
    localparam logic [4:0] CARRY_MAX   = 5'd16;    // a carry moves FT within 0..16

    logic       auto_relock, hold, manual, preset_inv;
    logic [4:0] preset_ccode, preset_fcode, k_default, carry_ratio;
    logic [2:0] lock_count;
    logic       start_flag, soft_reset_flag, carry_flag, pending;
    logic       lol_sticky, range_sticky, cal_sticky, reference_lost;

    // Latest controller status
    logic       status_lock, status_inv;
    logic [3:0] status_state;
    logic [4:0] status_ccode, status_fcode, status_carry, status_k;
    logic [7:0] status_lock_cycles;

    logic write_ctrl, write_status, write_ccode, write_fcode, write_config, write_carry;

    assign write_ctrl   = write_enable && address == CTRL;
    assign write_status = write_enable && address == STATUS;
    // The preset codes land at any time; only a start with manual set uses them
    assign write_ccode  = write_enable && address == CCODE;
    assign write_fcode  = write_enable && address == FCODE;
    assign write_config = write_enable && address == CONFIG;
    assign write_carry  = write_enable && address == CARRY;

    // The reference-loss watchdog is not built yet, so this bit reads 0
    assign reference_lost = 1'b0;

    // A burst of writes on successive cycles travels as one transfer, so a
    // preset (CTRL, CCODE, FCODE, CTRL with start) costs one handshake
    assign send    = pending && command_ready && !write_enable;
    assign command = {carry_flag, carry_ratio, start_flag, soft_reset_flag, auto_relock, hold, manual, preset_inv,
                      preset_ccode, preset_fcode, lock_count, k_default};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            auto_relock     <= 1'b1;
            hold            <= 1'b0;
            manual          <= 1'b0;
            preset_inv      <= 1'b0;
            preset_ccode    <= 5'd0;
            preset_fcode    <= 5'd0;
            lock_count      <= 3'd2;
            k_default       <= 5'd11;
            carry_ratio     <= 5'd8;
            start_flag      <= 1'b0;
            soft_reset_flag <= 1'b0;
            carry_flag      <= 1'b0;
            pending         <= 1'b0;
        end else begin
            // Commands wait for the handshake; a write during a transfer sends again
            if (send) begin
                start_flag      <= 1'b0;
                soft_reset_flag <= 1'b0;
                carry_flag      <= 1'b0;
                pending         <= 1'b0;
            end
            if (write_ctrl) begin
                start_flag      <= write_data[0] | (start_flag & ~send);
                soft_reset_flag <= write_data[1] | (soft_reset_flag & ~send);
                auto_relock     <= write_data[2];
                hold            <= write_data[3];
                manual          <= write_data[4];
                preset_inv      <= write_data[5];
            end
            if (write_ccode)  preset_ccode <= (write_data[4:0] > 5'd27) ? 5'd27 : write_data[4:0];
            if (write_fcode)  preset_fcode <= (write_data[4:0] > 5'd16) ? 5'd16 : write_data[4:0];
            if (write_config) {k_default, lock_count} <= write_data;
            if (write_carry) begin
                carry_ratio <= (write_data == 8'd0) ? 5'd1
                             : (write_data > 8'(CARRY_MAX)) ? CARRY_MAX : write_data[4:0];
                carry_flag  <= 1'b1;
            end
            if (write_ctrl || write_ccode || write_fcode || write_config || write_carry) pending <= 1'b1;
        end

    // Status copy and sticky flags, set wins over clear
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            status_lock        <= 1'b0;
            status_inv         <= 1'b0;
            status_state       <= 4'd0;
            status_ccode       <= 5'd0;
            status_fcode       <= 5'd0;
            status_lock_cycles <= 8'd0;
            status_carry       <= 5'd8;
            status_k           <= 5'd11;
            lol_sticky         <= 1'b0;
            range_sticky       <= 1'b0;
            cal_sticky         <= 1'b0;
        end else begin
            if (status_valid)
                {status_carry, status_k, status_lock, status_inv, status_state, status_ccode,
                 status_fcode, status_lock_cycles} <= status[36:3];
            lol_sticky   <= (status_valid && status[2]) || (lol_sticky   && !(write_status && write_data[1]));
            range_sticky <= (status_valid && status[1]) || (range_sticky && !(write_status && write_data[2]));
            cal_sticky   <= (status_valid && status[0]) || (cal_sticky   && !(write_status && write_data[3]));
        end

    // Registered read
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            read_data <= 8'd0;
        else
            case (address)
                CTRL:        read_data <= {2'b00, preset_inv, manual, hold, auto_relock, 2'b00};
                STATUS:      read_data <= {2'b00, status_inv, reference_lost, cal_sticky,
                                           range_sticky, lol_sticky, status_lock};
                CCODE:       read_data <= {3'd0, status_ccode};
                FCODE:       read_data <= {3'd0, status_fcode};
                LOCK_CYCLES: read_data <= status_lock_cycles;
                CONFIG:      read_data <= {k_default, lock_count};
                IDENT:       read_data <= ID;
                STATE:       read_data <= {4'd0, status_state};
                CARRY:       read_data <= {3'd0, status_carry};
                K_RATIO:     read_data <= {3'd0, status_k};
                default:     read_data <= 8'd0;
            endcase
endmodule
