`timescale 1ns/1ps

// Self-checking decimator bench on the bit stream of the channel model with
// ideal parameters, which gives exactly 3 ones in 4 at +0.625 uA, 1 in 4 at
// -0.625 uA and only ones at 1.5 uA. A reference count follows every clock,
// and the decimator's code and valid are compared with it half a clock after
// each rising edge. Strobes change on falling edges, away from the sampling
// edge. Prints the number of failed checks.
module decimator_bench;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic restart = 1'b0;
    logic sto = 1'b0;
    logic rst = 1'b0;
    real iin = 0.0;
    logic q;
    logic [11:0] code;
    logic valid;

    always #500 clk = ~clk;

    // The ideal integrator moves by multiples of 0.5 V a clock at these inputs.
    // Starting it a quarter of that above VREF keeps every vint of the cycle
    // off the comparator's threshold, where rounding would pick the bit.
    channel_model model (
        .clk(clk), .restart(restart), .start_vint(1.325), .start_state(1'b0), .iin(iin), .q(q)
    );

    decimator dut (
        .clk(clk), .rst_n(rst_n), .bit_in(q), .sto(sto), .rst(rst), .code(code), .valid(valid)
    );

    // reference count
    integer total = 0;
    integer stored = 0;
    logic stored_valid = 1'b0;
    integer next_total;

    always @(posedge clk) begin
        if (!rst_n) begin
            total = 0;
            stored = 0;
            stored_valid = 1'b0;
        end else begin
            next_total = total + q > 4095 ? 4095 : total + q;
            if (sto) begin
                stored = next_total;
                stored_valid = 1'b1;
            end
            total = rst ? 0 : next_total;
        end
    end

    integer failures = 0;
    integer checks = 0;

    task automatic check(input logic passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t ns: %0s", $time, what);
        end
    endtask

    always @(negedge clk)
        if (rst_n) begin
            check(valid === stored_valid, $sformatf("valid %b, expected %b", valid, stored_valid));
            check(code === stored[11:0], $sformatf("code %0d, expected %0d", code, stored));
        end

    // a new input from a restart of the model, then 64 clocks to reach its cycle
    task automatic settle(input real current);
        @(negedge clk);
        iin = current;
        restart = 1'b1;
        @(negedge clk);
        #1 restart = 1'b0;
        repeat (64) @(negedge clk);
    endtask

    // One frame of length clocks, from a falling edge. It begins with a lone
    // rst when alone_start, and ends with sto, with or without rst.
    task automatic frame(input integer length, input logic alone_start, input logic with_rst,
                         input integer expected, input string name);
        if (alone_start) begin
            rst = 1'b1;
            @(negedge clk);
            rst = 1'b0;
        end
        repeat (length - 1) @(negedge clk);
        sto = 1'b1;
        rst = with_rst;
        @(negedge clk);
        sto = 1'b0;
        rst = 1'b0;
        if (expected >= 0)
            check(code == expected, $sformatf("%0s: code %0d, expected %0d", name, code, expected));
    endtask

    initial begin
        repeat (2) @(negedge clk);
        check(code === 12'd0 && valid === 1'b0, "outputs not cleared by rst_n");
        rst_n = 1'b1;

        // density 0.75, a frame after a lone rst, then two on the frame
        // boundary with sto and rst together
        settle(0.625e-6);
        frame(4096, 1'b1, 1'b1, 3072, "0.75, first frame");
        frame(4096, 1'b0, 1'b1, 3072, "0.75, second frame");
        frame(4096, 1'b0, 1'b1, 3072, "0.75, third frame");

        // density 0.25
        settle(-0.625e-6);
        frame(4096, 1'b1, 1'b1, 1024, "0.25, first frame");
        frame(4096, 1'b0, 1'b1, 1024, "0.25, second frame");

        // every bit a one: the count stops at 4095
        settle(1.5e-6);
        frame(4096, 1'b1, 1'b1, 4095, "all ones");

        // a stream without a short period, a frame closed by sto alone so that
        // the count runs on, and a lone rst in the middle of a frame
        settle(0.3e-6);
        frame(1000, 1'b1, 1'b0, -1, "0.62, sto alone");
        frame(1000, 1'b0, 1'b1, -1, "0.62, count run on");
        check(code > 1000, "0.62: the count restarted without rst");
        frame(500, 1'b0, 1'b0, -1, "0.62, first half");
        frame(500, 1'b1, 1'b1, -1, "0.62, after a lone rst");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
