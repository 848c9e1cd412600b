// Shared testbench helpers

    localparam real REF_PERIOD_PS = 31250.0;

    int failures = 0;
    int unknown_outputs = 0;

    // Window helpers
    function automatic int clamp_window(input int code);
        return (code > 4) ? 4 : code;
    endfunction

    function automatic real window_time(input int code);
        return (8 << clamp_window(code)) * REF_PERIOD_PS * 1.0e-12;
    endfunction

    function automatic int target_for(input real freq, input int code);
        real counts;
        counts = $floor(freq * window_time(code) / 16.0);
        return (counts > 1023.0) ? 1023 : $rtoi(counts);
    endfunction

    // Counts of a code against target
    // code_frequency is the including testbench's VCO at that code.
    function automatic real ideal_count(input int code, input int window_code);
        return code_frequency(code) / 16.0 * window_time(window_code);
    endfunction

    function automatic real count_distance(input int code, input int window_code, input int goal);
        real difference;
        difference = ideal_count(code, window_code) - goal;
        return (difference < 0.0) ? -difference : difference;
    endfunction

    function automatic int nearest_band(input int window_code, input int goal);
        int best;
        best = 0;
        for (int code = 1; code < 32; code++)
            if (count_distance(code, window_code, goal) < count_distance(best, window_code, goal))
                best = code;
        return best;
    endfunction

    // Result line
    task automatic report(input string name, input bit passed, input string detail);
        if (!passed)
            failures++;
        $display("%-36s %s  %s", name, passed ? "pass" : "FAIL", detail);
    endtask

    // Start pulse of two reference cycles
    task automatic pulse_start();
        @(negedge clk_ref) start = 1'b1;
        repeat (2) @(negedge clk_ref);
        start = 1'b0;
    endtask

    // Reset held with outputs sampled
    // sample_outputs is the including testbench's report of its outputs.
    task automatic hold_reset(input string when, input int cycles);
        rst_n = 1'b0;
        #1000;
        sample_outputs(when);
        repeat (cycles) @(negedge clk_ref);
        sample_outputs($sformatf("%0d cycles into reset", cycles));
    endtask

    // Unknown output bits, added to the total
    task automatic count_unknown(output int unknown);
        unknown = 0;
        for (int bit_index = 0; bit_index < $bits(outputs_now); bit_index++)
            if ($isunknown(outputs_now[bit_index]))
                unknown++;
        unknown_outputs += unknown;
        if (outputs_now !== '0)
            report("reset values", 1'b0, "outputs not at reset value");
    endtask
