// Band calibration testbench

`timescale 1ps / 1fs

module tb_band_cal;

    parameter int SETTLE_CYCLES = 4;

    localparam real TANK_L = 2.0e-9;
    localparam real CODE_STEP_C = 19.0e-15;
    localparam real CODE0_FREQ = 2.62e9;
    localparam real PI = 3.14159265358979;
    localparam int TIMEOUT_CYCLES = 5000;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       div_clk = 1'b0;
    logic [2:0] window = 3'bx;
    logic [9:0] target = 10'bx;
    logic [4:0] band;
    logic       done;
    logic       busy;
    logic       error;

    // Packed copy of the outputs
    // Icarus 13 returns 1 from $isunknown on some known concatenations,
    // so unknown checks use this vector instead.
    wire [7:0] outputs_now = {band, done, busy, error};

    `include "tb_common.svh"


    band_cal #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (.*);

    // Reference clock
    always #(REF_PERIOD_PS / 2.0) clk_ref = ~clk_ref;

    // Behavioural VCO
    real vco_scale = 1.0;
    real count_fractions[3] = '{0.0, 0.5, 0.99};
    real vco_code_c = CODE_STEP_C;
    real vco_fixed = 0.0;
    bit  vco_run = 1'b0;

    function automatic real tank_c0();
        return 1.0 / ((2.0 * PI * CODE0_FREQ) ** 2 * TANK_L);
    endfunction

    function automatic real code_frequency(input int code);
        if (vco_fixed > 0.0)
            return vco_fixed;
        return vco_scale / (2.0 * PI * $sqrt(TANK_L * (tank_c0() + code * vco_code_c)));
    endfunction

    initial
        forever begin
            if (vco_run)
                #(8.0e12 / code_frequency(band)) div_clk = ~div_clk;
            else
                @(posedge vco_run);
        end

    // Gate and settle monitor
    int   cycles_since_band = 0;
    int   gate_length = 0;
    int   gate_min = 0;
    int   gate_max = 0;
    int   settle_min = 0;
    int   windows = 0;
    int   band_moves_in_window = 0;
    logic gate_before = 1'b0;
    logic [4:0] band_before = '0;

    task automatic clear_monitor();
        gate_min = 1 << 30;
        gate_max = 0;
        settle_min = 1 << 30;
        windows = 0;
        band_moves_in_window = 0;
    endtask

    always @(posedge clk_ref) begin
        if (band !== band_before) begin
            if (dut.gate || dut.state == dut.DRAIN)
                band_moves_in_window++;
            cycles_since_band = 0;
        end else begin
            cycles_since_band++;
        end
        band_before = band;

        if (dut.gate && !gate_before) begin
            if (cycles_since_band < settle_min)
                settle_min = cycles_since_band;
            gate_length = 0;
        end
        if (dut.gate)
            gate_length++;
        if (!dut.gate && gate_before) begin
            windows++;
            if (gate_length < gate_min)
                gate_min = gate_length;
            if (gate_length > gate_max)
                gate_max = gate_length;
        end
        gate_before = dut.gate;
    end

    // Search runner
    int search_cycles;
    bit search_finished;

    task automatic run_search(input int window_code, input int goal);
        window = 3'(window_code);
        target = 10'(goal);
        clear_monitor();
        pulse_start();

        search_cycles = 2;
        search_finished = 1'b0;
        while (search_cycles < TIMEOUT_CYCLES) begin
            @(negedge clk_ref);
            search_cycles++;
            if (done && !busy) begin
                search_finished = 1'b1;
                break;
            end
        end
    endtask

    // Check a search expected to land on the nearest band
    // Each count can be one edge off, so the chosen band may be up to
    // two counts further from target than the ideal best band.
    task automatic check_nearest(input string name, input real freq, input int window_code,
                                 input int forced_band = -1);
        int  goal;
        int  best;
        bit  passed;
        real chosen;

        goal = target_for(freq, window_code);
        run_search(window_code, goal);

        best = nearest_band(window_code, goal);
        chosen = count_distance(band, window_code, goal);

        passed = search_finished && !error && !$isunknown(band);
        passed &= (forced_band >= 0) ? (band == forced_band)
                                     : (chosen <= count_distance(best, window_code, goal) + 2.0);
        passed &= windows >= 5 && gate_min == (8 << clamp_window(window_code)) && gate_max == gate_min;
        passed &= settle_min >= SETTLE_CYCLES && band_moves_in_window == 0;

        report(name, passed,
               $sformatf("target %0d band %0d (best %0d, %0.2f vs %0.2f counts off) windows %0d x %0d cycles, settle %0d, %0d cycles",
                         goal, band, best, chosen, count_distance(best, window_code, goal),
                         windows, gate_max, settle_min, search_cycles));
    endtask

    // Check a search expected to end with error
    task automatic check_error(input string name, input int window_code, input int goal);
        bit passed;

        run_search(window_code, goal);
        passed = search_finished && error && done && !busy && !$isunknown(outputs_now);
        report(name, passed,
               $sformatf("target %0d band %0d error %b after %0d cycles", goal, band, error, search_cycles));
    endtask

    // Count unknown output bits
    task automatic sample_outputs(input string when);
        int unknown;
        count_unknown(unknown);
        $display("reset check %-28s band %b done %b busy %b error %b  unknown %0d",
                 when, band, done, busy, error, unknown);
    endtask

    initial begin
        $display("band_cal testbench, SETTLE_CYCLES = %0d", SETTLE_CYCLES);

        // Reset with div_clk stopped and inputs unknown
        // Assert reset as an event after time zero, because a variable
        // initialised to 0 gives no negedge and leaves the flops unknown.
        #1 hold_reset("during reset", 3);
        rst_n = 1'b1;
        repeat (10) @(negedge clk_ref);
        sample_outputs("10 cycles after release");

        // Nominal searches
        vco_run = 1'b1;
        check_nearest("window 4, 2.402 GHz", 2.402e9, 4);
        check_nearest("window 4, 2.440 GHz", 2.440e9, 4);
        check_nearest("window 4, 2.480 GHz", 2.480e9, 4);
        check_nearest("window 0, 2.340 GHz", 2.340e9, 0);
        check_nearest("window 0, 2.540 GHz", 2.540e9, 0);
        check_nearest("window 2, 2.440 GHz", 2.440e9, 2);

        // Windows above 4 clamp to 4
        check_nearest("window 5, 2.440 GHz", 2.440e9, 5);
        check_nearest("window 6, 2.440 GHz", 2.440e9, 6);
        check_nearest("window 7, 2.440 GHz", 2.440e9, 7);

        // Target fractions of a count
        // The target stays at 600 counts while the VCO is scaled so that code
        // 16 counts 600.00, 600.50 or 600.99 in the window.
        foreach (count_fractions[index]) begin
            vco_scale = 1.0;
            vco_scale = (600.0 + count_fractions[index]) * 16.0 / window_time(4) / code_frequency(16);
            check_nearest($sformatf("window 4, code 16 at %0.2f counts", 600.0 + count_fractions[index]),
                          600.25 * 16.0 / window_time(4), 4);
        end
        vco_scale = 1.0;

        // VCO outside the wanted frequency
        vco_scale = 1.10;
        check_nearest("VCO above whole range", 2.440e9, 4, 31);
        vco_scale = 0.90;
        check_nearest("VCO below whole range", 2.440e9, 4, 0);
        vco_scale = 1.0;

        // Neighbour choice on a coarse tank
        // Three times the code step puts several counts between bands, so
        // only the final comparison can pick the nearer of band and band + 1.
        vco_code_c = 3.0 * CODE_STEP_C;
        check_nearest("neighbour band + 1 nearer", ($ceil(ideal_count(12, 4)) + 1.5) * 16.0 / window_time(4), 4, 12);
        check_nearest("neighbour band nearer", ($floor(ideal_count(12, 4)) - 0.5) * 16.0 / window_time(4), 4, 12);
        vco_code_c = CODE_STEP_C;

        // Count faults
        vco_run = 1'b0;
        check_error("div_clk stopped", 0, target_for(2.440e9, 0));
        vco_run = 1'b1;
        check_nearest("recovery after stopped div_clk", 2.440e9, 0);
        fork
            check_error("div_clk stops inside window", 4, target_for(2.440e9, 4));
            begin
                wait (dut.gate);
                repeat (20) @(negedge clk_ref);
                vco_run = 1'b0;
            end
        join
        vco_run = 1'b1;
        vco_fixed = 320.0e6 * 16.0;
        check_error("saturated count", 4, target_for(2.440e9, 4));
        vco_fixed = 0.0;
        check_nearest("recovery after error", 2.440e9, 4);

        // Level start runs once
        begin
            bit passed;
            window = 3'd0;
            target = 10'(target_for(2.440e9, 0));
            @(negedge clk_ref) start = 1'b1;
            wait (busy);
            wait (done);
            repeat (100) @(negedge clk_ref);
            passed = done && !busy;
            start = 1'b0;
            report("level start runs once", passed, $sformatf("band %0d busy %b done %b", band, busy, done));
        end

        // Reset during a search with div_clk stopped
        window = 3'd4;
        target = 10'(target_for(2.440e9, 4));
        pulse_start();
        wait (dut.gate);
        repeat (10) @(negedge clk_ref);
        vco_run = 1'b0;
        #7000 hold_reset("mid-search reset", 5);
        rst_n = 1'b1;
        repeat (5) @(negedge clk_ref);
        sample_outputs("5 cycles after release");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
