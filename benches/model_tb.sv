`timescale 1ns/1ps

// Conversions of the channel model, one a line of the file given by +runs=PATH:
// input current, settling clocks, frame clocks, starting vint and DAC state.
// Each prints its decimator code, its count of ones and vint at the frame's
// first decision and after its last.
module model_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic restart = 1'b0;
    logic start_state = 1'b0;
    logic sto = 1'b0;
    logic rst = 1'b0;
    real start_vint = 1.2;
    real iin = 0.0;
    logic q;
    logic [11:0] code;
    logic valid;

    // 1 MHz, rising 0.5 us after each falling edge, as the chain's clock
    always #500 clk = ~clk;

    channel_model dut (
        .clk(clk), .restart(restart), .start_vint(start_vint), .start_state(start_state),
        .iin(iin), .q(q)
    );

    decimator counter (
        .clk(clk), .rst_n(rst_n), .bit_in(q), .sto(sto), .rst(rst), .code(code), .valid(valid)
    );

    string path;
    integer file, fields, index;
    integer settle, frame, ones;
    real vint_start, vint_end;

    initial begin
        if (!$value$plusargs("runs=%s", path))
            $fatal(1, "model_tb: no +runs=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open %0s", path);

        @(posedge clk);
        rst_n = 1'b1;
        index = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f %d %d %f %d\n", iin, settle, frame, start_vint, start_state);
            if (fields != 5)
                $fatal(1, "model_tb: line %0d of %0s is not five numbers", index + 1, path);

            // restart on the coming falling edge
            restart = 1'b1;
            @(negedge clk);
            #1 restart = 1'b0;

            // rst on the last settling clock, sto on the frame's last clock
            repeat (settle - 1) @(posedge clk);
            rst <= 1'b1;
            @(posedge clk);
            rst <= 1'b0;
            ones = 0;
            // vint is read half a clock after the decisions that it follows
            for (int k = 1; k <= frame; k++) begin
                if (k == frame)
                    sto <= 1'b1;
                @(posedge clk);
                ones += q;
                if (k == 1)
                    vint_start = dut.integrator.vint;
            end
            sto <= 1'b0;
            @(posedge clk);
            vint_end = dut.integrator.vint;

            $display("conversion %0d iin %g code %0d ones %0d vint_start %.9f vint_end %.9f",
                index, iin, code, ones, vint_start, vint_end);
            index++;
        end
        $finish;
    end

endmodule
