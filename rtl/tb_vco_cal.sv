// Calibration logic testbench around the VCO model

`timescale 1ps / 1fs

module tb_vco_cal;

    parameter int BIAS_CYCLES = 48;

    localparam real MID_TUNE = 0.9;
    localparam real LOOP_TUNE = 1.3;
    localparam int TIMEOUT_CYCLES = 8000;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [2:0] window = 3'bx;
    logic [9:0] target = 10'bx;
    logic       en;
    logic       tune_hold;
    logic [4:0] band;
    logic       done;
    logic       busy;
    logic       error;

    // Packed copy of the outputs
    // Icarus 13 returns 1 from $isunknown on some known concatenations,
    // so unknown checks use this vector instead.
    wire [9:0] outputs_now = {en, tune_hold, band, done, busy, error};

    // Band map of the model at mid-tune
    real band_freq[32];

    function automatic real code_frequency(input int code);
        return band_freq[code];
    endfunction

    `include "tb_common.svh"

    // VCO model and its drive
    // The tune follows tune_hold as a loop filter would: mid-rail while it
    // is asserted, elsewhere once it is released.
    logic       probing = 1'b0;
    logic [4:0] probe_band = '0;
    logic       divider_running = 1'b1;
    logic       model_clk;
    logic       div_clk;
    real        vtune;

    assign vtune = (probing || tune_hold) ? MID_TUNE : LOOP_TUNE;
    assign div_clk = model_clk & divider_running;

    vco_model vco (
        .band   (probing ? probe_band : band),
        .vtune  (vtune),
        .en     (probing | en),
        .div_clk(model_clk)
    );

    vco_cal #(.BIAS_CYCLES(BIAS_CYCLES)) dut (.*);

    // Reference clock
    always #(REF_PERIOD_PS / 2.0) clk_ref = ~clk_ref;

    // Model's band map at mid-tune
    task automatic probe_bands();
        realtime first_edge;
        probing = 1'b1;
        for (int code = 0; code < 32; code++) begin
            probe_band = 5'(code);
            #2us;
            @(posedge model_clk) first_edge = $realtime;
            repeat (128) @(posedge model_clk);
            band_freq[code] = 16.0 * 128.0 / (($realtime - first_edge) * 1.0e-12);
        end
        probing = 1'b0;
        $display("model band map at %0.2f V: code 0 %0.4f GHz, code 16 %0.4f GHz, code 31 %0.4f GHz",
                 MID_TUNE, band_freq[0] / 1.0e9, band_freq[16] / 1.0e9, band_freq[31] / 1.0e9);
    endtask

    // Sequence monitor
    // Tune held through every count window, and the first window only
    // after the bias wait, counted from the start or the reset release.
    int   cycles_since_request = 0;
    int   first_gate_after = -1;
    int   windows = 0;
    int   gate_length = 0;
    int   gate_min = 0;
    int   gate_max = 0;
    int   tune_released_in_search = 0;
    logic gate_before = 1'b0;

    task automatic clear_monitor();
        cycles_since_request = 0;
        first_gate_after = -1;
        windows = 0;
        gate_min = 1 << 30;
        gate_max = 0;
        tune_released_in_search = 0;
    endtask

    always @(posedge clk_ref) begin
        cycles_since_request++;
        if (dut.search.gate && !gate_before) begin
            if (first_gate_after < 0)
                first_gate_after = cycles_since_request;
            gate_length = 0;
        end
        if (dut.search.gate) begin
            gate_length++;
            if (!tune_hold)
                tune_released_in_search++;
        end
        if (!dut.search.gate && gate_before) begin
            windows++;
            if (gate_length < gate_min)
                gate_min = gate_length;
            if (gate_length > gate_max)
                gate_max = gate_length;
        end
        gate_before = dut.search.gate;
    end

    // Sequence runner
    int  sequence_cycles;
    bit  sequence_finished;

    task automatic wait_done();
        sequence_cycles = 0;
        sequence_finished = 1'b0;
        while (sequence_cycles < TIMEOUT_CYCLES) begin
            @(negedge clk_ref);
            sequence_cycles++;
            if (done && !busy) begin
                sequence_finished = 1'b1;
                break;
            end
        end
    endtask

    task automatic restart(input int window_code, input int goal);
        window = 3'(window_code);
        target = 10'(goal);
        clear_monitor();
        pulse_start();
        wait_done();
    endtask

    // Check a finished sequence against the band map
    // Each count can be one edge off, so the chosen band may be up to two
    // counts further from target than the nearest band. With the 128-cycle
    // window it must also lie within one code of it.
    task automatic check_band(input string name, input int window_code, input int goal, input int forced_band = -1);
        int best;
        bit passed;

        best = nearest_band(window_code, goal);
        passed = sequence_finished && !error && !$isunknown(outputs_now);
        if (forced_band >= 0)
            passed &= band == forced_band;
        else
            passed &= count_distance(band, window_code, goal) <= count_distance(best, window_code, goal) + 2.0;
        if (clamp_window(window_code) == 4 && forced_band < 0)
            passed &= (band >= best - 1) && (band <= best + 1);
        passed &= en && !tune_hold && tune_released_in_search == 0;
        passed &= windows >= 5 && gate_min == (8 << clamp_window(window_code)) && gate_max == gate_min;
        passed &= first_gate_after >= BIAS_CYCLES;

        report(name, passed,
               $sformatf("target %0d band %0d (nearest %0d, %0.2f vs %0.2f counts off) windows %0d x %0d, first after %0d, %0d cycles",
                         goal, band, best, count_distance(band, window_code, goal),
                         count_distance(best, window_code, goal), windows, gate_max, first_gate_after,
                         sequence_cycles));
    endtask

    // Check a sequence expected to end with error
    task automatic check_error(input string name);
        bit passed;
        passed = sequence_finished && error && done && !busy && en && !tune_hold && !$isunknown(outputs_now);
        report(name, passed, $sformatf("band %0d error %b after %0d cycles", band, error, sequence_cycles));
    endtask

    // Count unknown output bits
    task automatic sample_outputs(input string when);
        int unknown;
        count_unknown(unknown);
        $display("reset check %-28s en %b hold %b band %b done %b busy %b error %b  unknown %0d",
                 when, en, tune_hold, band, done, busy, error, unknown);
    endtask

    initial begin
        $display("vco_cal testbench, BIAS_CYCLES = %0d", BIAS_CYCLES);

        // Reset with the VCO off and inputs unknown
        // Assert reset as an event after time zero, because a variable
        // initialised to 0 gives no negedge and leaves the flops unknown.
        #1 hold_reset("during reset", 3);

        // Band map of the model
        probe_bands();

        // Power-up from reset
        window = 3'd4;
        target = 10'(target_for(2.440e9, 4));
        clear_monitor();
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        wait_done();
        check_band("power-up, window 4, 2.440 GHz", 4, target_for(2.440e9, 4));

        // Channels and windows
        restart(4, target_for(2.402e9, 4));
        check_band("window 4, 2.402 GHz", 4, target_for(2.402e9, 4));
        restart(4, target_for(2.480e9, 4));
        check_band("window 4, 2.480 GHz", 4, target_for(2.480e9, 4));
        for (int window_code = 0; window_code < 8; window_code++) begin
            restart(window_code, target_for(2.440e9, window_code));
            check_band($sformatf("window %0d, 2.440 GHz", window_code), window_code, target_for(2.440e9, window_code));
        end
        restart(0, target_for(2.402e9, 0));
        check_band("window 0, 2.402 GHz", 0, target_for(2.402e9, 0));
        restart(2, target_for(2.480e9, 2));
        check_band("window 2, 2.480 GHz", 2, target_for(2.480e9, 2));

        // Targets outside the band map
        restart(4, target_for(band_freq[31] - 200.0e6, 4));
        check_band("VCO above target at every code", 4, target_for(band_freq[31] - 200.0e6, 4), 31);
        restart(4, target_for(band_freq[0] + 200.0e6, 4));
        check_band("VCO below target at every code", 4, target_for(band_freq[0] + 200.0e6, 4), 0);

        // Stopped divider
        divider_running = 1'b0;
        restart(4, target_for(2.440e9, 4));
        check_error("divider stopped");
        divider_running = 1'b1;
        restart(4, target_for(2.440e9, 4));
        check_band("recovery after stopped divider", 4, target_for(2.440e9, 4));
        fork
            begin
                restart(4, target_for(2.440e9, 4));
                check_error("divider stops inside a window");
            end
            begin
                wait (dut.search.gate);
                repeat (20) @(negedge clk_ref);
                divider_running = 1'b0;
            end
        join
        divider_running = 1'b1;

        // Start while busy is ignored
        begin
            bit passed;
            int goal;
            goal = target_for(2.440e9, 4);
            window = 3'd4;
            target = 10'(goal);
            clear_monitor();
            pulse_start();
            wait (dut.search.gate);
            pulse_start();
            wait_done();
            repeat (3 * BIAS_CYCLES) @(negedge clk_ref);
            passed = done && !busy;
            report("start while busy is ignored", passed, $sformatf("busy %b done %b", busy, done));
            check_band("search after ignored start", 4, goal);
        end

        // Reset in mid-search
        window = 3'd4;
        target = 10'(target_for(2.480e9, 4));
        clear_monitor();
        pulse_start();
        wait (windows == 3);
        #7000 hold_reset("mid-search reset", 5);
        clear_monitor();
        rst_n = 1'b1;
        wait_done();
        check_band("power-up after mid-search reset", 4, target_for(2.480e9, 4));

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
