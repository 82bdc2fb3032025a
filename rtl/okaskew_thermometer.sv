// Thermometer shift register
`timescale 1ns / 1ps

module okaskew_thermometer #(
    parameter int WIDTH    = 16,
    parameter int MAX_CODE = 16,
    parameter int RESET_CODE = 0           // code held in reset
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             up,
    input  logic             down,
    input  logic             load,
    input  logic [4:0]       load_code,
    output logic [WIDTH-1:0] code
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            for (int i = 0; i < WIDTH; i++)
                code[i] <= (i < RESET_CODE);
        else if (load)
            for (int i = 0; i < WIDTH; i++)
                code[i] <= (i < load_code) && (i < MAX_CODE);
        else if (up && !code[MAX_CODE-1])
            code <= {code[WIDTH-2:0], 1'b1};
        else if (down)
            code <= {1'b0, code[WIDTH-1:1]};
endmodule
