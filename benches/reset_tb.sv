`timescale 1ns/1ps

// Reset test of channel_logic: no output bit may be x or z once rst_n has acted.
module reset_tb;

    localparam int SHORT_FRAME = 16;
    localparam int FULL_FRAME = 4096;
    localparam int CLOCKS_AFTER_RESET = FULL_FRAME + 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        bit_in = 1'bx;
    logic [11:0] short_code;
    logic        short_valid;
    logic [11:0] full_code;
    logic        full_valid;

    int unsigned unknown_outputs = 0;
    logic [15:0] lfsr = 16'hace1;

    channel_logic #(
        .FRAME_CLOCKS(SHORT_FRAME)
    ) short_frame (
        .clk   (clk),
        .rst_n (rst_n),
        .bit_in(bit_in),
        .code  (short_code),
        .valid (short_valid)
    );

    channel_logic full_frame (
        .clk   (clk),
        .rst_n (rst_n),
        .bit_in(bit_in),
        .code  (full_code),
        .valid (full_valid)
    );

    always #500 clk = ~clk;

    function automatic int unknown_bits(input logic [12:0] value);
        int count = 0;
        for (int i = 0; i < 13; i++) begin
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        end
        return count;
    endfunction

    task automatic check_outputs(input string when);
        int short_unknown = unknown_bits({short_valid, short_code});
        int full_unknown = unknown_bits({full_valid, full_code});
        if (short_unknown + full_unknown > 0 && unknown_outputs < 20) begin
            $display("%t %s: FRAME_CLOCKS %0d valid %b code %b, FRAME_CLOCKS %0d valid %b code %b",
                     $realtime, when, SHORT_FRAME, short_valid, short_code,
                     FULL_FRAME, full_valid, full_code);
        end
        unknown_outputs += short_unknown + full_unknown;
    endtask

    // The comparator output changes after the falling edge, as on the chip
    task automatic next_bit();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bit_in = lfsr[0];
    endtask

    initial begin
        // registers start unknown with the clock running and bit_in unknown
        repeat (3) @(negedge clk);

        // reset away from both edges, with bit_in x and then a fixed pattern
        #230 rst_n = 1'b0;
        #1 check_outputs("reset asserted");
        for (int i = 0; i < 6; i++) begin
            @(negedge clk);
            if (i % 2 == 1) bit_in = 1'bx;
            else next_bit();
            #1 check_outputs("during reset");
        end

        // A one on the first clock lets an unknown restart reach the count
        @(negedge clk);
        bit_in = 1'b1;
        #200 rst_n = 1'b1;

        // every clock over several short frames and one full frame
        for (int clock = 1; clock <= CLOCKS_AFTER_RESET; clock++) begin
            @(negedge clk);
            next_bit();
            #1 check_outputs($sformatf("clock %0d", clock));
        end

        // no store means that the frame boundary was never crossed
        if (short_valid === 1'b0 || full_valid === 1'b0) begin
            $fatal(1, "reset_tb: a frame ended without a store (valid %b and %b)", short_valid, full_valid);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs > 0) begin
            $fatal(1, "reset_tb: %0d output bits unknown after reset", unknown_outputs);
        end
        $finish;
    end

endmodule
