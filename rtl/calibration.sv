// I/Q trim calibration against the detector and its clocked comparator.
// A full calibration auto-zeroes the comparator and runs a 5-bit binary search of the
// trim code with det_chop low, then a second with det_chop high, and freezes the mean
// of the two crossings. A tracking calibration (RECAL, clocks in use) starts from the
// frozen code and walks one code per decision to each crossing and then to their mean,
// so the live code never steps by more than one. With det_chop high the detector's
// input is inverted, so we invert the comparator's sense to keep one search rule, and
// the detector and comparator offsets then cancel in the mean.
module calibration #(
    parameter int   AZ_CYCLES     = 16,
    parameter int   SETTLE_CYCLES = 16,
    parameter int   CHOP_CYCLES   = 24,
    parameter logic INVERT        = 1'b0
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       track,
    input  logic       abort,
    input  logic [4:0] frozen_code,
    input  logic       cmp_out,
    output logic [4:0] code,
    output logic       en_det,
    output logic       det_chop,
    output logic       cmp_clk,
    output logic       cmp_az,
    output logic       done,
    output logic       fail,
    output logic [4:0] result
);
    // Phases
    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] ZERO   = 3'd1;
    localparam logic [2:0] DECIDE = 3'd2;
    localparam logic [2:0] CHOP   = 3'd3;
    localparam logic [2:0] WALK   = 3'd4;

    // Steps of a full search
    localparam logic [1:0] SEARCH     = 2'd0;
    localparam logic [1:0] CHECK_LOW  = 2'd1;
    localparam logic [1:0] CHECK_HIGH = 2'd2;

    // Decision timing from the code change
    localparam logic [7:0] STROBE_AT   = 8'(SETTLE_CYCLES);
    localparam logic [7:0] READ_AT     = 8'(SETTLE_CYCLES + 4);
    localparam logic [7:0] AZ_LAST     = 8'(AZ_CYCLES - 1);
    localparam logic [7:0] CHOP_LAST   = 8'(CHOP_CYCLES - 1);
    localparam logic [7:0] SETTLE_LAST = 8'(SETTLE_CYCLES - 1);

    logic [2:0] phase;
    logic [1:0] step;
    logic       tracking;
    logic       second;
    logic [7:0] timer;
    logic [2:0] bit_index;
    logic [4:0] search_code;
    logic       low_seen;
    logic       first;
    logic       upward;
    logic [4:0] crossing_low;
    logic       failed;
    logic [4:0] target;
    logic       above;

    // A decision of 1 means the crossing lies at or below the code under test
    assign above = cmp_out ^ det_chop ^ INVERT;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase        <= IDLE;
            step         <= SEARCH;
            tracking     <= 1'b0;
            second       <= 1'b0;
            timer        <= '0;
            bit_index    <= '0;
            search_code  <= '0;
            low_seen     <= 1'b0;
            first        <= 1'b0;
            upward       <= 1'b0;
            crossing_low <= '0;
            failed       <= 1'b0;
            target       <= 5'd16;
            code         <= 5'd16;
            en_det       <= 1'b0;
            det_chop     <= 1'b0;
            cmp_clk      <= 1'b0;
            cmp_az       <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            result       <= 5'd16;
        end else begin
            done    <= 1'b0;
            cmp_clk <= 1'b0;
            timer   <= timer + 1'b1;

            if (abort) begin
                phase    <= IDLE;
                en_det   <= 1'b0;
                det_chop <= 1'b0;
                cmp_az   <= 1'b0;
            end else begin
                case (phase)
                    // Idle on the frozen code, so that a RECAL starts from it without a step
                    IDLE: if (start) begin
                        phase    <= ZERO;
                        tracking <= track;
                        second   <= 1'b0;
                        failed   <= 1'b0;
                        code     <= frozen_code;
                        en_det   <= 1'b1;
                        det_chop <= 1'b0;
                        cmp_az   <= 1'b1;
                        timer    <= '0;
                    end else begin
                        code <= frozen_code;
                    end

                    // Comparator auto-zero with its clock held low
                    ZERO: if (timer == AZ_LAST) begin
                        cmp_az <= 1'b0;
                        begin_pass();
                    end

                    // Settle at the chop change before the second pass
                    CHOP: if (timer == CHOP_LAST) begin
                        begin_pass();
                    end

                    DECIDE: begin
                        if (timer == STROBE_AT) cmp_clk <= 1'b1;
                        if (timer == READ_AT) begin
                            if (tracking) track_decision();
                            else search_decision();
                        end
                    end

                    // One code per decision period towards the target
                    WALK: if (timer == SETTLE_LAST) begin
                        timer <= '0;
                        if (code == target) begin
                            phase    <= IDLE;
                            en_det   <= 1'b0;
                            det_chop <= 1'b0;
                            done     <= 1'b1;
                            fail     <= failed;
                            result   <= target;
                        end else if (code < target) begin
                            code <= code + 1'b1;
                        end else begin
                            code <= code - 1'b1;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

    // First decision of a pass
    task automatic begin_pass();
        phase <= DECIDE;
        timer <= '0;
        if (tracking) begin
            first <= 1'b1;
        end else begin
            step        <= SEARCH;
            bit_index   <= 3'd4;
            search_code <= '0;
            code        <= 5'd16;
        end
    endtask

    // End of a pass with the code just below its crossing
    task automatic end_pass(input logic [4:0] below, input logic flipped);
        logic pass_failed;
        pass_failed = !flipped || (below == 5'd0) || (below == 5'd31);
        timer <= '0;
        if (!second) begin
            second       <= 1'b1;
            crossing_low <= below;
            failed       <= failed | pass_failed;
            det_chop     <= 1'b1;
            phase        <= CHOP;
        end else begin
            finish(failed | pass_failed, below);
        end
    endtask

    // Both passes seen: the mean crossing, or back to the frozen code
    task automatic finish(input logic any_failed, input logic [4:0] below);
        logic [4:0] mean;
        mean = 5'((6'(crossing_low) + 6'(below) + 6'd1) >> 1);
        failed <= any_failed;
        timer  <= '0;
        if (tracking) begin
            target <= any_failed ? frozen_code : mean;
            phase  <= WALK;
        end else begin
            phase    <= IDLE;
            en_det   <= 1'b0;
            det_chop <= 1'b0;
            done     <= 1'b1;
            fail     <= any_failed;
            result   <= any_failed ? 5'd16 : mean;
            code     <= any_failed ? 5'd16 : mean;
        end
    endtask

    // Binary search, then the final pair around the code it found
    task automatic search_decision();
        logic [4:0] kept;
        timer <= '0;
        case (step)
            SEARCH: begin
                kept = above ? search_code : code;
                search_code <= kept;
                if (bit_index == 3'd0) begin
                    step <= CHECK_LOW;
                    code <= kept;
                end else begin
                    bit_index <= bit_index - 1'b1;
                    code      <= kept | (5'd1 << (bit_index - 1'b1));
                end
            end
            CHECK_LOW: begin
                low_seen <= !above;
                if (code == 5'd31) end_pass(code, 1'b0);
                else begin
                    step <= CHECK_HIGH;
                    code <= code + 1'b1;
                end
            end
            default: end_pass(code - 1'b1, low_seen && above);
        endcase
    endtask

    // Walk one code at a time until the decision turns
    task automatic track_decision();
        timer <= '0;
        if (first) begin
            first  <= 1'b0;
            upward <= !above;
            step_code(!above);
        end else if (upward && above) begin
            end_pass(code - 1'b1, 1'b1);
        end else if (!upward && !above) begin
            end_pass(code, 1'b1);
        end else begin
            step_code(upward);
        end
    endtask

    // A crossing past either end fails the calibration and walks back
    task automatic step_code(input logic up);
        if ((up && code == 5'd31) || (!up && code == 5'd0)) begin
            failed <= 1'b1;
            target <= frozen_code;
            phase  <= WALK;
        end else begin
            code <= up ? code + 1'b1 : code - 1'b1;
        end
    endtask
endmodule
