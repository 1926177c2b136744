// Unit test of lock_monitor's miss and drift rules, one printed line per check
`timescale 1ps / 1ps
module lock_monitor_tb;
    localparam int PERIOD = 12800;
    localparam int WINDOW = 256;

    logic       clk        = 1'b0;
    logic       reset_n    = 1'b0;
    logic       phase_ok   = 1'b1;
    logic       vc_low     = 1'b0;
    logic       vc_high    = 1'b0;
    logic [9:0] fb_count   = '0;
    logic       run_enable = 1'b0;
    logic       watch      = 1'b0;
    logic [3:0] tolerance  = 4'd2;

    logic [8:0]        run_length;
    logic              lost;
    logic signed [7:0] drift;

    lock_monitor dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Feedback at the reference, two counts a clk cycle, with extra counts on request
    integer extra = 0;
    always @(negedge clk) begin
        fb_count <= fb_count + 10'(2 + extra);
        extra = 0;
    end

    // lost as the sequencer sees it, on rising edges
    logic seen_lost = 1'b0;
    logic seen_unknown = 1'b0;
    always @(posedge clk) begin
        if ($isunknown(lost)) seen_unknown <= 1'b1;
        else if (lost) seen_lost <= 1'b1;
    end

    integer checks = 0;
    integer failures = 0;

    task automatic check(input string name, input logic ok, input string detail);
        checks = checks + 1;
        if (ok) begin
            $display("lock_monitor_tb check %s pass", name);
        end else begin
            failures = failures + 1;
            $display("lock_monitor_tb check %s FAIL %s", name, detail);
        end
    endtask

    // phase_ok changes a quarter period after a clk edge, so exactly one edge samples each
    // value: a value set after a falling edge is a rising-edge sample, and the other way round
    task automatic next_slot(input logic rising_sample);
        if (rising_sample) @(negedge clk);
        else @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic send(input logic ok);
        @(clk);
        #(PERIOD / 4);
        phase_ok = ok;
    endtask

    task automatic good_cycles(input int count);
        repeat (2 * count) send(1'b1);
    endtask

    function automatic string edge_name(input logic rising);
        if (rising) return "rising";
        return "falling";
    endfunction

    function automatic string outcome(input logic seen);
        if (seen) return "rose";
        return "stayed low";
    endfunction

    // A run of misses from a sample taken on the given edge, then good samples
    task automatic miss_run(input string name, input int misses, input logic rising_first,
                            input logic expect_lost);
        good_cycles(8);
        seen_lost = 1'b0;
        next_slot(rising_first);
        phase_ok = 1'b0;
        repeat (misses - 1) send(1'b0);
        good_cycles(12);
        check(name, seen_lost == expect_lost && !seen_unknown,
              $sformatf("%0d misses from a %s-edge sample: lost %s", misses,
                        edge_name(rising_first), outcome(seen_lost)));
    endtask

    // Drift windows from the rise of watch, with extra counts placed mid-window
    task automatic restart_watch();
        @(posedge clk);
        #1 watch = 1'b0;
        repeat (4) @(posedge clk);
        #1 watch = 1'b1;
        seen_lost = 1'b0;
    endtask

    task automatic drift_window(input int counts);
        repeat (WINDOW / 2) @(posedge clk);
        #1 extra = counts;
        repeat (WINDOW / 2) @(posedge clk);
    endtask

    initial begin
        #(PERIOD + 1000) reset_n = 1'b1;
        good_cycles(20);
        run_enable = 1'b1;
        good_cycles(20);
        watch = 1'b1;

        // Miss rule at both edge alignments
        miss_run("misses_4_rising", 4, 1'b1, 1'b1);
        miss_run("misses_4_falling", 4, 1'b0, 1'b1);
        miss_run("misses_3_rising", 3, 1'b1, 1'b0);
        miss_run("misses_3_falling", 3, 1'b0, 1'b0);
        miss_run("misses_5_rising", 5, 1'b1, 1'b1);
        good_cycles(8);

        // Drift rule at the tolerance of 2 counts: one count less holds, the second count
        // in a later window trips it, in either direction
        restart_watch();
        drift_window(1);
        drift_window(0);
        drift_window(0);
        check("drift_plus_1", !seen_lost && !seen_unknown && drift == 8'sd1,
              $sformatf("drift %0d after +1 count, lost %s", drift, outcome(seen_lost)));
        drift_window(1);
        repeat (4) @(posedge clk);
        check("drift_plus_2", seen_lost && !seen_unknown && drift == 8'sd2,
              $sformatf("drift %0d after +2 counts in two windows, lost %s", drift,
                        outcome(seen_lost)));

        restart_watch();
        drift_window(-1);
        drift_window(0);
        drift_window(0);
        check("drift_minus_1", !seen_lost && !seen_unknown && drift == -8'sd1,
              $sformatf("drift %0d after -1 count, lost %s", drift, outcome(seen_lost)));
        drift_window(-1);
        repeat (4) @(posedge clk);
        check("drift_minus_2", seen_lost && !seen_unknown && drift == -8'sd2,
              $sformatf("drift %0d after -2 counts in two windows, lost %s", drift,
                        outcome(seen_lost)));

        restart_watch();
        drift_window(2);
        repeat (4) @(posedge clk);
        check("drift_plus_2_one_window", seen_lost && !seen_unknown,
              $sformatf("drift %0d after +2 counts in one window, lost %s", drift,
                        outcome(seen_lost)));

        $display("lock_monitor_tb checks %0d failures %0d", checks, failures);
        $finish;
    end
endmodule
