// gunmetal-iq control logic: start-up, band search, lock, calibration and registers
module pll_ctrl #(
    parameter int   BIAS_CYCLES    = 117,
    parameter int   TIMEOUT_CYCLES = 313,
    parameter logic TRIM_INVERT    = 1'b1
) (
    input  logic       clk_cfg,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       phase_ok,
    input  logic       vc_low,
    input  logic       vc_high,
    input  logic       cmp_out,

    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic [3:0] band,
    output logic [4:0] trim,
    output logic       en_bias,
    output logic       en_vco,
    output logic       en_div,
    output logic       en_cp,
    output logic       clamp,
    output logic       en_det,
    output logic       det_chop,
    output logic       cmp_clk,
    output logic       cmp_az,

    output logic       locked,
    output logic       lol,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [2:0] state
);
    logic        reset_n;
    logic        vc_low_sync, vc_high_sync, cmp_sync;
    logic [9:0]  fb_count;

    logic        enable, auto_relock, band_force, trim_force;
    logic        recal_request, relock_request;
    logic [3:0]  band_value;
    logic [4:0]  trim_value;
    logic [3:0]  run_field, tolerance;

    logic [8:0]  run_length;
    logic        lost, run_enable;
    logic signed [7:0] drift, search_error;

    logic [3:0]  search_band;
    logic [4:0]  frozen_code;
    logic        lol_event, powered, clamp_on;
    logic        cal_start, cal_track, cal_abort;
    logic        cal_finished, cal_failed, cal_aborted, calibrating;
    logic [4:0]  cal_code, cal_result;
    logic        det_on, chop, strobe, zero;

    reset_sync reset (
        .clk    (clk_cfg),
        .rst_n  (rst_n),
        .reset_n(reset_n)
    );

    // Inputs from the analog blocks
    sync vc_low_sync_i  (.clk(clk_cfg), .reset_n(reset_n), .in(vc_low),  .out(vc_low_sync));
    sync vc_high_sync_i (.clk(clk_cfg), .reset_n(reset_n), .in(vc_high), .out(vc_high_sync));
    sync cmp_sync_i     (.clk(clk_cfg), .reset_n(reset_n), .in(cmp_out), .out(cmp_sync));

    fb_counter #(.WIDTH(10)) counter (
        .fb     (fb),
        .clk    (clk_cfg),
        .rst_n  (rst_n),
        .reset_n(reset_n),
        .count  (fb_count)
    );

    lock_monitor monitor (
        .clk       (clk_cfg),
        .reset_n   (reset_n),
        .phase_ok  (phase_ok),
        .vc_low    (vc_low_sync),
        .vc_high   (vc_high_sync),
        .fb_count  (fb_count),
        .run_enable(run_enable),
        .watch     (locked),
        .tolerance (tolerance),
        .run_length(run_length),
        .lost      (lost),
        .drift     (drift)
    );

    sequencer #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
    ) control (
        .clk           (clk_cfg),
        .reset_n       (reset_n),
        .enable        (enable),
        .auto_relock   (auto_relock),
        .band_force    (band_force),
        .trim_force    (trim_force),
        .recal_request (recal_request),
        .relock_request(relock_request),
        .band_value    (band_value),
        .run_target    ({run_field + 5'd1, 4'd0}),
        .fb_count      (fb_count),
        .run_length    (run_length),
        .lost          (lost),
        .vc_low        (vc_low_sync),
        .vc_high       (vc_high_sync),
        .cal_finished  (cal_finished),
        .cal_failed    (cal_failed),
        .cal_result    (cal_result),
        .cal_start     (cal_start),
        .cal_track     (cal_track),
        .cal_abort     (cal_abort),
        .state         (state),
        .band          (search_band),
        .frozen_code   (frozen_code),
        .locked        (locked),
        .lol_event     (lol_event),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail),
        .cal_aborted   (cal_aborted),
        .calibrating   (calibrating),
        .run_enable    (run_enable),
        .powered       (powered),
        .clamp         (clamp_on),
        .count_error   (search_error)
    );

    calibration #(.INVERT(TRIM_INVERT)) trim_cal (
        .clk        (clk_cfg),
        .reset_n    (reset_n),
        .start      (cal_start),
        .track      (cal_track),
        .abort      (cal_abort),
        .frozen_code(frozen_code),
        .cmp_out    (cmp_sync),
        .code       (cal_code),
        .en_det     (det_on),
        .det_chop   (chop),
        .cmp_clk    (strobe),
        .cmp_az     (zero),
        .done       (cal_finished),
        .fail       (cal_failed),
        .result     (cal_result)
    );

    reg_block registers (
        .clk           (clk_cfg),
        .reset_n       (reset_n),
        .we            (reg_we),
        .addr          (reg_addr),
        .wdata         (reg_wdata),
        .rdata         (reg_rdata),
        .enable        (enable),
        .auto_relock   (auto_relock),
        .band_force    (band_force),
        .trim_force    (trim_force),
        .recal_request (recal_request),
        .relock_request(relock_request),
        .band_value    (band_value),
        .trim_value    (trim_value),
        .run_field     (run_field),
        .tolerance     (tolerance),
        .lol           (lol),
        .lol_event     (lol_event),
        .locked        (locked),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail),
        .cal_aborted   (cal_aborted),
        .vc_low        (vc_low_sync),
        .vc_high       (vc_high_sync),
        .state         (state),
        .band          (band),
        .trim          (trim),
        .count         (locked ? drift : search_error)
    );

    // Registered outputs to the analog blocks. The trim follows the calibration's code only while
    // the state is CAL or RECAL, which includes the cycle of its done pulse, in which the sequencer
    // takes the result, so the trim never passes through the old frozen code. Any other exit
    // returns it to the frozen code at once.
    always_ff @(posedge clk_cfg or negedge reset_n) begin
        if (!reset_n) begin
            band     <= 4'd8;
            trim     <= 5'd16;
            en_bias  <= 1'b0;
            en_vco   <= 1'b0;
            en_div   <= 1'b0;
            en_cp    <= 1'b0;
            clamp    <= 1'b0;
            en_det   <= 1'b0;
            det_chop <= 1'b0;
            cmp_clk  <= 1'b0;
            cmp_az   <= 1'b0;
        end else begin
            band     <= search_band;
            trim     <= trim_force ? trim_value
                        : calibrating ? cal_code : frozen_code;
            en_bias  <= powered;
            en_vco   <= powered;
            en_div   <= powered;
            en_cp    <= powered;
            clamp    <= clamp_on;
            en_det   <= det_on;
            det_chop <= chop;
            cmp_clk  <= strobe;
            cmp_az   <= zero;
        end
    end
endmodule
