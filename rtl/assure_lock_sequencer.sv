// Start-up sequencer, band search, lock detector, drift tracking and standby.
module assure_lock_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       standby,
    input  logic       calibrate,
    input  logic       track_en,
    input  logic       force_codes,
    input  logic       band_write,
    input  logic       trim_write,
    input  logic       div_write,
    input  logic       lock_lost_clear,
    input  logic [6:0] reg_wdata,

    input  logic [7:0] fdiv_count,    // synchronised, binary
    input  logic       phase_ok,
    input  logic       track_lo,
    input  logic       track_hi,
    input  logic       range_lo,
    input  logic       range_hi,
    input  logic       ref_lost,

    output logic [3:0] band,
    output logic [6:0] trim,
    output logic       pd,
    output logic       bias_pd,
    output logic       settle,
    output logic       cp_en,
    output logic       pfd_en,
    output logic       preset_mid,
    output logic       div_rst_n,
    output logic       locked,
    output logic       acquiring,
    output logic       lock_lost,
    output logic       cal_fail,
    output logic       trim_end,
    output logic [2:0] status_state
);

    // TIMING
    localparam logic [6:0] BIAS_CYCLES   = 7'd48;   // 1.5 us, bias settles in about 1 us
    localparam logic [6:0] SETTLE_CYCLES = 7'd13;   // 406 ns of settle bypass and preset
    localparam logic [6:0] ARM_CYCLES    = 7'd1;
    localparam logic [6:0] COUNT_START   = 7'd4;
    localparam logic [6:0] COUNT_END     = 7'd68;   // 64 reference cycles after the start
    localparam logic [7:0] TARGET        = 8'd64;
    localparam logic [4:0] LOCK_CYCLES   = 5'd16;
    localparam logic [8:0] ACQUIRE_LIMIT = 9'd256;  // 8 us, over three times the slowest acquisition
    localparam logic [2:0] PHASE_LIMIT   = 3'd4;    // cycles of phase_ok low in a row that make a loss
    localparam logic [5:0] TRACK_WAIT    = 6'd63;   // 64 cycles after each trim step
    localparam logic [6:0] TRIM_MID      = 7'd64;
    localparam logic [6:0] TRIM_MAX      = 7'd127;

    typedef enum logic [3:0] {
        OFF,
        BIAS,
        SETTLE,
        SEARCH,
        ARM,
        ACQUIRE,
        LOCKED,
        STANDBY,
        FAIL
    } state_t;

    state_t      state, state_next;
    logic [6:0]  timer;
    logic        search_needed;

    // search
    logic [1:0]  search_bit;
    logic        final_count;
    logic [3:0]  result;
    logic [7:0]  count_start;
    logic [3:0]  band_a;
    logic [7:0]  count_a;

    // lock
    logic [7:0]  fdiv_last;
    logic [4:0]  qualified;
    logic signed [9:0] balance;
    logic [5:0]  holdoff;
    logic [8:0]  acquire_cycles;
    logic [2:0]  phase_low;
    logic        retried;         // the last search followed a time-out in acquire

    // COUNTS
    logic [7:0]  window_count;
    logic [7:0]  delta;
    logic signed [9:0] balance_next;
    logic        balance_ok;

    assign window_count = fdiv_count - count_start;
    assign delta        = fdiv_count - fdiv_last;
    assign balance_next = balance + 10'sd1 - $signed({2'b00, delta});
    assign balance_ok   = balance_next >= -10'sd1 && balance_next <= 10'sd1;

    // SEARCH DECISION
    logic [7:0] error_a, error_b, best_error, band_step;
    logic [3:0] best_band;
    logic       search_fails;
    logic       kept;
    logic [3:0] result_next;
    logic [3:0] neighbour;

    function automatic logic [7:0] distance(input logic [7:0] x, input logic [7:0] y);
        return x >= y ? x - y : y - x;
    endfunction

    assign kept        = window_count >= TARGET;
    assign result_next = kept ? band : result;
    assign neighbour   = kept ? (band == 4'd15 ? 4'd14 : band + 4'd1) : result;

    assign error_a      = distance(count_a, TARGET);
    assign error_b      = distance(window_count, TARGET);
    assign best_band    = error_a <= error_b ? band_a : band;
    assign best_error   = error_a <= error_b ? error_a : error_b;
    assign band_step    = distance(count_a, window_count);
    assign search_fails = {best_error, 1'b0} > {1'b0, band_step};

    // LOSS OF LOCK
    // With forced codes and tracking off the trim cannot move, so either range comparator is its end.
    logic trim_fixed, trim_stuck, phase_lost, loses_lock;
    assign trim_fixed = force_codes && !track_en;
    assign trim_stuck = (range_hi && (trim == TRIM_MAX || trim_fixed))
                     || (range_lo && (trim == 7'd0 || trim_fixed));
    assign phase_lost = !phase_ok && phase_low == PHASE_LIMIT - 3'd1;
    assign loses_lock = !balance_ok || trim_stuck || phase_lost;

    logic qualifies, timed_out;
    assign qualifies = phase_ok && balance_ok && qualified == LOCK_CYCLES - 5'd1;
    assign timed_out = acquire_cycles == ACQUIRE_LIMIT - 9'd1;

    // USER RESTARTS
    // A calibrate in bias or standby, or a DIV write in standby, is kept for the search that follows.
    logic calibrate_accepted, calibrate_kept, div_accepted, div_kept;
    logic restart;
    assign calibrate_accepted = enable && calibrate
                             && state != OFF && state != BIAS && state != STANDBY;
    assign calibrate_kept     = enable && calibrate && (state == BIAS || state == STANDBY);
    assign div_accepted       = enable && div_write
                             && state != OFF && state != BIAS && state != STANDBY;
    assign div_kept           = enable && div_write && state == STANDBY;
    assign restart            = calibrate_accepted || div_accepted;

    // SEARCH REQUESTS
    logic search_next, search_load;
    always_comb begin
        search_next = search_needed;
        if (state == OFF && state_next == BIAS)
            search_next = !force_codes || calibrate;
        else if (calibrate_accepted || calibrate_kept)
            search_next = 1'b1;
        else if ((div_accepted || div_kept) && !force_codes)
            search_next = 1'b1;
        else if (state_next == SETTLE && !force_codes
                 && ((state == ACQUIRE && timed_out) || (state == LOCKED && trim_stuck)))
            search_next = 1'b1;
        else if (state == SEARCH && (state_next == ARM || state_next == FAIL))
            search_next = 1'b0;
    end

    // The search's first band and mid trim go out on the edge that starts settle, so the static
    // lines take the new trim through the bypass and not through the filter during the counts.
    // A search asked for in settle loads them and starts settle again.
    assign search_load = enable && state_next == SETTLE && search_next
                      && !(state == SETTLE && search_needed);

    // A reference loss seen in lock is a loss of lock as well.
    logic lost_event;
    assign lost_event = enable && state == LOCKED && !restart && !standby
                     && (loses_lock || ref_lost);

    // NEXT STATE
    always_comb begin
        state_next = state;
        if (!enable) begin
            state_next = OFF;
        end else begin
            case (state)
                OFF:     state_next = BIAS;
                BIAS:    if (timer == BIAS_CYCLES - 7'd1) state_next = SETTLE;
                SETTLE:  if (timer >= SETTLE_CYCLES - 7'd1 && !ref_lost) begin
                             if (search_needed) state_next = SEARCH;
                             else state_next = ARM;
                         end
                SEARCH:  if (ref_lost) begin
                             state_next = SETTLE;
                         end else if (final_count && timer == COUNT_END) begin
                             if (search_fails) state_next = FAIL;
                             else state_next = ARM;
                         end
                ARM:     if (timer == ARM_CYCLES - 7'd1) state_next = ACQUIRE;
                ACQUIRE: if (qualifies) state_next = LOCKED;
                         else if (timed_out && (force_codes || retried)) state_next = FAIL;
                         else if (timed_out) state_next = SETTLE;
                LOCKED:  if (trim_stuck && force_codes) state_next = FAIL;
                         else if (trim_stuck) state_next = SETTLE;
                         else if (loses_lock) state_next = ACQUIRE;
                STANDBY: if (!standby) state_next = SETTLE;
                FAIL:    ;
                default: state_next = OFF;
            endcase

            if (restart)
                state_next = SETTLE;
            else if (standby && (state == ARM || state == ACQUIRE || state == LOCKED))
                state_next = STANDBY;
            else if (ref_lost && (state == ARM || state == ACQUIRE || state == LOCKED))
                state_next = SETTLE;
        end
    end

    // STATE AND COUNTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OFF;
            timer         <= '0;
            search_needed <= 1'b1;
            search_bit    <= '0;
            final_count   <= 1'b0;
            result        <= '0;
            count_start   <= '0;
            band_a        <= '0;
            count_a       <= '0;
            fdiv_last     <= '0;
            qualified     <= '0;
            balance       <= '0;
            holdoff       <= '0;
            acquire_cycles <= '0;
            phase_low     <= '0;
            retried       <= 1'b0;
            band          <= 4'd8;
            trim          <= TRIM_MID;
            lock_lost     <= 1'b0;
            cal_fail      <= 1'b0;
            trim_end      <= 1'b0;
        end else begin
            state     <= state_next;
            fdiv_last <= fdiv_count;
            if (state_next != state || search_load) timer <= '0;
            else if (timer != 7'd127) timer <= timer + 7'd1;

            search_needed <= search_next;

            if (state == OFF || restart || calibrate_kept || div_kept || state_next == LOCKED)
                retried <= 1'b0;
            else if (state == ACQUIRE && state_next == SETTLE && timed_out)
                retried <= 1'b1;

            // acquire time-out and phase loss
            if (state == ACQUIRE && state_next == ACQUIRE)
                acquire_cycles <= acquire_cycles + 9'd1;
            else
                acquire_cycles <= '0;

            if (state == LOCKED && state_next == LOCKED && !phase_ok)
                phase_low <= phase_low + 3'd1;
            else
                phase_low <= '0;

            // band search
            if (search_load) begin
                band <= 4'd8;
                if (!force_codes) trim <= TRIM_MID;
            end

            if (state_next == SEARCH && state != SEARCH) begin
                band        <= 4'd8;
                result      <= '0;
                search_bit  <= 2'd3;
                final_count <= 1'b0;
                cal_fail    <= 1'b0;
                trim_end    <= 1'b0;
            end else if (state == SEARCH && state_next == SEARCH) begin
                if (timer == COUNT_START)
                    count_start <= fdiv_count;
                if (timer == COUNT_END) begin
                    timer <= '0;
                    if (search_bit == 2'd0 && !final_count) begin
                        band_a      <= band;
                        count_a     <= window_count;
                        result      <= result_next;
                        final_count <= 1'b1;
                        band        <= neighbour;
                    end else if (!final_count) begin
                        result     <= result_next;
                        band       <= result_next | (4'd1 << (search_bit - 2'd1));
                        search_bit <= search_bit - 2'd1;
                    end
                end
            end else if (state == SEARCH && final_count && timer == COUNT_END && !ref_lost) begin
                band     <= best_band;
                cal_fail <= search_fails;
            end

            // cal_fail is set only in fail and cleared on every way out but disable
            if (state == OFF && state_next == BIAS)
                cal_fail <= 1'b0;
            else if (state != FAIL && state_next == FAIL)
                cal_fail <= 1'b1;
            else if (state == FAIL && state_next != FAIL && state_next != OFF)
                cal_fail <= 1'b0;

            // lock qualification and running balance
            if (state == ACQUIRE && state_next == ACQUIRE) begin
                if (phase_ok && balance_ok) begin
                    qualified <= qualified + 5'd1;
                    balance   <= balance_next;
                end else begin
                    qualified <= '0;
                    balance   <= '0;
                end
            end else if (state == LOCKED && state_next == LOCKED) begin
                balance <= balance_next;
            end else begin
                qualified <= '0;
                balance   <= '0;
            end

            if (lost_event)
                lock_lost <= 1'b1;
            else if (lock_lost_clear)
                lock_lost <= 1'b0;

            // drift tracking
            if (state != LOCKED || state_next != LOCKED) begin
                holdoff <= '0;
            end else if (holdoff != 6'd0) begin
                holdoff <= holdoff - 6'd1;
            end else if (track_en && (track_hi != track_lo)) begin
                holdoff <= TRACK_WAIT;
                if (track_hi) begin
                    if (trim != TRIM_MAX) trim <= trim + 7'd1;
                    trim_end <= trim >= TRIM_MAX - 7'd1;
                end else begin
                    if (trim != 7'd0) trim <= trim - 7'd1;
                    trim_end <= trim <= 7'd1;
                end
            end

            // trim end in fail
            if (state == LOCKED && state_next == FAIL)
                trim_end <= 1'b1;

            // forced codes
            if (state != SEARCH) begin
                if (band_write) band <= reg_wdata[3:0];
                if (trim_write) begin
                    trim     <= reg_wdata[6:0];
                    trim_end <= 1'b0;
                end
            end
        end
    end

    // OUTPUTS
    // The divider runs in SETTLE only while a reference loss is pending, because
    // the watchdog needs fdiv edges to see the reference return.
    // Every output is a flop set from the next state, so the divider, detector
    // and pump are released on the same reference edge and never glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_pd    <= 1'b1;
            pd         <= 1'b1;
            settle     <= 1'b0;
            preset_mid <= 1'b0;
            div_rst_n  <= 1'b0;
            pfd_en     <= 1'b0;
            cp_en      <= 1'b0;
            locked     <= 1'b0;
            acquiring  <= 1'b0;
        end else begin
            bias_pd    <= state_next == OFF;
            pd         <= state_next == OFF || state_next == BIAS || state_next == STANDBY;
            settle     <= state_next == BIAS || state_next == SETTLE;
            preset_mid <= state_next == BIAS || state_next == SETTLE || state_next == SEARCH
                       || state_next == ARM || state_next == FAIL;
            div_rst_n  <= state_next == SEARCH || state_next == FAIL || state_next == ACQUIRE
                       || state_next == LOCKED || (state_next == SETTLE && ref_lost);
            pfd_en     <= state_next == ACQUIRE || state_next == LOCKED;
            cp_en      <= state_next == ACQUIRE || state_next == LOCKED;
            locked     <= state_next == LOCKED;
            acquiring  <= state_next == ACQUIRE;
        end
    end

    always_comb begin
        case (state)
            OFF:              status_state = 3'd0;
            BIAS:             status_state = 3'd1;
            SETTLE:           status_state = 3'd2;
            SEARCH:           status_state = 3'd3;
            ARM, ACQUIRE:     status_state = 3'd4;
            LOCKED:           status_state = 3'd5;
            STANDBY:          status_state = 3'd6;
            default:          status_state = 3'd7;
        endcase
    end

endmodule
