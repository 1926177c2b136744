// d_cosim wrapper of pll_ctrl: one input vector and the outputs in two vectors
// of at most 32 bits, because ngspice's Verilator shim reads each port through an
// int-sized shift. Bits are listed most significant first, as d_cosim connects them.
module pll_ctrl_cosim (
    input  wire [18:0] inputs,
    output wire [31:0] outputs,
    output wire [0:0]  rdata_low
);
    wire [7:0] reg_rdata;

    pll_ctrl core (
        .clk_cfg  (inputs[18]),
        .rst_n    (inputs[17]),
        .fb       (inputs[16]),
        .phase_ok (inputs[15]),
        .vc_low   (inputs[14]),
        .vc_high  (inputs[13]),
        .cmp_out  (inputs[12]),
        .reg_we   (inputs[11]),
        .reg_addr (inputs[10:8]),
        .reg_wdata(inputs[7:0]),
        .reg_rdata(reg_rdata),
        .band     (outputs[31:28]),
        .trim     (outputs[27:23]),
        .en_bias  (outputs[22]),
        .en_vco   (outputs[21]),
        .en_div   (outputs[20]),
        .en_cp    (outputs[19]),
        .clamp    (outputs[18]),
        .en_det   (outputs[17]),
        .det_chop (outputs[16]),
        .cmp_clk  (outputs[15]),
        .cmp_az   (outputs[14]),
        .locked   (outputs[13]),
        .lol      (outputs[12]),
        .cal_done (outputs[11]),
        .cal_fail (outputs[10]),
        .state    (outputs[9:7])
    );

    assign outputs[6:0]  = reg_rdata[7:1];
    assign rdata_low[0]  = reg_rdata[0];
endmodule
