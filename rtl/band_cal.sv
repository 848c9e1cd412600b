// Band calibration search

`timescale 1ps / 1ps

module band_cal #(
    parameter int SETTLE_CYCLES = 4
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       div_clk,
    input  logic [2:0] window,
    input  logic [9:0] target,
    output logic [4:0] band,
    output logic       done,
    output logic       busy,
    output logic       error
);

    localparam int DRAIN_CYCLES = 4;
    localparam int MAX_WINDOW = 4;
    localparam int LONGEST = (SETTLE_CYCLES > (8 << MAX_WINDOW)) ? SETTLE_CYCLES : (8 << MAX_WINDOW);
    localparam int TIMER_WIDTH = $clog2(LONGEST);
    localparam logic [9:0] COUNT_FULL = 10'h3ff;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        COUNT,
        DRAIN,
        CHOOSE
    } state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [4:0]             mask;
    logic [2:0]             window_held;
    logic [9:0]             target_held;
    logic                   gate;
    logic                   ack_seen;
    logic                   zero_trial;
    logic [9:0]             band_count;
    logic [9:0]             next_count;
    logic                   band_known;
    logic                   next_known;

    // Start edge detect
    logic start_rise;

    rise_detect start_edge (
        .clk  (clk_ref),
        .rst_n(rst_n),
        .d    (start),
        .rise (start_rise)
    );

    // Gate synchronizer and edge counter
    logic [2:0] gate_sync;
    logic [9:0] count;

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) begin
            gate_sync <= '0;
            count     <= '0;
        end else begin
            gate_sync <= {gate_sync[1:0], gate};
            if (gate_sync[1] && !gate_sync[2])
                count <= 10'd1;
            else if (gate_sync[1] && count != COUNT_FULL)
                count <= count + 10'd1;
        end

    // Gate acknowledge back to reference
    logic [1:0] ack_sync;
    logic       ack;

    synchronizer #(.STAGES(2)) ack_flops (
        .clk  (clk_ref),
        .rst_n(rst_n),
        .d    (gate_sync[1]),
        .q    (ack_sync)
    );

    assign ack = ack_sync[1];

    // Window length
    logic [2:0]             window_clamped;
    logic [TIMER_WIDTH-1:0] window_last;

    assign window_clamped = (window > 3'(MAX_WINDOW)) ? 3'(MAX_WINDOW) : window;
    assign window_last    = TIMER_WIDTH'((8 << window_held) - 1);

    // Trial result
    // The count is read without a synchronizer. It stopped changing on the
    // same div_clk edge that cleared the gate flop, and ack shows that edge
    // happened at least two reference cycles ago.
    logic       count_bad;
    logic       keep;
    logic [9:0] band_distance;
    logic [9:0] next_distance;

    assign count_bad = !ack_seen || ack || count == '0 || count == COUNT_FULL;
    assign keep      = count > target_held;

    assign band_distance = (band_count > target_held) ? band_count - target_held : target_held - band_count;
    assign next_distance = (next_count > target_held) ? next_count - target_held : target_held - next_count;

    // Search sequencer
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            mask        <= '0;
            window_held <= '0;
            target_held <= '0;
            gate        <= 1'b0;
            ack_seen    <= 1'b0;
            zero_trial  <= 1'b0;
            band_count  <= '0;
            next_count  <= '0;
            band_known  <= 1'b0;
            next_known  <= 1'b0;
            band        <= '0;
            done        <= 1'b0;
            busy        <= 1'b0;
            error       <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start_rise) begin
                        window_held <= window_clamped;
                        target_held <= target;
                        band        <= 5'b10000;
                        mask        <= 5'b10000;
                        band_known  <= 1'b0;
                        next_known  <= 1'b0;
                        zero_trial  <= 1'b0;
                        timer       <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                        done        <= 1'b0;
                        error       <= 1'b0;
                        busy        <= 1'b1;
                        state       <= SETTLE;
                    end

                SETTLE:
                    if (timer == '0) begin
                        gate     <= 1'b1;
                        ack_seen <= 1'b0;
                        timer    <= window_last;
                        state    <= COUNT;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                COUNT: begin
                    if (ack)
                        ack_seen <= 1'b1;
                    if (timer == '0) begin
                        gate  <= 1'b0;
                        timer <= TIMER_WIDTH'(DRAIN_CYCLES - 1);
                        state <= DRAIN;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                DRAIN:
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else if (count_bad) begin
                        error <= 1'b1;
                        done  <= 1'b1;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end else if (zero_trial) begin
                        band_count <= count;
                        band_known <= 1'b1;
                        state      <= CHOOSE;
                    end else begin
                        // Record the count against the side of target it fell on
                        if (keep) begin
                            band_count <= count;
                            band_known <= 1'b1;
                        end else begin
                            next_count <= count;
                            next_known <= 1'b1;
                        end

                        // Step to the next bit or finish
                        if (mask[0]) begin
                            if (!keep)
                                band <= band & ~mask;
                            state <= CHOOSE;
                        end else begin
                            band  <= (keep ? band : band & ~mask) | (mask >> 1);
                            mask  <= mask >> 1;
                            timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                            state <= SETTLE;
                        end
                    end

                // Pick the nearer of band and band + 1
                // The latest kept trial is the final band and the latest
                // rejected trial is band + 1, so both counts are already
                // known unless no bit was kept. Code 0 is then measured.
                CHOOSE:
                    if (!band_known) begin
                        zero_trial <= 1'b1;
                        timer      <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                        state      <= SETTLE;
                    end else begin
                        if (next_known && next_distance < band_distance)
                            band <= band + 1'b1;
                        done  <= 1'b1;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end

                default:
                    state <= IDLE;
            endcase
        end

endmodule


// Flop chain into one clock domain
module synchronizer #(
    parameter int STAGES = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              d,
    output logic [STAGES-1:0] q
);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= '0;
        else
            q <= {q[STAGES-2:0], d};

endmodule


// Rising edge of a level from another domain
module rise_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic rise
);

    logic [2:0] stages;

    synchronizer #(.STAGES(3)) flops (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (d),
        .q    (stages)
    );

    assign rise = stages[1] & ~stages[2];

endmodule
