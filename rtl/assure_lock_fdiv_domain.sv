// Divided-clock domain: fdiv edge counter and reference-loss watchdog.
module assure_lock_fdiv_domain (
    input  logic       fdiv,
    input  logic       rst_n,
    input  logic [3:0] ref_gray,      // reference cycle count, Gray code
    output logic [7:0] fdiv_gray,     // fdiv edge count, Gray code
    output logic       ref_lost
);

    // The flag rises by the eighth fdiv edge after the last reference edge: up to
    // three edges in the synchroniser, one to register the change, four silent.
    // A false flag needs fdiv above four times the reference.
    localparam logic [2:0] SILENT_LIMIT = 3'd4;

    logic       fdiv_rst_n;
    logic [7:0] count;
    logic [3:0] ref_seen;
    logic [3:0] ref_last;
    logic [2:0] silent;

    assure_lock_reset_sync fdiv_reset (
        .clk   (fdiv),
        .arst_n(rst_n),
        .rst_n (fdiv_rst_n)
    );

    // EDGE COUNTER
    always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            count     <= '0;
            fdiv_gray <= '0;
        end else begin
            count     <= count + 8'd1;
            fdiv_gray <= (count + 8'd1) ^ ((count + 8'd1) >> 1);
        end
    end

    // WATCHDOG
    assure_lock_sync #(.WIDTH(4)) ref_sync (
        .clk  (fdiv),
        .rst_n(fdiv_rst_n),
        .d    (ref_gray),
        .q    (ref_seen)
    );

    always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            ref_last <= '0;
            silent   <= '0;
            ref_lost <= 1'b0;
        end else begin
            ref_last <= ref_seen;
            if (ref_seen != ref_last) begin
                silent   <= '0;
                ref_lost <= 1'b0;
            end else if (silent != SILENT_LIMIT) begin
                silent <= silent + 3'd1;
                if (silent == SILENT_LIMIT - 3'd1) ref_lost <= 1'b1;
            end
        end
    end

endmodule
