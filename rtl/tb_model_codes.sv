// Model frequency at every code

`timescale 1ps / 1fs

module tb_model_codes;

    localparam int CODES = 32;

    real    vtune = 0.9;
    real    enable_ns = 0.0;
    real    settle_ns = 3000.0;
    real    measure_ns = 1000.0;
    logic   en = 1'b0;
    logic   measuring = 1'b0;
    event   report_now;

    // One model for each code
    for (genvar code = 0; code < CODES; code++) begin : slot
        logic div_clk;
        real  frequency;
        real  amplitude;
        real  first_ps;
        real  last_ps;
        real  level;
        real  rate;
        int   edges = 0;

        vco_model model (
            .band     (5'(code)),
            .vtune    (vtune),
            .en       (en),
            .div_clk  (div_clk),
            .frequency(frequency),
            .amplitude(amplitude)
        );

        // Time the divided edges inside the window
        always @(posedge div_clk)
            if (measuring) begin
                if (edges == 0)
                    first_ps = $realtime;
                last_ps = $realtime;
                level = amplitude;
                rate = frequency;
                edges++;
            end
    end

    initial begin
        void'($value$plusargs("vtune=%g", vtune));
        void'($value$plusargs("enable_ns=%g", enable_ns));
        void'($value$plusargs("settle_ns=%g", settle_ns));
        void'($value$plusargs("measure_ns=%g", measure_ns));
        $display("tb_model_codes: vtune %.3f V, enable at %.1f ns, window %.1f to %.1f ns",
                 vtune, enable_ns, enable_ns + settle_ns, enable_ns + settle_ns + measure_ns);

        // Enable, settle and measure
        #(enable_ns * 1.0e3) en = 1'b1;
        #(settle_ns * 1.0e3) measuring = 1'b1;
        #(measure_ns * 1.0e3) measuring = 1'b0;
        -> report_now;
        #1 $finish;
    end

    // Report each code
    for (genvar code = 0; code < CODES; code++) begin : report
        always @(report_now)
            if (slot[code].edges > 1)
                $display("code %0d frequency_hz %.9e model_hz %.9e amplitude_v %.4f edges %0d", code,
                         16.0e12 * (slot[code].edges - 1) / (slot[code].last_ps - slot[code].first_ps),
                         slot[code].rate, slot[code].level, slot[code].edges);
            else
                $display("code %0d frequency_hz nan model_hz nan amplitude_v nan edges %0d", code,
                         slot[code].edges);
    end

endmodule
