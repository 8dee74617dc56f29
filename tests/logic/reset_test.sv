// Reset test: every output bit of the logic must be known from reset onwards.
`timescale 1ps / 1ps

module reset_test;

    localparam int REF_HALF  = 15625;
    localparam int FDIV_HALF = 16100;

    logic       ref_clk = 1'b0;
    logic       fdiv = 1'b0;
    logic       rst_n = 1'b0;
    logic       reg_we = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'h00;

    wire  [7:0] reg_rdata;
    wire        locked, lock_lost;
    wire  [3:0] band;
    wire  [6:0] trim;
    wire  [1:0] icp;
    wire  [3:0] n_code;
    wire        pd, bias_pd, settle, cp_en, pfd_en, preset_mid, div_rst_n;

    int unknown_outputs = 0;
    int samples = 0;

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
        .track_lo  (1'b0),
        .track_hi  (1'b0),
        .range_lo  (1'b0),
        .range_hi  (1'b0),
        .phase_ok  (1'b0),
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

    wire [44:0] outputs = {reg_rdata, locked, lock_lost, band, trim, icp, n_code,
                           pd, bias_pd, settle, cp_en, pfd_en, preset_mid, div_rst_n, 3'b000, 8'h00};

    always #(REF_HALF) ref_clk = !ref_clk;
    always #(FDIV_HALF) fdiv = !fdiv;

    // CHECK ON EVERY FALLING REFERENCE EDGE
    task automatic check();
        for (int i = 0; i < $bits(outputs); i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
        end
        samples++;
    endtask

    initial begin
        #(REF_HALF / 2);
        rst_n = 1'b0;
        repeat (2) @(negedge ref_clk);
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge ref_clk);
            reg_addr = 3'(cycle);
            #1 check();
        end
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 128; cycle++) begin
            @(negedge ref_clk);
            reg_addr = 3'(cycle);
            #1 check();
        end
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
