// Toggle handshake for a multi-bit word
`timescale 1ns / 1ps

module okaskew_handshake #(
    parameter int WIDTH = 8
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             send,
    input  logic [WIDTH-1:0] source_data,
    output logic             ready,

    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] target_data,
    output logic             target_valid
);
    logic [WIDTH-1:0] held;
    logic request, acknowledge, request_sync, acknowledge_sync;

    // Source: hold the word, toggle the request
    always_ff @(posedge source_clk or negedge source_rst_n)
        if (!source_rst_n) begin
            held    <= '0;
            request <= 1'b0;
        end else if (send && ready) begin
            held    <= source_data;
            request <= ~request;
        end

    okaskew_sync acknowledge_synchroniser (
        .clk(source_clk), .rst_n(source_rst_n), .d(acknowledge), .q(acknowledge_sync));

    assign ready = (request == acknowledge_sync);

    // Target: take the word when the request changes, then acknowledge
    okaskew_sync request_synchroniser (
        .clk(target_clk), .rst_n(target_rst_n), .d(request), .q(request_sync));

    always_ff @(posedge target_clk or negedge target_rst_n)
        if (!target_rst_n) begin
            acknowledge  <= 1'b0;
            target_data  <= '0;
            target_valid <= 1'b0;
        end else begin
            target_valid <= (request_sync != acknowledge);
            if (request_sync != acknowledge) target_data <= held;
            acknowledge  <= request_sync;
        end
endmodule
