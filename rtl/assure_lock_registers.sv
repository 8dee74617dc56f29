// Register block on the reference clock.
module assure_lock_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] reg_wdata,       // bits 7:5 unused
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0] reg_rdata,

    output logic       enable,
    output logic       standby,
    output logic       calibrate,       // one-cycle pulse
    output logic       track_en,
    output logic       force_codes,
    output logic [3:0] n_code,
    output logic [1:0] icp,
    output logic       band_write,
    output logic       trim_write,
    output logic       div_write,       // a write that changes n_code
    output logic       lock_lost_clear,

    input  logic [3:0] band,
    input  logic [6:0] trim,
    input  logic       locked,
    input  logic       lock_lost,
    input  logic       cal_fail,
    input  logic       trim_end,
    input  logic       ref_lost,
    input  logic [2:0] state
);

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_DIV    = 3'd1;
    localparam logic [2:0] ADDR_PUMP   = 3'd2;
    localparam logic [2:0] ADDR_BAND   = 3'd3;
    localparam logic [2:0] ADDR_TRIM   = 3'd4;
    localparam logic [2:0] ADDR_STATUS = 3'd5;

    // WRITE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            standby     <= 1'b0;
            calibrate   <= 1'b0;
            track_en    <= 1'b0;
            force_codes <= 1'b0;
            n_code      <= '0;
            icp         <= 2'd1;
        end else begin
            calibrate <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        enable      <= reg_wdata[0];
                        standby     <= reg_wdata[1];
                        calibrate   <= reg_wdata[2];
                        track_en    <= reg_wdata[3];
                        force_codes <= reg_wdata[4];
                    end
                    ADDR_DIV:  n_code <= reg_wdata[3:0];
                    ADDR_PUMP: icp    <= reg_wdata[1:0];
                    default: ;
                endcase
            end
        end
    end

    // Forced codes take the written value only while force_codes is already set.
    assign band_write      = reg_we && reg_addr == ADDR_BAND && force_codes;
    assign trim_write      = reg_we && reg_addr == ADDR_TRIM && force_codes;
    assign div_write       = reg_we && reg_addr == ADDR_DIV && reg_wdata[3:0] != n_code;
    assign lock_lost_clear = reg_we && reg_addr == ADDR_STATUS && reg_wdata[1];

    // READ
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {3'b000, force_codes, track_en, 1'b0, standby, enable};
            ADDR_DIV:    reg_rdata = {4'b0000, n_code};
            ADDR_PUMP:   reg_rdata = {6'b000000, icp};
            ADDR_BAND:   reg_rdata = {4'b0000, band};
            ADDR_TRIM:   reg_rdata = {1'b0, trim};
            ADDR_STATUS: reg_rdata = {state, ref_lost, trim_end, cal_fail, lock_lost, locked};
            default:     reg_rdata = 8'h00;
        endcase
    end

endmodule
