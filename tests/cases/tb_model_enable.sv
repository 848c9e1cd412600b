// Model enable test

`timescale 1ps / 1fs

module tb_model_enable;

    logic [4:0] band = 5'd0;
    real        vtune = 0.9;
    logic       en = 1'b0;
    logic       div_clk;
    real        frequency;
    real        amplitude;
    int         edges = 0;
    real        first_edge_ps = -1.0;

    vco_model vco (.*);

    always @(posedge div_clk) begin
        edges++;
        if (first_edge_ps < 0.0)
            first_edge_ps = $realtime;
    end

    initial begin
        // Hold en low
        #500.0e3;
        $display("low edges %0d level %b amplitude %.3f", edges, div_clk, amplitude);

        // Enable and time the first edge
        en = 1'b1;
        #500.0e3;
        $display("enabled edges %0d first_after_ps %.1f amplitude %.3f", edges, first_edge_ps - 500.0e3, amplitude);

        // Drop en again
        en = 1'b0;
        edges = 0;
        #500.0e3;
        $display("dropped edges %0d level %b amplitude %.3f", edges, div_clk, amplitude);
        $finish;
    end

endmodule
