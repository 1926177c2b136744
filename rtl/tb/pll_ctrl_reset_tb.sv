// Reset test: every output of pll_ctrl must be 0 or 1 from the first reset onwards
`timescale 1ps / 1ps
module pll_ctrl_reset_tb;
    logic       clk_cfg  = 1'b0;
    logic       rst_n    = 1'b1;
    logic       fb       = 1'b0;
    logic       phase_ok = 1'b0;
    logic       vc_low   = 1'b0;
    logic       vc_high  = 1'b0;
    logic       cmp_out  = 1'b0;
    logic       reg_we   = 1'b0;
    logic [2:0] read_addr = 3'd0;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata = 8'd0;

    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic [4:0] trim;
    logic       en_bias, en_vco, en_div, en_cp, clamp, en_det, det_chop, cmp_clk, cmp_az;
    logic       locked, lol, cal_done, cal_fail;
    logic [2:0] state;

    assign reg_addr = reg_we ? 3'd0 : read_addr;

    pll_ctrl dut (.*);

    // Outputs as one vector, most significant first as in the d_cosim wrapper
    logic [32:0] outputs;
    assign outputs = {band, trim, en_bias, en_vco, en_div, en_cp, clamp, en_det, det_chop,
                      cmp_clk, cmp_az, locked, lol, cal_done, cal_fail, state, reg_rdata};

    // clk_cfg at 78.125 MHz, fb near 156.25 MHz once the VCO is enabled
    always #6400 clk_cfg = ~clk_cfg;

    always begin
        if (en_vco) begin
            #3195 fb = 1'b1;
            #3195 fb = 1'b0;
        end else begin
            #1000;
        end
    end

    // Pseudo-random levels on the analog inputs, with phase_ok mostly high after the clamp
    logic [15:0] lfsr = 16'hace1;
    always @(posedge clk_cfg) begin
        lfsr     <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        phase_ok <= !clamp && en_cp && (lfsr[3:0] != 4'd0);
        cmp_out  <= lfsr[5];
        read_addr <= read_addr + 3'd1;
    end

    // Unknown bits, each counted once
    logic [32:0] seen_unknown = '0;
    logic        armed = 1'b0;
    integer      samples = 0;

    task automatic check();
        if (armed) begin
            samples = samples + 1;
            for (int i = 0; i < 33; i++)
                if ($isunknown(outputs[i])) seen_unknown[i] = 1'b1;
        end
    endtask

    always @(posedge clk_cfg or negedge clk_cfg) #1 check();
    always @(outputs) #1 check();

    // Reset at power-up, a RECAL write, then reset again in the middle of the run
    initial begin
        #3000 rst_n = 1'b0;
        #1 armed = 1'b1;
        check();
        #97000 rst_n = 1'b1;
        #14000000;

        @(negedge clk_cfg);
        reg_we    = 1'b1;
        reg_wdata = 8'b0000_1011;
        @(negedge clk_cfg);
        reg_we    = 1'b0;
        #3000000;

        #3217 rst_n = 1'b0;
        #51111 rst_n = 1'b1;
        #20000000;

        $display("reset_tb samples %0d", samples);
        for (int i = 32; i >= 0; i--)
            if (seen_unknown[i]) $display("reset_tb unknown output bit %0d", i);
        $display("reset_tb unknown_bits %0d", $countones(seen_unknown));
        $finish;
    end
endmodule
