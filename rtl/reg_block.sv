// Register port on clk_cfg: control bits, status, forced values and lock settings
module reg_block (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             we,
    input  logic [2:0]       addr,
    input  logic [7:0]       wdata,
    output logic [7:0]       rdata,

    output logic             enable,
    output logic             auto_relock,
    output logic             band_force,
    output logic             trim_force,
    output logic             recal_request,
    output logic             relock_request,
    output logic [3:0]       band_value,
    output logic [4:0]       trim_value,
    output logic [3:0]       run_field,
    output logic [3:0]       tolerance,
    output logic             lol,

    input  logic             lol_event,
    input  logic             locked,
    input  logic             cal_done,
    input  logic             cal_fail,
    input  logic             cal_aborted,
    input  logic             vc_low,
    input  logic             vc_high,
    input  logic [2:0]       state,
    input  logic [3:0]       band,
    input  logic [4:0]       trim,
    input  logic signed [7:0] count
);
    // Addresses
    localparam logic [2:0] CTRL    = 3'd0;
    localparam logic [2:0] STATUS  = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] TRIM    = 3'd3;
    localparam logic [2:0] LOCKCFG = 3'd4;
    localparam logic [2:0] COUNT   = 3'd5;
    localparam logic [2:0] STATE   = 3'd6;

    logic write_ctrl, write_status;

    assign write_ctrl   = we && (addr == CTRL);
    assign write_status = we && (addr == STATUS);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable         <= 1'b1;
            auto_relock    <= 1'b1;
            band_force     <= 1'b0;
            trim_force     <= 1'b0;
            recal_request  <= 1'b0;
            relock_request <= 1'b0;
            band_value     <= 4'd8;
            trim_value     <= 5'd16;
            run_field      <= 4'd15;
            tolerance      <= 4'd2;
            lol            <= 1'b0;
        end else begin
            recal_request  <= write_ctrl && wdata[1];
            relock_request <= write_ctrl && wdata[2];
            if (write_ctrl) begin
                enable      <= wdata[0];
                auto_relock <= wdata[3];
                band_force  <= wdata[4];
                trim_force  <= wdata[5];
            end
            if (we && addr == BAND) band_value <= wdata[3:0];
            if (we && addr == TRIM) trim_value <= wdata[4:0];
            if (we && addr == LOCKCFG) begin
                run_field <= wdata[7:4];
                tolerance <= wdata[3:0];
            end

            // Sticky, cleared by writing 1; a new loss wins over the clear
            if (lol_event) lol <= 1'b1;
            else if (write_status && wdata[1]) lol <= 1'b0;
        end
    end

    // Read data, registered
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CTRL:    rdata <= {2'b00, trim_force, band_force, auto_relock, 2'b00, enable};
                STATUS:  rdata <= {1'b0, cal_aborted, vc_high, vc_low, cal_fail, cal_done, lol, locked};
                BAND:    rdata <= {4'b0000, band};
                TRIM:    rdata <= {3'b000, trim};
                LOCKCFG: rdata <= {run_field, tolerance};
                COUNT:   rdata <= count;
                STATE:   rdata <= {5'b00000, state};
                default: rdata <= '0;
            endcase
        end
    end
endmodule
