// Reference-domain logic of the clock generator: sequencing, band search, lock, tracking, standby and registers.
module assure_lock_logic (
    input  logic       \ref ,        // reference clock; ref is a keyword in SystemVerilog
    input  logic       rst_n,
    input  logic       fdiv,

    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       locked,
    output logic       lock_lost,

    input  logic       track_lo,
    input  logic       track_hi,
    input  logic       range_lo,
    input  logic       range_hi,
    input  logic       phase_ok,

    output logic [3:0] band,
    output logic [6:0] trim,
    output logic [1:0] icp,
    output logic [3:0] n_code,
    output logic       pd,
    output logic       bias_pd,
    output logic       settle,
    output logic       cp_en,
    output logic       pfd_en,
    output logic       preset_mid,
    output logic       div_rst_n
);

    logic       ref_clk;
    logic       ref_rst_n;
    logic [3:0] ref_count;
    logic [3:0] ref_gray;
    logic [7:0] fdiv_gray;
    logic [7:0] fdiv_gray_sync;
    logic [7:0] fdiv_count;
    logic       ref_lost_fdiv;
    logic       ref_lost_clear_n;
    logic       ref_present;
    logic       ref_lost;
    logic [4:0] analog_sync;

    logic enable, standby, calibrate, track_en, force_codes;
    logic band_write, trim_write, div_write, lock_lost_clear;
    logic cal_fail, trim_end;
    logic [2:0] state;
    logic seq_cp_en, seq_pfd_en, seq_locked, acquiring;
    logic [1:0] icp_setting;

    assign ref_clk = \ref ;

    // RESET
    assure_lock_reset_sync ref_reset (
        .clk   (ref_clk),
        .arst_n(rst_n),
        .rst_n (ref_rst_n)
    );

    // REFERENCE COUNT FOR THE WATCHDOG
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 4'd1;
            ref_gray  <= (ref_count + 4'd1) ^ ((ref_count + 4'd1) >> 1);
        end
    end

    // FDIV DOMAIN
    assure_lock_fdiv_domain fdiv_domain (
        .fdiv     (fdiv),
        .rst_n    (rst_n),
        .ref_gray (ref_gray),
        .fdiv_gray(fdiv_gray),
        .ref_lost (ref_lost_fdiv)
    );

    assure_lock_sync #(.WIDTH(8)) fdiv_count_sync (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (fdiv_gray),
        .q    (fdiv_gray_sync)
    );

    always_comb begin
        for (int i = 0; i < 8; i++) fdiv_count[i] = ^(fdiv_gray_sync >> i);
    end

    // The loss flag clears the synchroniser asynchronously, so it gates the pump,
    // the detector and locked without waiting for a reference edge that may never come.
    assign ref_lost_clear_n = rst_n && !ref_lost_fdiv;

    assure_lock_reset_sync ref_lost_sync (
        .clk   (ref_clk),
        .arst_n(ref_lost_clear_n),
        .rst_n (ref_present)
    );

    assign ref_lost = !ref_present;

    // COMPARATORS AND PHASE
    assure_lock_sync #(.WIDTH(5)) analog_inputs (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    ({phase_ok, track_lo, track_hi, range_lo, range_hi}),
        .q    (analog_sync)
    );

    // REGISTERS
    assure_lock_registers registers (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .reg_we         (reg_we),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_rdata      (reg_rdata),
        .enable         (enable),
        .standby        (standby),
        .calibrate      (calibrate),
        .track_en       (track_en),
        .force_codes    (force_codes),
        .n_code         (n_code),
        .icp            (icp_setting),
        .band_write     (band_write),
        .trim_write     (trim_write),
        .div_write      (div_write),
        .lock_lost_clear(lock_lost_clear),
        .band           (band),
        .trim           (trim),
        .locked         (locked),
        .lock_lost      (lock_lost),
        .cal_fail       (cal_fail),
        .trim_end       (trim_end),
        .ref_lost       (ref_lost),
        .state          (state)
    );

    // SEQUENCER
    assure_lock_sequencer sequencer (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .enable         (enable),
        .standby        (standby),
        .calibrate      (calibrate),
        .track_en       (track_en),
        .force_codes    (force_codes),
        .band_write     (band_write),
        .trim_write     (trim_write),
        .div_write      (div_write),
        .lock_lost_clear(lock_lost_clear),
        .reg_wdata      (reg_wdata[6:0]),
        .fdiv_count     (fdiv_count),
        .phase_ok       (analog_sync[4]),
        .track_lo       (analog_sync[3]),
        .track_hi       (analog_sync[2]),
        .range_lo       (analog_sync[1]),
        .range_hi       (analog_sync[0]),
        .ref_lost       (ref_lost),
        .band           (band),
        .trim           (trim),
        .pd             (pd),
        .bias_pd        (bias_pd),
        .settle         (settle),
        .cp_en          (seq_cp_en),
        .pfd_en         (seq_pfd_en),
        .preset_mid     (preset_mid),
        .div_rst_n      (div_rst_n),
        .locked         (seq_locked),
        .acquiring      (acquiring),
        .lock_lost      (lock_lost),
        .cal_fail       (cal_fail),
        .trim_end       (trim_end),
        .status_state   (state)
    );

    // OUTPUT GATING
    assign cp_en  = seq_cp_en && !ref_lost;
    assign pfd_en = seq_pfd_en && !ref_lost;
    assign locked = seq_locked && !ref_lost;

    // The pump runs at its top code until lock is declared, so that the loop pulls in faster after
    // a start, a standby exit or a reference return. Lock holds the register's code.
    assign icp = acquiring ? 2'd3 : icp_setting;

endmodule
