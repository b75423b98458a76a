// Feedback DAC: +I_plus into the summing node while its state is 1, -I_minus while 0
module dac_model;

    real plus, minus;
    real conductance_plus, conductance_minus;
    real hold;

    // charge of a pulse beyond its current times its length, each polarity,
    // and the pair charge against how long the source was off
    real charge_plus, charge_minus;
    real pair_runs [0:3];
    int run_clocks [0:3] = '{1, 2, 4, 16};

    initial begin
        plus = parameters::value("dac_plus");
        minus = parameters::value("dac_minus");
        conductance_plus = parameters::value("dac_conductance_plus");
        conductance_minus = parameters::value("dac_conductance_minus");
        hold = parameters::value("sum_hold");
        charge_plus = parameters::value("dac_charge_plus");
        charge_minus = parameters::value("dac_charge_minus");
        for (int k = 0; k < 4; k++)
            pair_runs[k] = parameters::value($sformatf("dac_pair_run_%0d", run_clocks[k]));
    end

    function automatic real current(input logic state, input real v_sum);
        if (state)
            return plus - conductance_plus * (v_sum - hold);
        return -minus - conductance_minus * (v_sum - hold);
    endfunction

    // Charge into the summing node when the DAC switches to state after
    // off_clocks clocks in the other one. Each pulse carries its polarity's
    // own charge, and the pair charge's growth with the off time is shared
    // equally by the two edges. Runs between the measured lengths are
    // interpolated, and longer runs take the 16-clock figure.
    function automatic real edge_charge(input logic state, input real off_clocks);
        real growth;
        int k;

        if (off_clocks >= 16)
            growth = pair_runs[3] - pair_runs[0];
        else if (off_clocks <= 1)
            growth = 0.0;
        else begin
            k = 0;
            while (off_clocks > run_clocks[k + 1])
                k++;
            growth = pair_runs[k] - pair_runs[0] + (off_clocks - run_clocks[k])
                / (run_clocks[k + 1] - run_clocks[k]) * (pair_runs[k + 1] - pair_runs[k]);
        end
        return (state ? charge_plus : charge_minus) + growth / 2;
    endfunction

endmodule
