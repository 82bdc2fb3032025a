// Coarse-priority shift control
`timescale 1ns / 1ps

// Window pairs: (0,0) early, more delay; (1,1) late, less delay; (0,1) inside.
// While LOCK is low the coarse code moves alone while the coarse pair is outside its
// window. While LOCK is high such a reading takes a fine step in its direction instead
// (design review B3); loss of lock parks CLK_OUT before any coarse move. A fine code at
// its end carries: coarse +-1 and fine -+M, M (carry_ratio) being the fine steps in one
// coarse step, from the CARRY register.
module okaskew_shift_control (
    input  logic       fe,
    input  logic       fl,
    input  logic       ce,
    input  logic       cl,
    input  logic       lock,
    input  logic [4:0] ccode,
    input  logic [4:0] fcode,
    input  logic [4:0] carry_ratio,
    output logic [4:0] ccode_next,
    output logic [4:0] fcode_next,
    output logic       carry,          // coarse and fine move together
    output logic       blocked         // the loop pushes against an end of the range
);
    localparam logic [4:0] COARSE_MAX = 5'd27;
    localparam logic [4:0] FINE_MAX   = 5'd16;

    logic coarse_more, coarse_less, coarse_inside, fine_more, fine_less, step_more, step_less;

    assign coarse_more   = !ce && !cl;
    assign coarse_less   =  ce &&  cl;
    assign coarse_inside = !ce &&  cl;
    assign fine_more     = !fe && !fl;
    assign fine_less     =  fe &&  fl;
    assign step_more     = (coarse_inside && fine_more) || (lock && coarse_more);
    assign step_less     = (coarse_inside && fine_less) || (lock && coarse_less);

    always_comb begin
        ccode_next = ccode;
        fcode_next = fcode;
        carry      = 1'b0;
        blocked    = 1'b0;

        // Acquiring, coarse outside: coarse priority; fine takes over at a coarse end
        if (!lock && coarse_more) begin
            if (ccode < COARSE_MAX)     ccode_next = ccode + 5'd1;
            else if (fcode < FINE_MAX)  fcode_next = fcode + 5'd1;
            else                        blocked = 1'b1;
        end else if (!lock && coarse_less) begin
            if (ccode > 5'd0)           ccode_next = ccode - 5'd1;
            else if (fcode > 5'd0)      fcode_next = fcode - 5'd1;
            else                        blocked = 1'b1;

        // Fine steps, carrying at a fine end
        end else if (step_more) begin
            if (fcode < FINE_MAX)       fcode_next = fcode + 5'd1;
            else if (ccode < COARSE_MAX) begin
                ccode_next = ccode + 5'd1;
                fcode_next = fcode - carry_ratio;
                carry      = 1'b1;
            end else                    blocked = 1'b1;
        end else if (step_less) begin
            if (fcode > 5'd0)           fcode_next = fcode - 5'd1;
            else if (ccode > 5'd0) begin
                ccode_next = ccode - 5'd1;
                fcode_next = fcode + carry_ratio;
                carry      = 1'b1;
            end else                    blocked = 1'b1;
        end
    end
endmodule
