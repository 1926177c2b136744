// Lock and loss-of-lock watch on phase_ok, the window flags and the feedback count.
// phase_ok is a level that lock_det renews once a reference cycle, and clk_cfg runs at
// half the reference, so we sample it on both clk_cfg edges to see every reference
// cycle. Each rising edge takes the falling-edge sample and then its own, in that order,
// and counts misses one sample at a time, so a run of misses is seen whichever edge it
// starts on. The run of good cycles declares lock, and a run of misses, a window flag or
// a cumulative feedback count drift declares its loss once watch is high. The drift
// adds up every window's count error from the moment watch rises, so a slip too slow
// to show in one window still accumulates.
module lock_monitor #(
    parameter int MISS_LIMIT    = 4,
    parameter int DRIFT_CYCLES  = 256,
    parameter int DRIFT_EXPECT  = 512,
    parameter int COUNT_WIDTH   = 10
) (
    input  logic                   clk,
    input  logic                   reset_n,
    input  logic                   phase_ok,
    input  logic                   vc_low,
    input  logic                   vc_high,
    input  logic [COUNT_WIDTH-1:0] fb_count,
    input  logic                   run_enable,
    input  logic                   watch,
    input  logic [3:0]             tolerance,
    output logic [8:0]             run_length,
    output logic                   lost,
    output logic signed [7:0]      drift
);
    localparam logic [8:0] DRIFT_LAST = 9'(DRIFT_CYCLES - 1);
    localparam int         MISS_WIDTH = $clog2(MISS_LIMIT + 1);
    localparam logic [MISS_WIDTH-1:0] MISS_MAX = MISS_WIDTH'(MISS_LIMIT);
    localparam logic signed [COUNT_WIDTH:0] EXPECT = (COUNT_WIDTH + 1)'(DRIFT_EXPECT);

    logic rise_meta, rise_sync;
    logic fall_meta, fall_sync, fall_late;
    logic [MISS_WIDTH-1:0] misses, misses_older, misses_newer;
    logic miss_run;
    logic [8:0] drift_timer;
    logic [COUNT_WIDTH-1:0] drift_base;
    logic signed [COUNT_WIDTH:0] window_error;
    logic signed [9:0] drift_sum;
    logic signed [11:0] drift_next;
    logic drift_lost;

    // phase_ok on both edges
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_meta <= 1'b0;
            rise_sync <= 1'b0;
        end else begin
            rise_meta <= phase_ok;
            rise_sync <= rise_meta;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fall_meta <= 1'b0;
            fall_sync <= 1'b0;
        end else begin
            fall_meta <= phase_ok;
            fall_sync <= fall_meta;
        end
    end

    // Half-cycle path back to the rising edge; fall_late is the older of the two samples
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) fall_late <= 1'b0;
        else fall_late <= fall_sync;
    end

    // Runs of good reference cycles
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run_length <= '0;
        end else begin
            case ({fall_late, rise_sync})
                2'b11:   run_length <= (run_length >= 9'd510) ? 9'd511 : run_length + 9'd2;
                2'b01:   run_length <= 9'd1;
                default: run_length <= '0;
            endcase
            if (!run_enable) run_length <= '0;
        end
    end

    // Misses one sample at a time, the older sample first. A run that reaches the limit on
    // the older sample is flagged even when the newer one is good again.
    assign misses_older = next_misses(misses, fall_late);
    assign misses_newer = next_misses(misses_older, rise_sync);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            misses   <= '0;
            miss_run <= 1'b0;
        end else begin
            misses   <= misses_newer;
            miss_run <= (misses_older == MISS_MAX) || (misses_newer == MISS_MAX);
        end
    end

    // Cumulative count drift while watching
    assign window_error = $signed({1'b0, fb_count - drift_base}) - EXPECT;
    assign drift_next = 12'(drift_sum) + 12'(window_error);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            drift_timer <= '0;
            drift_base  <= '0;
            drift_sum   <= '0;
        end else if (!watch) begin
            drift_timer <= '0;
            drift_base  <= fb_count;
            drift_sum   <= '0;
        end else if (drift_timer == DRIFT_LAST) begin
            drift_timer <= '0;
            drift_base  <= fb_count;
            if (drift_next > 12'sd127) drift_sum <= 10'sd127;
            else if (drift_next < -12'sd128) drift_sum <= -10'sd128;
            else drift_sum <= drift_next[9:0];
        end else begin
            drift_timer <= drift_timer + 1'b1;
        end
    end

    assign drift = drift_sum[7:0];
    assign drift_lost = (tolerance != 4'd0)
        && ((drift_sum >= $signed({6'b0, tolerance})) || (drift_sum <= -$signed({6'b0, tolerance})));

    assign lost = watch && (miss_run || vc_low || vc_high || drift_lost);

    function automatic logic [MISS_WIDTH-1:0] next_misses(input logic [MISS_WIDTH-1:0] count,
                                                          input logic ok);
        if (ok) return '0;
        return (count == MISS_MAX) ? MISS_MAX : count + 1'b1;
    endfunction
endmodule
