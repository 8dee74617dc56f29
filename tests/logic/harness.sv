// Cocotb harness: the logic with reference, fdiv and comparator inputs scheduled one reference period ahead.
`timescale 1ps / 1ps

module logic_harness (
    input  logic         rst_n,
    input  logic         reg_we,
    input  logic [2:0]   reg_addr,
    input  logic [7:0]   reg_wdata,
    input  logic [171:0] schedule,
    output logic [33:0]  outputs,
    output logic [31:0]  lost_after      // fdiv edges after the last reference edge when ref_lost rose
);

    localparam int SLOTS = 4;
    localparam int EXTRA = 23 + 33 * SLOTS;
    localparam int PULSE = 4000;

    // SCHEDULE FIELDS
    // [0] step toggle, [1] reference edge at the end of the step, [6:2] comparators and phase_ok,
    // [22:7] comparator update time, per slot {valid, rise[15:0], fall[15:0]}, then an extra reference
    // pulse {rise[15:0], valid} in the low half of the period
    logic ref_clk = 1'b0;
    logic fdiv = 1'b0;
    logic phase_ok = 1'b0, track_lo = 1'b0, track_hi = 1'b0, range_lo = 1'b0, range_hi = 1'b0;

    wire [7:0] reg_rdata;
    wire       locked, lock_lost;
    wire [3:0] band;
    wire [6:0] trim;
    wire [1:0] icp;
    wire [3:0] n_code;
    wire       pd, bias_pd, settle, cp_en, pfd_en, preset_mid, div_rst_n;

    assure_lock_logic dut (
        .\ref       (ref_clk),
        .rst_n     (rst_n),
        .fdiv      (fdiv),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .locked    (locked),
        .lock_lost (lock_lost),
        .track_lo  (track_lo),
        .track_hi  (track_hi),
        .range_lo  (range_lo),
        .range_hi  (range_hi),
        .phase_ok  (phase_ok),
        .band      (band),
        .trim      (trim),
        .icp       (icp),
        .n_code    (n_code),
        .pd        (pd),
        .bias_pd   (bias_pd),
        .settle    (settle),
        .cp_en     (cp_en),
        .pfd_en    (pfd_en),
        .preset_mid(preset_mid),
        .div_rst_n (div_rst_n)
    );

    assign outputs = {reg_rdata, band, trim, icp, n_code, pd, bias_pd, settle, cp_en, pfd_en,
                      preset_mid, div_rst_n, locked, lock_lost};

    // STEP
    // The step starts 1 ps after a reference edge, so every delay here is short by that 1 ps.
    localparam int PERIOD = 31250;

    always @(schedule) begin
        ref_clk <= #(PERIOD / 2 - 1) 1'b0;
        if (schedule[1]) ref_clk <= #(PERIOD - 1) 1'b1;
        if (schedule[EXTRA]) begin
            ref_clk <= #(schedule[EXTRA + 1 +: 16]) 1'b1;
            ref_clk <= #(schedule[EXTRA + 1 +: 16] + PULSE) 1'b0;
        end
        {phase_ok, track_lo, track_hi, range_lo, range_hi} <= #(schedule[22:7]) schedule[6:2];
        for (int slot = 0; slot < SLOTS; slot++) begin
            if (schedule[23 + 33 * slot + 32]) begin
                fdiv <= #(schedule[23 + 33 * slot + 16 +: 16]) 1'b1;
                fdiv <= #(schedule[23 + 33 * slot +: 16]) 1'b0;
            end
        end
    end

    // REFERENCE-LOSS MONITOR
    integer fdiv_since_ref = 0;
    always @(posedge ref_clk) fdiv_since_ref = 0;
    always @(posedge fdiv) fdiv_since_ref = fdiv_since_ref + 1;
    initial lost_after = 0;
    always @(posedge dut.ref_lost) lost_after = fdiv_since_ref;

endmodule
