// Acquisition and tracking sequencer
`timescale 1ns / 1ps

module okaskew_sequencer #(
    parameter int TDC_LSB = 12             // fine TDC LSB in sixteenths of a fine step
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        fb_seen_sync,
    input  logic        fe,
    input  logic        fl,
    input  logic        ce,
    input  logic        cl,
    input  logic [53:0] q,
    input  logic [15:0] fdc,

    input  logic        command_valid,
    input  logic        command_start,
    input  logic        command_soft_reset,
    input  logic        auto_relock,
    input  logic        hold,
    input  logic        manual,
    input  logic        preset_inv,
    input  logic [4:0]  preset_ccode,
    input  logic [4:0]  preset_fcode,
    input  logic [2:0]  lock_count,
    input  logic [4:0]  k_default,
    input  logic [4:0]  carry_ratio,      // M: fine steps in one coarse step

    output logic        tdc,
    output logic        arm_c,
    output logic        arm_f,
    output logic        fb_clr,
    output logic        off,
    output logic        inv,
    output logic        lock,
    output logic        lol,
    output logic        fhold,            // fine latches held shut for a carry
    output logic [4:0]  ccode,
    output logic [4:0]  fcode,
    output logic [4:0]  ccode_next,
    output logic [4:0]  fcode_next,
    output logic [3:0]  state,
    output logic [7:0]  lock_cycles,
    output logic        lol_event,
    output logic        range_event,
    output logic        cal_event
);
    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] WAIT_FB = 4'd1;
    localparam logic [3:0] CTDC    = 4'd2;
    localparam logic [3:0] FTDC    = 4'd3;
    localparam logic [3:0] CAL     = 4'd4;
    localparam logic [3:0] PARK    = 4'd5;
    localparam logic [3:0] LOAD    = 4'd6;
    localparam logic [3:0] SETTLE  = 4'd7;
    localparam logic [3:0] RESIDUE = 4'd8;
    localparam logic [3:0] CORRECT = 4'd9;
    localparam logic [3:0] TRACK   = 4'd10;
    localparam logic [3:0] HALT    = 4'd11;

    localparam logic [4:0] COARSE_MAX   = 5'd27;
    localparam logic [4:0] FINE_MAX     = 5'd16;
    localparam logic [4:0] RESIDUE_ZERO = 5'd8;     // fine TDC offset by half its range
    localparam logic [7:0] LOCK_LIMIT   = 8'd16;    // cycles from the first CLK_FB edge
    localparam logic [2:0] END_LIMIT    = 3'd4;
    localparam logic [1:0] COARSE_LIMIT = 2'd2;

    // Registers besides the ports
    logic [53:0] snapshot, snapshot_next;
    logic [4:0]  fine_count, fine_count_next;
    logic [4:0]  residue_count, residue_count_next;
    logic [4:0]  k, k_next;
    logic [7:0]  cycle, cycle_next;
    logic        counting, counting_next;
    logic [2:0]  window_run, window_run_next;
    logic [1:0]  coarse_run, coarse_run_next;
    logic [2:0]  end_run, end_run_next;
    logic        flip, flip_next;
    logic        previous_inv, previous_inv_next;
    logic        start_pending, start_pending_next;
    logic        manual_run, manual_run_next;
    logic        skip, skip_next;
    logic [3:0]  state_next;
    logic        inv_next, lock_next, lol_next, fhold_next;
    logic [7:0]  lock_cycles_next;
    logic        tdc_next, arm_c_next, arm_f_next, fb_clr_next, off_next;

    // Count the ones of a thermometer word
    function automatic logic [4:0] ones(input logic [15:0] word);
        logic [4:0] total;
        total = 5'd0;
        for (int i = 0; i < 16; i++) total = total + {4'd0, word[i]};
        return total;
    endfunction

    // Decode the snapshot
    logic [4:0] decoded_ccode, decoded_fcode;
    logic       decoded_inv, no_transition;

    okaskew_decoder #(.TDC_LSB(TDC_LSB)) decoder (
        .q(snapshot), .fine_count(fine_count), .k(k), .flip(flip),
        .previous_inv(previous_inv), .ccode(decoded_ccode), .fcode(decoded_fcode),
        .inv(decoded_inv), .no_transition(no_transition));

    // Tracking step
    logic [4:0] tracked_ccode, tracked_fcode;
    logic       carry, blocked;

    okaskew_shift_control shift_control (
        .fe(fe), .fl(fl), .ce(ce), .cl(cl), .lock(lock), .ccode(ccode), .fcode(fcode),
        .carry_ratio(carry_ratio), .ccode_next(tracked_ccode), .fcode_next(tracked_fcode),
        .carry(carry), .blocked(blocked));

    // Calibration and residue arithmetic
    logic [4:0]        cal_count;
    logic [9:0]        k_scaled;
    logic signed [6:0] residue_signed;
    logic signed [11:0] residue_scaled;
    logic signed [7:0] correction, corrected_fine;
    logic [5:0]        corrected_coarse;
    logic [2:0]        lock_target;

    always_comb begin
        cal_count      = ones(fdc);
        k_scaled       = ({5'd0, cal_count} * 10'(TDC_LSB) + 10'd8) >> 4;
        residue_signed = 7'(signed'({2'b00, residue_count})) - 7'sd8;
        residue_scaled = $signed(12'(residue_signed)) * $signed(12'(TDC_LSB)) + 12'sd8;
        correction     = 8'(residue_scaled >>> 4);
        corrected_fine   = 8'(signed'({3'b000, fcode})) + correction;
        corrected_coarse = {1'b0, ccode};
        if (corrected_fine > 8'sd16 && ccode < COARSE_MAX) begin
            corrected_coarse = corrected_coarse + 6'd1;
            corrected_fine   = corrected_fine - 8'(signed'({3'b000, carry_ratio}));
        end else if (corrected_fine < 8'sd0 && ccode > 5'd0) begin
            corrected_coarse = corrected_coarse - 6'd1;
            corrected_fine   = corrected_fine + 8'(signed'({3'b000, carry_ratio}));
        end
        if (corrected_fine > 8'sd16) corrected_fine = 8'sd16;
        if (corrected_fine < 8'sd0)  corrected_fine = 8'sd0;
        lock_target = (lock_count == 3'd0) ? 3'd1 : lock_count;
    end

    // Next state
    logic coarse_inside, fine_inside, false_lock, lost, end_lost;

    always_comb begin
        state_next          = state;
        ccode_next          = ccode;
        fcode_next          = fcode;
        inv_next            = inv;
        lock_next           = lock;
        lol_next            = lol;
        fhold_next          = 1'b0;
        lock_cycles_next    = lock_cycles;
        snapshot_next       = snapshot;
        fine_count_next     = fine_count;
        residue_count_next  = residue_count;
        k_next              = k;
        cycle_next          = cycle;
        counting_next       = counting;
        window_run_next     = window_run;
        coarse_run_next     = coarse_run;
        end_run_next        = end_run;
        flip_next           = flip;
        previous_inv_next   = previous_inv;
        start_pending_next  = start_pending;
        manual_run_next     = manual_run;
        skip_next           = skip;
        lol_event           = 1'b0;
        range_event         = 1'b0;
        cal_event           = 1'b0;
        coarse_inside       = !ce && cl;
        fine_inside         = !fe && fl;
        false_lock          = (fe && !fl) || (ce && !cl);
        lost                = 1'b0;
        end_lost            = 1'b0;

        // Count cycles from the first CLK_FB edge, two synchroniser cycles included
        if (state == IDLE || state == HALT) begin
            counting_next = 1'b0;
            cycle_next    = 8'd0;
        end else if (counting) begin
            if (cycle != 8'hff) cycle_next = cycle + 8'd1;
        end else if (fb_seen_sync) begin
            counting_next = 1'b1;
            cycle_next    = 8'd3;
        end

        if (command_valid && command_soft_reset) begin
            start_pending_next = 1'b0;
            lock_next          = 1'b0;
            lol_next           = 1'b0;
            state_next         = (state == IDLE) ? IDLE : HALT;
        end else if (command_valid && command_start && manual) begin
            // Preset codes go straight to tracking
            state_next         = TRACK;
            ccode_next         = (preset_ccode > COARSE_MAX) ? COARSE_MAX : preset_ccode;
            fcode_next         = (preset_fcode > FINE_MAX) ? FINE_MAX : preset_fcode;
            inv_next           = preset_inv;
            lock_next          = 1'b0;
            lol_next           = 1'b0;
            start_pending_next = 1'b0;
            manual_run_next    = 1'b1;
            skip_next          = 1'b1;
            window_run_next    = 3'd0;
            coarse_run_next    = 2'd0;
            end_run_next       = 3'd0;
        end else begin
            if (command_valid && command_start) begin
                start_pending_next = 1'b1;
                lol_next           = 1'b0;
                flip_next          = 1'b0;
                if (state != IDLE && state != HALT) begin
                    state_next = HALT;
                    lock_next  = 1'b0;
                end
            end

            case (state)
                IDLE:
                    if (start_pending_next) begin
                        state_next         = WAIT_FB;
                        start_pending_next = 1'b0;
                        manual_run_next    = 1'b0;
                    end
                WAIT_FB:
                    if (fb_seen_sync) state_next = CTDC;
                CTDC:
                    state_next = FTDC;
                FTDC: begin
                    snapshot_next   = q;
                    fine_count_next = ones(fdc);
                    state_next      = CAL;
                end
                CAL: begin
                    // A saturated measurement falls back to the configured ratio
                    if (cal_count == 5'd0 || cal_count >= 5'd16 || k_scaled == 10'd0) begin
                        k_next    = (k_default == 5'd0) ? 5'd1 : (k_default > FINE_MAX ? FINE_MAX : k_default);
                        cal_event = 1'b1;
                    end else begin
                        k_next    = (k_scaled > 10'd16) ? FINE_MAX : 5'(k_scaled);
                    end
                    state_next = PARK;
                end
                PARK:
                    if (no_transition) begin
                        range_event        = 1'b1;
                        start_pending_next = auto_relock;
                        state_next         = HALT;
                    end else begin
                        ccode_next = decoded_ccode;
                        fcode_next = decoded_fcode;
                        inv_next   = decoded_inv;
                        flip_next  = 1'b0;
                        state_next = LOAD;
                    end
                LOAD:
                    state_next = SETTLE;
                SETTLE:
                    state_next = RESIDUE;
                RESIDUE: begin
                    residue_count_next = ones(fdc);
                    state_next         = CORRECT;
                end
                CORRECT: begin
                    ccode_next      = 5'(corrected_coarse);
                    fcode_next      = 5'(corrected_fine);
                    window_run_next = 3'd0;
                    coarse_run_next = 2'd0;
                    end_run_next    = 3'd0;
                    skip_next       = 1'b0;
                    state_next      = TRACK;
                end
                TRACK:
                    if (skip) begin
                        skip_next = 1'b0;
                    end else begin
                        // A carry only in a cycle that starts with fhold high (design review B1):
                        // otherwise raise fhold and hold the codes; the next reading decides again.
                        // Codes also hold on an edge that leaves TRACK.
                        if (!hold && state_next == TRACK) begin
                            if (carry && !fhold) begin
                                fhold_next = 1'b1;
                            end else begin
                                ccode_next = tracked_ccode;
                                fcode_next = tracked_fcode;
                                fhold_next = carry;
                            end
                        end
                        end_run_next    = (blocked && !hold) ? ((end_run == 3'd7) ? end_run : end_run + 3'd1) : 3'd0;
                        coarse_run_next = coarse_inside ? 2'd0 : ((coarse_run == 2'd3) ? coarse_run : coarse_run + 2'd1);
                        window_run_next = (coarse_inside && fine_inside)
                                        ? ((window_run == 3'd7) ? window_run : window_run + 3'd1) : 3'd0;
                        if (!lock && window_run_next >= lock_target) begin
                            lock_next        = 1'b1;
                            lol_next         = 1'b0;
                            lock_cycles_next = cycle_next;
                        end

                        // Loss of lock
                        end_lost = end_run_next >= END_LIMIT;
                        lost = false_lock || end_lost
                            || (lock && coarse_run_next >= COARSE_LIMIT)
                            || (!lock_next && !manual_run && counting && cycle_next > LOCK_LIMIT);
                        if (lost) begin
                            state_next         = HALT;
                            ccode_next         = ccode;
                            fcode_next         = fcode;
                            lock_next          = 1'b0;
                            lol_next           = 1'b1;
                            lol_event          = 1'b1;
                            start_pending_next = auto_relock;
                            flip_next          = end_lost;
                            previous_inv_next  = inv;
                        end
                    end
                HALT: begin
                    // CLK_OUT rests low from here on, so the codes clear without a runt
                    ccode_next = 5'd0;
                    fcode_next = 5'd0;
                    inv_next   = 1'b0;
                    state_next = IDLE;
                end
                default:
                    state_next = HALT;
            endcase
        end

        if (state_next != TRACK) begin
            lock_next  = 1'b0;
            fhold_next = 1'b0;
        end
    end

    // Outputs for the coming cycle
    always_comb begin
        tdc_next    = 1'b0;
        arm_c_next  = 1'b0;
        arm_f_next  = 1'b0;
        fb_clr_next = 1'b0;
        off_next    = 1'b0;
        case (state_next)
            IDLE, HALT:   begin off_next = 1'b1; fb_clr_next = 1'b1; end
            WAIT_FB:      tdc_next = 1'b1;
            CTDC:         begin tdc_next = 1'b1; arm_c_next = 1'b1; end
            FTDC, CAL:    begin tdc_next = 1'b1; arm_f_next = 1'b1; end
            PARK, LOAD:   off_next = 1'b1;
            RESIDUE:      arm_f_next = 1'b1;
            default:      ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            ccode         <= 5'd0;
            fcode         <= 5'd0;
            inv           <= 1'b0;
            lock          <= 1'b0;
            lol           <= 1'b0;
            fhold         <= 1'b0;
            lock_cycles   <= 8'd0;
            snapshot      <= '0;
            fine_count    <= 5'd0;
            residue_count <= RESIDUE_ZERO;
            k             <= 5'd11;
            cycle         <= 8'd0;
            counting      <= 1'b0;
            window_run    <= 3'd0;
            coarse_run    <= 2'd0;
            end_run       <= 3'd0;
            flip          <= 1'b0;
            previous_inv  <= 1'b0;
            start_pending <= 1'b0;
            manual_run    <= 1'b0;
            skip          <= 1'b0;
            tdc           <= 1'b0;
            arm_c         <= 1'b0;
            arm_f         <= 1'b0;
            fb_clr        <= 1'b1;
            off           <= 1'b1;
        end else begin
            state         <= state_next;
            ccode         <= ccode_next;
            fcode         <= fcode_next;
            inv           <= inv_next;
            lock          <= lock_next;
            lol           <= lol_next;
            fhold         <= fhold_next;
            lock_cycles   <= lock_cycles_next;
            snapshot      <= snapshot_next;
            fine_count    <= fine_count_next;
            residue_count <= residue_count_next;
            k             <= k_next;
            cycle         <= cycle_next;
            counting      <= counting_next;
            window_run    <= window_run_next;
            coarse_run    <= coarse_run_next;
            end_run       <= end_run_next;
            flip          <= flip_next;
            previous_inv  <= previous_inv_next;
            start_pending <= start_pending_next;
            manual_run    <= manual_run_next;
            skip          <= skip_next;
            tdc           <= tdc_next;
            arm_c         <= arm_c_next;
            arm_f         <= arm_f_next;
            fb_clr        <= fb_clr_next;
            off           <= off_next;
        end
endmodule
