// =============================================================================
// spoqi_model_pkg.sv -- settling and text helpers for the model
// =============================================================================
`timescale 1ns / 1ps

package spoqi_model_pkg;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KELVIN    = 273.15;

    // -------------------------------------------------------------------------
    // Slew-then-exponential settling over one window
    // -------------------------------------------------------------------------
    // A step larger than slew * tau slews until the error is slew * tau, which
    // is where the slope of the exponential equals the slew rate.
    function automatic real settle(input real start, input real target, input real tau,
                                   input real slew, input real window);
        real step, size, linear, slewing, direction;

        step      = target - start;
        size      = step < 0.0 ? -step : step;
        direction = step < 0.0 ? -1.0 : 1.0;
        linear    = slew * tau;

        if (size <= linear)
            return target - step * $exp(-window / tau);

        slewing = (size - linear) / slew;
        if (window <= slewing)
            return start + direction * slew * window;
        return target - direction * linear * $exp(-(window - slewing) / tau);
    endfunction

    // -------------------------------------------------------------------------
    // Strict number readers
    // -------------------------------------------------------------------------
    // Icarus functions take inputs only, so a text that is not exactly one
    // number ends the run here instead of returning a flag.
    function automatic real to_real(input string text, input string what);
        string rest;
        real   value;

        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "%s: '%s' is not a number", what, text);
        return value;
    endfunction

    function automatic int to_count(input string text, input string what);
        string rest;
        int    value;

        if ($sscanf(text, "%d%s", value, rest) != 1 || value < 0)
            $fatal(1, "%s: '%s' is not a count", what, text);
        return value;
    endfunction

    // Text before the first '#', or the whole line
    function automatic string uncommented(input string line);
        for (int k = 0; k < line.len(); k++) begin
            if (line[k] == "#" && k == 0)
                return "";
            if (line[k] == "#")
                return line.substr(0, k - 1);
        end
        return line;
    endfunction

endpackage
