`timescale 1ns/1ps

// Conversions of the channel model, one a line of the file given by +runs=PATH:
// input current, settling clocks, frame clocks, starting vint and DAC state.
// Each prints its decimator code, its count of ones, vint at the frame's
// first decision and after its last, and the frame of its charge balance.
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

    // DAC state and the voltage across Cint in the middle of each clock
    logic states [];
    real cint_volts [];
    integer balance_start, balance_frame, balance_ones;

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
            states = new[frame + 17];
            cint_volts = new[frame + 17];
            // vint is read half a clock after the decisions that it follows
            for (int k = 1; k <= frame + 16; k++) begin
                if (k == frame)
                    sto <= 1'b1;
                @(posedge clk);
                if (k == frame)
                    sto <= 1'b0;
                if (k <= frame)
                    ones += q;
                if (k == 1)
                    vint_start = dut.integrator.vint;
                if (k == frame + 1)
                    vint_end = dut.integrator.vint;
                states[k] = q;
                cint_volts[k] = dut.vint_at($realtime * 1e-9)
                    - dut.integrator.summing_node_at(dut.vint_at($realtime * 1e-9));
            end

            // The balance's frame runs from the middle of one clock to the
            // middle of a clock in the same DAC state, so that its two half
            // clocks make one whole one: the first start of the first 8 with
            // a frame of frame to frame + 7 clocks.
            balance_frame = 0;
            for (int start = 1; start <= 8 && balance_frame == 0; start++)
                for (int length = frame; length <= frame + 7 && balance_frame == 0; length++)
                    if (states[start] == states[start + length]) begin
                        balance_start = start;
                        balance_frame = length;
                    end
            if (balance_frame == 0)
                $fatal(1, "model_tb: no balance frame with equal end states in conversion %0d", index);
            balance_ones = 0;
            for (int k = balance_start; k < balance_start + balance_frame; k++)
                balance_ones += states[k];

            $display("conversion %0d iin %g code %0d ones %0d vint_start %.9f vint_end %.9f balance_start %0d balance_frame %0d balance_ones %0d balance_volts %.12f",
                index, iin, code, ones, vint_start, vint_end, balance_start, balance_frame,
                balance_ones, cint_volts[balance_start + balance_frame] - cint_volts[balance_start]);
            index++;
        end
        $finish;
    end

endmodule
