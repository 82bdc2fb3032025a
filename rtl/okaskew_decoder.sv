// Snapshot decoder
`timescale 1ns / 1ps

// q[k] is CLK_FB's level at the line entry k tap delays before the snapshot, with the
// alternating tap polarity removed, so q[0] gives the newest edge's direction. The taps
// that agree with q[0] were passed by the newest edge; where q returns to q[0] the
// previous, opposite edge has passed, half a period further along.
module okaskew_decoder #(
    parameter int TDC_LSB = 12             // fine TDC LSB in sixteenths of a fine step
) (
    input  logic [53:0] q,
    input  logic [4:0]  fine_count,        // fine TDC ones, last passed tap to REF
    input  logic [4:0]  k,                 // fine steps a coarse step
    input  logic        flip,              // take the polarity other than previous_inv
    input  logic        previous_inv,
    output logic [4:0]  ccode,
    output logic [4:0]  fcode,
    output logic        inv,
    output logic        no_transition
);
    localparam int TAPS = 54;

    logic [TAPS:0] padded;
    logic          polarity;
    logic [5:0]    first, second;
    logic          found_first, found_second;
    logic [4:0]    half;
    logic [5:0]    residue;
    logic [9:0]    newest, previous;
    logic          newest_usable, previous_usable, previous_found;

    // Place a delay of (tap - 1) tap delays plus the residue into coarse and fine codes
    function automatic logic [9:0] place(input logic [5:0] tap, input logic [4:0] half_step,
                                         input logic [5:0] fine_residue, input logic [4:0] step);
        logic [5:0] coarse;
        logic [6:0] fine;
        logic [5:0] taps_before;
        taps_before = tap - 6'd1;
        coarse = {1'b0, taps_before[5:1]};
        fine   = (taps_before[0] ? {2'b00, half_step} : 7'd0) + {1'b0, fine_residue};
        if (fine > 7'd16 && coarse < 6'd27) begin
            coarse = coarse + 6'd1;
            fine   = fine - {2'b00, step};
        end
        if (fine > 7'd16) fine = 7'd16;
        return {coarse[4:0], fine[4:0]};
    endfunction

    // Keep two coarse steps from either end of the line
    function automatic logic inside_margin(input logic [4:0] coarse);
        return coarse >= 5'd2 && coarse <= 5'd25;
    endfunction

    assign padded   = {q[TAPS-1], q};
    assign polarity = q[0];

    always_comb begin

        // Find both transitions, ignoring single-tap bubbles
        first        = 6'd54;
        second       = 6'd54;
        found_first  = 1'b0;
        found_second = 1'b0;
        for (int i = 1; i < TAPS; i++) begin
            if (!found_first && padded[i] != polarity && padded[i+1] != polarity) begin
                first       = 6'(i);
                found_first = 1'b1;
            end else if (found_first && !found_second && padded[i] == polarity
                         && padded[i+1] == polarity) begin
                second       = 6'(i);
                found_second = 1'b1;
            end
        end

    end

    // Convert the residue to fine steps
    assign half    = 5'((k + 5'd1) >> 1);
    assign residue = 6'(({5'd0, fine_count} * 10'(TDC_LSB) + 10'd8) >> 4);

    assign newest          = place(first, half, residue, k);
    assign previous        = place(second, half, residue, k);
    assign no_transition   = !found_first;
    assign previous_found  = found_second;
    assign newest_usable   = inside_margin(newest[9:5]);
    assign previous_usable = previous_found && inside_margin(previous[9:5]);

    always_comb begin
        // Pick a solution: the other polarity after an end-of-range loss of lock,
        // else the shorter one that keeps the margin
        if (flip && previous_found && (~polarity) == previous_inv) begin
            {ccode, fcode} = previous;
            inv = polarity;
        end else if (flip && polarity == previous_inv) begin
            {ccode, fcode} = newest;
            inv = ~polarity;
        end else if (newest_usable || !previous_usable) begin
            {ccode, fcode} = newest;
            inv = ~polarity;
        end else begin
            {ccode, fcode} = previous;
            inv = polarity;
        end
    end
endmodule
