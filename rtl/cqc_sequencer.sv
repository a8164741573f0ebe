// ----------------------------------------------------------------------------
// cqc_sequencer.sv   Calibration sequencer, lock detection and tracking
// ----------------------------------------------------------------------------
module cqc_sequencer #(
    parameter logic [1:0] CAP_384 = 2'd1,
    parameter logic [1:0] CAP_576 = 2'd1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        mode,
    input  logic        auto_relock,
    input  logic        tracking,
    input  logic [5:0]  threshold,
    input  logic        restart_request,
    input  logic        boundary,
    input  logic        valid,
    input  logic        fb_single,
    input  logic [11:0] fb_count,
    input  logic [11:0] mon_count,
    input  logic        early,
    input  logic        late,
    input  logic        slip_state,
    output logic        restart,
    output logic [3:0]  band,
    output logic [1:0]  pre_cap,
    output logic [6:0]  pre_cur,
    output logic        inj_en,
    output logic [3:0]  pump_trim,
    output logic [1:0]  force_level,
    output logic        fb_sel,
    output logic [2:0]  samp_trim,
    output logic        pd,
    output logic        settle,
    output logic [3:0]  state,
    output logic [3:0]  failure,
    output logic        locked,
    output logic        loss,
    output logic [11:0] count_low,
    output logic [11:0] count_high
);

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------

    // Sequencer states
    localparam logic [3:0] OFF     = 4'd0;
    localparam logic [3:0] RESET   = 4'd1;
    localparam logic [3:0] BAND    = 4'd2;
    localparam logic [3:0] GAIN    = 4'd3;
    localparam logic [3:0] CLOSE   = 4'd4;
    localparam logic [3:0] CENTRE  = 4'd5;
    localparam logic [3:0] SAMPLER = 4'd6;
    localparam logic [3:0] SWAP    = 4'd7;
    localparam logic [3:0] LOCKED  = 4'd8;
    localparam logic [3:0] LOST    = 4'd9;
    localparam logic [3:0] FAILED  = 4'd10;

    // Failure codes
    localparam logic [3:0] NONE           = 4'd0;
    localparam logic [3:0] BAND_RANGE     = 4'd1;
    localparam logic [3:0] GAIN_RANGE     = 4'd2;
    localparam logic [3:0] CLOSE_TIMEOUT  = 4'd3;
    localparam logic [3:0] CENTRE_NO_LOCK = 4'd4;
    localparam logic [3:0] CENTRE_RANGE   = 4'd5;
    localparam logic [3:0] SAMPLER_WINDOW = 4'd6;
    localparam logic [3:0] SWAP_TIMEOUT   = 4'd7;

    // Force levels
    localparam logic [1:0] FORCE_OFF  = 2'd0;
    localparam logic [1:0] FORCE_LOW  = 2'd1;
    localparam logic [1:0] FORCE_MID  = 2'd2;
    localparam logic [1:0] FORCE_HIGH = 2'd3;

    // Sub-steps, with the gain check's own names
    localparam logic [2:0] SEARCH    = 3'd0;
    localparam logic [2:0] ZERO      = 3'd1;
    localparam logic [2:0] LOW_NEXT  = 3'd2;
    localparam logic [2:0] LOW_WAIT  = 3'd3;
    localparam logic [2:0] HIGH_NEXT = 3'd4;
    localparam logic [2:0] HIGH_WAIT = 3'd5;
    localparam logic [2:0] MIDPOINT  = 3'd6;
    localparam logic [2:0] FINISH    = 3'd7;
    localparam logic [2:0] LOW       = 3'd0;
    localparam logic [2:0] HIGH      = 3'd1;

    // Counts and limits
    localparam logic [11:0] FB_TARGET    = 12'd256;
    localparam logic [10:0] RESET_LAST   = 11'd1023;
    localparam logic [3:0]  WINDOW_LAST  = 4'd15;
    localparam logic [6:0]  SETTLE       = 7'd16;
    localparam logic [6:0]  DECIDE       = 7'd80;
    localparam logic [6:0]  MIDDLE_LOW   = 7'd32;
    localparam logic [6:0]  MIDDLE_HIGH  = 7'd95;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic               waiting;
    logic [2:0]         step;
    logic [10:0]        timer;
    logic [2:0]         bit_index;
    logic [6:0]         search;
    logic [11:0]        count_below;
    logic [11:0]        count_above;
    logic [6:0]         lock_code;
    logic signed [7:0]  low_out;
    logic [6:0]         low_in;
    logic [6:0]         high_in;
    logic [7:0]         high_out;
    logic [3:0]         cap_tried;
    logic [1:0]         good;
    logic [3:0]         windows;
    logic signed [13:0] fb_total;
    logic signed [13:0] mon_total;
    logic               slip_reference;
    logic               disturbed;
    logic [9:0]         track_timer;
    logic [6:0]         early_count;
    logic [6:0]         late_count;
    logic [6:0]         inside_count;
    logic               found;
    logic [2:0]         first;
    logic [2:0]         last;
    logic               trim_start;
    logic               trim_done;
    logic               trim_ok;
    logic [3:0]         trim_code;
    logic               sequencer_clk;

    // ------------------------------------------------------------------------
    // Window results
    // ------------------------------------------------------------------------

    logic               result;
    logic [11:0]        mon_target;
    logic               mon_slow;
    logic               mon_fast;
    logic               mon_lock;
    logic signed [13:0] fb_total_next;
    logic signed [13:0] mon_total_next;
    logic               totals_good;
    logic               disturbed_now;

    // A window that ends in the cycle after a restart was counted on the old
    // codes, so it is never taken as a result.
    assign result         = waiting && valid && !restart;
    assign mon_target     = mode ? 12'd384 : 12'd256;
    assign mon_slow       = mon_count < mon_target - 12'd1;
    assign mon_fast       = mon_count > mon_target + 12'd1;
    assign mon_lock       = !mon_slow && !mon_fast;
    assign fb_total_next  = fb_total + $signed({2'b00, fb_count}) - $signed({2'b00, FB_TARGET});
    assign mon_total_next = mon_total + $signed({2'b00, mon_count}) - $signed({2'b00, mon_target});
    assign totals_good    = fb_total_next == 14'sd0 && mon_total_next >= -14'sd1 && mon_total_next <= 14'sd1;

    // In lock every reference cycle holds exactly one fb edge, and the slip
    // detector holds its level. A loop slip that the loop pulls back within
    // a window leaves the window's total unchanged, so fb is checked each cycle.
    assign disturbed_now  = slip_state != slip_reference || !fb_single;

    // ------------------------------------------------------------------------
    // Band choice
    // ------------------------------------------------------------------------

    function automatic logic [11:0] distance(input logic [11:0] count);
        return count > FB_TARGET ? count - FB_TARGET : FB_TARGET - count;
    endfunction

    logic        band_accept;
    logic [3:0]  band_final;
    logic [11:0] band_final_count;
    logic [11:0] band_above_count;
    logic [3:0]  band_nearest;

    // The last trial rejected by the search is always band_final + 1, so both
    // neighbours of the crossing have been counted when the search ends.
    assign band_accept      = fb_count <= FB_TARGET;
    assign band_final       = band_accept ? band : search[3:0];
    assign band_final_count = band_accept ? fb_count : count_below;
    assign band_above_count = band_accept ? count_above : fb_count;
    assign band_nearest     = band_final == 4'd15 ? 4'd15 :
                              distance(band_above_count) < distance(band_final_count) ? band_final + 4'd1 :
                              band_final;

    // ------------------------------------------------------------------------
    // Centring arithmetic
    // ------------------------------------------------------------------------

    logic        cur_accept;
    logic [6:0]  cur_final;
    logic [6:0]  low_middle;
    logic [6:0]  high_middle;
    logic [6:0]  centre;
    logic [2:0]  cap_faster;
    logic [2:0]  cap_slower;
    logic [2:0]  centre_cap;

    assign cur_accept  = mon_slow;
    assign cur_final   = cur_accept ? pre_cur : search;
    assign low_middle  = 7'((low_out + $signed({1'b0, low_in})) >>> 1);
    assign high_middle = 7'(({1'b0, high_in} + high_out) >> 1);
    assign centre      = 7'(({1'b0, low_in} + {1'b0, high_in}) >> 1);

    // A larger capacitor code slows the prescaler
    assign cap_faster  = {1'b0, pre_cap} - 3'd1;
    assign cap_slower  = {1'b0, pre_cap} + 3'd1;

    // Bit 2 of a capacitor choice flags a step beyond either end
    assign centre_cap  = centre < MIDDLE_LOW ? cap_slower : cap_faster;

    // ------------------------------------------------------------------------
    // Gain check arithmetic
    // ------------------------------------------------------------------------

    cqc_trim_select trim_select (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (trim_start),
        .mode       (mode),
        .count_low  (count_low),
        .count_high (count_high),
        .done       (trim_done),
        .ok         (trim_ok),
        .trim       (trim_code)
    );

    // ------------------------------------------------------------------------
    // Tracking counts
    // ------------------------------------------------------------------------

    // Read only in LOCKED, so they are held at zero in every other state,
    // which also starts them from zero at the entry into lock.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            track_timer <= '0;
            early_count <= '0;
            late_count  <= '0;
        end else if (state != LOCKED) begin
            track_timer <= '0;
            early_count <= '0;
            late_count  <= '0;
        end else if (enable && !restart_request) begin
            if (tracking) begin
                track_timer <= track_timer + 1'b1;
                if (track_timer[9:6] == 4'hF) begin
                    early_count <= early_count + {6'd0, early};
                    late_count  <= late_count + {6'd0, late};
                end
            end else begin
                track_timer <= '0;
                early_count <= '0;
                late_count  <= '0;
            end

            if (track_timer == 10'd0) begin
                early_count <= '0;
                late_count  <= '0;
            end
        end

    // ------------------------------------------------------------------------
    // VCO bias filter bypass
    // ------------------------------------------------------------------------

    // The band code moves the VCO's filtered bias, whose filter settles in
    // hundreds of microseconds, so it is bypassed until the band and trim
    // are final. It runs on the free clock, one cycle behind the state.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            settle <= 1'b1;
        else
            settle <= state == RESET || state == BAND || state == GAIN;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // In lock the sequencer's registers change only at a window's end, at a
    // tracking step or on a disturbance, so its clock stops in between.
    cqc_clock_gate sequencer_gate (
        .clk       (clk),
        .enable    (state != LOCKED || !enable || restart_request || restart || loss || trim_start ||
                    valid || disturbed_now || track_timer == 10'd0),
        .gated_clk (sequencer_clk)
    );

    always_ff @(posedge sequencer_clk or negedge rst_n)
        if (!rst_n) begin
            state          <= RESET;
            failure        <= NONE;
            locked         <= 1'b0;
            loss           <= 1'b0;
            restart        <= 1'b0;
            waiting        <= 1'b0;
            step           <= SEARCH;
            timer          <= '0;
            band           <= 4'd8;
            pre_cap        <= CAP_384;
            pre_cur        <= 7'd64;
            inj_en         <= 1'b1;
            pump_trim      <= 4'd7;
            force_level    <= FORCE_MID;
            fb_sel         <= 1'b1;
            samp_trim      <= 3'd4;
            pd             <= 1'b0;
            bit_index      <= '0;
            search         <= '0;
            count_below    <= '0;
            count_above    <= '0;
            count_low      <= '0;
            count_high     <= '0;
            lock_code      <= '0;
            low_out        <= '0;
            low_in         <= '0;
            high_in        <= '0;
            high_out       <= '0;
            cap_tried      <= '0;
            good           <= '0;
            windows        <= '0;
            fb_total       <= '0;
            mon_total      <= '0;
            slip_reference <= 1'b0;
            disturbed      <= 1'b0;
            inside_count   <= '0;
            found          <= 1'b0;
            first          <= '0;
            last           <= '0;
            trim_start     <= 1'b0;
        end else begin
            restart    <= 1'b0;
            loss       <= 1'b0;
            trim_start <= 1'b0;

            if (!enable) begin
                state   <= OFF;
                pd      <= 1'b1;
                locked  <= 1'b0;
                waiting <= 1'b0;
            end else if (restart_request || state == OFF) begin
                state   <= RESET;
                timer   <= '0;
                locked  <= 1'b0;
                waiting <= 1'b0;
            end else begin
                case (state)

                    // --------------------------------------------------------
                    // Reset: defaults while the core powers up
                    // --------------------------------------------------------
                    RESET: begin
                        failure     <= NONE;
                        band        <= 4'd8;
                        pre_cap     <= mode ? CAP_576 : CAP_384;
                        pre_cur     <= 7'd64;
                        inj_en      <= 1'b1;
                        pump_trim   <= 4'd7;
                        force_level <= FORCE_MID;
                        fb_sel      <= 1'b1;
                        samp_trim   <= 3'd4;
                        pd          <= 1'b0;
                        timer       <= timer + 1'b1;
                        if (timer == RESET_LAST) begin
                            state     <= BAND;
                            step      <= SEARCH;
                            bit_index <= 3'd3;
                            search    <= '0;
                            band      <= 4'b1000;
                            restart   <= 1'b1;
                            waiting   <= 1'b1;
                        end
                    end

                    // --------------------------------------------------------
                    // Band search at mid force, through the bypass
                    // --------------------------------------------------------
                    BAND: if (result) begin
                        if (step == SEARCH) begin
                            if (band_accept) begin
                                search[3:0] <= band;
                                count_below <= fb_count;
                            end else begin
                                count_above <= fb_count;
                            end

                            if (bit_index != 3'd0) begin
                                bit_index <= bit_index - 1'b1;
                                band      <= band_final | (4'd1 << (bit_index - 1'b1));
                                restart   <= 1'b1;
                            end else if (band_final == 4'd0 && !band_accept) begin
                                step    <= ZERO;
                                band    <= 4'd0;
                                restart <= 1'b1;
                            end else begin
                                state       <= GAIN;
                                step        <= LOW;
                                band        <= band_nearest;
                                force_level <= FORCE_LOW;
                                restart     <= 1'b1;
                            end
                        end else begin
                            state       <= GAIN;
                            step        <= LOW;
                            band        <= distance(count_above) < distance(fb_count) ? 4'd1 : 4'd0;
                            force_level <= FORCE_LOW;
                            restart     <= 1'b1;
                        end
                    end

                    // --------------------------------------------------------
                    // Gain check: counts at low and high force
                    // --------------------------------------------------------
                    GAIN: begin
                        if (step == LOW && result) begin
                            count_low   <= fb_count;
                            force_level <= FORCE_HIGH;
                            restart     <= 1'b1;
                            step        <= HIGH;
                        end

                        if (step == HIGH && result) begin
                            count_high <= fb_count;
                            waiting    <= 1'b0;
                            trim_start <= 1'b1;
                            step       <= FINISH;
                        end

                        if (step == FINISH) begin
                            if (count_low > FB_TARGET || count_high < FB_TARGET) begin
                                state   <= FAILED;
                                failure <= BAND_RANGE;
                            end else if (trim_done && !trim_ok) begin
                                state   <= FAILED;
                                failure <= GAIN_RANGE;
                            end else if (trim_done) begin
                                state       <= CLOSE;
                                pump_trim   <= trim_code;
                                force_level <= FORCE_OFF;
                                restart     <= 1'b1;
                                waiting     <= 1'b1;
                                good        <= '0;
                                windows     <= '0;
                            end
                        end
                    end

                    // --------------------------------------------------------
                    // Close the loop through the bypass
                    // --------------------------------------------------------
                    CLOSE: if (result) begin
                        windows <= windows + 1'b1;
                        good    <= fb_count == FB_TARGET ? good + 1'b1 : 2'd0;

                        if (fb_count == FB_TARGET && good == 2'd1) begin
                            state     <= CENTRE;
                            step      <= SEARCH;
                            cap_tried <= 4'b0001 << pre_cap;
                            pre_cur   <= 7'd64;
                            search    <= '0;
                            bit_index <= 3'd6;
                            restart   <= 1'b1;
                        end else if (windows == WINDOW_LAST) begin
                            state   <= FAILED;
                            failure <= CLOSE_TIMEOUT;
                            waiting <= 1'b0;
                        end
                    end

                    // --------------------------------------------------------
                    // Prescaler centring on the monitor count
                    // --------------------------------------------------------
                    CENTRE: case (step)

                        // Search for any locked current code
                        SEARCH: if (result) begin
                            if (mon_lock) begin
                                lock_code <= pre_cur;
                                low_out   <= -8'sd1;
                                low_in    <= pre_cur;
                                step      <= LOW_NEXT;
                                waiting   <= 1'b0;
                            end else begin
                                if (cur_accept)
                                    search <= pre_cur;

                                if (bit_index != 3'd0) begin
                                    bit_index <= bit_index - 1'b1;
                                    pre_cur   <= cur_final | (7'd1 << (bit_index - 1'b1));
                                    restart   <= 1'b1;
                                end else if (cur_final == 7'd127) begin
                                    if (cap_faster[2] || cap_tried[cap_faster[1:0]]) begin
                                        state   <= FAILED;
                                        failure <= CENTRE_NO_LOCK;
                                        waiting <= 1'b0;
                                    end else begin
                                        pre_cap                    <= cap_faster[1:0];
                                        cap_tried[cap_faster[1:0]] <= 1'b1;
                                        pre_cur                    <= 7'd64;
                                        search                     <= '0;
                                        bit_index                  <= 3'd6;
                                        restart                    <= 1'b1;
                                    end
                                end else if (cur_final == 7'd0) begin
                                    step    <= ZERO;
                                    pre_cur <= 7'd0;
                                    restart <= 1'b1;
                                end else begin
                                    state   <= FAILED;
                                    failure <= CENTRE_NO_LOCK;
                                    waiting <= 1'b0;
                                end
                            end
                        end

                        // Lowest current code, never a trial of the search
                        ZERO: if (result) begin
                            if (mon_lock) begin
                                lock_code <= 7'd0;
                                low_out   <= -8'sd1;
                                low_in    <= 7'd0;
                                step      <= LOW_NEXT;
                                waiting   <= 1'b0;
                            end else if (mon_fast && !cap_slower[2] && !cap_tried[cap_slower[1:0]]) begin
                                pre_cap                    <= cap_slower[1:0];
                                cap_tried[cap_slower[1:0]] <= 1'b1;
                                pre_cur                    <= 7'd64;
                                search                     <= '0;
                                bit_index                  <= 3'd6;
                                step                       <= SEARCH;
                                restart                    <= 1'b1;
                            end else begin
                                state   <= FAILED;
                                failure <= CENTRE_NO_LOCK;
                                waiting <= 1'b0;
                            end
                        end

                        // Lower edge, between an unlocked and a locked code
                        LOW_NEXT: if (low_out + 8'sd1 < $signed({1'b0, low_in})) begin
                            pre_cur <= low_middle;
                            restart <= 1'b1;
                            waiting <= 1'b1;
                            step    <= LOW_WAIT;
                        end else begin
                            high_in  <= lock_code;
                            high_out <= 8'd128;
                            step     <= HIGH_NEXT;
                        end

                        LOW_WAIT: if (result) begin
                            if (mon_lock) low_in  <= pre_cur;
                            else          low_out <= $signed({1'b0, pre_cur});
                            waiting <= 1'b0;
                            step    <= LOW_NEXT;
                        end

                        // Upper edge
                        HIGH_NEXT: if ({1'b0, high_in} + 8'd1 < high_out) begin
                            pre_cur <= high_middle;
                            restart <= 1'b1;
                            waiting <= 1'b1;
                            step    <= HIGH_WAIT;
                        end else begin
                            step <= MIDPOINT;
                        end

                        HIGH_WAIT: if (result) begin
                            if (mon_lock) high_in  <= pre_cur;
                            else          high_out <= {1'b0, pre_cur};
                            waiting <= 1'b0;
                            step    <= HIGH_NEXT;
                        end

                        // Midpoint, or the next capacitor code
                        MIDPOINT: if (centre >= MIDDLE_LOW && centre <= MIDDLE_HIGH) begin
                            state        <= SAMPLER;
                            pre_cur      <= centre;
                            samp_trim    <= 3'd0;
                            timer        <= '0;
                            inside_count <= '0;
                            found        <= 1'b0;
                            step         <= SEARCH;
                        end else if (centre_cap[2] || cap_tried[centre_cap[1:0]]) begin
                            state   <= FAILED;
                            failure <= CENTRE_RANGE;
                        end else begin
                            pre_cap                    <= centre_cap[1:0];
                            cap_tried[centre_cap[1:0]] <= 1'b1;
                            pre_cur                    <= 7'd64;
                            search                     <= '0;
                            bit_index                  <= 3'd6;
                            step                       <= SEARCH;
                            restart                    <= 1'b1;
                            waiting                    <= 1'b1;
                        end

                        default: step <= SEARCH;
                    endcase

                    // --------------------------------------------------------
                    // Sampler trim: sweep and take the middle of the window
                    // --------------------------------------------------------
                    SAMPLER: if (step == SEARCH) begin
                        timer <= timer + 1'b1;
                        if (timer[6:0] >= SETTLE && timer[6:0] < DECIDE)
                            inside_count <= inside_count + {6'd0, !(early || late)};

                        if (timer[6:0] == DECIDE) begin
                            if (inside_count > {1'b0, threshold}) begin
                                if (!found) begin
                                    found <= 1'b1;
                                    first <= samp_trim;
                                    last  <= samp_trim;
                                end else if (samp_trim == last + 3'd1) begin
                                    last <= samp_trim;
                                end
                            end

                            timer        <= '0;
                            inside_count <= '0;
                            if (samp_trim == 3'd7) step      <= FINISH;
                            else                   samp_trim <= samp_trim + 3'd1;
                        end
                    end else begin
                        if (!found) begin
                            state   <= FAILED;
                            failure <= SAMPLER_WINDOW;
                        end else begin
                            state          <= SWAP;
                            samp_trim      <= 3'(({1'b0, first} + {1'b0, last}) >> 1);
                            fb_sel         <= 1'b0;
                            restart        <= 1'b1;
                            waiting        <= 1'b1;
                            good           <= '0;
                            windows        <= '0;
                            fb_total       <= '0;
                            mon_total      <= '0;
                            slip_reference <= slip_state;
                            disturbed      <= 1'b0;
                        end
                    end

                    // --------------------------------------------------------
                    // Swap: the prescaler closes the loop
                    // --------------------------------------------------------
                    SWAP: begin
                        disturbed <= boundary ? disturbed_now : disturbed || disturbed_now;

                        if (result) begin
                            windows <= windows + 1'b1;
                            if (totals_good && !disturbed && !disturbed_now) begin
                                good      <= good + 1'b1;
                                fb_total  <= fb_total_next;
                                mon_total <= mon_total_next;
                                if (good == 2'd1) begin
                                    state       <= LOCKED;
                                    locked      <= 1'b1;
                                    waiting     <= 1'b0;
                                end
                            end else begin
                                good           <= '0;
                                fb_total       <= '0;
                                mon_total      <= '0;
                                slip_reference <= slip_state;
                                disturbed      <= 1'b0;
                                if (windows == WINDOW_LAST) begin
                                    state   <= FAILED;
                                    failure <= SWAP_TIMEOUT;
                                    waiting <= 1'b0;
                                end
                            end
                        end
                    end

                    // --------------------------------------------------------
                    // Locked: totals since lock, slip detector, tracking
                    // --------------------------------------------------------
                    LOCKED: begin
                        if (valid) begin
                            fb_total  <= fb_total_next;
                            mon_total <= mon_total_next;
                        end

                        // A late prescaler edge means it runs fast of the
                        // injection, so late steps the current down.
                        if ((valid && !totals_good) || disturbed_now ||
                            (track_timer == 10'd0 && early_count > {1'b0, threshold} && pre_cur == 7'd127) ||
                            (track_timer == 10'd0 && late_count > {1'b0, threshold} && pre_cur == 7'd0)) begin
                            state  <= auto_relock ? RESET : LOST;
                            locked <= 1'b0;
                            loss   <= 1'b1;
                            timer  <= '0;
                        end else if (track_timer == 10'd0 && early_count > {1'b0, threshold}) begin
                            pre_cur <= pre_cur + 7'd1;
                        end else if (track_timer == 10'd0 && late_count > {1'b0, threshold}) begin
                            pre_cur <= pre_cur - 7'd1;
                        end
                    end

                    // --------------------------------------------------------
                    // Lost without auto-relock, and failed
                    // --------------------------------------------------------
                    LOST: if (auto_relock) begin
                        state <= RESET;
                        timer <= '0;
                    end

                    default: begin
                        waiting <= 1'b0;
                    end
                endcase
            end
        end

endmodule
