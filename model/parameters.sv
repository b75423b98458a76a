// Parameter file of the channel model, one "name value" pair a line in SI units
package parameters;

    // Returns the value of name from the file given by +parameters=PATH. A
    // missing file, a line that does not read as a name and a number, or a
    // name that is absent or given twice stops the simulation.
    function automatic real value(input string name);
        string path;
        string key;
        integer file, count, found;
        real number, result;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "model: no +parameters=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %0s", path);

        found = 0;
        result = 0.0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", key, number);
            if (count != 2)
                $fatal(1, "model: %0s has a line that is not a name and a number", path);
            if (key == name) begin
                found = found + 1;
                result = number;
            end
        end
        $fclose(file);

        if (found != 1)
            $fatal(1, "model: %0s gives %0s %0d times, expected once", path, name, found);
        return result;
    endfunction

endpackage
