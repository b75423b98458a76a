`timescale 1ns/1ps

// Frame timer for the decimator. A position counter runs from 0 to
// FRAME_CLOCKS-1 after reset, and one register raises sto and rst together on
// the last clock of every frame, so each frame, the first one included, holds
// exactly FRAME_CLOCKS bits. The flag is set one clock ahead, on the clock
// before the last, because the decimator samples it on the following edge.
module frame_timer #(
    parameter int FRAME_CLOCKS = 4096
) (
    input  logic clk,
    input  logic rst_n,
    output logic sto,
    output logic rst
);

    localparam int WIDTH = $clog2(FRAME_CLOCKS);

    logic [WIDTH-1:0] position;
    logic             frame_end;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position  <= '0;
            frame_end <= 1'b0;
        end else begin
            position  <= (position == WIDTH'(FRAME_CLOCKS - 1)) ? '0 : position + 1'b1;
            frame_end <= (position == WIDTH'(FRAME_CLOCKS - 2));
        end
    end

    assign sto = frame_end;
    assign rst = frame_end;

endmodule
