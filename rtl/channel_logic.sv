`timescale 1ns/1ps

// Digital part of the channel: the frame timer drives the decimator's store and restart.
module channel_logic #(
    parameter int FRAME_CLOCKS = 4096
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [11:0] code,
    output logic        valid
);

    logic sto;
    logic rst;

    frame_timer #(
        .FRAME_CLOCKS(FRAME_CLOCKS)
    ) timer (
        .clk  (clk),
        .rst_n(rst_n),
        .sto  (sto),
        .rst  (rst)
    );

    decimator decimator (
        .clk   (clk),
        .rst_n (rst_n),
        .bit_in(bit_in),
        .sto   (sto),
        .rst   (rst),
        .code  (code),
        .valid (valid)
    );

endmodule
