// ============================================================================
// parameters.sv            measured model parameters, read by name
// ============================================================================
// Every block reads its own values from the run's parameter file, which the
// model bench writes from its corner simulations. Values are in SI units.
`timescale 1ns/1ps

package onager_parameters;

    function automatic string parameter_file();
        string path;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "model: no +parameters=FILE given");
        return path;
    endfunction

    function automatic real parameter_value(input string name);
        integer handle;
        string  path;
        string  line;
        string  key;
        real    value;
        integer found;

        path = parameter_file();
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open parameter file %s", path);

        found = 0;
        while (!found && !$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if ($sscanf(line, "%s %f", key, value) == 2 && key == name)
                found = 1;
        end
        $fclose(handle);

        if (!found)
            $fatal(1, "model: parameter %s is missing from %s", name, path);
        return value;
    endfunction

endpackage
