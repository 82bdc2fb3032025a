// Acquisition and tracking sequencer
`timescale 1ns / 1ps

// Acquisition (architecture.md, operation table), one state a controller cycle:
//   WAIT_FB  the first CLK_FB edge, through its synchroniser; FT rests at 8 (R15)
//   CTDC     snapshot armed; TDC mode feeds FBR along the coarse line
//   LOAD     CLK_OUT parked; CT takes N and INV its polarity from the snapshot, FT stays 8
//   SETTLE   the line opens to N and the new edge runs line and tree (A9): N/2 + 5 REF
//            periods from LOAD's edge, none to two cycles
//   RESIDUE  fine TDC reads r1 = count - 16 (REF against FBR, both signs); a saturated
//            reading moves FT to the end it asks for and reads again; a second one is a
//            range error (R18)
//   FINE     FT = FT + 8 r1 / K0 (K0 in eighths of an LSB a fine step)
//   CAL      r2; K = 8 (r1 - r2) / (fine steps moved) where they are at least 3 (R17)
//   CARRY    a trial carry at M0 (CT +-1, FT -+M0); r3; M = s (8 (r2 - r3) / K - moved),
//            kept for every later carry (R9, R17)
//   CORRECT  CT and FT take the code that r3 and M ask for
//   TRACK    window detector, one step a cycle, carries at M, loss of lock
// Divisions round to the nearest, halves away from zero; benches/tdcdecode.py holds the
// same arithmetic for the tdc bench. A coarse change while CLK_OUT runs is a carry: fhold
// is high through the cycle before it and on its edge (design review B1).
module okaskew_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        fb_seen_sync,
    input  logic        fe,
    input  logic        fl,
    input  logic        ce,
    input  logic        cl,
    input  logic [53:0] q,
    input  logic [31:0] fdc,

    input  logic        command_valid,
    input  logic        command_start,
    input  logic        command_soft_reset,
    input  logic        command_carry_write,
    input  logic [4:0]  command_carry,    // the CARRY register's value in the command
    input  logic        auto_relock,
    input  logic        hold,
    input  logic        manual,
    input  logic        preset_inv,
    input  logic [4:0]  preset_ccode,
    input  logic [4:0]  preset_fcode,
    input  logic [2:0]  lock_count,
    input  logic [4:0]  k_default,        // K0: fine TDC LSBs a fine step, in eighths
    input  logic [4:0]  carry_default,    // M0: fine steps a coarse step (CARRY register)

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
    output logic [4:0]  carry_ratio,      // M in use
    output logic [4:0]  k_ratio,          // K in use, eighths of an LSB a fine step
    output logic        lol_event,
    output logic        range_event,
    output logic        cal_event
);
    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] WAIT_FB = 4'd1;
    localparam logic [3:0] CTDC    = 4'd2;
    localparam logic [3:0] LOAD    = 4'd3;
    localparam logic [3:0] SETTLE  = 4'd4;
    localparam logic [3:0] RESIDUE = 4'd5;
    localparam logic [3:0] FINE    = 4'd6;
    localparam logic [3:0] CAL     = 4'd7;
    localparam logic [3:0] CARRY   = 4'd8;
    localparam logic [3:0] CORRECT = 4'd9;
    localparam logic [3:0] TRACK   = 4'd10;
    localparam logic [3:0] HALT    = 4'd11;

    localparam logic [4:0] COARSE_MAX   = 5'd27;
    localparam logic [4:0] FINE_MAX     = 5'd16;
    localparam logic [4:0] FINE_MIDDLE  = 5'd8;     // FT's rest code (R15)
    localparam logic [5:0] FDC_ZERO     = 6'd16;    // fine TDC count at zero skew
    localparam logic [5:0] FDC_FULL     = 6'd32;
    localparam logic [7:0] LOCK_LIMIT   = 8'd16;    // cycles from the first CLK_FB edge
    localparam logic [2:0] END_LIMIT    = 3'd4;
    localparam logic [1:0] COARSE_LIMIT = 2'd2;

    typedef logic signed [11:0] word_t;

    // Registers besides the ports
    logic [1:0]  settle_left, settle_left_next;
    logic        saturated_once, saturated_once_next;
    logic signed [5:0] r1, r1_next, r2, r2_next;
    logic signed [5:0] moved1, moved1_next, moved2, moved2_next;
    logic        trial_up, trial_up_next;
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
    logic [4:0]  carry_ratio_next, k_ratio_next;
    logic        tdc_next, arm_c_next, arm_f_next, fb_clr_next, off_next;

    // Count the ones of the fine TDC's thermometer word
    function automatic logic [5:0] ones(input logic [31:0] word);
        logic [5:0] total;
        total = 6'd0;
        for (int i = 0; i < 32; i++) total = total + {5'd0, word[i]};
        return total;
    endfunction

    // a / b rounded to the nearest, halves away from zero; b is never 0 here
    function automatic word_t div_round(input word_t a, input word_t b);
        logic [11:0] magnitude_a, magnitude_b, quotient;
        magnitude_a = (a < 0) ? 12'(-a) : 12'(a);
        magnitude_b = (b < 0) ? 12'(-b) : 12'(b);
        quotient    = (2 * magnitude_a + magnitude_b) / (2 * magnitude_b);
        return ((a < 0) != (b < 0)) ? -word_t'(quotient) : word_t'(quotient);
    endfunction

    function automatic logic [4:0] clamp_fine(input word_t value);
        if (value < 0) return 5'd0;
        if (value > word_t'(FINE_MAX)) return FINE_MAX;
        return 5'(value);
    endfunction

    // Decode the snapshot
    logic [4:0] decoded_ccode;
    logic       decoded_inv, no_transition;

    okaskew_decoder decoder (
        .q(q), .flip(flip), .previous_inv(previous_inv), .ccode(decoded_ccode),
        .inv(decoded_inv), .no_transition(no_transition));

    // Tracking step
    logic [4:0] tracked_ccode, tracked_fcode;
    logic       carry, blocked;

    okaskew_shift_control shift_control (
        .fe(fe), .fl(fl), .ce(ce), .cl(cl), .lock(lock), .ccode(ccode), .fcode(fcode),
        .carry_ratio(carry_ratio), .ccode_next(tracked_ccode), .fcode_next(tracked_fcode),
        .carry(carry), .blocked(blocked));

    // Fine TDC reading and the acquisition arithmetic
    logic [5:0]  count;
    logic        count_saturated;
    word_t       r_now, k0, m0, k8, m_measured, fine_target;
    logic [1:0]  settle_cycles;
    logic [5:0]  settle_periods;
    logic [2:0]  lock_target;
    logic        k_usable, m_usable;
    logic [4:0]  trial_ccode, trial_fcode;
    logic        trial_direction;

    always_comb begin
        count           = ones(fdc);
        count_saturated = count == 6'd0 || count == FDC_FULL;
        r_now           = word_t'(signed'({1'b0, count})) - word_t'(FDC_ZERO);
        k0              = word_t'(k_default == 5'd0 ? 5'd1 : k_default);
        m0              = word_t'(carry_default == 5'd0 ? 5'd1 : carry_default);

        // SETTLE: N/2 + 5 periods from LOAD's edge, 8 periods a cycle, LOAD's cycle and
        // RESIDUE's reading included
        settle_periods = 6'(ccode >> 1) + 6'd5;
        settle_cycles  = 2'((settle_periods + 6'd7) >> 3) - 2'd1;

        // FINE: the first residue in fine steps at the configured K0
        fine_target = word_t'(fcode) + div_round(8 * r_now, k0);

        // CAL: K from the steps actually moved, at least 3 of them
        k8 = (moved1 >= 3 || moved1 <= -3)
           ? div_round(8 * (word_t'(r1) - r_now), word_t'(moved1)) : k0;
        k_usable = (moved1 < 3 && moved1 > -3)
                || (k8 > 0 && 2 * k8 >= k0 && k8 <= 2 * k0 && k8 <= 12'sd31);

        // CARRY's trial: up (CT + 1, FT - M0) from the upper half of FT, else down;
        // the other way at an end of CT
        trial_direction = fcode >= FINE_MIDDLE;
        if (trial_direction && ccode == COARSE_MAX) trial_direction = 1'b0;
        if (!trial_direction && ccode == 5'd0)      trial_direction = 1'b1;
        trial_ccode = trial_direction ? ccode + 5'd1 : ccode - 5'd1;
        trial_fcode = clamp_fine(trial_direction ? word_t'(fcode) - m0 : word_t'(fcode) + m0);

        // M from r2 and r3 (r_now) at the K in use
        m_measured = div_round(8 * (word_t'(r2) - r_now), word_t'(k_ratio)) - word_t'(moved2);
        if (!trial_up) m_measured = -m_measured;
        m_usable = 2 * m_measured >= m0 && m_measured <= 2 * m0 && m_measured <= word_t'(FINE_MAX);

        lock_target = (lock_count == 3'd0) ? 3'd1 : lock_count;
    end

    // CORRECT's codes from r3 (r_now) at the K and M in use, taken on CARRY's last edge
    logic [4:0] m_final, correct_ccode, correct_fcode;
    always_comb begin
        word_t fine_value;
        m_final       = (count_saturated || !m_usable) ? 5'(m0) : 5'(m_measured);
        fine_value    = word_t'(fcode) + div_round(8 * r_now, word_t'(k_ratio));
        correct_ccode = ccode;
        if (fine_value > word_t'(FINE_MAX) && ccode < COARSE_MAX) begin
            correct_ccode = ccode + 5'd1;
            fine_value    = fine_value - word_t'(m_final);
        end else if (fine_value < 0 && ccode > 5'd0) begin
            correct_ccode = ccode - 5'd1;
            fine_value    = fine_value + word_t'(m_final);
        end
        correct_fcode = clamp_fine(fine_value);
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
        carry_ratio_next    = carry_ratio;
        k_ratio_next        = k_ratio;
        settle_left_next    = settle_left;
        saturated_once_next = saturated_once;
        r1_next             = r1;
        r2_next             = r2;
        moved1_next         = moved1;
        moved2_next         = moved2;
        trial_up_next       = trial_up;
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

        // A written CARRY register is the ratio in use until acquisition measures one
        if (command_valid && command_carry_write)
            carry_ratio_next = (command_carry == 5'd0) ? 5'd1
                             : (command_carry > FINE_MAX) ? FINE_MAX : command_carry;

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
                    // The snapshot has been taken at every armed REF edge of this cycle
                    if (no_transition) begin
                        range_event        = 1'b1;
                        start_pending_next = auto_relock;
                        state_next         = HALT;
                    end else begin
                        ccode_next          = decoded_ccode;
                        inv_next            = decoded_inv;
                        flip_next           = 1'b0;
                        saturated_once_next = 1'b0;
                        state_next          = LOAD;
                    end
                LOAD: begin
                    settle_left_next = settle_cycles;
                    state_next       = (settle_cycles == 2'd0) ? RESIDUE : SETTLE;
                end
                SETTLE: begin
                    settle_left_next = settle_left - 2'd1;
                    if (settle_left == 2'd1) state_next = RESIDUE;
                end
                RESIDUE:
                    if (count_saturated && saturated_once) begin
                        range_event        = 1'b1;
                        start_pending_next = auto_relock;
                        state_next         = HALT;
                    end else if (count_saturated) begin
                        // Half the fine range towards the reading, then read again
                        saturated_once_next = 1'b1;
                        fcode_next          = (count == FDC_FULL) ? FINE_MAX : 5'd0;
                    end else begin
                        // FT moves by r1 at K0 on this edge; FINE's cycle settles it
                        r1_next     = 6'(r_now);
                        fcode_next  = clamp_fine(fine_target);
                        moved1_next = 6'(signed'({1'b0, clamp_fine(fine_target)}) - signed'({1'b0, fcode}));
                        state_next  = FINE;
                    end
                FINE: begin
                    fhold_next = 1'b1;           // CAL's cycle precedes the trial carry
                    state_next = CAL;
                end
                CAL: begin
                    r2_next = 6'(r_now);
                    if (count_saturated || !k_usable) begin
                        k_ratio_next = 5'(k0);
                        cal_event    = 1'b1;
                    end else begin
                        k_ratio_next = 5'(k8);
                    end
                    ccode_next    = trial_ccode;
                    fcode_next    = trial_fcode;
                    trial_up_next = trial_direction;
                    moved2_next   = 6'(signed'({1'b0, trial_fcode}) - signed'({1'b0, fcode}));
                    fhold_next    = 1'b1;        // kept high on the carry's edge
                    state_next    = CARRY;
                end
                CARRY: begin
                    // r3; M kept for every later carry; CORRECT's update on this edge, a
                    // carry with fhold high since CAL
                    carry_ratio_next = m_final;
                    cal_event        = count_saturated || !m_usable;
                    ccode_next       = correct_ccode;
                    fcode_next       = correct_fcode;
                    fhold_next       = correct_ccode != ccode;
                    state_next       = CORRECT;
                end
                CORRECT: begin
                    // The corrected codes settle; tracking reads the detector from here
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
                    // CLK_OUT rests low from here on, so the codes clear without a runt;
                    // FT rests at the middle code (R15)
                    ccode_next = 5'd0;
                    fcode_next = FINE_MIDDLE;
                    inv_next   = 1'b0;
                    state_next = IDLE;
                end
                default:
                    state_next = HALT;
            endcase
        end

        if (state_next != TRACK) lock_next = 1'b0;
        if (state_next != TRACK && state_next != CAL && state_next != CARRY && state_next != CORRECT)
            fhold_next = 1'b0;
    end

    // Outputs for the coming cycle
    always_comb begin
        tdc_next    = 1'b0;
        arm_c_next  = 1'b0;
        arm_f_next  = 1'b0;
        fb_clr_next = 1'b0;
        off_next    = 1'b0;
        case (state_next)
            IDLE, HALT:            begin off_next = 1'b1; fb_clr_next = 1'b1; end
            WAIT_FB:               tdc_next = 1'b1;
            CTDC:                  begin tdc_next = 1'b1; arm_c_next = 1'b1; end
            LOAD:                  off_next = 1'b1;
            RESIDUE, CAL, CARRY:   arm_f_next = 1'b1;
            default:               ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            ccode          <= 5'd0;
            fcode          <= FINE_MIDDLE;
            inv            <= 1'b0;
            lock           <= 1'b0;
            lol            <= 1'b0;
            fhold          <= 1'b0;
            lock_cycles    <= 8'd0;
            carry_ratio    <= 5'd8;      // M0's reset: the line's coarse step over its fine step is 6.6 to 9.2
            k_ratio        <= 5'd11;
            settle_left    <= 2'd0;
            saturated_once <= 1'b0;
            r1             <= 6'sd0;
            r2             <= 6'sd0;
            moved1         <= 6'sd0;
            moved2         <= 6'sd0;
            trial_up       <= 1'b0;
            cycle          <= 8'd0;
            counting       <= 1'b0;
            window_run     <= 3'd0;
            coarse_run     <= 2'd0;
            end_run        <= 3'd0;
            flip           <= 1'b0;
            previous_inv   <= 1'b0;
            start_pending  <= 1'b0;
            manual_run     <= 1'b0;
            skip           <= 1'b0;
            tdc            <= 1'b0;
            arm_c          <= 1'b0;
            arm_f          <= 1'b0;
            fb_clr         <= 1'b1;
            off            <= 1'b1;
        end else begin
            state          <= state_next;
            ccode          <= ccode_next;
            fcode          <= fcode_next;
            inv            <= inv_next;
            lock           <= lock_next;
            lol            <= lol_next;
            fhold          <= fhold_next;
            lock_cycles    <= lock_cycles_next;
            carry_ratio    <= carry_ratio_next;
            k_ratio        <= k_ratio_next;
            settle_left    <= settle_left_next;
            saturated_once <= saturated_once_next;
            r1             <= r1_next;
            r2             <= r2_next;
            moved1         <= moved1_next;
            moved2         <= moved2_next;
            trial_up       <= trial_up_next;
            cycle          <= cycle_next;
            counting       <= counting_next;
            window_run     <= window_run_next;
            coarse_run     <= coarse_run_next;
            end_run        <= end_run_next;
            flip           <= flip_next;
            previous_inv   <= previous_inv_next;
            start_pending  <= start_pending_next;
            manual_run     <= manual_run_next;
            skip           <= skip_next;
            tdc            <= tdc_next;
            arm_c          <= arm_c_next;
            arm_f          <= arm_f_next;
            fb_clr         <= fb_clr_next;
            off            <= off_next;
        end
endmodule
