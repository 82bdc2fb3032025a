// Snapshot decoder: whole coarse steps and the output polarity
`timescale 1ns / 1ps

// q[k] is CLK_FB's level at the line entry k tap delays before the snapshot, with the
// alternating tap polarity removed, so q[0] gives the newest edge's direction. The taps
// that agree with q[0] were passed by the newest edge; where q returns to q[0] the
// previous, opposite edge has passed, half a period further along.
//
// A tap is half a coarse step, so a transition at tap t (t - 1 taps passed) asks for
// (t - 1) / 2 coarse steps; the code rounds to the nearest whole step, N = t >> 1, and
// the fine TDC measures what is left through the loaded line (architecture, CTDC and
// RESIDUE; design review R7). benches/tdcdecode.py holds the same rule.
module okaskew_decoder (
    input  logic [53:0] q,
    input  logic        flip,              // take the polarity other than previous_inv
    input  logic        previous_inv,
    output logic [4:0]  ccode,
    output logic        inv,
    output logic        no_transition
);
    localparam int TAPS = 54;
    localparam logic [5:0] COARSE_MAX = 6'd27;

    logic [TAPS:0] padded;
    logic          polarity;
    logic [5:0]    first, second;
    logic          found_first, found_second;
    logic [4:0]    newest, previous;
    logic          newest_usable, previous_usable;

    // Whole coarse steps for a transition at a tap
    function automatic logic [4:0] whole_steps(input logic [5:0] tap);
        logic [5:0] steps;
        steps = tap >> 1;
        return (steps > COARSE_MAX) ? 5'(COARSE_MAX) : steps[4:0];
    endfunction

    // Keep two coarse steps from either end of the line (R2)
    function automatic logic inside_margin(input logic [4:0] coarse);
        return coarse >= 5'd2 && coarse <= 5'd25;
    endfunction

    assign padded   = {q[TAPS-1], q};
    assign polarity = q[0];

    // Find both transitions, ignoring single-tap bubbles
    always_comb begin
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

    assign newest          = whole_steps(first);
    assign previous        = whole_steps(second);
    assign no_transition   = !found_first;
    assign newest_usable   = inside_margin(newest);
    assign previous_usable = found_second && inside_margin(previous);

    // The other polarity after an end-of-range loss of lock, else the shorter
    // solution that keeps the margin
    always_comb begin
        if (flip && found_second && (~polarity) == previous_inv) begin
            ccode = previous;
            inv   = polarity;
        end else if (flip && polarity == previous_inv) begin
            ccode = newest;
            inv   = ~polarity;
        end else if (newest_usable || !previous_usable) begin
            ccode = newest;
            inv   = ~polarity;
        end else begin
            ccode = previous;
            inv   = polarity;
        end
    end
endmodule
