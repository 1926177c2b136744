// Start-up sequencer, band search and acquisition.
// After reset it turns on the bias, oscillator, dividers and pump with the clamp holding
// vctrl at the window centre, and waits out the slowest start-up. It then searches the
// band on feedback counts (four binary decisions and one count of the target's other
// neighbour, keeping the nearer band), lets the chosen band settle under the clamp,
// releases the clamp and declares lock on a run of phase_ok. The first lock after reset
// and a RECAL write run the calibration, while a relock once a code is frozen keeps it
// and returns straight to RUN. Every way out of CAL or RECAL other than its end aborts
// the calibration and leaves the frozen code as it was.
module sequencer #(
    parameter int BIAS_CYCLES    = 117,
    parameter int SETTLE_CYCLES  = 16,
    parameter int COUNT_CYCLES   = 128,
    parameter int COUNT_TARGET   = 256,
    parameter int TIMEOUT_CYCLES = 313,
    parameter int COUNT_WIDTH    = 10
) (
    input  logic                   clk,
    input  logic                   reset_n,

    input  logic                   enable,
    input  logic                   auto_relock,
    input  logic                   band_force,
    input  logic                   trim_force,
    input  logic                   recal_request,
    input  logic                   relock_request,
    input  logic [3:0]             band_value,
    input  logic [8:0]             run_target,

    input  logic [COUNT_WIDTH-1:0] fb_count,
    input  logic [8:0]             run_length,
    input  logic                   lost,
    input  logic                   vc_low,
    input  logic                   vc_high,

    input  logic                   cal_finished,
    input  logic                   cal_failed,
    input  logic [4:0]             cal_result,
    output logic                   cal_start,
    output logic                   cal_track,
    output logic                   cal_abort,

    output logic [2:0]             state,
    output logic [3:0]             band,
    output logic [4:0]             frozen_code,
    output logic                   locked,
    output logic                   lol_event,
    output logic                   cal_done,
    output logic                   cal_fail,
    output logic                   cal_aborted,
    output logic                   calibrating,
    output logic                   run_enable,
    output logic                   powered,
    output logic                   clamp,
    output logic signed [7:0]      count_error
);
    // State codes, as read on state[2:0]
    localparam logic [2:0] BIAS    = 3'd0;
    localparam logic [2:0] SEARCH  = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] CAL     = 3'd3;
    localparam logic [2:0] RUN     = 3'd4;
    localparam logic [2:0] IDLE    = 3'd5;
    localparam logic [2:0] RECAL   = 3'd6;

    localparam logic [9:0] BIAS_LAST    = 10'(BIAS_CYCLES - 1);
    localparam logic [9:0] SETTLE_LAST  = 10'(SETTLE_CYCLES - 1);
    localparam logic [9:0] COUNT_LAST   = 10'(COUNT_CYCLES - 1);
    localparam logic [9:0] TIMEOUT_LAST = 10'(TIMEOUT_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] TARGET = COUNT_WIDTH'(COUNT_TARGET);

    // Search steps: four decisions, the neighbour's count, then the chosen band settling
    localparam logic [2:0] NEIGHBOUR = 3'd4;
    localparam logic [2:0] SETTLE    = 3'd5;

    logic [9:0]             timer;
    logic                   counting;
    logic [2:0]             search_step;
    logic [3:0]             search_band;
    logic [3:0]             tried_band;
    logic [COUNT_WIDTH-1:0] count_start;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] tried_count;
    logic [COUNT_WIDTH-1:0] error_now;
    logic [COUNT_WIDTH-1:0] error_tried;
    logic                   retried;
    logic                   hold;
    logic                   code_valid;

    // Count of the window just ended, and distances from the target
    assign count       = fb_count - count_start;
    assign error_now   = distance(count);
    assign error_tried = distance(tried_count);

    assign calibrating = (state == CAL) || (state == RECAL);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            timer       <= '0;
            counting    <= 1'b0;
            search_step <= '0;
            search_band <= '0;
            tried_band  <= '0;
            count_start <= '0;
            tried_count <= '0;
            retried     <= 1'b0;
            hold        <= 1'b0;
            code_valid  <= 1'b0;
            band        <= 4'd8;
            frozen_code <= 5'd16;
            locked      <= 1'b0;
            lol_event   <= 1'b0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            cal_aborted <= 1'b0;
            cal_start   <= 1'b0;
            cal_track   <= 1'b0;
            cal_abort   <= 1'b0;
            run_enable  <= 1'b0;
            powered     <= 1'b0;
            clamp       <= 1'b0;
            count_error <= '0;
        end else begin
            timer     <= timer + 1'b1;
            lol_event <= 1'b0;
            cal_start <= 1'b0;
            cal_abort <= 1'b0;
            run_enable <= (state == ACQUIRE) && !hold;
            if (band_force) band <= band_value;

            if (!enable) begin
                if (state != IDLE) go_idle();
            end else if (relock_request && state != IDLE) begin
                leave_calibration();
                enter_bias();
            end else begin
                case (state)
                    IDLE: enter_bias();

                    // Start-up with the pump on under the clamp
                    BIAS: if (timer == BIAS_LAST) begin
                        if (band_force) enter_acquire();
                        else begin
                            state       <= SEARCH;
                            search_step <= '0;
                            search_band <= '0;
                            band        <= 4'd8;
                            timer       <= '0;
                            counting    <= 1'b0;
                        end
                    end

                    SEARCH: search();

                    ACQUIRE: if (!hold) acquire();

                    CAL: begin
                        if (lost) lose_lock();
                        else if (trim_force) force_trim();
                        else if (cal_finished) begin
                            state       <= RUN;
                            frozen_code <= cal_result;
                            code_valid  <= 1'b1;
                            cal_done    <= 1'b1;
                            cal_fail    <= cal_failed;
                        end
                    end

                    RUN: begin
                        if (locked && lost) lose_lock();
                        else if (locked && recal_request && !trim_force) begin
                            state       <= RECAL;
                            cal_start   <= 1'b1;
                            cal_track   <= 1'b1;
                            cal_done    <= 1'b0;
                            cal_aborted <= 1'b0;
                        end
                    end

                    RECAL: begin
                        if (lost) lose_lock();
                        else if (trim_force) force_trim();
                        else if (cal_finished) begin
                            state       <= RUN;
                            frozen_code <= cal_result;
                            code_valid  <= 1'b1;
                            cal_done    <= 1'b1;
                            cal_fail    <= cal_failed;
                        end
                    end

                    default: go_idle();
                endcase
            end
        end
    end

    // Settle after each band change, then one window of 256 reference cycles
    task automatic search();
        logic       fast;
        logic [3:0] kept;
        if (search_step == SETTLE) begin
            if (timer == SETTLE_LAST) enter_acquire();
        end else if (!counting) begin
            if (timer == SETTLE_LAST) begin
                counting    <= 1'b1;
                timer       <= '0;
                count_start <= fb_count;
            end
        end else if (timer == COUNT_LAST) begin
            counting    <= 1'b0;
            timer       <= '0;
            count_error <= saturate(count);
            tried_band  <= band;
            tried_count <= count;
            fast = count > TARGET;
            kept = fast ? band : search_band;

            if (search_step < 3'd3) begin
                // Band 0 is the fastest, so a fast count keeps the bit
                search_band <= kept;
                search_step <= search_step + 1'b1;
                band        <= kept | (4'd4 >> search_step);
            end else if (search_step == 3'd3) begin
                search_band <= kept;
                search_step <= NEIGHBOUR;
                if (kept == 4'd15) search_step <= SETTLE;
                else band <= (band == kept) ? kept + 1'b1 : kept;
            end else begin
                // Keep the nearer of the two neighbours of the target. The band may change
                // here, so it settles under the clamp before the release.
                if (error_tried < error_now) band <= tried_band;
                search_step <= SETTLE;
            end
        end
    endtask

    // One band step chosen by the window flags and one retry after the timeout. Lock waits for
    // both flags to be low, because RUN drops lock on either flag and a lock point outside the
    // window would only relock into the same band.
    task automatic acquire();
        if (run_length >= run_target && !vc_low && !vc_high) begin
            locked <= 1'b1;
            if (code_valid || trim_force) state <= RUN;
            else begin
                state       <= CAL;
                cal_start   <= 1'b1;
                cal_track   <= 1'b0;
                cal_done    <= 1'b0;
                cal_fail    <= 1'b0;
                cal_aborted <= 1'b0;
            end
        end else if (timer == TIMEOUT_LAST) begin
            timer      <= '0;
            run_enable <= 1'b0;
            if (!retried) begin
                retried <= 1'b1;
                if (!band_force && vc_high && band != 4'd0) band <= band - 1'b1;
                else if (!band_force && vc_low && band != 4'd15) band <= band + 1'b1;
            end else begin
                lol_event <= 1'b1;
                if (auto_relock) enter_bias();
                else hold <= 1'b1;
            end
        end
    endtask

    task automatic lose_lock();
        leave_calibration();
        lol_event <= 1'b1;
        locked    <= 1'b0;
        if (auto_relock) enter_bias();
        else begin
            state <= RUN;
            hold  <= 1'b1;
        end
    endtask

    // A relock repeats BIAS so that the clamp settles from wherever vctrl was left
    task automatic enter_bias();
        state   <= BIAS;
        timer   <= '0;
        powered <= 1'b1;
        clamp   <= 1'b1;
        locked  <= 1'b0;
        hold    <= 1'b0;
    endtask

    task automatic enter_acquire();
        state     <= ACQUIRE;
        timer     <= '0;
        clamp     <= 1'b0;
        retried   <= 1'b0;
    endtask

    task automatic go_idle();
        leave_calibration();
        state   <= IDLE;
        powered <= 1'b0;
        clamp   <= 1'b0;
        locked  <= 1'b0;
        hold    <= 1'b0;
    endtask

    // trim_force in CAL or RECAL: the clocks stay locked on the forced code
    task automatic force_trim();
        leave_calibration();
        state <= RUN;
    endtask

    // Every exit from CAL or RECAL before its end. The abort is sent on the state, because
    // the calibration is not busy yet in the cycle after cal_start. A RECAL cut short raises
    // cal_done again so that software polling it sees the end, and cal_fail still belongs
    // to the frozen code.
    task automatic leave_calibration();
        if (calibrating) begin
            cal_abort   <= 1'b1;
            cal_aborted <= 1'b1;
            if (state == RECAL) cal_done <= 1'b1;
        end
    endtask

    function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] value);
        return (value > TARGET) ? value - TARGET : TARGET - value;
    endfunction

    function automatic logic signed [7:0] saturate(input logic [COUNT_WIDTH-1:0] value);
        if (value > TARGET + COUNT_WIDTH'(127)) return 8'sd127;
        if (value < TARGET - COUNT_WIDTH'(128)) return -8'sd128;
        return 8'(value - TARGET);
    endfunction
endmodule
