// Conveyor copy of the sensor current into the summing node
module conveyor_model;

    // current taken from the summing node at -1 uA + k * 50 nA, k = 0 to 40,
    // with the node held at sum_hold
    real copy [0:40];
    real conductance;
    real hold;

    initial begin
        for (int k = 0; k <= 40; k++)
            copy[k] = parameters::value($sformatf("conveyor_copy_%0d", k));
        conductance = parameters::value("conveyor_conductance");
        hold = parameters::value("sum_hold");
    end

    // Current into the summing node. The copy is linear between the sweep's
    // steps and continues the end segments beyond +-1 uA.
    function automatic real current(input real iin, input real v_sum);
        real position, fraction, copied;
        int k;

        position = (iin + 1e-6) / 50e-9;
        k = $rtoi($floor(position));
        if (k < 0)
            k = 0;
        if (k > 39)
            k = 39;
        fraction = position - k;
        copied = copy[k] + fraction * (copy[k + 1] - copy[k]);
        return -copied - conductance * (v_sum - hold);
    endfunction

endmodule
