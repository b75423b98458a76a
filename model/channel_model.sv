`timescale 1ns/1ps

// Real-number model of the channel. The conveyor's copy of the sensor current
// and the DAC feed Cint, and the comparator decides on vint at every falling
// clock edge. The DAC follows a decision after the comparator's delay, and its
// edge charge goes in at that moment. Between two falling edges the currents
// are held piecewise: the old DAC state up to the switch, then the new one.
module channel_model (
    input  logic clk,
    input  logic restart,
    input  real  start_vint,
    input  logic start_state,
    input  real  iin,
    output logic q
);

    conveyor_model conveyor ();
    integrator_model integrator ();
    comparator_model comparator ();
    dac_model dac ();

    real period;
    logic state;
    logic next_state;
    logic pending;
    real last_time;
    real switch_time;
    real last_switch;

    initial begin
        period = parameters::value("clock_period");
        state = 1'b0;
        pending = 1'b0;
        last_time = 0.0;
        last_switch = -16 * period;
        q = 1'b0;
    end

    // both currents at the summing node's voltage, held up to time
    task automatic hold_until(input real time_s);
        real v_sum;

        v_sum = integrator.summing_node();
        integrator.integrate(conveyor.current(iin, v_sum) + dac.current(state, v_sum),
            time_s - last_time);
        last_time = time_s;
    endtask

    // vint at time_s along the held currents, for the frame's charge balance.
    // It only reads the model, so that a read never changes a conversion.
    function automatic real vint_at(input real time_s);
        real v, from;
        logic held;

        v = integrator.vint;
        from = last_time;
        held = state;
        if (pending && switch_time <= time_s) begin
            v = v - current_at(held, v) * (switch_time - from) / integrator.cint;
            v = v - dac.edge_charge(next_state, (switch_time - last_switch) / period)
                / integrator.cint;
            held = next_state;
            from = switch_time;
        end
        return v - current_at(held, v) * (time_s - from) / integrator.cint;
    endfunction

    function automatic real current_at(input logic dac_state, input real v);
        real v_sum;

        v_sum = integrator.summing_node_at(v);
        return conveyor.current(iin, v_sum) + dac.current(dac_state, v_sum);
    endfunction

    // A restart on a falling edge stands for the transistor run's start: the
    // first decision comes one clock later, and the DAC holds start_state until
    // then, as if it had done so for a long time.
    always @(negedge clk) begin : decision
        real now;
        logic decided;

        now = $realtime * 1e-9;
        if (restart) begin
            integrator.restart(start_vint);
            state = start_state;
            pending = 1'b0;
            last_time = now;
            last_switch = now - 16 * period;
            q <= start_state;
        end else begin
            if (pending) begin
                hold_until(switch_time);
                integrator.inject(dac.edge_charge(next_state, (switch_time - last_switch) / period));
                state = next_state;
                last_switch = switch_time;
                pending = 1'b0;
            end
            hold_until(now);

            decided = comparator.decide(integrator.vint);
            if (decided != state) begin
                next_state = decided;
                switch_time = now + comparator.delay;
                pending = 1'b1;
            end
            q <= decided;
        end
    end

endmodule
