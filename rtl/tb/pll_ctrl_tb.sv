// Register sequences of pll_ctrl around a behavioural loop, one printed line a check
`timescale 1ps / 1ps
module pll_ctrl_tb;
    localparam int REF_PERIOD = 6400;
    localparam int CLK_DELAY  = 10;

    // States and registers
    localparam logic [2:0] BIAS = 3'd0, SEARCH = 3'd1, ACQUIRE = 3'd2, CAL = 3'd3, RUN = 3'd4,
                           IDLE = 3'd5, RECAL = 3'd6;
    localparam logic [2:0] CTRL = 3'd0, STATUS = 3'd1, BAND = 3'd2, TRIM = 3'd3, LOCKCFG = 3'd4;
    localparam logic [7:0] ENABLE = 8'h01, RECAL_BIT = 8'h02, RELOCK_BIT = 8'h04, AUTO_RELOCK = 8'h08,
                           BAND_FORCE = 8'h10, TRIM_FORCE = 8'h20;
    localparam logic [7:0] RUNNING = ENABLE | AUTO_RELOCK;
    localparam int LOCKED_BIT = 0, LOL_BIT = 1, ABORT_BIT = 6;

    // Behavioural loop: band 5 counts nearest 256, and the loop locks within one band of it
    localparam int  BEST_BAND   = 5;
    localparam real BAND_STEP   = 0.012;
    localparam real BAND_OFFSET = 0.004;
    localparam int  LOCK_DELAY  = 40;

    // Each wait is bounded, in clk_cfg cycles
    localparam int START_CYCLES = 2500;
    localparam int CAL_CYCLES   = 1500;

    logic       ref_clk  = 1'b0;
    logic       clk_cfg  = 1'b0;
    logic       rst_n    = 1'b1;
    logic       fb;
    logic       phase_ok = 1'b0;
    logic       vc_low   = 1'b0;
    logic       vc_high  = 1'b0;
    logic       cmp_out  = 1'b0;
    logic       reg_we   = 1'b0;
    logic [2:0] reg_addr = STATUS;
    logic [7:0] reg_wdata = 8'd0;

    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic [4:0] trim;
    logic       en_bias, en_vco, en_div, en_cp, clamp, en_det, det_chop, cmp_clk, cmp_az;
    logic       locked, lol, cal_done, cal_fail;
    logic [2:0] state;

    pll_ctrl dut (.*);

    // Reference, and clk_cfg from refdiv2 on its rising edge
    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;
    always @(posedge ref_clk) clk_cfg <= #(CLK_DELAY) ~clk_cfg;

    // Loop stand-in
    logic slip = 1'b0;
    logic lock_condition;
    logic loop_locked = 1'b0;
    int   lock_count = 0;

    assign lock_condition = en_vco && en_cp && !clamp && !slip
                            && (band >= BEST_BAND - 1) && (band <= BEST_BAND + 1);

    always @(posedge ref_clk) begin
        if (!lock_condition) begin
            lock_count  <= 0;
            loop_locked <= 1'b0;
        end else if (lock_count < LOCK_DELAY) begin
            lock_count <= lock_count + 1;
        end else begin
            loop_locked <= 1'b1;
        end
    end

    // Feedback at its band's frequency, or on the reference once locked
    logic fb_free = 1'b0;
    logic fb_locked;
    real  fb_half;

    always @(*) fb_half = REF_PERIOD / 2.0 / (1.0 + BAND_STEP * (BEST_BAND - int'(band)) + BAND_OFFSET);

    always begin
        if (en_vco && !loop_locked) begin
            fb_free = 1'b1;
            #(fb_half);
            fb_free = 1'b0;
            #(fb_half);
        end else begin
            fb_free = 1'b0;
            #100;
        end
    end

    assign #100 fb_locked = ref_clk;
    assign fb = loop_locked ? fb_locked : fb_free;

    // phase_ok renewed on the reference's falling edge after 0.3 to 0.5 ns of flop delay, half a
    // reference period from each clk_cfg edge; misses_left drops that many renewals
    int          misses_left = 0;
    logic [15:0] lfsr = 16'hb5a3;

    always @(negedge ref_clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        phase_ok <= #(300 + 25 * lfsr[2:0]) (loop_locked && misses_left == 0);
        if (misses_left > 0) misses_left <= misses_left - 1;
    end

    // Detector and comparator in trim codes: the chop inverts the error and keeps the offset
    real ideal_code = 21.4;
    real offset     = 1.5;

    always @(posedge cmp_clk) begin
        #1000;
        cmp_out = ((det_chop ? -1.0 : 1.0) * (ideal_code - real'(trim)) + offset) > 0.0;
    end

    // Checks
    int    checks = 0;
    int    failures = 0;
    string case_name;
    bit    alive;
    string stop_reason;

    task automatic check(input string name, input bit ok, input string detail);
        checks = checks + 1;
        if (!alive) begin
            failures = failures + 1;
            $display("pll_ctrl_tb check %s.%s FAIL not reached: %s", case_name, name, stop_reason);
        end else if (ok) begin
            $display("pll_ctrl_tb check %s.%s pass", case_name, name);
        end else begin
            failures = failures + 1;
            $display("pll_ctrl_tb check %s.%s FAIL %s", case_name, name, detail);
        end
    endtask

    task automatic stop(input string reason);
        if (alive) stop_reason = reason;
        alive = 1'b0;
    endtask

    // Monitors, cleared at each case's start and at each mark
    int   cycle = 0;
    int   write_cycle = -10;
    bit   watching = 1'b0;
    logic [2:0] state_1 = IDLE, state_2 = IDLE;
    logic [4:0] trim_last = 5'd16;
    logic [3:0] band_last = 4'd8;
    logic       clamp_last = 1'b0;
    int   band_changed = 0;
    int   trim_moves, recal_jumps, cal_outside, early_releases, done_low;
    bit   visited [0:7];

    function automatic bit calibrating(input logic [2:0] code);
        return code == CAL || code == RECAL;
    endfunction

    task automatic mark();
        trim_moves = 0;
        recal_jumps = 0;
        cal_outside = 0;
        early_releases = 0;
        done_low = 0;
        for (int i = 0; i < 8; i++) visited[i] = 1'b0;
    endtask

    // Registered outputs carry the state before the edge, so state_1 and state_2 are the states
    // that set the outputs now and one cycle ago
    always @(posedge clk_cfg) begin
        #1;
        if (watching) begin
            if (trim !== trim_last && !calibrating(state_1) && !calibrating(state_2)
                && cycle > write_cycle + 2)
                trim_moves = trim_moves + 1;
            if (trim !== trim_last && state_1 == RECAL
                && (int'(trim) - int'(trim_last) > 1 || int'(trim_last) - int'(trim) > 1))
                recal_jumps = recal_jumps + 1;
            if ((en_det || cmp_az || cmp_clk || det_chop) && !calibrating(state_1) && !calibrating(state_2))
                cal_outside = cal_outside + 1;
            if (band !== band_last) band_changed = cycle;
            if (clamp_last && !clamp && state_1 == ACQUIRE && cycle - band_changed < 8)
                early_releases = early_releases + 1;
            if (!cal_done) done_low = done_low + 1;
            visited[state] = 1'b1;
        end
        trim_last  = trim;
        band_last  = band;
        clamp_last = clamp;
        state_2    = state_1;
        state_1    = state;
        cycle      = cycle + 1;
    end

    // Register port, driven between clk_cfg edges; rdata shows STATUS between accesses
    task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
        @(negedge clk_cfg);
        reg_we    = 1'b1;
        reg_addr  = addr;
        reg_wdata = data;
        @(negedge clk_cfg);
        reg_we      = 1'b0;
        reg_addr    = STATUS;
        write_cycle = cycle;
    endtask

    task automatic read_reg(input logic [2:0] addr, output logic [7:0] data);
        @(negedge clk_cfg);
        reg_addr = addr;
        @(negedge clk_cfg);
        data     = reg_rdata;
        reg_addr = STATUS;
    endtask

    function automatic bit status_bit(input int bit_index);
        return reg_rdata[bit_index];
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_cfg);
        #2;
    endtask

    task automatic wait_state(input logic [2:0] target, input int bound, input string what);
        int count = 0;
        if (!alive) return;
        while (state !== target && count < bound) begin
            @(posedge clk_cfg);
            #2;
            count = count + 1;
        end
        if (state !== target) stop($sformatf("%s not reached in %0d cycles", what, bound));
    endtask

    task automatic wait_locked(input logic level, input int bound, input string what);
        int count = 0;
        if (!alive) return;
        while (locked !== level && count < bound) begin
            @(posedge clk_cfg);
            #2;
            count = count + 1;
        end
        if (locked !== level) stop($sformatf("%s not reached in %0d cycles", what, bound));
    endtask

    task automatic wait_trim_moved(input logic [4:0] from, input int bound);
        int count = 0;
        if (!alive) return;
        while (trim == from && count < bound) begin
            @(posedge clk_cfg);
            #2;
            count = count + 1;
        end
        if (trim == from) stop($sformatf("the live code did not leave %0d in %0d cycles", from, bound));
    endtask

    // Reset, then the start-up on its own; control is written in BIAS when it is not the reset value
    task automatic start_case(input string name, input logic [7:0] control);
        case_name   = name;
        alive       = 1'b1;
        stop_reason = "";
        $display("pll_ctrl_tb case %s", name);
        watching    = 1'b0;
        slip        = 1'b0;
        vc_low      = 1'b0;
        vc_high     = 1'b0;
        misses_left = 0;
        ideal_code  = 21.4;
        reg_we      = 1'b0;
        reg_addr    = STATUS;
        @(negedge clk_cfg);
        #1000 rst_n = 1'b0;
        cycles(3);
        #1500 rst_n = 1'b1;
        cycles(4);
        mark();
        watching = 1'b1;
        if (control & BAND_FORCE) write_reg(BAND, 8'(BEST_BAND));
        if (control != RUNNING) write_reg(CTRL, control);
    endtask

    task automatic reach_run(input bit calibrates);
        if (calibrates) wait_state(CAL, START_CYCLES, "CAL");
        wait_state(RUN, calibrates ? CAL_CYCLES : START_CYCLES, "RUN");
    endtask

    // The end of every case: the monitors, and a check that fails if a wait ran out
    task automatic end_case();
        check("trim_held", trim_moves == 0,
              $sformatf("trim moved %0d times outside CAL and RECAL", trim_moves));
        check("calibration_idle", cal_outside == 0,
              $sformatf("detector or comparator driven in %0d cycles outside CAL and RECAL", cal_outside));
        check("band_settled", early_releases == 0,
              $sformatf("%0d clamp releases within 8 cycles of a band change", early_releases));
        check("recal_steps", recal_jumps == 0, $sformatf("%0d steps over one code in RECAL", recal_jumps));
        check("completed", 1'b1, "");
        watching = 1'b0;
    endtask

    function automatic bit near_ideal(input logic [4:0] code);
        return real'(code) >= ideal_code - 1.0 && real'(code) <= ideal_code + 1.0;
    endfunction

    // A loss of lock from the loop stand-in, held until the logic is back in BIAS
    task automatic lose_loop();
        slip = 1'b1;
        wait_state(BIAS, 40, "BIAS after the loss");
        slip = 1'b0;
    endtask

    task automatic flag_pulse();
        vc_high = 1'b1;
        cycles(20);
        vc_high = 1'b0;
    endtask

    // Cases
    task automatic cold_start();
        logic [7:0] value;
        start_case("cold_start", RUNNING);
        reach_run(1'b1);
        check("visited", visited[BIAS] && visited[SEARCH] && visited[ACQUIRE] && visited[CAL],
              "BIAS, SEARCH, ACQUIRE and CAL not all seen");
        check("band", band == BEST_BAND, $sformatf("band %0d, expected %0d", band, BEST_BAND));
        cycles(2);
        check("code", near_ideal(trim), $sformatf("code %0d, zero error at %.1f", trim, ideal_code));
        read_reg(STATUS, value);
        check("status", value == 8'h05, $sformatf("STATUS 0x%02h, expected 0x05", value));
        end_case();
    endtask

    task automatic relock_write();
        logic [4:0] code;
        start_case("relock_write", RUNNING);
        reach_run(1'b1);
        cycles(2);
        code = trim;
        mark();
        write_reg(CTRL, RUNNING | RELOCK_BIT);
        wait_state(BIAS, 4, "BIAS after the RELOCK write");
        check("unlocked", !locked, "locked high in BIAS");
        reach_run(1'b0);
        check("searched", visited[SEARCH] && visited[ACQUIRE], "SEARCH and ACQUIRE not both seen");
        check("no_cal", !visited[CAL] && !visited[RECAL], "calibrated again");
        check("code_kept", trim == code, $sformatf("code %0d, frozen %0d", trim, code));
        check("no_lol", !lol, "lol raised by a RELOCK write");
        check("relocked", locked && cal_done, "not locked and calibrated in RUN");
        end_case();
    endtask

    // enable written low in one state, then high again
    task automatic enable_low(input logic [2:0] where, input string name);
        logic [4:0] code;
        logic       was_fail;
        start_case(name, RUNNING);
        code = 5'd16;
        case (where)
            BIAS:    begin wait_state(BIAS, 10, "BIAS"); cycles(30); end
            SEARCH:  begin wait_state(SEARCH, START_CYCLES, "SEARCH"); cycles(200); end
            ACQUIRE: begin wait_state(ACQUIRE, START_CYCLES, "ACQUIRE"); cycles(20); end
            CAL:     begin wait_state(CAL, START_CYCLES, "CAL"); cycles(100); end
            RUN:     begin reach_run(1'b1); cycles(2); code = trim; end
            default: begin
                reach_run(1'b1);
                cycles(2);
                code = trim;
                ideal_code = 24.4;
                write_reg(CTRL, RUNNING | RECAL_BIT);
                wait_state(RECAL, 4, "RECAL");
                wait_trim_moved(code, 400);
            end
        endcase
        was_fail = cal_fail;
        write_reg(CTRL, AUTO_RELOCK);
        wait_state(IDLE, 4, "IDLE");
        cycles(3);
        check("off", !en_bias && !en_vco && !en_div && !en_cp && !clamp,
              "bias, oscillator, dividers, pump or clamp still on");
        check("calibration_off", !en_det && !cmp_az && !det_chop, "detector or comparator still driven");
        check("unlocked", !locked, "locked high in IDLE");
        check("code", trim == code, $sformatf("code %0d, frozen %0d", trim, code));
        if (where == CAL) begin
            check("abort_flag", status_bit(ABORT_BIT) && !cal_done && !cal_fail,
                  "cal_abort low, or cal_done or cal_fail raised");
        end else if (where == RECAL) begin
            check("abort_flag", status_bit(ABORT_BIT) && cal_done && cal_fail == was_fail,
                  "cal_abort or cal_done low, or cal_fail changed");
        end else begin
            check("abort_flag", !status_bit(ABORT_BIT), "cal_abort raised outside a calibration");
        end
        cycles(20);
        check("stays_idle", state == IDLE, "left IDLE with enable low");
        mark();
        write_reg(CTRL, RUNNING);
        wait_state(BIAS, 4, "BIAS after enable");
        if (where == RUN || where == RECAL) begin
            reach_run(1'b0);
            check("restart", !visited[CAL] && trim == code && cal_done,
                  $sformatf("code %0d against %0d, cal_done %b, CAL seen %b", trim, code, cal_done, visited[CAL]));
        end else begin
            reach_run(1'b1);
            cycles(2);
            check("restart", near_ideal(trim) && cal_done && !status_bit(ABORT_BIT),
                  $sformatf("code %0d, cal_done %b", trim, cal_done));
        end
        end_case();
    endtask

    task automatic lol_window_flag();
        logic [4:0] code;
        start_case("lol_window_flag", RUNNING);
        reach_run(1'b1);
        cycles(2);
        code = trim;
        mark();
        vc_high = 1'b1;
        wait_locked(1'b0, 6, "loss of lock on vc_high");
        cycles(1);
        check("lol", lol, "lol low after the loss");
        cycles(20);
        vc_high = 1'b0;
        reach_run(1'b0);
        check("no_cal", !visited[CAL], "calibrated again");
        check("relocked", locked && trim == code, $sformatf("locked %b, code %0d against %0d", locked, trim, code));
        end_case();
    endtask

    task automatic lol_in_cal();
        start_case("lol_in_cal", RUNNING);
        wait_state(CAL, START_CYCLES, "CAL");
        cycles(120);
        lose_loop();
        cycles(3);
        check("aborted", !en_det && !cmp_az && status_bit(ABORT_BIT) && !cal_done,
              "calibration still running, or cal_abort low, or cal_done high");
        check("code", trim == 5'd16, $sformatf("code %0d during the relock, expected 16", trim));
        mark();
        reach_run(1'b1);
        cycles(2);
        check("recalibrated", visited[CAL] && cal_done && near_ideal(trim) && !status_bit(ABORT_BIT),
              $sformatf("code %0d, cal_done %b", trim, cal_done));
        end_case();
    endtask

    task automatic lol_in_recal();
        logic [4:0] code;
        start_case("lol_in_recal", RUNNING);
        reach_run(1'b1);
        cycles(2);
        code = trim;
        ideal_code = 24.4;
        write_reg(CTRL, RUNNING | RECAL_BIT);
        wait_state(RECAL, 4, "RECAL");
        wait_trim_moved(code, 400);
        mark();
        lose_loop();
        cycles(3);
        check("done", cal_done && status_bit(ABORT_BIT) && !cal_fail,
              $sformatf("cal_done %b, cal_abort %b, cal_fail %b", cal_done, status_bit(ABORT_BIT), cal_fail));
        check("code", trim == code, $sformatf("code %0d during the relock, frozen %0d", trim, code));
        reach_run(1'b0);
        check("no_cal", !visited[CAL], "calibrated again");
        check("relocked", locked && trim == code, $sformatf("code %0d against %0d", trim, code));
        end_case();
    endtask

    task automatic lockcfg();
        logic [7:0] value;
        int         released, rose;
        start_case("lockcfg", RUNNING | BAND_FORCE);
        write_reg(LOCKCFG, 8'h70);
        read_reg(LOCKCFG, value);
        check("readback", value == 8'h70, $sformatf("LOCKCFG 0x%02h, written 0x70", value));
        wait_state(ACQUIRE, START_CYCLES, "ACQUIRE");
        released = cycle;
        wait_locked(1'b1, START_CYCLES, "lock");
        rose = cycle;
        check("run_length", 2 * (rose - released) >= 128 + LOCK_DELAY
                            && 2 * (rose - released) <= 128 + LOCK_DELAY + 24,
              $sformatf("locked %0d reference cycles after the release, run of 128", 2 * (rose - released)));
        write_reg(LOCKCFG, 8'hf2);
        read_reg(LOCKCFG, value);
        check("readback_reset_value", value == 8'hf2, $sformatf("LOCKCFG 0x%02h, written 0xf2", value));
        end_case();
    endtask

    task automatic lol_clear();
        logic [7:0] value;
        start_case("lol_clear", RUNNING);
        reach_run(1'b1);
        flag_pulse();
        reach_run(1'b0);
        read_reg(STATUS, value);
        check("sticky", value[LOL_BIT] && value[LOCKED_BIT], $sformatf("STATUS 0x%02h after the relock", value));
        write_reg(STATUS, 8'h00);
        read_reg(STATUS, value);
        check("kept_by_zero", value[LOL_BIT], $sformatf("STATUS 0x%02h after writing 0", value));
        write_reg(STATUS, 8'h02);
        read_reg(STATUS, value);
        check("cleared", !value[LOL_BIT] && !lol && value[LOCKED_BIT],
              $sformatf("STATUS 0x%02h, lol %b", value, lol));
        end_case();
    endtask

    task automatic trim_force_cal();
        start_case("trim_force_cal", RUNNING);
        write_reg(TRIM, 8'd7);
        wait_state(CAL, START_CYCLES, "CAL");
        cycles(150);
        write_reg(CTRL, RUNNING | TRIM_FORCE);
        cycles(3);
        check("forced", trim == 5'd7 && state == RUN && locked, $sformatf("code %0d, state %0d", trim, state));
        check("left_as_was", !cal_done && !cal_fail && status_bit(ABORT_BIT),
              "cal_done or cal_fail raised, or cal_abort low");
        cycles(40);
        write_reg(CTRL, RUNNING);
        cycles(3);
        check("cleared", trim == 5'd16 && state == RUN && !cal_done,
              $sformatf("code %0d, state %0d, cal_done %b", trim, state, cal_done));
        mark();
        flag_pulse();
        reach_run(1'b1);
        cycles(2);
        check("recalibrated", visited[CAL] && cal_done && near_ideal(trim), $sformatf("code %0d", trim));
        end_case();
    endtask

    task automatic recal_lol_relock();
        start_case("recal_lol_relock", RUNNING | TRIM_FORCE);
        reach_run(1'b0);
        check("no_cal", !visited[CAL], "CAL with trim_force set");
        write_reg(CTRL, RUNNING);
        write_reg(CTRL, RUNNING | RECAL_BIT);
        wait_state(RECAL, 4, "RECAL");
        wait_state(RUN, CAL_CYCLES, "RUN after RECAL");
        cycles(2);
        check("recal_code", near_ideal(trim) && cal_done && !cal_fail, $sformatf("code %0d", trim));
        mark();
        flag_pulse();
        reach_run(1'b0);
        check("straight_to_run", !visited[CAL] && !visited[RECAL], "calibrated again after the relock");
        check("done_held", done_low == 0, $sformatf("cal_done low for %0d cycles", done_low));
        check("relocked", locked && near_ideal(trim), $sformatf("code %0d", trim));
        end_case();
    endtask

    task automatic recal_cut_short();
        logic [4:0] code;
        start_case("recal_cut_short", RUNNING);
        reach_run(1'b1);
        cycles(2);
        code = trim;
        ideal_code = 24.4;
        write_reg(CTRL, RUNNING | RECAL_BIT);
        wait_state(RECAL, 4, "RECAL");
        wait_trim_moved(code, 400);
        cycles(30);
        mark();
        write_reg(CTRL, RUNNING | RELOCK_BIT);
        cycles(3);
        check("done", cal_done && status_bit(ABORT_BIT) && !cal_fail,
              $sformatf("cal_done %b, cal_abort %b, cal_fail %b", cal_done, status_bit(ABORT_BIT), cal_fail));
        check("code", trim == code, $sformatf("code %0d after the cut, frozen %0d", trim, code));
        reach_run(1'b0);
        check("no_cal", !visited[CAL], "calibrated again");
        check("relocked", locked && trim == code, $sformatf("code %0d against %0d", trim, code));
        end_case();
    endtask

    // RECAL and RELOCK one cycle apart: the calibration must not run on during the relock
    task automatic recal_then_relock();
        logic [4:0] code;
        start_case("recal_then_relock", RUNNING);
        reach_run(1'b1);
        cycles(2);
        code = trim;
        ideal_code = 24.4;
        mark();
        @(negedge clk_cfg);
        reg_we    = 1'b1;
        reg_addr  = CTRL;
        reg_wdata = RUNNING | RECAL_BIT;
        @(negedge clk_cfg);
        reg_wdata = RUNNING | RELOCK_BIT;
        @(negedge clk_cfg);
        reg_we      = 1'b0;
        reg_addr    = STATUS;
        write_cycle = cycle;
        wait_state(BIAS, 4, "BIAS after the RELOCK write");
        check("recal_entered", visited[RECAL], "RECAL never entered, so the case tests nothing");
        cycles(3);
        check("done", cal_done && status_bit(ABORT_BIT), "cal_done or cal_abort low");
        reach_run(1'b0);
        check("no_cal", !visited[CAL], "calibrated again");
        check("relocked", locked && trim == code, $sformatf("code %0d against %0d", trim, code));
        end_case();
    endtask

    // Missed phase_ok renewals, the first sampled on a rising or a falling clk_cfg edge: 3 keep
    // lock, 4 drop it
    task automatic misses(input bit falling, input int count, input string name);
        int seen;
        start_case(name, RUNNING | BAND_FORCE | TRIM_FORCE);
        reach_run(1'b0);
        cycles(10);
        if (falling) @(posedge clk_cfg);
        else @(negedge clk_cfg);
        misses_left = count;
        seen = 0;
        for (int i = 0; i < 24 && alive; i++) begin
            @(posedge clk_cfg);
            #2;
            if (!locked && seen == 0) seen = i + 1;
        end
        if (count >= 4) begin
            check("lost", seen != 0 && lol, $sformatf("locked still high 24 cycles after %0d misses", count));
            reach_run(1'b0);
            check("relocked", locked, "no relock");
        end else begin
            check("held", seen == 0 && !lol, $sformatf("lock lost after %0d misses", count));
        end
        end_case();
    endtask

    initial begin
        #2000000000;
        $display("pll_ctrl_tb timeout");
        $finish;
    end

    initial begin
        cold_start();
        relock_write();
        enable_low(BIAS, "enable_low_bias");
        enable_low(SEARCH, "enable_low_search");
        enable_low(ACQUIRE, "enable_low_acquire");
        enable_low(CAL, "enable_low_cal");
        enable_low(RUN, "enable_low_run");
        enable_low(RECAL, "enable_low_recal");
        lol_window_flag();
        lol_in_cal();
        lol_in_recal();
        lockcfg();
        lol_clear();
        trim_force_cal();
        recal_lol_relock();
        recal_cut_short();
        recal_then_relock();
        misses(1'b0, 3, "misses_3_rising");
        misses(1'b1, 3, "misses_3_falling");
        misses(1'b0, 4, "misses_4_rising");
        misses(1'b1, 4, "misses_4_falling");
        $display("pll_ctrl_tb checks %0d failures %0d", checks, failures);
        $finish;
    end
endmodule
