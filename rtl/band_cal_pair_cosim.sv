// Two band searches on one VCO

`timescale 1ps / 1ps

module band_cal_pair_cosim (
    input  logic [26:0] din,
    output logic [15:0] dout
);

    // Input vector
    logic       clk_ref;
    logic       rst_n;
    logic       start;
    logic       div_clk;
    logic [2:0] window;
    logic [9:0] target_drive;
    logic [9:0] target_watch;

    assign clk_ref      = din[26];
    assign rst_n        = din[25];
    assign start        = din[24];
    assign div_clk      = din[23];
    assign window       = din[22:20];
    assign target_drive = din[19:10];
    assign target_watch = din[9:0];

    // Output vector
    logic [4:0] band_drive, band_watch;
    logic       done_drive, done_watch;
    logic       busy_drive, busy_watch;
    logic       error_drive, error_watch;

    assign dout[15:8] = {band_drive, done_drive, busy_drive, error_drive};
    assign dout[7:0]  = {band_watch, done_watch, busy_watch, error_watch};

    // The first search sets the bank. The second counts the same div_clk
    // against its own target, so up to its first decision it holds the
    // code that it would have set itself.
    band_cal driving (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .start  (start),
        .div_clk(div_clk),
        .window (window),
        .target (target_drive),
        .band   (band_drive),
        .done   (done_drive),
        .busy   (busy_drive),
        .error  (error_drive)
    );

    band_cal watching (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .start  (start),
        .div_clk(div_clk),
        .window (window),
        .target (target_watch),
        .band   (band_watch),
        .done   (done_watch),
        .busy   (busy_watch),
        .error  (error_watch)
    );

endmodule
