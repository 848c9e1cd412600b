// Band search around the model

`timescale 1ps / 1fs

module tb_model_search;

    localparam real REF_PERIOD_PS = 31250.0;
    localparam int RESET_CYCLES = 4;
    localparam int TIMEOUT_CYCLES = 4000;

    // The search starts 400 ns after enable, as in the whole-IP benches
    localparam real START_DELAY_PS = 400.0e3;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       en = 1'b0;
    logic [2:0] window = 3'd4;
    logic [9:0] target;
    logic [4:0] band;
    logic       done;
    logic       busy;
    logic       error;
    logic       div_clk;
    real        vtune = 0.9;
    real        frequency;
    real        amplitude;

    int target_value;
    int window_value = 4;
    int cycles = 0;

    band_cal dut (.*);

    vco_model vco (
        .band     (band),
        .vtune    (vtune),
        .en       (en),
        .div_clk  (div_clk),
        .frequency(frequency),
        .amplitude(amplitude)
    );

    // Reference clock
    always #(REF_PERIOD_PS / 2.0) clk_ref = ~clk_ref;

    initial begin
        // Read the stimulus
        if (!$value$plusargs("target=%d", target_value))
            $fatal(1, "tb_model_search: no +target=N given");
        void'($value$plusargs("window=%d", window_value));
        void'($value$plusargs("vtune=%g", vtune));
        target = 10'(target_value);
        window = 3'(window_value);

        // Reset, enable, then start 400 ns later
        repeat (RESET_CYCLES) @(negedge clk_ref);
        rst_n = 1'b1;
        en = 1'b1;
        #(START_DELAY_PS);
        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;

        // Wait for done by reference cycles
        while (!done && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk_ref);
            cycles++;
        end
        if (!done)
            $fatal(1, "tb_model_search: no done within %0d reference cycles", TIMEOUT_CYCLES);
        $display("search target %0d window %0d vtune %.4f band %0d done %0d error %0d cycles %0d",
                 target, window, vtune, band, done, error, cycles);
        $finish;
    end

endmodule
