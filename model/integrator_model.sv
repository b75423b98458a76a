// Integrator: Cint between the summing node and vint, around an OTA of finite gain
module integrator_model;

    real cint, gain, offset, vref;
    real vint;

    initial begin
        cint = parameters::value("integrator_cint");
        gain = parameters::value("integrator_gain");
        offset = parameters::value("integrator_offset");
        vref = parameters::value("vref");
        vint = vref;
    end

    // The summing node sits at the OTA's offset from VREF and moves by vint's
    // swing over the gain. The currents that it bends through the conveyor's
    // and the DAC's output conductance are the integrator's leak.
    function automatic real summing_node();
        return summing_node_at(vint);
    endfunction

    function automatic real summing_node_at(input real v);
        return vref + offset - (v - vref) / gain;
    endfunction

    // current into the summing node, held for duration
    task automatic integrate(input real current, input real duration);
        vint = vint - current * duration / cint;
    endtask

    task automatic inject(input real charge);
        vint = vint - charge / cint;
    endtask

    task automatic restart(input real start);
        vint = start;
    endtask

endmodule
