// Clocked comparator, deciding on vint against VREF at the falling clock edge
module comparator_model;

    real offset, delay, vref;

    initial begin
        offset = parameters::value("comparator_offset");
        delay = parameters::value("comparator_delay");
        vref = parameters::value("vref");
    end

    function automatic logic decide(input real vint);
        return vint - vref > offset;
    endfunction

endmodule
