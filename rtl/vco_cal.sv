// VCO power-up and calibration

`timescale 1ps / 1ps

module vco_cal #(
    parameter int BIAS_CYCLES   = 48,
    parameter int SETTLE_CYCLES = 4
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       div_clk,
    input  logic [2:0] window,
    input  logic [9:0] target,
    output logic       en,
    output logic       tune_hold,
    output logic [4:0] band,
    output logic       done,
    output logic       busy,
    output logic       error
);

    localparam int WAIT_WIDTH = $clog2(BIAS_CYCLES + 1);

    typedef enum logic [1:0] {
        POWER_UP,
        LAUNCH,
        SEARCH,
        IDLE
    } state_t;

    state_t                state;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic                  search_start;
    logic                  search_done;
    logic                  search_busy;
    logic                  search_error;

    // Start request
    logic start_rise;

    rise_detect start_edge (
        .clk  (clk_ref),
        .rst_n(rst_n),
        .d    (start),
        .rise (start_rise)
    );

    // Band search
    band_cal #(.SETTLE_CYCLES(SETTLE_CYCLES)) search (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .start  (search_start),
        .div_clk(div_clk),
        .window (window),
        .target (target),
        .band   (band),
        .done   (search_done),
        .busy   (search_busy),
        .error  (search_error)
    );

    // Sequencer
    // The search is launched by a level that band_cal sees through its own
    // synchronizer, so it is held until band_cal shows busy. band_cal clears
    // its done on that same edge, so a done seen after it is this search's.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state        <= POWER_UP;
            wait_count   <= WAIT_WIDTH'(BIAS_CYCLES);
            en           <= 1'b0;
            tune_hold    <= 1'b0;
            search_start <= 1'b0;
            done         <= 1'b0;
            busy         <= 1'b0;
            error        <= 1'b0;
        end else begin
            case (state)
                POWER_UP: begin
                    en        <= 1'b1;
                    tune_hold <= 1'b1;
                    busy      <= 1'b1;
                    if (wait_count == '0) begin
                        search_start <= 1'b1;
                        state        <= LAUNCH;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                LAUNCH:
                    if (search_busy) begin
                        search_start <= 1'b0;
                        state        <= SEARCH;
                    end

                SEARCH:
                    if (search_done) begin
                        tune_hold <= 1'b0;
                        done      <= 1'b1;
                        busy      <= 1'b0;
                        error     <= search_error;
                        state     <= IDLE;
                    end

                IDLE:
                    if (start_rise) begin
                        done       <= 1'b0;
                        error      <= 1'b0;
                        wait_count <= WAIT_WIDTH'(BIAS_CYCLES);
                        state      <= POWER_UP;
                    end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
