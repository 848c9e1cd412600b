// Band calibration cosimulation wrapper

`timescale 1ps / 1ps

module band_cal_cosim (
    input  logic [16:0] din,
    output logic [7:0]  dout
);

    // Input vector
    logic       clk_ref;
    logic       rst_n;
    logic       start;
    logic       div_clk;
    logic [2:0] window;
    logic [9:0] target;

    assign clk_ref = din[16];
    assign rst_n   = din[15];
    assign start   = din[14];
    assign div_clk = din[13];
    assign window  = din[12:10];
    assign target  = din[9:0];

    // Output vector
    logic [4:0] band;
    logic       done;
    logic       busy;
    logic       error;

    assign dout[7:3] = band;
    assign dout[2]   = done;
    assign dout[1]   = busy;
    assign dout[0]   = error;

    band_cal calibrator (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .start  (start),
        .div_clk(div_clk),
        .window (window),
        .target (target),
        .band   (band),
        .done   (done),
        .busy   (busy),
        .error  (error)
    );

endmodule
